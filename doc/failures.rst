Design failures
===============

Each entry is a failure met while designing the channel, with its cause and the fix that went in.

Shaper peaking time and peak factor
-----------------------------------

With component values taken straight from the ideal Sallen-Key equations, the shaper peaked at 1.10 us with a peak factor of 0.186. The OTA's finite bandwidth (a loop gain of only 3 to 5 in band at K = 2.45) and the parasitic capacitance of the res_high_po bodies detuned the poles. The OTA was made faster (Cc from 0.73 to 0.3 pF, input pair from 30 to 60 um), and the network values were fitted in ac with the real OTA, which set K2 to 2.34. The shaper now peaks at 1.01 us with a peak factor of 0.191 (shaper_loop bench, schematic, tt).

OTA compression at ff and 85 C
------------------------------

At ff and 85 C a 20 fC pulse was compressed by 5.6 %, because the OTA's input pair left saturation (lvt |Vgs| of 0.21 V put the tail at 0.83 V against a first-stage node at 0.74 V). The mirror and second stage were made lvt and four times wider, which lowers that node to 0.5 V and the compression to 0.34 %.

OTA systematic offset
---------------------

The OTA output sat 8 mV below its input, from the width of the second-stage device against the mirror. Trimming that device to W = 26 um brought the shaper output to within 0.2 mV of V_BL.

Scratch decks against sign-off runs
-----------------------------------

Scratch decks gave about 1 % more gain than the sign-off runs, because signoff runs ngspice with ``ngbehavior=hsa``. Scratch decks now use a ``.spiceinit`` with ``set ngbehavior=hsa``.

V_BL noise in the channel
-------------------------

The first channel noise run gave 1038 e rms at tt, against 450 e. Nearly all of it was the noise of the bias block's V_BL loop, which reaches the shaper output unfiltered, because the Sallen-Key gain dividers and R_D return to V_BL and the shaper passes V_BL at unity gain from DC up to its own bandwidth.

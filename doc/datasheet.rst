Jinpeak readout channel
=======================

Jinpeak is one readout channel of a germanium strip-detector spectroscopy chip, delivered as a SKY130 hard macro. You connect one detector strip to IN and read the held peak of each pulse at OUT with your ADC. The channel integrates the strip's charge in a charge-sensitive amplifier, shapes it into a CR-RC^4 semi-gaussian pulse with 1 us peaking time, and holds the pulse's minimum on a MIM capacitor in a Kruiskamp-Leenaerts peak detect and hold. A SystemVerilog controller sequences track, hold and reset from the peak detector's flag, tells you with VALID when OUT may be sampled, and powers the channel down between acquisitions.

Design
------

.. code-block:: text

                 C_D            SK1               SK2
    IN ──►[ jp_csa ]──► B ──||──┬──►[ K1, 2 poles ]──►[ K2, 2 poles ]──► shaped ──►[ jp_pdh_core + CH ]──► OUT ──► ADC (2 pF)
      5 pF detector             R_D to V_BL                                              │ PEAK      ▲ GATE HOLD RESET ARM
    IREF ──►[ jp_bias + start-up ]──► bias currents, V_BL, V_FB                          ▼           │
    CLK, RST_N, ENABLE, HOLD_CYCLES, WAKE_CYCLES ──►[ jp_ctrl ]──► PD, RESTORE, GATE, HOLD, RESET, ARM, VALID

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - jp_csa
     - Charge-sensitive amplifier: a cascode gain stage with a source-follower level shifter, the feedback capacitor split across both, and a continuous subthreshold MOS feedback that discharges it at about 100 pA less the detector leakage. A positive charge steps B down by Q/Cf.
   * - jp_shaper
     - CR differentiator and two Sallen-Key low-pass stages on jp_ota, with coincident pole pairs (tau = 250 ns), so that the pulse peaks 1 us after the charge. The stages carry a gain of about 6 and do not invert.
   * - jp_bias
     - Bias currents from the 10 uA reference, the baseline V_BL (about 0.80 V) and the feedback bias, with a start-up circuit.
   * - jp_pdh_core
     - Peak detect and hold with its 2.25 pF hold capacitor CH. In track the amplifier charges CH through a one-way sink, and in hold the same amplifier buffers CH onto OUT, so its offset cancels. PEAK goes high when the sink stops conducting after the peak.
   * - jp_ctrl
     - Controller on VDDD, clocked at 20 MHz, with the kit's clock-gate cell stopping its clock while the channel is off.

The shaper output falls from V_BL, and OUT holds its minimum. The amplitude that your ADC converts is OUT in reset (the baseline) less OUT in hold, 25 mV/fC at the typical corner, with 20 fC (about 370 keV in germanium) as full scale.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply, 1.62 to 1.98 V
   * - VDDD, VSSD
     - supply
     - controller supply, at the same voltage as VDDA
   * - IN
     - input
     - detector strip, positive charge, up to 5 pF and 50 pA leakage
   * - IREF
     - input
     - 10 uA reference current, pushed into the pin
   * - OUT
     - output
     - held peak, V_BL less 25 mV/fC times the charge, into the ADC's 2 pF
   * - CLK
     - input
     - 20 MHz controller clock, kept running in power-down
   * - RST_N
     - input
     - asynchronous reset, active low; the channel leaves it powered down
   * - ENABLE
     - input
     - high to wake the channel and acquire, low to power it down
   * - HOLD_CYCLES[7:0]
     - input
     - hold time in clocks, clamped to 5 to 200 (10 us)
   * - WAKE_CYCLES[9:0]
     - input
     - wake-up time in clocks, clamped to 210 to 800 (10.5 to 40 us)
   * - VALID
     - output
     - high while OUT holds a settled peak

Operation
---------

After RST_N the channel is powered down (PD high) and the controller's clock is stopped. When you raise ENABLE, the controller releases PD and raises RESTORE for 10 us, which brings the amplifier input back from the level a long power-down leaves it at. After WAKE_CYCLES clocks it resets CH to the shaper output for 4 us and opens the gate (TRACK).

In TRACK the peak detector first nulls CH against its own offset, and 0.7 us into TRACK the controller raises ARM for two clocks, which takes a counted charge off CH. That charge is the arming threshold (about 0.3 fC at every corner). PEAK is ignored for the first 1.4 us of TRACK. After that the fall and rise of PEAK mark a pulse and its peak. The gate closes within three clocks of the rise, so a second pulse cannot charge CH, and HOLD is asserted for HOLD_CYCLES clocks. VALID rises three clocks after HOLD, when OUT has settled to within 1 mV, and stays high until the hold ends. Sample OUT while VALID is high.

A reset follows every hold. It ends no earlier than 4 us after the peak, so CH samples a settled baseline, and you should read the baseline near its end (OUT in reset) for the amplitude. A TRACK that sees no pulse for 100 us is refreshed by a three-clock reset, which keeps the idle droop of CH from moving the threshold. ENABLE low returns the channel to power-down from any state.

.. list-table:: Controller timing at 20 MHz
   :header-rows: 1

   * - Interval
     - Clocks
     - Time
   * - RESTORE after ENABLE
     - 200
     - 10 us
   * - wake-up, ENABLE to the first reset
     - WAKE_CYCLES, 210 to 800
     - 10.5 to 40 us
   * - first reset, and reset after a peak
     - at least 80 from the peak
     - 4 us
   * - PEAK ignored after TRACK starts
     - 28
     - 1.4 us
   * - ARM after TRACK starts
     - 14, for 2
     - 0.7 us, for 0.1 us
   * - PEAK rise to gate closed
     - at most 3
     - 150 ns
   * - HOLD
     - HOLD_CYCLES, 5 to 200
     - 0.25 to 10 us
   * - HOLD to VALID
     - 3
     - 150 ns
   * - idle TRACK before a refresh
     - 2000
     - 100 us
   * - refresh reset
     - 3
     - 150 ns

Characteristics
---------------

The figures below come from ``.ci/run`` on a clean clone of commit 82bc43e on 2026-12-23, in which ``signoff run signoff/jinpeak.toml`` ran every bench at the sign-off corners of its rows: tt (1.8 V, 27 C), ss (1.62 V, -20 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). The source column says what was simulated. "Extracted core" means jp_pdh_core from its extracted layout (capacitance only) with the other blocks as schematics, "schematic" means schematics only, and "model" means jinpeak/model.py with its parameters from block runs at the same corner. Rows with mismatch give the range over 30 fixed-seed samples.

.. list-table::
   :header-rows: 1
   :widths: 30 16 11 13 13 17

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - ENC with the 5 pF detector, 1 us peaking (estimate from .noise)
     - at most 450 e (300 e at tt, stretch)
     - 294
     - 285
     - 367
     - extracted core, noise bench
   * - Gain at 10 fC, whole channel with its controller
     - 23.75 to 26.25 mV/fC at tt, 20 to 30 elsewhere
     - 25.44
     - 21.74
     - 29.30
     - extracted core, function bench
   * - INL of the held peak, 0.5 to 20 fC
     - within +/-1 % of full scale
     - -0.09 %
     - -0.15 %
     - -0.22 %
     - extracted core, linearity bench
   * - Held minus shaper peak, 0.5 to 20 fC
     - 
     - -5.54 to +1.61 mV
     - -5.89 to +1.51 mV
     - -7.06 to +2.26 mV
     - extracted core, linearity bench
   * - Held minus shaper peak, 2 and 18 fC, 30 mismatch samples at -20 and 85 C
     - within +/-10 mV
     - 
     - -5.72 to +3.62 mV
     - 
     - extracted core, pdh_error bench
   * - Droop over 10 us of hold, from 0.2, 0.35 and 0.75 V
     - at most 1 mV
     - 
     - 
     - 0.007 to 0.018 mV
     - extracted core, droop bench
   * - Wake-up, PD release to a baseline within 2 mV
     - at most 50 us (20 us stretch)
     - 13.94 us
     - 10.73 us
     - 13.64 us
     - extracted core, wakeup bench
   * - Held 20 fC amplitude 200 us after a long power-down, against a settled channel
     - within +/-2 %
     - -0.007 %
     - -0.035 %
     - -0.018 %
     - extracted core, wake_recovery bench
   * - Power-down current, VDDA and VDDD, reference off
     - at most 2 uA at ff
     - 0.20 uA
     - 
     - 0.96 uA
     - extracted core with the routed controller at transistor level, power bench
   * - Active power, armed, VDDA and VDDD
     - at most 1.6 mW at tt
     - 0.85 mW
     - 
     - 1.01 mW
     - extracted core with the routed controller at transistor level, power bench
   * - Arming threshold over the rms noise at the shaper output, 30 mismatch samples (-20 and 85 C at ss)
     - at least 5
     - 
     - 6.91 to 8.44
     - 5.21 to 5.72
     - extracted core, threshold bench
   * - 0.5 fC peak less the arming threshold, 30 mismatch samples (-20 and 85 C at ss)
     - at least 2 mV
     - 
     - 1.88 to 3.99 mV (missed in one sample at 85 C)
     - 4.17 to 5.41 mV
     - extracted core, threshold bench
   * - Pulses of 2 fC lost to the refresh of an idle track
     - at most 1 %
     - 0.7 %
     - 
     - 
     - extracted core, blind bench
   * - Charge amplifier phase margin
     - at least 45 deg
     - 96.7 deg
     - 98.8 deg
     - 98.2 deg
     - schematic, csa_loop bench
   * - Sallen-Key phase margin, worst loop
     - at least 45 deg
     - 82.1 deg
     - 87.1 deg
     - 77.0 deg
     - schematic, shaper_loop bench
   * - Peak detect and hold phase margin, worst of track and hold
     - at least 45 deg
     - 52.4 deg
     - 49.2 deg
     - 47.1 deg
     - extracted core, pdh_loop bench
   * - Bias start-up, from a supply ramp and from PD release
     - at most 10 us
     - 0.08 us
     - 0.11 us
     - 0.06 us
     - schematic, startup bench
   * - Model gain at 10 fC against the transistor channel
     - within +/-2 %
     - -0.06 %
     - -0.33 %
     - +0.92 %
     - model and extracted core, model bench
   * - Model gain at 10 fC
     - 20 to 30 mV/fC
     - 25.59
     - 21.81
     - 29.71
     - model, channel_model bench
   * - Model INL, 0.5 to 20 fC
     - within +/-1 %
     - +0.13 %
     - +0.24 %
     - -0.23 %
     - model, channel_model bench
   * - Model ENC at 5 pF (estimate)
     - at most 450 e
     - 292
     - 282
     - 366
     - model, channel_model bench
   * - Line width in germanium, worst from 9 to 369 keV
     - stretch, no limit
     - 2.15 keV
     - 2.07 keV
     - 2.62 keV
     - model, model bench
   * - Hold offset, OUT in reset below the shaper baseline
     - 
     - 2.69 mV
     - 2.50 mV
     - 3.07 mV
     - extracted core, the model's peak detector run
   * - Area of the peak detect and hold core with CH
     - reported
     - 29,144 um²
     - 
     - 
     - layout

The plots below were drawn by ``make plots`` at commit ddc1251 from ``signoff sim`` runs of the linearity, wakeup and channel_model benches at tt, ss and ff, and each picture names its bench and netlist under it. Those runs gave the same figures as the sign-off run above wherever both print one.

.. figure:: held_output.png

   Held amplitude against charge (left) and its deviation from the best straight line (right).

.. figure:: held_error.png

   Held minus shaper peak against charge, under the controller's timing.

.. figure:: shaper_pulse.png

   Shaper output for the eight charges of the linearity bench, from the model's shaper run.

.. figure:: wakeup.png

   OUT after the release of power-down, with its level at the end of each reset, where your ADC reads the baseline. OUT floats in TRACK.

In power-down CLK keeps running, so the clock-gate cell of the controller toggles while every register behind it is still. The power bench splits the power-down current at ff, 1.98 V, 85 C as follows.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part at ff, 1.98 V, 85 C
     - Current
     - Budget
   * - Analog part, VDDA (channel driven by the controller's fixed sequence)
     - 0.36 uA
     - 0.4 uA
   * - Clock-gate cell, CLK at 20 MHz (routed controller at transistor level)
     - 0.57 uA
     - 0.7 uA
   * - Rest of the controller, VDDD
     - 0.03 uA
     - 0.8 uA
   * - Total
     - 0.96 uA
     - 2 uA (limit)

Noise
-----

The ENC figures are estimates. ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise is taken from a .noise analysis of the channel in track from IN to the shaper output, with the 5 pF detector and the shot noise of its 50 pA leakage, and divided by the peak per electron from a transient of the same deck.

The model splits that noise into a parallel term, a series 1/f term and a series white term, fitted to the input-referred spectrum from 10 kHz to 2 MHz, and integrates them with the CR-RC^4 weighting at the measured peaking time. The output noise outside that band (the feedback region and the Sallen-Key stages' own wideband noise) is added as simulated. The 1/f term fits to zero at every corner, because the 1/f noise of the input pair lies below 10 kHz at this peaking time, where the out-of-band term carries it. The model's ENC agrees with the noise bench within 1 % at every corner.

.. figure:: noise_spectrum.png

   Input-referred noise current with the fitted terms (left) and the noise density at the shaper output (right), tt.

.. figure:: enc_vs_detector.png

   ENC against the detector capacitance. The model scales the series terms with the capacitance and keeps the out-of-band part at its 5 pF value.

The line width in germanium is

   FWHM = 2.355 x 2.96 eV x k x sqrt(ENC^2 + F N)

for N electron-hole pairs, with the Fano factor F = 0.083, the upper end of the range given by T. Papp et al., "A new approach to the determination of the Fano factor for semiconductor detectors" (X-Ray Spectrometry, 2005). k is the channel's local gain over its calibration slope, so the nonlinearity and the change of the held error with amplitude widen the line where they steepen the response. A constant held error or offset only shifts a line, and your energy calibration removes it.

.. figure:: line_width.png

   Line width against energy, from the model.

Recovery, rate and leakage
--------------------------

A large pulse is followed by a slow recovery. The feedback MOS discharges the feedback capacitor with its own current less the detector leakage, so B returns linearly after a 20 fC pulse, and a second large pulse within that time can take node A below its floor. The held value then comes out low while VALID is high. The channel has no overload flag, so keep the average rate of full-scale pulses below the limit in the table, or treat events within the recovery time of a large one as suspect.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure (model bench, model from block runs)
     - tt
     - ss
     - ff
   * - Recovery current after 20 fC, net of the 50 pA leakage
     - 102 pA
     - 140 pA
     - 122 pA
   * - Recovery of B to within 1 % after 20 fC
     - 212 us
     - 156 us
     - 176 us
   * - Largest average rate of 20 fC pulses
     - 5.1 kHz
     - 7.0 kHz
     - 6.1 kHz
   * - Largest detector leakage with node A in its window
     - 152 pA
     - 180 pA
     - 172 pA

The rate limit is the recovery current over the full-scale charge, (I_rec + 50 pA - I_leak) / 20 fC with more leakage. The leakage limit is the lower of the recovery current plus the bench's 50 pA and the first leakage of a sweep at which node A leaves its window (0.83 V to VDDA less 0.4 V).

.. figure:: recovery.png

   Amplifier output B after a 20 fC charge with the 5 pF, 50 pA detector.

Controller verification and implementation
------------------------------------------

The controller is checked in Icarus Verilog, with the kit's clock-gate cell model, against a reference model of its sequence written from the operation described above. The logic bench compares PD, RESTORE, GATE, HOLD, RESET, ARM and VALID with the model on every clock and fails on any unknown output after the first assertion of RST_N. Its 30 cases cover the reset, the clock gate in OFF, both edges of the WAKE_CYCLES and HOLD_CYCLES clamps, the refresh of an idle track, PEAK low at track entry and at the end of the blanking, a fall while the gate is closed, a fall longer than the controller's 11-bit count, ENABLE falling in every state, and a pulse swept clock by clock across a refresh and across the reset after a hold.

In the sign-off run above the bench made 2,675,886 checks and found no failure, and no case is listed as an accepted miss. A deliberate slip planted in a copy of the RTL (the blanking test one clock late) gave 724 failures. With the bench's stand-in for the comparator, a pulse is lost when its fall starts from 3 clocks before to 8 clocks after a refresh, which is 0.6 us in every 100 us of idle track, and after a hold a second pulse is caught when it arrives at least 88 clocks (4.4 us) after the gate closed. The analog share of pulses lost to the refresh is the refresh row of the table above.

The controller is synthesised, placed and routed with the kit's stock OpenROAD flow on sky130hd and timed at 20 MHz with a 5 % derate at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. CLK drives the clock-gate cell directly, with no buffer ahead of it, so that only that cell toggles while the channel is powered down.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure (flow bench)
     - Value
   * - Cells, taps and fills aside
     - 293, of which 33 flip-flops and 1 clock-gate cell
   * - Cell area, die
     - 2,660 um², on a die of 8,661 um²
   * - Worst setup slack, slow corner, 5 % derate
     - 35.47 ns at 20 MHz
   * - Worst hold slack, fast corner, 5 % derate
     - 0.095 ns
   * - Routing and antenna violations
     - none

Layout
------

The peak detect and hold core and its hold capacitor CH are drawn in Magic by layout/jp_pdh_core.tcl from the kit's device generators, with a row of kit standard cells for the core's decode logic. The input pair is split into eight fingers a side, interdigitated ABBA over BAAB with a dummy at each end, and the steering pair and the mirrors are matched the same way. The drawn core is 147.1 x 198.1 um (29,144 um²), passes the kit's DRC and LVS against its schematic in ``signoff run signoff/jp_pdh_core.toml``, and is simulated from its extracted netlist in every bench that holds it.

.. figure:: jp_pdh_core.png

   jp_pdh_core as drawn by layout/jp_pdh_core.tcl at commit ddc1251, pictured by ``make layout-png``. CH is the large capacitor at the upper left.

What is not characterised
-------------------------

The following are not characterised:

- Noise in a transient. Every ENC is an estimate from .noise and the line width is computed from it, not measured on simulated spectra.
- The charge amplifier, the shaper and the bias block are not laid out. Only the peak detect and hold core with its hold capacitor is drawn and extracted (capacitance only), and the other blocks are simulated as schematics with estimated wire loads.
- The controller's routed layout is not extracted. Its netlist runs at transistor level in the power bench without wiring parasitics.
- Pile-up and overload. Figures are taken on isolated pulses, and the rate limit comes from the model.
- Mismatch of the gain, the INL and the noise. Mismatch samples were run for the held error, the arming threshold and the operating point only.
- Skewed process corners. At slow NMOS with fast PMOS, -20 C and 1.62 V the charge amplifier fails to return from power-down, and no pulse is held.
- Negative input charge, and the second peaking time. Both are later modes.

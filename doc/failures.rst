Design failures
===============

Each entry is a failure met while designing the channel, with its cause and the fix that went in. Every figure here comes from a simulation of the schematic: from the bench that the entry names, or otherwise from the block's own scratch decks at the corner given, which are not part of the project.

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

The V_BL reference now reaches the buffer through an 8 MOhm res_high_po and a 2.5 pF MIM (corner at 8 kHz), with a switch that bypasses the filter for about 6 us after power-up or PD release so that wake-up stays short. The reference devices were lengthened against 1/f noise, and the buffer's extra noise path was removed. The bias block's noise at the shaper output fell from 3.96 mV to about 0.48 mV rms (noise bench, schematic, tt).

Noise figure from a transient operating point
---------------------------------------------

After the V_BL fix the noise bench printed 194 e at tt, but ngspice had not found the operating point of the noise analysis and had fallen back to a transient one, which left the filter and the amplifier input at other levels. With more Newton iterations the channel converges directly, and the figure is 416 e. Every bench with a post script now fails when its run log shows a transient operating point, and the noise bench gives the analysis 1000 iterations.

Peak detector compensation
--------------------------

A series 150 kOhm and 2.2 pF lead network at the sink gate gave phase margin at 30 nA, but it had to charge before the sink conducted, so the arming threshold read 14 mV on a 5 mV/us ramp and the sink kept draining CH after the peak. The sink is now driven in current mode through a diode-connected NMOS and mirrors one third of the amplifier's output current. A ratio of one quarter made tracking slow (+6 mV error at 18 fC), and one half dropped the margin at 30 nA to 42 degrees.

Peak detector track entry
-------------------------

The amplifier output was still at the OUT level from reset when it joined the sink gate, so the sink pulsed, PEAK glitched and the gate closed before the pulse (the failure of review finding R1 in another form). A 20 ns RC delay now discharges the output and holds the sink gate at VSSA before the two are joined. The unused stage A input also floated while the tail served stage B and kicked INP by about -160 mV when the gate reopened. INN is now tied to OUT whenever the gate is not open.

Peak detector offset and leakage
--------------------------------

With the load diode at 0.83 V, stage A's output device was near triode at OUT = 0.36 V, so the hold offset drifted from the track offset and the held peak erred by +10.5 mV at ff, 85 C. A lower-Vgs NMOS load (64/4) fixed it. Power-down leakage was 0.79 uA at ff, 1.98 V, 85 C from short-channel logic and lvt steering switches, and an lvt pull-up on the comparator node leaked more than the comparator's 30 nA load, so PEAK never fell at ff, 85 C. The logic now uses L = 0.5 um, the steering switches are 40/1 and off in power-down, and the pull-ups are standard-Vt. Reset-switch injection of about +3 mV was cut by smaller switches. One of 30 samples had a 9.07 mV threshold at ss, 85 C, so the offset resistor went from 347 to 300 Ohm.

Charge amplifier gain, headroom and noise
-----------------------------------------

The first charge amplifier used standard-Vt PMOS, whose |Vgs| of 1.2 V at 10 uA put IN and the mirrors far too low, so the input, cascode and mirrors became lvt. Its open-loop gain was then 43 dB, because the short lvt input has an output resistance of about 6 kOhm and the sink sat in triode. A gain-boosted PMOS cascode and a wider, longer sink brought it to 79 dB at tt. A fixed level shift could not keep node A in its window at every corner, so the shift current was made proportional to IN. The feedback-MOS replica first ran at 14 times its intended current through the narrow-width effect, until it was built as 20 separate devices of the feedback MOS's own width. Power-down current was 25 uA at ff, from the native class-AB output of the V_BL buffer and a forward-biased well, until a stack switch was added. The sink mirror multiplied the bias chain's noise by its ratio of 17.5, which an RC filter on the sink gate, bypassed during RESTORE, removed.

Charge amplifier headroom at ss
-------------------------------

At ss node A sat at 0.838 V and fell 0.466 V at 20 fC to 0.372 V, so the sink cascode left saturation and the held peak's INL was -1.66 % (linearity bench, schematic, ss). A swung more than B because the native NMOS follower's gain was only 0.83 from body effect. The follower is now an lvt PMOS in its own well with its body on B (gain about 0.97), and a diode in the level-shift path makes the shift small where |Vgs| of the input is large (0.05 V at ss, 0.15 V at ff, 1.98 V). The INL at ss is now -0.27 %. Lowering the sink cascode's bias instead had fixed ss but cost 2 to 2.7 dB of open-loop gain. The first PMOS follower (30/0.5) needed 0.62 V of |Vgs| at ss, which put its current source in triode and expanded the gain by 1.7 %.

Charge amplifier sink noise
---------------------------

With the channel's operating point found directly, the charge amplifier's NMOS sink gave more noise at the shaper output than its input device, and the ENC was 416 e at tt. The sink and its mirror were lengthened at the same W/L (sink 400/8 in place of 100/2), which cuts the sink's 1/f noise and brought the ENC to 354 e (noise bench, schematic, tt). The sink's thermal noise still dominates. Lowering its transconductance needs headroom that node A does not have at ss.

False peaks at track entry
--------------------------

With the controller running, the channel held its baseline as a peak at every entry to track at ss (function bench, schematic). Three faults in the peak detector added up. The track-entry delay also delayed the release of the sink gate when track ended, so the sink briefly tied CH to OUT and the comparator's slow load kept PEAK low through the whole reset. The tail's common source, which swings by 0.5 to 1.5 V when the tail returns to stage A, dragged CH up through the 7 pF gate of the input device, and the 0.42 um reset switch (about 100 kOhm at ss) could not pull it back within 0.5 us. And INN's swap from OUT to INP at release put about 2 mV onto the floating CH. The sink gate is now released at once when track ends, the reset switch is 4/0.15 with an lvt 6/0.35 PMOS and opens about 70 ns into track, and the offset resistor was shortened to keep the threshold between 3 and 9 mV.

At ff the same bench still held a false peak after wake-up. CH sits at about 0.16 V after power-down, and when the first reset joins it to the shaper output the second Sallen-Key stage overshoots by about 11 mV and recovers over 2 us, which the peak detector then tracks as a pulse. The controller now gives the first reset after wake-up the 4 us of a reset after a peak.

Peak detector range at ff
-------------------------

At ff the channel's gain is about 18 % above typical, so a 20 fC pulse takes the shaper output down to 0.19 V, and the held value stopped following below about 0.3 V (INL of -6.4 %, linearity bench, schematic, ff). The standard-Vt NMOS load diode of the amplifier sat at 0.60 V, so with CH at 0.18 V the common source of stage A (0.68 V) left the input device 0.08 V of drain-source voltage against a saturation voltage of 0.22 V, and the amplifier output could not rise far enough to drive the sink. The load mirror, the sink and its drive are now lvt, and the input pair's body is on VDDA, which lifts the common source by about 0.2 V at the bottom of the range. The INL at ff is now -0.23 %. These changes lowered the arming threshold by about 2 mV, so the offset resistor was lengthened. The hold loop also had only 21 degrees of phase margin at ss with INP at 0.8 V, from the resistance of the switches between the amplifier, OUT and the inverting input, which made OUT ring for up to 0.5 us. The switches were widened to 4/8, and pdh_loop now runs at 0.2, 0.55 and 0.8 V in both track and hold.

Operating point of the noise analysis
-------------------------------------

At ff the noise analysis's own operating point kept falling back to a transient one, although a plain .op of the same deck converged. Every MOS had nrd = nrs = 0, so BSIM4 gave each source and drain resistor node a conductance of 1e3 S in the noise analysis, which then shared a matrix with the gigaohm nodes of the hold capacitor and the logic stacks, and Newton could not meet the tolerance. Every MOS now has nrd = nrs = 0.29/W. The noise analysis converges at every corner, and the ENC is 363 e at ff and 290 e at tt (noise bench, schematic). The earlier ff figure of 196 e had come from the wrong operating point.

Arming threshold against the gain and the noise
-----------------------------------------------

The arming threshold was a current times a res_high_po resistor in one source of stage A. It rose with the resistor corner while the gain fell with the capacitor corner, and over 30 mismatch samples at tt it spread from 3.6 to 7.8 mV (pdh_error bench, schematic, tt at -20 C), so at ff a few samples sat within two sigma of the noise. The threshold is now a fixed charge taken off CH, which follows the MIM capacitors as the gain does. Three schemes were tried, each in scratch runs of the core with the pdh_error stimulus and 30 mismatch samples at tt:

1. A counted charge alone. An IB mirror pulls about 200 nA from CH while the controller's ARM output is high, and the offset resistor is gone. The threshold spread 0.98 mV rms (7.9 to 11.1 mV), because stage A's own offset (0.88 mV rms, measured as OUT against INP in reset) adds to the charge one for one.
2. The counted charge with stage A twice as wide (400/4) and a longer load (32/16). The spread fell to 0.52 mV rms, but the pair's gate capacitance, which hangs on CH, grew to about 3 pF, so the threshold no longer followed the MIM corner and came out near 0.3 mV in one nominal run at ff.
3. The counted charge after a null. From track entry until ARM, a push current of about 70 nA flows into CH and the track loop holds CH where the sink takes exactly that current, which puts stage A's offset into CH. ARM then stops the push and takes the counted charge, so the offset cancels as it does in hold. The spread is 0.34 mV rms at ss, -20 C (6.9 to 8.1 mV), and the nominal thresholds are 8.2 mV at tt, 6.8 mV at ss, -20 C, 8.0 mV at ss, 85 C and 9.6 mV at ff. This scheme went in.

On the way, three more faults turned up. Switching the arming mirror's gate shared the diode's charge with the large output gate, so the current took about 1 us to build and a 100 ns pulse delivered a third of its charge; the switch now sits in the drain. The idle sink gate rested at about 0.1 V, where the lvt sink leaked enough to lower CH by 1.8 to 3.6 mV in 10 us at ff, 85 C. The sink's lower device is now on only while the comparator sees conduction or the null runs, which brings the creep to 0.2 mV in 10 us at ff (nominal scratch runs). And an hvt push switch of L = 0.5 um leaked 37 nA into CH at ss, 85 C with CH at 0.2 V, which raised the held 18 fC value by 12 mV over 2.5 us of hold; at L = 1 um it leaks under 1 fA in the same operating point.

Blanking against the comparator's recovery
------------------------------------------

With the controller blanking PEAK for 18 clocks, the pdh_error bench found PEAK still low at the end of the blanking in its mismatch samples at ss on the extracted core, so the controller would have taken the end of the arming as a fall. The comparator node X is pulled up by a small current, and the extracted core adds about 21 fF of wiring to it. The blanking is now 24 clocks (1.2 us).

Held error against the charge
-----------------------------

Under the controller's timing the held value erred by -5.53, -5.23, -4.71, -3.82, -2.21, -0.67, +0.86 and +2.48 mV at 0.5, 1, 2, 4, 8, 12, 16 and 20 fC (linearity bench, schematic, tt), against an aim of +/-3 mV. The sink running on after the peak is not the main cause. At 0.5 fC it lowers CH by only about 0.4 mV between the shaper's minimum and the comparator's trip.

Most of the error comes from stage A's low DC gain, about 100 because of the output conductance of MN4 and MA2. Its input offset therefore depends on the level of O by about -10 mV/V, with zero offset near O = N1 = 0.51 V. With CH forced in hold, OUT minus CH goes from +3.6 mV at 0.2 V to -2.7 mV at 0.8 V (scratch .op of the core, schematic, tt). Track ends with O at the sink gate's level, which is 0.27 V at 0.5 fC and 0.06 V at 20 fC when the sink stops. At those levels the loop balances with CH 2 to 3 mV below INP, and that offset is stored on CH. In hold O equals OUT, so the offset changes by about 10 mV for each volt between the held level and the sink gate's level. At 0.5 fC CH holds 2.8 mV below the shaper's minimum and OUT settles 2.6 mV below CH. At 20 fC CH holds 0.1 mV above it and OUT settles 2.2 mV above CH (scratch runs of the linearity deck, schematic, tt). A smaller part of the slope is the sink's lag at large charge. At the steepest part of a 20 fC pulse CH is 47 mV behind INP, and it is still 4 mV above INP at the shaper's minimum.

Three changes were tried, each in the linearity bench on the schematic at tt:

1. A sink ratio of one half in place of one third (MS1 1.5/2). The lag at 20 fC fell, and the errors became -6.01, -5.70, -5.30, -4.62, -3.38, -2.18, -0.96 and +0.36 mV. The spread narrowed from 8.0 to 6.4 mV, but the worst error grew, and an earlier trial of this ratio had cut the phase margin at 30 nA to 42 degrees.
2. A self-cascoded load, with a 64/4 lvt device between each of MN1 and MN4 and its drain and with both gates on N1. The bench printed -0.22 to -1.75 mV up to 8 fC and +1.61 mV at 20 fC, but these were read from a ringing OUT. The cascode node adds a slow pole to the hold loop, so OUT still moves by 3.8 mV after VALID at 0.5 fC. Once settled, the errors are -4.2 mV at 0.5 fC and +0.9 mV at 20 fC, and stage A's DC gain rises only to about 130.
3. A comparator pull-up twice as wide (MCL 2.52/2.6), so that PEAK rises and the sink stops about 100 ns sooner after the minimum. The errors were -5.59, -5.32, -4.84, -3.93, -2.29, -0.72, +0.81 and +2.44 mV, within 0.1 mV of the errors without it.

None of these went in. The aim needs more gain in stage A, with O free to swing from 0.2 to 0.8 V in hold, or a track loop that ends with O at the held level. Both are larger changes to the core.

Feedback saturation under leakage in mismatch samples
-----------------------------------------------------

In 7 of 30 mismatch samples at ss, 85 C the feedback MOS saturated below the detector's 50 pA of leakage, so node A fell to its floor (0.12 to 0.27 V) and a 0.5 fC pulse gave 0.16 to 0.92 mV at the shaper output in place of about 10.8 mV (threshold bench's noise deck and operating_point bench, schematic, 30 samples at ss, 85 C). Two causes added up, both measured in scratch operating points of the channel with 25 pA over the same 30 samples:

- The replica chain delivers 1.27 nA at ss, 85 C against 1.97 nA at tt, 2.10 nA at ff and 2.89 nA at ss, -20 C, so each replica carried 63 pA rather than 100 pA, and a sample without mismatch saturated between 50 and 75 pA at ss, 85 C.
- The 0.5/0.5 feedback MOS spread 14 mV rms in Vt against the mean of its 20 replicas, and IN stood 5.3 mV rms off the replicas' source INS. At 85 C one sigma of the Vt spread alone moves the saturation current by about 30 %.

The attempts, judged on the same operating points at ss, 85 C and on the noise bench at tt:

1. Feedback MOS and replicas at 1/1 or 2/2, with the same chain. The Vt spread fell to 7.1 mV rms at 1/1, but 6 and 7 samples still failed, because the nominal saturation current did not rise (at 2/2 it fell).
2. The chain's output mirror Mf5 at twice its diode, with 0.5/0.5 or 1/1 devices. No sample failed, but the ENC at tt rose to 298 and 299 e against the 300 e of enc_typical. The output noise rose by less than 1 %, and most of the rise came from the bench's signal per fC (24.7 against 25.4 mV/fC), which falls as the feedback resistance drops.
3. Mf5 at 1.5 times its diode (3/2 against 2/2) and the feedback MOS and its replicas at 1/1. No sample failed at ss, 85 C, ss, -20 C or ff, 85 C. This went in. The same ratio with 2/2 devices gave no more margin and an ENC of 294.5 e.

Each replica now carries 1.5 times the former current (about 95 pA at ss, 85 C), and a sample without mismatch saturates between 75 and 100 pA at ss, 85 C, 150 and 175 pA at tt, 175 and 200 pA at ff, 85 C and 175 and 200 pA at ss, -20 C. With 50 pA of leakage node A sits at 1.00 to 1.04 V at ss, 85 C, 0.89 to 0.90 V at ss, -20 C and 1.48 to 1.50 V at ff, 85 C in the scratch runs, and the lowest saturation current over the 30 samples lies between 50 and 75 pA at ss, 85 C and between 100 and 150 pA at the other two corners. The threshold bench at ss, 85 C (30 samples, schematic) now reads a 0.5 fC peak of 10.67 to 11.12 mV and a noise of 1.110 to 1.143 mV rms. At ss, -20 C it reads 9.99 to 10.82 mV and 0.940 to 0.984 mV, and at ff, 85 C 13.66 to 14.67 mV and 1.651 to 1.714 mV.

The noise bench gives 293.9 e at tt, 285.1 e at ss and 366.7 e at ff (schematic). Note that its signal per fC comes from a transient whose operating point depends on the gmin path, so two netlists that differ only in the rounding of one nrd gave 288.4 and 293.9 e at tt (25.57 and 25.09 mV/fC for an output noise of 1.182 mV in both).

With the controller blanking PEAK for 18 clocks, the pdh_error bench found PEAK still low at the end of the blanking in its mismatch samples at ss on the extracted core, so the controller would have taken the end of the arming as a fall. The comparator node X is pulled up by a small current, and the extracted core adds about 21 fF of wiring to it. The blanking was then 24 clocks (1.2 us), and it is now 28 clocks (1.4 us) because the null was lengthened (see Arming threshold at the slow corner).

Arming threshold at the slow corner
-----------------------------------

The threshold bench on the extracted core (the other blocks as schematics, 30 mismatch samples) gave thresholds of 5.76 to 7.73 mV at ss, -20 C and 8.00 to 9.85 mV at ss, 85 C, where the 0.5 fC peak is only 10.8 to 11.2 mV, so the margin at 85 C came out from 1.14 to 2.89 mV on the samples whose charge amplifier does not saturate. The fresh and idle thresholds differed by 0.02 mV at -20 C and by 0.13 to 0.16 mV at 85 C, so idle creep was not the cause. Probes of CH in single samples showed that the null had not settled when ARM came 0.5 us into TRACK. The track-entry clear leaves the amplifier output at VSSA, and it takes about 0.35 us to reach the sink's turn-on, while the push lifts CH 4 to 6 mV above its null. The sink then overshoots to 120 to 230 nA, and the loop rings with a period of about 0.6 us. ARM caught CH between 1 mV below and 3 mV above its null, and that error went one for one into the threshold. With ARM moved to 1.5 us in a scratch controller, the same three samples settled to within 0.05 mV and gave 8.06 and 8.11 mV at -20 C and 9.31 mV at 85 C (in place of 7.72, 5.76 and 9.71 mV). The level is the arming charge on CH together with stage A's gates (about 4 pF), plus 0.7 to 1.3 mV between the null, where the sink carries the push current, and the comparator's trip at about 2 nA. That second part grows with temperature as stage A's transconductance falls. Three changes were tried, each first in scratch runs of three samples at ss:

1. Twice the push current (MPP 5.6/5), with the null unchanged. The loop overshot further and still rang at ARM, and the thresholds were 7.94, 6.47 and 9.62 mV. Not taken.
2. A null of 16 clocks with a blanking of 26 clocks, and a comparator load three times as strong (MCL 3.78/2.6), so that PEAK recovers in 0.09 us instead of 0.27 us after ARM. PEAK then rose in the middle of the 4 mV/us ramp, because the sink current on a slow input fell below the stronger trip, and the gate would have closed before the peak. Not taken.
3. A null of 14 clocks (ARM 0.7 us into TRACK) and a blanking of 28 clocks (1.4 us), which keeps the twelve clocks from the end of ARM to the end of the blanking. The arming mirror's output MNA was first cut to 0.8 of its diode (3.2/8), which gave 6.70 to 8.06 mV at ss, 85 C (sigma 0.30 mV, against 0.55 mV before) and a margin of 3.18 to 4.12 mV there. At ff, 85 C the threshold was then 7.63 to 8.77 mV against a noise of 1.63 to 1.70 mV, a ratio of only 4.60 to 5.09, because the noise grows by 46 % from ss to ff while the threshold grows by 11 %. MNA is now 0.9 of its diode (3.6/8), and this went in. The threshold bench then gives the following (extracted core, 30 mismatch samples; at ss, 85 C the margin and ratio leave out the 7 samples whose charge amplifier saturates under leakage).

============  ================  ==============  ==============
Corner        Threshold (mV)    Ratio           Margin (mV)
============  ================  ==============  ==============
ss, -20 C     6.83 to 8.11      7.06 to 8.47    2.53 to 4.16
ss, 85 C      7.79 to 8.98      7.00 to 7.89    2.01 to 2.93
ff, 85 C      8.73 to 9.87      5.25 to 5.76    4.29 to 5.63
============  ================  ==============  ==============

The sigma of the threshold is 0.29 to 0.34 mV at ss. At tt the threshold is 7.74 to 8.05 mV at 27 C and 8.39 to 8.82 mV at 85 C, against a 0.5 fC peak of 12.2 to 12.9 mV (threshold bench, extracted core, 3 mismatch samples). The rows hold with little to spare at two ends: the margin at ss, 85 C and the ratio at ff, 85 C. Any further shift of the threshold at one corner against the other needs a threshold that follows the noise and the gain more closely than a charge on CH does.

The ss, 85 C row above counts only the 23 samples in which the charge amplifier did not saturate under leakage. With the feedback repaired ("Feedback saturation under leakage in mismatch samples"), the same bench at ss, 85 C reads a 0.5 fC peak of 10.66 to 11.12 mV in all 30 samples, and the margin is 1.88 to 3.16 mV, so one sample misses the 2 mV asked (threshold bench, extracted core, 30 samples). That row stays open.

The longer blanking adds 0.2 us to the window in which a pulse after a refresh or a reset is lost, so the blind bench's sweep now runs to 700 ns after the event.


Controller count in a long fall
-------------------------------

The logic bench's long_fall case holds PEAK low for 2200 clocks of track. The controller's 11-bit state count wraps after 2048 clocks, so ARM rises a second time in the same track and PEAK is ignored for another 28 clocks. A shaped pulse falls for about 1 us, so no charge in range reaches this, and the case stands as a listed miss of the logic bench. The count now stops at its top in TRACK, which moves no other clock count of the controller, and the case passes.

Power bench run time with the routed controller
-----------------------------------------------

With the routed controller at transistor level in place of its d_cosim model, the power bench stopped at signoff's 30-minute time-out at tt and at ff. The controller adds 287 kit cells, about 3000 transistors, to the deck, and at the project's reltol of 1e-4 each clock period costs about 200 Newton iterations. A controller-only scratch deck of 0.4 us spent 36 s in the transient with the default solver and 22 s with KLU, and about 3 minutes more in reading the netlist, so the bench's 47 us would take well over an hour even with KLU, which was also tried in the full bench. A bench's `minutes` of 30 did not lengthen the time-out. The bench is now split in two runs. The channel with the d_cosim controller gives the VDDA current, armed and powered down, and the routed controller alone at transistor level gives the VDDD current in 3.5 us, powered down from reset and then waking, with KLU. The controller's run takes about 10 minutes, most of it in reading the netlist.

Input device of the front end
-----------------------------

The PMOS input on VDDA made VDDA ripple a gate-source voltage, because the detector holds IN to VSSA. Two inputs referred to the detector's return were compared in scratch decks at 5 pF. An lvt NMOS with its source on VSSA and a cascoded PMOS load gave an ENC of 276 e at tt, 310 e at ss and 299 e at ff in the channel, and a VDDA-to-B gain of 0.67 from 50 kHz to 2 MHz, with node A free to move from 0.59 to 1.28 V at 1.62 V, which fits the 0.49 V swing of 20 fC. The seed paper's input referred to an adjustable reference (here 0.15 VDDA from an ideal buffer behind 50 Ohm) gave a VDDA-to-B gain of 21, because the reference carries the ripple to the input's source, and its floor rises by the reference, which leaves node A 0.44 V for a 0.49 V swing (estimated, not simulated). The NMOS input was chosen.

Charge amplifier reset and its copy
-----------------------------------

In the kit's models the reset MOS couples its source's movement into IN through about 1.1 fF per um2 of drain-source transcapacitance, more than Cf for the area that a 1 % copy ratio asks for. With a large feedback MOS the reset loop oscillated (a right-half-plane zero and a delayed feedback path). The feedback MOS and each copy unit are now 1.5/6, and the reset's source S sees a fifth of a step at once and the rest through a 2 us lag network. The replica loop that makes the reset's gate G oscillated through the replica's gate-drain transcapacitance, which a 0.1 pF capacitor on its output stopped. A second operating point, with IN high and A at VSSA, appeared when the sink on S carried less than N times the feedback current; the sink now carries 1 uA. A cascode on the VGN mirror, added against supply ripple, had a zero-current state of its own and was taken out. The bias chain from IREF through VGN to the split source's gate, mirrored 16 times, gave 5 mV rms at the shaper output (an ENC of 1255 e, noise bench, schematic, tt), until the gates of the split source, the load and the input cascode got RC filters, which brought the ENC to 227 e. xschem gave the cell's internal nets automatic names, so the loop bench lost node A, until the nets were labelled.

Baseline holder
---------------

The holder's first PMOS input pair let its tail follow every pulse down and put that charge into the integrating capacitor. Unequal drain voltages in a mirror at sub-nA current gave 5 mV of systematic offset. A common cascode gate on V_BL pinned the tail at a high output and latched the loop at a rail at ff. An lvt mirror at sub-nA leaked more than its tail at ff, 85 C and held the loop at a rail, as did a minimum-length power-down switch (0.3 nA each at ff, 85 C). Switching a sub-nA tail by 1000 times put the mirror gate's charge into the capacitor (about 140 mV). The holder is now a resistively loaded preamplifier with an anti-parallel clamp ahead of a small NMOS-input integrating OTA, with regular-Vt mirrors and pairs of long series switches on its sub-nA nodes. A fast loop during RESTORE integrated the amplifier's restore sweep and left the baseline 320 mV off, so the capacitor is held at V_BL through the restore. ngspice treats node names without regard to case, so nets named SENSE and sense were one net, which shorted the sense resistor. pfet_01v8 has no model bin at L = 25 um, so L = 20 um is used.

After power-down release the holder starts from V_BL, while its settled level lies several mV away (16 mV at tt with the amplifier's bias current flowing through R_D), and its slow loop (about 0.5 ms) left OUT 5.3 mV from its settled baseline 32 us after release (wakeup bench, schematic, tt). Two repairs went in. The copy's share of the reset's bias current is returned into the CR node by 68 units matched to the bias source, which brings the settled level to 3.9 mV from V_BL at tt. And a second, gain-one stage runs the holder's loop at 8 to 9 kHz (52 to 67 degrees of phase margin) for a window of 29 to 43 us after PD falls, which takes a 4 mV error to within 0.5 mV by the window's end at tt (scratch runs of the bias block and the shaper). A first fast stage with a 135 nA tail crossed at 19 kHz with 33 degrees, because above about 30 kHz REF reaches OUT inverted through the gain dividers. With an unequal mirror the fast loop settled 2.5 mV from the slow loop's point, until its mirror was cascoded. The delay nodes of the precharge and the window crossed mid-supply inside the power bench's power-down window and their inverters drew 0.79 uA at ff, until a PD inverter and two pull-ups charged both at once.

Wake-up of the front end with margin
------------------------------------

With the front end with margin in the channel, the wakeup bench found OUT 130 mV from its settled baseline at ss and 7 mV at ff 36 us after PD release, and the function bench read 20.7 mV/fC at tt, because its baseline was taken before the front end had settled (schematic runs). The holder had locked. Node A of jp_csa_margin was the cause: at ss it sat near 0.29 V through RESTORE, rose to 1.51 V after it and settled only about 80 us after release, at ff about 60 us and at tt about 50 us (scratch runs of the front end from power-down). The restore was made two-part, with IN joined to A for the first 3.5 us and the reset loop at four times its current for the rest, the reset's gate bias taken from identical units, and a floor on the reset's source, which settled A before RESTORE ended at tt in a scratch deck, but not at ss and ff. Because the wakeup row, met with the PMOS-input front end, would fail, the channel keeps that front end until the new one wakes in time.

Tail of the front end with margin
---------------------------------

A 20 fC pulse of the front end with margin was -4.2 % of its peak 5 us after the charge at ss and -2.1 % at tt, and +0.3 % 20 us after it, where a CR-RC^4 pulse has fallen to 0.01 % (scratch runs). Over eight charges 6 us apart in the order 10, 20, 0.5, 1, ... fC, the 0.5 fC pulse read 4.6 mV against about 10.4 mV. In rising order, 3.5 us apart, the shaper's INL was 0.87 % at ss, -20 C and 1.07 % at ss, 85 C (front_end bench), against the 0.5 % asked.

Two ratio errors over-cancelled the amplifier's decay by about 10 % at ss. The copy's drains sat on the CR node (0.80 to 0.98 V) while the feedback MOS drains into IN (0.39 to 0.52 V), and a 1.5/6 device in weak inversion still gains about 0.2 % of current per 10 mV of drain voltage, so each copy unit carried 4 to 8 % more than the feedback MOS (ss to ff). And the MIM model widens every plate edge by 0.15 to 0.245 um, which weighs far more on Cfb (4.28 um square) than on one large C_D, so the best copy count was 64.2, 66.3 and 68.8 units at ss, tt and ff (scratch runs of the amplifier into a CR node held at a fixed voltage). The copy's drains now go through a cascode whose gate comes from replicas of the input device and of the cascode, which holds them within 40 mV of IN, and C_D is 76 units of Cfb's size with 66 copy units. The 20 fC tail 5 us after the charge is now -0.1 % at ss and +0.2 % at tt, and leak_gain is -0.30 to +0.55 % over 30 samples at ss, -20 and 85 C (front_end bench, schematic, scratch run before CI).

The shaper's INL still misses at ss, at 0.27 to 0.86 % over those samples. At ss, with resistors and capacitors high, the shaper itself peaks at 1.31 to 1.39 us and is still at 6 to 9 % of its peak 3.4 us after a charge, so each charge rides on the one before. An ideal step at B through the shaper alone, superposed on the bench's eight charges, gives 0.45 to 0.67 % at ss and 0.07 % at tt. The bench's spacing stays as it is, so the row stays open.


Bench time of the co-simulated benches
--------------------------------------

With the 20 MHz clock in the deck, ngspice sets four breakpoints a cycle and cuts its step after each, so pdh_error at tt takes about 16,000 time points and 52,000 Newton iterations whatever else happens, and KLU, a larger maximum step or an earlier stop save only 10 to 15 % there. A digital clock from a d_source file straight into d_cosim, and a triangle clock with 25 ns ramps, each made ngspice stop with time reversals in Icarus's VPI shim at tt, because d_cosim shortens the step after the controller's outputs change and the solver then backs up below the co-simulation's time. Edges of 20 ps with minbreak=50p raised the time points to 21,500 and doubled the run. A fixed PWL of the controller, as in the threshold bench, does not give the same figures in pdh_error, because the gate closes two to three clocks after PEAK returns and mismatch moves that return across clock edges. The wakeup bench now uses KLU (16 % faster, same figures), and the leak_window, front_end and rate benches run at 20 and 50 ns steps (figures within 0.05 % of the 5 and 10 ns steps).


Threshold bench without the co-simulated controller
---------------------------------------------------

The first threshold deck driven by a PWL of the controller's outputs kept only the five pin buffers it needed, and its 30-sample thresholds differed from the co-simulated deck by up to 0.8 mV, while the noise deck matched exactly. ngspice draws mismatch device by device in netlist order, so fewer buffers ahead of the core changed the core's draws. The deck now keeps all eight buffers of jp_ctrl_io in their order, and its thresholds read 0.013 to 0.048 mV above the co-simulated deck's in every sample at ss, 85 C (threshold bench, extracted core), from the larger time steps that the missing clock allows. A slower clock fall in pdh_error to halve its breakpoints made ngspice stop with a time reversal in Icarus's VPI shim at ss, -20 C, because the solver rejected a time point after the co-simulation had moved on, so the clock keeps its 2 ns edges there.

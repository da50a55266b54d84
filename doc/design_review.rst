Design review
=============

The channel plan was reviewed before any design work, and a second set of cases was worked by hand later. Each finding below was either closed in the design or stays open in ``signoff/pending``. The severity is the one given when the fault was found.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator watched the amplifier output, which drives OUT in reset and hold, so a stale fall and rise at track entry closed the gate on the baseline.
     - high
     - PEAK senses the sink gate, held at VSSA outside track. The plan's controller ignored PEAK for three clocks after entering track. It now ignores PEAK for 28 clocks, which cover the null of CH, the arming and the synchroniser, and takes any low after that as a fall.
     - function bench (zero-charge cycles give no VALID); logic bench, whose entry_low case holds PEAK low for 1 to 24 clocks at track entry and expects no hold, row logic
   * - R2
     - Nothing raises CH in track, so leakage slowly disarms the PDH and a pulse spanning the end of reset leaves CH mid-pulse.
     - high
     - A track of 10 us with no fall of PEAK is refreshed by a 0.5 us reset.
     - function bench (40 us of idle track, then a 1 fC pulse is caught); logic bench, cases refresh and refresh_sweep (refresh after 100 us of idle track, a pulse swept across it clock by clock), row logic
   * - R3
     - SK1 was fed from the CR node, whose impedance adds to its input resistor, so the gain missed gain_typical and ss fell below 20 mV/fC.
     - high
     - R_D, C_D and SK1 are solved as one network for coincident poles, and Cf is sized from the network's actual peak factor.
     - rows gain_typical and gain; the noise bench prints the peaking time.
   * - R4
     - With CLK running in OFF, about 24 kit flops draw about 14 uA at ff, 85 C, and under d_cosim the controller draws nothing, so pd_current passes in simulation while the macro fails.
     - high
     - The controller gates its own clock with the kit's clock-gate cell in OFF. The power bench counts VDDA and VDDD.
     - row pd_current with the routed controller at transistor level on VDDD (0.60 uA of the 0.96 uA at ff, 1.98 V, 85 C), power bench
   * - R5
     - At the cap-low corner the 2 pF CH is 1.78 pF, and 0.2 nA droops it 1.12 mV in 10 us. HOLD_CYCLES of 255 allowed 12.75 us.
     - high
     - CH is 2.25 pF nominal, leakage onto CH at most 0.1 nA with the sink as a series pair whose middle node follows OUT in hold, and HOLD_CYCLES is clamped to 200.
     - row droop at ff; logic bench, cases hold_199 to hold_255 (a HOLD_CYCLES above 200 holds 200 clocks), row logic
   * - R6
     - Settling was judged against the same run's final value, so a dead bias or a stuck OUT passed, and the wake-up bench began from all nodes at 0 V.
     - high
     - Final values are held to a window from an independent .op, the wake-up and start-up cases begin from the power-down state set with .ic, and a bench prints no figure when a measure finds no event.
     - rows startup and wakeup. A scratch run with the start-up branch removed printed no start-up figure at tt and ss, and 11.08 us at ff, which fails the row.
   * - R7
     - With A at IN's level there was no room for the input device and its cascode at ff, 85 C.
     - high
     - A sits 0.18 V below IN through a level shift in the DC feedback path.
     - csa_loop and linearity at every corner. Scratch runs of the charge amplifier at ff, 85 C, 1.62 V kept A 64 mV below the top of its window, but the crossing runs are not part of any bench yet (listed in signoff/pending).
   * - R8
     - A 5 mV arming threshold was inside the offset spread of stage A, the post-pulse baseline step and the noise.
     - medium
     - Stage A carries a built-in offset, and its pair is sized for a small random offset.
     - pdh_error prints and bounds each seed's threshold; function bench (zero-charge cycles give no VALID)
   * - R9
     - After a large pulse node A returns slowly, and a second large pulse in that time drives A below its floor.
     - medium
     - No change to the rows, which are measured on isolated pulses. The datasheet will give the recovery time and the rate that follows.
     - model and channel_model benches (recovery current and time after 20 fC from the amplifier's block run, with the rate that follows), stated in the datasheet, section "Recovery, rate and leakage"
   * - R10
     - WAKE_CYCLES of 0 opened the gate while the channel still settled.
     - medium
     - The controller never waits fewer than WAKE_MIN clocks.
     - function bench runs with WAKE_CYCLES of 0; logic bench, cases wake_0 to wake_1023 (the first reset never comes before WAKE_MIN clocks), row logic

Second review
-------------

These cases were found later by reading the plan and the specification, and each was then run on the block it concerns. The figures in this table come from schematic simulations: the benches named in the last column, or scratch runs where the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a long power-down V_FB had collapsed, and only the 100 pA replica current restored it, which takes about 200 us. Node A then sagged after RESTORE ended and a 20 fC pulse could reach A's floor at ss.
     - high
     - V_FB is held at VSSA in power-down and its replica is restored within about 1 us of the release, before RESTORE ends.
     - startup bench, which holds V_FB to a window from an independent .op. Node A and a 20 fC pulse 200 us after wake-up are held by the wake_recovery row.
   * - S2
     - A pulse that began during a refresh reset left PEAK low through the blanking, so the controller never saw PEAK high before the fall and lost the pulse, and CH stayed low for the next pulses.
     - high
     - PEAK senses the sink gate and the blanking flushes the synchroniser, so after the blanking any low PEAK is a real conduction and is taken as the fall. This replaces the rule that PEAK must first be high for two clocks, which lost the same pulse when it began just before track.
     - logic bench, cases reset_fall (PEAK low from inside a reset for 1 to 40 clocks) and refresh_sweep (a pulse swept clock by clock across a refresh), row logic; blind bench at tt with the analog channel, row refresh_loss
   * - S3
     - The track phase margin was taken at a leakage-level sink current, where the loop hardly conducts, while a 20 fC pulse drives about 2 uA through the sink.
     - high
     - The sink is driven in current mode through a diode-connected NMOS and mirrors one third of the amplifier's output current, which keeps the crossover at 1.3 to 2.8 MHz over the sink current range.
     - pdh_loop bench, in track with 30 nA, 300 nA and 3 uA forced into CH, and in hold
   * - S4
     - A 0.5 fC pulse at ss could stay below an arming threshold of up to 11 mV, and the linearity bench would not notice.
     - medium
     - The threshold was set near 6 mV by an offset resistor in stage A. It is now a counted charge taken off CH after a null of the track loop (D1 below).
     - linearity bench fails when PEAK does not fall at any charge, 0.5 fC included; pdh_error fails any sample whose threshold lies outside 3 to 9 mV
   * - S5
     - VALID rose on the same clock as HOLD, while OUT still slewed from the old baseline to the held peak.
     - medium
     - VALID rises three clocks (150 ns) after HOLD, and HOLD_CYCLES is clamped to at least five clocks.
     - function bench, which reads OUT at the rise of VALID and fails when OUT moves by more than 1 mV before VALID ends

Review of the first channel
---------------------------

The channel as first built, every row met at tt, ss and ff on the schematic, was reviewed again by reading its netlists, benches and waveforms and by running held-out cases with the controller acting. The revised plan was then read once more (D1a, D6 to D9). The figures in the failing cases are the reviewers'. The figures in the last column come from the benches named there, on the schematic unless the entry says extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The arming threshold fired on noise at ff. It was a current times a poly resistor, so it rose with the resistor corner while the gain fell with the capacitor corner, and at ff two or three of 60 samples put it under 3 mV, within two sigma of the shaper output's noise.
     - high
     - The threshold is a counted charge taken off CH. From track entry the track loop nulls CH at a small push current, which puts stage A's offset into CH, then the controller's ARM pulse (two clocks) stops the push and an IB mirror takes the charge. The offset resistor is gone.
     - threshold bench (the threshold on a slow ramp with the controller's ARM sequence, fresh and after 10 us of idle track, against the rms noise of the same deck's .noise and the 0.5 fC peak), rows threshold_noise and threshold_margin at ss (-20 and 85 C) and threshold_noise_ff and threshold_margin_ff at ff, 30 samples each; pdh_error prints each sample's threshold. In the CI run of commit 2ad807d (extracted core, 30 samples) the ratio was 6.91 at ss and 5.21 at ff at the least, and the margin 4.17 mV at ff and 1.88 mV at ss, 85 C, where one sample misses (listed in signoff/pending, with the attempts in Design failures, "Arming threshold at the slow corner")
   * - D1a
     - A threshold that follows temperature alone cannot fit D1's window at every corner. The window narrows most at ss, 85 C.
     - high
     - The counted charge follows the MIM capacitors, as the gain does. Measured at ss, 85 C the shaper output's noise is 1.13 mV rms (noise bench, schematic), so the window there is 5.6 to 8.8 mV rather than the 8.4 to 8.7 mV first estimated.
     - threshold bench (the threshold on a slow ramp with the controller's ARM sequence, fresh and after 10 us of idle track, against the rms noise of the same deck's .noise and the 0.5 fC peak), rows threshold_noise and threshold_margin at ss (-20 and 85 C) and threshold_noise_ff and threshold_margin_ff at ff, 30 samples each; pdh_error prints each sample's threshold. In the CI run of commit 2ad807d (extracted core, 30 samples) the ratio was 6.91 at ss and 5.21 at ff at the least, and the margin 4.17 mV at ff and 1.88 mV at ss, 85 C, where one sample misses (listed in signoff/pending, with the attempts in Design failures, "Arming threshold at the slow corner")
   * - D2
     - Under the controller's own timing the held value was short at small charges, because the sink kept conducting after the peak, and the linearity and pdh_error benches held the gate open on a PWL for 1.5 us past the peak, which the controller never does.
     - medium
     - The linearity and pdh_error benches run with the controller's sequence, and linearity prints the held minus the shaper peak at each charge.
     - linearity and pdh_error with the controller (jp_ctrl_io under d_cosim); linearity prints the held minus the shaper peak at each charge. The sink's lag is a small part of the error, which comes mostly from stage A's DC gain of about 100; three attempts are recorded in Design failures, "Held error against the charge", none kept, and the aim of +/-3 mV is not reached (listed in signoff/pending); the specification's +/-10 mV remains the gate
   * - D3
     - The leaf schematics were grids of devices joined only by net labels.
     - high
     - Each leaf is drawn as a circuit, with wires, the signal from left to right and supplies at the top and bottom.
     - netgen, run once when each schematic was redrawn, on the old and the new netlist of jp_ota, jp_csa, jp_bias and jp_pdh_core (the core's kit cells at transistor level): each printed "Circuits match uniquely" with no property error, and the sorted device lines are identical
   * - D4
     - The charge amplifier's feedback saturates at 75 to 200 pA (75 to 100 pA at ss, 85 C and 175 to 200 pA at ss, -20 C, scratch operating points of the schematic without mismatch), so the largest leakage and the largest rate of full-scale pulses are not stated.
     - medium
     - The model gives the largest leakage and rate from the recovery current in a block simulation, and the datasheet states them.
     - model and channel_model benches (the largest leakage from a sweep of node A against leakage and from the recovery current, the largest rate of full-scale pulses), stated in the datasheet, section "Recovery, rate and leakage"
   * - D5
     - V_BL is a current times a poly resistor and moves with the resistor corner and temperature, which narrows the Sallen-Key input headroom at the low supply.
     - low
     - No change to the circuit. The headroom that remains at the worst crossing is recorded.
     - operating_point bench and the crossing runs in doc/crossings.rst: the least Sallen-Key tail voltage is 358 mV, at ss, 85 C, 1.62 V with V_BL at 0.901 V. At ss with the passives low V_BL falls to 0.635 V and the INL to -4.30 %, which is listed in signoff/pending
   * - D6
     - Each refresh blinded the channel for its 0.5 us reset and the lead a pulse needs to fall by the threshold, 6 % of pulses at tt, and the idle-track creep through the lvt sink forced a refresh every 10 us.
     - high
     - The refresh reset lasts three clocks, and the sink's lower device is off while the sink is idle, which cuts the creep to about 0.2 mV in 10 us at ff, so the refresh comes after 100 us of idle track.
     - blind bench at tt (a 2 fC pulse swept in 100 ns steps across a refresh and across a post-hold reset, with the controller), row refresh_loss; logic bench, cases refresh_sweep and reset_sweep (the arrival swept clock by clock), row logic
   * - D7
     - The wakeup bench made its own resets from a PWL source, so its figure was not the controller's, and WAKE_CYCLES of 1023 put the first reset at 51 us.
     - medium
     - The wakeup bench runs with the controller, and WAKE_CYCLES is clamped to WAKE_MIN..WAKE_MAX.
     - wakeup bench with the controller, judged against an independent .op, rows wakeup and wakeup_fast; WAKE_MIN (210 clocks) is set from its worst figure
   * - D8
     - No model figure can catch a circuit fault, and the model must read the baseline one hold offset below V_BL.
     - medium
     - Rows bound the model's own gain, INL and ENC, and the model takes the hold offset from the core's block run.
     - rows model_own_gain, model_own_inl and model_own_enc of the channel_model bench at every corner; the planted fault (the amplifier's feedback capacitor drawn 3.0 um square) is caught by model_own_gain; the model reads the held amplitude against OUT in reset with the hold offset from the core's block run; row model_gain
   * - D9
     - With the controller counted, the power-down budget exceeds its row: the clock-gate cell, a buffer on CLK and 31 flops' leakage.
     - medium
     - The budget is 0.4 uA analog, 0.7 uA clock path and 0.8 uA controller, with the clock-gate cell driven straight from CLK.
     - row pd_current, power bench with the routed controller at transistor level: at ff, 1.98 V, 85 C the analog part draws 0.36 uA, the clock-gate cell 0.57 uA and the rest of the controller 0.03 uA, 0.96 uA in all. The flow stops if any cell is placed between the CLK pin and the clock-gate cell

Review of the signed-off channel
--------------------------------

The channel with its core drawn and extracted was reviewed again by running cases outside its benches, where a detector system meets it. Each finding became a row of the project's configuration, which judges the front end with margin (jp_csa_margin, jp_shaper_margin, jp_bias_margin) by its own benches while the channel keeps its PMOS-input front end. The figures in the last column come from the runs named there, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - VDDA ripple reached the shaper output amplified 193 times at 300 kHz, because the PMOS input's source sat on VDDA while the detector holds IN to VSSA, so 1 uV of in-band ripple counted as about 47 e.
     - high
     - The input is an lvt NMOS with its source on VSSA, the detector's return, and the load's gate bias follows VDDA through cascoded mirrors and RC filters to VDDA.
     - row supply_rejection, supply_rejection bench: 32.9 e per mV at tt on the front end with margin (signoff sim, schematic, before CI); the channel still has the PMOS input
   * - S2
     - The input device made 13 % of the output noise power at tt. The amplifier's NMOS sink, the gain booster, the bias block and the Sallen-Key stages made the rest.
     - high
     - A split PMOS source and a cascoded load that carry little noise current, RC filters on every bias gate of the amplifier, V_BL and the holder's inputs filtered, and a 5 MHz filter at the shaper output.
     - rows enc_all and input_share (stretch), noise bench: 207, 227 and 265 e at ss, tt and ff with the front end with margin in the channel, its input device 16 to 30 % of the noise power (scratch runs); the channel as it is stays at 294 to 367 e, listed in signoff/pending
   * - S3
     - Node A left its window at 65 pA of leakage in 3 of 30 samples at ss, 85 C, because the feedback MOS saturated at its replica current.
     - high
     - A weak-inversion reset whose current follows the leakage, with a fixed bias current for an operating point at no leakage, and its pole cancelled by a 68-unit copy into the CR node.
     - rows leak_window, leak_window_ff and leak_gain: node A 94 to 134 mV inside its window at ss and ff on the front end with margin (nominal runs before CI); leak_gain -0.30 to +0.55 % over 30 samples at ss, -20 and 85 C after the copy's cascode (front_end bench, scratch run before CI)
   * - S4
     - Eight 20 fC pulses at 10 kHz fell to 17 % of the first by the fifth.
     - medium
     - The same reset, and a slew-limited baseline holder.
     - rows rate and rate_baseline, rate bench: eighth pulse within 0.003 % of the first, baseline 0.95 mV at tt on the front end with margin (before CI)
   * - S5
     - At ss with resistors and capacitors low, -20 C, 1.62 V, V_BL was 0.635 V and a 20 fC pulse reached 0.114 V. Over 30 samples at ss the OTAs' offsets moved the baseline by -62 to +69 mV.
     - high
     - V_BL is 0.49 VDDA from a ratio of poly resistors, and the baseline holder removes the OTAs' offsets and the copy's DC current.
     - row floor_margin with samples, and floor_margin and shaper_inl at the crossings in signoff/crossings.toml: floor margin 64 and 70 mV at the two crossings, shaper INL -0.45 and -0.26 % there (signoff run of crossings.toml before CI); at ss itself the INL misses, listed in signoff/pending

Review of the margin plan
-------------------------

The plan of the front end with margin and of the two modes was read by hand and against the kit's model cards before design. The fixes below are in the front end with margin; the sign stage of M1 and the per-mode wake-up of M4 come with the modes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A pole-zero copy driven from B, or after the sign stage, sees the wrong signal, which leaves the 20 fC peak 17 % to 70 % low.
     - high
     - The copy sits inside jp_csa, its gate and source on the feedback MOS's own nodes, its drains on PZ into the CR node. The sign stage comes after the CR node with the negative-charge mode.
     - rows shaper_inl and leak_gain: with the copy's sources on B the INL was -3.95 % and leak_gain -7.7 % at tt (scratch run); that slip is not a planted fault, because shaper_inl already misses at ss
   * - M2
     - The copy's DC current, N times the leakage, returns through R_D and moves the output by about 33 mV at 1 nA.
     - high
     - The baseline holder drives the far end of R_D and of the gain dividers. The reset's fixed bias current is fed back into the CR node by a matched source, so only the leakage's part reaches R_D.
     - row floor_margin at 1 nA, rate_baseline: the copy's share of the bias current moved REF 16 mV from V_BL at tt without the matched return and 3.9 mV with it (scratch .op)
   * - M3
     - A threshold difference between the feedback MOS and the copy is a current error of dVt/(n U_T), which sets INL and a gain change with leakage.
     - high
     - The feedback MOS and the 68 copy units are equal devices (1.5/6) drawn side by side. Their area is held small, because the reset MOS's drain-source transcapacitance (about 1.1 fF per um2) loads IN and made the reset loop oscillate with a larger device.
     - rows shaper_inl and leak_gain with 30 samples at ss, -20 and 85 C: listed in signoff/pending for the tail of the pulse, which hides the copy's mismatch for now
   * - M4
     - In power-down the leakage carries IN to a junction beyond a rail.
     - high
     - In jp_csa_margin a long, narrow NMOS switch (0.42/4) holds IN at VSSA in power-down; its off-state leakage is 1.9 pA at ff, 85 C (scratch .op).
     - rows wakeup and wake_recovery, whose benches start with IN at VSSA: the channel keeps the PMOS-input front end, whose IN rises a junction drop above VDDA in power-down; jp_csa_margin holds IN at VSSA, but the channel does not use it yet (front_end_in_channel in signoff/pending)
   * - M5
     - A PMOS input on a rail filtered from VDDA cannot meet supply rejection, wake-up and headroom together.
     - medium
     - The filtered rail was dropped for an NMOS input on VSSA (Design failures, "Input device of the front end").
     - rows supply_rejection, enc_all, leak_window: as S1 to S3

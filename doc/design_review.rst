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
     - PEAK senses the sink gate, held at VSSA outside track. The controller ignores PEAK for three clocks after entering track and needs it high for two clocks before it accepts a fall.
     - function bench (zero-charge cycles give no VALID). The logic bench is not built yet.
   * - R2
     - Nothing raises CH in track, so leakage slowly disarms the PDH and a pulse spanning the end of reset leaves CH mid-pulse.
     - high
     - A track of 10 us with no fall of PEAK is refreshed by a 0.5 us reset.
     - function bench (40 us of idle track, then a 1 fC pulse is caught). The logic bench is not built yet.
   * - R3
     - SK1 was fed from the CR node, whose impedance adds to its input resistor, so the gain missed gain_typical and ss fell below 20 mV/fC.
     - high
     - R_D, C_D and SK1 are solved as one network for coincident poles, and Cf is sized from the network's actual peak factor.
     - rows gain_typical and gain; the noise bench prints the peaking time.
   * - R4
     - With CLK running in OFF, about 24 kit flops draw about 14 uA at ff, 85 C, and under d_cosim the controller draws nothing, so pd_current passes in simulation while the macro fails.
     - high
     - The controller gates its own clock with the kit's clock-gate cell in OFF. The power bench counts VDDA and VDDD.
     - row pd_current, with the pin buffers only on VDDD until the routed controller exists (listed in signoff/pending).
   * - R5
     - At the cap-low corner the 2 pF CH is 1.78 pF, and 0.2 nA droops it 1.12 mV in 10 us. HOLD_CYCLES of 255 allowed 12.75 us.
     - high
     - CH is 2.25 pF nominal, leakage onto CH at most 0.1 nA with the sink as a series pair whose middle node follows OUT in hold, and HOLD_CYCLES is clamped to 200.
     - row droop at ff. The logic bench is not built yet.
   * - R6
     - Settling was judged against the same run's final value, so a dead bias or a stuck OUT passed, and the wake-up bench began from all nodes at 0 V.
     - high
     - Final values are held to a window from an independent .op, the wake-up and start-up cases begin from the power-down state set with .ic, and a bench prints no figure when a measure finds no event.
     - rows startup and wakeup
   * - R7
     - With A at IN's level there was no room for the input device and its cascode at ff, 85 C.
     - high
     - A sits 0.18 V below IN through a level shift in the DC feedback path.
     - csa_loop and linearity at every corner. The crossing run at ff, 85 C, 1.62 V has not been run yet.
   * - R8
     - A 5 mV arming threshold was inside the offset spread of stage A, the post-pulse baseline step and the noise.
     - medium
     - Stage A carries a built-in offset, and its pair is sized for a small random offset.
     - pdh_error prints and bounds each seed's threshold; function bench (zero-charge cycles give no VALID)
   * - R9
     - After a large pulse node A returns slowly, and a second large pulse in that time drives A below its floor.
     - medium
     - No change to the rows, which are measured on isolated pulses. The datasheet will give the recovery time and the rate that follows.
     - not covered yet: the datasheet is not written
   * - R10
     - WAKE_CYCLES of 0 opened the gate while the channel still settled.
     - medium
     - The controller never waits fewer than WAKE_MIN clocks.
     - function bench runs with WAKE_CYCLES of 0. The logic bench is not built yet.

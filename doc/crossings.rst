Corner crossings
================

The specification's ranges allow process, supply and temperature to cross in ways that the three sign-off corners do not cover. The runs below were made once, outside CI, on the schematic netlists: those of the first table with ``signoff sim signoff/jinpeak.toml BENCH --corner CORNER --at KEY=VALUE`` before the peak detector's arming was changed, and those of the later tables on 2026-12-23 with the repaired peak detector, through a scratch configuration that adds the crossed corners to a copy of signoff/jinpeak.toml (it is not part of the project, because every row would otherwise run at them in CI).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Row
   * - ff, 85 C, 1.62 V
     - linearity
     - INL -0.69 %
     - met
   * - ff, 85 C, 1.62 V
     - csa_loop
     - 98.9 deg
     - met
   * - ff, 85 C, 1.62 V
     - shaper_loop
     - 77.1 deg (worst loop)
     - met
   * - ff, 85 C, 1.62 V
     - pdh_loop
     - 56.4 deg (worst case)
     - met
   * - ff, 85 C, 1.62 V
     - startup
     - 0.06 us
     - met
   * - ff, 85 C, 1.62 V
     - function
     - 28.5 mV/fC, no false VALID
     - met
   * - ff, 85 C, 1.62 V
     - noise
     - 364 e
     - met
   * - ff, -20 C, 1.98 V
     - linearity
     - INL -0.42 %
     - met
   * - ss, 85 C, 1.62 V
     - linearity
     - INL -0.34 %
     - met
   * - ss, 85 C, 1.62 V
     - wakeup
     - 9.95 us
     - met
   * - ss, 85 C, 1.62 V
     - function
     - 21.5 mV/fC, no false VALID, but the baseline sits at 0.888 V
     - met, baseline off

V_BL leaves its 0.80 V at the crossed corners, because its resistor and the process move it in opposite directions with temperature. At ss, 85 C, 1.62 V the channel's baseline is 0.888 V, which still leaves the Sallen-Key inputs and the peak detector enough headroom in the function bench.

Passives against transistors
----------------------------

The kit moves its resistors and its MIM capacitors together (both high or both low). The crossed corners below put them against the process corner: tt with both high and with both low, ss (1.62 V, -20 C) with both low, ff (1.98 V, 85 C) with both high, and ss at -20 C with 1.98 V and both high (slow and cold at the high supply).

.. list-table::
   :header-rows: 1

   * - Crossing
     - csa_loop (phase margin, B step)
     - shaper_loop (worst margin, peaking time)
     - pdh_loop (worst margin)
     - function (gain, false VALID, 1 fC after idle track)
     - operating_point (V_BL, node A)
   * - tt, res and cap high
     - 98.9 deg, 20.1 mV/fC
     - 86.0 deg, 1.28 us
     - 64.3 deg
     - 22.0 mV/fC, none, caught
     - 0.883 V, 1.174 V
   * - tt, res and cap low
     - 97.7 deg, 27.6 mV/fC
     - 78.3 deg, 0.77 us
     - 61.4 deg
     - 29.6 mV/fC, none, caught
     - 0.711 V, 1.181 V
   * - ss, res and cap low
     - 98.5 deg, 27.3 mV/fC
     - 79.1 deg, 0.74 us
     - 58.1 deg
     - 28.3 mV/fC, none, caught
     - 0.635 V, 0.894 V
   * - ff, res and cap high
     - 98.6 deg, 19.9 mV/fC
     - 84.4 deg, 1.35 us
     - 61.0 deg
     - 21.8 mV/fC, none, caught
     - 0.986 V, 1.472 V
   * - ss, -20 C, 1.98 V, res and cap high
     - 96.7 deg, 20.1 mV/fC
     - 87.2 deg, 1.23 us
     - 62.5 deg
     - 22.0 mV/fC, none, caught
     - 0.816 V, 1.199 V

Every loop keeps at least 58 degrees and the function bench's gain stays within the 20 to 30 mV/fC of the gain row. The peaking time follows the product of the poly resistors and the MIM capacitors, from 0.74 us with both low to 1.35 us with both high.

V_BL is the reference current times a res_high_po resistor, so it follows the resistor corner: 0.635 V at ss with the passives low and 0.986 V at ff with them high. The start-up bench holds its independent operating point to V_BL within 50 mV of 0.8 V, so it printed no start-up figure at the four crossings where V_BL leaves that window. Its logs show every bias current inside its 2 % band for good within 0.11 us of the power-down release there.

The linearity bench was run at the three crossings with the lowest and highest V_BL:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Baseline
     - INL
     - Row
   * - ss, res and cap low
     - 0.635 V
     - -4.30 %
     - missed
   * - tt, res and cap low
     - 0.710 V
     - -0.65 %
     - met
   * - ff, res and cap high
     - 0.978 V
     - -0.19 %
     - met

At ss with the passives low, the low baseline meets the highest gain, because the low capacitor corner raises the gain while the low resistor corner lowers V_BL. A 20 fC pulse then takes the shaper output down to about 0.07 V, below the peak detector's range, and the held peak compresses. This case is listed in signoff/pending.

Sallen-Key headroom
-------------------

The operating_point bench prints the drain-source voltage of each Sallen-Key OTA's tail source at the baseline, the headroom that a high V_BL takes away. The least is 358 mV, at ss, 85 C, 1.62 V, where V_BL is 0.901 V. That leaves 158 mV above the 0.2 V that a saturated current source needs. With the passives crossed the least is 412 mV (ss, res and cap low), and at ff, 85 C, 1.62 V it is 649 mV. V_BL is therefore kept as it is, and no window is set on it beyond the start-up bench's.

Mismatch outside the peak detector
----------------------------------

The operating_point bench was run with 30 fixed-seed mismatch samples at ss and at ff:

.. list-table::
   :header-rows: 1

   * - Corner
     - Node A
     - Headroom of A above 0.83 V
     - Headroom of A below VDDA - 0.4 V
     - Baseline minus V_BL
     - Sallen-Key tail
   * - ss, 1.62 V, -20 C
     - 0.781 to 0.899 V
     - -49 to +69 mV
     - 321 to 439 mV
     - -62 to +69 mV (31 mV rms)
     - 226 to 286 mV
   * - ff, 1.98 V, 85 C
     - 1.048 to 1.494 V
     - 218 to 664 mV
     - 86 to 532 mV
     - -62 to +67 mV (31 mV rms)
     - 968 to 1012 mV

The baseline moves by up to 69 mV from V_BL with the two OTAs' offsets. The peak detector's reset joins CH to the actual baseline, so the offset itself does not reach the held value, but it takes the same amount off the range at the low end. At ss, some samples put node A up to 49 mV below the 0.83 V that leaves room for a 20 fC swing above the sink cascode's floor. That came from the feedback MOS saturating under the detector's leakage, which was repaired later (Design failures, "Feedback saturation under leakage in mismatch samples"). After the repair the same bench with 30 samples gave node A 0.890 to 0.901 V at ss, -20 C (60 to 71 mV above 0.83 V) and 1.001 to 1.040 V at ss, 85 C (171 mV or more), on the schematic. The baseline's offset is unchanged and stays listed in signoff/pending.

Front end with margin
---------------------

The front end with margin (jp_csa_margin, jp_shaper_margin and jp_bias_margin) sets V_BL to 0.49 VDDA by a ratio of two poly resistors, so V_BL follows the supply but not the resistor corner. Its shaper's lowest level at 20 fC was run at the sign-off corners and at the crossings in scratch decks of the bias block, the shaper and a step of B through the amplifier's output impedance, together with the peak detector's lowest linear input, the level below which the core's held value leaves its straight line by 1 mV in a ramp-and-hold sweep of jp_pdh_core:

.. list-table::
   :header-rows: 1

   * - Corner
     - V_BL
     - Lowest level at 20 fC
     - Peak detector's lowest linear input
     - Sallen-Key tail headroom
   * - tt
     - 0.885 V
     - 0.369 V
     - 0.13 V
     - 534 mV
   * - ss, -20 C, 1.62 V
     - 0.794 V
     - 0.353 V
     - 0.12 V
     - 262 mV
   * - ff, 85 C, 1.98 V
     - 0.974 V
     - 0.381 V
     - 0.15 V
     - 824 mV
   * - ss, resistors and capacitors low, -20 C, 1.62 V
     - 0.790 V
     - 0.243 V
     - 0.11 V
     - 265 mV
   * - ff, 85 C, 1.62 V
     - 0.793 V
     - 0.214 V
     - 0.15 V
     - 639 mV
   * - ss, 85 C, 1.62 V
     - 0.795 V
     - 0.352 V
     - 0.17 V
     - 459 mV
   * - ff, -20 C, 1.98 V
     - 0.975 V
     - 0.375 V
     - 0.11 V
     - 624 mV

The floor_margin row holds the lowest level against 0.17 V, the highest of these inputs. The two crossings with the least margin, ss with the passives low at -20 C and ff at 85 C, both at 1.62 V, are corners of signoff/crossings.toml, where the front_end bench with the amplifier at 1 nA gives a floor margin of 70 and 64 mV and a shaper INL of -0.45 % and -0.26 % (``signoff run signoff/crossings.toml`` before CI). The other crossings of the tables above were not run with the front end with margin, because the channel still uses the PMOS-input front end, whose crossings are the ones recorded above.

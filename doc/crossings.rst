Corner crossings
================

The specification's ranges allow process, supply and temperature to cross in ways that the three sign-off corners do not cover. The runs below were made once, outside CI, with ``signoff sim signoff/jinpeak.toml BENCH --corner CORNER --at KEY=VALUE`` on the schematic netlists. Passives against transistors (the resistor and capacitor corners crossed with the process corner) have not been run.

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

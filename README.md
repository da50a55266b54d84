# Jinpeak

Jinpeak is one readout channel of a germanium strip-detector spectroscopy chip, built as a SKY130 hard macro. It integrates the charge of one strip in a charge-sensitive amplifier, shapes it into a CR-RC^4 semi-gaussian pulse of 1 us peaking time, and holds the pulse's peak on a MIM capacitor in a Kruiskamp-Leenaerts peak detect and hold, where the chip's ADC samples it. A SystemVerilog controller sequences track, hold and reset from the peak flag and powers the channel down between acquisitions.

```
              C_D            SK1               SK2
 IN ──►[ jp_csa ]──► B ──||──┬──►[ K1, 2 poles ]──►[ K2, 2 poles ]──► shaped ──►[ jp_pdh_core + CH ]──► OUT ──► ADC (2 pF)
   5 pF detector             R_D to V_BL                                              │ PEAK      ▲ GATE HOLD RESET
 IREF ──►[ jp_bias + start-up ]──► IB_*, V_BL, V_FB                                   ▼           │
 CLK, RST_N, ENABLE, HOLD_CYCLES, WAKE_CYCLES ──►[ jp_ctrl ]──► PD, RESTORE, GATE, HOLD, RESET, VALID
```

A positive input charge steps the amplifier output B down by Q/Cf. The CR differentiator and both Sallen-Key stages do not invert, so the shaper output falls from its baseline V_BL (0.80 V), and OUT holds its minimum. The gain is 25 mV/fC at the typical corner, and 20 fC is full scale.

The [datasheet](doc/datasheet.rst) is the user guide: pins, operation and timing, every figure at the three corners, the noise and line width, the rate and leakage limits, and what is not characterised.

## Results

The table below is from `.ci/run` on a clean clone of commit 82bc43e on 2026-12-23 with an empty HOME (`make check`, whose `signoff run signoff/jinpeak.toml` ended in SIGNOFF OPEN with its one miss listed in `signoff/pending`, and `signoff run signoff/jp_pdh_core.toml` in SIGNOFF PASS; 36 minutes on 8 cores). The corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). Rows marked "extracted core" simulate jp_pdh_core from its extracted layout (capacitance only) with the other blocks and the controller's pin buffers as schematics. The others hold no part of the core. "Model" rows come from jinpeak/model.py with its parameters from block runs at the same corner. The noise figures are estimates from .noise, because ngspice's devices are silent in a transient.

| Row | Limit | tt | ss | ff | Netlist | Status |
|---|---|---|---|---|---|---|
| enc: ENC with the 5 pF detector, 1 us peaking (estimate) | at most 450 e | 294 | 285 | 367 | extracted core | met |
| enc_typical (stretch) | at most 300 e at tt | 294 | | | extracted core | met |
| inl: INL of the held peak, 0.5 to 20 fC | within +/-1 % of full scale | -0.09 | -0.15 | -0.22 | extracted core | met |
| held_peak_error: held minus shaper peak, 2 and 18 fC, 30 mismatch samples at -20 and 85 C | within +/-10 mV | | -5.72 to +3.62 | | extracted core | met |
| droop over 10 us of hold (0.2, 0.35 and 0.75 V) | at most 1 mV | | | 0.007 to 0.018 | extracted core | met |
| wakeup: power-down release to a baseline within 2 mV, with the controller | at most 50 us | 13.94 | 10.73 | 13.64 | extracted core | met |
| wakeup_fast (stretch) | at most 20 us | 13.94 | 10.73 | 13.64 | extracted core | met |
| pd_current: VDDA and VDDD in power-down, reference off | at most 2 uA at ff | 0.20 | | 0.96 | extracted core, routed controller at transistor level | met |
| active_power: VDDA and VDDD, armed | at most 1.6 mW at tt | 0.85 | | 1.01 | extracted core, routed controller at transistor level | met |
| gain_typical: held peak per charge at 10 fC, with the controller | 23.75 to 26.25 mV/fC at tt | 25.44 | | | extracted core | met |
| gain: the same at every corner | 20 to 30 mV/fC | 25.44 | 21.74 | 29.30 | extracted core | met |
| csa_pm: charge amplifier phase margin | at least 45 deg | 96.7 | 98.8 | 98.2 | schematic | met |
| shaper_pm: worst Sallen-Key loop | at least 45 deg | 82.1 | 87.1 | 77.0 | schematic | met |
| pdh_pm: worst of track (30 nA to 3 uA, 0.2 to 0.8 V) and hold | at least 45 deg | 52.4 | 49.2 | 47.1 | extracted core | met |
| startup: bias settling from a supply ramp and from PD release | at most 10 us | 0.08 | 0.11 | 0.06 | schematic | met |
| model_gain: model against the transistor channel at 10 fC | within +/-2 % | -0.06 | -0.33 | +0.92 | model and extracted core | met |
| model_own_gain: the model's gain at 10 fC | 20 to 30 mV/fC | 25.59 | 21.81 | 29.71 | model | met |
| model_own_inl: the model's INL, 0.5 to 20 fC | within +/-1 % | +0.13 | +0.24 | -0.23 | model | met |
| model_own_enc: the model's ENC at 5 pF (estimate) | at most 450 e | 292 | 282 | 366 | model | met |
| line_width (stretch): germanium FWHM, worst from 9 to 369 keV | no limit | 2.15 keV | 2.07 keV | 2.62 keV | model | measured |
| logic: failed checks of the controller's logic bench | 0 | 0 | | | RTL in Icarus | met |
| flow_setup_slack: routed controller, slow and fast corners, 5 % derate | at least 0 ns | 35.47 | | | routed netlist | met |
| flow_hold_slack: the same | at least 0 ns | 0.095 | | | routed netlist | met |
| flow_violations: routing DRC and antenna | 0 | 0 | | | routed netlist | met |
| threshold_noise: arming threshold over the shaper's rms noise, 30 samples at -20 and 85 C | at least 5 | | 6.91 | | extracted core | met |
| threshold_noise_ff: the same at ff, 30 samples | at least 5 | | | 5.21 | extracted core | met |
| threshold_margin: 0.5 fC peak less the arming threshold, 30 samples at -20 and 85 C | at least 2 mV | | 1.88 to 3.99 | | extracted core | missed in one sample at 85 C (listed in `signoff/pending`) |
| threshold_margin_ff: the same at ff, 30 samples | at least 2 mV | | | 4.17 to 5.41 | extracted core | met |
| refresh_loss: 2 fC pulses lost to the refresh of an idle track | at most 1 % | 0.7 | | | extracted core | met |
| wake_recovery: held 20 fC amplitude 200 us after a long power-down | within +/-2 % | -0.007 | -0.035 | -0.018 | extracted core | met |
| core_area (stretch, reported) | no limit | 29,144 um² | | | layout | measured |

pd_current and active_power add the VDDA current of the channel, driven through the controller's pin buffers by the controller's fixed sequence (checked against the RTL counts), to the VDDD current of the routed controller at transistor level in a run of its own (see "Controller implementation"). The tt column of these two rows is printed by the bench and not bound.

The planted faults were all caught: the second Sallen-Key stage's divider on its input by gain_typical (20.34 mV/fC at tt), the blanking test one clock late in the controller by logic (724 failures), the amplifier's feedback capacitor drawn 3.0 um square by model_own_gain (38.3 to 53.8 mV/fC), and the core's layout fault by LVS.

### Front end with margin

A second front end, built for margin where a detector system meets the channel, is characterised beside the channel but not yet used by it, because it misses the wake-up row (see below). Its charge amplifier jp_csa_margin has an lvt NMOS input (800/0.5, 180 uA) with its source on VSSA, the node that the detector returns to, so supply ripple is not a gate-source voltage of the input. A split PMOS source and a cascoded load carry little noise current, and every bias gate of the amplifier is RC-filtered. A weak-inversion reset MOS carries the detector leakage with a small fixed bias current, and 68 equal units driven from its own gate and source send the same current into the shaper's CR node (PZ), which cancels the amplifier's decay there. Another 68 units matched to the bias source return the copy's share of the bias current into the same node, so only the leakage's share reaches R_D. In power-down a long narrow switch holds IN at VSSA. jp_shaper_margin adds a baseline holder that senses the output against V_BL and drives REF, the far end of R_D and of both gain dividers. Its loop crosses near 300 Hz and is slew-limited, with a gain-one stage that runs it near 9 kHz for a window after power-down release. jp_bias_margin sets V_BL to 0.49 VDDA by a ratio of two poly resistors, opened in power-down. The ports of jp_csa_margin are VDDA, VSSA, IN, B, PZ, RESTORE, PD, POL and IB. POL is not used yet.

These rows of signoff/jinpeak.toml judge it with its own benches, and signoff/crossings.toml runs floor_margin and shaper_inl at two crossed corners:

| Row | Limit | Bench | What it runs |
|---|---|---|---|
| supply_rejection | at most 250 e per mV | supply_rejection | largest v(shaped)/v(VDDA) from 1 kHz to 10 MHz, times 6242 e/fC, over the shaper's peak per fC |
| leak_window, leak_window_ff | at least 0 mV | leak_window | node A's distance inside its window at 0, 50 pA and 1 nA, with positive charge, 30 samples at ss (-20 and 85 C) and at ff; the window keeps the input cascode 0.15 V above its source X after A's 20 fC fall and A 0.2 V below the load cascode's source Y |
| leak_gain | within +/-1 % | front_end | the 10 fC amplitude at 1 nA against 50 pA, 30 samples at ss, -20 and 85 C |
| shaper_inl | within +/-0.5 % of full scale | front_end | the shaper's peak at eight charges in rising order, 3.5 us apart, 30 samples at ss, -20 and 85 C |
| floor_margin | at least 50 mV | front_end | the shaper's lowest level at 20 fC and 1 nA above the peak detector's lowest linear input, 0.17 V, 30 samples at ss, -20 and 85 C |
| rate, rate_baseline | within +/-1 %, within +/-1 mV | rate | the eighth of eight 20 fC pulses at 20 kHz against the first, and the baseline before it |

Figures of the front end with margin from `signoff sim` runs (schematic, nominal, no mismatch samples) made before CI: supply_rejection, leak_window and floor_margin at ss on commit 0393c3b's cells, and leak_gain, shaper_inl and the crossings after the copy's cascode and the unit C_D (scratch runs of the front_end bench and of `signoff sim signoff/crossings.toml front_end`). CI was not rerun on the cells with the cascode:

| Row | tt | ss, -20 C | ss, 85 C | ff | Crossings |
|---|---|---|---|---|---|
| supply_rejection (e per mV) | 32.9 | | | | |
| leak_window (mV) | | 101 | 95 | 134 | |
| leak_gain (%) | | +0.27 | +0.02 | | -0.37, -0.41 |
| shaper_inl (% of full scale) | | +0.47 | +0.73 | | -0.30, -0.13 |
| floor_margin (mV) | | 190 | 189 | | 85.9, 83.2 |
| rate (%), rate_baseline (mV) | 0.003, 0.95 | 0.003, 0.95 | 0.014, 0.64 | | |

The crossings are ss with resistors and capacitors low at -20 C, and ff at 85 C, both at 1.62 V. With the front end with margin in the channel, scratch noise runs gave an ENC of 227, 207 and 265 e at tt, ss and ff, with the input device at 16 to 30 % of the noise power.

The noise bench's rows enc_all (at most 300 e at every corner) and input_share (stretch, at least half) judge the channel, whose front end is still the PMOS-input one, so enc_all misses at ff and is listed in `signoff/pending`. The planted fault of the front end with margin, its level-shift resistor drawn 490 um long in place of 150 um, lifts node A out of its window and is caught by leak_window.

### Peak detect and hold core layout

The core and its hold capacitor CH are drawn by layout/jp_pdh_core.tcl, which `make layout` runs in Magic to write build/layout/jp_pdh_core.mag and jp_pdh_core.gds. Its devices come from the kit's Magic generators, and its decode logic is a row of kit standard cells (sky130_fd_sc_hd) with their taps. The input pair is split into eight fingers a side, interdigitated ABBA over BAAB with a dummy at each end, and the steering pair, the tail mirror and the load mirror are matched the same way. The sink diode and the sink sit side by side, and every group of devices has its own guard ring.

Each terminal is wired straight up or down in metal 1 to a metal 2 track in the channel next to its row, and the tracks of a net meet on a vertical metal 3 wire. Logic nets that would pass over the input pair, and the capacitor plates, use the band of vertical wires left of the rows, where CH runs between VSSA and VDDA. No other wire crosses CH, and each track of CH lies at the edge of its channel beside a supply track. The device sizes are in the script's tables, so a resize is a one-line change.

![Layout of jp_pdh_core](doc/jp_pdh_core.png)

*jp_pdh_core as drawn by layout/jp_pdh_core.tcl at commit ddc1251 (arming mirror output MNA 3.6/8), pictured by `make layout-png`. CH is the large capacitor at the upper left, the delay capacitor is at the lower left, and the input pair is the middle group of the two upper rows.*

A `signoff run signoff/jp_pdh_core.toml` on 2026-12-23, run on the layout of commit 78ae44b outside CI, ended in SIGNOFF PASS. The CI run of commit 2ad807d, whose arming mirror output is narrower (MNA 3.6/8), passed the same checks with core_droop at 0.0071, 0.0134 and 0.0176 mV and the same area. The table is the earlier run:

| Check or row | Result |
|---|---|
| drc: kit's KLayout deck and Magic's full rules | no violation |
| lvs: layout against build/jp_pdh_core.spice | 141 devices and 11 ports match |
| core_droop: extracted core and CH alone, held 10 us at ff, from 0.2, 0.5 and 0.75 V | 0.007 to 0.018 mV (at most 1 mV) |
| area (jp_pdh_core.area_um2) | 29,144 um² (147.1 x 198.1 um) |
| faults: XCH's top plate drawn on INN | caught by lvs |

In signoff/jinpeak.toml the core has its layout key, so every bench that holds it simulates its extracted netlist (capacitance only). These `signoff sim` runs of commit 78ae44b, without mismatch and before the arming was moved later in TRACK, compared it with the schematic:

| Bench and corner | Figure | Extracted core | Schematic |
|---|---|---|---|
| droop, ff (0.2, 0.35, 0.75 V) | droop_mv | 0.007, 0.011, 0.018 | 0.008, 0.012, 0.019 |
| core_droop, ff (0.2, 0.5, 0.75 V) | droop_mv | 0.007, 0.014, 0.018 | 0.008, 0.015, 0.019 |
| pdh_error, ss at -20 C | threshold_mv | 6.96 | 6.81 |
| pdh_error, ss at -20 C | error_mv at 2 and 18 fC | -3.96, +2.27 | -3.48, +3.30 |
| pdh_error, ss at 85 C | threshold_mv | 8.94 | 8.02 |
| pdh_error, ss at 85 C | error_mv at 2 and 18 fC | -5.22, +1.16 | -4.87, +2.21 |
| function, tt | gain_mv_fc | 25.60 | 25.52 |

The layout raises the arming threshold most at ss and 85 C, by about 0.9 mV (8.94 mV extracted against 8.02 mV on the schematic, nominal runs). Most of the rise comes from the wiring load on the amplifier output O and on the comparator node X. The threshold rows of the threshold bench judge it against the noise and the 0.5 fC peak.

What is still open is listed in `signoff/pending`. The crossed corners run so far are in doc/crossings.rst.

## Commands

You need the tools on this machine's PATH (ngspice, xschem, Icarus Verilog, Magic, Yosys, OpenROAD and KLayout), the kit's OpenROAD flow under `FLOW_HOME`, the sky130A kit under `PDK_ROOT`, Python 3 with pytest (and matplotlib for `make plots`, which installs it), and `signoff`, the project's sign-off command. The layout picture also needs a Python with KLayout's module, named by `PYTHON_EXE`.

```
make              # netlists the leaf cells, compiles the controller and runs the function bench at typical
make logic        # runs the controller's logic bench in Icarus against its reference model
make flow         # routes the controller with the stock OpenROAD flow and writes its netlist at transistor level
make plots        # reruns the linearity, wakeup and channel_model benches at tt, ss and ff and redraws the datasheet's plots
make spectrum     # records a long spectrum with the model at CORNER into build/spectrum/ (about 4 minutes, not in CI)
make layout       # draws the peak detect and hold core into build/layout/ with Magic
make layout-png   # redraws doc/jp_pdh_core.png from that layout with KLayout
make check        # the layout, the controller's flow, the unit tests, then `signoff run` on every configuration in signoff/, as CI does
```

`make` prints the function bench's figures, among them the held output after 10 fC (`held`, in V), the baseline it is measured from (`base`) and the gain (`gain_mv_fc`). `make CORNER=ss_1v62_m20C` runs it at another corner. The bench's own log, with a line for each check it made, is under `build/signoff/jinpeak.sim.function/`.

Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints at the end of its run.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | supply | controller supply, at the same voltage as VDDA |
| IN | input | detector strip, positive charge |
| IREF | input | 10 uA reference current, pushed into the pin |
| OUT | output | held peak, V_BL minus 25 mV/fC times the charge, into the ADC's 2 pF |
| CLK | input | 20 MHz controller clock |
| RST_N | input | asynchronous reset, active low; the channel leaves it powered down |
| ENABLE | input | high to wake the channel and acquire, low to power it down |
| HOLD_CYCLES[7:0] | input | hold time in clocks, clamped to 5 to 200 (10 us) |
| WAKE_CYCLES[9:0] | input | wake-up time in clocks, clamped to 210 to 800 (10.5 to 40 us) |
| VALID | output | high while OUT holds a settled peak |

## Operation

After RST_N the controller sits in OFF with PD asserted and its own clock stopped by the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1). A rising ENABLE reopens the clock, releases PD and raises RESTORE for 10 us, which brings the amplifier input back to its operating point. After the wake-up time the controller resets the hold capacitor to the shaper output for 4 us, because the discharged capacitor pulls the shaper output when it is joined to it, and then opens the gate (TRACK).

In TRACK the peak detector first nulls CH: a push current of about 70 nA flows into CH and the track loop holds CH where the sink takes just that current, which stores stage A's offset on CH. Fourteen clocks into TRACK the controller raises ARM for two clocks, which stops the push and takes a counted charge off CH through an IB mirror. That charge is the arming threshold, and because it is a charge on a MIM capacitor it follows the gain across the corners. The controller ignores PEAK for 28 clocks (1.4 us) from the start of TRACK, which covers the null, the arming, the comparator's recovery and the PEAK synchroniser. After that a low PEAK means that the sink conducts, and the following rise marks the peak. The gate closes within three clocks of that rise, HOLD is asserted for HOLD_CYCLES, and VALID rises three clocks after HOLD, when OUT has settled to within 1 mV. A reset follows, which ends no earlier than 4 us after the peak so that the hold capacitor samples a settled baseline. A track that lasts 100 us without a pulse is refreshed by a three-clock reset. ENABLE low returns the channel to OFF from any state.

| Controller parameter | Value | Reason |
|---|---|---|
| RESTORE_CYCLES | 200 (10 us) | time for the amplifier input to return from its power-down level |
| WAKE_MIN, WAKE_MAX | 210, 800 clocks | WAKE_CYCLES is clamped to this range; the least is set from the wakeup bench's worst figure, the most keeps the first reset's OUT within the wakeup row's 50 us |
| NULL_CYCLES, ARM_CYCLES | 14, 2 | the track loop has settled to within about 0.6 mV of the push current's null at ss after 0.7 us, while at 0.5 us it still rang by up to 3 mV; two clocks of the arming current give 6.8 to 8.1 mV at ss, -20 C, 7.8 to 9.0 mV at ss, 85 C and 8.7 to 9.9 mV at ff (threshold bench, extracted core, 30 samples) |
| BLANK_CYCLES | 28 | the null, the arming, the comparator's recovery (slower on the extracted core, whose comparator node carries 21 fF of wiring) and the two-flop PEAK synchroniser |
| VALID_DELAY | 3 (150 ns) | OUT settles to 1 mV within 86 to 129 ns of HOLD (scratch runs of the peak detector at tt, ss and ff); the function bench fails when OUT still moves by 1 mV after VALID rises |
| REFRESH_CYCLES, RESET_CYCLES | 2000, 3 | refresh after 100 us of idle track with a 150 ns reset, so the blind share stays small; the idle creep of CH is about 0.2 mV in 10 us at ff (scratch run) |
| SETTLE_CYCLES | 80 (4 us) | least time from a peak to the end of the following reset |

## Model

jinpeak/model.py builds the channel's held amplitude from block runs at the corner, made by the channel_model bench and, with the transistor channel at 10 fC beside them, by the model bench. The amplifier run gives B's step per charge, with the charge lost to the finite loop gain, and B's return rate. The shaper, driven by a step of B through the amplifier's output impedance, gives its peak per volt, its gain, peaking time and peak factor. The peak detector, driven by CR-RC^4 pulses at those amplitudes under the controller's timing, gives the held error and the hold offset, because the channel is read against OUT in reset. The held amplitude is the B step times the shaper's peak per volt, less B's return over the rise of the pulse, less the hold offset and the held error. The noise terms (parallel, series 1/f and series white) are fitted to the channel's input-referred spectrum from 10 kHz to 2 MHz and integrated with the CR-RC^4 weighting, and the output noise outside that band is added as simulated. Each run writes model.json with the parameters and curves that the datasheet's plots read.

The model's own gain, INL and ENC are rows of signoff/jinpeak.toml with the specification's limits, so that a slip in a leaf, which moves the model and the transistors alike, still fails a row. The planted fault of the model (the amplifier's feedback capacitor drawn 3.0 um square in place of 4.28 um) is caught by model_own_gain.

## Controller verification

The controller is checked by a self-checking Icarus bench under benches/logic/. A reference model, written from the sequence and the parameter table above, predicts PD, RESTORE, GATE, HOLD, RESET, ARM and VALID on every clock, and the bench counts every output that differs from it or is unknown from the first assertion of RST_N on. Its cases cover the reset, the clock gate in OFF, both edges of the WAKE_CYCLES and HOLD_CYCLES clamps, the refresh of an idle track, PEAK low at track entry and at the end of the blanking, a fall while the gate is closed, a fall longer than the 11-bit count, ENABLE falling in every state, and a pulse swept clock by clock across a refresh and across the reset after a hold. `make logic` prints a line per case and `failures = N` at the end, which the logic row judges. A case that fails and is accepted would be listed with its reason in benches/logic/misses.txt, printed, and left out of N; the list is empty.

## Controller implementation

flow/jp_ctrl.sh runs the controller through the kit's stock OpenROAD flow on sky130hd (`make flow`, about 2 minutes). It times the controller at 20 MHz with a 5 % derate at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The clock-gate cell is driven straight from the CLK pin, because a buffer ahead of it would toggle in power-down, and the flow stops with an error if any cell is placed between them. jinpeak/routed.py converts the routed netlist, with its power pins, decaps and antenna diodes, into build/jp_ctrl_routed.spice at transistor level, with the kit cells it uses. The power bench runs it on VDDD: the channel, driven through the pin buffers by the controller's fixed sequence, gives the VDDA current armed and in power-down, and the routed controller alone, powered down and then waking, gives the VDDD current in a run of 3.5 us. The whole sequence at transistor level takes over an hour in ngspice. The controller's active current is taken in its wake-up state, where its clock and counter run as in TRACK.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells jp_csa, jp_ota, jp_bias and jp_pdh_core of the channel, and jp_csa_margin and jp_bias_margin of the front end with margin, with symbols; xschem/generate/ draws jp_csa_margin from its device list |
| spice/ | levels above the leaves: jp_shaper, jp_channel, jp_ctrl_io (the controller under d_cosim with its kit buffers), and jp_shaper_margin with its baseline holder and jp_frontend_margin (bias, amplifier and shaper) of the front end with margin |
| rtl/ | the controller jp_ctrl |
| flow/ | the controller's OpenROAD flow script, configuration and constraints |
| benches/ | one ngspice deck per bench of the specification's rows, and the controller's Icarus bench with its reference model in benches/logic/ |
| jinpeak/ | the benches' measurements, the channel model, the logic bench's runner, the flow's report reader, the routed netlist converter and the datasheet's plots |
| layout/ | the Magic script that draws jp_pdh_core, and the script that pictures it |
| signoff/ | the sign-off configurations of the channel and of the drawn core, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, and planted faults |
| doc/ | the datasheet with its plots, the design review table, the design failures met and the crossed corners |

The leaf schematics were placed from device lists by scratch scripts that are not part of the project. The schematics are the design sources now, and later changes are made in them.

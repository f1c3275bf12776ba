# pirogue-rect

pirogue-rect is a hard macro on SKY130 for the power receiver of an inductively powered neural implant. It is a 13.56 MHz full-wave active rectifier: a cross-coupled PMOS pair connects the higher coil terminal to VRECT, and each lower terminal is switched to ground by an NMOS whose gate is driven by a common-gate comparator. Each comparator carries two voltage-mode offsets, taken from res_high_po ladders whose taps are switched by NMOS. The turn-on offset closes the switch early by the comparator and driver delay, and the turn-off offset opens it before the current reverses. A sequencer removes the turn-on offset before it adds the turn-off offset, and holds the driver off after each pulse until the drain has risen again, so no comparator pulses twice in a cycle. A power-down pin leaves only the passive path conducting, and 3-bit codes trim both offsets.

The pins, operating conditions, results of every row, typical curves, supply currents, layout and model are given in [pirogue-rect: datasheet](doc/datasheet.rst).

```
            L2 (Q = 30)                 VRECT --+-- 1 nF -- 1 kOhm -- GND
   EMF -Rs- ))))) -+- AC1 -+- MP1 -+            |
                   C2      |       +------------+   power_pmos (cross-coupled)
   ----------------+- AC2 -+- MP2 -+
                           |
   rect_half A (AC1)       |   rect_half B (AC2, same cell)
   +--------------------------------------------------------------+
   | offset_ladder_on/off - comparator - gate_driver - power_nmos  |
   |        ^                               |                      |
   |        +-- offset_sequencer (gate, AC) +- sample_delay         |
   |                                             +- level_down - GATE_A
   | sign_detector (AC1 against GND) - level_down -------- SIGN_A  |
   +--------------------------------------------------------------+
   bias (beta multiplier, start-up, BIAS_OK) -- both halves
   level_up x6, level_up_set x1 (PD and the six code bits, VDD to VCTL)
```

## Status

The whole circuit is built as transistors and rectifies actively with its own calibration. Every leaf is a schematic, the comparator, both offset ladders, the gate driver and the power NMOS of each half are drawn as one cell, half_core, and every bench above rect_half simulates that cell's extraction in place. The calibration logic, rect_cal, runs inside the rect and wake benches through ngspice's d_cosim, so every rect and wake figure below is after calibration. The logic has its reset test, its run through the stock OpenROAD flow and a self-checking bench around a Verilog-A model of the macro, which is fitted at each corner from block benches and compared with the transistors. Rows not met are listed in `signoff/pending`, which CI prints.

The results below come from `signoff run signoff/pirogue_rect.toml` in CI (the table that it leaves in `build/signoff/pirogue_rect/spec/values.csv`), on the extracted half core with every other block as its schematic. The table gives each row of the specification at each corner it names. Values in parentheses are printed for information where the row names fewer corners.

| figure (bench) | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| PCE at 3.0 V peak, % (rect) | at least 75 | 84.2 | 85.4 | 83.3 | 81.4 |
| VCR at 2.8, 3.0 and 3.6 V peak (rect) | at least 0.85 | 0.941, 0.945, 0.952 | 0.943, 0.947, 0.954 | 0.929, 0.933, 0.942 | 0.935, 0.938, 0.946 |
| reverse conduction at 3.0 V, worst switch, nominal and worst of 3 seeds, ns (rect) | at most 1.5 | **8.21, 8.17** | **7.49, 7.84** | **9.06, 9.26** | **9.01, 9.11** |
| the same, NMOS switches alone, ns (rect) | | 0, 0 | 0, 0.17 | 0, 0 | 0, 0 |
| gate pulses per cycle, every rect run (rect) | exactly 1 | 1 | 1 | 1 | 1 |
| control power at 3.0 V, mW (rect) | at most 1.4 | 1.04 | (0.93) | (1.03) | (1.28) |
| output power at 3.0 V, mW (rect) | at least 6.5 | 8.04 | (8.07) | (7.84) | (7.92) |
| codes found at 3.0 V, on and off (rect) | | 1, 4 | 1, 7 | 2, 7 | 0, 1 |
| control current in power-down, coil idle, uA (pdown) | at most 1 | | | | 0.015 |
| wake-up to PCE within 2 points, us (wake) | at most 3 | 0.52 | 0.15 | 0.60 | 0.67 |
| bias within 5% after release, ns (wake) | at most 1000 | 227 | 227 | 300 | 228 |
| PCE at typical, stretch, % (rect) | at least 85 | 84.2 | | | |
| model PCE against transistors, points (model) | at most 3 | 0.17 | | | |
| calibration cycles on the model, stretch (calmodel) | at most 100 | 59 | 59 | 59 | 59 |
| logic bench failures and checks (logic, model) | 0 and at least 20 | 0, 71 | | | |
| VDD current of the shifters at 3.0 V, uA (rect) | | 1.36 | (1.20) | (1.22) | (1.58) |

Every search ended 59 gate cycles (59.01 at tt) after the first gate edge, and every seed's window passed the 0.1% drift check. The wake-up from the low passive level at ss_cold, with the terminals held at 2.8 V peak through power-down, takes 2.14 us (row wake_from_low_passive_level). With the coil driving at 3.0 V peak in power-down the control current is -0.11 uA at ff_hot (row pd_current_coil_driving). The comparator's static turn-off trip spreads with a sigma of 12.7 mV over 30 seeds (row comparator_offset_sigma, missed after four sizings, design notes 2.11) and its input noise is estimated at 0.36 mV rms from .noise. On the extracted half the code scan centres the on code at 5.10 at ss_cold and 1.35 at ff_hot and the off code at 5.73 and 1.25 (rows dr4_on_code_range and dr4_off_code_range), with the ladders beside the pair and set on the extraction (design notes, 7.14). The calibrated runs settle on lower on codes than the scan's centre, and on off code 7 at ss_cold and ss_hot (design notes, 7.15).

The figures in bold miss their limits and stand in `signoff/pending`. The reverse-conduction figure is set by the cross-coupled PMOS pair, whose gate is the opposite terminal, at every corner; the NMOS switches alone are given beside it (design notes, 6.6). The rows of the design reviews, with their results, are in `doc/design_review.rst`, and the block benches at the crossings of the ranges in `doc/crossings.rst`.

The picture below shows the typical rect run (`make plots` draws it from the run's table).

![rect bench at tt](doc/rect_tt.png)

## CPU time

The whole of `.ci/run` took 119.9 CPU minutes (7079 s user and 115 s system, measured by `/usr/bin/time -v` over `.ci/run` in a clean clone with an empty HOME) and 17.9 minutes on 8 cores, so it keeps within the 180 CPU minutes that let it land within the 120 minutes of CI on a 2-core machine. The table below gives each bench's share in that CI run. For the model, calmodel and logic benches it is the CPU time of their simulations as each records it in `cpu_seconds.txt`. For the others it is the time from the first to the last file written in each run's folder, which equals the CPU time of a one-thread run only while the machine is not oversubscribed, as it was not there (8 runs on 8 cores). The builds, the measurement and logic tests, the half core's sign-off and the three planted faults take the remaining 2.3 minutes.

| bench | runs | CPU minutes |
|---|---|---|
| rect (with the three pce_load runs) | 34 | 68.5 |
| wake | 5 | 19.9 |
| codescan | 5 | 12.4 |
| powerup | 2 | 6.1 |
| comparator_offset (30 seeds and nominal) | 31 | 2.2 |
| model (fit, two model runs, one transistor run) | 1 | 1.6 |
| flow | 1 | 1.6 |
| logic | 1 | 1.2 |
| calmodel | 4 | 1.2 |
| pdown | 2 | 1.0 |
| sequencer, bias, level_up, sampling, gate_driver, comparator, power_stage, reset | 25 | 1.9 |

One calibrated rect run (6 us of transient, 400 ps largest step, the wait and search at ten times the default charge tolerance, extracted half) must take at most 2 CPU minutes at tt. Its deck from an earlier CI run of this change, whose figures were the same, run again alone with `/usr/bin/time`, took 105.7 CPU seconds (104.9 s user and 0.8 s system), and 109.4 and 109.7 s with two copies side by side, as on a 2-core machine. With eight copies side by side on the 8 cores it took 114.1 to 121.4 s, and in the CI run above, beside seven other runs, its folder's file times span 120 s. The earlier attempts to shorten it are in the design notes (6.18).

## Calibration logic

rect_cal (`rtl/rect_cal.sv`) searches the 3-bit turn-on and turn-off codes of both halves at once, MSB first. It is clocked by GATE_A and GATE_B and samples SIGN_A and SIGN_B at both edges of each half's own gate. For each bit it waits 2 cycles, then each half votes over 7 cycles: the off bit is kept if either half is late, the on bit only if both are. Each search starts 32 gate cycles after the first gate edge that follows the enable and ends within 59 cycles. A search runs after reset, even with PD held low from reset, and after a RECAL pulse; a RECAL pulse in power-down is kept until release. A power-down during a search repeats the bit in progress after a new wait. The codes reset to 4 and 4 and are held in power-down.

The table below lists its ports.

| port | direction | function |
|---|---|---|
| PD | in | power-down, active high |
| RST_N | in | asynchronous reset, active low |
| RECAL | in | a pulse of 100 ns or more starts a new search |
| GATE_A, GATE_B | in | down-shifted switch gates, the clocks |
| SIGN_A, SIGN_B | in | drain below ground, down-shifted |
| CODE_ON[2:0], CODE_OFF[2:0] | out | trim codes, to the macro's code inputs |
| CAL_BUSY | out | high while a search runs |

The rect and wake testbenches run rect_cal in Icarus through d_cosim (`benches/cal_logic.spice`), its codes driving the macro through 2 kOhm with 1 ns edges, and print the codes found and the cycle at which the search ended. The bench parameter cal = 0 drives fixed codes instead, for the rows that force codes 0 and 7. `make logic-sim` runs the Icarus sequence bench (53 checks: plain search, unequal halves, reset with PD low, RECAL in power-down, power-down in the wait and in each bit) and `make logic-synth` checks that rect_cal synthesises with no latch.

### Reset test

`make logic-reset` (bench reset, row reset_test) starts two copies of rect_cal from power-up in Icarus with every input unknown. RST_N is asserted 20 ns later, and the gates pulse from then on through the reset, since the macro switches before the logic supply is up. PD and RECAL stay unknown for three more gate cycles, as they come from the implant's controller, and the signs stay unknown whenever PD is not low. One copy is released with PD low and the other with PD high, and each then runs eight gate cycles, turns PD over and runs eight more, all within the 32-cycle wait. Every output bit is examined 16 times a gate cycle from 1 ns after the assertion of RST_N, and the bench prints the number of unknown (x or z) bits found as `unknown_outputs`. In `signoff sim signoff/pirogue_rect.toml reset --corner tt` on this change it found 0 of 5439, from the RTL. The planted fault code_register (`tests/faults/code_register_no_reset.patch`) removes the reset of the code register, and on a patched copy the same bench finds 4662 of 5439, every code bit at every sample.

### Flow

`make logic-flow` (bench flow) runs `flow/run_flow.sh`, which takes rect_cal through the kit's stock OpenROAD-flow-scripts on sky130hd (`flow/config.mk`, `flow/constraint.sdc`) from synthesis, with Yosys reading the SystemVerilog through slang, to detailed routing, fill and the final report. The flow repairs at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty views, and the constraints carry a 5% derate (0.95 early, 1.05 late). GATE_A and GATE_B are timed as related clocks of 73.75 ns, GATE_B half a period after GATE_A with 2 ns of phase error, because the votes read GATE_B's samples at GATE_A's edges. Each sign is taken as set 1 ns ahead of every edge of its gate and held 1 ns past it, PD, RST_N and RECAL are false paths, and the outputs are given half a period. `flow/report.tcl` then reads the final database with its OpenRCX extraction once for each view and prints the worst slacks. The flow's own `make lvs` fails as installed and is not run, so the routed block has no LVS here.

The table below gives the figures printed by `signoff sim signoff/pirogue_rect.toml flow --corner tt` on this change, from the routed layout with its extracted parasitics.

| figure | slow | fast |
|---|---|---|
| worst setup slack, ns (row setup_slack, at least 0) | 0.777 | 0.810 |
| worst hold slack, ns (row hold_slack, at least 0) | 0.450 | 0.269 |

The detailed router left 0 violations (row route_violations). The block has 184 cells, fillers, well taps and antenna diodes aside, 38 of them registers. Its power is 53.5 uW at the typical library (tt, 1.8 V, 25 C) from OpenROAD's report_power, with both clocks at 13.56 MHz, each sign moving twice a gate cycle and PD, RST_N and RECAL static. The run took 216 CPU seconds (205 s user and 11 s system, `/usr/bin/time -v` over the signoff command) in 3.65 minutes, the flow using one thread since nproc gives 1 under signoff.

Inside the block the clock tree reaches the sampling registers later than the signs do. On the min-delay paths of the final database at the slow and fast views, early derate included, the rising samples are taken 0.09 to 0.29 ns after the gate edge at the pins and the falling ones 0.34 to 0.41 ns after. This offset adds to the error of the sampling instant that the sample delay sets at the pins, which row dr3_sampling_instant measures at the pins alone.

## Verilog-A model

`model/pirogue_rect.va` (module pirogue_rect_va) is a model of the whole macro for OpenVAF, used where a run is too long for the transistors: the calibration's trajectory at every corner and the logic's self-checking bench. Each half is a comparator that compares AC with the on trip and then with the off trip below ground, a driver held low after each pulse until the offset mode clears, and a switch with its body diode. The comparator, driver, sign detector and sample delay are first-order lags, the trips are the ladders' fixed parts plus their segments chosen by the code bits, the PMOS pair and the power NMOS are on-resistances with body diodes, and the control current follows the bias, which starts with its own time constant after release. `make model` compiles it to `build/model/pirogue_rect.osdi`, and `spice/pirogue_rect_model.spice` puts it behind the macro's pins.

Every bench that uses the model fits it in its own run, at its corner, from four block benches in `benches/model/` on the same netlists as the rect bench (`pirogue_meas/model_fit.py`): the static trips of both ladders at all eight codes, the switches' on-resistances at two gate drives with their thresholds and body diodes, the lags of one half on drain ramps at code 4 (extracted half), and the terminal capacitance, control currents and bias start. No parameter is typed in from an earlier run.

The model bench (`pirogue_meas/model.py`, row model_agreement at tt) fits the model, lets the model's own search set the codes, then runs the rect bench at those codes on the model and on the transistors (extracted half). The table below gives its figures from the CI run of this change, where the PCE error was 0.17 points. The model's own calibrated run reached 84.41%.

| figure at tt, 3.0 V peak | model | transistors |
|---|---|---|
| PCE at codes 1 and 3, % | 84.39 | 84.23 |
| VCR | 0.937 | 0.945 |
| control power, mW | 0.965 | 1.046 |

## Logic benches on the model

The calmodel bench (`pirogue_meas/calmodel.py`, stretch row calibration_cycles) runs rect_cal through d_cosim against the model fitted at each corner, from reset with codes 4 and 4 (`benches/cal_model.sp`), and prints the gate cycles from the first gate edge to the end of the search and the codes found. It writes each corner's code trajectory for the datasheet. The table below gives its figures from the CI run of this change.

| figure (calmodel, model) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cycles from the first gate edge to the search's end | 59 | 59 | 59 | 59 |
| codes found, on and off | 1, 3 | 2, 7 | 2, 6 | 1, 2 |

The logic bench (`pirogue_meas/logic_bench.py`, rows logic_bench and logic_checks at tt) checks rect_cal around the model fitted at tt. A reference search in Python runs the model at the trial codes of each bit and reads each half's sign at every gate edge over 14 cycles. A bit whose readings are not all alike is marginal and may go either way. Its cases are a reset released with PD low, a reset released in power-down, a RECAL in power-down after a finished search, a power-down in each of the three bits, and two cases with half B's comparator moved by two off steps each way. Each case checks that PD stopped the gates, that the codes and CAL_BUSY held through power-down and the wait, that the search ended 32 plus 9 cycles a bit left after the first gate edge after release, that the codes are those the reference allows and stay put, that bits decided before a power-down are kept, and in the unequal cases that neither switch conducts backwards beyond 1.5 ns after the search. It also checks that both fitted ladders step evenly and that the turn-on and turn-off never get later with the code. In the CI run of this change it made 71 checks at tt, with no failure. Every check and its result is written to `logic_checks.txt` in the run's folder.

The planted fault ladder_bits (`tests/faults/ladder_bits_swapped.patch`) wires the turn-off ladder's one-unit and four-unit segments to each other's code bits, in the schematic and in the drawn half alike. On the patched copy the fitted off step moves from 6.93 mV to 27.7 mV and the logic bench fails 4 of its checks (the ladder's steps, the turn-off readings of both halves, and 2.58 ns of reverse conduction in one unequal case).

## Drawn half core

half_core is drawn by `layout/half_core.tcl` with the kit's Magic device generators, and `make layout` writes `build/layout/half_core.gds`. The devices stand along one row, the comparator's and driver's in shared guard rings ordered along the signal path, with the driver's output stage beside the switch's gate strip. The comparator's static bias devices sit at the left end, then the turn-on ladder, drawn from its bottom end so that its top faces the input pair, then the neutralising capacitor with the K and G devices, the pair, the VP mirror and gain node, the driver, the turn-off ladder, drawn from its top end, and the switch. The comparator's fast nets (VP, Y, Z, CMP, G, K and the driver's inner nodes) run on metal1 just above the devices, and every other net rises on metal2 to its metal3 track in the channel above the row. The input pair is in common centroid with dummy fingers and its bodies at the sources, in one deep n-well at VCTL. Each ladder has a dummy resistor at both ends, and both ladders' bodies are on GND. The power NMOS (46 fingers) has its body ring at PGND over its own substrate region. One n-well ring at VCTL and one p+ ring at GND enclose the switch and the turn-off ladder, whose junctions follow AC below ground.

![half_core layout](doc/half_core_layout.png)

`signoff run signoff/half_core.toml` checks DRC (KLayout and Magic), LVS, the planted open finger, and the turn-on at on code 4 at tt, ss_cold and ff_hot, on a drain ramp at the slope of the rect bench's terminal (the input peak times 2 pi 13.56 MHz) with VCTL at 0.87 of the input peak. Magic extracts each finger as a device of its own, so `make extracted` writes the project's extraction, in which the fingers that the schematic draws as one device are merged back (`layout/merge_fingers.py`); the rect benches simulate that netlist, and signoff checks that it matches the schematic. `make picture` redraws the picture above.

## Ports

The macro's ports are listed in the table below. VCTL is brought out so that the integrator can filter it; every testbench ties it to VRECT through a current probe. PGND_A and PGND_B are the sources of the two power switches, kept apart from GND so that a testbench can probe each switch's current.

| port | direction | domain | function |
|---|---|---|---|
| AC1, AC2 | in | coil | secondary coil terminals, 2.8 to 3.6 V peak differential |
| VRECT | out | power | rectified output |
| VCTL | supply | control | comparators, drivers, sequencers, bias, shifters |
| VDD | supply | 1.8 V | down-shifters and the calibration logic |
| GND | supply | | ground and substrate |
| PGND_A, PGND_B | supply | power | power switch sources, tied to GND outside |
| PD | in | VDD | power-down, active high |
| CODE_ON0..2, CODE_OFF0..2 | in | VDD | trim codes from rect_cal |
| GATE_A, GATE_B | out | VDD | down-shifted switch gates, delayed to the sampling instant |
| SIGN_A, SIGN_B | out | VDD | drain below ground, down-shifted |

## Conditions

The figures are taken under the conditions below, which are those of the specification.

| condition | value |
|---|---|
| input | 2.8 to 3.6 V peak differential, 13.56 MHz |
| source | EMF behind 5 Ohm, 1.5 uH coil with Q of 30, C2 tuned with the rectifier's input capacitance |
| load | 1 kOhm in parallel with 1 nF |
| corners | tt (27 C, 3.0 V peak), ss_cold (0 C, 2.8 V), ss_hot (85 C, 2.8 V), ff_hot (85 C, 3.6 V), passives moving with the transistors |
| VDD | 1.62 to 1.98 V |

VDD must stay above 1.62 V through power-down at the lowest passive VRECT (about 1.9 V at 2.8 V peak, ss_cold), ripple included. With VDD lost the codes are lost and the shifters read enabled, so the rectifier would leave power-down by itself. A regulator that cannot hold VDD there needs a separate retained supply for VDD.

## Tools

The project needs the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice, xschem, OpenVAF, Magic, netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`, GNU make, and Python 3 with numpy and scipy (pytest for the tests). KLayout draws the layout picture and merges the flow's GDS.

On a fresh machine these two commands do all the set-up and the work:

```
make sim     # netlists the schematics and runs the typical rect bench, printing its figures
make test    # netlists, layout, logic checks, measurement tests, then signoff run on both configurations
```

`make crossings` runs the block benches at the crossings of the ranges, outside CI.

`.ci/run` installs the packages and runs `make test`, then prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one cell a file |
| spice/ | rect_half and pirogue_rect, hand-written above the leaves |
| benches/ | ngspice testbenches, one per figure, the coil source, and the model's block benches in benches/model |
| pirogue_meas/ | waveform measurement called by the benches (numpy, scipy) |
| tests/ | measurement tests, the logic's sequence and reset benches in tests/logic, planted faults in tests/faults |
| signoff/ | sign-off configuration, locked limits, pending list |
| rtl/ | rect_cal, the calibration logic |
| model/ | the Verilog-A model of the macro for OpenVAF |
| flow/ | configuration, constraints and scripts of the logic's stock OpenROAD flow |
| layout/ | Magic script of the drawn half core, its finger merge and its picture script |
| doc/ | datasheet with its curves, design reviews, design notes, changes to the plan, crossings, pictures |

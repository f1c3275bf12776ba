# pirogue-rect

pirogue-rect is a hard macro on SKY130 for the power receiver of an inductively powered neural implant. It is a 13.56 MHz full-wave active rectifier: a cross-coupled PMOS pair connects the higher coil terminal to VRECT, and each lower terminal is switched to ground by an NMOS whose gate is driven by a common-gate comparator. Each comparator carries two voltage-mode offsets, taken from res_high_po ladders whose taps are switched by NMOS. The turn-on offset closes the switch early by the comparator and driver delay, and the turn-off offset opens it before the current reverses. A sequencer removes the turn-on offset before it adds the turn-off offset, and holds the driver off after each pulse until the drain has risen again, so no comparator pulses twice in a cycle. A power-down pin leaves only the passive path conducting, and each half has its own 3-bit codes that trim both offsets.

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
   level_up x10, level_up_set x4 (PD, CAL_BUSY and each half's six code bits, VDD to VCTL)
```

## Status

The whole circuit is built as transistors and rectifies actively with its own calibration. Every leaf is a schematic, the comparator, both offset ladders, the gate driver and the power NMOS of each half are drawn as one cell, half_core, and every bench above rect_half simulates that cell's extraction in place. The calibration logic, rect_cal, runs inside the rect and wake benches through ngspice's d_cosim, so every rect and wake figure below is after calibration. Each half searches its own turn-on and turn-off codes, the search ends on the code nearer the crossing, and the sign detectors and sample delays run only while a search may run. The logic has its reset test, its run through the stock OpenROAD flow and a self-checking bench around a Verilog-A model of the macro, which is fitted at each corner from block benches and compared with the transistors. Rows not met are listed in `signoff/pending`, which CI prints.

The results below come from `signoff run signoff/pirogue_rect.toml` in the CI run on a clean clone of commit 9a86566, the release run, whose circuit, layout, benches and logic this release keeps; the later commits changed only the documents, the list of open items and the measurement's check of the VDD current with its test. The figures are on the extracted half core with every other block as its schematic. The table gives each row of the specification at each corner it names. That run ended SIGNOFF FAIL on one error alone: the rect run at ss_cold on mismatch sample 2 was refused because its VDD current, leakage alone once the search has ended, did not read positive. The check now refuses only a mean below -1 nA, and the CI run of commit aae5e89 on a clean clone, with the same circuit, passed, which with open items means SIGNOFF OPEN. The tables of both runs were not kept.

| figure (bench) | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| PCE at 3.0 V peak, % (rect) | at least 75 | 85.8 | 86.8 | 84.9 | 83.8 |
| control power at 3.0 V, mW (rect) | at most 1.4 | 0.88 | | | |
| codes found at 3.0 V, on and off of half A; of half B (rect) | 1 to 6 | 1, 6; 1, 6 | see datasheet table 9 | | |
| comparator offset sigma, mV (comparator_offset, 30 seeds) | at most 2 | **12.7** | | | |

Every sign-off run leaves the per-corner figures of every row in `build/signoff/pirogue_rect/spec/values.csv`. This table names only the main ones, and the datasheet gives the others of the release run that are at hand, with the figures of the circuit before the per-half codes (commit 769e17f) where they are not, each with its run named.

The figures in bold miss their limits and stand in `signoff/pending`. The reverse-conduction figure is set by the cross-coupled PMOS pair, whose gate is the opposite terminal, at every corner (design notes, 6.6); the NMOS switches alone are held by the row of the project's own beside it. The search ends on off code 7 at the slow corners, where the lag-matched falling sample opens the switch about 1 ns before the current reverses, and an on code ends on 0 at 3.6 V peak and on some seeds, so the code rows of the project's own stand in `signoff/pending` (design notes 7.19). The rows of the design reviews, with their results, are in `doc/design_review.rst`, and the block benches at the crossings of the ranges in `doc/crossings.rst`.

The picture below shows the typical rect run of the circuit before the per-half codes; `make plots` draws it from a run's table, and it has not been drawn again from a run of the release.

![rect bench at tt](doc/rect_tt.png)

## CPU time

In the CI run on a clean clone of commit 1a01d90, whose circuit, benches and logic are this release's, the whole of `.ci/run` took 191.9 CPU minutes (11360 s user and 155 s system, measured by `/usr/bin/time -v` over `.ci/run` with an empty HOME) and 27.4 minutes on 8 cores. The same measure gave 254.2 CPU minutes (35.7 minutes) on the clean clone of e50c18f and 197.5 (27.7 minutes) in the release run, with the same circuit and runs; the cause of the spread was not looked into. All three are over the 180 CPU minutes that would let it land within the 120 minutes of CI on a 2-core machine, and it stands in `signoff/pending` (ci_time). The per-half codes added seven shifters and bridges and the sign path's enable, which made one calibrated rect run at tt about 40% slower (167 CPU s against 120, design notes 8.12), and the rect bench now stops at 7.0 us so that VRECT settles after the longer search (design notes 8.13).

## Calibration logic

rect_cal (`rtl/rect_cal.sv`) searches four 3-bit codes at once: the turn-on and turn-off codes of half A from SIGN_A and those of half B from SIGN_B, each sampled at both edges of its own half's gate. It is clocked by GATE_A, with GATE_B clocking half B's samples. Each code is searched MSB first. For each bit it waits 2 cycles, then votes over 7 cycles, and keeps the bit when at least 4 samples read late. A sign high at the rising edge is a late turn-on, and a sign low at the falling edge a late turn-off.

The binary search ends on the highest code that still reads late, so one more step of 2 plus 7 cycles, the neighbour vote, follows bit 0. It votes at the other code of the pair around the crossing (found + 1 when bit 0 was kept, found when it was dropped, 7 again at 7). The upper code of the pair is kept when the two codes' votes hold more than 7 late samples of 14, where a straight line through them crosses an even split above the pair's midpoint. An exact tie keeps the late turn-on and the early turn-off, where the body diode carries the error rather than the channel conducting backwards (design notes, 8.8).

Each search starts 32 gate cycles after the first gate edge that follows the enable and ends 68 cycles after it, against the specification's 100. A search runs after reset, even with PD held low from reset, and after a RECAL pulse, and a RECAL pulse in power-down is kept until release. A power-down during a search repeats the step in progress after a new wait. Every code resets to 4 and is held in power-down.

The table below lists its ports.

| port | direction | function |
|---|---|---|
| PD | in | power-down, active high |
| RST_N | in | asynchronous reset, active low |
| RECAL | in | a pulse of 100 ns or more starts a new search |
| GATE_A, GATE_B | in | down-shifted switch gates, the clocks |
| SIGN_A, SIGN_B | in | drain below ground, down-shifted |
| CODE_ON_A[2:0], CODE_OFF_A[2:0] | out | half A's trim codes, to the macro's code inputs |
| CODE_ON_B[2:0], CODE_OFF_B[2:0] | out | half B's trim codes |
| CAL_BUSY | out | high while a search runs, to the macro's CAL_BUSY |

The rect and wake testbenches run rect_cal in Icarus through d_cosim (`benches/cal_logic.spice`), its codes and CAL_BUSY driving the macro through 2 kOhm with 1 ns edges, and the rect bench writes each half's codes into its table. The bench parameter cal = 0 drives fixed codes instead: code_on and code_off on half A, and code_on_b and code_off_b on half B, which take half A's codes unless set. rect_cal still runs beside fixed codes and drives CAL_BUSY. `make logic-sim` runs the Icarus sequence bench and `make logic-synth` checks that rect_cal synthesises with no latch. The sequence bench gives each half its own edges for the stand-in halves and checks every code of both halves against a reference search: plain search, halves needing different codes (and one code apart, and at opposite ends of the range), reset with PD low, RECAL in power-down, GATE_B leading, power-down in the wait, in each bit and in the neighbour vote, and dithered signs on either side of a code's midpoint, where each code must end on the one nearest its own edge. On the release's RTL it made 109 checks with no failure.

In the release run the calibrated rect run at tt (extracted half, no mismatch) ended its search on on code 1 and off code 6 on both halves, with a PCE of 85.8%, no reverse conduction in either NMOS switch and one gate pulse a cycle. The codes at the other corners are in the datasheet (table 9). The release run's pce_load and wake figures are not at hand; the datasheet gives those of the circuit before the per-half codes, with that circuit named. The wake bench now asserts power-down at 5.8 us, after the longer search.

### Reset test

`make logic-reset` (bench reset, row reset_test) starts two copies of rect_cal from power-up in Icarus with every input unknown. RST_N is asserted 20 ns later, and the gates pulse from then on through the reset, since the macro switches before the logic supply is up. PD and RECAL stay unknown for three more gate cycles, as they come from the implant's controller, and the signs stay unknown whenever PD is not low. One copy is released with PD low and the other with PD high, and each then runs eight gate cycles, turns PD over and runs eight more, all within the 32-cycle wait. Every output bit is examined 16 times a gate cycle from 1 ns after the assertion of RST_N, and the bench prints the number of unknown (x or z) bits found as `unknown_outputs`. The outputs are each half's twelve code bits and CAL_BUSY. In `signoff sim signoff/pirogue_rect.toml reset --corner tt` outside CI, on the release's RTL, it found 0 of 10101. The planted fault code_register (`tests/faults/code_register_no_reset.patch`) removes the reset of the code registers of both halves, and on a patched copy of the release's RTL the same bench (`make logic-reset`) finds 9324 of 10101, every code bit at every sample.

### Flow

`make logic-flow` (bench flow) runs `flow/run_flow.sh`, which takes rect_cal through the kit's stock OpenROAD-flow-scripts on sky130hd (`flow/config.mk`, `flow/constraint.sdc`) from synthesis, with Yosys reading the SystemVerilog through slang, to detailed routing, fill and the final report. The flow repairs at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty views, and the constraints carry a 5% derate (0.95 early, 1.05 late). GATE_A and GATE_B are timed as related clocks of 73.75 ns, GATE_B half a period after GATE_A with 2 ns of phase error, because the votes read GATE_B's samples at GATE_A's edges. Each sign is taken as set 1 ns ahead of every edge of its gate and held 1 ns past it, PD, RST_N and RECAL are false paths, and the outputs are given half a period. `flow/report.tcl` then reads the final database with its OpenRCX extraction once for each view and prints the worst slacks. The flow's own `make lvs` fails as installed and is not run, so the routed block has no LVS here.

The table below gives the figures printed by `signoff sim signoff/pirogue_rect.toml flow --corner tt` outside CI, on the release's RTL, from the routed layout with its extracted parasitics.

| figure | slow | fast |
|---|---|---|
| worst setup slack, ns (row setup_slack, at least 0) | 0.782 | 0.812 |
| worst hold slack, ns (row hold_slack, at least 0) | 0.405 | 0.273 |

The detailed router left 0 violations (row route_violations). The block has 469 cells by the report's count, fillers, well taps and antenna diodes aside, 68 of them registers (each code's three bits, its votes, and the found code and bit 0 votes that the neighbour vote needs). Its power is 92.2 uW at the typical library (tt, 1.8 V, 25 C) from OpenROAD's report_power, with both clocks at 13.56 MHz, each sign moving twice a gate cycle and PD, RST_N and RECAL static. The flow uses one thread, since nproc gives 1 under signoff.

Inside the block the clock tree reaches the sampling registers later than the signs do. On the min-delay paths of the final database of the block before the per-half codes (not measured again on the release's RTL), at the slow and fast views, early derate included, the rising samples are taken 0.09 to 0.29 ns after the gate edge at the pins and the falling ones 0.34 to 0.41 ns after. This offset adds to the error of the sampling instant that the sample delay sets at the pins, which row dr3_sampling_instant measures at the pins alone.

## Verilog-A model

`model/pirogue_rect.va` (module pirogue_rect_va) is a model of the whole macro for OpenVAF, used where a run is too long for the transistors: the calibration's trajectory at every corner and the logic's self-checking bench. Each half is a comparator that compares AC with the on trip and then with the off trip below ground, a driver held low after each pulse until the offset mode clears, and a switch with its body diode. The comparator, driver, sign detector and sample delay are first-order lags, each half's trips are the ladders' fixed parts plus their segments chosen by that half's own code bits, the PMOS pair and the power NMOS are on-resistances with body diodes, and the control current follows the bias, which starts with its own time constant after release, with the sign path's own current added while CAL_BUSY is high. `make model` compiles it to `build/model/pirogue_rect.osdi`, and `spice/pirogue_rect_model.spice` puts it behind the macro's pins.

Every bench that uses the model fits it in its own run, at its corner, from four block benches in `benches/model/` on the same netlists as the rect bench (`pirogue_meas/model_fit.py`): the static trips of both ladders at all eight codes, the switches' on-resistances at two gate drives with their thresholds and body diodes, the lags of one half on drain ramps at code 4 (extracted half), and the terminal capacitance, control currents (power-down, enabled, and the step when CAL_BUSY rises) and bias start. No parameter is typed in from an earlier run.

The model bench (`pirogue_meas/model.py`, row model_agreement at tt) fits the model, lets the model's own search set each half's codes, then runs the rect bench at those four codes on the model and on the transistors (extracted half), both with CAL_BUSY held low as after a search (bench parameter busy = 0). The row holds the PCE error to 3 points, and in the release run it was met; that run's model and transistor figures are not at hand. The datasheet (table 15) gives the comparison on the circuit before the per-half codes, whose sign path ran throughout.

## Logic benches on the model

The calmodel bench (`pirogue_meas/calmodel.py`, stretch row calibration_cycles) runs rect_cal through d_cosim against the model fitted at each corner, from reset with every code at 4 (`benches/cal_model.sp`), and prints the gate cycles from the first gate edge to the end of the search and each half's codes. It writes each corner's code trajectory for the datasheet. The search takes the same 68 cycles at every corner, since the wait and the four steps are counted in gate cycles. In the release run it counted 68 cycles at every corner and ended on the codes of the datasheet's table 9, on code 1 and off code 5 on both halves at tt.

The logic bench (`pirogue_meas/logic_bench.py`, rows logic_bench and logic_checks at tt) checks rect_cal around the model fitted at tt. A reference search in Python does the same search for all four codes side by side, each trial a run of the model at fixed codes (each half's own) that reads each half's sign at every gate edge over 14 cycles, and ends with the neighbour vote and its rule. A reading that is not alike in all 14 cycles is marginal and may go either way. Its cases are a reset released with PD low, a reset released in power-down, a RECAL in power-down after a finished search, a power-down in each of the three bits and in the neighbour vote, and two cases with half B's comparator moved by two off steps each way. Each case checks that PD stopped the gates, that the codes and CAL_BUSY held through power-down and the wait, that the search ended 32 plus 9 cycles a step left after the first gate edge after release, that each half's codes are those the reference allows for that half and stay put, that bits decided before a power-down are kept (in the code that bit 0 leaves, which the neighbour vote may raise by one), and in the unequal cases that the halves' reference off codes differ and that neither switch conducts backwards beyond 1.5 ns after the search. It also checks that both fitted ladders step evenly and that the turn-on and turn-off never get later with the code. In the release run it made 99 checks, with no failure. Every check and its result is written to `logic_checks.txt` in the run's folder.

The planted fault ladder_bits (`tests/faults/ladder_bits_swapped.patch`) wires the turn-off ladder's one-unit and four-unit segments to each other's code bits, in the schematic and in the drawn half alike. On the patched copy the fitted off step moves from 6.93 mV to 27.7 mV and the logic bench fails 4 of its checks (the ladder's steps, the turn-off readings of both halves, and 2.58 ns of reverse conduction in one unequal case).

## Drawn half core

half_core is drawn by `layout/half_core.tcl` with the kit's Magic device generators, and `make layout` writes `build/layout/half_core.gds`. The devices stand along one row, the comparator's and driver's in shared guard rings ordered along the signal path, with the driver's output stage beside the switch's gate strip. The comparator's static bias devices sit at the left end, then both ladders, each drawn from its bottom end so that its top faces the input pair, then the neutralising capacitor with the K and G devices, the pair, the VP mirror and gain node, the driver and the switch. The comparator's fast nets (VP, Y, Z, CMP, G, K and the driver's inner nodes) run on metal1 just above the devices, and every other net rises on metal2 to its metal3 track in the channel above the row. The input pair is in common centroid with dummy fingers and its bodies at the sources, in one deep n-well at VCTL. Each ladder has a dummy resistor at both ends, and the turn-off ladder's bodies are on GND, with an n-well ring at VCTL round its junctions. The power NMOS (46 fingers) has its body ring at PGND over its own substrate region, inside an n-well ring at VCTL and a p+ ring at GND. AC and PGND are labelled on the switch's own metal3 buses, 6 um wide, with 0.6 um metal2 straps to the 23 drain and 24 source columns, sized for about 8 mA rms per switch; the design notes (7.16) estimate about 0.6 Ohm in each path, which the capacitance-only extraction leaves out.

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
| CAL_BUSY | in | VDD | search running, from rect_cal; enables each half's sign path (SENSE_EN) |
| CODE_ON_A0..2, CODE_OFF_A0..2 | in | VDD | half A's trim codes from rect_cal |
| CODE_ON_B0..2, CODE_OFF_B0..2 | in | VDD | half B's trim codes from rect_cal |
| GATE_A, GATE_B | out | VDD | down-shifted switch gates, delayed to the sampling instant; held low while CAL_BUSY is low |
| SIGN_A, SIGN_B | out | VDD | drain below ground, down-shifted; held low while CAL_BUSY is low |

## Conditions

The figures are taken under the conditions below, which are those of the specification.

| condition | value |
|---|---|
| input | 2.8 to 3.6 V peak differential, 13.56 MHz |
| source | EMF behind 5 Ohm, 1.5 uH coil with Q of 30, C2 tuned with the rectifier's input capacitance |
| load | 1 kOhm in parallel with 1 nF |
| corners | tt (27 C, 3.0 V peak), ss_cold (0 C, 2.8 V), ss_hot (85 C, 2.8 V), ff_hot (85 C, 3.6 V), passives moving with the transistors |
| VDD | 1.62 to 1.98 V |

VDD must stay above 1.62 V through power-down at the lowest passive VRECT (about 1.9 V at 2.8 V peak, ss_cold), ripple included. With VDD lost the codes are lost and the shifters read enabled, every code 4 and CAL_BUSY low, so the rectifier would leave power-down by itself. A regulator that cannot hold VDD there needs a separate retained supply for VDD.

## Tools

The project needs the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice, xschem, OpenVAF, Magic, netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`, GNU make, and Python 3 with numpy and scipy (pytest for the tests). KLayout draws the layout picture and merges the flow's GDS.

On a fresh machine these two commands do all the set-up and the work:

```
make sim     # netlists, layout and extraction, then one calibrated rect run at tt and 3.0 V peak, printing its figures
make test    # netlists, layout, logic checks, measurement tests, then signoff run on both configurations
```

`make sim` fails only when the run itself fails (no table or a rejected measurement); whether its figures meet the specification is `make test`'s verdict.

`make crossings` runs the block benches at the crossings of the ranges, outside CI. `make rect-crossings` runs the calibrated rect bench at those crossings and at ss with low passives, 85 C and 3.6 V peak, and `make rect-seeds` runs it at ss_hot, ss_cold and ff_hot over ten further mismatch samples (seed 2) beside each corner's nominal run. Both go on past a failed run, keep the log in `build/`, and write their table to `doc/rect_crossings.rst` and `doc/rect_seeds.rst`. `make pce-codes` runs a calibrated rect run at tt, ss_hot and ff_hot and then fixed-code runs that move each half's on and off codes by up to two around the searched ones, and writes `doc/pce_codes.rst` with the code of best PCE along each sweep.

`.ci/run` installs the apt packages, creates a Python virtual environment under `build/venv` (the system's Python may refuse pip installs) with numpy, scipy, pytest and matplotlib, runs `make test`, then prints `signoff/pending`.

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

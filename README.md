# pirogue-rect

pirogue-rect is a hard macro on SKY130 for the power receiver of an inductively powered neural implant. It is a 13.56 MHz full-wave active rectifier: a cross-coupled PMOS pair connects the higher coil terminal to VRECT, and each lower terminal is switched to ground by an NMOS whose gate is driven by a common-gate comparator. Each comparator carries two voltage-mode offsets, taken from res_high_po ladders whose taps are switched by NMOS. The turn-on offset closes the switch early by the comparator and driver delay, and the turn-off offset opens it before the current reverses. A sequencer removes the turn-on offset before it adds the turn-off offset, and holds the driver off after each pulse until the drain has risen again, so no comparator pulses twice in a cycle. A power-down pin leaves only the passive path conducting, and 3-bit codes trim both offsets.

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

The whole circuit is built as schematic transistors and rectifies actively. The comparator, both offset ladders, the driver and the power NMOS of each half are drawn as one cell, half_core, whose extraction every bench above rect_half now simulates (section Drawn half core). The calibration logic and the Verilog-A model are not built yet, so the trim codes are bench parameters (on code 4, off code 1 unless a row says otherwise), and every figure below is **before calibration** and from the **schematic**, taken before the half was drawn. Rows not met and parts not built are listed in `signoff/pending`, which CI prints.

The results below come from `signoff run signoff/pirogue_rect.toml` on the schematic (the table that it leaves in `build/signoff/pirogue_rect/spec/values.csv`), with the trim codes fixed.

The table below gives each row of the specification at each corner it names. Values in parentheses are printed for information where the row names fewer corners.

| figure (bench) | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| PCE at 3.0 V peak, % (rect) | at least 75 | 84.6 | 85.6 | 83.8 | 81.3 |
| VCR at 2.8, 3.0 and 3.6 V peak (rect) | at least 0.85 | 0.939, 0.942, 0.910 | 0.942, 0.945, 0.897 | 0.928, 0.932, 0.940 | 0.925, 0.928, 0.939 |
| reverse conduction at 3.0 V, nominal and worst of 3 seeds, ns (rect) | at most 1.5 | 0.15, 0.96 | 0.08, **1.98** | 0.09, 1.49 | 0.49, 0.83 |
| gate pulses per cycle, every rect run (rect) | exactly 1 | 1 | 1 | 1 | 1 |
| control power at 3.0 V, mW (rect) | at most 1.4 | 0.98 | (0.89) | (0.97) | (1.21) |
| output power at 3.0 V, mW (rect) | at least 6.5 | 7.98 | (8.02) | (7.81) | (7.74) |
| control current in power-down, coil idle, uA (pdown) | at most 1 | | | | 0.014 |
| wake-up to PCE within 2 points, us (wake) | at most 3 | 0.28 | 0.28 | 0.50 | 0.72 |
| bias within 5% after release, ns (wake) | at most 1000 | 204 | 352 | 278 | 205 |
| PCE at typical, stretch, % (rect) | at least 85 | 84.6 | | | |

The figure in bold misses its limit and stands in `signoff/pending`. The rows of the design review, with their results, are in `doc/design_review.rst`. The wake-up from the low passive level at ss_cold, with the terminals held at 2.8 V peak through power-down, takes 2.56 us.

The picture below shows the typical rect run (`make plots` draws it from the run's table).

![rect bench at tt](doc/rect_tt.png)

One rect run (5.1 us of transient, 400 ps largest step) takes 154 CPU seconds at tt on the schematic, timed by hand on the deck that signoff writes (codes 0 and 0). The run on the extracted half has not been timed at these settings. The whole of CI took 41 minutes on 8 cores (281 CPU minutes), against the 30 minutes aimed at; on a 2-core machine it would take about 2.4 hours, over CI's limit of 2 hours.

## Drawn half core

half_core is drawn by `layout/half_core.tcl` with the kit's Magic device generators, and `make layout` writes `build/layout/half_core.gds`. The devices stand along one row, the comparator's and driver's in shared guard rings (a PMOS run in one n-well with one n+ ring, an NMOS run in one p+ ring) ordered along the signal path, with the driver's output stage beside the switch's gate strip. The comparator's and driver's own nets (VP, Y, Z, CMP, G, K and the driver's inner nodes) run on metal1 just above the devices, and every other net rises on metal2 to its metal3 track in the channel above the row. The input pair is in common centroid: MN1 in two INN wells at the sides, MN2 and MNX in the INP well between them, all with dummy fingers and the body at the source, in one deep n-well at VCTL. The turn-off ladder and its switches sit in a second deep n-well with their p-well at AC, and each ladder has a dummy resistor at both ends. The power NMOS (46 fingers) has its body ring at PGND over its own substrate region, inside an n-well ring at VCTL and a p+ ring at GND.

![half_core layout](doc/half_core_layout.png)

`signoff run signoff/half_core.toml` checks DRC (KLayout and Magic), LVS, the planted open finger, and the turn-on on a 0.19 V/ns drain ramp at tt, ss_cold and ff_hot. `make picture` redraws the picture above.

## Ports

The macro's ports are listed in the table below. VCTL is brought out so that the integrator can filter it; every testbench ties it to VRECT through a current probe. PGND_A and PGND_B are the sources of the two power switches, kept apart from GND so that a testbench can probe each switch's current.

| port | direction | domain | function |
|---|---|---|---|
| AC1, AC2 | in | coil | secondary coil terminals, 2.8 to 3.6 V peak differential |
| VRECT | out | power | rectified output |
| VCTL | supply | control | comparators, drivers, sequencers, bias, shifters |
| VDD | supply | 1.8 V | down-shifters and, later, the calibration logic |
| GND | supply | | ground and substrate |
| PGND_A, PGND_B | supply | power | power switch sources, tied to GND outside |
| PD | in | VDD | power-down, active high |
| CODE_ON0..2, CODE_OFF0..2 | in | VDD | trim codes, until the calibration logic drives them |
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

The project needs the sign-off command `signoff`, which runs the benches at every corner and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice, xschem and the SKY130 kit under `$PDK_ROOT`, GNU make, and Python 3 with numpy and scipy (pytest for the tests).

On a fresh machine these two commands do all the set-up and the work:

```
make sim     # netlists the schematics and runs the typical rect bench, printing its figures
make test    # netlists, measurement tests, then signoff run on signoff/pirogue_rect.toml
```

`.ci/run` installs the packages and runs `make test`, then prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics, one cell a file |
| spice/ | rect_half and pirogue_rect, hand-written above the leaves |
| benches/ | ngspice testbenches, one per figure, and the coil source |
| pirogue_meas/ | waveform measurement called by the benches (numpy, scipy) |
| tests/ | measurement tests, planted faults in tests/faults |
| signoff/ | sign-off configuration, locked limits, pending list |
| layout/ | Magic script of the drawn half core and its picture script |
| doc/ | design review, design notes and the layout picture |

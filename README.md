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

The whole circuit is built as schematic transistors and rectifies actively. The calibration logic, the Verilog-A model and the drawn half are not built yet, so the trim codes are bench parameters (on code 4, off code 1 unless a row says otherwise), and every figure below is **before calibration** and from the **schematic**. Rows not met and parts not built are listed in `signoff/pending`, which CI prints.

The results below come from `signoff run signoff/pirogue_rect.toml` on the schematic (the table that it leaves in `build/signoff/pirogue_rect/spec/values.csv`), with the trim codes fixed.

RESULTS_TABLE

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
| doc/ | design review and design notes |

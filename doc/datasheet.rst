.. ===========================================================================
.. datasheet.rst  13.56 MHz active rectifier macro datasheet
.. ===========================================================================

=========================
pirogue-rect: datasheet
=========================

1. Description
==============

pirogue-rect is a hard macro on SKY130 for the power receiver of an
inductively powered neural implant. It rectifies the 13.56 MHz voltage of
a tuned secondary coil into VRECT. Its power conversion efficiency (PCE)
at 3.0 V peak is at least 83.7% at every corner (rect bench, extracted
half, release run). A cross-coupled PMOS pair
connects the higher coil terminal to VRECT, and each lower terminal is
switched to ground by an NMOS whose gate is driven by a common-gate
comparator through a tapered inverter driver. Every device in the power
and control path is g5v0d10v5.

Each comparator carries two voltage-mode offsets, taken from res_high_po
ladders whose taps are switched by NMOS. The turn-on offset closes the
switch early by the comparator and driver delay, and the turn-off offset
opens it before the current reverses. A sequencer removes the turn-on
offset before it adds the turn-off offset, and holds the driver off after
each pulse until the drain has risen again, so each gate pulses once a
cycle. The calibration logic, rect_cal, trims both offsets of each half
with a 3-bit code each, from the sign of that half's drain voltage sampled
at both edges of its gate. A
power-down pin leaves only the passive path of the PMOS pair and the body
diodes conducting and keeps the codes.

The block diagram below shows one half in full. The second half is the
same cell on AC2.

::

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
      level_up x10, level_up_set x4 (PD, CAL_BUSY and each half's
                                     six code bits, VDD to VCTL)
      rect_cal (SystemVerilog, VDD) -- GATE_A/B, SIGN_A/B in, codes out

The comparator, both offset ladders, the gate driver and the power NMOS of
each half are drawn as one cell, half_core. Every figure of the rect,
wake, pdown, powerup, codescan and model benches in this datasheet is
simulated with the extraction of that cell in place and every other block
as its schematic, and the rect and wake figures are taken after
calibration by rect_cal running in Icarus through ngspice's d_cosim.

Each figure names the run that made it. The release run is the CI run on a
clean clone of commit 9a86566, whose circuit, layout, benches and logic
this release keeps; the later commits changed only the documents, the list
of open items and the measurement's check of the VDD current with its
test. The tables of the release run were not kept, and a dash in a table
marks a figure of it that is not at hand. The earlier circuit is that of
commit 769e17f, before each half had its own codes and the sign path its
enable. Its figures come from the sign-off runs from which the earlier
issue of this datasheet was made, and stand only where the release run's
figure is not at hand, always with that circuit named.

2. Pins
=======

The macro's pins and their ranges are listed in table 1. VCTL is brought
out so that the integrator can filter it, and every testbench ties it to
VRECT through a current probe. PGND_A and PGND_B are the sources of the
two power switches, kept apart from GND so that a testbench can probe each
switch's current.

.. list-table:: Table 1. Pins
   :header-rows: 1
   :widths: 18 8 9 30 35

   * - Pin
     - Direction
     - Domain
     - Range
     - Function
   * - AC1, AC2
     - in
     - coil
     - 2.8 to 3.6 V peak differential, 13.56 MHz
     - secondary coil terminals
   * - VRECT
     - out
     - power
     - 2.60 to 3.44 V mean into 1 kOhm over the input range and corners
     - rectified output
   * - VCTL
     - supply
     - control
     - VRECT, or VRECT less the drop of the integrator's filter
     - comparators, drivers, sequencers, bias and up-shifters
   * - VDD
     - supply
     - 1.8 V
     - 1.62 to 1.98 V
     - down-shifters and the calibration logic
   * - GND
     - supply
     -
     - 0 V
     - ground and substrate
   * - PGND_A, PGND_B
     - supply
     - power
     - 0 V, tied to GND outside the macro
     - power switch sources
   * - PD
     - in
     - VDD
     - 0 V to VDD
     - power-down, active high
   * - CAL_BUSY
     - in
     - VDD
     - 0 V to VDD
     - search running, from rect_cal; enables the sign paths
   * - CODE_ON_A0..2, CODE_OFF_A0..2
     - in
     - VDD
     - 0 V to VDD
     - half A's trim codes from rect_cal
   * - CODE_ON_B0..2, CODE_OFF_B0..2
     - in
     - VDD
     - 0 V to VDD
     - half B's trim codes from rect_cal
   * - GATE_A, GATE_B
     - out
     - VDD
     - 0 V to VDD
     - down-shifted switch gates, delayed to the sampling instant; held
       low while CAL_BUSY is low
   * - SIGN_A, SIGN_B
     - out
     - VDD
     - 0 V to VDD
     - drain below ground, down-shifted; held low while CAL_BUSY is low

The range of VRECT is the least and greatest mean output of the rect bench
at 2.8, 3.0 and 3.6 V peak over the four corners, from the earlier
circuit's sign-off run (extracted half); the release run's is not at hand.
GATE and SIGN follow the switch gates and the drain only while CAL_BUSY is
high, so after a search they are silent and no clock can be taken from
them. The range of VDD and the input range are the specification's.

3. Operating conditions
=======================

The figures of this datasheet are taken under the conditions of table 2,
which are those of the specification.

.. list-table:: Table 2. Operating conditions
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Value
   * - input
     - 2.8 to 3.6 V peak differential at the terminals, 13.56 MHz
   * - source
     - EMF behind 5 Ohm, 1.5 uH coil with a Q of 30, C2 tuned with the
       rectifier's input capacitance at tt
   * - load
     - 1 kOhm in parallel with 1 nF
   * - temperature
     - 0 to 85 C
   * - VDD
     - 1.62 to 1.98 V
   * - logic inputs
     - driven through 2 kOhm with 1 ns edges

Each figure is judged at the corners of table 3. The passive devices move
with the transistors, and each corner has its own input peak, which a row
may replace by its own levels.

.. list-table:: Table 3. Corners
   :header-rows: 1

   * - Corner
     - Process
     - Passives
     - Temperature
     - VDD
     - Input peak
   * - tt
     - tt
     - typical
     - 27 C
     - 1.8 V
     - 3.0 V
   * - ss_cold
     - ss
     - high R and C
     - 0 C
     - 1.62 V
     - 2.8 V
   * - ss_hot
     - ss
     - high R and C
     - 85 C
     - 1.62 V
     - 2.8 V
   * - ff_hot
     - ff
     - low R and C
     - 85 C
     - 1.98 V
     - 3.6 V

VDD must stay above 1.62 V through power-down at the lowest passive VRECT,
ripple included. The second design review puts that level at about 1.9 V
at 2.8 V peak and ss_cold (pirogue-rect: design review, section 3). With VDD
lost the codes are lost and the shifters read enabled, so the rectifier
would leave power-down by itself. A regulator that cannot hold VDD there
needs a separate retained supply for VDD.

4. Electrical characteristics
=============================

Table 4 gives the main figures at 3.0 V peak at each corner, from the rect
bench on the extracted half after calibration, without mismatch. The
column Run names the run of each row: the release run, or the earlier
circuit's sign-off run where the release run's figure is not at hand.
Reverse conduction is the worst of the four switches in any measured
cycle, and the NMOS switches are given alone beside it.

.. list-table:: Table 4. Main figures at 3.0 V peak
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Figure
     - Run
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - PCE, %
     - release
     - 85.8
     - 86.8
     - 84.9
     - 83.8
   * - control power, mW
     - release
     - 0.881
     - \-
     - \-
     - \-
   * - reverse conduction, NMOS switches alone, ns
     - release
     - 0
     - 0
     - 0
     - 0
   * - gate pulses per cycle
     - release
     - 1
     - 1
     - 1
     - 1
   * - VCR
     - earlier circuit
     - 0.945
     - 0.947
     - 0.933
     - 0.938
   * - output power, mW
     - earlier circuit
     - 8.04
     - 8.07
     - 7.84
     - 7.92
   * - input resistance at the carrier, Ohm
     - earlier circuit
     - 552
     - 558
     - 551
     - 538
   * - input capacitance at the carrier, pF
     - earlier circuit
     - 10.2
     - 9.9
     - 9.8
     - 10.2
   * - reverse conduction, worst switch, ns
     - earlier circuit
     - 8.21
     - 7.49
     - 9.06
     - 9.01

The reverse conduction is set by the cross-coupled PMOS pair, whose gate
is the opposite terminal, at every corner (pirogue-rect: design notes,
section 6.6). The row is open and stands in section 11.

Tables 5 and 6, which gave every row of the specification and of the
design reviews with its worst value, are generated by
``pirogue_meas/datasheet.py`` (``make plots``) into
``doc/datasheet_results.rst`` from a sign-off run's ``spec/values.csv``
and ``report.json``. The release run's were not kept, so tables 5 and 6
are withdrawn from this issue of the datasheet; every sign-off run leaves
each row's figures in ``build/signoff/pirogue_rect/spec/values.csv``. In
the release run every row of the specification was met but
reverse_conduction and comparator_offset_sigma, and the project's own rows
cal_codes_high, cal_codes_low, scan_on_centre and scan_off_centre were
missed, all of them open items (section 11). That run ended SIGNOFF FAIL
on one error outside the rows' limits: the rect run at ss_cold on mismatch
sample 2, one of the runs of the seeded rows, was refused because its VDD
current, which is leakage alone once the search has ended, did not read
positive. The check now refuses only a mean below -1 nA (section 11).

5. Typical curves
=================

The curves of this section were drawn from the earlier circuit's sign-off
run (rect bench, extracted half, after calibration, no mismatch) and have
not been drawn again from a run of the release. At 3.0 V peak the
release's PCE is 1.4 to 2.4 points higher (table 4), and its control power
at tt 0.16 mW lower.

Figure 1 shows PCE and VCR against the input peak at each corner, from
the rect bench's runs at 2.8, 3.0 and 3.6 V peak. The dashed lines are the
specification's limits of 75% and 0.85.

.. figure:: pce_vcr_vpk.png

   Figure 1. PCE and VCR against the input peak, earlier circuit

On the earlier circuit PCE rose with the input peak at every corner, by
0.6 to 1.4 points from 2.8 to 3.6 V peak. ff_hot was the lowest corner,
at 81.12% at 2.8 V peak, and ss_cold the highest. VCR was lowest at
ss_hot and 2.8 V peak, at 0.929. In the release run the rows pce and vcr
were met at every corner and input level that they name; their figures
at 2.8 and 3.6 V peak are not at hand.

Figure 2 shows two cycles of the typical rect run (tt, 3.0 V peak,
extracted half, after calibration) of the earlier circuit; the gates
drawn are those of the two switches.

.. figure:: rect_tt.png

   Figure 2. Terminal voltages, output and gates at tt, earlier circuit

Figure 3 shows PCE against the load, 500 Ohm to 5 kOhm with 1 nF, at tt
and 3.0 V peak on the earlier circuit. The runs at 500, 2000 and 5000 Ohm
are the stretch row pce_load, and the 1 kOhm point is the run of row pce.

.. figure:: pce_load.png

   Figure 3. PCE against the load at tt, 3.0 V peak, earlier circuit

Table 7 gives the figures of those runs, with the release run's at
1 kOhm; the release run's figures at the other loads are not at hand. On
the earlier circuit the control supply drew about 1.05 mW at every load,
so PCE fell as the output power fell. At 2 kOhm and 5 kOhm its search
ended at on code 0 and off code 7, the ends of both ranges, and at 5 kOhm
the NMOS switches still conducted backwards for 1.29 ns at off code 7
(pirogue-rect: design notes, section 5.6). The earlier circuit had one
code pair for both halves; the release's codes are given for half A and
then half B. The specification's load is 1 kOhm.

.. list-table:: Table 7. Rect bench against the load, tt, 3.0 V peak
   :header-rows: 1

   * - Load, Ohm
     - Run
     - PCE, %
     - VCR
     - Codes, on and off
     - NMOS reverse conduction, ns
   * - 500
     - earlier circuit
     - 87.43
     - 0.923
     - 6, 3
     - 0
   * - 1000
     - release
     - 85.8
     - \-
     - 1, 6; 1, 6
     - 0
   * - 2000
     - earlier circuit
     - 77.00
     - 0.961
     - 0, 7
     - 0
   * - 5000
     - earlier circuit
     - 59.76
     - 0.972
     - 0, 7
     - 1.29

6. Calibration
==============

rect_cal searches four 3-bit codes at once, the turn-on and turn-off
codes of each half, each from its own half's sign sampled at both edges of
that half's gate. Each code is searched MSB first. For each bit it waits 2
cycles, then votes over 7 cycles, and keeps the bit when at least 4
samples read late. A neighbour vote of the same length follows bit 0 at
the other code of the pair around the crossing, and the upper code of the
pair is kept when the two votes hold more than 7 late samples of 14. A
tie keeps the late turn-on and the early turn-off. Each search starts 32
gate cycles after the first gate edge that follows the enable and ends 68
cycles after it. A search runs after reset, even with PD held low from
reset, and after a RECAL pulse, and a RECAL pulse in power-down is kept
until release. A power-down during a search repeats the step in progress
after a new wait. Every code resets to 4 and is held in power-down.

The ports of rect_cal are listed in table 8.

.. list-table:: Table 8. Ports of rect_cal
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Direction
     - Function
   * - PD
     - in
     - power-down, active high
   * - RST_N
     - in
     - asynchronous reset, active low
   * - RECAL
     - in
     - a pulse of 100 ns or more starts a new search
   * - GATE_A, GATE_B
     - in
     - down-shifted switch gates, the clocks
   * - SIGN_A, SIGN_B
     - in
     - drain below ground, down-shifted
   * - CODE_ON_A[2:0], CODE_OFF_A[2:0]
     - out
     - half A's trim codes, to the macro's code inputs
   * - CODE_ON_B[2:0], CODE_OFF_B[2:0]
     - out
     - half B's trim codes
   * - CAL_BUSY
     - out
     - high while a search runs, to the macro's CAL_BUSY

Table 9 gives the codes found at each corner at 3.0 V peak, half A's on
and off codes then half B's. The transistor codes come from the rect bench
(extracted half, no mismatch) and the model codes from the calmodel bench,
which runs rect_cal against the model fitted at the same corner (section
10). Both are from the release run, where every rect run's search ended
68.9 gate cycles after the first gate edge.

.. list-table:: Table 9. Codes found at 3.0 V peak, on and off of each half
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - rect (extracted half)
     - 1, 6; 1, 6
     - 1, 7; 2, 7
     - 2, 7; 2, 7
     - 1, 3; 1, 3
   * - calmodel (model)
     - 1, 5; 1, 5
     - 2, 7; 2, 7
     - 2, 7; 3, 7
     - 1, 4; 1, 4

Figure 4 shows the calmodel bench's code trajectories on the earlier
circuit, whose halves shared one code pair and whose search had no
neighbour vote. Its trial codes change at the end of each bit's vote, 41,
50 and 59 cycles after the first gate edge, and the dashed line marks the
stretch limit of 100 cycles. The release's search adds the neighbour
vote, which ends it at 68 cycles; its trajectories have not been drawn.
Each corner's trace is lifted by a few hundredths of a code so that none
hides another.

.. figure:: calmodel_codes.png

   Figure 4. Code trajectories of the calibration on the model, earlier
   circuit

The off code ends at 7 at ss_cold and ss_hot on the extracted half, the
top of its range. The code scan centres the off code at 5.77 at ss_cold on
the same extraction, and the search's reading of the sign detector at the
sample delay's instant differs from the scan's criterion, so the two need
not agree (pirogue-rect: design notes, section 7.15). The calibrated runs
meet PCE, VCR and one pulse a cycle there.

The logic is also checked on its own, and table 10 gives the results,
each with the run that made it. The logic bench runs rect_cal in
Icarus through d_cosim around the model fitted at tt. A reference search
in Python runs the model at the trial codes of each bit and reads each
half's sign at every gate edge. The bench's cases are a reset released
with PD low, a reset released in power-down, a RECAL in power-down after
a finished search, a power-down in each of the three bits and in the
neighbour vote, and half B's comparator moved by two turn-off steps each
way. In each case the codes and CAL_BUSY must hold through power-down and
the wait, the search must end 32 plus 9 cycles a step left after the
first gate edge after release,
on the codes that the reference allows, and no switch may conduct
backwards beyond 1.5 ns after the search in the unequal cases.

.. list-table:: Table 10. Checks of the logic alone
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Result
     - Source
   * - logic bench (rows logic_bench and logic_checks)
     - 0 failures in 99 checks
     - model at tt, with rect_cal's RTL; release run
   * - reset test from power-up (row reset_test)
     - 0 unknown output bits in 10101 samples
     - RTL in Icarus; signoff sim outside CI, on the release's RTL
   * - stock OpenROAD flow on sky130hd, 5% derate (rows route_violations,
       setup_slack and hold_slack)
     - 0 routing violations, setup slack 0.782 ns (slow) and 0.812 ns
       (fast), hold slack 0.405 ns (slow) and 0.273 ns (fast), 469 cells
     - routed rect_cal with its extracted parasitics; signoff sim outside
       CI, on the release's RTL

Two planted faults guard the logic. A code register without reset leaves
every code bit unknown after reset and fails the reset test. The turn-off
ladder's one-unit and four-unit segments wired to each other's code bits
move the fitted turn-off step from 6.93 mV to 27.7 mV and fail the logic
bench. The flow's own LVS step fails as installed with the kit and is not
run, so the routed block has no LVS.

7. Power-down and wake-up
=========================

With PD high the bias and its start-up stop, every node of the comparators
is held and the drivers are held off, so the PMOS pair and the NMOS body
diodes rectify passively. The codes are held by rect_cal and by the up-shifters.
When PD is released the bias starts, and its BIAS_OK flag enables the
drivers once its current is up. The codes are not searched again.

The wake bench calibrates, freezes the EMF, asserts PD at 5.8 us and
releases it at 7.3 us. The wake-up is the time from release until every
later cycle's PCE lies within 2 points of the settled PCE before
power-down, and the bias time is the time until every later cycle's mean
current of a probe device on the bias line lies within 5% of its final
value. In the release run the rows of the wake-up within 3 us, of the bias
within 1000 ns and of the wake from the low passive level were met at
every corner that they name; their figures are not at hand. Table 11 gives
the wake-up at each corner at 3.0 V peak on the earlier circuit (wake
bench, extracted half), whose search ended sooner, so that its bench
asserted PD at 5.15 us and released it at 6.65 us.

.. list-table:: Table 11. Wake-up at 3.0 V peak, earlier circuit
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - wake-up to PCE within 2 points, us (limit 3)
     - 0.52
     - 0.15
     - 0.60
     - 0.67
   * - bias within 5% after release, ns (limit 1000)
     - 227
     - 227
     - 300
     - 228
   * - settled PCE before power-down, %
     - 83.87
     - 85.18
     - 82.81
     - 81.08
   * - final bias probe current, uA
     - 10.33
     - 8.05
     - 10.47
     - 14.87

Figure 5 shows the typical wake run of the earlier circuit. VRECT falls to
the passive level while PD is high (shaded), the per-cycle PCE drops to
the passive path's value and the bias current to zero. After release the
bias overshoots once and settles, and PCE is back within 2 points at the
dotted line.

.. figure:: wake_tt.png

   Figure 5. Wake-up at tt, 3.0 V peak, earlier circuit

The wake bench also starts from the lowest passive level. With lowpd = 1
the level loop holds the terminals at the corner's peak through
power-down, so VRECT falls further than with the EMF frozen, and the
active EMF is restored at release. At ss_cold and 2.8 V peak the wake-up
of the earlier circuit took 2.14 us and the bias 374 ns (row
wake_from_low_passive_level, wake bench, extracted half).

8. Supply currents
==================

Table 12 gives the current drawn from each supply. Because VCTL is tied to
VRECT in the rect bench, the VCTL current while active is the control
power divided by the mean output voltage, both from the rect bench at
3.0 V peak.

.. list-table:: Table 12. Supply currents
   :header-rows: 1
   :widths: 10 34 26 30

   * - Supply
     - State
     - Current
     - Source
   * - VCTL
     - active, 3.0 V peak, after calibration
     - control power 0.881 mW at tt (table 13), about 0.3 mA at a VRECT
       near 2.8 V; the other corners and the mean VRECT are not at hand
     - rect bench, extracted half, release run
   * - VCTL
     - power-down, coil idle, VRECT held at 3.4 V, ff_hot
     - 0.015 uA on the earlier circuit (row pd_current, at most 1 uA, met
       in the release run)
     - pdown bench, extracted half, earlier circuit
   * - VCTL
     - power-down, coil driving the terminals at 3.0 V peak, ff_hot
     - -0.14 uA (row pd_current_coil_driving, at most 1 uA)
     - pdown bench, extracted half, release run
   * - VDD
     - calibration logic, both clocks at 13.56 MHz
     - 51.2 uA (92.2 uW at 1.8 V)
     - report_power of the routed rect_cal at the typical library, flow
       bench, signoff sim outside CI on the release's RTL
   * - VDD
     - down-shifters and the VDD side of the up-shifters, active, 3.0 V
       peak, after calibration
     - leakage alone; the release run's figures are not at hand, and on
       one seeded run (ss_cold, mismatch sample 2) the mean did not read
       positive (section 4)
     - rect bench, extracted half, release run

The active VCTL current covers the comparators, drivers, sequencers, bias,
sign detectors, sample delays and up-shifters, which draw 0.881 mW at tt
(row control_power, at most 1.4 mW). The sign detectors and sample delays
draw only while CAL_BUSY is high, and GATE and SIGN are then held low, so
after a search the down-shifters are still and draw from VDD only their
leakage. While a search runs they switch, as the earlier circuit's did
throughout; that circuit drew 1.20 to 1.58 uA from VDD over the four
corners. In power-down with the coil idle only leakage remains. With the
coil driving, each passive pulse pulls AC to -0.70 V, and the comparator's
input device then carries a few tenths of a microampere from VCTL into AC
in each half. The AC-side inputs return more than that to VCTL on the high
half-cycles, so the net current is negative (pirogue-rect: design notes,
section 5.5). In the earlier circuit's run of that case the terminals
reached 3.11 V peak and VRECT settled at 2.20 V.

Table 13 divides the active control power by block. Each figure is the
mean over the measured cycles of VCTL times the channel currents that
leave VCTL through the block's devices, which the rect bench saves, so the
netlist carries no ammeter. The blocks add up to the bench's
control_power_mw within 0.1%. The figures come from the calibrated rect
run at tt in the release run (extracted half). The sign detectors and
sample delays are disabled once the search ends, so their rows are nearly
nil.

.. list-table:: Table 13. Control power by block, tt, 3.0 V peak, after calibration
   :header-rows: 1
   :widths: 34 18 48

   * - Block
     - Power
     - Figure
   * - comparators, offset ladders and drivers (two half_core cells)
     - 0.664 mW
     - control_power_half_core_mw
   * - offset sequencers (two)
     - 0.120 mW
     - control_power_sequencer_mw
   * - bias
     - 0.094 mW
     - control_power_bias_mw
   * - sample delays (two)
     - 0.004 mW
     - control_power_sample_delay_mw
   * - sign detectors (two)
     - 0.000 mW
     - control_power_detector_mw
   * - up-shifters (fourteen)
     - -0.000 mW
     - control_power_shifters_mw
   * - total
     - 0.881 mW
     - control_power_mw

The logic's figure is OpenROAD's report_power on the routed block with its
extracted parasitics, with each sign moving twice a gate cycle and PD,
RST_N and RECAL static. The shifters' figure is the mean current drawn
from the rect bench's VDD source over the measured cycles (vdd_current_ua),
which feeds the down-shifters of GATE and SIGN and the VDD side of the
up-shifters. It does not include the logic, which runs in Icarus there.

9. Layout
=========

half_core is drawn with the kit's Magic device generators. The devices
stand along one row, the comparator's and driver's in shared guard rings
ordered along the signal path, with the driver's output stage beside the
switch's gate strip. The comparator's static bias devices sit at the left
end, then both ladders, each drawn from its bottom end so that its top
faces the input pair, then the neutralising capacitor with its mirror
devices, the input pair, the VP mirror and gain node, the driver and the
switch. The comparator's fast nets run on metal1 just above the devices,
and every other net rises on metal2 to its metal3 track in the channel
above the row. The input pair is in common centroid with dummy fingers and
its bodies at the sources, in one deep n-well at VCTL. Each ladder has a
dummy resistor at both ends, and the turn-off ladder's bodies are on GND
with an n-well ring at VCTL round its junctions. The power NMOS (46
fingers) has its body ring at PGND over its own substrate region, inside
an n-well ring at VCTL and a p+ ring at GND. AC and PGND are labelled on
the switch's own metal3 buses, 6 um wide, with 0.6 um metal2 straps to the
drain and source columns; the design notes estimate about 0.6 Ohm in each
path (pirogue-rect: design notes, section 7.16), which the
capacitance-only extraction leaves out.

The drawn half core measures 344.7 um by 48.8 um (0.0168 mm2), from the
bounding box of the GDS that ``make layout`` writes from the release's
layout script, read with KLayout. In the release run signoff extracted the
GDS again, and netgen found the project's extraction, with each device's
fingers merged back, to match it uniquely. Only the half core is drawn.
The PMOS pair, the sequencers, the sign path, the bias, the shifters and
the top level are schematics, so the macro's area is not given yet. Figure
6 shows the drawn half core.

.. figure:: half_core_layout.png

   Figure 6. Drawn half core, drawn by ``make picture`` from that GDS

10. Verilog-A model
===================

The Verilog-A model pirogue_rect_va, compiled by OpenVAF, stands in for
the whole macro where a run is too long for the transistors, such as the
calibration's trajectory and the logic's self-checking bench. It has the
macro's pins and two more that carry the switch gates, so that a bench
reads the gates on the model as on the transistors. Each half is a
comparator that compares AC with the on trip and then with the off trip
below ground, a driver held low after each pulse until the offset mode
clears, and a switch with its body diode. The comparator, driver, sign
detector and sample delay are continuous lags of first order whose state
crosses half way after the fitted delay. The PMOS pair is two switches
gated by the opposite terminal, each with its body diode. The bias rises
with its own time constant after release and stops at once in
power-down, and the drivers are held until it has passed half of its
current. With VDD absent the model reads enabled and codes 4 and 4, as the
shifters do.

The model bench fits the parameters at each corner from four block
benches, simulated on the same netlists as the rect bench. The ladder
bench gives the static trips of both ladders at all eight codes, and a
least-squares fit gives each ladder's fixed part and its three segments.
The switches bench gives each switch's on-resistance at two gate drives,
its threshold and its body diode at two currents. The half timing bench
drives the drain of one half with ramps at code 4 and gives the lags of
the comparator, driver, sequence, sign detector and sample delay, with
the gate's edge times and the driver's charge. The control bench gives
the terminal capacitance, the control current enabled and in power-down
and the bias start time. Table 14 gives the main parameters at each
corner, from the fits of the calmodel bench on the earlier circuit; the
fit at tt was the same in the model bench. The release run's fits are not
at hand. The release's model adds each half's own codes and the sign
path's current while CAL_BUSY is high.

.. list-table:: Table 14. Model parameters fitted at each corner, earlier circuit
   :header-rows: 1
   :widths: 34 16 12 12 12 12

   * - Parameter
     - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - t_comp_on, comparator lag at turn-on, ns
     - half timing
     - 1.68
     - 1.52
     - 2.07
     - 1.89
   * - t_comp_off, comparator lag at turn-off, ns
     - half timing
     - 5.40
     - 6.11
     - 6.14
     - 4.67
   * - t_drv_rise, driver lag, rising gate, ns
     - half timing
     - 0.88
     - 1.00
     - 1.15
     - 0.75
   * - t_drv_fall, driver lag, falling gate, ns
     - half timing
     - 1.02
     - 1.15
     - 1.31
     - 0.89
   * - t_guard, on offset kept after the rise, ns
     - half timing
     - 3.05
     - 3.50
     - 3.85
     - 2.68
   * - t_sign_rise, t_sign_fall, sign detector, ns
     - half timing
     - 1.96, 4.73
     - 2.20, 5.54
     - 2.10, 5.27
     - 1.60, 4.50
   * - t_clock_rise, t_clock_fall, sample delay, ns
     - half timing
     - 1.35, 5.21
     - 1.66, 6.53
     - 1.61, 5.80
     - 1.09, 4.06
   * - on_fixed, on trip at code 0, mV
     - ladder
     - 367
     - 298
     - 414
     - 553
   * - on_seg1, on LSB, mV
     - ladder
     - 94.1
     - 79.1
     - 101.5
     - 124.8
   * - off_fixed, off trip at code 0, mV
     - ladder
     - 42.2
     - 40.1
     - 52.6
     - 41.1
   * - off_seg1, off LSB, mV
     - ladder
     - 6.93
     - 6.05
     - 8.14
     - 9.04
   * - r_nmos, NMOS on-resistance, Ohm
     - switches
     - 5.54
     - 5.59
     - 7.30
     - 5.63
   * - r_pmos, PMOS on-resistance, Ohm
     - switches
     - 6.22
     - 6.56
     - 7.96
     - 5.82
   * - vth_n, vth_p, thresholds, V
     - switches
     - 0.837, 0.958
     - 0.917, 1.060
     - 0.818, 0.886
     - 0.723, 0.794
   * - c_term, terminal capacitance, pF
     - control
     - 2.49
     - 2.49
     - 2.52
     - 2.56
   * - i_active, control current enabled, uA
     - control
     - 166.5
     - 126.5
     - 165.5
     - 258.2
   * - i_pd, control current in power-down, nA
     - control
     - 0.69
     - 0.46
     - 2.28
     - 14.85
   * - t_bias, bias start time, ns
     - control
     - 114
     - 141
     - 156
     - 80

The NMOS on-resistance is taken with the gate at 0.94 of the corner's
input peak, the control supply of the rect bench (2.82, 2.63, 2.63 and
3.38 V at the four corners), and the PMOS's with a source-gate voltage of
2.88, 2.70, 2.71 and 3.44 V. The
ladder fit leaves a largest residual of 7.6 mV on the on ladder and
0.1 mV on the off ladder at tt.

The model bench compares the model with the transistors at tt and 3.0 V
peak. The model's own search sets the codes, and then the model and the
transistors (extracted half) run the rect bench at those codes, with
CAL_BUSY held low as after a search. The row model_agreement holds the PCE
error to 3 points, and in the release run it was met; its figures are not
at hand. Table 15 gives the result on the earlier circuit, whose sign path
ran throughout.

.. list-table:: Table 15. Model against the transistors at tt, 3.0 V peak, codes 1 and 3, earlier circuit
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Difference
   * - PCE, %
     - 84.39
     - 84.23
     - 0.17 points
   * - VCR
     - 0.937
     - 0.945
     - -0.007
   * - control power, mW
     - 0.965
     - 1.046
     - -0.081

On the earlier circuit the model's own calibrated run reached 84.41% and
its search ended 59.02 gate cycles after the first gate edge, as on the
transistors.

11. Open items
==============

The release run ended SIGNOFF FAIL on the one refused rect run of section
4 alone. The CI run of commit aae5e89 on a clean clone, with the same
circuit and the check of the VDD current changed, passed, which with open
items means SIGNOFF OPEN; its tables were not kept. In the release run
every row of the specification was met but reverse_conduction and
comparator_offset_sigma, and four rows of the project's own on the codes
and the scan's centres were missed. All of them stand in the project's
list of open items (signoff/pending) with their attempts and best figures,
and the four planted faults were each caught.

The reverse conduction is set by the cross-coupled PMOS pair, whose gate is
the opposite terminal, so the tank's swing and not the switches sets the
interval (pirogue-rect: design notes, section 6.6); the NMOS switches alone
are held to 1.5 ns by a row of the project's own, which is met. The
comparator's static turn-off trip spreads with a sigma of 12.7 mV
against 2 mV, set by the VP mirror together with the speed (design notes,
section 2.11). With the falling sample matched to the detector's lag the
off searches end on code 7 at the slow corners, and an on code ends on 0 at
3.6 V peak and on some seeds (design notes, section 7.19). The
resistor-referenced bias of the changes to the plan (section 3) was built
but not kept, because it starts too slowly at the passive level of the
first power-up (design notes, section 4.13). The control power at tt is
0.881 mW against the 0.6 mW aimed at, and the CI run takes more than the
180 CPU minutes that a 2-core machine allows.

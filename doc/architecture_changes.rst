.. ===========================================================================
.. architecture_changes.rst  changes to the plan's operation section
.. ===========================================================================

=====================================
pirogue-rect: changes to the plan
=====================================

These changes replace numbers and devices of the plan's operation section
(section 4, Offsets). The sequence, the calibration and the power-down
behaviour are unchanged.

1. Offset ladders
=================

Both ladders still take the comparator's own 10 uA branch currents, which
are fixed by the bias at the instant each trip is decided. The drain rises
at about 10 mV/ns at tt before the current reverses, not 16 mV/ns, and the
comparator now settles fast enough after the on offset is removed that the
off trip falls late in the pulse. The off ladder's step and fixed part are
therefore smaller than planned, and the on ladder's fixed part is nearly
gone. Table 1 gives the values at 10 uA, typical corner, with the switch
resistance included.

.. list-table:: Table 1. Ladder values
   :header-rows: 1

   * - Ladder
     - Fixed part
     - Code 0
     - Code 7
     - Step
     - Unit resistor
   * - on (reference branch, GND side)
     - 3.9 kOhm
     - 64 mV
     - 530 mV
     - 67 mV
     - res_high_po_0p35, L 6.07 um (fixed part one unit of L 3.0 um)
   * - off (AC branch)
     - 3.6 kOhm
     - 39 mV
     - 83 mV
     - 6.3 mV
     - res_high_po_1p41, L 1.7 um (fixed part six units of L 1.41 um in series)

Every body of the off ladder, resistors and switches alike, is on GND in
the substrate. The switches only need to conduct while AC lies within
0.1 V of ground, where the body effect is nil, and the mode switch, which
must also hold INP at AC during the on ramp with AC up to +0.6 V, is 24 um
wide. The ladder's junctions that AC forward biases below ground lie beside
the power NMOS's drain and inside its guard ring, so no isolated p-well is
needed for the ladder.

2. Comparator neutraliser
=========================

The input devices MN1 and MN2 keep their bodies at their sources in
isolated p-wells. The dummy input device that copied MN2's gate coupling is
replaced by a 120 fF MIM capacitor from AC (below the off ladder) to the
neutralising mirror's node K. The mirror's node K is clamped about 0.2 V
above its rest level by a PMOS referenced to a quarter-current replica of
the mirror, so the fast AC rise after each turn-off cannot hold the mirror
off through the high phase. The shared gate G carries no capacitor, so it
settles within about 2 ns after the on ladder is shorted.

In power-down a 0.42 um PMOS ties K to VCTL, which carries the capacitor's
current from each AC edge while the bias and the clamp are off.

3. Offsets held over process and temperature
============================================

This section replaces the plan's bias line in section 3, the offset ladder
and comparator lines of section 3, the last two sentences of the Offsets
paragraph of section 4, the control power lines of section 5, and the
ladder values of section 1 above. The sequence, the calibration and the
power-down behaviour are unchanged.

The resistor-referenced bias, the ladders and the comparator sizes of this
section were built and run on the schematic and on the drawn half, and
they are not in the landed circuit. At the passive level of the first
power-up at ss_cold (VCTL of 1.91 V) the reference took 8.5 us to start
from the supply ramp (bias bench, schematic), because its start-up
follower's gate sits two gate drops up, and the rectifier stayed passive
until just before VDD rose (powerup bench, extracted half), which fails
the first power-up case of the design review. The landed circuit keeps
the beta multiplier, the comparator's first sizing and the ladders of
section 1 and design notes 7.14 (design notes 4.13 and 7.18).

3.1 Offsets needed
------------------

The beta multiplier sets I proportional to 1/(mu R^2), so a ladder's I
times R moves with 1/(mu R). Table 2 gives each unit's resistance and the
bias current (bias bench, schematic) at the sign-off corners. The
resistances are from a DC operating point of single units in the corner's
models (deck of the resistor units alone, not a signoff bench).

.. list-table:: Table 2. Units and bias current by corner
   :header-rows: 1

   * - Corner
     - 0p35, L 9.59 um
     - 0p35, L 40 um
     - 1p41, L 2.0 um
     - 1p41, L 20 um
     - Bias current
   * - tt
     - 10.50 kOhm
     - 40.76 kOhm
     - 739 Ohm
     - 4.88 kOhm
     - 10.27 uA
   * - ss_cold
     - 11.43 kOhm
     - 44.32 kOhm
     - 824 Ohm
     - 5.45 kOhm
     - 7.88 uA
   * - ss_hot
     - 11.93 kOhm
     - 46.37 kOhm
     - 851 Ohm
     - 5.69 kOhm
     - 10.30 uA
   * - ff_hot
     - 9.57 kOhm
     - 37.15 kOhm
     - 654 Ohm
     - 4.33 kOhm
     - 15.49 uA

The code scan's centres (extracted half, rect loop) then convert to volts
as below, with the ladder current taken equal to the bias current. The on
ladder is 31.5 kOhm fixed plus 10.5 kOhm a code, and the off ladder
5.0 kOhm fixed plus 740 Ohm a code, both at tt.

.. list-table:: Table 3. Offsets at the scan's centres
   :header-rows: 1

   * - Corner
     - On centre
     - On offset
     - Off centre
     - Off offset
   * - tt
     - not scanned
     -
     - 2.96
     - 74 mV
   * - ss_cold
     - 5.10
     - 730 mV
     - 5.73
     - 81 mV
   * - ff_hot
     - 1.35
     - 645 mV
     - 1.25
     - 81 mV

The turn-off offset that the loop needs is the same within 7 mV at the
three corners, and the turn-on offset within 85 mV. Both move far less
than I times R does, which is why the codes run to the ends of the range.

The on offset at the corners without a scan comes from the half_core
bench (extracted half, fixed 10 uA bias stand-in, drain slope from the
corner's input peak), whose turn-on at codes 0, 4 and 7 is interpolated to
zero. Table 4 gives it, with the delay with the ladder shorted.

.. list-table:: Table 4. On offset from the half_core bench at 10 uA
   :header-rows: 1

   * - Corner
     - Delay, ladder shorted
     - Centring code
     - On offset
   * - tt
     - 2.25 ns
     - 3.60
     - 693 mV
   * - ss_cold
     - 2.40 ns
     - 3.41
     - 733 mV
   * - ss_hot
     - 2.77 ns
     - 4.83
     - 934 mV
   * - ff_hot
     - 2.26 ns
     - 5.65
     - 827 mV
   * - ss_cold_3v6
     - 1.82 ns
     - 2.66
     - 647 mV
   * - ff_hot_2v8
     - 2.48 ns
     - 5.73
     - 835 mV

At ss_cold the bench and the scan agree (733 and 730 mV). At ff_hot the
bench needs 827 mV at 10 uA. With 15 uA in the bench (faster comparator,
larger drop) the same interpolation gives about 770 mV, still 120 mV
above the scan. The difference is not yet explained, so the ranges below
are set to cover both.

The delay with the ladder shorted rises steeply below 10 uA and little
above it. Table 5 gives it from the same bench with the stand-in current
moved.

.. list-table:: Table 5. Comparator and driver delay against branch current
   :header-rows: 1

   * - Corner
     - 6 uA
     - 10 uA
     - 15 uA
   * - ss_cold
     - 3.23 ns
     - 2.40 ns
     - 2.34 ns
   * - ff_hot
     - 3.61 ns
     - 2.26 ns
     - 1.99 ns

3.2 Choice of reference
-----------------------

The needed offset follows neither VCTL nor a threshold. From ss_cold to
ss_cold_3v6 the input peak rises by 29% and the on offset falls by 12%,
because the steeper drain is outweighed by the shorter delay at the higher
VCTL. A threshold-referenced current would give the most offset at
ss_cold, where the scan needs less than at ss_hot. A reference whose
voltage holds over process, temperature and supply therefore leaves the
smallest spread, for both trims.

The branch current is set by a current-mode bandgap reference. A
vertical PNP pair (sky130_fd_pr__pnp_05v5, one device against eight) and
an amplifier hold node A, on the emitter of the single device, and node
B, above the eight, at the same voltage. A carries V_BE across R1 of 61
on-ladder units, B carries it across 56 units, and R0 of 4 units in
series with the eight devices takes delta V_BE. Each core branch (W 2 um,
L 4 um, 2.5 uA at tt) is therefore V_BE/R1 plus delta V_BE/R0, so every
copy of VBP carries a voltage over a number of on-ladder units and every
ladder's drop is a ratio of identical units. The PNP's V_BE spread and the
unit matching are the only process terms left. R1 over R0 of 15 makes the
product of the current and one unit slightly PTAT (Table 6a), so the hot
corners get a little more offset, as the review of this change asked.

R1 on B is five units shorter than on A. With the PNPs off, below about
half the current, B then sits 8% under A and the amplifier can only raise
the current. No start-up state is left to the amplifier's offset, and the
loop broken at VBP (VBP forced from VCTL down, DC) crosses zero exactly
once at every corner and crossing. Over 30 seeds it crosses a second time,
at a few percent of the current, on 9 seeds at ss_cold and 7 at ff_hot,
where the core mirror's mismatch in weak inversion outweighs the 8%. That
point repels, and the start-up carries the core past it on every seed
(design notes 4.12). The same seeds spread the current times one unit by
3.4% at ss_cold and 2.8% at ff_hot, about a third of an on code at one
sigma, mostly from the amplifier's offset.

The amplifier's pair and cascodes are native devices (nfet_05v0_nvt,
pair W 10 um, L 8 um), so its inputs can sit at V_BE (0.58 to 0.74 V) with
VCTL at 1.9 V. This replaces the PMOS pair on taps of R1 that the review
suggested, whose tail would have needed 1.9 V at ss_cold by itself. The
amplifier drives the gate of an NMOS in weak inversion (MNX) that sinks
the current of VBP's diode (W 2 um, L 4 um), because the comparator's
unit needs VBP within 0.33 V of ground at ss_cold and 1.9 V, lower than
any amplifier output can reach. A 0.8 pF MIM capacitor on MNX's gate sets
the loop's dominant pole. The start-up is a follower whose gate sits two
NMOS gate drops above ground, so it lifts MNX's gate to about its
threshold and no further, and a sense on a copy of the core current
(twice a core branch, against a weak pull-up) cuts it. BIAS_OK copies
half the core current into 1.3 MOhm and two inverters. It rises at 0.8 to
1.1 times the final current, later than planned and never earlier,
because the first inverter trips near the NMOS threshold. PD holds VBP at
VCTL and every other gate at ground.

Table 6a gives the reference at the four corners (bias bench,
schematic). The current is that of one comparator unit (W 8 um, L 4 um)
with its drain at 0.6 V, and I times R is that unit's current in four
on-ladder units.

.. list-table:: Table 6a. Resistor-referenced bias by corner
   :header-rows: 1

   * - Corner
     - Current
     - I times R
     - Bias supply
     - Release
     - Ramp
     - 1.9 V against 2.6 V
   * - tt
     - 9.82 uA
     - 394.5 mV
     - 15.4 uA
     - 632 ns
     - 2.15 us
     - -1.24%
   * - ss_cold
     - 8.92 uA
     - 390.1 mV
     - 13.8 uA
     - 645 ns
     - 2.46 us
     - -1.31%
   * - ss_hot
     - 8.94 uA
     - 408.0 mV
     - 13.6 uA
     - 616 ns
     - 2.30 us
     - -1.34%
   * - ff_hot
     - 11.13 uA
     - 406.8 mV
     - 18.1 uA
     - 589 ns
     - 1.87 us
     - -1.29%

The current falls 1.2 to 1.3% from 2.6 to 1.9 V of VCTL, short of the
1% that the review asked for, because the amplifier's systematic offset
still follows VCTL through its load (design notes 4.8). At ss_hot the
current is 8.94 uA, not the 10 uA that the review asked for. A larger
PTAT part would have lowered ss_cold by as much, and the code scan below
decides whether the on trim has the room.

With the unit's resistance moving by +8.8%, +13.6% and -8.9% at ss_cold,
ss_hot and ff_hot, the branch current moves by the inverse (Table 6), so
the slow corners also run faster than with the beta multiplier.

3.3 Ladders
-----------

The on unit is res_high_po_0p35 of L 9.1 um (10.0 kOhm at tt), of which
the head is under 10%. The fixed part is four units and one pair of units
in parallel (45 kOhm), and the code segments are 1, 2 and 4 units
(10 kOhm a code). The reference string is four of the same units. At
10 uA the offset is 450 mV plus 100 mV a code at every corner.

As built, the on ladder's fixed part is three units and one pair
(35 kOhm). With 45 kOhm the on trip rose by only 8.3 mV between codes 6
and 7 at VCTL of 1.9 V and ss_cold (comparator bench, schematic), against
the 10 mV of the low-supply row, because at code 7 the ladder's 1.15 V and
MN1's gate drop leave MP1 no room (the review's finding on headroom). With
35 kOhm the smallest step is 10.3 mV and the ladder drops 1.05 V at
code 7, as the earlier ladder did.

The off unit is two res_high_po_1p41 of L 6.6 um in parallel (900 Ohm,
head 15%), the fixed part 4.65 kOhm in five such units and one of a
third of the length, and the code segments 1, 2 and 4 units. At 10 uA the
offset is 46.5 mV plus 9.0 mV a code. The 1p41 and 0p35 bodies share the
sheet and its temperature coefficient, so the off drop moves against the
reference by only +2.5% at ss, -2.5% at ff_hot (Table 2), about 2 mV.

The code scan on the schematic half core (codescan bench, off sweep with
the on code held at 4) gives the off centres of Table 6b. Every off step
lies within 0.39 to 0.63 ns and every off scan is monotonic. The on scan
put every code early at tt, ss_hot and ff_hot (centres -0.78, -0.36 and
-0.72; the last two with the 45 kOhm fixed part), and the on scan at
ss_cold did not finish. The schematic half core has no estimate of its
wiring (53 fF on INN, 54 fF on INP and 20 fF on G when drawn), so its
comparator turns on and off earlier than the drawn one, and on the
extracted half the centres lay 2 to 5 codes higher (design notes 7.13
and 6.24). The ladders were therefore kept close to the values set on the
extraction, and their centres must be read again on the redrawn half.

.. list-table:: Table 6b. Off centres on the schematic half core
   :header-rows: 1

   * - Corner
     - Off centre
     - Smallest step
     - Largest step
   * - tt
     - 1.69
     - 0.42 ns
     - 0.61 ns
   * - ss_cold
     - 1.27
     - 0.41 ns
     - 0.63 ns
   * - ss_hot
     - 4.61
     - 0.39 ns
     - 0.60 ns
   * - ff_hot
     - 4.18
     - 0.41 ns
     - 0.59 ns

The centring codes that follow are given in Table 6. Where the scan and
the bench differ, both are shown. The mismatch allowance is three sigma of
the trip spread in 3.4.

.. list-table:: Table 6. Centring codes with the new ladders
   :header-rows: 1

   * - Corner
     - Branch current
     - On offset needed
     - On code
     - Off offset needed
     - Off code
   * - tt
     - 10.0 uA
     - 693 mV
     - 2.4
     - 74 mV
     - 3.1
   * - ss_cold
     - 9.2 uA
     - 665 to 733 mV
     - 2.2 to 2.8
     - 81 mV
     - 3.8
   * - ss_hot
     - 8.8 uA
     - 934 to 970 mV
     - 4.8 to 5.2
     - 81 mV (assumed as ss_cold)
     - 3.8
   * - ff_hot
     - 11.0 uA
     - 713 to 827 mV
     - 2.6 to 3.8
     - 81 mV
     - 3.8
   * - ss_cold_3v6
     - 9.2 uA
     - 647 mV
     - 2.0
     - not scanned
     -
   * - ff_hot_2v8
     - 11.0 uA
     - 835 mV
     - 3.9
     - not scanned
     -

The on codes lie within 2.0 to 5.2. Three sigma of a 5 mV on-trip spread
is 0.15 code. The off codes lie within 3.1 to 3.8, and three sigma of a
3 mV off-trip spread is 1.0 code, which leaves 2.1 to 4.8. The on offsets
at ss_cold and ff_hot were moved from the scan by the delay change of
Table 5 at the new current (about -0.28 ns times 0.24 V/ns and +0.22 ns
times 0.31 V/ns). The ss_hot on offset and every off offset away from the
scanned corners are estimates to be confirmed by the code scan.

3.4 Comparator matching
-----------------------

The off trim's room rests on the trip spread falling from 12.7 mV to
3 mV. The input pair goes to W 68 um and L 2 um (four times the area, 0.9
mV), the bias unit of MP1 and MPB to W 8 um and L 4 um, and the VP mirror
(MPD, MPM1, MPM2) to W 4 um and L 1 um, four times its area (about 2.7 mV
for MPD against 8.3 mV). The sinks MNB, MNS1 and MNS2 go to 2/2, as in
the third attempt of the design notes. The mirror's pole then falls by
about 2.5 times, so the neutraliser and the Y-node sinks, which carry no
signal, move to a quarter of the branch current (below) to free current
for the VP node, which keeps 10 uA. The expected spread is about 3.3 mV by
the per-device table of the design notes scaled to these areas. This is
the figure that the comparator_offset bench must confirm before the
ladders are drawn.

As built, only MP1 and MPB changed, to W 8 um, L 4 um, the bias unit's
density. With the sizing above the comparator did not trip on the 0.19
V/ns ramp until the drain reached -0.1 V, because the pair's gate
coupling, four times larger, pulls G down faster than a neutraliser at a
quarter of the current returns it. A pair of L 1 um with CN doubled
switched again but took 11.5 ns at 10 mV of overdrive, against 4.3 ns.
Both spread by about 6.4 mV, not 3.3 mV, because the VP mirror's share was
underestimated. The neutraliser at a quarter current on the first sizing
saves 17 uA a comparator but adds 1.8 ns at 10 mV. The attempts and their
figures are in the design notes (2.11). The spread as built is 12.5 mV
(comparator_offset bench, 30 seeds, tt, schematic), and the on trip at
code 4 spreads by 0.17 of an on step.

3.5 Control power
-----------------

The budget below is at tt, 3.0 V peak and VCTL of 2.61 V, after
calibration, with the sign detectors and sample delays powered down
between searches. Static currents are counted from the schematic's
branches. The driver line is the measured half-core power less the
comparator's static power, and is an estimate.

.. list-table:: Table 7. Control power by block at tt
   :header-rows: 1

   * - Block
     - Now
     - New
     - Change
   * - comparator, each
     - 0.19 mW (7.25 branch units)
     - 0.14 mW (5.4 units)
     - neutraliser, clamp and NB at a quarter unit
   * - driver and ladders, each
     - 0.14 mW
     - 0.10 mW
     - last stage split, break before make
   * - sequencer, each
     - 0.06 mW
     - 0.06 mW
     - unchanged
   * - sign detector and sample delay, each
     - 0.09 mW
     - 0
     - powered down after a search
   * - bias and reference
     - 0.09 mW
     - 0.05 mW
     - 2.5 uA a core branch, one VBP copy a half
   * - shifters
     - under 0.01 mW
     - under 0.01 mW
     - unchanged
   * - total
     - 1.04 mW
     - 0.66 mW
     -

At the other corners the static part (comparators and bias) scales with
the branch current of Table 6 and with VCTL, and the switched part
(drivers and sequencers) with the square of VCTL. That gives about
0.56 mW at ss_cold, 0.55 mW at ss_hot and 0.90 mW at ff_hot. The total
at tt misses the 0.6 mW target by 0.06 mW on these counts. A branch
current of 8 uA at tt would close it, but adds about 0.4 ns of delay at
the slow corners (Table 5), about one on code, which would push ss_hot
past 5.5 unless the on ladder's fixed part drops by one unit. That trade
is left open until the half_core bench gives the delay at the new sizes.

As built, the calibrated rect runs (3.0 V peak, 1 kOhm, schematic half
core, no mismatch) give the figures of Table 7a. Their half cores have no
estimate of the drawn wiring, so their on codes sit at 0 (section 3.3).

.. list-table:: Table 7a. Calibrated runs as built, schematic
   :header-rows: 1

   * - Corner
     - PCE
     - VCR
     - Codes on, off
     - NMOS reverse, A and B
     - Control power
   * - tt
     - 85.37%
     - 0.944
     - 0, 3
     - 0.20 and 0.22 ns
     - 0.934 mW
   * - ss_hot
     - 84.77%
     - 0.933
     - 0, 7
     - 0.01 and 0.02 ns
     - 0.884 mW
   * - ff_hot
     - 84.08%
     - 0.939
     - 0, 3
     - 0 and 0 ns
     - 1.012 mW

The sign detectors and sample delays still run in these figures. Their
eight bias units carry 10.7 uA each at tt (bias bench), 0.24 mW at the
run's VCTL of 2.83 V before any switching, so the control power at tt
with them powered down is about 0.69 mW, against the 0.6 mW target. The
bias and reference draw 15.4 uA (0.04 mW) against 32.4 uA before. The
comparators are unchanged in current, because a neutraliser at a quarter
of the current cost 1.8 ns at 10 mV of overdrive (section 3.4), and the
driver's last stage was not split, so the 0.06 mW of the table's
comparator line and the 0.04 mW of its driver line are not yet saved.

3.6 Checks
----------

The change needs the following before it is drawn: the reference bench at
the four corners and the six crossings (current, start-up from the ramp,
release, BIAS_OK, power-down current and amplifier phase margin), the
comparator_offset bench over 30 seeds with the new sizes, the half_core
bench at the new current with the new ladders at every corner and
crossing, and the code scan at tt, ss_cold, ss_hot and ff_hot.

4. Calibration of each half, and the sign path between searches
================================================================

These changes replace parts of the plan's sections 2 (Ports) and 4
(Calibration, Power-down).

Each half has its own codes. rect_cal searches a 3-bit turn-on code and a
3-bit turn-off code for half A from SIGN_A sampled at GATE_A's edges, and
two more for half B from SIGN_B at GATE_B's edges, both halves at once and
MSB first. The shared 8 plus 8 vote and its rule that the later half sets
the turn-off are gone, because the halves' trips differ by about 18 mV of
sigma (2.6 off codes) and a shared code leaves one half of most dice
conducting through its body diode for 0.7 to 1.3 ns a cycle. The macro has
twelve code inputs (CODE_ON_A, CODE_OFF_A, CODE_ON_B and CODE_OFF_B, three
bits each) and twelve level_up shifters. Bit 2 of every code uses the set
shifter, so with VDD absent every code reads 4.

Both edges are sampled where the channel forms and closes. The falling
sample loses its extra 2 ns, so the sign read at the falling edge is the
drain at the instant the channel closes: below ground while the current
still flows forward (an early turn-off) and above it once the current has
reversed (a late one). The search ends on the code nearest the crossing,
not on the last code that reads late, which was up to one step late by
construction.

The sign detectors and sample delays run only while a search may run. A
new input CAL_BUSY, which rect_cal sets without a clock on RECAL and on
reset and clears when the search ends, is shifted to VCTL by its own
level_up and enables both halves' detectors and sample delays. The logic's
clocks come through the sample delays, so the enable acts without a clock,
and their start lies within the search's wait of 32 gate cycles. With
CAL_BUSY low, GATE_A, GATE_B, SIGN_A and SIGN_B are held low. With VDD
absent the shifter reads low, so the detectors are off until the logic
runs.

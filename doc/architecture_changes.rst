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

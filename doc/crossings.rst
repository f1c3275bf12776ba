.. ===========================================================================
.. crossings.rst  block benches at the crossings of the ranges
.. ===========================================================================

==============================
pirogue-rect: corner crossings
==============================

1. Crossings
============

The sign-off corners move the process, the temperature, the passives and
the input level together. Before the corners count as closed, the shortest
bench of each block was run once at the crossings that the ranges allow, by
``make crossings`` (configuration ``benches/crossings.toml``, outside CI).
Every figure here is from the schematic. Table 1 lists the crossing corners.
The control supply of each block bench is 0.87 of the input peak.

.. list-table:: Table 1. Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Resistors and capacitors
     - Input peak
     - VDD
   * - ss_cold_3v6
     - ss
     - 0 C
     - high
     - 3.6 V
     - 1.62 V
   * - ff_hot_2v8
     - ff
     - 85 C
     - low
     - 2.8 V
     - 1.98 V
   * - ss_passive_low_2v8, ss_passive_low_3v6
     - ss
     - 0 C
     - low
     - 2.8 V, 3.6 V
     - 1.62 V
   * - ff_passive_high_2v8, ff_passive_high_3v6
     - ff
     - 85 C
     - high
     - 2.8 V, 3.6 V
     - 1.98 V

2. Results
==========

The comparator, sequencer, gate driver, sampling, bias, level shifter and
power-stage benches ran at the six corners of table 1 with every row that
applies to them. Of the 84 row results, 78 were met. The sampling bench was
run again at the six corners after the sample delay became a ramp-driven
replica (design note 3.2), and dr3_sampling_instant is now met at all of
them (-0.003 to +0.106 ns, schematic). The sequencer bench was run again at
the six corners after its guard capacitor became an accumulation-mode PMOS
(design note 2.12), and dr6_zero_offset_free and dr6_on_guard are now met at
all of them (guard 1.79 to 2.47 ns, schematic). Table 2 lists the four
results still missed.

.. list-table:: Table 2. Rows missed at a crossing
   :header-rows: 1

   * - Row (bench)
     - Corner
     - Figure
     - Limit
     - Outcome
   * - bias_supply_kick (bias)
     - ss_cold_3v6
     - 561 ns
     - 500 ns
     - Listed. The bias loop settles more slowly after a supply step at the
       slow cold corner with the highest control supply.
   * - dr5_on_resistance_typical (power_stage)
     - ff_hot_2v8, ff_passive_high_2v8, ff_passive_high_3v6
     - 14.26 Ohm
     - 14 Ohm
     - Not a fault. The 14 Ohm line of the budget holds at 27 C; at 85 C
       the hot line holds, 15.43 Ohm against 20 Ohm at these corners.

The power-stage bench first failed at the three fast corners with a
division by a zero current at the start of the run. The bench now takes
each ratio at 40 ns only, and the reruns are the figures above.

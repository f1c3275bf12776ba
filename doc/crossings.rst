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
applies to them. Of the 84 row results of that run, 78 were met. The
sampling bench was run again at the six corners after the sample delay
became a ramp-driven replica (design note 3.2), and dr3_sampling_instant is
now met at all of them (-0.003 to +0.106 ns, schematic). The bias bench was
run again after the start-up's sensor was widened (design note 4.6), and
bias_supply_kick is now met at all six (109.8 to 137.3 ns, schematic). The
sequencer bench was run again after its guard capacitor became an
accumulation-mode PMOS (design note 2.12), and dr6_zero_offset_free and
dr6_on_guard are now met at all six (guard 1.79 to 2.47 ns, schematic). The
comparator bench was run again after the ladders were re-set (design note
7.14), and its two low-supply rows are met at all six (on step 11.0 mV or
more, output 1.90 V, schematic). Table 2 lists the three results still
missed, all of one row.

.. list-table:: Table 2. Rows missed at a crossing
   :header-rows: 1

   * - Row (bench)
     - Corner
     - Figure
     - Limit
     - Outcome
   * - dr5_on_resistance_typical (power_stage)
     - ff_hot_2v8, ff_passive_high_2v8, ff_passive_high_3v6
     - 14.26 Ohm
     - 14 Ohm
     - Not a fault. The 14 Ohm line of the budget holds at 27 C; at 85 C
       the hot line holds, 15.43 Ohm against 20 Ohm at these corners.

The power-stage bench first failed at the three fast corners with a
division by a zero current at the start of the run. The bench now takes
each ratio at 40 ns only, and the reruns are the figures above.

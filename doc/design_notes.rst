.. ===========================================================================
.. design_notes.rst  design failures met while building the macro
.. ===========================================================================

==========================
pirogue-rect: design notes
==========================

Each entry gives a failure met in simulation, its cause and its fix. Figures
are from schematic simulations of the block bench named, at tt unless stated.

1. Power stage
==============

1.1 Power PMOS beyond the model's width range
   A single 1300 um PMOS instance stopped ngspice, because the kit's binned
   model ends near 1010 um of total width for one instance. Each side of the
   cross-coupled pair is now two 650 um instances of 26 fingers.

1.2 Slow-corner on-resistance
   With a 400 um NMOS, Rp plus Rn came to 21.4 Ohm at ss and 85 C with
   VCTL of 2.4 V, over the 20 Ohm budget (power_stage bench). The NMOS was
   widened to 460 um and the PMOS to 1300 um, which gives 13.0 Ohm at tt and
   17.6 Ohm at ss_hot.

2. Comparator and offsets
=========================

2.1 Slow plain common-gate stage
   A unit current source on the AC-side drain took 8 to 10 ns at 10 mV of
   overdrive, because an imbalance of 1 to 3 uA slews a 10 to 20 fF node rail
   to rail. The AC branch is now diode loaded and mirrored twice into a gain
   node against 20 uA of sinks.

2.2 Folded input
   A folded cascode's fold node fell to the input during conduction and took
   4 to 6 ns to recover at turn-off. A clamp moved the threshold, so the fold
   was dropped.

2.3 Input coupling through the isolated p-wells
   The input devices, sized for 2 mV matching, have about 80 fF from gate to
   their own p-well. With the body at the source, the AC slope of 0.19 V/ns
   injects about 15 uA into the shared gate node, more than the bias, and
   pulled the on-offset from 0.50 V to 0.07 V during the ramp. A dummy copy
   of the AC-side device, whose coupling current a PMOS mirror returns to the
   gate node, cancels it at the cost of 10 uA.

2.4 Comparator current in power-down
   The neutralising mirror leaked through the gate-node pull-down with the
   bias off. A power-down inverter, two PMOS pull-ups and a pull-down on the
   sink bias now hold every node.

2.5 Sequencer armed by a short pulse
   With the guard delay set mostly by a PMOS, a 1.5 ns gate pulse fully armed
   SHORT_ON. A longer guard resistor cut this to a 2 mV runt.

2.6 Sequencer guard read from a slow RC edge
   A NAND that read the guard node directly put t_on_guard at 4.0 ns at tt,
   since it switched late and slowly while also driving SHORT_OFF. The guard
   node now has its own sense inverter, ratioed to trip near 0.6 of VCTL,
   which keeps t_on_guard between 2.0 and 3.0 ns over the four corners
   (sequencer bench).

2.7 Sequencer delays set by gate strengths
   The first sequencer's delays came from its gates and spread 2.3 times
   over corners (t_on_guard 2.75 ns at tt, 5.4 ns at ss with VCTL of
   1.9 V), which left no room for the off delay in a 10 ns pulse. The
   delays are now res_high_po into MIM capacitance.

2.8 Glitch on SHORT_ON after a short pulse
   After a 1.5 ns gate pulse the guard node went on rising, because its
   reset passed through a weak shared inverter, and SHORT_ON rose to 1.25 V
   at ff. A dedicated guard driver and a 3 um reset device bring it to 0.05
   to 0.19 V.

2.9 Zero offset with the driver free at ss
   After a 6 ns pulse at ss, SHORT_OFF fell only after the gate had fallen,
   so for 0.15 to 0.3 ns the driver was free with neither offset in. Faster
   arm-latch and delay stages removed the window.

2.10 Driver free with no offset after a short pulse at ff_hot
   In the sign-off run at ff_hot (VCTL 3.13 V) the sequencer bench showed
   0.039 ns in which the driver was free while neither offset was in, though
   the order held at the other corners. The first reading blamed the unlock
   delay after SHORT_ON falls. The window lies instead in the 1.5 ns pulse
   case, which at ff_hot outlasts the 1.68 ns guard by a few tens of
   picoseconds: SHORT_ON rose as the gate fell, and LOCKB followed 0.22 ns
   after the gate, about 30 ps late (50 ps once the off ladder's mode switch
   was widened). The gate inverter that feeds the lock had a low threshold
   (PMOS 4 um against NMOS 1.5 um). With a 12 um PMOS it trips earlier on
   the falling gate, the lock delay is 0.14 ns at ff_hot, and the window is
   0 ns at all four corners (sequencer bench, second attempt).
2.11 Trip spread set by the mirrors
   Over 30 mismatch seeds at tt the comparator's static turn-off trip
   spread with a sigma of 10.6 mV in the first sizing (comparator_offset
   bench, schematic), 1.7 steps of the off ladder, against the plan's 2 mV.
   The kit models mismatch in the 5 V devices as a threshold shift alone,
   with a sigma of 8.2 mV um / sqrt(WL) for the NMOS and 12 mV um / sqrt(WL)
   for the PMOS, and in res_high_po as 2.06% of the body and 6.3% of the
   head. Each device's threshold, and each resistor, was moved by one sigma
   alone in the bench's DC sweep with every other device nominal. Summed
   with each seed's own draws, these shifts reproduce the 30-seed figure
   to 0.03 mV (10.62 against 10.64 mV, and 6.93 against 6.92 mV for
   attempt 3 below), so the table below is the whole of the spread.

   A current error in a device that sets the trip moves it by about
   0.11 V per unit of relative current. Half of that is the pair's
   1/(gm/I) (gm/I is 17 /V), and the other half is the off ladder's drop
   at code 4 (53 mV), which scales with MN2's current. The 2 um mirror
   devices (gm/I of 5.7 /V) therefore move the trip by 8.3 mV per sigma.
   MPM1 and MPM2 each carry half of Y's pull-up and count half, and MNG and
   MNK cancel each other's share of the current in G but not their own
   spread. The table gives the trip shift per sigma and the share of the
   variance for the first sizing, which is the one drawn, and for
   attempt 3.

   ==========  ============  =========  =====  ============  =========  =====
   device      first W/L     mV/sigma   share  attempt 3     mV/sigma   share
   ==========  ============  =========  =====  ============  =========  =====
   MPD         2/0.5         8.31       45%    2/0.75        5.38       46%
   MPM1        2/0.5         4.32       12%    2/0.75        2.78       12%
   MPM2        2/0.5         4.32       12%    2/0.75        2.78       12%
   MNB         1/1           4.27       12%    2/2, nf 2     2.06       7%
   MNS1        1/1           2.17       3%     2/2, nf 2     1.05       2%
   MNS2        1/1           2.17       3%     2/2, nf 2     1.05       2%
   MPB         4/2           1.94       3%     4/2           1.98       6%
   MNK         1/1           1.90       2%     4/4           0.51       0.4%
   MNG         1/1           1.90       2%     4/4           0.51       0.4%
   MN2         34/1          1.41       1%     34/1          1.40       3%
   MN1         34/1          1.38       1%     34/1          1.40       3%
   bias diode  4/2           1.06       1%     4/2           1.02       2%
   MP1         4/2           0.91       1%     4/2           0.92       1%
   MPG         4/2           0.90       1%     4/2           0.95       1%
   MPK         4/2           0.89       1%     4/2           0.93       1%
   off ladder  16 resistors  0.39       0.1%   unchanged     0.40       0.2%
   MNI, MPI    0.42, 1/0.5   0.42       0.1%   unchanged     0.22       0.1%
   total                     12.36                           7.94
   ==========  ============  =========  =====  ============  =========  =====

   The bias diode is the bench's stand-in for the bias block's output
   (W 4 um, L 2 um), and the total is the expected sigma, while the row
   reads the 30 fixed seeds. In strong inversion a current source's spread
   falls as 1/L whatever its width, so the static devices took long L at
   the same W/L. MNS1 and MNS2 stay at 1 um fingers because their drains
   load Y, and MNB keeps their size so that the sinks still copy it
   exactly. A 4 um sink on Y alone slowed the ramp delay by 0.45 ns. MP1
   and MPB keep the bias block's unit so that their currents still follow
   it. The mirror on VP sets both the spread and the speed, and the
   attempts below differ mainly in its length. The delays are from the
   comparator bench at tt and VCTL 1.9 V, and turn_on is the half_core
   bench at ff_hot.

   =======  ===================================  =====  =====  =====  ========  ========
   attempt  sizes                                sigma  ramp   10 mV  turn_on   turn_on
                                                 mV     ns     ns     sch., ns  ext., ns
   =======  ===================================  =====  =====  =====  ========  ========
   1        first sizing                         10.64  1.77   3.06   -0.07     0.82
   2        MNK, MNG 4/4; MNB, MNS1, MNS2 2/2    9.61   1.88   3.26   -0.02
   3        as 2, mirror 2/0.75                  6.92   2.12   3.72   0.32      1.13
   4        as 2, mirror 2/1                     5.85   2.37   4.35   0.46
   =======  ===================================  =====  =====  =====  ========  ========

   None of the attempts is in the drawn half. Attempt 3 lowers the spread
   by a third, but across tt, ss_cold and ff_hot it lengthens the ramp
   delay from 1.73 to 2.09 ns to 2.12 to 2.43 ns and the 10 mV delay from
   2.97 to 3.61 ns to 3.44 to 4.37 ns. On the extracted half that is one
   to three codes of both trims, while the ranges centred on the
   extraction keep 0.2 to 0.9 code of margin (7.14). Attempt 4 gains
   1.1 mV more for 0.64 ns more at a 10 mV overdrive, and mirrors of 2/2 or
   4/2 no longer switch at VCTL 1.9 V or take 9 ns. The low-supply rows
   keep 27.6 mV of on step and 1.90 V of output with attempt 3, and its
   noise estimate is 0.19 mV rms against 0.32 mV. With attempt 3 on the
   extracted half the off code that centres the turn-off moved beyond 7 at
   ss_cold (off current still -1.85 mA at code 7) and to 1.48 at ff_hot,
   and the on code to 7.05 and 2.15 (codescan), so it was not kept.
   Because the mirror's matching and its bandwidth trade against each
   other at a given current, a comparator that meets 2 mV at the present
   speed needs its branch currents and devices scaled up together, with
   the ladders' units scaled down to keep their steps. After the off
   ladder was re-set on the extraction (7.14) the first sizing spreads by
   12.7 mV (CI run), because the ladder's larger drop at code 4 follows
   MN2's current.

   The 2 mV of the plan cannot be reached by the comparator's other
   devices. On the 30 seeds the input pair alone spreads by 1.89 mV, the
   bias diode by 1.26 mV and the off ladder by 0.37 mV, 2.24 mV together
   with every other device ideal. By hand, a mirror of 1 mV would need about
   27 um2 a device at 0.6 V of overdrive, some 150 fF on VP and a time
   constant near 5 ns. Meeting the row needs a larger input pair (four
   times its area halves its share), a larger bias unit, and a gain stage
   whose mirror is not on the fast path.

   The sizing of the plan's change (section 3.4 of the changes to the
   plan) was tried with the resistor-referenced bias, whose unit is now
   W 8 um, L 4 um at 10 uA. The comparator_offset bench (30 seeds, tt,
   schematic, stand-in bias unit W 8 um, L 4 um) also reads the on trip at
   code 4 in on steps, the trip over its move from code 4 to code 5. The
   delays are from the comparator bench at tt and VCTL 2.61 V, where the
   first sizing takes 1.12 ns on the ramp and 4.31 ns at 10 mV.

   =======  ============================================  =====  =====  =====  ========
   attempt  sizes                                         sigma  ramp   10 mV  on trip
                                                          mV     ns     ns     steps
   =======  ============================================  =====  =====  =====  ========
   1        first sizing, this bench                      12.66  1.12   4.31   0.172
   5        pair 68/2, MP1 and MPB 8/4, mirror 4/1,        6.32   none   none   0.134
            sinks 2/2, MNK and MNG at a quarter
   6        as 5 with the pair at 68/1, CN 240 fF and      6.40   3.12   11.47  0.137
            MNK, MNG 2/2 at the full current
   7        first sizing with MP1, MPB 8/4 and MNB,               1.19   5.11
            MNS1, MNS2, MNK, MNG 2/2
   8        first sizing with MP1, MPB 8/4                12.54  1.13   4.53   0.169
   =======  ============================================  =====  =====  =====  ========

   Attempt 5 does not trip on the 0.19 V/ns ramp until the drain is at
   -0.1 V: the pair's gate coupling, four times larger, pulls G down
   through MN1's 1/gm faster than the neutraliser, at a quarter of the
   current, returns it. Attempt 6 restores the switching but is two and a
   half times slower at 10 mV of overdrive, which would move the off codes
   by several steps. With MNK and MNG at a quarter of the current on the
   first sizing, the comparator draws 25.8 uA instead of 43.1 uA, but the
   10 mV delay grows to 6.12 ns. Attempt 8 is kept. Its spread is that of
   the first sizing, because the VP mirror still sets it, and the on
   trip's spread in on steps is within 0.2.

2.12 Driver free with no offset after a short pulse at ss with low passives
   At the crossing of ss transistors, 0 C, low resistors and capacitors and
   3.6 V peak the sequencer bench showed 0.139 ns in which the driver was
   free with neither offset in. As in 2.10 the window lies in the 1.5 ns
   pulse case and not in the unlock. The guard, res_high_po into MIM, had
   fallen to 1.53 ns there, so SHORT_ON rose as the gate fell, while the
   lock, set by gates alone, still took 0.165 ns to follow the gate. The
   window closes only while the guard outlasts the pulse by more than the
   lock delay. Because res_high_po and MIM move together over the passive
   corners, a bare 37 k and 27 fF reached 0.46 of its step in 0.43 ns at
   low passives and in 0.83 ns at ss_hot, and the guard spread from 1.53 to
   2.67 ns over the ten corners, so a longer RC would have broken the
   3 ns limit at ss_hot first. The guard capacitor is now a 4/3 PMOS with
   gate on the guard node and source, drain and well at ground. It works in
   accumulation, and its oxide capacitance does not move with the kit's
   corners, which leaves the resistor's spread alone. A 4.5/3 device
   (first attempt) closed the window with a guard of 1.89 to 2.76 ns, but
   lengthened the guard at ss_cold by 0.15 ns, which moved the off code
   there from 5.81 to 6.32 on the extracted half (codescan), out of its
   range. At 4/3 the guard at ss_cold is 2.47 ns against 2.46 ns before,
   and the figures below are from the sequencer bench on the schematic.

   ===================  =========  ==========  ===========  =========
   corner               guard, ns  lock, ns    free, ns     before
   ===================  =========  ==========  ===========  =========
   tt                   2.15       0.205       0            0
   ss_cold              2.47       0.252       0            0
   ss_hot               2.61       0.261       0            0
   ff_hot               1.91       0.143       0            0
   ss_cold_3v6          2.17       0.166       0            0
   ff_hot_2v8           2.06       0.211       0            0
   ss_passive_low_2v8   2.08       0.250       0            0
   ss_passive_low_3v6   1.79       0.165       0            0.139
   ff_passive_high_2v8  2.47       0.212       0            0
   ff_passive_high_3v6  2.34       0.144       0            0
   ===================  =========  ==========  ===========  =========

   On the extracted half the on code centres at 5.11 at ss_cold and 1.38
   at ff_hot, and the off code at 5.86 and 1.22, with off steps of 0.33 to
   0.54 ns and 0.40 to 0.64 ns (codescan, sweeps 0 and 1). After a 1.5 ns
   pulse at ss_passive_low_3v6 SHORT_ON still rises to 1.61 V, but only
   after the lock is in, and the bench's own short-pulse check fails there
   as it did before at that corner.


2.13 On trip steps lost at 1.9 V with a 45 kOhm fixed part
   With the on ladder's fixed part at 4.5 units (45 kOhm) the on trip rose
   by 40, 30, 23, 15, 13, 10 and 8.3 mV from code to code at VCTL of 1.9 V
   and ss_cold (comparator bench, schematic), so the low-supply row read
   8.3 mV against 10 mV. At code 7 the ladder drops 1.15 V and MN1's gate
   sits above the 1.9 V supply less MP1's saturation voltage, so MP1 and
   the ladder's current give way. The fixed part is now 3.5 units
   (35 kOhm), which drops 1.05 V at code 7 as the earlier ladder did, and
   the smallest step is 10.3 mV.

3. Sign path
============

3.1 Detector output too weak at low supply
   A 2 um NOR pull-up let the detector output rise only once its sense node
   was near 0 V with VCTL at 1.9 V. The NOR's PMOS was widened and the
   down-shifter's input made lighter.

3.2 Sampling replica does not track over supply
   The first sample delay discharged its sense node with a constant current
   once its gate switch closed, while the detector's sense node falls with a
   current that grows as AC goes below ground. The constant-current delay is
   proportional to the swing down to the NOR's trip point, which follows the
   PMOS threshold and VCTL, but the detector's delay grows only with about
   its square root. A wider switch, positive feedback and a larger scale
   (attempt 1) moved the offset and left the spread.

   The sample delay is now a replica of the detector's input stage. MNR, a
   twin of the detector's input device with the same unit load and output
   NOR, has its gate on a node RAMP that rises at about 0.3 V/ns once the
   gate passes its threshold. The ramp is steeper than the 0.19 V/ns of AC
   because the detector is driven at its source, where the body effect adds
   to the gate drive. While the gate is low, RAMP is held at the gate voltage
   of four twins that share 10 uA, so MNR idles at a quarter of its trip
   current and its sense node sits near VCTL, as the detector's does before
   AC crosses zero.

   Attempt 2 switched the unit ramp source at its source terminal and reset
   RAMP through an NMOS into its own diode, with a current-starved reset
   inverter for the falling edge. The skew tracked over corners, but the
   rising sample came about 1 ns late, because the reset switch's charge
   pulled RAMP 0.13 V down and the source's floating node delayed the start
   of the ramp by 0.3 ns. The slow reset also put the falling sample 4.4 to
   6.0 ns after the channel closed. It was run as a netlist in the sampling
   bench's own deck and not committed.

   Attempt 3 is the fix. The unit current is steered between RAMP and the
   diodes, so the source never stops and RAMP starts without a step. RAMP is
   reset by an NMOS and a PMOS in parallel and held by 100 kOhm of
   res_high_po, which ends the reset at VCTL of 1.9 V at ss, where neither
   switch conducts near the 0.9 V of the diodes. A 1.5 um dummy driven by the
   gate returns the charge that the two switches inject.

   The table below gives the rising and falling skew of the sampling bench
   (rise_skew_ns and fall_skew_ns, schematic) at each corner.

   ==========================  ========  ========  ========  ========
   circuit                     tt        ss_cold   ss_hot    ff_hot
   ==========================  ========  ========  ========  ========
   attempt 1, rising (ns)      -0.11     +0.15     +0.08     -0.44
   attempt 1, falling (ns)     2.24      2.60      2.58      2.28
   attempt 2, rising (ns)      +1.03     +1.01     +1.16     +1.02
   attempt 2, falling (ns)     4.47      5.97      5.37      4.38
   attempt 3, rising (ns)      +0.08     +0.06     +0.10     +0.02
   attempt 3, falling (ns)     1.91      2.59      2.41      1.78
   ==========================  ========  ========  ========  ========

   At the six crossings of the sampling bench (corner crossings) the rising
   skew of attempt 3 lies between -0.003 and +0.106 ns, and +0.028 ns at ss
   with fast passives and 3.6 V peak, where attempt 1 gave +0.345 ns. With
   VCTL forced to 1.9 V at ss_cold it is +0.26 ns (+0.70 ns for attempt 1),
   but the falling sample then comes 11.2 ns after the channel closes,
   because the resistor alone ends the reset. No row covers that case, and
   no search was run at that supply.

   Averaged over a 73.7 ns cycle with the bench's 10 ns gate pulse, the
   block draws 15.2 uA from VCTL at tt against 16.3 uA before (17.1 against
   18.5 uA at ff_hot), measured in the sampling bench's deck, not in a rect
   run. In power-down at ff_hot it leaks 1.4 nA.

3.3 Falling sample after the channel closed
   Both gate edges pass the sample delay, but only the rising edge was a
   replica of the detector. After the gate fell, RAMP decayed from about
   1.7 V through the 1 um reset switch and MNR stayed on for about 0.8 ns,
   and once it reached the diodes' level MNR still drew its quarter-unit
   idle current, so SENSE rose at 7.5 uA where the detector's rises at
   10 uA. The falling sample came 1.91 ns (tt) to 2.59 ns (ss_cold) after
   the channel closed (sampling bench, schematic). The reset switches and
   the reset inverter are now wider (MNRST 4 um, MPRST 6 um, MPI and MNI
   4 um), the dummy MNK grows to 5 um to return their charge at the rising
   edge, and a PMOS of 2.2 um by 2 um on VBP adds about half a unit to
   SENSE while the gate is low, which offsets MNR's idle current and places
   the falling sample at the channel's closing.

   The table below gives the skew of the sampling bench (rise_skew_ns and
   fall_skew_ns, schematic, with the enable of 3.4 in place) at each corner.

   ==========================  ========  ========  ========  ========
   circuit                     tt        ss_cold   ss_hot    ff_hot
   ==========================  ========  ========  ========  ========
   before, rising (ns)         +0.08     +0.06     +0.10     +0.02
   before, falling (ns)        +1.91     +2.59     +2.41     +1.78
   now, rising (ns)            +0.04     +0.10     +0.19     -0.13
   now, falling (ns)           -0.02     +0.26     +0.26     -0.22
   ==========================  ========  ========  ========  ========

   With the wider reset alone the falling skew stayed 1.4 to 1.7 ns late,
   and a full unit of added current overshot to -0.6 ns at ff_hot, so the
   added current was sized between them. The slow corners keep 0.04 ns of
   margin on the falling side.

   In the calibrated rect run at tt (extracted half) the search then ended
   on codes 1 and 1, and the NMOS switches conducted backwards for 0.84 and
   1.01 ns a cycle, where they read 0 ns before. The search keeps the last
   off code whose sample still reads late, and with the sample at the
   channel's closing that code opens the switch just after the current's
   zero crossing. PCE moved from 84.20% to 84.26%. The stopping rule that
   ends on the code nearest the crossing belongs to the logic.

3.4 Sign path running outside the search
   The detectors and sample delays ran whenever the macro was enabled,
   though only the search reads them. Each now has an enable input (EN,
   from the half's SENSE_EN). An internal OFF, high with PD high or EN low,
   takes the place of PD: a PMOS switch cuts the supply of the unit
   sources, an NMOS clamps the input pair's gate (BIASD in the sample
   delay), and the output NOR holds OUT low, so GATE_L and SIGN_L read low.
   The enable is static and waits for no gate edge. BIAS and BIASD charge
   from the unit current within a few tens of nanoseconds once EN rises,
   well inside the search's wait of 32 gate cycles.

   The first circuit held SENSE at VCTL through a PMOS while disabled.
   The unit load then conducted backwards from SENSE into the switched
   supply node and on through the other unit source into the clamped
   gate, and the two cells drew 8.4 uA from VCTL while disabled. In the
   sampling bench, over its 60 ns with one gate pulse, the two cells now
   draw 0.64 uA disabled against 26.0 uA enabled at tt (0.55 to 1.01 uA
   disabled over the four corners), the rest being the gate's charge into
   the reset inverter, and OUT stays below 4 mV.

3.5 Falling sample read the detector before it flipped
   In the calibrated rect run at tt (extracted half) the searches ended on
   off codes 2 and 1, and the NMOS switches conducted backwards for 0.23
   and 1.18 ns a cycle. The falling skew of 3.3 was taken with the drain
   rising at 0.19 V/ns, but where the channel closes in the rect run the
   drain rises at 9.4 mV/ns at tt and 11.9 mV/ns at ss_hot (line fitted
   to ac1 over the 2.5 ns before gate_a falls through the threshold, eight
   cycles after the search, calibrated rect runs at tt and ss_hot,
   extracted half). On a 10 mV/ns ramp the detector's output crosses half
   of VCTL 5.9 ns (ss_cold) to 7.5 ns (ff_hot) after the drain crosses
   zero, against 3.4 to 4.0 ns on the steep edge, because its sense node
   starts near ground and is charged by a current that grows only with
   the drain. GATE_L fell 4.1 to 4.8 ns after the gate, so the falling
   sample read the detector from before the crossing. The search then read
   the turn-off as early and lowered the off code until the switch opened
   after the current had reversed.

   The sampling bench now adds a second gate pulse in which the drain
   falls to -0.1 V and rises at 10 mV/ns through zero at the instant that
   the gate passes its threshold. fall_skew_ns is the time from SIGN_L
   crossing half of VDD to the falling edge of GATE_L, corrected by the
   distance between the drain's zero and the gate's threshold, so zero
   means that the sample reads the drain where the channel closes. The
   steep-edge figure is kept as fall_skew_fast_ns, and rise_skew_ns is
   unchanged.

   The detector's lag on the ramp grows with temperature, as the
   transconductance of its input device at the unit current falls, but the
   replica's falling delay was set by a step of current into its sense
   node and hardly moved over the corners. Narrowing MPX alone to lengthen
   it left ff_hot 0.8 to 1.1 ns behind ss_cold. MPX now adds only a few
   percent of a unit (W 0.42 um, L 4 um), and MNXM (W 1.6 um, L 1 um, on
   BIASD) draws about 0.5 uA from SENSE through MNXS while the gate is
   low. With the net current into SENSE this small, the replica's delay
   grows at the hot corners nearly as much as the detector's lag. A sink
   of 0.8 um put the falling sample 0.03 to 0.65 ns early and one of
   2.4 um 0.22 to 0.60 ns late.

   The table below gives the skew of the sampling bench (schematic) at
   each corner.

   ==========================  ========  ========  ========  ========
   circuit                     tt        ss_cold   ss_hot    ff_hot
   ==========================  ========  ========  ========  ========
   before, rising (ns)         +0.04     +0.10     +0.19     -0.13
   before, falling (ns)        -2.83     -2.40     -3.08     -4.00
   now, rising (ns)            +0.06     +0.13     +0.21     -0.10
   now, falling (ns)           +0.18     +0.27     -0.11     -0.23
   ==========================  ========  ========  ========  ========

   Over the bench's first 60 ns the two cells draw 26.7 uA enabled at tt
   (26.0 uA before) and 32.3 uA at ff_hot (30.3 uA), and 0.59 to 1.09 uA
   disabled over the four corners (0.55 to 1.01 uA). Disabled, OUT of the
   sample delay reaches 14 mV at ff_hot as the gate falls. In the rect run
   at tt the control power is 0.882 mW, as before.

   The table below gives the calibrated rect runs at 3.0 V peak (rect
   bench, extracted half).

   =====================  ===========  ===========  ===========  ===========
   figure                 tt, before   tt, now      ss_hot,      ss_hot, now
                                                    before
   =====================  ===========  ===========  ===========  ===========
   on codes (a, b)        1, 1         1, 1         2, 2         2, 2
   off codes (a, b)       2, 1         6, 6         4, 4         7, 7
   PCE (%)                85.88        85.85        84.98        rejected
   reverse_ns_nmos_a      0.23         0            0.65         rejected
   reverse_ns_nmos_b      1.18         0            0.70         rejected
   drain's zero (ns)      -0.79,       +1.02,       -0.94,       +0.16,
                          -1.37        +1.02        -0.97        +0.15
   =====================  ===========  ===========  ===========  ===========

   The drain's zero is where the line fitted to the drain crosses zero,
   counted from the gate's threshold, positive when the switch opened
   before the current reversed. The ss_hot run of this circuit was
   rejected for 0.108% of VRECT drift across the window. A run with a
   0.8 um sink, which ended on the same codes, measured 0.086% of drift,
   85.04% PCE and no reverse conduction at ss_hot, and 85.87% PCE with no
   reverse conduction at tt.

   The switches now open about 1 ns early at tt, where the bench puts the
   sample 0.18 ns late. By the fitted line and reverse_ns of the runs
   before the change, the reverse current ended 0.2 to 0.6 ns before the
   gate passed its threshold, so the channel closes ahead of the instant
   that the bench takes. This difference is not yet in the bench. At
   ss_hot the search ends on the top off code, 0.16 ns before the
   crossing, with no code left above it.

4. Bias and shifters
====================

4.1 No headroom with a unit-device core
   A beta multiplier built from unit PMOS (W 4 um, L 2 um) needs 1.52 to
   1.6 V of source-gate voltage at 10 uA, which left the resistor branch no
   room at VCTL of 1.9 V. The core now runs at 5 uA per branch in W 24 um,
   L 3 um PMOS, with separate unit-diode output branches for VBP and VBN.

4.2 Supply sensitivity against settling time
   With K of 4 and L of 2 um the current moved 20% from 1.9 to 3.4 V at ss
   and 0 C. K of 8 with L of 4 um settled in over 1 us because of its gate
   capacitance. K of 8 with L of 3 um moves the resistor voltage about 5% and
   settles in 200 to 390 ns.

4.3 Start-up stalled at the slow corner
   Injecting start-up current from the PMOS gate into the NMOS gate needs
   2.2 V at ss and 0 C. Injecting to ground at full strength overshot 60% at
   tt. The start-up now mirrors a bounded current to ground from a clamped
   start gate, and a quarter-size sensor on the core turns it off (a
   one-eighth sensor lost to the pull-up and left the start-up on).

4.4 BIAS_OK with no output current
   The flag's PMOS copy sat on the core's gate node, so BIAS_OK rose at ss
   and 0 C while the output current was still zero. It now copies VBP.

4.5 Floating input in the set shifter
   With VDD absent, the internal inverted input of level_up_set floated and
   coupled up to 0.49 V, which cost up to 145 nA at sf and put the latch
   state at risk. A long NMOS held from the latch's high node now keeps it
   low.

4.6 Start-up left on at 3.6 V peak
   At ss_cold_3v6 (corner crossings, table 1) the bias took 561 ns to
   settle to 1% after the 0.1 V step of VCTL, against 500 ns. The
   start-up's pull-up draws 1.31 uA at VCTL of 3.13 V, ss and 0 C, because
   its source-gate voltage is the whole of VCTL, while the quarter-size
   sensor could sink only 1.28 uA there. The start gate therefore sat at
   0.85 V and Mstart kept injecting 0.89 uA into the PMOS gate node, 16%
   of the core current. This closes a second loop around the beta
   multiplier, from the core current through gate_n, the sensor and the
   start gate back to Mstart. Its gain is high (Mstart 18 uS, sensor
   15 uS, start gate held by 0.53 uS of the clamp in weak inversion), so
   after the step it rang at 15 MHz and decayed with a time constant of
   0.79 us. The current also moved 8.8% for the 0.1 V step, against 0.8
   to 1.4% at the four corners, because the injected part follows the
   pull-up and so VCTL. The start-up was partly on at ss_passive_low_3v6
   (start gate 0.30 V, 288 ns) and ff_passive_high_3v6 (0.58 V) as well.
   At ss_cold with VCTL of 3.4 V the kick took 1.86 us and the start from
   the ramp did not come within 5% in 12 us.

   With the start-up off, the kick settles with the core's own time
   constant, about 46 ns at tt. From the operating point it is set by
   gate_n (0.91 pF of gate against the 57 uS of Mdiode_n, 16 ns) and
   gate_p (0.46 pF against the 51 uS of Mmirror_a, 9 ns), slowed by the
   core's loop gain of about one half. No compensation is needed and the
   core is unchanged.

   The sensor is now half of Mdiode_n (W 6 um, L 3 um). It can sink
   2.1 uA at ss_cold_3v6 against the pull-up's 1.31 uA, so the start gate
   falls to 68 mV and Mstart carries 0.2 pA. With VCTL of 3.4 V the start
   gate stays at 100 mV at ss_cold and 83 mV at ff_passive_high_3v6. The
   sensor carries none of the core current, so the output current at the
   four corners moved by less than 0.01%, and it adds 28 fF to gate_n.
   Where the start-up had been on, the current now falls to the core's
   own value (8.69 uA at ss_cold_3v6, 10.63 uA at ff_passive_high_3v6).
   The bias bench (schematic, no mismatch) gives the figures below,
   before and after the change.

   ====================  ==========  ==========  =========  =========  =========
   corner                kick ns     kick ns     current    current    overshoot
                         before      after       uA before  uA after   % after
   ====================  ==========  ==========  =========  =========  =========
   tt                    126.5       126.9       10.274     10.274     6.8
   ss_cold               143.0       143.1       7.879      7.879      8.3
   ss_hot                134.6       135.5       10.300     10.300     6.0
   ff_hot                105.6       106.0       15.493     15.493     4.9
   ss_cold_3v6           561.2       137.3       11.759     8.688      7.8
   ff_hot_2v8            109.1       109.8       14.572     14.572     5.0
   ss_passive_low_2v8    116.0       116.7       11.390     11.390     6.8
   ss_passive_low_3v6    288.1       111.3       12.500     12.500     6.5
   ff_passive_high_2v8   134.9       135.7       9.994      9.994      6.1
   ff_passive_high_3v6   127.6       131.2       11.622     10.631     6.0
   ====================  ==========  ==========  =========  =========  =========

   Ringing after the kick is gone at every corner (under 0.001%), the
   start from the ramp takes 1.57 to 2.04 us, the release settles in 204
   to 282 ns at the four corners and BIAS_OK rises at 0.9 to 1.9 times the
   final current. Power-down current and bias supply current are unchanged
   at the four corners (0.054 nA and 32.38 uA at tt). The core itself
   still moves the current by 25% from 1.9 to 3.4 V of VCTL at ss_cold
   (7.25 to 9.04 uA), against 14.68 uA at 3.4 V before the change.

4.7 Reference amplifier with no room for VBP
   The first build of the resistor-referenced bias drove VBP, the core's
   own gate, straight from the amplifier's output. The core's PMOS (W 2 um,
   L 4 um at 2.5 uA, the density of the comparator's W 8 um, L 4 um unit at
   10 uA) need 1.52 V of source-gate voltage at tt and 1.59 V at ss_cold,
   and the amplifier's output cannot fall below its tail, about 0.45 V, so
   the current rose 14.6% and then collapsed below 2.1 V of VCTL (bias
   bench, tt, schematic). VBP is now a diode at the core's density sunk by
   an NMOS in weak inversion (MNX), which the amplifier drives through its
   gate. VBP sits 0.33 V above ground at ss_cold with VCTL of 1.9 V.

4.8 Amplifier offset following VCTL
   With a plain mirror load the amplifier's drains sat 1.2 V apart at
   ff_hot, and its systematic offset (0.87 to 4.3 mV over the four
   corners) moved with VCTL, so the current fell 2.7 to 3.5% from 2.6 to
   1.9 V. A longer native pair (L 8 um), low-density loads (W 16 um,
   L 4 um) and native cascodes biased from VBN bring the offset to 0.25 to
   1.84 mV and the fall to 1.24 to 1.34% at the four corners. The
   review's 1% is not reached. Loads of L 8 um made the start from the ramp
   take 6.97 us at ss_cold and were not kept.

4.9 Start-up handed over too far from the operating point
   A start-up that charged the amplifier's output X until a sense on the
   core copy tripped let X run to 1.8 V before VBP had moved, so the
   current overshot to 39 uA, then fell to 1.4 uA and settled in 1.17 to
   1.30 us after release. Pulling VBP down instead left X far below the
   threshold of MNX, so the start-up chattered and at ss_cold the core sank
   back to 0.7 uA (BIAS_OK never rose). A follower whose gate sits two gate
   drops up (MSTART on MSU_D1, MSU_D2) now presets X near MNX's threshold,
   and the sense cuts it once the core copy outweighs a weak pull-up.
   Release settles in 589 to 645 ns at the four corners.

4.10 Start-up pull-down stronger than its sense
   A single W 0.42 um, L 20 um NMOS as the sense's pull-down drew 3.4 uA at
   tt with its gate at VCTL, more than the core copy could carry, so the
   start-up stayed half on and the loop ran in a limit cycle (3.8 us to
   settle after the supply step). A single long PMOS pull-up, clamped by the
   two gate drops, and a sense of twice the core copy replace it.

4.11 Loop-break sweep read after the transient
   A DC sweep of the forced VBP run after the transient in the same deck
   read node A at 0.1 V with 2.5 uA in its branch, where a deck with the
   sweep alone read 0.69 V. The bias bench now runs the loop-break sweep
   before the transient.

4.12 Second crossing of the broken loop over mismatch
   Over 30 seeds of the bias bench (schematic) the loop broken at VBP
   crossed zero twice on 9 seeds at ss_cold and 7 at ff_hot, once at the
   operating point and once at a few percent of the current. There the
   core devices are in weak inversion, where MPA and MPB (W 2 um, L 4 um)
   differ by about 12% of current per sigma, more than the 8% by which R1
   on B is shorter. That crossing repels, so the loop either falls to zero
   current or rises to the operating point, and the start-up holds the core
   past it until its sense releases: the start from the ramp took at most
   2.51 us and the release at most 663 ns on every seed at both corners.
   The same seeds spread I times R (one comparator unit into four on-ladder
   units) by 13.4 mV at ss_cold and 11.6 mV at ff_hot (3.4% and 2.8% of
   its value), mostly from the amplifier's offset (2.0 and 2.1 mV sigma of
   B less A). A larger amplifier pair and core mirror are the next step for
   both.

4.13 Resistor-referenced bias slow to start at the passive level
   The reference of 4.7 to 4.12 held its current within 1.5% down to a
   VCTL of 1.9 V once running, but from the supply ramp it took 8.47 us
   to come within 5% at ss_cold with VCTL at 1.914 V, against 2.34 us at
   2.61 V (bias bench, schematic, vpk of 2.2 and 3.0). Its start-up
   follower takes its gate from two diode-connected NMOS, about 2.0 V at
   0 C, so at the passive level the follower hardly conducts; a pull-up of
   L 6 um in place of L 20 um brought the start to 6.74 us. In the powerup
   bench at ss_cold (extracted half) the rectifier then stayed passive at
   1.915 V until 0.5 us before VDD rose, and dr7_switching_before_vdd read
   0 on one switch. The reference was therefore not kept: the landed
   circuit has the beta multiplier, and the reference with its ladders
   and comparator sizes stays a recorded attempt on the code rows (the
   changes to the plan, section 3). A start-up that works from one gate
   drop is the next step.

5. Whole circuit
================

5.1 Second pulse after an early turn-off
   In the first assembled rectifier at tt (rect bench, codes 4 and 4) the
   comparator opened the switch with 8 mA still flowing. The body diode then
   carried the rest of the pulse with the drain near -0.15 V, the timed lock
   of 7.8 ns ended while the drain was still below ground, and the driver
   fired a 1 ns pulse into 15 mA of reverse current. A timed lock cannot
   bound the diode's conduction, so the lock is now released only once the
   drain has risen above half the control supply, and the on-offset is back
   before the driver is freed.

5.2 Off code barely moves the turn-off
   The code scan at tt (codescan bench, off code stepped with the on code
   at 4) opened the switch about 2 ns early at every off code, and one code
   moved the edge by under 0.1 ns at the high codes. A short rect-loop run
   of the same scan (tt, internal nodes saved) showed the cause. The
   comparator tripped 0.15 ns after SHORT_OFF fell, at every code, with AC
   at -88 to -95 mV and V(INP) - V(AC) at 65 to 81 mV, where the static
   offset I times R is 67 mV at code 0 and 120 mV at code 7. Removing the
   on offset steps the shared gate G down by about 0.45 V, and with the
   200 fF capacitor CG on G the weak-inversion diode MN1 left G still
   120 mV high when the off ladder opened. MN2 then carried far more than
   its 10 uA, lifted INP above INN as the ladder opened, and the turn-off
   was set by the sequencer and the comparator's slow recovery rather than
   by the code. The 64 mV fixed part also put the wanted trip close to the
   ladder's opening, where the drain sat only 90 mV below ground. CG was
   removed, so G settles within about 2 ns, and
   the off ladder was re-set to a 36 mV fixed part and a 6.3 mV step (the
   drain rises at about 10 mV/ns at tt before the current reverses, not the
   16 mV/ns of the plan). The code scan now moves the turn-off by 0.3 to
   0.6 ns a code, monotonic over all eight codes (rows dr4_off_code_step_min,
   dr4_off_code_step_max and dr4_off_code_monotonic).

5.3 Dummy device did not follow MN2 near the on trip
   The neutralising dummy MNX had its gate on K, about 1.3 V below VCTL,
   so near the on trip it sat in depletion while MN2 was in inversion. MN2's
   uncancelled gate current pulled G down by up to 0.3 V, and because INN
   follows G through the ladder, the on offset fell with it (on trip 61 mV
   at code 7, ss 0 C, VCTL 1.9 V, comparator bench). MNX was replaced by a
   120 fF MIM capacitor CN from AC to K, which follows MN2's coupling from
   accumulation through inversion. Being tied to AC below the off ladder,
   its current no longer crosses that ladder.

5.4 Neutraliser starved G through the high phase
   In the loop the on ladder carried 2 to 3 uA instead of 10 uA at ss 0 C,
   because the fast AC rise after each turn-off pushed CN's charge into K,
   cut MPK off and lifted K to VCTL + 0.6 V. MNK's 10 uA took 25 to 30 ns
   to bring K back, and all that time MPG gave G nothing while MNG still
   took 10 uA, so INN sagged from 0.52 V to 0.13 V before the next ramp
   (codescan, on sweep, ss_cold). A PMOS clamp MPKC, referenced one Vsg
   below a quarter-current replica of MPK, now sinks the charge once K is
   about 0.2 V above rest. The drain voltage at turn-on now moves by 32 to
   74 mV a code at ss 0 C in the loop, against 15 mV before, and the on
   ladder's fixed part was cut from six units to half a unit to centre the
   code (row dr4_on_code_range).

5.5 Input device conducts in power-down with the coil driving
   With PD high and the coil driving the terminals to 3.1 V peak at ff
   85 C (3.0 V asked of the level loop, which does not settle to 1% within
   the 3 us run), AC dips to -0.70 V on each passive pulse. MN2, whose gate
   MNPG holds at ground, then carries 0.31 uA and 0.35 uA on average in the
   two halves (3.3 uA peak), drawn through MPPV (pdown bench, drive=1). The control supply's net current
   stays at 0.12 uA because the AC-side inputs return current to VCTL on
   the high half-cycles. Two ways of holding MN2 off were tried and not
   kept. A series PMOS in MN2's drain, gated by PD, starved MN2 at ss 0 C
   (the comparator no longer tripped). Returning MNPG to INP let G follow
   AC up to about 1.5 V on the high half-cycle, so MN1 drew 3.4 uA per half
   from the coil into the on ladder. The current stays within the row
   pd_current_coil_driving.

5.6 Trim ranges short at light loads
   The rect bench at tt and 3.0 V peak with 2 kOhm and 5 kOhm loads (row
   pce_load, a stretch row outside the specification, which names 1 kOhm;
   extracted half, CI run of this change)
   ended each search at on code 0 and off code 7, the ends of both ranges.
   At 5 kOhm the NMOS switches still conducted backwards for 1.3 ns at off
   code 7, and PCE was 59.8%, because the control supply's 1.07 mW is fixed
   while the output falls to 1.70 mW. The turn-off at light load has not
   been analysed further and is not mended, since the specification's
   load is 1 kOhm, where the search ends at codes 1 and 4, inside both
   ranges.

6. Testbenches and measurement
==============================

6.1 Level loop too slow at 3.6 V
   With integral control alone, the level loop and the output filter's pole
   made an underdamped pair, and at 3.6 V peak the terminals were still
   1.1 to 1.4% low at the end of the rect run, so the measurement rejected
   the run (signoff run, tt and ss_cold). A proportional term whose zero
   cancels the filter's pole settles the peak to within 0.02% (rect, tt and
   ss_cold at 3.6 V).

6.2 A measure card ran the transient twice
   A .meas card outside the control block made ngspice in batch mode run
   the whole transient a second time after the control block's run, which
   doubled every rect run. The measure now sits in the control block.

6.3 Junction current read as reverse conduction
   At ff_hot and 3.6 V the drain junction's charging current of the
   opened switch reached 0.35 mA, above the reverse-current threshold, and
   read as 23 ns of reverse conduction. Reverse conduction now counts only
   while the gate is above 0.3 of the control supply, about the switch's
   threshold.

6.4 Bias probe read the output ripple
   The wake bench's unit PMOS probe had its drain at a fixed 0.8 V, so its
   current followed VRECT's ripple and drift by up to 10% and never settled
   to 5%. The probe's drain now sits 1.2 V below VCTL and the current is
   averaged over each input cycle.

6.5 Gate charge read as reverse conduction
   The switch's source current, which the first measure read, carries the
   gate's charging current: at tt it reached -1.5 mA 0.25 ns after the gate
   began to rise, while the gate slewed at about 5 V/ns. A gate condition
   of 0.3 of VCTL also missed channel current with the gate between the
   threshold and that level (0.72 V and 0.94 V at ff_hot). Reverse
   conduction is now read from each switch's terminals: the channel is on
   while its drive is above the threshold of a probe device of the same
   kind at the run's corner, and reversed while its drain-source voltage is
   reversed by more than 2 mV, about 0.3 mA at full drive.

6.6 PMOS pair held on past the output
   Read this way, the PMOS pair conducts in reverse for 7.9 ns a cycle at
   tt and 9.6 ns at ss_hot (rect bench, 3.0 V peak, extracted half, after
   calibration), and the NMOS switches for at most 0.4 ns. When NMOS b
   opens at the end of the AC1 half cycle, MP1 is still fully on, because
   its gate is AC2 and AC2 is at ground. MP1 then holds AC1 at VRECT, and
   the tank voltage, which goes on falling, lifts AC2 instead. The current
   that charges AC2 is drawn from VRECT through MP1 in reverse, and MP1
   turns off only once AC2 has risen to VRECT less \|Vtp\|, which is when the
   tank voltage has fallen to \|Vtp\|. The length of the interval is
   therefore set by the tank's swing and not by the switches. For a tank
   peak Vpk it is (acos(\|Vtp\|/Vpk) - acos(VRECT/Vpk))/omega, 10.7 ns at tt.
   The terminal capacitance and the slope of the tank voltage set only the
   current, which starts near zero when the NMOS opens at the current's
   zero and grows with the slope. The measurement counts the interval only
   once the drain-source voltage has passed 2 mV, which MP1's rising
   current and falling drive reach with the tank voltage near 2.4 V.

   The table below gives the figures read from the last cycle of the
   window of the CI deck at tt (codes 6 and 7), with the current taken from
   the terminal probe while AC1 is held.

   ====================================================  ================
   figure (rect bench, tt, extracted half)               value
   ====================================================  ================
   tank peak, VRECT, Vtp of the probe device, V           3.00, 2.83, 0.96
   MP1 reversed at any drain-source voltage, ns          12.4
   MP1 reversed by more than 2 mV (the figure), ns       7.97
   rise of AC2 while MP1 is reversed, V                  1.87
   slope of AC2, V/ns                                    0.03 to 0.25
   reverse current, mA                                   0.1 to 0.78
   terminal capacitance, charge over rise, pF            3.45
   MP1 channel resistance, Ohm                           3.5 to 13
   reverse charge per half cycle, pC                     6.6
   mean reverse current of the pair, uA                  180
   power carried back from VRECT, mW                     0.51
   share of the output power (8.03 mW)                   6.4%
   loss in MP1's channel while reversed, uW              1.4
   ====================================================  ================

   The charge carried back is the charge that the rising terminal needs in
   any case, so it is not lost in the channel. It is delivered once more in
   the forward path, which adds 6.4% to the forward charge of each cycle
   and its conduction loss. At ss_hot the terminal holds 3.9 pF, carries
   7.2 pC a half cycle and the share is 7.0%.

   Two sizes were tried in the rect run at tt and ss_hot, each with the
   same deck and calibration, and are compared with the unchanged circuit
   in the table below, where the charge is MP1's reverse charge per half
   cycle. The power PMOS 1.5 times wider (four instances of
   975 um, nf 39) lowers MP1's resistance, so the same current stays under
   2 mV for longer and the figure falls by 0.6 to 0.7 ns. Its gate adds to
   the opposite terminal, which now holds 4.8 pF at tt, so the whole
   reverse interval lengthens and the charge carried back grows by 40%.
   PCE rises by 0.7 points through the lower on-resistance. The power NMOS
   narrowed to 370 um (nf 37, in the extracted netlist only, since the
   drawn half was left as it is) removes about 0.1 pF. It moves the figure
   by -0.1 ns at tt, and by +0.3 ns at ss_hot, where the off code is pinned
   at 7 and the weaker switch opens later against its current (NMOS 1.2 ns).
   PCE falls by 0.09 and 0.29 points. Of the 3.45 pF on a terminal,
   2.8 pF scales with the PMOS width (MP1's gate and MP2's drain), so no
   sizing of the pair or of the NMOS can shorten an interval that the tank
   sets. Neither change was kept. The wider PMOS lowers the figure only
   through the 2 mV margin while it carries more charge back, and leaves
   the row 5.8 ns over its limit. Its PCE gain (82.12% against 81.40% at
   ff_hot) comes with a larger input capacitance, which the tuning of the
   coil would have to follow.

   ======================  =======  =====  ===========  ===========  ==========
   circuit                 corner   PCE    PMOS 1, 2    NMOS a, b    charge
                                    %      ns           ns           pC
   ======================  =======  =====  ===========  ===========  ==========
   unchanged               tt       84.08  7.97, 7.86   0, 0         6.6
   unchanged               ss_hot   82.94  9.56, 9.54   0.30, 0.41   7.2
   unchanged               ff_hot   81.40  8.98, 8.96   0, 0
   PMOS 1.5 times wider    tt       84.77  7.26, 7.25   0, 0         9.3
   PMOS 1.5 times wider    ss_hot   83.69  8.96, 8.96   0.77, 0.71   10.1
   PMOS 1.5 times wider    ff_hot   82.12  8.33, 8.33   0, 0
   NMOS 370 um             tt       84.00  7.86, 7.85   0, 0         6.6
   NMOS 370 um             ss_hot   82.65  9.88, 9.88   1.19, 1.17   7.8
   ======================  =======  =====  ===========  ===========  ==========

   The interval ends only when the PMOS gate leaves the opposite terminal's
   voltage, so the row needs the PMOS gates driven apart from the opposite
   terminal (a comparator-driven PMOS, or a gate offset that turns the
   PMOS off as the current crosses zero), which is a change of the
   architecture.

6.7 XSPICE devices cut the transient tolerance
   With rect_cal in the rect bench through d_cosim, the first 1.5 us at tt
   took 14,300 accepted timepoints against 3,800 without the bridges. ngspice lowers
   trtol from 7 to 1 as soon as any XSPICE device is in the deck, and a
   single adc_bridge on the static PD node gave the same count. The rect
   and wake benches set xtrtol=7, which keeps the usual tolerance.

6.8 Large steps corrupt the calibrated run
   With trtol at 7 and a 1 ns largest step, the rect run at tt (about
   2 CPU minutes for 6.2 us) showed terminal spikes of 3.4 to 3.55 V in
   single cycles that the 50 ps reference run does not show, and the level
   loop then drove the terminals down to 2.2 V. Gear integration and a
   trtol of 3 removed the spikes at 4.5 to 5 CPU minutes. The largest step
   is held at the value that the reference supports (see the rect bench).

6.9 Comparison in a control-block let
   A let with ">" in the control block is read as an output redirect. It
   printed "ambiguous output redirect", left the code figures undefined and
   raised a checkvalid warning, which voids a signoff run. The benches use
   the operator gt.

6.10 Peak detector holds an overshoot
   The level loop's peak detector decays with a 10 us time constant, so a
   terminal overshoot at the start or during the search is held for
   microseconds while the integrator winds the amplitude down, and the
   terminals then sit several percent low. The amplitude is now clamped at
   zero so that a disturbed start fails the 1% check instead of running
   away. The loop's slow tail sets the run length: over the last eight
   cycles of a 6.2 us run VRECT drifts by 0.07% at tt and 0.02% at
   ss_cold, but by 0.22% at ff_hot and 3.6 V, so that run is rejected.

6.11 Level loop started with a kick
   The level loop's peak detector started from zero, so its proportional
   term added about 0.9 V to the EMF amplitude in the first cycles and the
   terminals reached 3.10 V peak, 3.3% high, within the first microsecond
   (rect bench, tt, 6.2 us, schematic). The 10 us droop then held that
   overshoot, which 6.10 describes. The rect bench now uses a
   source whose loop starts at the steady state: the EMF amplitude follows
   from the tuned tank into the rectifier's input resistance at tt (560 Ohm,
   fundamental 1.08 times the peak), and VRECT starts at 0.94 of the peak.
   Its detector holds the peak of each half cycle until the next one, with
   no droop and no ripple, so the loop gain is three times that of the
   older source. Over the eight cycles right after the search VRECT then
   drifts by 0.001% at tt (5.1 us run, 400 ps step, schematic).

6.12 Peak detector missed the turn-on spike
   With a late turn-on (codes 7 and 7, extracted half, tt) the terminal
   rises in a spike 1 to 2 ns wide and about 0.1 V above the plateau before
   the NMOS closes. The detector charged in 1 ns and read the plateau,
   while the measurement reads the sampled maximum, so the loop held the
   terminals at 3.09 V peak and the run was rejected. The detector now
   charges in 10 ps. The loop then follows the spike's height from one
   half cycle to the next, and in that extracted run (reltol 2e-3) VRECT
   drifted by 0.18% over the window, so it is still rejected. The spike
   and its scatter come from the late turn-on at code 7.

6.13 Loose relative tolerance moves reverse conduction
   A reltol of 2e-3 with a 400 ps largest step cut the rect run at tt to
   96 CPU seconds (schematic), but against the 50 ps reference it moved
   PCE by 0.22 points and reverse conduction by 0.37 ns (7.51 against
   7.14 ns). The PMOS reverse conduction is read from a drain-source
   voltage 2 mV past zero, and reltol 2e-3 lets a 3 V node be off by 6 mV.
   The benches keep reltol at 1e-3.

6.14 Gate charge read as forward current at turn-off
   The code scan took the switch current where the gate fell through
   0.8 V, but the gate falls at about 7 V/ns and its charge leaves through
   the source as 2 to 6 mA of apparent forward current, so every off code
   read as early. The scan now fits the channel current over the nanosecond
   before the gate leaves its plateau and extends it to the threshold
   crossing, and it also prints the turn-off instant itself, taken from the
   drain's fall in the same cycle.

6.15 Low-supply output read without the on offset
   The comparator bench took the output high level at VCTL of 1.9 V between
   38 and 44 ns, after the on ladder had been shorted at 35 ns, so the on
   code could not fail it. The window is now 32 to 35 ns, with the whole on
   ladder in, and the bench also steps the on code from 0 to 7 on the first
   ramp and prints the trip at each code and the smallest step (row
   dr4_on_trip_step_low_supply). A trip after the ramp has reached its
   -0.1 V floor is read on the ramp extended, so it still ranks below the
   code above it.

6.16 Last code moved VRECT within the window
   With the rect run ending at 5.1 us, the eight measured cycles began just
   after the search's last code was applied, and eight of the 31 runs of
   the first whole CI run were rejected for 0.11 to 0.21% of VRECT drift
   (extracted half). The calibrated runs now end at 6 us, a microsecond
   after the search, and the fixed-code runs at 4 us.

6.17 Power-stage ratios divided by a zero current
   At the fast crossing corners the power-stage bench divided the drain
   voltage by the switch current over the whole run, and the current was
   exactly zero at the start, which voided the run. Each ratio is now taken
   at 40 ns only.

6.18 Search run at a looser charge tolerance
   One calibrated rect run at tt took 180 CPU seconds in CI against 120,
   and 170 s on the design machine beside one other run. It takes about
   135,000 Newton iterations, 4.7 a timepoint, and a fifth of its
   timepoints are rejected. Its steps are set by the truncation error of
   the small capacitances in the comparators, drivers and sequencers, not
   by the 400 ps largest step: the steps held at 400 ps cost under two
   iterations each. With the charge floor chgtol at 1e-13 C instead of the
   default 1e-14 C the whole run took 86,700 iterations and 1,000 rejected
   timepoints instead of 6,000, but PCE moved by 0.16 points and reverse
   conduction by up to 0.18 ns.

   The rect deck therefore runs in two stages. Through the wait and the
   search, up to 1.55 us before the end, chgtol is 1e-13. The control
   block then stops the run, restores 1e-14 and resumes it, so the last
   microsecond of settling and the eight measured cycles run at the
   default. Fixed-code runs have the switch at 0 and take the default from
   their first timepoint on. The table below compares each attempt with the earlier deck (rect bench, tt, 3.0 V,
   extracted half, one run beside at most one other on the design machine,
   CPU as user plus system time). The reference's worst PMOS cycle,
   7.97 ns, stands 0.1 ns above its other seven cycles (7.80 to 7.87 ns),
   which is the jitter of the figure from one cycle to the next.

   ==============================  =====  =====  ===========  =====  ======
   deck                            CPU s  PCE %  PMOS 1, 2    codes  end
                                                 ns                  cycle
   ==============================  =====  =====  ===========  =====  ======
   reference                       170    84.08  7.97, 7.86   6, 7   58.977
   bypass=1                        149    84.21  7.93, 7.91   6, 7   58.976
   tmax 1 ns up to 4.45 us         193    83.62  7.78, 7.81   3, 7   61.993
   tmax 800 ps up to 4.45 us       191    83.37  7.74, 7.75   2, 7   58.982
   chgtol 3e-14 throughout         134    83.99  7.88, 8.00   6, 7   58.979
   chgtol 1e-13 throughout         107    83.92  8.06, 8.04   6, 7   58.975
   chgtol 1e-12, then default      123    84.19  7.88, 7.87   7, 7   58.981
   chgtol 3e-13, then default      106    84.09  7.88, 7.87   6, 7   58.981
   chgtol 1e-13, then default      110    84.10  7.87, 7.87   6, 7   58.974
   ==============================  =====  =====  ===========  =====  ======

   The kept deck (last row) moves VCR from 0.9444 to 0.9443, control power
   from 1.042 to 1.042 mW and the drift from 0.011% to 0.006%, and the
   NMOS switches stay at 0 ns. At ff_hot it takes 98,900 iterations
   against 126,800, with the same codes (5 and 3) and PCE 81.42% against
   81.40%, PMOS 8.95 and 8.96 ns against 8.98 and 8.96 ns. Between 1e-13
   and 3e-13 the cost barely changes, and 1e-12 changed the on code, so
   the factor of ten keeps a margin. A larger tmax during the search also
   changed the codes and saves little, since the timepoints it removes are
   cheap. KLU ran slower than the default solver, and abstol
   1e-9, vntol 1e-5, itl4 of 6 or 20, the level loop's peak detector and
   the calibration logic's bridges changed the iteration count by under 6%.
   Gear integration took 50% more iterations. The CPU figures move by
   10 to 20% with the load that other runs put on the machine, so the
   iteration counts are the firmer comparison.

   The same two stages with the tolerance set in the control block, and
   the switch source placed elsewhere in the deck, gave PCE 84.10% and
   PMOS 7.86 and 7.87 ns, within 0.02 ns of the kept deck. The means over
   the eight cycles stay within 0.03 ns of the reference's 7.85 and
   7.83 ns. At ss_cold the kept deck
   settles at codes 6 and 7 by cycle 59.0, with PCE 84.94%, PMOS 7.59 ns
   and 0.006% of drift, and no reference run was made there. The three
   fixed-code rows at tt keep one gate pulse per cycle, and the PCE of
   those 4 us runs, which no row judges, moved by up to 0.1 point.

6.19 Level loop started for the 1 kOhm load
   The source's level loop starts from an EMF computed for the input
   resistance at 1 kOhm (560 Ohm). In rect bench runs at tt outside CI
   (signoff sim, extracted half), at 5 kOhm the terminals overshot to
   3.32 V in the first microsecond, and at 500 Ohm the level was still
   0.4% low when the search began, although neither run failed the level
   or drift checks. The start EMF and the starting VRECT now follow the
   load by a fit over 500 Ohm to 5 kOhm that gives 560 Ohm and 0.94 at
   1 kOhm, so the runs at 1 kOhm are unchanged; the overshoot at 5 kOhm
   is 0.4% and the 500 Ohm run settles by 1.2 us.

6.20 Operating point of the macro decks not found
   Every calibrated rect run solved its operating point only by source
   stepping after gmin stepping failed. At ss with low resistors and
   capacitors, 85 C and 3.6 V peak source stepping failed too, the
   transient started from an operating point with VRECT at 15 V and the
   terminals at 22 V peak, the search never ended and the measurement
   rejected the run. The rect, wake, pdown, powerup and codescan decks now
   skip the operating point (uic). VRECT starts at its estimate, the
   source's loop at its start amplitude with the tank at rest, the logic
   in reset and every other node at 0 V. At tt the calibrated run gave
   PCE 84.20% and 59.9 cycles to the end of the search against 84.19% and
   59.0 cycles before (rect, extracted half, sign path and sample delay as
   before). At the crossing above the run now calibrates to codes 1 and 2
   with PCE 82.29% and 0.012% of drift, and to codes 1 and 0 with PCE
   82.41% once the sample delay of 3.3 is in (rect, crossing corner
   ss_hot_passive_low_3v6, extracted half, signoff sim outside CI).

6.21 Power-down current read before the terminals settled
   From the zero start the idle terminals of the pdown bench charge
   through leakage alone, and after 2 us the control current read
   0.0040 uA at ff_hot against 0.0150 uA from the operating point. The
   idle case now runs 10 us and reads 0.0148 uA (pdown, ff_hot,
   extracted half), and 0.0171 uA with the sign path enable of 3.4 in
   place.

6.22 Block power read from current magnitudes
   The control power of each block is read from the channel currents of
   the devices with one channel end on VCTL, which the rect bench saves
   (the product netlist is unchanged). The first reading summed to
   1.105 mW against 1.024 mW from the VCTL source, because ngspice gives a
   BSIM4 device's [id] as the current from its higher channel end to its
   lower one, whatever the terminals' names, so a current returned into
   VCTL counted as drawn. The shifters read 27.6 uW where they return as
   much as they draw. Each current now takes its sign from the voltage of
   the channel's other end, which is saved beside it. On a copy of the
   deck with a 0 V source in each block's VCTL feed (tt, codes 0 and 1,
   3 us, extracted half), every block agreed with its source within
   0.3 uW, and the blocks summed to 1.0243 mW against 1.0244 mW.

6.23 Code scan at ss_cold did not finish
   The on-code scan (codescan bench, sweep 0, ss_cold, schematic) with the
   45 kOhm on ladder ran for 21 CPU minutes against about 2 at the other
   corners and was stopped. It was not run again before the ladder changed
   (2.13), and its cause is not known.

6.24 Schematic half core without its wiring
   The half core's schematic carries no estimate of its internal wiring,
   because plain capacitors in it would fail LVS, while the drawn half has
   53 fF on INN, 54 fF on INP and 20 fF on G (extraction). Run with
   --schematic, the comparator therefore turns on and off earlier than the
   drawn half, and the code scan's centres fall 2 to 5 codes below the
   extraction's (7.13). The ladders' fixed parts were kept near the values
   set on the extraction (7.14 and the changes to the plan, section 3.3),
   and the schematic scans are given for reference only.

7. Drawn half core
==================

7.1 Comparator slowed by its own wiring
   In the first floorplan the turn-off ladder sat between the input pair and
   the rest of the comparator, and with every device in its own guard ring
   and every net on its own metal3 track in the shared channel, VP, Y, Z and
   CMP still carried 24, 19, 10 and 13 fF once the ladder had moved. The
   ramp delay with no offset was 3.37 ns against 1.77 ns on the schematic
   (half_core bench, tt), and in the rect run at 3.0 V the NMOS switches
   conducted in reverse for 2.8 ns a cycle, with a PCE of 82.2% against
   84.7% (second table below).

   The devices right of the pair now share guard rings in the order of the
   signal path: the VP mirror, the Y sinks and MNI, MPI and MPO, MNO with the
   NAND's series stack, then the driver, with the driver's output stage next
   to the switch. Devices of one type and one finger size that share a net
   are drawn as fingers of one strip on a shared column. The fast nets run
   on metal1 tracks just above the devices, each at the lowest level that
   clears the devices under it, with an empty level between two fast nets
   to avoid Miller coupling. The comparator's sources drop to a metal2 rail
   over the lower side of their ring, its source and drain columns are li
   with one contact at the pin, and the mirror's n-well joins the pair's
   deep n-well ring. The table below compares the two layouts and the
   schematic (half_core bench, codes shorted for the ramp delay).

   ===================  ==========  ==========  =========
   figure               first cut   now         schematic
   ===================  ==========  ==========  =========
   VP wiring, fF        24.2        8.9
   Y wiring, fF         18.9        4.2
   Z wiring, fF         10.2        3.4
   CMP wiring, fF       13.2        4.9
   ramp delay tt, ns    3.37        2.26        1.77
   ramp delay ss_cold   3.36        2.25        1.77
   ramp delay ff_hot    3.48        2.36        1.84
   turn-on code 4, tt   -0.23       -0.97       -1.41
   ===================  ==========  ==========  =========

   The extraction is still 0.49 ns slower than the schematic at tt, against
   the 0.3 ns aimed at, and VP stays above 8 fF because its track must cross
   the half of the pair's deep n-well that lies right of MN2. With all
   wiring removed the extraction gives 1.70 ns, and adding each net's wiring
   alone adds 0.19 ns for Y, 0.12 ns for Z, 0.10 ns for VP, 0.09 ns for CMP,
   0.09 ns for the driver's inner stages, 0.08 ns for G and 0.07 ns for the
   NAND output. Y costs 0.044 ns a femtofarad, so the gain node cannot take
   even the few femtofarads of its own contacts and shortest track. The
   comparator's sizes must allow for about 4 fF on Y and Z, 5 fF on CMP and
   9 fF on VP, which the leaf schematic does not carry yet.

   In the rect loop the NMOS switches no longer conduct in reverse. The
   table below gives the 3.0 V run at tt with codes 4 and 1, the same deck
   for all three columns and only half_core's netlist changed. The run on
   the new extraction took 7.6 CPU minutes.

   ==========================  ==========  ==========  =========
   figure (rect bench)         first cut   now         schematic
   ==========================  ==========  ==========  =========
   PCE, %                      82.2        84.4        84.7
   reverse, NMOS a and b, ns   2.84        0           0.09
   reverse, PMOS 1 and 2, ns   10.7        7.9         7.0
   gate pulses per cycle       1           1           1
   ==========================  ==========  ==========  =========

7.2 Switch body on its own ground
   The switch's body is PGND in its schematic, and a p+ ring at PGND in the
   common substrate shorts PGND to GND in extraction. The switch and its
   p+ ring sit over an isolated-substrate marker (81/53), inside an n-well
   ring at VCTL and an outer p+ ring at GND.

7.3 Layout rules met on the first run
   Devices each in their own guard ring violated the 2.0 um spacing of
   5 V n-wells (nwell.8) and the pair's deep n-well stood 3 um from the next
   n-well against 4.5 um (nwell.7). Shared rings now stand 0.5 um apart,
   which meets the 0.76 um from an n-tap in an n-well to a p-tap
   (diff/tap.20) with the 0.34 um of n-well round a PMOS ring, and a ring's
   tap stands 0.38 um from its devices for the 0.37 um from p-diffusion to
   n-tap (diff/tap.15b). A ring before the pair keeps 2.0 um, because the
   deep n-well's own n-well ring reaches 0.55 um beyond it, and the mirror's
   n-well overlaps that ring, since nwell.7 spaces only separate n-wells.
   Single-pin tracks and the MIM top-plate landing were under the 0.24 um2
   area of metal3 (m3.6), and two pins of one net 0.395 um apart put their
   via2 cuts too close (via2.2): tracks are now at least 0.8 um long, the
   landing pad larger, and a pin next to a via of its own net, with no
   other pin between them, joins it on metal2.

7.4 Schematic symbols and duplicate subcircuits
   The kit's xschemrc empties the symbol path, so half_core's leaf symbols
   were not found (make netlists failed). xschem/xschemrc now sources the
   kit's file and adds the project's xschem folder. The leaf symbols are
   primitives, so half_core's netlist holds only its five instances and the
   leaves keep one definition each.

7.5 Top gate contacts alone moved the device
   Drawn with no bottom gate contact, the kit's generator centres the device
   on its new outline, so the diffusion of a 0.42 um device sat 0.155 um
   below the row and the pins drawn on the row touched its gate contacts
   (m1.2). The script now reads the diffusion's centre from each device cell
   and places the cell so that the diffusion sits on the row.

7.6 Turn-on range missed once the comparator got faster
   With the comparator within 0.5 ns of its schematic, the turn-on at on
   code 4 moved from -0.40 ns to -1.20 ns at ss_cold (half_core bench,
   extracted), beyond the -1.1 ns that three codes can bring back, and row
   turn_on_reach fails there. The schematic itself gives -1.64 ns at
   ss_cold. The on ladder's fixed part was set on the slow first layout.
   With one fixed unit shorted in the extraction the turn-on moves 0.32 ns
   later at tt, so a fixed part of 5 units instead of 6 would give about
   -0.9 ns at ss_cold and -0.3 ns at ff_hot. The fixed part is to be set
   with the ladder's other changes (row dr4_on_code_range).

7.7 Fingers extracted as separate devices
   Magic extracts each finger of a multi-finger device as a device of its
   own, so the extracted half held 164 MOSFETs against 46 on its schematic
   (the power NMOS alone 46), and the rect run at tt took 7.6 CPU minutes
   against 4.1 on the schematic. Each finger also drew its own mismatch and
   narrow-width threshold term from the kit's model, which reads the
   instance's total width. The rect benches now run on the project's own
   extraction: Magic's netlist with the fingers that share all four nets,
   length and finger width written back as one device with nf fingers and
   their junctions summed (layout/merge_fingers.py, 80 devices). The
   calibrated 6.2 us rect deck at tt then took 3.4 CPU minutes against
   3.1 on the schematic, with PCE 84.36% (extracted half, merged).

7.8 Leaf netlists kept the old port order
   With the comparator's AC pin and the off ladder's GND pin in their
   schematics, make netlists still wrote both subcircuits without them.
   xschem takes a leaf's port order from the leaf's own symbol where one
   exists, and the netlist rule depended on the schematic only, so neither
   the stale symbols nor the netlists were rebuilt. The symbols now carry
   the ports in subcircuit order, and every leaf netlist depends on its
   symbol and half_core's on all of them.

7.9 Neutralising capacitor shorted to AC
   The first cut of CN led its top plate out to the right on metal4, and
   LVS found K merged with AC and the top plate open. The kit's generator
   brings the bottom plate up to metal4 through via3 at the cell's right
   side, which the lead touched. CN is now placed turned by 180 degrees, so
   the bottom plate leaves on metal3 to the left, towards the ladders, and
   the top plate on metal4 to the right, next to the K devices. K carries
   5.5 fF of wiring to AC in the extraction, which adds to CN's 120 fF.

7.10 High-voltage implant notch in the gain ring
   Once the comparator's rings had moved, KLayout found a 0.665 um gap in
   the high-voltage implant above the two 0.42 um devices of the gain ring
   (hvi.2a, 0.7 um). Magic derives the implant cell by cell and closes gaps
   under 0.7 um only inside one cell, so the gap between a device cell's
   implant and the ring's stayed open. The earlier layout passed only
   because a track crossed that spot. half_core is now flattened before the
   GDS is written.

7.11 Off ladder on the substrate
   The off ladder's bodies moved from an isolated p-well at AC to GND, so
   its deep n-well is gone. The drains and sources of MB0 and MSHORT at AC
   now inject electrons into the substrate whenever AC falls a diode drop
   below ground, as in the passive start. The ladder stays at the left end
   of the row, far from the switch, inside its own n-well collector ring at
   VCTL, 2 um wide and 2 um from the ladder's rings, like the switch's own.
   The fixed part of each ladder has its own unit length, so each ladder is
   drawn as two resistor rows with a dummy at each end.

7.12 Turn-on late at ff_hot on the new ladders
   With the on ladder's fixed part cut to half a unit, the extracted half
   turned on 0.93 ns after the zero crossing at on code 4 at ff_hot, against
   the 0.74 ns of row turn_on_reach. The schematic gives -0.07 ns in the
   same deck, and the extraction is 0.43 ns slower with the ladder shorted,
   so the rest comes from an on offset that acts less in the layout. INN
   and INP ran on neighbouring metal3 tracks from the ladders to the pair,
   with 12.9 fF between them. INP follows AC down the ramp while INN sits
   behind the tens of kilohms of the on ladder, so the coupling lowered the
   offset. The channel now keeps a track between INN and INP (4.5 fF left).
   The table below gives the half_core bench before and after.

   ======================  =========  ==========  ============  ========
   figure, ns              schematic  first cut   tracks apart  limit
   ======================  =========  ==========  ============  ========
   turn-on, tt             -0.52      0.42        0.30
   turn-on, ss_cold        -0.92      -0.07       -0.14         -1.1 min
   turn-on, ff_hot         -0.07      0.93        0.82          0.74 max
   delay shorted, tt       1.65       2.06        2.06
   delay shorted, ff_hot   1.80       2.23        2.23
   ======================  =========  ==========  ============  ========

   The row still misses by 0.08 ns at ff_hot. Removing the wiring of one
   net at a time from the extraction at ff_hot moves the turn-on earlier by
   0.22 ns for INP (70 fF), 0.20 ns for INN (63 fF, 29 fF of it to VCTL)
   and 0.20 ns for G (23 fF, 6 and 4 fF of it to INN and INP over the
   pair). Shorter INN and INP runs, with
   the ladders next to the pair, are the next step in the layout. In the
   circuit, one step (67 mV) more in the on ladder's fixed part would bring
   code 4 about 0.37 ns earlier at every corner, to about 0.45 ns at ff_hot
   and -0.51 ns at ss_cold.

   The calibrated rect run at 3.0 V and tt on this extraction (merged
   fingers, nominal only) settled at on code 6 and off code 7, the top of
   the off range, by cycle 59. The table below gives its figures. The run
   took about 2.6 CPU minutes.

   =========================  ========
   figure (rect bench)        value
   =========================  ========
   PCE, %                     84.18
   VCR                        0.944
   reverse, NMOS a and b, ns  0
   reverse, PMOS 1 and 2, ns  7.88
   gate pulses per cycle      1
   output drift, %            0.061
   =========================  ========

7.13 Trim ranges short on the extraction
   In the first whole CI run on the extracted half the on code that
   centres the turn-on lay beyond 7 at ss_cold and at 7.65 at ff_hot, and
   the off code beyond 7 at ss_cold (codescan), where the schematic gives
   4.70, 3.03 and 5.41. The calibrated runs then pinned the off code at 7
   at tt, ss_cold and ss_hot. The drawn comparator turns on and off later,
   mostly through the wiring on INP, INN and G (7.12). The ladders' fixed
   parts were set on the schematic. The rows stay open until the pair's
   input runs are shortened or the fixed parts are set on the extraction.

7.14 Ladders beside the pair and trims set on the extraction
   The drawn row ran from the off ladder through the on ladder, CN and all
   of the comparator's bias devices to the input pair, and each ladder had
   its top (INP or INN) at its far end, so INP and INN crossed most of the
   row on metal3. The static bias devices (VBP, NB, RB and the power-down
   inverter) now sit at the left end, and each ladder is drawn from its
   bottom end, so its top and its mode switch face the pair. CN, the K
   devices and the G devices sit between the ladders and the pair. The
   extracted INN fell from 63 to 53 fF and INP from 70 to 54 fF, most of
   what is left being the isolated p-wells' 30 and 18 fF to the deep n-well.
   With the old ladders the half_core bench at ff_hot came to 0.68 ns
   against 0.82 ns, within the row.

   The half_core bench ran with VCTL at 3.0 V and AC falling at 0.19 V/ns
   at every corner, while the rect loop has VCTL at about 0.87 of the input
   peak and the terminal falls at the peak times 2 pi 13.56 MHz (0.24 V/ns
   at ss_cold and 0.31 V/ns at ff_hot, read from the codescan tables). With
   those conditions the bench needs the same on codes as the loop: code 4
   turned on 1.31 ns late at ss_cold and 0.75 ns late at ff_hot, and the
   centring code was about 12 and 7, against 11.3 and 6.6 in the codescan.
   The bench now takes both from the corner's input peak. It keeps the
   nominal 10 uA bias stand-in, because a bias cell with no layout in the
   deck would leave the row on the schematic.

   The codes could not be centred by the fixed parts alone. The bias
   current, and with it each ladder's step, is lower at 0 C and higher at
   85 C (the bias bench gives 7.9 uA at ss_cold and 15.5 uA at ff_hot), so
   the corners lay 4.7 on codes and 4.7 off codes apart against a window
   of five. Both units were made larger, the on unit by 1.5 times and the
   off unit by 1.1 times, which the off step's 0.7 ns at ff_hot allows, and
   the fixed parts were then set on the extracted half in the rect loop.
   The table below gives the centring codes (codescan, extracted half).

   ===============================  =========  ========  ========
   ladders                          ss_cold    ff_hot    tt
   ===============================  =========  ========  ========
   on: 7.0 k units, 3.9 k fixed     beyond 7   6.59
   on: 10.5 k units, 35 k fixed     5.22       1.08
   on: 10.5 k units, 31.5 k fixed   5.09       1.38
   off: 670 units, 3.6 k fixed      beyond 7   3.47
   off: 670 units, 5.2 k fixed      6.16       0.99
   off: 770 units, 4.9 k fixed      5.95       1.30      2.70
   off: 750 units, 5.0 k fixed      5.54       0.99
   off: 750 units, 4.8 k fixed      5.82       1.30      2.59
   off: 740 units, 4.8 k fixed      6.06       1.51      2.95
   off: 740 units, 4.6 k fixed      6.48       1.78      2.99
   off: 740 units, 5.0 k fixed      5.61       1.18      2.96
   ===============================  =========  ========  ========

   The on ladder kept 10.5 kOhm units and three of them as its fixed part,
   and the off ladder 740 Ohm units and a 5.0 kOhm fixed part in eight
   pieces (the last rows). With the old ladders the codescan put the on
   centre at -0.35 V of drain at code 0 and 31 mV a code at ss_cold, about
   11 codes by extrapolation.
   The 770 Ohm off unit stepped the turn-off by 0.71 ns between codes 1
   and 2 at ff_hot, and the 670 Ohm unit with the larger fixed part by
   0.29 ns between codes 6 and 7 at ss_cold, so neither was kept. The
   centring code moves by about 0.2 code for a 1.5% change of the off
   unit, so the off range keeps a margin of only 0.18 code at ff_hot and
   0.39 code at ss_cold. With the on unit at 10.5 kOhm the low-supply on trip still
   rises by 11.0 mV or more a code at VCTL 1.9 V and ss_cold (comparator
   bench), against 10 mV.

7.15 Calibrated on codes below the scan's centre
   In the CI run with the re-set ladders the calibrated rect runs ended
   with on codes 0 to 2 at every corner and seed, and off codes 4 at tt, 7
   at ss_cold and ss_hot and 1 to 2 at ff_hot, while the code scan centres
   the on code at 5.10 at ss_cold and 1.35 at ff_hot and the off code at
   5.73, 1.25 and 2.96 at tt. The scan takes the drain at the moment the
   gate passes 0.8 V, and the search takes the sign detector's reading at
   the sample delay's instant, so the two need not agree, and the first
   circuit's runs also found on codes about two below the scan. The
   calibrated runs meet PCE, VCR, one pulse a cycle and the NMOS part of
   reverse conduction at every corner (the NMOS switches read at most
   0.17 ns on any seed), so the offset between the two criteria costs
   little here. No run has yet separated the sign detector's own trip from
   the sampling instant at the on edge, and no row judges the agreement;
   the model bench, which fits the delays per corner, is the place for it.

7.16 Switch current through a channel track
   The half core's AC port label sat at the far end of a 0.34 um metal3
   channel track, which joined the switch's 3 um drain bus through one
   via2 and a 0.14 um metal2 stub. Wired at the label, the switch's
   current would have passed that stub and about 40 Ohm of track, which a
   capacitance-only extraction cannot show. Both AC and PGND are now
   labelled on the switch's own buses. The buses are 6 um of metal3 and
   the 23 drain and 24 source straps 0.6 um of metal2, sized for about
   8 mA rms per switch (17 mA peak and 4.5 mA rms at tt, 3.0 V peak, from
   the input current of the typical rect run) at 1.5 mA/um on metal3 and
   0.65 mA/um on metal2. The kit states no electromigration limit, so
   these are estimates for its aluminium layers.

   The series resistance of each path, from Magic's sheet and contact
   values, is about 0.5 Ohm through the 23 drain columns in parallel
   (per column 7.4 Ohm of diffusion contacts, 1.3 Ohm of metal1 column,
   2.6 Ohm of metal2 strap and 0.3 Ohm of via2) and 0.1 Ohm along the bus,
   so about 0.6 Ohm for AC and the same for PGND against the switch's
   7 Ohm. Part of the contact resistance is already in the device model
   through its source and drain squares. The extraction carries no
   resistance, so none of this is in the rect runs.

7.17 Input pair in one dimension
   The input pair is drawn INN, INP, INN in three isolated p-wells, so MN1
   stands at the well edges and MN2 inside, and the wells load the deep
   n-well unequally (30 and 18 fF). A cross-quad of four equal wells in one
   deep n-well (MN1 upper left and lower right, MN2 upper right and lower
   left, each well half a device between two dummies with its body at its
   own source) was drawn with the pair at W 68 um and L 2 um, the sizing of
   the change to the plan for matching. The lower row's stubs rise through
   the upper row, so the upper row sat a quarter of a finger pitch (0.57 um)
   to the right of the lower one. Its first try shifted the lower row
   instead, which put the lower well's body stub on the upper well's first
   source column and shorted INN to INP (LVS found one p-well net for the
   four wells); the second passed DRC and LVS. The comparator at 68/2 does
   not switch on the drain ramp (2.11, attempt 5), so the pair stays at
   W 34 um and L 1 um, and at that pitch (1.29 um) a passing stub comes
   within 0.12 um of the upper row's via pads, under the 0.14 um metal2
   spacing. The cross-quad is not drawn. It needs either a finger pitch of
   about 1.6 um or more or the lower row's nets taken out below the quad and
   up beside it.

7.18 Off ladder's junctions beside the comparator's bias
   The off ladder's junctions on AC (MB0, 64 um, and MSHORT, 24 um, and in
   practice every switch of that ladder, whose nodes stay within tens of
   mV of AC) sit at the left end of the row beside the comparator's static
   bias, inside a 2 um n-well ring, though AC goes 0.7 V below ground in
   the passive start and in power-down with the coil driving. The ladder
   was redrawn beside the switch, inside the switch's n-well ring at VCTL
   and its outer p+ ring at GND, with its bodies still on GND; DRC and LVS
   passed, INP lost 9.3 fF (119.4 to 110.1 fF, mostly the 14 fF it had to
   AC) and pd_current_coil_driving stayed at -0.70 uA at ff_hot (pdown,
   extracted half). The extraction has no substrate model, so no run shows
   the injection or its collection. With that layout the off code scan
   centred at 6.01 at ss_cold, past the range of row dr4_off_code_range,
   which it had met at 5.73, while ff_hot centred at 1.41. The fixed part's
   eight units at L 1.6 um moved ss_cold only to 5.95 and ff_hot to 0.93,
   and at L 1.55 um the CI run read 6.07 and 1.41 (codescan, off sweep,
   extracted half): the scan's centre moves by up to 0.1 code from run to
   run of the ladder, against a range of five codes that the scan already
   spans by 4.5 to 5. The redrawn ladder was not kept, and the off ladder
   is back at the left end with its fixed units at L 1.52 um. Keeping it
   beside the switch needs a wider off range first.

7.19 Off trim with the lag-matched sample
   The lag-matched falling sample (3.5) ends every off search on code 7 at
   tt, ss_cold and ss_hot and on 3 at ff_hot, with no NMOS reverse
   conduction, so the search and the scan disagree by up to four off codes
   at the slow corners, and the calibrated off codes are not within 1 to 6
   (rows cal_codes_high and cal_codes_high_seeds). The resistor-referenced
   attempt (4.13) with off fixed parts of 4, 5.33 and 7 units of 900 Ohm
   gave the same picture: with seven units every code lay within 1 to 6
   with the steep-edge sample (3.3) but the NMOS switches conducted
   backwards for up to 1.19 ns, and with the lag-matched sample the off
   codes ended on 6 and 7 (rect and codescan benches, extracted half,
   signoff sim outside CI).

8. Calibration logic
====================

8.1 Unknown check in Icarus
   Icarus 13 returns 1 from $isunknown of a concatenation even when every
   bit is known. The sequence bench checks the reduction XOR of the
   outputs against x instead.

8.2 Code source weights pasted without parentheses
   The bench's choice between rect_cal and fixed codes was first written as
   v={cal}*v(on0_l)+{1-cal}*v(on0_f). numparam pastes {1-cal} into the
   B-source as bare text, so the code pins sat at 1.0 V for a low bit and
   2.8 V for a high one, every code read 7 with cal=0, and the first
   calibrated runs were void. The weights now stay inside one quoted
   expression, and the cal=0 run at tt reads codes 4 and 0 as asked.

8.3 Non-monotonic PWL accepted without an error
   The calibration deck on the model first had PD released at 1 s by
   default, so a power-down later in the run put its PWL times out of
   order. ngspice ran the deck without an error and PD never rose, and the
   logic bench's first cases of a power-down in each bit read codes held
   through a power-down that had not happened. The defaults now keep the
   times in order, and every power-down case checks that PD was high and
   that no gate edge came while it was.

8.4 Level loop blind after a power-down
   The logic bench's first run of a reset released in power-down (model
   at tt, signoff sim outside CI) ended with on code 0 where the reference
   search gave 1. In power-down the
   source's level loop raised the EMF to hold 3.0 V on the passive path,
   and after the release the terminal peak fell to 2.3 V and VRECT to
   2.1 V. The loop copies a peak only above 0.8 of its target, so it never
   saw the fall and held the wrong amplitude through the search. The
   power-down cases now hold the active amplitude through their window
   (lowpd=1), as the wake bench does and as the primary's power control
   would, and VRECT returns to its level before the wait ends.

8.5 Reference search against a flickering sign
   The reference codes first came from runs at equal codes (c, c), read
   over the last 7 cycles, with 2 to 5 late cycles taken as marginal. In
   the case with unequal halves (model at tt, signoff sim outside CI) the search ended at off code 4 or 5 where
   the reference gave 3 or 6. Near a trip the sign flickers from cycle to
   cycle (one late reading in 7 at 2 us of a fixed run, four in 7 during
   the search), and the turn-on code changes the turn-off's timing, so
   equal codes are not the pairs that the search tries. The reference now
   follows the search's own trial pairs, reads 14 cycles of a 3 us run,
   and takes any reading that is not the same in all 14 as marginal.

8.6 Later half read as late after a correct search
   The unequal-halves case first required the later half's sign to read
   early at turn-off once the search had ended. In a sign-off run at tt
   outside CI (logic bench, model)
   the search ended at off code 5, as the reference allowed, and half B
   read late at all 7 turn-offs while its switch conducted backwards for
   0.00 ns. The search keeps a bit whose trial reads late, so it ends on
   the last code at which the later half still reads late, less than one
   step from its trip. The case now holds both halves to the
   reverse-conduction limit after the search, which is the failure that
   the review's case guards against.

8.7 Sampling registers clocked late inside the routed block
   On the min-delay paths of the routed rect_cal at the slow and fast
   views, the clock tree delivers the gate edges to the sampling
   registers 0.09 to 0.29 ns after the rising edge at the pins and 0.34 to
   0.41 ns after the falling edge, while the signs arrive sooner. This
   offset adds to the sampling instant that the sample delay sets at the
   pins, and row dr3_sampling_instant judges the pins alone. It is open:
   no bench yet takes the routed block's sampling instant into the search.

8.8 Search stopped on the last late code
   The binary search keeps a bit whose trial reads late, so it ends on the
   highest code that still reads late, and the crossing lies anywhere
   between that code and the next one up. Every search was up to one step
   late by construction. Each half now has its own on and off codes, and
   after bit 0 every code takes one more step of 2 settle and 7 vote
   cycles, the neighbour vote, at the other code of the pair {found,
   found + 1}. Bit 0's trial has already voted at one of them: at found
   when the bit was kept and at found + 1 when it was dropped. The
   neighbour vote reads the other one, and at code 7 it reads 7 again so
   that every search takes 68 cycles.

   With n1 and n2 late samples out of 7 at the two codes, a straight line
   through the two shares of late samples crosses an even split above the
   midpoint of the pair exactly when n1 + n2 > 7, and the upper code is
   then the nearer. The sum does not depend on which of the two codes was
   voted first, so one adder and one compare serve every case. Without
   noise the votes are 7 and 0 and the sum is a tie, since the crossing
   can be anywhere between the codes. A tie keeps the code at which the
   body diode, not the channel conducting backwards, carries the error:
   the late turn-on (the lower on code) and the early turn-off (the upper
   off code). The sign high at the falling edge still reads an early
   turn-off, as the sample is taken where the channel closes.

   The sequence bench gives the signs a seeded uniform dither of 0.7 codes,
   so that the share of late samples falls through an even split at each
   half's own edge, and with edges 0.2 and 0.3 of a code on either side of
   a code every search ended on the code nearest its edge (tests/logic,
   make logic-sim). Code 7 read late at both codes ends on 7, and code 0
   read early at both ends on 0. The extra step holds 24 more registers
   (each code's found value and its bit 0 votes) and moves the end of the
   search from 59 to 68 gate cycles, against the specification's 100.

   On the transistors at tt (rect bench, extracted half) every half's
   search ended on on code 1 and off code 5, where the code scan centres
   the on code at 2.81 and the off code at 3.17 (codescan bench, tt,
   extracted half, both runs of this change). Without noise at the
   crossing the votes tie, and the tie took off code 5 where the last
   late code was 4. The falling sample is still taken after the channel
   closes, so the turn-off reads late at codes that the scan finds early
   already, and the rule cannot land nearer than that reading allows
   until the sample moves to the instant the channel closes. The review's
   run of PCE against code around the found codes was not made here.

8.9 Codes read in the same time step as CAL_BUSY
   With the search split into one generate block a code, the sequence
   bench first read every code one step early, for example on code 6
   where the search had decided 5. The codes and CAL_BUSY change at the
   same gate edge, and the bench's wait on CAL_BUSY woke before Icarus had
   applied the codes' non-blocking updates. The bench now reads the codes
   1 ns after CAL_BUSY falls.

8.10 Variable selects of a packed array in Icarus
   The first per-half version kept the four codes in one packed array and
   indexed it with a loop variable inside always_comb. Icarus 13 refused
   the selects as non-constant. Each code's search now sits in a generate
   block of its own, whose index is a constant.

8.11 Decided bits changed by the neighbour vote
   The logic bench's first run on per-half codes (signoff sim, logic
   bench, model at tt) failed its check that bits decided before a
   power-down are kept, in the power-downs during bit 1 and bit 0. Bit 0
   left off code 3 on both halves, and the neighbour vote raised it to 4,
   which carries into bit 2. The search was right, and the reference
   allowed 4. The check now holds the decided bits in the code that bit 0
   leaves, which is the end or one below it.

8.12 Longer search and a slower rect run
   The neighbour vote moves the end of the search from 59 to 68 gate
   cycles (5.08 us in the rect bench). The rect bench now stops at 6.7 us,
   which keeps the microsecond of settling and the eight-cycle window
   after the search, and its tight-tolerance stage still starts after the
   search's end. The wake bench's power-down moves from 5.15 to 5.8 us and
   its release from 6.65 to 7.3 us, so that eight settled cycles still
   follow the search; at tt it woke in 0.54 us (wake bench, tt, extracted
   half). The logic bench's runs grow by the same 0.7 us.

   The calibrated rect deck of this change at tt took 193 CPU seconds
   (user time, /usr/bin/time over ngspice on the deck that signoff
   composed, extracted half), where the deck before the per-half codes
   took 150 s, run side by side with it on the same loaded machine. The
   same deck stopped at 6.0 us took 193 s where the earlier deck took
   138 s beside it, so the 30 to 40% comes from the circuit rather than
   the longer run: the seven added shifters (13 or 14 devices each) and
   the seven added bridge outputs and resistors. Scaled to the quiet
   machine on which the earlier deck took 105.7 s, the run would take 137
   to 148 s, beyond the 2 CPU minutes that the design review asks of one
   calibrated rect run at tt. It is open.

8.13 Drift after the search on the redrawn half
   With the off ladder moved beside the switch (7.18), the calibrated rect
   run at tt (extracted half) ended on codes 1, 2, 1 and 2 with PCE
   85.86%, but VRECT drifted by 0.101% across the window that ended at
   6.7 us, 1.6 us after the search, and the measurement rejected the run.
   The last step of the search can move a code, and VRECT settles with the
   load's 1 us and the level loop. The rect bench now stops at 7.0 us,
   1.9 us after the search.

9. Verilog-A model
==================

9.1 Ladder sweep short of the top on codes
   At ff_hot (3.6 V peak) the on trips at codes 6 and 7 lay above the
   1.2 V end of the ladder bench's sweep, so the fit stopped there. The
   sweep now runs to 2.0 V.

9.2 Jitter of the sharp model edges
   The model's gate is a step of the driver state, and with the rect
   bench's 400 ps largest step its turn-on moved by about 0.1 ns from cycle
   to cycle and VRECT wandered with the level loop for 10 us. The model's
   runs take a 100 ps largest step, at about 0.8 CPU seconds per
   microsecond (model bench at tt, outside CI).

9.3 Model against transistors at tt
   In the model bench at tt in the CI run of this change (model against
   the extracted half), the model's own search found codes 1 and 3, where
   the transistors calibrate to 1 and 4, and at codes 1 and 3 the model's
   PCE was 84.39% against 84.23% on the transistors. The fit gives an on
   step of 94.1 mV and an off step of 6.93 mV, with the on ladder 7.6 mV
   from a binary fit and the off ladder 0.1 mV. The comparator's turn-off lag (5.4 ns) is taken from a single
   ramp at code 4, so the model holds one delay where the transistors'
   delay depends on the overdrive at each code.

.. ===========================================================================
.. design_review.rst  faults found in the plan and their tests
.. ===========================================================================

============================
pirogue-rect: design review
============================

1. Review of the plan
=====================

The plan was reviewed before design work by readers who had only the
requirements and the plan, and who worked concrete cases through it by hand.
Table 1 lists each fault that was shown with a failing case, the change made
for it, and the test or run that covers it with its result. A second reading
of the plan gave the cases of table 2. Results name the run and say whether
they come from the schematic, the extracted layout or the model.

2. First review
===============

The faults of the first review are listed in table 1.

.. list-table:: Table 1. Faults of the first review
   :header-rows: 1
   :widths: 5 30 12 25 14 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR1
     - An early turn-off followed by removal of the off-offset left the
       comparator with no offset while the drain sat below ground, and a
       second pulse ran into reverse current.
     - Blocks one pulse per cycle and reverse conduction
     - The driver is held low after the gate falls and the off-offset stays
       in. In the first assembled circuit a timed lock of 8 ns still allowed
       a second pulse (design notes, 5.1), so the lock is now released only
       once the drain has risen above half the control supply.
     - Rows dr1_one_pulse_off_code (rect, off code 0 and 7, at tt, ss_cold,
       ff_hot) and function_pulses.
     - Met on the schematic: one pulse per cycle with off code 0 and 7
       at tt, ss_cold and ff_hot, and in every rect run (signoff run).
       Repeated with the re-set ladders: off code 0 and 7 at tt, ss_cold
       and ff_hot (rect).
   * - DR2
     - At ff_hot the fixed on-offset alone closes the switch with the drain
       near +0.15 V; removing the on-offset at once trips the comparator back
       and it fires again.
     - Blocks one pulse per cycle at ff_hot
     - The on-offset stays in for t_on_guard of about 2 ns after the rise.
     - Rows dr2_one_pulse_on_code (rect, on code 7, ff_hot) and dr6_on_guard
       (sequencer, every corner).
     - Met on the schematic: one pulse per cycle with on code 7 at
       ff_hot (signoff run, and again with the re-set on ladder, rect).
   * - DR3
     - Only the falling sample was delayed past the sign detector, so the
       rising sample read late turn-ons as early and drove the on code to 0.
     - Blocks VCR at ss_cold
     - Both gate edges pass sample_delay, a replica of the detector's output
       stage.
     - Row dr3_sampling_instant (sampling bench, every corner), within
       0.3 ns.
     - Met on the schematic: +0.02 to +0.10 ns at the four corners and
       -0.003 to +0.106 ns at the six crossings (sampling bench), with the
       sample delay a ramp-driven replica of the detector's input stage.
   * - DR4
     - A 0.13 V/ns slope was assumed where 0.19 V/ns holds, so the on-offset
       needed about 0.85 V, and the 3-bit ranges ran out at the extreme
       corners.
     - Blocks function at VCTL of 1.9 V
     - On LSB about 70 mV and off LSB about 8 mV, input pair in isolated
       p-wells with body at source, fixed parts set from the corners.
     - Rows dr4_comparator_low_supply (comparator, VCTL 1.9 V, on code 7,
       ss_cold), dr4_on_code_range and dr4_off_code_range (codescan, ss_cold
       and ff_hot).
     - Met on the schematic. The comparator output reaches 1.90 V at
       VCTL 1.9 V with on code 7 and the whole on ladder in, and the on
       trip rises by at least 29 mV a code at ss_cold (comparator
       bench). Centre codes: on 4.70 at ss_cold and 3.03 at ff_hot, off
       5.41 at ss_cold and 1.83 at ff_hot (codescan).
       On the extracted half, with the ladders beside the pair and their
       units and fixed parts re-set there (design notes, 7.14): on 5.09 at
       ss_cold and 1.38 at ff_hot, off 5.61 and 1.18 (codescan), and
       11.0 mV or more a code at VCTL 1.9 V (comparator bench).
   * - DR5
     - The VCR budget assumed a 9 mA peak where the pulse peaks near 16 mA,
       so 40 Ohm of Rp plus Rn gave a VCR of 0.78 to 0.82.
     - Blocks VCR at the slow corners
     - Rp plus Rn under 14 Ohm at tt and 20 Ohm at ss_hot.
     - Rows dr5_on_resistance_typical and dr5_on_resistance_slow
       (power_stage), vcr at every corner.
     - Met on the schematic: 12.96 Ohm at tt, 17.47 Ohm at ss_hot with
       2.4 V (power_stage bench); VCR 0.925 or more at 2.8 V peak at
       every corner (rect).
   * - DR6
     - A 5 ns guard plus settling plus the off delay did not fit the pulse at
       ss_cold, so the off code pinned at 7.
     - Costs the reverse-conduction margin at ss_cold
     - t_on_guard about 2 ns, with the guard, settling and off delay within
       0.8 of the pulse.
     - Rows dr6_on_guard and dr6_zero_offset_free (sequencer, every corner),
       reverse_conduction.
     - Guard 1.68 to 2.66 ns over the corners, and the driver is never
       free with no offset at any corner (sequencer bench, schematic;
       met at the second attempt, design notes 2.10). Reverse conduction
       at ss_cold was 0.08 ns without mismatch and 1.98 ns at the worst
       seed with the earlier off ladder (rect, schematic); pending.
   * - DR7
     - With VDD absent at first power-up the shifters' outputs were
       undefined and the codes read as the largest offsets, so the rectifier
       could stay passive.
     - Can stop the implant starting at 2.8 V peak
     - level_up latches are skewed to read enabled and code 4 with VDD
       absent (level_up_set for bit 2).
     - Rows dr7_switching_before_vdd, dr7_on_code_absent,
       dr7_off_code_absent and dr7_enabled_absent (powerup, tt and ss_cold).
     - Met on the schematic at tt and ss_cold: one pulse a cycle before
       VDD rises, codes read 4 and 4, PD reads enabled (powerup bench).
   * - DR8
     - One shared 8 plus 8 vote could tie between the halves' codes and
       leave one half 2 LSB late.
     - Costs reverse-conduction margin
     - Each half votes over 7 cycles; the off bit is kept if either half is
       late, the on bit only if both are.
     - reverse_conduction with 3 seeds; a logic bench case with unequal
       halves.
     - The rule is in rect_cal and its Icarus sequence run (make logic-
       sim) passes the unequal-halves case both ways round. In the logic
       bench at tt (model) half B's comparator is moved by two off steps
       each way, and both searches end on the codes of the reference
       search with no reverse conduction in either half (cases
       unequal_plus and unequal_minus, row logic_bench).
       reverse_conduction with 3 seeds is missed (table 3, C1).
   * - DR9
     - A RECAL in power-down started the search with the bias at half and
       the output settling; a power-down in a search froze a trial code.
     - A wrong code held until the next RECAL
     - Every search starts 32 gate cycles after the first edge following
       the enable; a power-down repeats the bit in progress.
     - Logic bench cases.
     - The rule is in rect_cal and its Icarus sequence run (make logic-
       sim) passes both cases. The logic bench at tt (model) passes a
       RECAL in power-down (CAL_BUSY rises, codes held, a full search 59
       cycles after the first gate edge after release) and a power-down
       in each bit (cases recal_in_powerdown and powerdown_bit2 to 0, row
       logic_bench).

3. Second review
================

A second reading of the plan gave the cases of table 2.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 5 30 12 25 14 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R2.1
     - In power-down at 2.8 V peak and ss_cold, VRECT falls to about 1.9 V,
       which leaves a 1.8 V regulator under 0.1 V of headroom. If VDD drops
       out, the codes are lost and the shifters read enabled, so the
       rectifier leaves power-down by itself.
     - The macro leaves power-down unasked
     - The datasheet requires VDD to stay above 1.62 V through power-down at
       the lowest passive VRECT, ripple included, and names a separate
       retained supply for a regulator that cannot do this.
     - None in simulation: it is a condition on the integrator's regulator.
     - Stated in the datasheet conditions.
   * - R2.2
     - With PD held low from reset, no release of PD ever occurs, so logic
       built to the plan's text never calibrates until RECAL.
     - Codes up to 3 LSB off at a corner
     - Reset sets a calibration-pending flag, and the search starts whenever
       the flag is set and PD is low.
     - A logic bench case that releases reset with PD held low and expects
       a completed search.
     - rect_cal sets a calibration-pending flag at reset, and its Icarus
       sequence run passes the case. The logic bench at tt (model) passes
       it with PD low from reset and with reset released in power-down
       (cases reset_pd_low and reset_in_powerdown, row logic_bench).
   * - R2.3
     - With the EMF frozen, the coil keeps VRECT near 2.6 V through power-
       down, so the wake bench never starts from the low passive level.
     - A late wake from 1.9 V would pass unseen
     - A wake run holds the terminals at the corner's peak through
       power-down (lowpd=1), then restores the active EMF at release.
     - Row wake_from_low_passive_level (wake, ss_cold), at most 3 us.
     - Met on the schematic: 2.56 us at ss_cold (wake bench, lowpd=1).
   * - R2.4
     - A search interrupted by power-down could resume after the 2-cycle
       wait of a bit, before VRECT settles, and keep a wrong MSB.
     - A wrong code held through later power-downs
     - A resumed search waits 32 gate cycles after the first gate edge
       following the enable, as a new one does.
     - A logic bench case with a power-down during each bit.
     - rect_cal waits 32 gate cycles after the first edge following the
       enable on every resumed search, and its Icarus sequence run
       passes a power-down in the wait and in each bit. In the logic
       bench at tt (model) each of the three bits, interrupted, is
       repeated after a new wait, and the search ends 32 plus 9 cycles a
       bit left after the first gate edge after release, with the bits
       decided before kept (cases powerdown_bit2 to 0, row logic_bench).

4. Review of the first circuit
==============================

The first whole circuit, with fixed codes and before calibration, was read
as at a design review: its netlists, testbenches, measurement code and one
typical rect waveform. Table 3 lists the faults of that review, with the
run for each and its result.

.. list-table:: Table 3. Faults of the circuit review
   :header-rows: 1
   :widths: 5 30 12 25 14 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - C1
     - Reverse conduction was read from the NMOS source current, which
       carries the gate's charging current, with a gate condition of 0.3
       of VCTL that misses channel current just above the threshold, and
       the PMOS pair was not measured.
     - The figure is not what the row names
     - Reverse conduction is read from each of the four switches' channels:
       on while the drive exceeds the threshold of a probe device of the
       same kind at the run's corner, reversed while the drain-source
       voltage is reversed by more than 2 mV (design notes, 6.5).
     - Known-answer tests: a gate-charge edge with no reverse reads 0, a
       late turn-off of known length reads that length less the 2 mV
       margin, a gate between the threshold and 0.3 of VCTL counts, and a
       PMOS held on past the output reads its length. reverse_conduction at
       every corner with three seeds.
     - Tests pass. In CI (extracted half, after calibration, ladders
       re-set on the extraction) the NMOS switches read 0 on the nominal
       runs and at most 0.17 ns on a mismatch seed, while the PMOS pair
       conducts in reverse for 7.4 to 9.3 ns a cycle at every corner
       (design notes, 6.6), so the row is not met (pending, three attempts).
   * - C2
     - Every off code opened the switch about 2 ns early, and one code
       moved the edge by under 0.1 ns at the high codes.
     - Blocks the off trim and calibration
     - The shared gate G lost its 200 fF capacitor, so it settles within
       2 ns after the on ladder is shorted and MN2 no longer floods the off
       ladder as it opens. The dummy's coupling moved below the off ladder
       (a capacitor on AC). Off ladder re-set to a 36 mV fixed part and a
       6.3 mV step (design notes, 5.2).
     - Rows dr4_off_code_step_min, dr4_off_code_step_max,
       dr4_off_code_monotonic and dr4_off_code_range (codescan, off sweep,
       tt, ss_cold, ff_hot), with the turn-off instant measured per code.
     - Met on the schematic. One off code moves the turn-off by 0.41 to
       0.56 ns at tt, 0.37 to 0.53 ns at ss_cold and 0.45 to 0.62 ns at
       ff_hot, monotonic over all eight codes, and the centring code is
       2.90, 5.41 and 1.83 (codescan, off sweep; 0.37 to 0.55 ns and 4.84 at
       ss_hot). Before the fix the comparator tripped as the off ladder
       opened, with V(INP) - V(AC) at 65 and 81 mV at codes 0 and 7 against
       67 and 120 mV of I times R (rect loop at tt).
   * - C3
     - The on ladder carried 2.3 uA at ss_cold and 6.6 uA at ff_hot instead
       of 10 uA, and the low-supply row measured after the on ladder was
       shorted.
     - Blocks the on trim at the slow corner and at 1.9 V
     - The dummy device was replaced by a capacitor that follows MN2 into
       inversion, the neutralising node K is clamped so a fast AC rise
       cannot starve G through the high phase, and the on ladder's fixed
       part was cut to half a unit (design notes, 5.3 and 5.4). The
       low-supply output is read with the on ladder in.
     - Row dr4_on_trip_step_low_supply (comparator bench, on trip at every
       code, VCTL 1.9 V, ss_cold) and dr4_on_code_range (codescan, on sweep,
       ss_cold and ff_hot).
     - Met on the schematic. At VCTL 1.9 V and ss_cold the on trip rises
       from -289 mV to +25 mV over the eight codes on a 0.19 V/ns ramp, by
       29 mV or more a code (comparator bench). The centring on code is
       4.70 at ss_cold and 3.03 at ff_hot (codescan, on sweep; 3.87 at tt,
       5.16 at ss_hot).
   * - C4
     - The off ladder's switches and resistor bodies were on AC, which
       swings from -0.7 V to 3.6 V.
     - Blocks the drawn half
     - Bodies moved to GND through a new GND port of offset_ladder_off. The
       switches conduct only with AC within 0.1 V of ground, and the mode
       switch was widened to 24 um to hold INP at AC during the on ramp.
     - Schematic part: switch resistance at VCTL 1.9 V, ss_cold, and the
       codescan rows above. LVS of the drawn half and the extracted rect
       run are still to come.
     - Done. At VCTL 1.9 V and ss_cold the code switches have 50, 99 and
       189 Ohm against segments of 0.75, 1.5 and 3.0 kOhm with AC at
       -0.1 V, and the mode switch 486 Ohm with AC at +0.6 V. The drawn half
       has the ladder's bodies in the substrate at GND and matches in LVS
       (half_core configuration), and every rect row runs on its
       extraction.
   * - C5
     - With PD high and the coil driving, MN2 could conduct from VCTL into
       AC on each passive pulse, and no row saw it.
     - The passive-path claim is not shown
     - A pdown case with the coil driving at 3.0 V peak (drive=1). Holding
       MN2 off was tried two ways and not kept (design notes, 5.5).
     - Row pd_current_coil_driving (pdown, drive=1, ff_hot), at most 1 uA.
     - Met: 0.12 uA at ff_hot on the schematic, with the terminals at
       3.1 V peak and AC dipping to -0.70 V (pdown, drive=1), and -0.07 uA
       with the extracted half in CI. MN2 is not held off and still
       carries about 0.3 uA per half on average.
   * - C6
     - The whole CI took 281 CPU minutes, about 2.4 hours on a 2-core
       machine, with calibration, extraction, the model and the flow still
       to come.
     - Blocks every landing on a small machine
     - Rect and wake start at the steady state with a held-peak level loop
       (design notes, 6.11), xtrtol kept at 7 with a 400 ps largest step
       against a 50 ps reference (6.7, 6.8, 6.13), the code scan starts at
       1.5 us, the forced-code runs stop at 4 us, and the extracted half's
       fingers are merged back into devices (7.7).
     - CPU minutes of the whole .ci/run, measured in a clean clone.
     - 119.9 CPU minutes and 17.9 minutes on 8 cores with the model, the
       logic's benches and the flow added, within 180. One calibrated rect
       run at tt takes 105.7 CPU seconds alone and 109.4 to 109.7 s two at
       a time, within 2 minutes, and 114.1 to 121.4 s with eight copies
       side by side on 8 cores.

5. Review of the changed plan
=============================

The repairs of the first circuit changed the ladders and the comparator's
neutraliser, written in the change to the plan (pirogue-rect: changes to
the plan, sections 1 and 2). One reader who had only the specification,
the plan and that change worked cases through it by hand. Table 4 lists
what it showed and what was done.

.. list-table:: Table 4. Faults of the review of the changed plan
   :header-rows: 1
   :widths: 5 30 12 25 14 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R3.1
     - Read as one square of res_high_po_1p41, the off ladder's fixed part
       is 0.59 kOhm, not 3.6 kOhm, and codes 0 and 7 give 9 and 53 mV
       instead of 39 and 83 mV.
     - The two readings differ by about 4.8 codes
     - None in the circuit: the fixed part is six units of L 1.41 um in
       series (3.5 kOhm). The change now says so.
     - Netlist of offset_ladder_off.
     - Closed by the corrected text.
   * - R3.2
     - With the plan's delay targets, codes 6 and 7 would trip as the off
       offset is inserted, codes 4 and 5 while G still settles, and the
       centring code would be 0 at tt and below 0 at ff_hot.
     - The code range and a spare code at each end
     - None: the loop's off trip comes later than the plan's delays give.
     - Rows dr4_off_code_range and dr4_off_code_step_min, _max and
       _monotonic (codescan, off sweep).
     - Not a fault in simulation: the centring code is 2.90 at tt, 5.41 at
       ss_cold and 1.83 at ff_hot, and each code moves the turn-off by 0.37
       to 0.62 ns, monotonic over all eight (codescan, schematic).
   * - R3.3
     - At 10 mV/ns the reverse-conduction budget is one step of dither
       (0.63 ns), a half-to-half offset of 0.85 ns (3 sigma of 2 mV each)
       and 0.3 ns of sampling error, 1.78 ns against 1.5 ns.
     - Can fail reverse_conduction on a seed
     - Open. A code of each half's own is the fix if the seeded runs miss.
     - reverse_conduction with three seeds at every corner, and row
       comparator_offset_sigma (30 seeds).
     - Partly met. On the extracted half with the re-set ladders the NMOS
       switches read at most 0.17 ns on any of the twelve seeds, but the
       comparator's trip spreads with a sigma of 12.7 mV, not 2 mV
       (comparator_offset, 30 seeds, pending), and the PMOS pair keeps
       reverse_conduction open.
   * - R3.4
     - In power-down with the coil driving, the 120 fF neutraliser drives
       node K with every AC edge while the bias and K's clamp are off.
     - An injection risk, no row fails
     - K is tied to VCTL in power-down by a 0.42 um PMOS, which the change
       did not state; it now does.
     - Row pd_current_coil_driving (pdown, coil driving at 3.0 V peak,
       ff_hot).
     - Met at 0.12 uA (schematic, before this review). The case at 3.6 V
       peak that the reader asks for was not run.


6. Review of the calibrated circuit and the drawn half
======================================================

The calibrated circuit with its drawn half core (extracted in place) was
read as at a design review: the leaf schematics, the layout script, the
benches, the design notes and the tables of a CI run in a clean clone,
with rect runs outside CI at further seeds and at crossings of the
ranges. Table 5 lists its faults with the run for each and its result.

.. list-table:: Table 5. Faults of the review of the calibrated circuit
   :header-rows: 1
   :widths: 5 30 12 25 14 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - E1
     - The trims did not cover the population: every CI run ended at off
       code 7 at ss_cold and ss_hot and at on code 0 at ff_hot. The
       ladders' current came from the beta multiplier, so the volts a
       code nearly doubled from ss_cold to ff_hot.
     - No margin for mismatch
     - The comparator's and ladders' current comes from a reference over
       units of the on ladder's own resistor (changes to the plan,
       section 3), and the ladders are re-set on the redrawn half
       (design notes 7.19).
     - Rows cal_codes_low, cal_codes_high and their seeded twins, and
       scan_on_centre and scan_off_centre; make rect-seeds.
     - Not met. The off searches end on code 7 at tt, ss_cold and ss_hot
       and an on code on 0 at 3.6 V peak and on seeds (rows cal_codes_high,
       cal_codes_low and their seeded twins, pending with three attempts);
       the scans centre at 5.16 and 1.37 (on) and 5.77 and
       1.38 (off) at ss_cold and ff_hot, so dr4_on_code_range and
       dr4_off_code_range stay met while scan_on_centre and
       scan_off_centre are pending (CI run of this change, extracted
       half). The resistor-referenced bias was built and not kept (design
       notes 4.13). make rect-seeds was not run on the landed circuit.
   * - E2
     - Both halves shared one code, which left one half of most dice
       early at turn-off by 0.7 to 1.3 ns of body-diode conduction.
     - Costs PCE on most dice
     - Each half searches its own on and off codes from its own samples,
       with twelve code inputs and shifters (design notes 8.8 to 8.11).
     - Logic bench case with unequal halves; rect runs print each half's
       codes.
     - Met. In the logic bench's unequal cases each half ends on its own
       reference code (99 checks, 0 failures, model at tt), and
       the rect runs print each half's codes (CI run of this change).
   * - E3
     - The search ended on the last code that still read late, and the
       falling sample came 1.8 to 2.6 ns after the channel closed.
     - Uses range at both ends
     - The search votes once more at the neighbouring code and keeps the
       code nearer the crossing (design notes 8.8). The falling sample is
       placed at the channel's closing (design notes 3.3).
     - make pce-codes: PCE against each half's codes at tt, ss_hot and
       ff_hot.
     - The neighbour vote and the lag-matched falling sample are in; the
       NMOS switches now open about 1 ns before the current reverses, with
       no reverse conduction on any nominal run (CI). make pce-codes was
       not run on the landed circuit, so the PCE against the codes is not
       shown.
   * - E4
     - The control supply took 1.04 of the 1.51 mW lost at tt, and the
       stretch row read 84.19%.
     - Caps PCE
     - The sign detectors and sample delays run only while CAL_BUSY is
       high (design notes 3.4); the bias is the resistor-referenced one.
       The comparator's and drivers' current was not cut (changes to the
       plan, section 3.5).
     - control_power, pce_stretch, pce at every corner; the block power
       figures of the rect bench.
     - Partly met. Control power at tt 0.88 mW (1.04 before), PCE at tt
       85.8%, so pce_stretch is met; PCE at least 83.7% at every
       corner (CI run of this change, extracted half). The 0.6 mW aimed at
       is not reached (pending control_power_target).
   * - E5
     - With reverse_conduction pending, an NMOS turning off late would
       pass CI.
     - A regression of the loss-relevant part passes
     - Row reverse_conduction_nmos at every corner with three seeds.
     - That row.
     - Met: at most 0.72 ns over every corner and seed, 0 on every
       nominal run (CI run of this change, extracted half).
   * - E6
     - Every rect run's operating point needed source stepping, and at ss
       with low passives, 85 C and 3.6 V peak the transient op started
       with VRECT at 15 V and the measurement rejected the run.
     - Any change can turn CI red
     - The rect, wake, pdown, powerup and codescan decks start from
       initial conditions with no operating point (design notes 6.20).
     - make rect-crossings with the failing corner added; make rect-seeds.
     - Met in CI: no rect, wake, pdown, powerup or codescan run solves an
       operating point, and every run of this change was accepted. Of
       make rect-crossings, ss_cold at 3.6 V, ff_hot at 2.8 V and ss with
       low passives at 2.8 V calibrated on the redrawn-ladder layout
       before it was dropped; the failing crossing was not run again on
       the landed circuit.
   * - E7
     - The AC port label sat on a 0.34 um channel track joined to the
       drain bus through a 0.14 um stub.
     - The drawn half fails as wired
     - AC and PGND are labelled on 6 um metal3 buses with 0.6 um straps
       (design notes 7.16).
     - The series resistance estimate of the AC and PGND paths; the
       layout picture.
     - About 0.6 Ohm for each path against the switch's 7 Ohm, from
       Magic's sheet and contact values (design notes 7.16). DRC and LVS
       pass.
   * - E8
     - The input pair is one-dimensional in three wells, and the off
       ladder's junctions on AC sat beside the comparator's bias.
     - Systematic offset; injection beside the bias
     - The off ladder now lies beside the switch inside its n-well ring
       at VCTL and its outer p+ ring (design notes 7.18). A cross-quad of
       the pair was drawn at the plan's 68/2 pair and passed DRC and LVS,
       but that pair does not switch, and at 34/1 the lower wells' stubs
       cannot pass the upper ones (design notes 7.17).
     - pd_current_coil_driving; LVS and DRC of the drawn half.
     - Not met: the off ladder moved beside the switch pushed the off
       scan past its range and was not kept (design notes 7.18), and the
       cross-quad is not drawn (pending input_pair_cross_quad).
       pd_current_coil_driving reads -0.14 uA at ff_hot (CI).

7. Review of the second change to the plan
==========================================

The resistor-referenced bias, the re-set ladders, the per-half codes,
the stopping rule and the sign path's enable were written as a change to
the plan (pirogue-rect: changes to the plan, sections 3 and 4). One
reader who had only the specification, the plan and that change worked
cases through it by hand. Table 6 lists what it showed and what was done.

.. list-table:: Table 6. Faults of the review of the second change
   :header-rows: 1
   :widths: 5 30 12 25 14 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R5.1
     - Below about half the final current the reference's PNPs are off
       and the amplifier's offset decides the direction; a start-up cut
       by a sense on the core could release too early.
     - Can stall the wake-up
     - R1 of branch B is 8% shorter, so with the PNPs off the loop only
       rises, and a follower presets the amplifier's output (design
       notes 4.9 and 4.12).
     - Bias bench from the ramp and from release over 30 seeds at
       ss_cold and ff_hot, with a loop-break sweep.
     - Partly met. One crossing at every corner nominally; 9 of 30 seeds
       at ss_cold and 7 at ff_hot show a second, repelling crossing at a
       few percent of the current, and every seed still starts (ramp at
       most 2.51 us, release at most 663 ns; bias bench, schematic).
   * - R5.2
     - A search on a one-bit sign ends on the last code that reads late,
       up to a step late.
     - Costs reverse-conduction margin
     - A neighbour vote after bit 0 keeps the code nearer the crossing
       (design notes 8.8).
     - Sequence bench with dithered signs 0.2 and 0.3 of a code from a
       code; make pce-codes.
     - Met in the sequence bench: every search ended on the code nearest
       its edge (make logic-sim, 109 checks). In the rect runs every search ends 68.9 to 68.9 gate
       cycles after the first gate edge (CI). make pce-codes was not run.
   * - R5.3
     - The sample delay copies only the detector's output stage, so at
       the closing edge, where the drain rises at about 10 mV/ns, the
       sample reads the detector before it has flipped.
     - Blocks reverse_conduction on a seed
     - The sample delay's falling edge is slowed to follow the
       detector's lag on a drain rising at 10 mV/ns (design notes 3.5). A
       latched detector was not built.
     - Sampling bench on a slow drain ramp; reverse_conduction_nmos with
       three seeds.
     - Met on the bench: fall skew -0.23 to 0.27 ns at the four
       corners (sampling bench, schematic, CI). In the rect runs the
       switches open early, with NMOS reverse conduction at most
       0.72 ns on any seed, and the off codes end on 7 at the slow
       corners (pending cal_codes_high).
   * - R5.4
     - At code 7 the new on ladder drops 1.15 V and leaves MN1 no room at
       VCTL of 1.9 V.
     - Clips the on offset at low supply
     - The on ladder's fixed part is 3.5 units (1.05 V at code 7), not
       4.5 (design notes 2.13).
     - dr4_on_trip_step_low_supply and dr4_comparator_low_supply at
       ss_cold; the wake bench from the low passive level.
     - Not a fault of the landed circuit, whose on ladder keeps 1.05 V at
       code 7: dr4_on_trip_step_low_supply reads 10 mV and
       dr4_comparator_low_supply 1.90 V at ss_cold (CI).
   * - R5.5
     - The reference's headroom at 1.9 V is not shown.
     - Current may fall at low supply
     - A native input pair with native cascodes; VBP is a diode sunk by
       an NMOS that the amplifier drives (design notes 4.7 and 4.8).
     - Bias bench with VCTL at 1.9 V against 2.6 V.
     - Not met at 1%: the current falls by 1.24 to 1.53% from 2.6 to
       1.9 V over the corners and crossings (bias bench, schematic).
   * - R5.6
     - At ss_hot the current falls to 8.8 uA and the on trim nearly runs
       out; the amplifier's offset enters V_BG about eleven times.
     - Little on-trim margin at ss_hot
     - None yet in the reference. The off ladder's fixed part was set on
       the redrawn half (design notes 7.19).
     - Code scan at ss_hot; 30 seeds of the reference.
     - Open. The on scan centres at 7.51 at ss_hot (row scan_on_centre),
       while the calibrated on codes there are 3 and 4. Over 30 seeds I
       times R spreads 3.4% at ss_cold and 2.8% at ff_hot (bias bench,
       schematic). The scan with both resistor corners was not run.
   * - R5.7
     - CAL_BUSY enables the sample delays without a clock, so an enable or
       a clear can cut a gate pulse short.
     - A runt clock or a false sample
     - None. A runt at the enable falls within the search's 32-cycle
       wait, which only counts edges, and the falling sample that a clear
       cuts short is read by nothing, since the votes are cleared at the
       next trial.
     - The logic's sequence bench (RECAL in power-down and in each bit).
     - Not run at transistor level with RECAL stepped across a gate
       pulse.

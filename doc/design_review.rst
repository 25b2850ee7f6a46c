=====================================
tiq_adc design review
=====================================

1. Method
=========

The architecture was reviewed before design work by reviewers who had only the requirements and the plan. They
worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's
sequences, and the CPU time of the longest run) and reported only faults that they could show with a failing case.
The plan was fixed for each of them, and no limit was eased. A second reading of the fixed plan added three cases,
which are listed in section 3. This page keeps the result, with the test or run that covers each case.

2. First review
===============

The table below lists the ten findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A sample held just past T_16 switches t_16 late in the hold phase, so the output flops catch b[4] new and
       b[3:0] old (a 16 LSB error). The slow Liberty also puts the encoder path beyond its budget.
     - Serious
     - 31 flops register t[31:1] at the end of the hold phase, and the encoder runs in the next cycle.
     - Ramp rows of adc_tran at every corner, and the decision_time row of unit_tran (9.0 ns at tt and 26.7 ns at
       ss_cold against 3 ns, pending).
   * - 2
     - With rst_n released as vdd reaches range, the first decision comes at clock 25 while the rail may still be
       30 mV low, so the search keeps the MSB wrongly and ends with cal_err low.
     - Serious
     - rst_n is held low at least 1 us after vdd is in range, and adc_tran releases it at that bound.
     - cal_midscale at every corner. The logic bench case with reset asserted again mid-search is in the RTL
       testbench now, and its signed-off row (logic_bench) is pending.
   * - 3
     - With 6.35 mV between ramp samples, T_1 and T_31 are known only to half a step, so an ideal converter shows
       0.19 to 0.5 LSB of ramp error.
     - Serious
     - The endpoints come from the static transfer at the run's found code, a 10 mV/us threshold ramp referred to
       vin through the track-and-hold's pedestal, and a slow ramp at 0.1 LSB a sample across T_16 gives the
       midscale transition.
     - The measurement tests, in which an ideal converter reads 0 LSB, a converter off by one code reads above
       0.9 LSB, and units 1 and 2 late on the main ramp alone read 1.35 LSB.
   * - 4
     - A pfet_01v8 input pair needs about 1.75 V at its common source at ss_cold, above the 1.71 V supply.
     - Serious
     - The OTA pair is pfet_01v8_lvt.
     - regulator_startup and regulator_ac at ss_cold.
   * - 5
     - A PMOS-input OTA cannot raise the pass gate far enough for a light load at ff_hot, so the rail runs up with
       the loop pinned.
     - Serious
     - The needed gate voltage lies inside the OTA's range with 100 mV to spare, with a bleed on vrail mirrored
       from ibias.
     - adc_tran at ff_hot (its ramp starts at 0.35 V), and the gate_margin row of regulator_ac at every corner
       (106.7 mV least, at ff_hot).
   * - 6
     - The conductance at vrail moves about 100 times as vh crosses the span, so a loop set at midscale can ring at
       low vh.
     - Serious
     - regulator_ac breaks the loop at vh = 0.39, 0.55 and 0.71 V at each trim end and judges the least margin. A
       least pass current holds gm_pass.
     - regulator_stability.
   * - 7
     - All first stages flip on a full-scale step, and against the capacitance that fits over the array this gives
       11 to 45 mV of ripple.
     - Serious
     - Each first stage draws at most 5 uA, 150 pF of MIM sits beside the array, and ripple is budgeted at 5 mV.
     - vrail_ripple_mv printed by adc_tran (7.9 mV at tt and 20 mV at ff_hot over the ramp, above the budget).
       The model's rail response and the SNDR row are pending.
   * - 8
     - At S_16 = 0.2 the trim reach of 52 mV is less than the 70 mV spread of T_16 between ss_cold and ff_hot.
     - Serious
     - S_16 is a sizing target of 0.35 to 0.5 at every corner, and sf and fs join the crossings.
     - s16 and t16_code32_v printed by array_dc at every corner (S_16 is 0.50, 0.45 and 0.57 at tt, ss_cold and
       ff_hot). The crossings are not run yet.
   * - 9
     - At ss_cold with vin = 0.71 V the transmission gate conducts through a barely-on NMOS, so a full-scale step
       leaves 1 LSB after 4 ns.
     - Serious
     - The track time constant is budgeted at 0.8 ns there, and the switch devices are chosen for it.
     - The track_tau row of th_tran at every corner (0.61 ns at ss_cold), and the ramp rows.
   * - 10
     - With sigma(T_k) = 2.5 mV and 0.3 LSB of systematic DNL, 25 of 30 samples pass with probability 0.07 to 0.73.
     - Serious
     - sigma(T_k) 2.0 mV and systematic DNL 0.2 LSB, so each first-stage device has W x L of at least 3.9 um2.
     - mismatch_yield.

3. Second review
================

The three cases below came from a reading of the fixed plan, with nothing simulated. Each was run on the
shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Status and fix
     - Covered by
   * - 11
     - A unit held to 5 uA cannot decide within 3 ns at ss_cold, because the lvt threshold is about 0.2 V higher
       there and the current falls about 30 times.
     - Serious
     - See section 4.
     - unit_tran at tt and ss_cold.
   * - 12
     - Near threshold the spacing of T_k scales with kT/q, so the LSB shrinks to about 7.8 mV at -40 C and grows to
       13.3 mV at 125 C, which trim cannot restore.
     - Serious
     - See section 4.
     - endpoint_lsb_mv printed by array_dc at every corner.
   * - 13
     - The pass device cannot pull vrail down, so a downward trim step relies on the load. A cold part whose correct
       code is 18 rejects bit 4 wrongly and ends at 15.
     - Serious
     - See section 4.
     - regulator_trim, settle_down_ns and settle_up_ns at every corner.

4. Outcome of the second review
===============================

All three cases held when run on the first cut. Figures come from the schematic, through ``signoff sim`` on the
named bench.

Case 11 is still open. Unit 16 of the first cut draws 4.8 uA at its transition and decides in 9.0 ns at 0.25 LSB
overdrive at tt and in 26.7 ns at ss_cold (4.1 ns and 12.5 ns at 1 LSB, unit_tran). Redrawn for 19 uA it still
takes 18.3 ns at ss_cold, because the first stage's output capacitance grows with its width and its gain of about
67 sets a time constant near 5 ns. A change of comparator topology is needed, such as a clocked latch after the
first stage. The row decision_time holds the unit to the 3 ns budget and stands in the pending list.

Case 12 is still open. At the trimmed rail the endpoint LSB is 6.9 mV at ss_cold and 14.3 mV at ff_hot (unit_dc,
T_1 and T_31 at 0.4465 and 0.6529 V, and 0.3343 and 0.7629 V), so the gain error is -9.4 and +12.9 LSB. The trim
restores T_16 alone. array_dc prints the endpoint LSB at every corner as a recorded row. The mismatch budget is
judged by mismatch_yield at ss_cold, and the SNDR split is to be reset per corner when the model is built.

Case 13 is fixed. A permanent bleed of about 160 uA from vrail, mirrored from ibias, pulls the rail down after a
downward step. At the least array load (vh = 0.35 V) trim 32 to 16 settles to 1 mV in 111.9, 111.0 and 94.3 ns at
tt, ss_cold and ff_hot, and 32 to 48 in 89.7, 91.0 and 102.9 ns (regulator_trim), within the 200 ns of 20 clocks.
The rows trim_settle_down and trim_settle_up keep the case. The search decides on a comparison registered 21.5
clocks after each trim change, which leaves 1.5 clocks of margin.

5. Review of the first cut
==========================

The first cut was read block by block, with its benches, measurements and documents, and its tt run was repeated
from a clean clone. The six cases below were found. Figures come from the schematic through ``signoff sim`` unless
a row says otherwise, and the cases still open stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The regulator's static error pins the search. At code 32 the rail is 26 mV low at tt, 68 mV low at
       ss_cold and 37 mV high at ff_hot, because the OTA's gain is about 15 and at ss_cold its output sits near
       its floor.
     - Serious
     - Open. Three attempts at a higher gain within the five-transistor OTA lost the phase margin, the trim
       settling time or the gate margin (design notes, section 2.3). The array was resized so that the search
       lands clear of both ends in spite of the error (R3). With the resized array, the wider pass device and
       the three-finger mirror the worst error is 52.8, 80.7 and 65.5 mV at tt, ss_cold and ff_hot
       (regulator_dc).
     - regulator_error, load_regulation and loop_gain rows of regulator_dc and regulator_ac at every corner,
       all pending.
   * - R2
     - The regulator's mismatch takes two thirds of the trim range: sigma(vrail) is 26 mV at code 32 over 30
       samples at tt.
     - Serious
     - Partly fixed. The string, ends included, is one repeated res_high_po unit. The OTA's pair is unchanged,
       because a larger pair loads the tap behind the tree switches and costs phase margin (R14). With the
       mirror at three fingers of 28/0.3 um, sigma is 16.3 mV, and 16.2 mV with the string's ends lumped. Over the
       30 samples at ss_cold the search then ends at codes 47 to 63, and at code 63 in 5 of them (array_dc).
     - regulator_sigma (30 samples at tt, pending), and found_code_mismatch and search_pinned over the 30 samples
       of mismatch_yield at ss_cold.
   * - R3
     - The array is centred on tt, not on the corners: with an ideal rail unit 16 needs 1.319 V at ff_hot, below
       code 0, and 1.564 V at ss_cold.
     - Serious
     - Fixed. Every first stage now has one NMOS length and, above unit 10, one PMOS length, so unit 16 needs
       1.471, 1.500 and 1.496 V (unit_dc), and the search ends at codes 43, 56 and 45 (array_dc). The cost is INL
       at ss_cold and ff_hot, and matching: the short first stages leave no sample of 30 free of missing codes at
       ss_cold (design notes, section 2.4).
     - found_code row of array_dc at every corner (2 to 61), and mismatch_yield at ss_cold (pending).
   * - R4
     - One bubble gives a 15 LSB sparkle: with t_14 = 1, t_15 = 0 and t_16 = 1 the fat tree reads 31.
     - Serious
     - Fixed. Each XOR takes the majority of three neighbouring register outputs, so the case reads 15.
     - logic_path row: logic_tran's cases with one bubble at three places and one input at mid-level.
   * - R5
     - The start-up and trim benches time the rail against its own final value, so a rail that settles or trims
       to the wrong level passes.
     - Serious
     - Fixed. regulator_startup judges its level against 0.55 V over the code's fraction and regulator_trim each
       16-code step against its ideal size.
     - startup_level (pending with the regulator's static error), trim_step_down and trim_step_up.
   * - R6
     - Smaller faults: a test that passes on NaN, power averaged over slow ramps, decks without
       ``set num_threads=1``, ideal sources on the IP's gates in four benches, no wire loads on t_k and q_k, and a
       ripple figure that holds load regulation.
     - Minor
     - Fixed. The test asserts a finite figure, power and ripple are taken over 32 samples of a near-Nyquist
       full-scale sine, the ramp's rail span is printed apart, every deck sets one thread, every stimulus has a
       source impedance and edges, and the top cell carries the wire estimates.
     - tests/test_adc_tran.py, power and vrail_ripple_mv of adc_tran, and the benches themselves.

6. Review at the corners
========================

The converter at the corners was read block by block, benches and measurements against the rows, and the cases
below were worked on the committed netlists: array_dc at ss_cold over 30 fixed-seed samples (extracted array),
the output codes of every sample through the netlists of the 01-generator and the encoder, seven-unit sizing grids
at three corners, and single runs of the start-up bench and the planted faults. The table gives each case with its
status. Cases marked as planned are taken up by the array's three-corner sizing, the regulator's open rows or the
run-time work, in that order, and stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R7
     - Missing codes were counted in unit order, not at the decoder's output. The 01-generator's majority of three
       makes output code k span from the median of T_(k-1), T_k and T_(k+1) to the next median, so a swapped pair
       read as a missing code and a DNL of 1.10 LSB while the converter outputs every code, one of them narrow.
     - Serious
     - Fixed. array_dc and array_alone evaluate the committed netlists of threg, onehot, encoder and outreg as a
       Boolean function on the thermometer states of the ramp, and judge missing codes and DNL on the output
       codes (design notes, section 2.5). A code narrower than the ramp's 0.2 mV sample spacing counts as
       missing, and a sample whose search ends at code 0 or 63 is not free. The unit-order count and the narrowest
       code are recorded beside them.
     - missing_codes, dnl and mismatch_yield (array_dc), array_missing_codes (tiq_array), the recorded rows
       units_out_of_order, narrowest_code and dnl_mismatch, and the known-answer cases of the measurement and
       decoder tests.
   * - R8
     - The sizing table lies off the linearity valley. Unit 16's corner rails (1.509 V at ss_cold, 1.473 V at
       ff_hot) lie where no unit can follow it, and the INL at the found code is 2.29 and 3.56 LSB.
     - Serious
     - Planned with the array's three-corner sizing law, with floors on area and current and lengths clear of the
       kit's bin edges.
     - inl (stretch), ramp and sndr at every corner, pending.
   * - R9
     - The low units are slow at ss_cold, and no bench timed them. adc_tran reads T_1 43 mV late at ss_cold, while
       unit_tran timed unit 16 alone after a 20 mV pre-step.
     - Serious
     - Partly fixed. unit_tran times units 1, 16 and 31 after full-scale pre-steps at 0.25, 0.5 and 1 LSB in both
       directions (design notes, section 2.2). The current floor that the sizing law takes from these times is
       planned with the array's sizing.
     - The recorded decision rows of unit_tran at every corner, and the ramp row at ss_cold (pending).
   * - R10
     - The model's comparator timing comes from unit 16 after small steps, while the near-Nyquist sine is a train
       of full-scale steps.
     - Serious
     - Planned with the regulator's open rows. The model takes its delay tables from units 1, 16 and 31, and its
       codes are compared with the transistors' on the near-Nyquist samples.
     - sndr at every corner (pending) and a recorded model-against-transistor figure, planned.
   * - R11
     - The start-up bench passed a rail that never starts. With the OTA's inputs swapped the rail stayed at 0 V and
       settle_ns read 0, and regulator_trim had the same clamp.
     - Serious
     - Fixed. Both benches time their settling against an operating point solved at the full supply, and a final
       rail outside 1.2 to 1.7 V reads the whole run as unsettled.
     - regulator_startup, trim_settle_down and trim_settle_up, and the planted fault ota_inputs_swapped, which
       reads a settling time of 1300 ns at tt, ss_cold and ff_hot against 1000 ns (regulator_startup on a
       patched copy).
   * - R12
     - The planted fault copied_sizing_line puts T_21 and T_22 17 nV apart at tt, so whether missing_codes failed
       depended on the sign of a remainder.
     - Serious
     - Fixed. The fault now fails dnl, which reads 1.0 LSB at tt and ss_cold and 1.46 LSB at ff_hot on the
       patched copy, with one missing code at each corner (array_dc, extracted).
     - The faults check of ``signoff run``.
   * - R13
     - The regulator's loop-gain budget is out of reach for this topology and load. The bound of architecture
       section 8 gives about 23 dB with the committed devices, against 5.8 to 18.4 dB recorded.
     - Serious
     - Planned with the regulator's open rows. regulator_error, load_regulation, loop_gain and startup_level stand
       out of reach with their attempts, and the rail's share of the converter's error is judged through array_dc
       against unit_dc and the ripple of adc_tran.
     - Those four rows, pending.
   * - R14
     - Two pending reasons were false. trim_step_up was given no cause, and regulator_sigma blamed the larger pair
       of attempt 2 for a cost that belonged to its lag network.
     - Serious
     - Fixed. Both reasons give the cause with figures. A pair of 120/2.5 um with a mirror of 400/0.2 um gave
       4.12 mV over 30 samples at tt but lost the phase margin and trim settling rows, and a mirror of three
       28/0.3 um fingers with the committed pair gave 16.3 mV with every met row kept, and is committed (design
       notes, section 2.3).
     - ``signoff/pending``, and regulator_sigma over 30 samples at tt.
   * - R15
     - Smaller faults. regulator_dc and regulator_ac judge vh at 0.35 and 0.75 V only, though the array current
       peaks inside the span. regulator_ac extrapolates a margin where the loop gain stays below 0 dB. The model's
       transitions at ss_cold differ from array_dc's by up to 3.5 mV at units 1 to 5, and array_dc's ramp with
       device bypass was never checked against a DC sweep. th_tran's kickback and pedestal are printed but
       recorded nowhere. The datasheet gave the start-up settling to the rail's own level.
     - Minor
     - The start-up settling is now stated against the operating point (datasheet, section 4.2). The rest is
       planned with the regulator's open rows.
     - regulator_startup. The other cases have no covering row yet.

7. Review of the revision
=========================

The revised plan and its next steps were read once more from the recorded figures. The cases below were found,
and the plan was fixed for each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V1
     - A start-up check against 0.55 V over the fraction fails the healthy regulator, whose static error after
       start-up (32.7, 71.9 and 10.0 mV) is out of reach, so a 4 mV window on it would turn a met locked row red.
     - Serious
     - Fixed. settle_ns is timed to 4 mV of an operating point solved at the full supply, with a level window of
       1.2 to 1.7 V that does not depend on the netlist. The level against 0.55 V over the fraction stays a
       printed figure on its own row.
     - regulator_startup at every corner (met), and startup_level (pending).
   * - V2
     - The speed levers move the fitted transitions. One finger against four moved T_3 by 16 mV in the first
       drawn array, and a booster trip moved by 0.3 V moves T_k by about 4.5 mV.
     - Serious
     - Planned with the array's sizing. The fingers, drains and booster are settled first, and each unit is then
       fitted as drawn.
     - array_dc and unit_dc at every corner on the extracted array.
   * - V3
     - Halving adc_tran still leaves about 150 CPU-min for adc_tran and logic_tran alone.
     - Serious
     - Planned with the run-time work. The bound is a two-core machine finishing inside CI's 120 min from the
       printed per-run CPU times, and adc_tran keeps its logic at transistor level at every corner and clock.
     - ci_wall_time (pending).
   * - V4
     - A pinned search has no calibrated code. mismatch_yield counted a sample whose search ended at 0 or 63, and
       the regulator's corner error and its sigma of 21.7 mV already pinned 3 of 30 samples.
     - Serious
     - Fixed in the measurement: such a sample counts as not free. The regulator's sigma is taken up in design
       notes, section 2.3, and the array's corner rails leave room for three sigma of it in the sizing.
     - mismatch_yield and search_pinned over the 30 samples at ss_cold.
   * - V5
     - A straight transfer at ff_hot with an endpoint LSB of 17 mV puts T_1 at 0.295 V, below adc_tran's low slow
       ramp, which started at 0.30 V.
     - Serious
     - Fixed. The endpoints now come from a static threshold ramp from 0.20 to 0.95 V.
     - The ramp rows of adc_tran, and the measurement test of a 17 mV transfer.
   * - V6
     - Slow-ramp endpoints lagged like the main ramp, so the row read 0.50 LSB at tt against 1.15 LSB on the static
       line.
     - Serious
     - Fixed. Static endpoints, units 1 to 5 widened (design notes, section 2.10).
     - function_tt, ramp.

=====================================
tiq_adc datasheet
=====================================

1. Description
==============

tiq_adc is a 5-bit, 100 MS/s flash ADC on SKY130 for overcurrent detection on a motor-drive chip. It digitises the
shunt amplifier's output over 0.39 to 0.71 V with a 10 mV LSB. Each of its 31 comparators is a threshold inverter
(TIQ) whose switching point is set by the width and length ratio of its first stage and scales with that stage's
supply. The first stages therefore run from their own regulated rail, vrail, which a 6-bit binary search trims at
power-up until the midscale unit switches at the 0.55 V reference. The rail spans 1.35 to 1.61 V over the trim
codes.

The converter is built from the blocks below. Each is a SPICE subcircuit in ``spice/``, and tiq_cal is synthesised
from ``rtl/tiq_cal.sv`` into sky130_fd_sc_hd cells.

::

   vin  --+--[switch]-- vh --> tiq_array: 31 x (lvt NMOS / PMOS inverter on vrail -> booster on vdd)
   vref --+--[switch]   th, C_hold           | t[31:1]
          (cal)                              +--> threg --> onehot (MAJ3, XOR) --> encoder --> outreg --> d[4:0]
   vref, ibias --> regulator --> vrail       |      q16 = mid --> tiq_cal (binary search) --+
                   5T OTA, PMOS pass,        |                                             |
                   150 pF MIM, 64-tap string <------------- trim[5:0] ---------------------+--> cal_done, cal_err

============  =============================================================================================
Block         Function
============  =============================================================================================
th            Track-and-hold, 0.5 pF MIM, lvt NMOS switches on vin and vref, a half-size dummy switch
tiq_array     31 threshold inverters with a three-inverter booster each, two end dummies, drawn in one row.
              Each first-stage NMOS is two fingers on one drain column, each booster's first NMOS is a
              least-size lvt device, and units 1 to 5 take NMOS of 18 to 39 um at 0.4 um, which speed the
              low units on a ramp and after a full-scale step (section 3.4)
regulator     Five-transistor OTA, PMOS pass device, 150 pF MIM decoupling, 64-tap resistor string
threg         31 flip-flops on the booster outputs
onehot        Majority-of-three bubble filter and XOR row
encoder       OR tree from the one-hot row to five bits
outreg        Output register of d[4:0]
tiq_cal       Binary search of the trim code on the midscale unit, 24 settling clocks a bit
============  =============================================================================================

2. Ports
========

The top cell ``tiq_adc`` (``spice/tiq_adc.spice``) has the ports listed below.

==========  =========  =================  ===================================================================
Port        Direction  Level              Function
==========  =========  =================  ===================================================================
vdd, vss    supply     1.71 to 1.89 V     Single supply, vrail is made inside
vin         input      0.39 to 0.71 V     Converter input
vref        input      0.55 V             Calibration target and regulator reference
ibias       input      10 uA              Regulator bias, drawn out of the pin
clk         input      100 MHz, 50 %      High tracks, the falling edge samples
rst_n       input      logic, active low  Held low at least 1 us after vdd is in range, release starts calibration
d[4:0]      output     logic              Code, valid after the second rising edge that follows the sample
cal_done    output     logic              Search finished
cal_err     output     logic              Search ended at code 0 or 63
trim[5:0]   output     logic              Trim code in use
==========  =========  =================  ===================================================================

3. Operation
============

3.1 Power-up and reset
----------------------

rst_n must be held low while vdd rises and for at least 1 us after it is in range. The regulator starts at trim
code 32 during that time, and its rail settles to within 4 mV of its operating point at the full supply in 152 to
288 ns (regulator_startup, section 4). That operating point lies 25 to 70 mV from 0.55 V over the code's fraction,
the regulator's static error (startup_level). While rst_n is low, tiq_cal holds trim at 32, cal high and cal_done
and cal_err low.

3.2 Calibration
---------------

The release of rst_n starts the search. With cal high, the track-and-hold samples vref instead of vin, and tiq_cal
sets one trim bit at a time from bit 5 down. Each trial code is held for 24 clocks while the rail settles, after
which the synchronised output of unit 16 keeps or clears the bit. The search ends three clocks after the last bit,
when cal falls and cal_done rises, 148 clocks after the release in the whole-converter run (adc_tran). cal_err is
asserted when the search ends at code 0 or 63, where the rail could not reach the reference. A new low pulse on
rst_n restarts the search from code 32.

3.3 Conversion
--------------

With cal low, vh tracks vin while clk is high, and the falling edge of clk holds it. The units decide during the
hold phase, threg captures them on the next rising edge, and outreg presents the code on the rising edge after
that. A sample therefore appears on d[4:0] after the second rising edge that follows it. The bubble filter takes
the majority of each unit and its neighbours before the XOR row, so one unit out of order costs at most one code.

3.4 Large-signal limit
----------------------

The comparators are continuous-time and see vh while it tracks, so a step has about one period, less the track
settling, to reach the thermometer register. The low units cannot decide in that time after a full-scale step: their
first-stage NMOS sees the input itself, 0.39 to 0.45 V, and works in weak inversion at every corner but ff_hot, so
unit 1, the slowest, charges its output node on about 2 uA at tt and far less at ss_cold. The table gives each
unit's decision after a full-scale step to a level 0.25, 0.5 or 1 LSB past its transition, the slower of the two
directions, and the number of 10 ns periods at 100 MS/s that it spans (the time over 10 ns, rounded up). An input in
the middle of a code lies 0.5 LSB from its nearer transition, so a full-scale step reaches every code after the
periods of unit 1's 0.5 LSB row: 4 at tt, 15 at ss_cold and 2 at ff_hot. Codes within 0.25 LSB of a transition take
up to 5, 21 and 2 periods. At ss_cold the top units also take two periods at 0.5 LSB. The figures come from
unit_tran on the extracted array on an ideal rail with vh driven directly, in the ``signoff run`` of ``.ci/run`` on
a clean clone.

===============================  ==============  ==============  ==============
Case, ideal rail (ns / periods)  tt              ss_cold         ff_hot
===============================  ==============  ==============  ==============
Unit 1, 0.25 LSB past T_1        49.5 / 5        204 / 21        16.0 / 2
Unit 1, 0.5 LSB past T_1         36.5 / 4        145 / 15        12.2 / 2
Unit 1, 1 LSB past T_1           25.7 / 3        99.1 / 10       8.89 / 1
Slowest of units 2 to 12, 1 LSB  20.0 / 2        73.3 / 8        7.20 / 1
Unit 16, 0.5 LSB past T_16       2.40 / 1        8.59 / 1        1.30 / 1
Unit 31, 0.5 LSB past T_31       2.13 / 1        12.8 / 2        1.00 / 1
===============================  ==============  ==============  ==============

On a near-Nyquist sine the samples that land in the lower third after a sample near the top therefore read high: in
adc_tran the worst reads 5 codes above the static endpoint line at tt and 9 at ss_cold (section 4.2). On a rising
ramp at 100 MS/s the same units read late as well. In a scratch deck on an ideal rail at tt unit 1 first reads high
0.83 to 0.91 LSB past T_1, wherever the ramp's samples fall (design notes, section 2.10). The bound behind these
figures and the attempts that shortened them are in the design notes, sections 2.6 to 2.8 and 2.10.

In the converter the rail comes from the regulator and follows the array's current (vrail_ripple_mv, section 4.2).
A scratch run of the track-and-hold, array, regulator and threg as wired in tiq_adc, at ff_hot and trim code 33
(not committed), gave unit 16 a sample 0.25 LSB past T_16 after one 1 LSB on the other side, three times in each
direction, with an LSB of 10 mV and of the corner's 16.3 mV and vin settling either early in the track phase or
1 ns before the sampling edge. threg captured every sample right. The latest decision came 0.36 ns after the
sampling edge with the regulator and 0.10 ns with an ideal rail at the regulator's level. tt and ss_cold were not
run this way.

4. Characteristics
==================

4.1 Conditions
--------------

The figures are taken at the three sign-off corners listed below. The comparator array is simulated as drawn and
extracted in every bench that holds it, and every other block from its schematic.

=========  =======  =======  ======  ====================
Corner     Process  vdd (V)  T (C)   Resistors, capacitors
=========  =======  =======  ======  ====================
tt         tt       1.80     27      typical
ss_cold    ss       1.71     -40     high
ff_hot     ff       1.89     125     low
=========  =======  =======  ======  ====================

4.2 Specification rows
----------------------

Every row of the specification and of the project's own configuration is listed below with its limit and its
figure at each corner. The run column names the command that made the figure. "sim" is ``signoff sim
signoff/tiq_adc.toml BENCH --corner tt,ss_cold,ff_hot --samples 0`` on the present circuits, "plots" is the same
command as run by ``make plots`` (section 7), "30 samples" is the row's fixed-seed mismatch run within ``signoff
run``, and "CI" is the ``signoff run`` of ``.ci/run`` on a clean clone of the present circuits. The sources are the
extracted array with schematic blocks (extracted), the real-number model with its parameters from the same
netlists (model), or the calibration logic in Icarus or the stock OpenROAD flow. Rows marked as stretch gate
nothing, and rows marked as recorded have no limit. ``signoff run`` in ``make test`` runs every row again.

.. list-table::
   :header-rows: 1
   :widths: 30 10 9 9 9 10 10 13

   * - Row (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
     - Status
   * - function_tt, ramp error at tt (adc_tran)
     - 1 LSB
     - 0.48
     -
     -
     - extracted
     - CI
     - met
   * - ramp, ramp error of 64 samples at 100 MS/s (adc_tran). Each sample's distance from its code's interval
       on the line through the static T_1 and T_31 at the found code, referred to vin through the pedestal
     - 1 LSB
     - 0.48
     - 3.57
     - 3.52
     - extracted
     - CI
     - missed at ss_cold, ff_hot
   * - ramp_125, ramp error at 125 MS/s, stretch (adc_tran)
     - 1 LSB
     - 0.85
     - 3.86
     - 3.49
     - extracted
     - CI
     - missed at ss_cold, ff_hot
   * - cal_midscale, midscale error after calibration (adc_tran)
     - 0.5 LSB
     - 0.05
     - 0.05
     - 0.05
     - extracted
     - CI
     - met
   * - cal_clocks, clocks from reset release to cal_done (adc_tran)
     - 160
     - 148
     - 148
     - 148
     - extracted
     - CI
     - met
   * - power, total power at 100 MS/s (adc_tran)
     - 6 mW at tt
     - 1.72
     - 1.35
     - 2.80
     - extracted
     - CI
     - met
   * - sine_judged, near-Nyquist samples inside [T_1, T_31] of 32 (adc_tran)
     - recorded
     - 24
     - 14
     - 32
     - extracted
     - CI
     -
   * - sine_codes_off, judged samples off the endpoint line (adc_tran)
     - recorded
     - 18
     - 14
     - 32
     - extracted
     - CI
     -
   * - sine_largest_error, largest code error, codes (adc_tran)
     - recorded
     - +5
     - +9
     - +4
     - extracted
     - CI
     -
   * - sine_worst_bottom_v, worst bottom sample after a top one, V (adc_tran)
     - recorded
     - 0.4054
     - 0.4425
     - 0.4215
     - extracted
     - CI
     -
   * - sine_worst_bottom_code, its code, against the line's (adc_tran)
     - recorded
     - 6 vs 1
     - 10 vs 1
     - 7 vs 4
     - extracted
     - CI
     -
   * - sine_sndr, SNDR estimate from the 32 codes, dB (adc_tran)
     - recorded
     - 19.58
     - 13.35
     - 20.82
     - extracted
     - CI
     -
   * - sine_sndr_ideal, the ideal quantiser's estimate on the same samples, dB (adc_tran)
     - recorded
     - 29.67
     - 15.62
     - 27.00
     - extracted
     - CI
     -
   * - dnl, DNL at the decoder's output at the found code (array_dc)
     - 0.9 LSB
     - 0.08
     - 0.55
     - 0.55
     - extracted
     - CI
     - met
   * - missing_codes at the decoder's output at the found code (array_dc)
     - 0
     - 0
     - 0
     - 0
     - extracted
     - CI
     - met
   * - mismatch_yield, samples free of missing codes (array_dc)
     - 25 of 30
     -
     - 4 of 30
     -
     - extracted
     - 30 samples
     - missed
   * - dnl_mismatch, DNL at the output over 30 samples (array_dc)
     - recorded
     -
     - 0.89 to 3.06
     -
     - extracted
     - 30 samples
     -
   * - units_out_of_order, transitions out of unit order (array_dc)
     - recorded
     - 0
     - 0
     - 0
     - extracted
     - CI
     -
   * - units_out_of_order_mismatch, over 30 samples (array_dc)
     - recorded
     -
     - 2 to 10
     -
     - extracted
     - 30 samples
     -
   * - narrowest_code, narrowest output code, LSB (array_dc)
     - recorded
     - 0.92
     - 0.54
     - 0.60
     - extracted
     - CI
     -
   * - narrowest_code_mismatch, over 30 samples, LSB (array_dc)
     - recorded
     -
     - 0.00 to 0.11
     -
     - extracted
     - 30 samples
     -
   * - sweep_resolution, threshold ramp's sample spacing, mV (array_dc)
     - recorded
     - 0.2
     - 0.2
     - 0.2
     - extracted
     - CI
     -
   * - inl, INL at the found code, stretch (array_dc)
     - 0.5 LSB
     - 0.15
     - 2.34
     - 3.69
     - extracted
     - CI
     - missed at ss_cold, ff_hot
   * - inl_ideal_rail, INL on an ideal rail that puts unit 16 at 0.55 V (unit_dc)
     - recorded
     - 0.10
     - 2.41
     - 3.70
     - extracted
     - CI
     - beside inl
   * - dnl_ideal_rail, DNL in unit order on that rail (unit_dc)
     - recorded
     - 0.08
     - 0.54
     - 0.48
     - extracted
     - CI
     -
   * - ideal_rail, that rail, V (unit_dc)
     - recorded
     - 1.4710
     - 1.4992
     - 1.5047
     - extracted
     - CI
     -
   * - array_current, largest array current on that rail, uA (unit_dc)
     - recorded
     - 308
     - 44
     - 1139
     - extracted
     - CI
     - vh from 0.2 to 0.9 V
   * - output_jump, largest jump of the output code over the ramp, codes (array_dc)
     - recorded
     - 1
     - 1
     - 1
     - extracted
     - CI
     -
   * - falling_steps, steps down of the output code over the ramp (array_dc)
     - recorded
     - 0
     - 0
     - 0
     - extracted
     - CI
     -
   * - output_jump_mismatch, the same over 30 samples, codes (array_dc)
     - recorded
     - 
     - 1 to 4
     - 
     - extracted
     - CI
     - 3 in 7 samples
   * - falling_steps_mismatch, the same over 30 samples (array_dc)
     - recorded
     - 
     - 0 to 1
     - 
     - extracted
     - CI
     - every sample
   * - offset_before, midscale offset at code 32 (array_dc)
     - recorded
     - -0.71
     - -3.99
     - -0.18
     - extracted
     - CI
     -
   * - offset_after, midscale offset at the found code (array_dc)
     - recorded
     - -0.03
     - -0.05
     - -0.02
     - extracted
     - CI
     -
   * - gain_error_before, at code 32 (array_dc)
     - recorded
     - -1.37
     - -11.37
     - 18.67
     - extracted
     - CI
     -
   * - gain_error_after, at the found code (array_dc)
     - recorded
     - -0.59
     - -9.95
     - 19.04
     - extracted
     - CI
     -
   * - found_code, trim code found on transistors (array_dc)
     - 2 to 61
     - 38
     - 56
     - 34
     - extracted
     - CI
     - met
   * - found_code_mismatch, over 30 samples (array_dc)
     - recorded
     -
     - 46 to 63
     -
     - extracted
     - 30 samples
     -
   * - search_pinned, share of samples ending at 0 or 63 (array_dc)
     - recorded
     -
     - 5 of 30
     -
     - extracted
     - 30 samples
     -
   * - endpoint_lsb, endpoint LSB at the found code, mV (array_dc)
     - recorded
     - 9.80
     - 6.68
     - 16.35
     - extracted
     - CI
     -
   * - sndr, near-Nyquist SNDR, dB (model)
     - 27 dB
     - 29.98
     - 22.67
     - 17.89
     - model
     - CI
     - missed at ss_cold, ff_hot
   * - model_transitions, model against transistors (model)
     - 0.25 LSB at tt
     - 0.027
     - 0.100
     - 0.076
     - model
     - CI
     - met
   * - decision_time, unit 16 at 0.25 LSB overdrive, on an ideal rail, ns (unit_tran)
     - 3 ns
     - 2.25
     - 9.20
     - 1.12
     - extracted
     - CI
     - missed at ss_cold
   * - decision_unit1_025, unit 1 after a full-scale step, 0.25 LSB, on an ideal rail, ns (unit_tran)
     - recorded
     - 49.5
     - 204
     - 16.0
     - extracted
     - CI
     -
   * - decision_unit1_05, unit 1 after a full-scale step, 0.5 LSB, on an ideal rail, ns (unit_tran)
     - recorded
     - 36.5
     - 145
     - 12.2
     - extracted
     - CI
     -
   * - decision_unit1_1, unit 1 after a full-scale step, 1 LSB, on an ideal rail, ns (unit_tran)
     - recorded
     - 25.7
     - 99.1
     - 8.89
     - extracted
     - CI
     -
   * - decision_unit16_025, unit 16 after a full-scale step, 0.25 LSB, on an ideal rail, ns (unit_tran)
     - recorded
     - 3.06
     - 11.3
     - 1.59
     - extracted
     - CI
     -
   * - decision_unit16_05, unit 16 after a full-scale step, 0.5 LSB, on an ideal rail, ns (unit_tran)
     - recorded
     - 2.40
     - 8.59
     - 1.30
     - extracted
     - CI
     -
   * - decision_unit16_1, unit 16 after a full-scale step, 1 LSB, on an ideal rail, ns (unit_tran)
     - recorded
     - 1.80
     - 6.16
     - 1.03
     - extracted
     - CI
     -
   * - decision_unit31_025, unit 31 after a full-scale step, 0.25 LSB, on an ideal rail, ns (unit_tran)
     - recorded
     - 2.61
     - 16.5
     - 1.20
     - extracted
     - CI
     -
   * - decision_unit31_05, unit 31 after a full-scale step, 0.5 LSB, on an ideal rail, ns (unit_tran)
     - recorded
     - 2.13
     - 12.8
     - 1.00
     - extracted
     - CI
     -
   * - decision_unit31_1, unit 31 after a full-scale step, 1 LSB, on an ideal rail, ns (unit_tran)
     - recorded
     - 1.70
     - 9.56
     - 0.83
     - extracted
     - CI
     -
   * - decision_low_slowest, slowest of units 2, 4, ..., 12 after a full-scale step, 1 LSB, on an ideal rail, ns (unit_tran)
     - recorded
     - 20.0
     - 73.3
     - 7.20
     - extracted
     - CI
     -
   * - decision_low_slowest_unit, which unit that is, on an ideal rail (unit_tran)
     - recorded
     - 2
     - 2
     - 2
     - extracted
     - CI
     -
   * - track_tau, at vin = 0.71 V, ns (th_tran)
     - 0.8 ns
     - 0.37
     - 0.42
     - 0.37
     - extracted
     - CI
     - met
   * - kick_after_step, held vh's move over a hold phase after a full-scale step, mV (th_tran)
     - recorded
     - 13.11
     - 14.61
     - 2.07
     - extracted
     - CI
     -
   * - regulator_stability, least phase margin, degrees (regulator_ac)
     - 45
     - 47.9
     - 51.0
     - 46.9
     - extracted
     - CI
     - met
   * - loop_gain, least DC loop gain, dB (regulator_ac)
     - 52 dB
     - 9.4
     - 17.8
     - 4.9
     - extracted
     - CI
     - missed
   * - gate_margin, mV (regulator_ac)
     - 100 mV
     - 221
     - 126
     - 135
     - extracted
     - CI
     - met
   * - regulator_startup, settling to 4 mV of the operating point, ns (regulator_startup)
     - 1000 ns
     - 201
     - 288
     - 151
     - extracted
     - CI
     - met
   * - startup_level, rail error after start-up, mV (regulator_startup)
     - 4 mV
     - 24.6
     - 70.3
     - 25.0
     - extracted
     - CI
     - missed
   * - regulator_error, worst of codes 0, 32, 63, mV (regulator_dc)
     - 4 mV
     - 50.0
     - 80.6
     - 63.9
     - extracted
     - CI
     - missed
   * - load_regulation, worst code, mV (regulator_dc)
     - 1 mV
     - 30.8
     - 0.87
     - 96.8
     - extracted
     - CI
     - missed at tt, ff_hot
   * - regulator_sigma, vrail at code 32, mV (regulator_dc)
     - 3 mV at tt
     - 16.2
     -
     -
     - extracted
     - 30 samples
     - missed
   * - trim_settle_down, code 32 to 16, ns (regulator_trim)
     - 200 ns
     - 120
     - 164
     - 101
     - extracted
     - CI
     - met
   * - trim_settle_up, code 32 to 48, ns (regulator_trim)
     - 200 ns
     - 131
     - 165
     - 139
     - extracted
     - CI
     - met
   * - trim_step_down, step error at vh = 0.35 V, the array's least load, mV (regulator_trim)
     - 4 mV
     - 1.1
     - 3.5
     - 1.7
     - extracted
     - CI
     - met
   * - trim_step_up, step error at vh = 0.35 V, the array's least load, mV (regulator_trim)
     - 4 mV
     - 1.51
     - 4.17
     - 1.12
     - extracted
     - CI
     - missed at ss_cold
   * - logic_path, failed checks of the output path and search (logic_tran)
     - 0
     - 0
     - 0
     - 0
     - kit cells, transistor level
     - signoff run
     - met
   * - logic_bench, failed checks (logic_sim)
     - 0
     - 0
     -
     -
     - Icarus, RTL
     - sim
     - met
   * - logic_reset, unknown outputs after reset (logic_sim)
     - 0
     - 0
     -
     -
     - Icarus, RTL
     - sim
     - met
   * - logic_route, DRC violations after routing (logic_flow)
     - 0
     - 0
     -
     -
     - stock flow
     - sim
     - met
   * - logic_slack_slow, worst slack at the slow Liberty corner, ns (logic_flow)
     - 0 ns
     - 0.839
     -
     -
     - stock flow
     - sim
     - met
   * - logic_slack_fast, worst slack at the fast Liberty corner, ns (logic_flow)
     - 0 ns
     - 0.233
     -
     -
     - stock flow
     - sim
     - met

Every figure comes from the ``signoff run`` of ``.ci/run`` on a clean clone of the present circuits, whose
adc_tran runs took 19 to 29 min each. logic_sim and logic_flow run once, not at a process corner, so their
figures stand in the tt column. The logic_path figures are those of the last ``signoff run`` in CI, which met the
row at every corner.

The trim step rows hold vh at 0.35 V, below the span, where the array draws least. During calibration the
track-and-hold samples vref, so the array sees 0.55 V and draws more. The rail then sits lower than at 0.35 V by
9.9 mV at code 32 and 12.6 mV at code 48 at tt (38.9 and 46.6 mV at ff_hot), and the step from code 32 to 48
misses the 4 mV at tt and ff_hot as well: 4.24, 4.86 and 6.54 mV at tt, ss_cold and ff_hot, and 3.28, 3.97 and
3.44 mV from 32 to 16 (regulator_trim with vh at 0.55 V, a scratch copy of the bench on the CI run's netlists, not
committed). The decision rows come from the extracted array on an ideal rail with vh driven directly; section 3.4
gives a scratch run of unit 16 with the regulator.

4.3 Model
---------

The real-number model (``model/tiq_adc_model.sv``) is built by the model bench at each corner from block runs at
that corner, and the table below lists its figures and the main parameters it took. The sine spans -1 dBFS of the
corner's endpoint range, 511 cycles in 1024 samples at 100 MS/s, and the span sine runs over 0.39 to 0.71 V. The
noise figures are estimates from ``.noise`` and say so in the bench's output. The runs are those of the
``signoff run`` of ``.ci/run`` on a clean clone, on the extracted array with the other blocks from their
schematics. The lumped string ends (design notes, section 2.3) moved the rail's time constant after a load step
at ss_cold from 7.85 to 5.95 ns, and the SNDR there from 20.55 to 20.52 dB.

=============================================  ========  ========  ========
Figure                                         tt        ss_cold   ff_hot
=============================================  ========  ========  ========
SNDR, -1 dBFS of the endpoint range (dB)       29.98     22.67     17.89
SNDR, 0.39 to 0.71 V (dB)                      30.17     16.69     19.48
Sine peak to peak (mV)                         278.6     192.0     464.5
Largest transition error (LSB)                 0.027     0.100     0.076
Trim code found by the model                   37        56        33
Trim code found on transistors                 38        56        34
Calibration clocks in the model                149       149       149
vrail at the reference, transistors (V)        1.4697    1.4979    1.5033
S_16, threshold against rail                   0.288     0.388     0.219
Track time constant at 0.39 V (ns)             0.212     0.203     0.311
Track time constant at 0.71 V (ns)             0.367     0.424     0.371
Rail time constant after a load step (ns)      6.15      4.75      5.15
Decision, unit 16, 2.5 mV, ideal rail (ns)     2.26      9.36      1.12
Held noise, estimate (uV rms)                  51.8      45.6      61.1
Unit input noise, estimate (uV rms)            63.6      39.9      102.3
=============================================  ========  ========  ========

The model's trim code matches the transistors' at ss_cold and differs by one at tt and ff_hot. At the
transistors' found codes there, T_16 lies 0.27 and 0.23 mV below the reference (array_dc), while one trim code
moves it by about 1 mV, so the last bit of the search turns on a fraction of a millivolt. The model counts 149 clocks from the
release to cal_done, where the whole-converter run reads 148 from the edges of rst_n and cal_done. Neither figure
is a row.

The SNDR at ss_cold and ff_hot is set mostly by the array's INL at the found code. With the regulator's earlier
28 um mirror, quantising the same sine with the model's static transitions alone gave 22.0 and 18.2 dB, and at
ss_cold the model's dynamic terms, among them a decision time of about 11 ns at 2.5 mV, cost the remaining 1.4 dB.
The low units' changes (design notes, sections 2.8 and 2.10) then moved the model's SNDR from 20.52 to 22.67 dB
at ss_cold, where unit 16 now decides in 9.4 ns at 2.5 mV, and from 17.87 to 17.89 dB at ff_hot, where the INL is
3.69 LSB. That split was not measured again. The model takes its delay from unit 16 alone, so it does not see
the low units' large-signal limit (section 3.4).
The transition error at ss_cold, which no row judges, comes from units 1 to 5 (design notes, section 3.1).

4.4 Calibration logic
---------------------

logic_sim runs the calibration search of ``rtl/tiq_cal.sv`` in Icarus against sets of transition voltages with
known answers, including codes near 0, 32 and 63, a reference exactly at T_16 and a reset asserted again in the
middle of a search. logic_flow runs the kit's stock OpenROAD flow on the same RTL for sky130hd at 100 MHz, with
the slow and fast Liberty corners and a 5 % derate. Its figures are given in section 4.2. The whole flow took
75 s of wall time in ``signoff sim signoff/tiq_adc.toml logic_flow`` on the 8-core design machine.

5. Crossings and mismatch
=========================

The crossing corners (sf, fs, ff at 1.71 V and the RC extremes) are reported in "tiq_adc crossing corners". They
are run outside CI by ``make crossings``. The search pins at a trim end at sf_cold, sf_hot and fs_hot, the array
loses a code at fs_cold, and the regulator's static error, dropout at trim code 63 and 125 C and a least phase
margin of 42.6 degrees at ss_cold_rc_low are open there. Those runs were made before the regulator string's ends
were lumped (design notes, section 2.3) and before the low units' changes (design notes, sections 2.8 and 2.10),
and have not been made again since.

The mismatch rows use 30 fixed-seed samples, and missing codes are counted on the codes that the decoder outputs.
At ss_cold 4 samples of the array are free of missing codes (0 to 6 missing codes a sample), against none when
the transitions are counted in unit order, and the search ends at codes 46 to 63, at 63 in 5 samples, which count
as not free. At tt the rail's sigma at code 32 is 16.2 mV. The short first stages of the array above unit 5 and the
OTA's input pair set these figures (design notes, sections 2.3 to 2.5).

6. Power
========

The table below gives the supply power of the whole converter at 100 MS/s over the ramp and sine of adc_tran, and
the regulator's own supply current at trim code 32 (regulator_dc), of which 350 uA is the bleed of the resistor
string.

=========================================  =======  =======  =======
Figure                                     tt       ss_cold  ff_hot
=========================================  =======  =======  =======
Total power at 100 MS/s (mW)               1.72     1.35     2.80
Regulator supply current, code 32 (uA)     522      530      573
=========================================  =======  =======  =======

7. Plots
========

The committed plots of the transfer, the calibration and the spectrum were made with the regulator's earlier
28 um mirror and before the low units' changes, and were not made again. The layout plot shows the committed array. The plots below are made by ``make plots``, which runs array_dc at the three corners, adc_tran at tt and the model
bench at the three corners with ``signoff sim --samples 0`` into ``build/plots/``, and then ``tools/plots.py``.
Each plot names the run that made it in its caption. For the plots committed here, the 125 MS/s run of
adc_tran, which no plot reads, was stopped before it ended, and the model runs and ``tools/plots.py`` were then
started by hand with the target's own command lines.

.. figure:: plot_transfer.png

   Transfer and DNL/INL of the extracted array at its found trim code at tt, ss_cold and ff_hot (array_dc).

.. figure:: plot_calibration.png

   Trim code and vrail against time during calibration at tt (adc_tran, extracted array).

.. figure:: plot_spectrum.png

   Output spectrum of the real-number model at tt, ss_cold and ff_hot for the near-Nyquist sine of the sndr row.

.. figure:: tiq_array_layout.png

   The drawn comparator array, from ``make layout-png``.

8. Open items
=============

The rows and items below are not met, and ``signoff/pending`` lists each with its figures and reason. CI prints
that list, and ``signoff run`` ends with SIGNOFF OPEN while it holds a row that fails.

==========================  ===============================================================================
Item                        Figures and cause
==========================  ===============================================================================
ramp                        3.57 LSB at ss_cold and 3.52 LSB at ff_hot against the static line. The low
                            units decide too slowly on the ramp at ss_cold (section 3.4), and the INL at
                            the found code is 3.69 LSB at ff_hot. A table fitted at three corners
                            straightens it only with unit 16's rails beyond the regulator's reach, or with
                            slower units (design notes, section 2.9).
sndr                        22.7 dB at ss_cold and 17.9 dB at ff_hot on the model, for the ramp row's
                            cause.
mismatch_yield              4 of 30 samples free of missing codes at the decoder's output at ss_cold. The
                            short first stages above unit 5 match poorly.
decision_time               9.20 ns at ss_cold for unit 16 at 0.25 LSB overdrive on an ideal rail. After a
                            full-scale step unit 1 takes 204 ns there (unit_tran).
low_unit_speed              Unit 1 at 1 LSB after a full-scale step on an ideal rail, 25.7 ns at tt and
                            99.1 ns at ss_cold, against an aim of 18.6 and 106 ns, met at ss_cold.
kick_after_step             13.11 mV at tt and 14.61 mV at ss_cold against 8.85 and 11.93 mV before the low
                            units' changes, from the wider NMOS of units 1 to 5.
regulator_error             50 to 81 mV. The OTA's gain of 11 to 16 leaves this static error.
load_regulation             30.8 mV at tt and 96.8 mV at ff_hot, for the same cause.
regulator_sigma             16.2 mV at tt, set by the OTA's pair, which the tap tree cannot drive when
                            larger.
loop_gain                   4.9 to 17.8 dB least DC loop gain, against 52 dB.
startup_level               25 to 70 mV, the regulator's static error.
trim_step_up                4.17 mV at ss_cold at vh = 0.35 V, the array's least load, where the rail sits
                            4.7 % low and the step shrinks with it. At vh = 0.55 V, the calibration input,
                            the step misses at tt and ff_hot as well (4.24 and 6.54 mV, scratch run).
switch_tenth_width          The planted slow sampling switch lowers the model's SNDR at tt, but the sndr
                            row already fails at ss_cold and ff_hot, so the fault cannot be caught until
                            that row is met.
crossing corners            Trim reach at sf_cold, sf_hot and fs_hot, a missing code at fs_cold, the
                            regulator's error and dropout at 1.71 V and 125 C, and 42.6 degrees of phase
                            margin at ss_cold_rc_low, from runs before the low units' changes.
CI run time                 2660 s for ``.ci/run`` on a clean clone against an aim of 30 minutes, set by
                            the whole-converter runs of adc_tran at 19 to 29 min each, and 282 CPU-min in
                            all against about 200 for a two-core machine.
==========================  ===============================================================================

The attempts on the array, the low units and the regulator are recorded in the design notes, sections 2.3, 2.4,
2.8 and 2.10.

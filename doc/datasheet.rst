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
              Each first-stage NMOS is two fingers on one drain column, and each booster's first NMOS is a
              least-size lvt device, which speed the low units after a full-scale step (section 3.4)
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
settling, to reach the thermometer register. The low units cannot decide in that time after a full-scale step:
their first-stage NMOS sees the input itself, 0.39 to 0.45 V, and works in weak inversion at every corner but
ff_hot, so unit 1, the slowest, charges its output node on a fraction of a microampere. The table gives each
unit's decision after a full-scale step to a level 0.25, 0.5 or 1 LSB past its transition, the slower of the two
directions, and the number of 10 ns periods at 100 MS/s that it spans (the time
over 10 ns, rounded up). An input in the middle of a code lies 0.5 LSB from its nearer transition, so a
full-scale step reaches every code after the periods of unit 1's 0.5 LSB row: 7 at tt, 34 at ss_cold and 2 at
ff_hot. Codes within 0.25 LSB of a transition take up to 10, 50 and 3 periods. At ss_cold the top units also take
two periods at 0.5 LSB. The figures come from unit_tran on the extracted array, in the ``signoff run`` of
``.ci/run`` on a clean clone.

===============================  ==============  ==============  ==============
Case (ns / periods)              tt              ss_cold         ff_hot
===============================  ==============  ==============  ==============
Unit 1, 0.25 LSB past T_1        94.6 / 10       495 / 50        26.1 / 3
Unit 1, 0.5 LSB past T_1         66.7 / 7        337 / 34        19.1 / 2
Unit 1, 1 LSB past T_1           45.0 / 5        219 / 22        13.4 / 2
Slowest of units 2 to 12, 1 LSB  34.7 / 4        169 / 17        10.4 / 2
Unit 16, 0.5 LSB past T_16       2.29 / 1        8.40 / 1        1.20 / 1
Unit 31, 0.5 LSB past T_31       2.00 / 1        12.3 / 2        0.92 / 1
===============================  ==============  ==============  ==============

On a near-Nyquist sine the samples that land in the lower third after a sample near the top therefore read high:
in adc_tran the worst reads 4 codes above the run's endpoint line at tt and 10 at ss_cold (section 4.2). The bound
behind these figures, and the three attempts that shortened them by about 1.2 times, are in the design notes,
sections 2.6 to 2.8.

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
     - 0.50
     -
     -
     - extracted
     - CI
     - met
   * - ramp, ramp error of 64 samples at 100 MS/s (adc_tran)
     - 1 LSB
     - 0.50
     - 2.24
     - 3.62
     - extracted
     - CI
     - missed at ss_cold, ff_hot
   * - ramp_125, ramp error at 125 MS/s, stretch (adc_tran)
     - 1 LSB
     - 0.32
     - 1.93
     - 3.62
     - extracted
     - CI
     - missed at ss_cold, ff_hot
   * - cal_midscale, midscale error after calibration (adc_tran)
     - 0.5 LSB
     - 0.15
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
     - 1.71
     - 1.35
     - 2.77
     - extracted
     - CI
     - met
   * - sine_judged, near-Nyquist samples inside [T_1, T_31] of 32 (adc_tran)
     - recorded
     - 22
     - 12
     - 32
     - extracted
     - CI
     -
   * - sine_codes_off, judged samples off the endpoint line (adc_tran)
     - recorded
     - 17
     - 12
     - 32
     - extracted
     - CI
     -
   * - sine_largest_error, largest code error, codes (adc_tran)
     - recorded
     - +4
     - +10
     - +5
     - extracted
     - CI
     -
   * - sine_worst_bottom_v, worst bottom sample after a top one, V (adc_tran)
     - recorded
     - 0.4425
     - 0.4677
     - 0.3902
     - extracted
     - CI
     -
   * - sine_worst_bottom_code, its code, against the line's (adc_tran)
     - recorded
     - 8 vs 4
     - 11 vs 1
     - 4 vs 2
     - extracted
     - CI
     -
   * - sine_sndr, SNDR estimate from the 32 codes, dB (adc_tran)
     - recorded
     - 19.59
     - 13.51
     - 21.47
     - extracted
     - CI
     -
   * - sine_sndr_ideal, the ideal quantiser's estimate on the same samples, dB (adc_tran)
     - recorded
     - 28.03
     - 14.07
     - 27.30
     - extracted
     - CI
     -
   * - dnl, DNL at the decoder's output at the found code (array_dc)
     - 0.9 LSB
     - 0.08
     - 0.54
     - 0.56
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
     - 1.00 to 3.23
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
     - 2 to 9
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
     - 0 to 0.12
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
     - 0.10
     - 2.21
     - 3.74
     - extracted
     - CI
     - missed at ss_cold, ff_hot
   * - inl_ideal_rail, INL on an ideal rail that puts unit 16 at 0.55 V (unit_dc)
     - recorded
     - 0.08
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
     - 1.4993
     - 1.5047
     - extracted
     - CI
     -
   * - array_current, largest array current on that rail, uA (unit_dc)
     - recorded
     - 307
     - 44
     - 1133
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
     - 1 to 3
     - 
     - extracted
     - CI
     - 3 in 7 samples
   * - falling_steps_mismatch, the same over 30 samples (array_dc)
     - recorded
     - 
     - 0
     - 
     - extracted
     - CI
     - every sample
   * - offset_before, midscale offset at code 32 (array_dc)
     - recorded
     - -0.70
     - -3.99
     - -0.16
     - extracted
     - CI
     -
   * - offset_after, midscale offset at the found code (array_dc)
     - recorded
     - -0.01
     - -0.05
     - -0.01
     - extracted
     - CI
     -
   * - gain_error_before, at code 32 (array_dc)
     - recorded
     - -1.34
     - -11.51
     - 18.56
     - extracted
     - CI
     -
   * - gain_error_after, at the found code (array_dc)
     - recorded
     - -0.68
     - -10.13
     - 18.91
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
     - 47 to 63
     -
     - extracted
     - 30 samples
     -
   * - search_pinned, share of samples ending at 0 or 63 (array_dc)
     - recorded
     -
     - 3 of 30
     -
     - extracted
     - 30 samples
     -
   * - endpoint_lsb, endpoint LSB at the found code, mV (array_dc)
     - recorded
     - 9.77
     - 6.62
     - 16.30
     - extracted
     - CI
     -
   * - sndr, near-Nyquist SNDR, dB (model)
     - 27 dB
     - 30.16
     - 22.39
     - 17.46
     - model
     - CI
     - missed at ss_cold, ff_hot
   * - model_transitions, model against transistors (model)
     - 0.25 LSB at tt
     - 0.066
     - 0.270
     - 0.071
     - model
     - CI
     - met
   * - decision_time, unit 16 at 0.25 LSB overdrive, ns (unit_tran)
     - 3 ns
     - 2.21
     - 9.08
     - 1.09
     - extracted
     - CI
     - missed at ss_cold
   * - decision_unit1_025, unit 1 after a full-scale step, 0.25 LSB, ns (unit_tran)
     - recorded
     - 94.6
     - 495
     - 26.1
     - extracted
     - CI
     -
   * - decision_unit1_05, unit 1 after a full-scale step, 0.5 LSB, ns (unit_tran)
     - recorded
     - 66.7
     - 337
     - 19.1
     - extracted
     - CI
     -
   * - decision_unit1_1, unit 1 after a full-scale step, 1 LSB, ns (unit_tran)
     - recorded
     - 45.0
     - 219
     - 13.4
     - extracted
     - CI
     -
   * - decision_unit16_025, unit 16 after a full-scale step, 0.25 LSB, ns (unit_tran)
     - recorded
     - 2.94
     - 11.2
     - 1.49
     - extracted
     - CI
     -
   * - decision_unit16_05, unit 16 after a full-scale step, 0.5 LSB, ns (unit_tran)
     - recorded
     - 2.29
     - 8.40
     - 1.20
     - extracted
     - CI
     -
   * - decision_unit16_1, unit 16 after a full-scale step, 1 LSB, ns (unit_tran)
     - recorded
     - 1.69
     - 5.97
     - 0.94
     - extracted
     - CI
     -
   * - decision_unit31_025, unit 31 after a full-scale step, 0.25 LSB, ns (unit_tran)
     - recorded
     - 2.48
     - 15.8
     - 1.12
     - extracted
     - CI
     -
   * - decision_unit31_05, unit 31 after a full-scale step, 0.5 LSB, ns (unit_tran)
     - recorded
     - 2.00
     - 12.3
     - 0.92
     - extracted
     - CI
     -
   * - decision_unit31_1, unit 31 after a full-scale step, 1 LSB, ns (unit_tran)
     - recorded
     - 1.60
     - 9.14
     - 0.75
     - extracted
     - CI
     -
   * - decision_low_slowest, slowest of units 2, 4, ..., 12 after a full-scale step, 1 LSB, ns (unit_tran)
     - recorded
     - 34.7
     - 169
     - 10.4
     - extracted
     - CI
     -
   * - decision_low_slowest_unit, which unit that is (unit_tran)
     - recorded
     - 2
     - 2
     - 2
     - extracted
     - CI
     -
   * - track_tau, at vin = 0.71 V, ns (th_tran)
     - 0.8 ns
     - 0.30
     - 0.34
     - 0.30
     - extracted
     - CI
     - met
   * - kick_after_step, held vh's move over a hold phase after a full-scale step, mV (th_tran)
     - recorded
     - 8.27
     - 12.37
     - 2.10
     - extracted
     - CI
     -
   * - regulator_stability, least phase margin, degrees (regulator_ac)
     - 45
     - 47.8
     - 51.0
     - 46.7
     - extracted
     - CI
     - met
   * - loop_gain, least DC loop gain, dB (regulator_ac)
     - 52 dB
     - 9.4
     - 17.8
     - 5.0
     - extracted
     - CI
     - missed
   * - gate_margin, mV (regulator_ac)
     - 100 mV
     - 221
     - 126
     - 130
     - extracted
     - CI
     - met
   * - regulator_startup, settling to 4 mV of the operating point, ns (regulator_startup)
     - 1000 ns
     - 201
     - 288
     - 153
     - extracted
     - CI
     - met
   * - startup_level, rail error after start-up, mV (regulator_startup)
     - 4 mV
     - 24.5
     - 70.3
     - 25.8
     - extracted
     - CI
     - missed
   * - regulator_error, worst of codes 0, 32, 63, mV (regulator_dc)
     - 4 mV
     - 49.9
     - 80.6
     - 65.6
     - extracted
     - CI
     - missed
   * - load_regulation, worst code, mV (regulator_dc)
     - 1 mV
     - 30.9
     - 0.88
     - 98.4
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
     - 121
     - 164
     - 103
     - extracted
     - CI
     - met
   * - trim_settle_up, code 32 to 48, ns (regulator_trim)
     - 200 ns
     - 131
     - 164
     - 140
     - extracted
     - CI
     - met
   * - trim_step_down, step error, mV (regulator_trim)
     - 4 mV
     - 1.1
     - 3.5
     - 1.9
     - extracted
     - CI
     - met
   * - trim_step_up, step error, mV (regulator_trim)
     - 4 mV
     - 1.50
     - 4.17
     - 1.29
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
adc_tran runs took 26 to 34 min each. logic_sim and logic_flow run once, not at a process corner, so their
figures stand in the tt column. The logic_path figures are those of the last ``signoff run`` in CI, which met the
row at every corner.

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
SNDR, -1 dBFS of the endpoint range (dB)       30.16     22.39     17.46
SNDR, 0.39 to 0.71 V (dB)                      30.21     16.68     18.97
Sine peak to peak (mV)                         278.3     191.8     463.2
Largest transition error (LSB)                 0.066     0.270     0.071
Trim code found by the model                   37        56        33
Trim code found on transistors                 38        56        34
Calibration clocks in the model                149       149       149
vrail at the reference, transistors (V)        1.4699    1.4980    1.5041
S_16, threshold against rail                   0.292     0.388     0.216
Track time constant at 0.39 V (ns)             0.174     0.166     0.219
Track time constant at 0.71 V (ns)             0.302     0.346     0.305
Rail time constant after a load step (ns)      6.15      4.75      5.25
Decision of unit 16 at 2.5 mV (ns)             2.22      9.24      1.09
Held noise, estimate (uV rms)                  55.5      48.9      65.8
Unit input noise, estimate (uV rms)            63.7      39.8      102.4
=============================================  ========  ========  ========

The model's trim code matches the transistors' at ss_cold and differs by one at tt and ff_hot. At the
transistors' found codes there, T_16 lies 0.29 and 0.18 mV below the reference (array_dc), while one trim code
moves it by about 1 mV, so the last bit of the search turns on a fraction of a millivolt. The model counts 149 clocks from the
release to cal_done, where the whole-converter run reads 148 from the edges of rst_n and cal_done. Neither figure
is a row.

The SNDR at ss_cold and ff_hot is set mostly by the array's INL at the found code. With the regulator's earlier
28 um mirror, quantising the same sine with the model's static transitions alone gave 22.0 and 18.2 dB, and at
ss_cold the model's dynamic terms, among them a decision time of about 11 ns at 2.5 mV, cost the remaining 1.4 dB.
The low units' change (design notes, section 2.8) then moved the model's SNDR from 20.52 to 22.39 dB at ss_cold,
where unit 16 now decides in 9.2 ns at 2.5 mV, and from 17.87 to 17.46 dB at ff_hot, where the INL grew from 3.59
to 3.74 LSB; that split was not measured again. The model takes its delay from unit 16 alone, so it does not see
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
were lumped (design notes, section 2.3) and before the low units' change (design notes, section 2.8), and have not
been made again since.

The mismatch rows use 30 fixed-seed samples, and missing codes are counted on the codes that the decoder outputs.
At ss_cold 4 samples of the array are free of missing codes (0 to 4 missing codes a sample), against none when
the transitions are counted in unit order, and the search ends at codes 47 to 63, at 63 in 3 samples, which count
as not free. At tt the rail's sigma at code 32 is 16.2 mV. Each unit's NMOS is now two instances, each with its
own mismatch draw, so the samples are new ones: with the single-finger NMOS and the lumped string ends 6 of 30
were free. The short first stages of the array and the OTA's input
pair set these figures (design notes, sections 2.3 to 2.5).

6. Power
========

The table below gives the supply power of the whole converter at 100 MS/s over the ramp and sine of adc_tran, and
the regulator's own supply current at trim code 32 (regulator_dc), of which 350 uA is the bleed of the resistor
string.

=========================================  =======  =======  =======
Figure                                     tt       ss_cold  ff_hot
=========================================  =======  =======  =======
Total power at 100 MS/s (mW)               1.71     1.35     2.77
Regulator supply current, code 32 (uA)     521      530      554
=========================================  =======  =======  =======

7. Plots
========

The committed plots of the transfer, the calibration and the spectrum were made with the regulator's earlier
28 um mirror and before the low units' change, and were not made again. The layout plot shows the committed array. The plots below are made by ``make plots``, which runs array_dc at the three corners, adc_tran at tt and the model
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
ramp                        2.24 LSB at ss_cold and 3.62 LSB at ff_hot. The low units decide too slowly
                            after the step to the main ramp's start at ss_cold (section 3.4), and the INL
                            at the found code is 3.74 LSB at ff_hot. A table fitted at three corners
                            straightens it only with unit 16's rails beyond the regulator's reach, or with
                            slower units (design notes, section 2.9).
sndr                        22.4 dB at ss_cold and 17.5 dB at ff_hot on the model, for the ramp row's
                            cause.
mismatch_yield              4 of 30 samples free of missing codes at the decoder's output at ss_cold. The
                            short first stages match poorly.
decision_time               9.08 ns at ss_cold for unit 16 at 0.25 LSB overdrive. After a full-scale step
                            unit 1 takes 495 ns there (unit_tran).
low_unit_speed              Unit 1 at 1 LSB after a full-scale step, 45.0 ns at tt and 219 ns at ss_cold,
                            against an aim of 18.6 and 106 ns. Three attempts gave at most 1.24 times.
kick_after_step             12.37 mV at ss_cold against 11.93 mV before the low units' change.
regulator_error             50 to 81 mV. The OTA's gain of 11 to 16 leaves this static error.
load_regulation             30.9 mV at tt and 98.4 mV at ff_hot, for the same cause.
regulator_sigma             16.2 mV at tt, set by the OTA's pair, which the tap tree cannot drive when
                            larger.
loop_gain                   5.0 to 17.8 dB least DC loop gain, against 52 dB.
startup_level               24 to 70 mV, the regulator's static error.
trim_step_up                4.17 mV at ss_cold, where the rail sits 4.7 % low and the step shrinks with it.
switch_tenth_width          The planted slow sampling switch lowers the model's SNDR at tt, but the sndr
                            row already fails at ss_cold and ff_hot, so the fault cannot be caught until
                            that row is met.
crossing corners            Trim reach at sf_cold, sf_hot and fs_hot, a missing code at fs_cold, the
                            regulator's error and dropout at 1.71 V and 125 C, and 42.6 degrees of phase
                            margin at ss_cold_rc_low, from runs before the low units' change.
CI run time                 2542 s for ``.ci/run`` on a clean clone against an aim of 30 minutes, set by
                            the whole-converter runs of adc_tran at 27 to 35 min each, and 268 CPU-min in
                            all against about 200 for a two-core machine.
==========================  ===============================================================================

The attempts on the array, the low units and the regulator are recorded in the design notes, sections 2.3, 2.4
and 2.8.

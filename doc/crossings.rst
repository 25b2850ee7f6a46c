=====================================
tiq_adc crossing corners
=====================================

1. Corners
==========

Each block's shortest bench was run once at the eight crossing corners of the table below, with
``make crossings``. The make target runs ``signoff sim crossings/tiq_adc_crossings.toml BENCH --corner X
--samples 0 -j 1`` for every bench and corner, two at a time, and writes each run's output to
``build/crossings/``. The configuration has no layout key, so every figure here comes from the schematic, with the
comparator array as drawn in its netlist. The crossings are not part of CI. The runs below were made with the
regulator string's ends as separate units, before they were lumped (design notes, section 2.3), and on the
sizing table before the low units' changes (design notes, sections 2.8 and 2.10), and have not been made again
since.

==================  =======  =======  ======  =====================
Corner              Process  vdd (V)  T (C)   Resistors, capacitors
==================  =======  =======  ======  =====================
sf_cold             sf       1.71     -40     typical
sf_hot              sf       1.71     125     typical
fs_cold             fs       1.71     -40     typical
fs_hot              fs       1.71     125     typical
ff_hot_low          ff       1.71     125     typical
ss_cold_rc_low      ss       1.71     -40     low
ff_hot_rc_high      ff       1.89     125     high
ss_hot              ss       1.71     125     typical
==================  =======  =======  ======  =====================

2. Figures
==========

The figures of each run are given in the table below. It was printed by ``tools/crossings_table.py`` from the
outputs of ``make crossings CROSSINGS_JOBS=2`` (run of 2026-12-24), with the logic_tran rows taken again with the
deck's Gear integration (section 3). Where a bench prints a figure for two trim codes, the worse one is given. The
last line counts the benches that met every row of the crossings configuration, missed one, or failed to run.

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 9 9 9 9 9

   * - Figure (bench)
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_hot
   * - Track time constant at 0.71 V (ns, th_tran, limit 0.8)
     - 0.24
     - 0.39
     - 0.34
     - 0.52
     - 0.38
     - 0.30
     - 0.31
     - 0.51
   * - Rail that puts T_16 on 0.55 V, ideal rail (V, unit_dc)
     - 1.617
     - 1.636
     - 1.341
     - 1.274
     - 1.486
     - 1.500
     - 1.496
     - 1.444
   * - Found trim code (array_dc, 2 to 61)
     - 63
     - 63
     - 17
     - 0
     - 48
     - 56
     - 35
     - 34
   * - DNL at the found code (LSB, array_dc, limit 0.9)
     - 1.26
     - 0.61
     - 1.42
     - 0.28
     - 0.43
     - 0.49
     - 0.44
     - 0.52
   * - Missing codes (array_dc, limit 0)
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - INL at the found code (LSB, array_dc)
     - 1.77
     - 3.32
     - 7.67
     - 1.15
     - 3.44
     - 2.37
     - 3.55
     - 1.79
   * - Endpoint LSB (mV, array_dc)
     - 7.4
     - 14.7
     - 6.8
     - 13.0
     - 15.9
     - 6.6
     - 16.2
     - 12.8
   * - Rail error, worst of codes 0, 32, 63 (mV, regulator_dc, limit 4)
     - 74.9
     - 104.1
     - 85.4
     - 116.4
     - 134.5
     - 82.4
     - 48.9
     - 96.8
   * - Load regulation, worst code (mV, regulator_dc, limit 1)
     - 1.18
     - 68.28
     - 13.49
     - 90.66
     - 111.68
     - 0.85
     - 96.86
     - 58.71
   * - Phase margin, least (deg, regulator_ac, limit 45)
     - 49.1
     - no loop
     - 49.3
     - no loop
     - no loop
     - 42.6
     - 57.1
     - no loop
   * - Gate margin (mV, regulator_ac, limit 100)
     - 94
     - -23
     - 166
     - 37
     - -31
     - 108
     - 122
     - 22
   * - DC loop gain, least (dB, regulator_ac, limit 52)
     - 16.0
     - -4.9
     - 11.0
     - -2.2
     - -6.3
     - 18.3
     - 5.9
     - -1.6
   * - Start-up time (ns, regulator_startup, limit 1000)
     - 232
     - 206
     - 203
     - 180
     - 192
     - 172
     - 229
     - 193
   * - Start-up level error (mV, regulator_startup, limit 4)
     - 65.9
     - 43.2
     - 64.0
     - 25.9
     - 38.0
     - 72.2
     - 10.2
     - 36.4
   * - Failed checks (logic_tran, limit 0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Search result, target 41 (logic_tran)
     - 41
     - 41
     - 41
     - 41
     - 41
     - 41
     - 41
     - 41
   * - Encoder delay after the clock edge (ns, logic_tran)
     - 1.52
     - 1.18
     - 1.22
     - 1.16
     - 0.99
     - 1.78
     - 0.84
     - 1.46
   * - Outcome of the runs (met / missed / failed)
     - 4 / 3 / 0
     - 4 / 3 / 0
     - 5 / 2 / 0
     - 4 / 3 / 0
     - 5 / 2 / 0
     - 5 / 2 / 0
     - 6 / 1 / 0
     - 5 / 2 / 0

3. Misses
=========

The runs show the five kinds of miss below. The first four stand in ``signoff/pending`` under keys without a
colon, and the fifth was mended in the bench.

1. **Trim reach at sf and fs.** With an ideal rail, unit 16 needs 1.617 and 1.636 V at sf_cold and sf_hot, above
   trim code 63 (1.61 V), and 1.274 V at fs_hot, below code 0 (1.35 V) (unit_dc). The search on the regulator then
   ends at code 63 or 0 with cal_err (array_dc). The first-stage devices are short so that the sign-off corners
   track, but the skewed corners move the NMOS and the PMOS apart, and the spread of 362 mV between sf_hot and
   fs_hot is larger than the 260 mV of trim. At fs_cold the search lands on code 17, but the array has one missing
   code, DNL 1.42 LSB and INL 7.67 LSB. This is the INL of the sign-off corners (design notes, section 2.4) at a
   larger skew of the two devices.

2. **Regulator error.** The rail lies 49 to 135 mV from its target and the load regulation reaches 112 mV at
   every crossing corner (regulator_dc), and the start-up level is 10 to 72 mV off (regulator_startup). This is
   the five-transistor OTA's static error that also misses at the sign-off corners (design notes, section 2.3).

3. **Dropout at 1.71 V and 125 C.** At sf_hot, fs_hot, ff_hot_low and ss_hot, trim code 63 puts the pass device
   in dropout. The gate margin falls to between -31 and 37 mV, the rail at code 63 with vh at
   0.75 V stops at 1.506 V (sf_hot) and 1.476 V (ff_hot_low) against 1.61 V, and the loop has no gain left, so the
   phase margin has no crossover (regulator_ac). At ff_hot_low the 80 um hvt pass device carries the array's
   1.15 mA with 0.23 V across it, and it needs more width or a lower threshold for the upper codes at the low
   supply.

4. **Phase margin at ss_cold with low resistors and capacitors.** The least phase margin is 42.6 degrees at trim
   code 0, against 45 (regulator_ac). Its cause has not been analysed.

5. **Logic at sf_cold.** logic_tran first read codes 17 and 19 as 19 and 23. The trapezoidal rule rang on the
   encoder outputs by about 0.1 V at the deck's 1 ns step, and an output flop captured the ringing while its
   clock was high. The same netlist with Gear integration reads every code right, so logic_tran now uses it. The
   whole-converter bench adc_tran keeps the trapezoidal rule for run time, and was not run at the crossings.

Start-up time, track time constant and the logic hold at every crossing corner, and DNL and missing codes at
every crossing corner but sf_cold and fs_cold.

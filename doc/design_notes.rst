=====================================
tiq_adc design notes
=====================================

Each design failure met on the way is kept here, with its cause and its fix. Figures name the run that made them
and come from the schematic unless a note says otherwise.

1. First cut
============

1.1 Comparator array
--------------------

A size parameter named ``ln`` clashed with the ngspice function of that name and gave a formula error. The unit's
parameters are now ``w_n``, ``l_n``, ``w_p`` and ``l_p``.

End dummies with their gates on vrail forced a gmin-stepping retry at every DC point under the compatibility mode
that the sign-off runs use, so one ss_cold sweep took 4.6 min. With the dummy gates on vss it takes 7 s.

NMOS lengths under 0.3 um let the reverse short-channel effect move with corner, and T_9 rose above T_10 at
ss_cold. The NMOS is now never shorter than 0.5 um, and widens to 8 um2 where the table needs more strength.

PMOS lengths that crossed the kit's 0.25 um model bin gave a 12.4 mV step between units 21 and 22 at ss_cold,
against about 6.6 mV for their neighbours. The PMOS is now never shorter than 0.26 um.

A sizing law with 4 uA in every first stage gave S_16 = 0.51, above the 0.5 bound, because S rises as the NMOS runs
further below inversion. At 4.8 uA S_16 is 0.500 at tt (unit_dc).

The unit decides too slowly, and this is not fixed. Unit 16 takes 9.0 ns at 0.25 LSB overdrive and 4.1 ns at 1 LSB
at tt, and 26.7 ns and 12.5 ns at ss_cold (unit_tran). The first-stage output is about 12 fF with a gain of about
67, a time constant near 5 ns, and wider devices add capacitance in step with current, so 19 uA still gives 18 ns
at ss_cold. A change of topology is needed (a clocked latch as the first booster stage, or a reset of the first
stage output in the track phase).

1.2 Track-and-hold
------------------

Fixed 10 % and 90 % levels failed to measure the track time constant at ff_hot, because the array's kickback leaves
vh a little off vin before the step. th_tran now takes its levels from vh just before the step.

1.3 Regulator
-------------

The first cut had a phase margin of -15 degrees. A large pass device (hvt, 80 um at L = 0.5 um) and an OTA gain of
32 put the gate pole near 2 MHz, below the 6 MHz unity-gain frequency. The pass device is now 40 um at L = 0.35 um,
and a short-channel load holds the OTA gain to 15 to 19.

The margin then stuck at 17 to 48 degrees, because the string's capacitance to substrate and the OTA input put a
pole at the taps. A 0.29 pF MIM from vrail to the top tap cancels it.

An RC lag on the pass gate raised the DC loop gain but left a slow tail, and trim settling took 356 ns down and
250 ns up. It was removed.

The OTA's low gain leaves a systematic offset that is not fixed. The pass gate sits at 0.32 V at ss_cold and 0.80 V
at ff_hot, so vrail lies 20 to 80 mV from the divider's target (regulator_trim). At ss_cold code 63 gives 1.536 V
in place of 1.61 V, which costs about 78 mV of trim reach there. Higher OTA gain at the same unity-gain frequency
is needed.

The gate margin at ff_hot fell to 71 mV when the array's light-load current there dropped from 125 to 40 uA. An
80 uA tail and a 7/1.25 input pair raised the OTA's ceiling to 905 mV and the margin to 107 mV.

1.4 Calibration logic
---------------------

Yosys reported nine undriven outputs because it did not know the cells' pin directions. The synthesis script now
reads the Liberty with ``read_liberty -lib`` first.

Yosys recoded the state machine one-hot, so two flops changed at the first edge after reset release. Synthesis runs
with ``-nofsm``, so only one flop changes there.

The first transistor-level logic bench took over 14 minutes at tt without finishing, because a 50 ps output step
capped the internal step. It now uses a 1 ns step, KLU with device bypass, and a clock that stops after its pattern.

1.5 Benches
-----------

The whole-converter transient first used a 0.1 ns output step, which ngspice also takes as its largest internal
step. With the clock running through the 1 us reset hold, a 1.6 us slice took more than 10 minutes. The deck now
uses a 1 ns step, KLU with bypass (132 s falls to 79 s for 30 clocks of the logic), and starts the clock ten
periods before rst_n rises.

The DC threshold sweep of array_dc needed gmin stepping at about 14 points around every unit's flip, because the
booster's transfer is steep, so one 2001-point sweep took 213 s. The thresholds now come from a ramp at 10 mV/us,
which took 6 s over 0.35 to 0.75 V. At that rate a 10 ns comparator delay moves a transition by 0.1 mV. The ramp
now runs from 0.20 to 0.95 V, because at ff_hot the outer transitions lay beyond 0.35 and 0.75 V and read as five
missing codes.

The first sample of the main ramp read code 1 or 2 for an input of 0.35 V, a ramp error of 5.5 LSB at tt, because
the input had just stepped down by 0.38 V from the last slow ramp and the slowest units had not recovered. The
main ramp now starts after three samples at its first level, as a ramp from a settled input would.

A truncation-error tolerance of 15 (``trtol``) cut the whole converter's timepoints by about 45 %, but gave false
logic states. At ss_cold the search's counter went from 21 to 23 in one clock, so the search reached its tail a
clock early, and in the whole-converter run cal_done never rose. The same netlist with the default tolerance
counts correctly and raises cal_done at clock 148. The decks keep the default, and take device bypass (which
gave the same states) and KLU for speed.

2. Corners
==========

2.1 Array layout
----------------

The comparator array is drawn by ``layout/tiq_array.py`` (``make layout``) into ``build/layout/tiq_array.gds``,
top cell ``tiq_array``. The script reads the sizing table of ``spice/tiq_array.spice`` and the booster sizes of
``spice/tiq_unit.spice``, so a new table is drawn without an edit of the layout. The two dummies and units 1 to 31
are placed side by side in one row, at one pitch and in one orientation. Every unit holds, from the bottom up, the
vrail tap, the first-stage PMOS in the vrail n-well, the gate bar under the vh rail, the first-stage lvt NMOS, the
vss tap, the booster NMOS, the booster PMOS in the vdd n-well and the vdd tap. The vh, vrail, vss and vdd rails run
along the row on metal 2, and each output t_k leaves the top edge on metal 1. A tap column beside each
first-stage device keeps all diffusion within the kit's 15 um latch-up distance. Metal 1 straps every source and
drain column, because li alone would put about 2.4 kohm along a 32 um column. The first cut's wire-load
estimates on vh and vrail (``cw_vh`` and ``cw_vrail``, 50 fF each) are removed from the array netlist, since the
extraction now gives the wiring. ``make layout-png`` renders ``doc/tiq_array_layout.png``.

The checks of ``signoff run signoff/tiq_array.toml`` on the committed sizing table and unit (sections 2.4 and 2.8,
each first-stage NMOS two fingers on one drain column) gave the results below (SIGNOFF PASS).

=========================================  ==================================================
Check or figure                            Result
=========================================  ==================================================
DRC, KLayout and Magic decks               no violation
LVS                                        297 devices and 35 ports match
Size and area                              145.0 x 23.3 um, 3,395 um2, 4.395 um pitch
Wiring capacitance, all nets               512 fF
=========================================  ==================================================

The row bench ``array_alone`` ramps vh at 10 mV/us from 0.2 to 0.95 V through 100 ohm, holds vrail at 1.47 V
through 1 ohm and loads every output with 2 fF. Its figures on the extracted array at the three corners, from the
same run, are given in the table below.

=========================================  ==============  ==============  ==============
Figure (array_alone, extracted)            tt              ss_cold         ff_hot
=========================================  ==============  ==============  ==============
DNL                                        0.102           0.590           0.443
Missing codes                              0               0               0
Endpoint LSB                               9.97 mV         6.51 mV         16.30 mV
=========================================  ==============  ==============  ==============

The models configuration carries the array's layout key, so every bench of the converter simulates the extracted
array. Wire resistance is not extracted. The input capacitance of 2687 fF at midscale (unit_dc at tt, against
2416 fF for the schematic) was measured on the earlier sizing table and not again on the committed one. The
script was also run on a scratch table of 0.15 um devices up to 60.8 um wide, which passed DRC and LVS.

The planted fault ``pmos_width_from_neighbour`` draws unit 22's first-stage PMOS with unit 21's width. LVS
catches it (x22/xmp is 2.78 um wide in the schematic and 2.595 um in the layout).

1. In units with four NMOS fingers, two diffusion columns were drawn without contacts. LVS counted 39 lvt NMOS
   against 33 and left six nets at the NMOS diffusion edge unmatched. The list of column roles was built for the
   PMOS's finger count and used again for the NMOS. Each device now builds its own list.

2. With first-stage fingers of at most 4 um, the extracted array gave a DNL of 0.61 LSB at tt (array_alone)
   against 0.017 LSB for the schematic, and T_3 lay 16.3 mV above T_2, where unit 3's PMOS changes from one finger
   to two. The kit's models depend on the width of each finger through their width bins and narrow-width terms.
   A 32.15/0.26 um pfet_01v8 needs 0.744 V of gate drive for 50 nA/um at tt as one device, 0.740 V as four fingers
   and 0.733 V as nine (a deck outside the project). Fingers of at most 8 and 16 um gave 0.40 and 0.17 LSB. The
   sizing table was made on single devices, so a first-stage device is now drawn as one finger up to 33 um, which
   gives 0.024 LSB. A wider device is split into equal fingers of more than 16.5 um, and the table should then be
   trimmed on the finger width that is drawn.

3. The lvt implant box of the first stage was first cut at the booster's right edge, so it ended inside the long
   NMOS of the high units. Magic reported two poly.8 errors, and LVS found nfet_01v8 where lvt devices were meant.
   The box now follows the NMOS's own diffusion.

4. With each first-stage diffusion at the far side of its band from the gate bar, the gate poly of a short device
   ran up to 30 um over field oxide. The extracted vh wiring was 301 fF, and unit_dc gave an input capacitance of
   2956 fF at tt in the models configuration. The diffusions now sit against the gate bar and their sources reach
   the taps on metal 1, which gives 106 fF and 2687 fF.

2.2 Output path and benches
---------------------------

The 01-generator takes the majority of three neighbouring register outputs ahead of each XOR,
m_k = maj(q_k-1, q_k, q_k+1) with q_0 = 1 and q_32 = 0, and h_k = m_k xor m_k+1. Line 1 uses an or2_1, line 31
an and2_1, and h_31 is m_31 through a buf_1. The table below gives the figures of logic_tran at the three corners,
from the schematic with the kit's cells at transistor level, in the CI run with Gear integration (item 6).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Figure (logic_tran)
     - tt
     - ss_cold
     - ff_hot
   * - Failed checks
     - 0
     - 0
     - 0
   * - Code with t_15 low in code 16 (accepts 14 to 16)
     - 15
     - 15
     - 15
   * - Code with t_30 low in code 31 (accepts 29 to 31)
     - 30
     - 30
     - 30
   * - Code with t_2 alone high (accepts 0 to 2)
     - 1
     - 1
     - 1
   * - Code with t_16 at vdd/2 in code 15 (accepts 15 or 16)
     - 16
     - 16
     - 16
   * - Calibration clocks, found code, cal_err
     - 148, 41, low
     - 148, 41, low
     - 148, 41, low
   * - Last b line after the buffered clock edge (enc_delay_ns)
     - 1.08
     - 1.78
     - 0.84

1. One bubble gave a 15 LSB sparkle. With t_14 = 1, t_15 = 0 and t_16 = 1, the XOR row raised h_14 to h_16 and
   the fat tree read 31, and with t_2 alone high it read 3 (logic_tran at tt, run once on the first cut's XOR
   row). The majority filter fixes both, as the table shows. A Boolean evaluation of the generated onehot and
   encoder netlists also finds that no single flipped line moves a clean code by more than one.

2. The majority gate lengthens the encoder path by about 0.25 ns at tt (0.93 ns on the XOR row in the same
   bench). The kit's Liberty at ss, -40 C and 1.76 V gives at most 0.37 ns of setup for dfxtp_1, so at ss_cold
   the path fits the 10 ns cycle with about 7.8 ns to spare.

3. logic_tran printed the search length but did not judge it, and a cal_done that never rose would have voided
   the run through a failed crossing measure. The bench now takes the first time point with cal_done high after
   the release of rst_n and fails unless it follows the 148th rising edge. It also fails if cal_err is high at
   any point after the release.

4. unit_tran, th_tran and logic_tran drove the IP's gates from ideal sources, and logic_tran stopped its output
   clock with a B-source. Every stimulus now has a source impedance and 100 ps edges: 50 ohm on the held input
   of unit_tran, and 1 kohm on the logic lines and clocks of th_tran and logic_tran. logic_tran's clocks are
   plain pulse sources (73 pulses for the output path) into the top cell's clkbuf_8 and clkbuf_4, and its t and
   q lines carry the top cell's wire estimates. enc_delay_ns is now timed from the buffered edge, which comes
   0.26 ns after the start of the source edge at tt. At tt, unit_tran gives 9.16 ns at 0.25 LSB and 4.22 ns at
   1 LSB (9.0 and 4.1 ns from the ideal source), and th_tran a track time constant of 0.52 ns, as before.
   unit_tran and th_tran were not run at ss_cold or ff_hot with the new sources.

5. The off-by-one test of the converter's post script passed on NaN. The shifted codes also moved the slow
   ramps, which then found no T_1, so the ramp error was NaN and ``not x <= 0.9`` held. The test now shifts the
   main ramp only and asserts a finite figure above 0.9 LSB. The shifted converter reads 4.95 LSB and the ideal
   one 0.03 LSB.

6. At the crossing sf_cold, logic_tran read codes 17 and 19 as 19 and 23 (``make crossings``). With its 1 ns
   output step, the trapezoidal rule rang on the encoder outputs by about 0.1 V, above vdd, for the whole high
   phase of the clock, and the output flop of bit 1 took the new code about 2.7 ns after the edge. Without device
   bypass the same deck read three wrong codes. With Gear integration every code reads right and the ringing is
   gone, and the run takes 11.6 min against about 6 min. logic_tran now uses Gear, with a time-out of 30 min.
   adc_tran keeps the trapezoidal rule for its run time, and its codes at tt, ss_cold and ff_hot are judged by
   its own rows.

7. adc_tran's outer slow ramps ran 2 mV a sample from 0.30 to 0.46 V and from 0.64 to 0.80 V. At ss_cold the high
   ramp started above T_31 (0.637 V), and at ff_hot it ended below T_31 (about 0.84 V), so the ramp error had no
   endpoints there. At ss_cold the low ramp also read code 0 up to 0.46 V, because the low units decide late
   (section 2.4). The outer ramps now run 2.5 mV a sample, from 0.30 to 0.50 V and from 0.60 to 0.88 V, which
   puts each endpoint within 1.25 mV and adds 32 samples. With the resized array and its extracted wiring, one
   adc_tran run took 36 min at ss_cold with seven other simulations on the eight cores, and the tt run at 100 MHz
   did not finish within the 40 min time-out. The time-out is now 80 min.

8. In the first CI run with the wider ramps, adc_tran at ss_cold gave a ramp error of 20.2 LSB. The main ramp
   follows a 0.53 V step down from the end of the high ramp, and over the samples at 0.35 V the converter read codes
   6, 4, 2, 1 and 1, so the ramp's first sample still read code 1. The converter thus takes about 60 ns to recover
   from a full-scale overload at ss_cold, against 30 ns at tt (3, 1, 0) and 20 ns at ff_hot (2, 0). The slow units
   are the low ones, whose first-stage PMOS has the least width and the longest length. The main ramp now starts
   after ten samples at its first level, and gives 1.97 LSB, as the rest of that ramp did. The overload recovery is a
   property of the array that no row of the specification judges, and it comes from the same low first-stage
   currents as the late T_1 (section 2.4).

9. A straight transfer at ff_hot with an endpoint LSB of 17 mV puts T_1 at 0.295 V, below the low slow ramp of
   adc_tran, which started at 0.30 V, and the ramp row would then have no endpoint. The low ramp now starts at
   0.26 V at the same 2.5 mV a sample (96 samples up to 0.50 V), and a measurement test with that transfer reads
   T_1 within the 1.25 mV resolution.

10. unit_tran timed unit 16 alone, after a step from 20 mV on the far side of its transition, while the converter
    sees full-scale steps and its slowest units are the low ones. It now also times units 1, 16 and 31 after a
    step from the far end of the span (the lower of 0.39 V and T_1 - 20 mV, or the higher of 0.71 V and
    T_31 + 20 mV) to 0.25, 0.5 and 1 LSB past the unit's own transition at the trimmed rail, in both directions,
    with an LSB of 10 mV. The first version ran each step over 120 ns, and unit 1 at tt needed 116 ns to fall
    at 0.25 LSB. Over 400 ns unit 1 at ss_cold still did not rise at 0.25 LSB, and the run stopped with an
    error. A scratch run over 4 us gave 517 ns. Each step now runs 100 ns with internal steps of at most 50 ps,
    and a unit that has not decided by then is run again over 4 us with 1 ns steps. signoff voids a run in which
    a measure finds nothing, so the bench lists ``crossing`` under ``may_fail``, and the deck itself stops with
    an error when the second run finds no crossing either. The first version also ran past its 30 min time-out at ss_cold beside other runs. The four
    steps of the decision_time row ran 200 ns at 5 ps although unit 16 decides within 14 ns, so they now run
    60 ns at the same step, which left their figures as they were (2.58, 10.94 and 1.22 ns in CI). The table below gives the
    slower direction of each case, from ``signoff sim signoff/tiq_adc.toml unit_tran --corner
    tt,ss_cold,ff_hot --samples 0`` on the extracted array.

==================================  ==================  ==================  ==================
Case                                tt                  ss_cold             ff_hot
==================================  ==================  ==================  ==================
Unit 1 at 0.25 / 0.5 / 1 LSB (ns)   116 / 82 / 56       592 / 407 / 266     33 / 24 / 17
Unit 16 at 0.25 / 0.5 / 1 LSB (ns)  3.38 / 2.62 / 1.91  13.3 / 10.0 / 7.11  1.64 / 1.32 / 1.03
Unit 31 at 0.25 / 0.5 / 1 LSB (ns)  2.82 / 2.27 / 1.79  17.7 / 13.6 / 10.0  1.19 / 0.99 / 0.81
==================================  ==================  ==================  ==================

Unit 1 is 16 to 45 times slower than unit 16 at every corner, because its first stage runs at far less current
(section 2.4). At ss_cold it needs 266 ns at 1 LSB, more than 26 clock periods, which fits the late T_1 that
adc_tran reads there.

11. In this round the whole-converter runs of adc_tran at 100 MS/s did not finish within their 80 min time-out,
    beside five other adc_tran runs and the array_dc, unit_tran and model runs on the eight cores, where the last
    CI run had taken 36 to 41 min for each. The 125 MS/s runs at tt and ff_hot finished just inside it. The cause
    is not the circuit change of this round: array_dc at tt took 2.0 min of CPU time with both the three-finger
    and the 28 um mirror on an idle machine, against 48 s for the same run in the round before, so the machine
    ran about 2.5 times slower. The time-out of adc_tran is now 110 min. In the CI run on a clean clone that followed, each adc_tran run
    finished in 55 to 77 min and the whole of ``.ci/run`` took 6536 s, so the run time stays an open item.

12. The CI run of that round did not finish within CI's 120 min on the project's CI machine. Its spec check ended,
    and the run was stopped in the faults check. On this machine the same run had taken 6536 s, with about 600
    CPU-min summed over its runs (the six adc_tran runs about 380 of them, at 61 to 70 min each beside the other
    runs), so the eight cores were busy for most of the run and a slower machine had no room. Five changes cut the
    CPU time. None of them changes the method of a row's measurement, though the 5 ns step moved one reading:

    - regulator_ac swept its OTA copy with vh at 0.55 V, where one unit of the array sat at its own switching
      point, and plain Newton failed at most of the 401 sweep points there, so dynamic gmin stepping took up to
      13 min a run (ss_cold, code 0). The copy does not see vh, so the sweep now runs with vh at 0.35 V: the same
      OTA range to the printed digit (170.937 / 1257.56 mV and gain 15.5828 at ss_cold, code 0). In a scratch deck
      that holds the sweep alone it takes 44 s, where at 0.55 V it had not ended after more than 3 min, and the
      six regulator_ac runs now take 12 CPU-min in all.
    - The regulator string's runs of 8 and 64 units are lumped (section 2.3, item 12), which takes about 1,700 of
      the string's 1,900 nodes out of every deck that holds the regulator.
    - array_dc's mismatch samples run the search and the ramp at the found code only, as no row reads the reset
      code's ramp or the slope runs over the samples.
    - adc_tran takes a largest step of 5 ns in place of the 1 ns print step, which shortens the power-up (7871
      against 9054 time points over the first 2.3 us at tt, in scratch copies of the deck), and at 125 MS/s it ends
      after the main ramp, because the sine's power and ripple are figures of 100 MS/s only. The 5 ns step turned
      out to move one code reading at ff_hot (below).
    - The logic bench's row comes first among the project's rows, because signoff starts the runs in the order of
      the rows that need them, and a logic_tran run takes about 9 min.

    With the lump and the 5 ns step, adc_tran at tt reads every code-derived figure as before, at 100 and 125
    MS/s: ramp error 0.407259 and 0.646873 LSB, T_1 0.41125 and 0.41375 V, T_16 0.5495 V, T_31 0.69625 V, trim
    code 38 (``signoff sim signoff/tiq_adc.toml adc_tran --corner tt``, schematic blocks and extracted array).
    The rail figures move a little: power 1.7379 against 1.7382 mW, ripple 12.78 against 12.61 mV. In the CI run on
    a clean clone that followed, ``.ci/run`` took 4936 s against 6536 s, its spec check 4123 s and its faults check
    762 s, and its processes used 477 CPU-min in all. The adc_tran runs took 49 to 62 min each beside the other
    runs. Every adc_tran figure at tt and ss_cold reads as before, at both clock rates. At ff_hot and 100 MS/s the
    converter reads T_31 one slow-ramp step higher, at 0.84875 against 0.84625 V, which took the ramp error there
    from 3.51 to 3.56 LSB; at 125 MS/s it read 0.84875 V before and after. The 5 ns step made that change, not
    the lump: a scratch copy of the CI run's ff_hot deck with the lumped ends and the 1 ns step read T_31 at
    0.84625 V and a ramp error of 3.50768 LSB, as before. So the 5 ns step does not keep every code, and the
    converter's reading of T_31 at ff_hot depends on it by one step of the slow ramp. The step saved 13 % of the
    time points and 78 s of CPU time over the first 2.3 us at tt, mostly in the power-up, about 3 % of a whole
    run. It is still in
    the bench, and whether it goes back to 1 ns is open with the run time. A second CI run on a clean clone, of the
    commit that gave these figures to the docs, took 5705 s and 580 CPU-min (spec check 4659 s, faults check 982 s)
    with the same figures, while that scratch ff_hot run shared the machine for its first hour: the run time and
    the summed CPU time both grow with the load beside them. The run time stays an open item, with its profile in
    ``signoff/pending``.

The top cell carries wire estimates on every t line (18 fF, 120 um of metal 2) and every q line (6 fF for 40 um,
and 12 fF on q_16, which also reaches the search). The adc_tran runs of section 2.4 include them.

2.3 Regulator
-------------

The figures below come from the schematic with the present array as load, from ``signoff sim`` at tt, ss_cold and
ff_hot with ``--samples 0`` unless a sample count is named. Attempts 1 to 4 were run on netlists that are not
committed, and their sizes are given in full.

1. The string ends were 0.35 um wide segments, with more mismatch per ohm than the taps and their own ratio of
   head to body resistance. The string is now 957 identical units of res_high_po, 10 um by 1 um (75 ohm), with
   327 below tap 0 and 567 above tap 63, so tap k sits at (327 + k)/957 of vrail, within 0.03 % of the
   specified fraction. The short unit was chosen because the string's capacitance to substrate grows with the
   unit's length, and with 5.73 um by 2.4 um units the phase margin at tt fell to 30 degrees. A 1.25 pF speed-up
   capacitor from vrail to tap 64 gave 72 to 81 degrees in a scratch deck at tt, against 30 and 57 degrees with
   0.29 and 4 pF.

2. The start-up and trim benches drove the trim bits from ideal sources and could not see a wrong level. The bits
   now come through 1 kohm with 100 ps edges, regulator_startup prints ``level_error_mv`` against 0.55 V over the
   code 32 fraction, and regulator_trim prints the error of each 16-code step against the ideal difference. A
   first version of the trim deck left the trim nodes floating, and the step checks caught it at once
   (both steps 0 mV, errors 62.9 and 68.8 mV at tt).

3. Attempt 1, high DC gain in the five-transistor OTA. Pair pfet_01v8_lvt 40/10, mirror nfet_01v8 4/8, tail
   20 uA, pass as in the first cut, no lag network (scratch deck, 10 plates of decap). The DC loop gain reached
   61.6 dB at tt, code 0, but the phase margin was -54 to +62 degrees over the corners, with -42 degrees at tt.
   The rail error was still -5 to -23 mV, because the mirror sat at 0.92 V against a gate near 0.53 V and the
   gain was only about 190. Cause: with the dominant pole at vrail, the gate pole must exceed the loop's DC
   gain times the rail pole, and the array's own conductance (up to 2.5 mS at ff_hot, vh = 0.71 V) puts the
   rail pole near 2.6 MHz. A DC loop gain of 52 dB would then need a gate pole near 1 GHz.

4. Attempt 2, lag network at the OTA output. Pair pfet_01v8_lvt two 40/5 fingers a side, mirror nfet_01v8 two
   40/4 fingers a side, tail 30 uA, pass five hvt fingers of 10/0.35, 49 kohm (res_high_po 1/150) and 12.8 pF
   in series from the gate to vss, tap tree NMOS 4/0.15. The DC gain rises to about 200 while the gain near
   crossover stays near 7. Figures: rail error 2.9 mV at tt, 10.3 mV at ss_cold and 11.7 mV at ff_hot; load
   regulation 1.5, 0.1 and 10.1 mV; sigma of vrail at code 32 2.54 mV over 30 samples at tt; phase margin
   48 to 54 degrees at tt; DC loop gain 30 to 59 dB at tt. The slow tail of the lag made trim settling 408 ns
   down and 420 ns up, and start-up 1208 ns with the rail still 37 mV off at tt, so two locked rows were lost.
   The corner errors remain because the pass gate spans 0.26 V at ss_cold to 0.82 V at ff_hot while the mirror
   sits near 0.7 V, and near either end of that range the OTA's gain collapses. The lag network is also outside
   the regulator's fixed topology.

5. Attempt 3, a larger pair at low gain. Pair pfet_01v8_lvt two 20/2.5 fingers a side, mirror nfet_01v8 two
   30/0.3 fingers a side, tail 80 uA, 12 plates of decap (186 pF), no lag network. OTA gain 18.7 to 24.6.
   Figures: rail error 14.8 mV at tt, 48.4 mV at ss_cold and 45.2 mV at ff_hot; phase margin 47 to 61 degrees;
   trim settling 143 and 176 ns at tt; gate margin 52 mV at ff_hot, where the larger pair lowered the OTA's
   ceiling to 873 mV. The locked gate margin row was lost.

6. With the first cut's sizes, the string of item 1 kept the locked rows met. The resized array (section 2.4)
   then draws up to 1.2 mA at ff_hot, code 63 and vh = 0.75 V, and there the 40 um pass device needed a gate
   under the OTA's floor. The pass device is now eight hvt fingers of 10/0.35 um (80 um), the bleed seven 50 uA
   devices (350 uA, 35 times the bleed diode) so that the wider device keeps its gm at light load, and the OTA's
   mirror 28/0.3 um in place of 14/0.3 um for a lower floor at ss_cold, code 63.

7. regulator_startup and regulator_trim timed their settling against the mean of their own last 50 or 20 ns, so
   a rail that never started would have read as settled at once. Each now solves an operating point at the full
   supply and the new code, and counts the last instant more than 4 mV (start-up, code 32) or 1 mV (trim) from
   it. A final rail outside 1.2 to 1.7 V counts the whole run after the ramp, or the whole hold, as unsettled, so
   the row fails even where the operating point finds the same wrong state. At the three corners each transient
   ends within 0.01 mV of its operating point, and with the 28 um mirror the start-up and trim figures did not
   move. The level and step errors are still taken against 0.55 V over the fraction.

8. Attempt 4, on the sigma row, a large pair and a wide short mirror. Pair pfet_01v8_lvt 120/2.5 um a side in
   four fingers of 30/2.5, mirror nfet_01v8 400/0.2 um a side in twenty fingers of 20/0.2, all else as
   committed. The kit's matching constants are 10.89 mV um per lvt PMOS and 3.356 mV um per NMOS, the latter
   raised about 18 % at L = 0.3 um. They give the committed pair 5.2 mV of offset (one sigma, between the two
   devices) and the mirror 1.9 mV, and the mirror's weak inversion refers its share to the input at
   gm_mirror/gm_pair = 4.1 (tt, code 32), or 7.9 mV. The 9.4 mV at the input becomes 25 mV on the rail, near
   the 21.7 mV measured. Attempt 4 predicted 4.5 mV and gave 4.12 mV over 30 samples at tt, with an OTA gain of
   12.6, 14.4 and 11.7 at tt, ss_cold and ff_hot. The phase margin fell to 29.3, 30.0 and 22.3 degrees and trim
   settling to 267 / 337, 258 / 329 and 271 / 339 ns, so three locked rows were lost. The other figures, at tt,
   ss_cold and ff_hot, were a rail error of 43.9, 75.5 and 80.2 mV, load regulation of 37.3, 1.0 and 106.8 mV, a
   least DC loop gain of 7.7, 17.0 and 3.9 dB, a gate margin of 252, 185 and 108 mV, start-up in 337, 387 and
   333 ns and step errors down / up of 0.65 / 1.04, 3.26 / 3.93 and 2.52 / 1.85 mV. Cause: the pair's gate
   capacitance, about 1 pF a side, loads fb, which the tap reaches through six series switches of the tree. In a
   scratch copy of regulator_ac at tt, code 32, vh = 0.39 V, 0.8 pF from fb to the pair's common node took the
   committed loop from 45.9 to 32.0 degrees, and a pair of 14/2.5 um (four times the committed area) cost 8 to
   10 degrees at tt, ss_cold and ff_hot. Tree NMOS four times wider won back 4.4 of the 8.4 degrees that this
   pair cost at tt, code 0, so the string's own resistance to the tap accounts for the rest.

9. Attempt 2's cost in trim settling and start-up came from its lag network, but the network is what kept that
   loop stable. Its pair and mirror alone, with the 80 uA tail, gave phase margins of -34 to -39 degrees and a
   DC loop gain of 39 to 60 dB in the same scratch copy of regulator_ac (tt at codes 0 and 63, vh = 0.39 V,
   ss_cold and ff_hot at code 0, vh = 0.55 V).

10. Attempt 5, on the sigma row, a wider mirror with the committed pair. Mirror nfet_01v8 84/0.3 um a side in three
    fingers of 28/0.3, all else as committed. Its offset falls to 1.1 mV and refers to the input at
    gm_mirror/gm_pair = 4.4, so the prediction was 19 mV on the rail. It gave 16.3 mV over 30 samples at tt and
    kept every locked row, with the least phase margin at 48.0, 51.3 and 46.6 degrees against 49.4, 53.1 and 48.0
    with the 28 um mirror. The OTA gain is 13.3, 15.6 and 11.3, and the least DC loop gain falls by 0.8 to 1.1 dB.
    The wider mirror sits 40 to 50 mV lower, which moves the OTA's systematic offset. The rail error falls at tt
    and ss_cold (57.8 to 52.8 and 82.0 to 80.7 mV) and rises at ff_hot, where the gate sits above the mirror, from
    49.2 to 65.5 mV. The mirror is committed, and the table below gives its figures. A mirror of 112/0.3 um left
    only 45.8 degrees at ff_hot, code 0, in the scratch copy of regulator_ac, and a pair of 10/1.25 um with the
    28 um mirror 45.6 degrees.

11. The first scratch decks for these sizings included the candidate OTA after the bench's cell file, which
    already holds the regulator. ngspice keeps a subcircuit's first definition and only warns about the second,
    so every candidate read as the committed OTA. The scratch decks now include the extracted array alone.

12. The string's ends were 327 and 566 separate units, about 1,900 of the regulator's nodes, which every deck that
    holds the regulator solved at every point. Each run of 8 or 64 units is now one unit with the instance
    multiplier m = 1/N, which divides the unit's head and body alike, so the run is N units exactly at every corner
    and temperature and each tap keeps its fraction (a ratio of 1 to within 1e-9 at -40, 27 and 125 C, and 4695.8,
    4769.6 and 4928.8 ohm for 64 units either way, tests/test_regulator_string.py). The kit's mult = N divides the
    unit's mismatch draw by sqrt(N), as N independent units would. Two shorted units of m = N/2 put the run's
    capacitance to substrate back, half at each end, where the drawn string spreads it along the run, so the
    string's pole moves a little: the least phase margin went from 48.0, 51.3 and 46.6 to 47.8, 51.0 and 46.5
    degrees (regulator_ac, tt, ss_cold and ff_hot). regulator_dc gives the same rail at every code and load to the
    printed digit at tt, and the start-up and trim times moved by at most 2.4 ns (regulator_startup,
    regulator_trim). The rail's time constant after a load step, which the model takes, went from 6.05, 7.85 and
    5.15 ns to 5.95, 5.95 and 5.25 ns, and the model's SNDR from 30.03, 20.55 and 17.89 dB to 30.04, 20.52 and
    17.87 dB (model, in the CI run). The mismatch samples draw in a new order, because the string now makes fewer
    draws, so every sample of the array is a new one (section 2.5, item 3), and sigma(vrail) at code 32 over the 30
    samples at tt is 16.2 mV against 16.3 mV.

13. regulator_trim holds vh at 0.35 V, the array's least load, and meets the step rows there at tt and ff_hot. At
    the calibration input of 0.55 V the array draws more, and the rail sits lower than at 0.35 V by 9.9 mV at
    code 32 and 12.6 mV at code 48 at tt (38.9 and 46.6 mV at ff_hot), so the step from code 32 to 48 misses the
    4 mV there too: 4.24, 4.86 and 6.54 mV at tt, ss_cold and ff_hot, 3.28, 3.97 and 3.44 mV from 32 to 16 (a
    scratch copy of regulator_trim with vh at 0.55 V on the netlists of the CI run of the present circuits, not
    committed). The cause is the load regulation row's, the OTA's low gain, and it has no fix of its own: it goes
    with the change of topology named at the end of this section. The bench still judges at 0.35 V, and the
    documents give the condition beside its figures.

The table below gives the committed regulator's figures, with the resized array as load and the lumped string
ends of item 12, from the ``signoff run`` of ``.ci/run`` on a clean clone (regulator_dc, regulator_ac,
regulator_startup and regulator_trim at each corner). Sigma is over its 30 mismatch samples at tt.

=========================================  =====  =============  =============  ============
Figure                                     Limit  tt             ss_cold        ff_hot
=========================================  =====  =============  =============  ============
Error at code 0, vh 0.35 / 0.75 V (mV)     4      -12.6 / -14.2  -62.9 / -62.9  61.8 / 18.6
Error at code 32, vh 0.35 / 0.75 V (mV)    4      -14.6 / -24.5  -69.4 / -69.5  65.5 / 0.1
Error at code 63, vh 0.35 / 0.75 V (mV)    4      -19.0 / -52.8  -79.8 / -80.7  64.7 / -40.5
Load regulation, worst code (mV)           1      33.8           0.94           105.2
Sigma of vrail at code 32 (mV)             3      16.2
OTA gain                                          13.3           15.6           11.3
DC loop gain, least (dB)                   52     8.6            17.6           4.7
Phase margin, least (deg)                  45     47.8           51.0           46.5
Gate margin (mV)                           100    210            125            130
Start-up time (ns)                         1000   201            288            152
Start-up level error (mV)                  4      25.2           70.4           24.5
Trim settling down / up (ns)               200    121 / 131      164 / 164      103 / 140
Trim step error down / up (mV)             4      1.1 / 1.5      3.5 / 4.2      1.9 / 1.3
Regulator supply, code 32, vh 0.35 V (uA)         521            530            555
=========================================  =====  =============  =============  ============

With the low units' change of section 2.8 as load, the ``signoff run`` of ``.ci/run`` on a clean clone gives, at
tt, ss_cold and ff_hot: worst rail error 49.9, 80.6 and 65.6 mV, load regulation 30.9, 0.88 and 98.4 mV, least DC
loop gain 9.4, 17.8 and 5.0 dB, least phase margin 47.8, 51.0 and 46.7 degrees, gate margin 221, 126 and 130 mV,
start-up in 201, 288 and 153 ns to a level 24.5, 70.3 and 25.8 mV off, trim settling down / up 121 / 131,
164 / 164 and 103 / 140 ns, step errors 1.1 / 1.5, 3.5 / 4.2 and 1.9 / 1.3 mV, and a supply of 521, 530 and
554 uA at code 32; sigma at code 32 is 16.2 mV. The stability, start-up, gate margin and trim settling rows stay
met.

The rail error, load regulation, sigma, DC loop gain, start-up level and upward trim step rows are missed. The
first three attempts show that, with the five-transistor OTA and this array as load, the DC gain that the error,
load regulation and loop gain rows need cannot be had together with the phase margin, the trim settling time and
the gate margin. A lag network at the OTA output (attempt 2) meets the error and sigma rows at tt but not at the
corners, and costs trim settling and start-up time. Meeting every row needs a change of topology, for example a
second gain stage or a gate buffer with its own compensation. The sigma row also needs a pair of some hundreds of
square microns, and attempts 4 and 5 show that the string and the tap tree cannot drive one at fb with the
committed phase margin. A buffered fb would have to come first.

2.4 Comparator array
--------------------

The first cut's unit 16 needed an ideal rail of 1.471, 1.564 and 1.319 V at tt, ss_cold and ff_hot, and decided
in 26.7 ns at 0.25 LSB overdrive at ss_cold. The sizing law was changed to first stages of one length each
(nfet_01v8_lvt 0.3 um, pfet_01v8 0.15 um), with the widths set by ``tools/unit_table.py`` so that both devices
carry one current at T_k. Short devices of fixed length shift alike over the corners, so unit 16 needs nearly one
rail everywhere. The attempts below were run with ``signoff sim`` on unit_dc (ideal rail) and array_dc (with the
regulator), from the schematic, at tt, ss_cold and ff_hot. Units whose PMOS would fall under its floor width keep
that width and lengthen instead.

1. Attempt 1, 36 uA at the transition and the NMOS up to 36 um (33 um in a second run), PMOS floor 1 um.
   Unit 16 needs 1.472, 1.515 and 1.458 V and decides in 7.2 ns at 0.25 LSB and 3.7 ns at 1 LSB at ss_cold
   (unit_tran). At the trimmed rail the endpoint LSB is 6.7 and 16.5 mV at ss_cold and ff_hot, the INL 3.0 and
   3.3 LSB and the DNL 1.06 LSB at ss_cold, where units 5 and 6 straddle the kit's 0.25 um PMOS length bin. The
   array draws 0.9 mA at tt and 3.4 mA at ff_hot with vh at 0.71 V, against which the regulator's rail falls to
   1.356 V at code 32 at ff_hot. The search then pins at code 63 there (array_dc).

2. Attempt 2, the same law designed on a rail of 1.42 V with a PMOS floor of 0.42 um. Unit 16 needs 1.419, 1.489
   and 1.349 V, and the INL at the trimmed rail is still 2.0 and 2.6 LSB at ss_cold and ff_hot.

3. Attempt 3, the first cut's law (both devices 4 um2, lengths set for one current) on a rail of 1.51 V, at 4.8
   and 9 uA. The INL at the trimmed rail is 0.37 to 0.51 LSB at both corners and the DNL at most 0.15 LSB, but
   unit 16 needs 1.510, 1.601 and 1.372 V (4.8 uA), a spread of 229 mV against the 260 mV of trim, so the
   regulator's own corner error leaves ss_cold and ff_hot out of reach. A PMOS held at 0.26 um instead of
   0.15 um could not place the upper transitions at all on a 1.47 V rail (T_31 stops at 0.635 V with an 80 um
   PMOS).

4. The committed table takes attempt 1's law at 13 uA with the NMOS up to 13 um and a PMOS floor of 0.42 um.
   Unit 16 needs 1.471, 1.500 and 1.496 V with an ideal rail, and the search on the regulator ends at codes 43,
   56 and 45 (array_dc), clear of both ends. DNL is 0.15, 0.52 and 0.46 LSB. The array draws at most 0.3 mA at
   tt and 1.1 mA at ff_hot (vh = 0.71 V, unit_dc).

The INL at ss_cold and ff_hot is not fixed: 2.4 and 3.5 LSB at the found code (array_dc), and 3.6 LSB at ff_hot with
an ideal rail (unit_dc). Its cause is that each unit's transition is set by whichever device sits nearer threshold
there. The low units' NMOS runs in weak inversion at T_k and the high units' PMOS does, so a shift of the two
devices' thresholds at a corner moves the two ends of the array by different amounts, and the spacing changes from
one end to the other (in attempt 1 at ss_cold, about 8.7 mV a code below unit 11 and 5.9 mV above it). The first
cut's long devices hold both devices near weak inversion and so track better, but they spread unit 16's rail over
the corners by more than the trim covers. The ramp row at ss_cold and ff_hot depends on this INL.

With the array drawn and extracted, array_dc gives the found codes 40, 56 and 35, DNL 0.15, 0.49 and 0.47 LSB and
INL 0.12, 2.29 and 3.56 LSB at tt, ss_cold and ff_hot (``signoff sim signoff/tiq_adc.toml array_dc``).

The low units are also slow at ss_cold. Below unit 11 the PMOS is held at its least width and lengthened up to
0.935 um, and below unit 18 the NMOS is held at 13 um, so these units run at less current than unit 16. In
adc_tran at ss_cold the main ramp reads code 0 up to 0.477 V and code 1 first at 0.483 V, against a static T_1
of 0.440 V, and unit 16 decides in 10.9 ns at 0.25 LSB overdrive (unit_tran, 2.6 ns at tt and 1.2 ns at ff_hot).

The short first stages match poorly. Their gate areas go down to 0.06 um2 (the PMOS of units 1 to 11) and
0.39 um2 (the NMOS of unit 31). The attempts below were run on the schematic array with ``signoff sim
signoff/tiq_adc.toml array_dc --corner ss_cold`` over 30 fixed-seed samples, and unit_dc at tt and ff_hot for
the current. The first cut's long devices gave 24 of 30.

5. The committed table (item 4). No sample of 30 is free of missing codes (3 to 8 missing codes a sample,
   DNL 1.45 to 4.14 LSB, on the extracted array). Over the samples the search ends at codes 48 to 63, and at 63 in
   3 of them.

6. Attempt 4, every first-stage width of the committed table doubled at the same lengths. 1 of 30 samples is
   free of missing codes (0 to 6 missing codes, DNL 1.32 to 2.99 LSB). The nominal array ends at code 61 with DNL
   1.13 and INL 4.00 LSB at ss_cold, and the search pins at code 63 in 12 of the 30 samples. The array draws
   589 uA at tt and 2.28 mA at ff_hot with vh at 0.71 V, against 297 uA and 1.12 mA for the committed table.

7. Attempt 5, the widths four times the committed table. 7 of 30 samples are free of missing codes (0 to 4
   missing codes, DNL 1.16 to 3.05 LSB). The nominal search pins at code 63 at ss_cold with DNL 1.35 and INL
   4.45 LSB, and in 17 of the 30 samples. The array draws 1.18 mA at tt and 4.54 mA at ff_hot.

The spread of the transition steps falls from 4.63 mV rms at twice the width to 3.39 mV at four times, close to
the 1/sqrt(2) that the gate area predicts. From the spread of each step, 25 of 30 needs about 12 to 16 times the
committed widths, which would draw about 3.5 mA at tt and 13.6 mA at ff_hot. Scaling the widths also moves the
thresholds, because they depend on width as well as on the ratio. At tt the largest step error of unit_dc grows
from 1.4 mV (committed) to 4.6 and 6.4 mV at twice and four times, and the search at ss_cold runs out of trim. A
table with that much area must therefore be made again by ``tools/unit_table.py``, and the regulator's pass
device, decap and ripple budget must carry the current. That was not done, and mismatch_yield stays open with
0 of 30.

2.5 Missing codes at the decoder's output
-----------------------------------------

The 01-generator takes the majority of three neighbouring register outputs, so output code k spans from the median
of T_(k-1), T_k and T_(k+1) to the next median, and two swapped transitions leave every output code present, one
of them narrow. The first measurement called a code missing wherever T_(k+1) <= T_k in unit order, which counts
the transitions rather than the codes that the converter outputs. array_dc and array_alone now read the committed
netlists of threg, onehot, encoder and outreg with the functions of the kit's cells (``tiq/decoder.py``), evaluate
them on every thermometer state that the threshold ramp passes through, and take each output code's width from
the input span over which it is output. The ramp is sampled every 0.2 mV (10 mV/us), and a code narrower than
that counts as missing, as does an end code that is never reached. A sample whose trim search ends at code 0 or 63
counts as not free. The unit-order count and the narrowest output code are recorded beside these rows with no
limit. At tt the nominal array gives the same figures as before (found code 40, DNL 0.15 LSB, INL 0.12 LSB), and
its narrowest code is 0.90 LSB wide.

1. With the planted fault copied_sizing_line, units 21 and 22 share one sizing line, and their transitions lie
   17 nV apart at tt. Counted in unit order, missing_codes failed or passed with the sign of that remainder. At
   the decoder's output code 21 is 17 nV wide, so it is missing and the DNL is 1.0 LSB whatever the sign. The
   fault is now judged by the dnl row, which reads 1.0, 1.0 and 1.46 LSB at tt, ss_cold and ff_hot on the patched
   copy, with one missing code at each corner, while the unit-order count reads 0 at tt and 1 at the other two
   corners (``signoff sim signoff/tiq_adc.toml array_dc --corner tt,ss_cold,ff_hot --samples 0`` on a patched copy,
   extracted array).

2. Over the 30 fixed-seed samples at ss_cold, with the regulator's three-finger mirror (section 2.3), the
   decoder's output leaves 4 samples free of missing codes (samples 6, 13, 14 and 20), where the unit-order count
   leaves none, with 3 to 7 units out of order in every sample. The other samples lose 1 to 5 codes. In samples 8,
   16, 22, 26 and 30 the narrowest code is 0.02 to 0.03 LSB wide (0.13 to 0.20 mV), under the ramp's resolution,
   and it counts as missing, while sample 14 keeps a code of 0.032 LSB (0.21 mV). The search ends at codes 49 to
   63, at 63 in samples 17, 18 and 25, which count as not free whatever their codes. The DNL at the decoder's
   output is 1.28 to 3.90 LSB. With the 28 um mirror the same samples gave 3 free at the output (samples 6, 13
   and 20), found codes 48 to 63 and the same three pinned samples. The figures come from ``signoff sim
   signoff/tiq_adc.toml array_dc --corner ss_cold`` on the extracted array. The mismatch_yield row needs 25 of
   30, and the array's area that it needs is taken up with the array's three-corner sizing (section 2.4).

3. With the lumped string ends (section 2.3, item 12) the string makes fewer mismatch draws, so the array's draws
   come in a new order and the 30 samples are new ones. In the ``signoff run`` of ``.ci/run`` on a clean clone,
   6 samples are free at the decoder's output (samples 11, 12, 16, 19, 22 and 28) and none in unit order, with 2
   to 8 units out of order a sample. The other samples lose 1 to 6 codes, and the narrowest code is at most 0.09
   LSB wide. The search ends at codes 47 to 63, at 63 in samples 9, 17, 18, 25 and 26, which count as not free.
   The DNL at the decoder's output is 1.00 to 3.38 LSB.

4. array_dc now also records, along the threshold ramp at the found code, the largest jump between successive
   output codes and the number of steps down (``tiq.measure.output_steps``, with known-answer tests on the
   majority model). In the ``signoff run`` of ``.ci/run`` on a clean clone of the committed array (extracted,
   samples with each unit's NMOS as two draws, section 2.8) the nominal array steps one code at a time at every
   corner. Over the 30 samples at ss_cold the largest jump is 3 codes in 7 samples, 2 in 15 and 1 in 8, and no
   sample steps down; 4 of 30 are free of missing codes, and the search ends at codes 47 to 63, at 63 in samples
   17, 18 and 25. No sample reads a jump like the 14 codes of Design review R18, whose swap the decoder's tests now
   drive directly: units 1 to 14, 17 and 18 high read 30, and units 1 to 11 and 14 to 16 high read 31
   (``tests/test_decoder.py``, listed misses until the output path is mended).

2.6 Speed of the low units
--------------------------

Below midscale the first-stage NMOS of each unit is the weak device. At its transition it sees the input itself
(T_1 is 0.400, 0.437 and 0.356 V at tt, ss_cold and ff_hot), so it works in weak inversion, and its width scales
its current and the capacitance of node a together. After a full-scale step node a starts at vrail or at 0 V and
must reach the trip of the booster's first inverter, which bounds a unit's decision time by t = C_a dV / I_net,
with I_net = (1 - exp(-Vov / (n Vt))) I_bal at an overdrive Vov and I_bal the first stage's current at its
transition. The figures of this section come from ``make bound`` (``tools/low_unit_bound.py``) on the sizing table and the
unit as they stood before the attempts of section 2.8 (one drain junction a NMOS finger, a standard NMOS in the
booster's first inverter), from the schematic of the unit on an ideal rail. Section 2.8 gives the same figures
for the committed unit. At each corner the rail is the one that puts T_16
on 0.55 V (1.4706, 1.5001 and 1.4947 V at tt, ss_cold and ff_hot), and every T_k is read there with the booster
and the whole array in place. The run takes about 260 s of CPU time.

The current per micron of nfet_01v8_lvt at Vgs = T_k, with Vds at the booster's trip and at the committed width
of 13 um, is given below against length for units 1, 4, 8 and 12 (nA/um).

================  =====  =====  =====  =====  =====  =====  =====
Unit, corner      0.3    0.4    0.6    0.7    0.8    1.2    2.0
================  =====  =====  =====  =====  =====  =====  =====
1, tt             41.2   50.6   51.6   51.9   51.4   50.0   44.4
4, tt             87.8   107    108    108    107    103    90.1
8, tt             233    277    276    275    270    255    215
12, tt            581    674    654    644    626    568    459
1, ss_cold        6.02   9.17   11.8   12.9   13.5   15.4   15.4
4, ss_cold        13.2   19.8   25.2   27.2   28.5   31.6   30.8
8, ss_cold        38.1   55.4   68.1   72.6   75.1   80.4   75.4
12, ss_cold       110    153    180    188    192    198    179
1, ff_hot         192    205    180    171    162    140    112
4, ff_hot         403    429    377    358    340    292    230
8, ff_hot         948    997    868    819    773    649    494
12, ff_hot        1953   2010   1708   1595   1490   1212   886
================  =====  =====  =====  =====  =====  =====  =====

At ss_cold the committed 0.3 um is the weakest length of the grid for every unit, and at tt every length from 0.4 to
0.8 um gives more. Over units 1 to 12 the length that gives the most current is 0.7 um up to unit 6 at tt and 0.4 um
from unit 8 up, 1.2 um at ss_cold (2 um for unit 1), and 0.4 um at ff_hot, where longer devices lose. For unit 1 it
gives 1.26, 2.56 and 1.07 times the current of 0.3 um at tt, ss_cold and ff_hot. A 1 um wide device starts lower
(24.1 and 2.32 nA/um for unit 1 at tt and ss_cold) and gains more, 1.54 and 3.6 times at 0.8 and 2 um.

The table below gives node a, the swing and the first-stage currents of unit 1. C_a comes from node a's
admittance at 1 MHz with the unit biased at its transition, vh held as an AC ground and the output loaded with
2 fF, and its parts from each device alone at the same levels. C_a of units 2 to 12 lies within 0.2 fF of unit
1's.

===============================================  ==================  ==================  ==================
Figure (unit 1)                                  tt                  ss_cold             ff_hot
===============================================  ==================  ==================  ==================
Booster trip, b = a (V)                          0.789               0.743               0.832
Swing from vrail down to the trip (V)            0.682               0.757               0.663
Swing from 0 V up to the trip (V)                0.789               0.743               0.832
C_a (fF)                                         14.3                16.3                12.5
C_a per um of NMOS width (fF)                    1.10                1.25                0.96
NMOS / PMOS / booster parts of C_a (fF)          8.42 / 0.25 / 5.65  9.04 / 0.26 / 6.99  7.74 / 0.25 / 4.53
Booster input with a at 0 V / vrail (fF)         1.30 / 1.54         1.29 / 1.50         1.33 / 1.67
Slope factor n at T_1                            1.51                1.45                1.58
I_bal (uA)                                       0.534               0.078               2.49
I_net at 1 LSB (uA)                              0.121               0.023               0.420
Net current at 1 LSB with a at vrail / 0 V (uA)  0.886 / 0.605       0.151 / 0.097       3.64 / 2.69
===============================================  ==================  ==================  ==================

The bound at 1 LSB in the slower direction and the simulated decision time are given below, with the simulated
time over the 8 ns that a step has at 100 MS/s (10 ns less the track settling). Each simulation drives vh
through 50 ohm, steps it from 0.71 V down to T_k - 1 LSB or from the lower of 0.39 V and T_1 - 20 mV up to
T_k + 1 LSB with the whole array on the trimmed rail, and times the unit's output at vdd/2 from the step's
mid-time.

====  ================  ================  ================  ==========  ==========  ==========
Unit  tt                ss_cold           ff_hot            tt          ss_cold     ff_hot
      bound / sim (ns)  bound / sim (ns)  bound / sim (ns)  sim / 8 ns  sim / 8 ns  sim / 8 ns
====  ================  ================  ================  ==========  ==========  ==========
1     93.4 / 38.3       542 / 185         24.8 / 11.5       4.79        23.2        1.43
2     72.7 / 29.7       421 / 144         19.4 / 8.91       3.71        18.0        1.11
4     44.8 / 18.0       255 / 84.7        12.2 / 5.58       2.25        10.6        0.70
6     28.2 / 10.9       144 / 46.1        8.14 / 3.67       1.36        5.76        0.46
8     17.8 / 6.79       89.7 / 28.1       5.44 / 2.45       0.85        3.51        0.31
10    11.4 / 4.41       52.7 / 16.4       3.94 / 1.78       0.55        2.05        0.22
12    7.54 / 2.88       33.1 / 9.90       2.83 / 1.30       0.36        1.24        0.16
16    3.60 / 1.36       18.0 / 4.87       1.42 / 0.760      0.17        0.61        0.09
====  ================  ================  ================  ==========  ==========  ==========

Of the units simulated, units 8 to 16 decide within one period at tt, unit 16 alone at ss_cold, and units 4 to
16 at ff_hot. Unit 1 needs 4.8, 23 and 1.4 times the budget, and unit 12 misses at ss_cold by 1.24 times. With
C_a as it is, the best length's current would still leave unit 1 at about 3.8 and 9 times the budget at tt and
ss_cold. unit_tran reads unit 1 at 56, 266 and 17 ns at 1 LSB on the extracted array (section 2.2, item 10).

The bound lies 2.2 to 4.3 times above the transistors for units 1 to 12, and orders the units and corners as they
do. It takes the net current at the transition for the whole swing, while the device that loses starts with no
voltage across it. With a at vrail the PMOS carries nothing, and unit 1's net current is 7.3 times I_net at tt. With
a at 0 V the NMOS carries nothing (5.0 times). The booster's share of C_a is mostly the Miller gain of its first
inverter near the trip, where its input takes 5.5 fF at tt against 1.3 to 1.5 fF with a at either end. At 0.25 and
0.5 LSB the bound is 3.5 to 3.8 and 1.8 to 1.9 times its 1 LSB figure.

2.7 The transistors' near-Nyquist codes
---------------------------------------

adc_tran quantises 32 samples of a near-Nyquist sine (15 cycles in 32 samples, 0.39 to 0.71 V) at 100 MS/s on the
transistors, with the logic, after its ramps. ``tiq/adc_tran.py`` reads them against the endpoint line, the ideal
quantiser whose transitions run evenly from T_1 to T_31. In the runs of this section those endpoints came from the
same run's slow ramps, and since section 2.10 from the static transfer at the found code. A sample is judged when
its input lies in [T_1, T_31], where the line's code says how far the input lies. Beyond the endpoints the line
reads 0 or 31 however far out the input is, so those samples are left out and counted. The post prints the number
judged and left out, the number of judged samples whose code differs from the line's, the largest difference with
its sign, and the worst bottom sample that follows a top one: a judged sample in the lower third of [T_1, T_31]
whose preceding sample lies in the upper third, with its input, its code and the line's code. Beside them it prints
an SNDR from the 32 codes (a least-squares sine of the known frequency plus DC, the rest counted as noise) and the
same estimate on the line's codes for the same samples, and says that both are estimates from 32 samples. These are
recorded rows of ``signoff/tiq_adc.toml`` (sine_judged, sine_codes_off, sine_largest_error, sine_worst_bottom_v,
sine_worst_bottom_code, sine_sndr and sine_sndr_ideal), at every corner. ``tests/test_adc_tran.py`` gives the known
answers: an ideal quantiser's codes differ nowhere, a shift of +5 codes on the bottom samples is found and named as
the worst bottom sample, a sample outside the endpoints is left out and counted, and a garbled or short waveform
file fails.

The starting point is the table of architecture section 9 (Revision after the transistor sine), which judged all
32 samples against the line, on the circuits before section 2.8:

=======  ====================  ==================  =================================  ==========  =============
Corner   Samples off the line  Largest code error  Bottom samples after a top sample  SNDR, est.  Ideal, est.
=======  ====================  ==================  =================================  ==========  =============
tt       24 of 32              +6                  read 5 to 7 against 0 to 3         18.0 dB     27.8 dB
ss_cold  23 of 32              +11                 read 8 to 11 against 0             13.2 dB     13.9 dB
ff_hot   32 of 32              +5                  2 to 3 high, as the static bow     20.2 dB     27.4 dB
=======  ====================  ==================  =================================  ==========  =============

The post script, with every sample judged, gives the same counts and largest errors at tt and ss_cold on those
runs; ff_hot was not read that way.
Judged within [T_1, T_31], the same circuits give the figures below (adc_tran at tt and ss_cold, 100 MS/s, from
``signoff sim signoff/tiq_adc.toml adc_tran --samples 0``, schematic blocks and extracted array, read with the
present post script). At ss_cold 20 of the 32 samples lie outside the corner's endpoints (0.466 to 0.639 V), so
few are judged there.

=============================================  ======================  ======================
Figure (circuits before section 2.8)           tt                      ss_cold
=============================================  ======================  ======================
Samples judged / left out                      23 / 9                  12 / 20
Judged samples off the line                    19                      12
Largest error (codes)                          +5                      +10
Worst bottom sample after a top one            0.4215 V, code 7 vs 2   0.4677 V, code 11 vs 1
SNDR estimate, transistors / ideal (dB)        18.05 / 27.83           13.17 / 13.85
=============================================  ======================  ======================

Every bottom sample after a top one reads high at both corners: the low units do not fall back within one period
after the input leaves the top of the span (section 2.6), and the line's T_1 comes from slow ramps that do not
see that lag.

On the committed circuits (section 2.8), the ``signoff run`` of ``.ci/run`` on a clean clone gives the figures
below at every corner, with the ideal quantiser's estimate beside the transistors'.

=============================================  ======================  ======================  ======================
Figure (committed circuits, CI)                tt                      ss_cold                 ff_hot
=============================================  ======================  ======================  ======================
Samples judged / left out                      22 / 10                 12 / 20                 32 / 0
Judged samples off the line                    17                      12                      32
Largest error (codes)                          +4                      +10                     +5
Worst bottom sample after a top one            0.4425 V, code 8 vs 4   0.4677 V, code 11 vs 1  0.3902 V, code 4 vs 2
SNDR estimate, transistors / ideal (dB)        19.59 / 28.03           13.51 / 14.07           21.47 / 27.30
=============================================  ======================  ======================  ======================

At ff_hot every sample is judged and every one is off the line, most by the static bow of the transfer (INL
3.74 LSB at the found code, array_dc), and the worst bottom sample reads only 2 codes high.

2.8 Three attempts on the low units
-----------------------------------

Architecture section 9 names three levers for units 1 to about 12: the first-stage NMOS at the length that gives
the most current per micron at the unit's transition, at constant gate area; drains shared between the NMOS
fingers; and the booster's first-inverter trip moved toward the level from which the slow transition starts. The
slow direction of these units is the step down (unit_tran, both directions timed): vh falls from 0.71 V past
T_k, node a starts near 0 V, where the NMOS held it, and rises on the PMOS's net current to the booster's trip,
0.79 V at tt. A lower trip shortens that swing and lengthens the other, from vrail down, which is the faster one.

Each attempt refitted the units it changed to their tt targets with ``tools/unit_table.py --refit --write`` (each
PMOS's W/L by a bracketed search, its width at the floor and its length at least 10 nm clear of the kit's bin
edges at 0.18, 0.25, 0.5 and 1 um; a unit whose PMOS length then stops just under a bin edge keeps it and is
trimmed on its NMOS width), was drawn again with ``make layout`` (DRC and LVS clean in ``signoff run
signoff/tiq_array.toml``), and was judged with ``signoff sim signoff/tiq_adc.toml BENCH --samples 0`` on the
extracted array: unit_tran, th_tran and array_dc at tt, ss_cold and ff_hot, and adc_tran at tt and ss_cold at
100 MS/s. The track phase stays at 50 %. The aim was unit 1's slower direction at 1 LSB after a full-scale step
three times shorter at tt and two and a half times shorter at ss_cold than the 56 and 266 ns before, with kick_mv
no larger at any corner.

1. Attempt 1, drains shared. Each first-stage NMOS is drawn as two fingers of w_n/2 either side of one 0.28 um
   drain column, so node a carries one drain junction where it carried one a finger, and the netlist's drain and
   source areas and perimeters are the drawn ones (``spice/tiq_unit.spice``). The PMOS's areas follow the drawn
   0.265 um end columns. The array's height fell from 29.67 to 23.67 um. The kit chooses the model bin of each
   instance by its own width, so the half-width fingers changed every NMOS's strength a little, and the refit moved
   the upper units' PMOS widths by up to 15 % (unit 24 from 4.07 to 3.445 um). Unit 7's PMOS length had sat on
   the 0.25 um bin edge. The first refit could not place T_7 with a PMOS length clear of the edge: its target
   falls in the step that the model takes at the edge, so the search stopped more than three times its 0.3 mV
   tolerance off. The refit now keeps such a PMOS just under the edge, where it tracks its neighbours over the
   corners, and trims the unit on its NMOS width, so unit 7 takes 0.240 um and 13.81 um of NMOS width.

2. Attempt 2, attempt 1 with the NMOS of units 1 to 12 at 0.65 um and 6.0 um wide, the same gate area as 13 um at
   0.3 um. Units 1 to 12 then differ in length from unit 13 up, so they shift apart over the corners: on the
   extracted array the DNL at the found code was 2.43 LSB at ss_cold, and at ff_hot 1.0 LSB with 2 missing codes,
   at the step between units 12 and 13 and where the longer PMOS of units 1 and 2 crosses the 1 um bin (array_dc).
   The schematic array gave 2.43 and 1.85 LSB. It is not adoptable on the dnl and missing_codes rows.

3. Attempt 3, attempt 1 with the booster's first NMOS an nfet_01v8_lvt of the least size (0.42 / 0.15 um, against
   a standard 0.84 / 0.15 um device), which lowers the trip that node a rises to (0.767 against 0.789 V at tt in
   ``make bound``) and takes the booster's part of node a's capacitance from 5.65 to 3.27 fF at tt (the same
   run, mostly the first inverter's Miller gain near its trip). A pfet_01v8_hvt in the same
   inverter, the other way to lower the trip, stopped ngspice's model check at ss. The layout draws the lvt
   implant 0.2 um round that device's gate and diffusion.

The table gives the figures of the circuits before and of each attempt, all on the extracted array. Before the
attempts, unit_tran's unit 1, 16 and 31, th_tran and array_dc come from the CI run of section 2.2's last item,
the slowest of units 2 to 12 from ``signoff sim signoff/tiq_adc.toml unit_tran --samples 0`` on the same
circuits, and adc_tran from section 2.7. The attempts' figures come from ``signoff sim ... --samples 0``, with adc_tran at 100
MS/s only. In the sine rows, "17 of 22" counts the judged samples whose code is off the line.

=============================================  ===================  ===================  ===================  ===================
Figure, tt / ss_cold / ff_hot                  Before               1, drains            2, drains, length    3, drains, booster
=============================================  ===================  ===================  ===================  ===================
Unit 1, 1 LSB, slower direction (ns)           55.8 / 266 / 16.9    47.0 / 226 / 14.2    66.2 / 195 / 24.3    45.0 / 219 / 13.4
Unit 1, 0.25 LSB (ns)                          116 / 592 / 33.0     97.8 / 506 / 27.9    147 / 443 / 51.4     94.6 / 495 / 26.1
Slowest of units 2 to 12, 1 LSB (ns), unit 2   43.4 / 207 / 13.1    36.5 / 176 / 11.0    51.5 / 175 / 17.8    34.7 / 169 / 10.4
Unit 16, 0.25 LSB, decision_time (ns)          2.58 / 10.9 / 1.22   2.32 / 9.86 / 1.10   2.32 / 9.83 / 1.11   2.21 / 9.08 / 1.09
Unit 16 / 31, 1 LSB, tt (ns)                   1.91 / 1.79          1.75 / 1.72          1.66 / 1.71          1.69 / 1.60
Unit 16 / 31, 1 LSB, ss_cold (ns)              7.11 / 10.0          6.35 / 10.0          6.25 / 9.97          5.97 / 9.14
kick_mv (mV)                                   8.85 / 11.9 / 2.60   8.36 / 12.3 / 2.15   5.88 / 8.23 / 2.36   8.27 / 12.4 / 2.10
track_tau (ns)                                 0.30 / 0.35 / 0.31   0.30 / 0.35 / 0.30   0.30 / 0.34 / 0.30   0.30 / 0.35 / 0.30
array_dc DNL at the found code (LSB)           0.14 / 0.52 / 0.47   0.08 / 0.47 / 0.60   0.16 / 2.43 / 1.00   0.08 / 0.54 / 0.56
array_dc INL at the found code (LSB)           0.12 / 2.27 / 3.59   0.10 / 2.16 / 3.68   0.11 / 2.03 / 3.95   0.10 / 2.21 / 3.74
adc_tran T_1, tt / ss_cold (V)                 0.41125 / 0.46625    0.41125 / 0.46375    0.41375 / 0.46375    0.40875 / 0.46375
adc_tran ramp error, tt / ss_cold (LSB)        0.41 / 1.97          0.35 / 2.27          0.65 / 2.27          0.50 / 2.24
Sine, judged samples off, tt / ss_cold         19 of 23 / 12 of 12  18 of 22 / 12 of 12  17 of 21 / 12 of 12  17 of 22 / 12 of 12
Sine, largest error, tt / ss_cold (codes)      +5 / +10             +4 / +10             +6 / +11             +4 / +10
Sine, worst bottom code vs line, tt / ss_cold  7 vs 2 / 11 vs 1     8 vs 4 / 11 vs 1     7 vs 1 / 12 vs 1     8 vs 4 / 11 vs 1
Sine SNDR estimate, tt / ss_cold (dB)          18.05 / 13.17        18.80 / 13.56        18.30 / 12.99        19.59 / 13.51
Ideal quantiser's estimate (dB)                27.83 / 13.85        27.54 / 13.96        25.92 / 13.96        28.03 / 14.07
=============================================  ===================  ===================  ===================  ===================

Attempt 3 is committed. It shortens unit 1's slower decision at 1 LSB after a full-scale step by 1.24, 1.21 and
1.26 times at tt, ss_cold and ff_hot, the slowest of units 2 to 12 by 1.25, 1.22 and 1.26 times, and unit 16's
decision_time figure by 1.17, 1.20 and 1.12 times. On the sine at tt its largest error is +4 against +5 codes, and
its SNDR estimate is 1.5 dB higher. No attempt reaches the aim of three times at tt and two and a half times at
ss_cold. Attempt 2, the only one with a smaller kick, is the slowest at tt and loses the dnl and missing_codes
rows.

Attempt 3 misses the kick aim at ss_cold, 12.4 against 11.9 mV (0.44 mV more), and meets it at tt and ff_hot. The
cause was not analysed. It also moves three missed figures the wrong way. The INL at the found code at ff_hot goes
from 3.59 to 3.74 LSB, with attempt 1's refitted table (3.68 LSB), whose upper PMOS widths moved with the NMOS
fingers' model bin. adc_tran's ramp error goes from 0.41 to 0.50 LSB at tt and from 1.97 to 2.24 LSB at ss_cold.
In both runs the worst sample is the main ramp's first, which follows the step down from the top of the span: it
reads code 0 at 0.4135 V at tt, 1.5 LSB above the line's T_1, and at 0.477 V at ss_cold, 3.2 LSB above it. The
faster units read T_1 lower on the slow ramps (0.40875 against 0.41125 V at tt, 0.46375 against 0.46625 V at
ss_cold), closer to the static 0.400 and 0.437 V, and the main ramp's start still lags, so that lag lies further
from the line. The function_tt row stays met at 0.50 LSB.

``make bound`` on the committed unit and table (schematic unit on an ideal rail, 197 s of CPU time) gives the
figures below, beside those of section 2.6 for the unit before.

==================================================  ==================  ==================  ==================
Figure (unit 1), before / committed                 tt                  ss_cold             ff_hot
==================================================  ==================  ==================  ==================
Booster trip, b = a (V)                             0.789 / 0.767       0.743 / 0.740       0.832 / 0.813
C_a (fF)                                            14.3 / 9.79         16.3 / 10.60        12.5 / 8.79
NMOS / booster parts of C_a (fF)                    8.42 / 5.65,        9.04 / 6.99,        7.74 / 4.53,
                                                    6.27 / 3.27         6.59 / 3.76         5.90 / 2.65
I_bal (uA)                                          0.534 / 0.517       0.078 / 0.074       2.49 / 2.50
Simulated decision, 1 LSB, slower direction (ns)    38.3 / 29.1         185 / 142           11.5 / 8.66
Units of 1, 2, 4, ..., 12, 16 within 8 ns           8 to 16 / 8 to 16   16 / 12 and 16      4 to 16 / 2 to 16
==================================================  ==================  ==================  ==================

On the committed unit, unit 1 needs 3.6, 18 and 1.08 times the 8 ns that a step has at 100 MS/s, unit 6 just
misses at tt (8.37 ns) and unit 12 just fits at ss_cold (7.80 ns). The levers act on node a's capacitance and
swing, which they cut by 1.46 and 1.03 times at tt, and not on the current that charges it. What is left of C_a
is mostly the NMOS's own drain junction and gate-drain overlap (6.27 of 9.79 fF at tt), which scale with its
width as its current does, so the width buys nothing. The length that gives the most current per micron at the
unit's own width gives 1.27 times at tt and 2.5 times at ss_cold (0.7 and 1.2 um, same run), but at constant gate
area the width and the current fall with length, attempt 2 gained nothing at tt, and a length apart from the
upper units' costs the dnl row at the corners. With the specified topology, a first-stage NMOS driven by the input
itself, unit 1 therefore stays several periods slow at tt and about twenty at ss_cold, and the sndr and ramp rows
at ss_cold that depend on it stay pending (section 3.1).

The change costs little run time. unit_tran at tt took 144 s of CPU time before it timed units 2 to 12, 176 s
with them, and 183 s on the committed array, and adc_tran at tt and 100 MS/s 1842 s on the circuits before the
change and 1883 s on the committed ones (``signoff sim ... --corner tt --samples 0``, the five runs side by side on
an otherwise idle machine). The ``.ci/run`` of the committed circuits on a clean clone took 2542 s and 268 CPU-min,
against 4936 s and 477 CPU-min recorded in section 2.2, item 12; the adc_tran run of the circuits before the change
took 31 min here against 49 to 62 min then, so most of that difference is the machine's, not the change's.

One failure came with the change. ``tests/faults/copied_sizing_line.patch`` was made again on the new table, and
the command that wrote it read its own first lines from the file it was writing, so they were lost. The first CI
run of the change stopped in the faults check, which requires a planted bug to say in its first lines that it is
a deliberate test bug. The lines are back, and the patched copy still reads DNL 1.0, 1.0 and 1.25 LSB with one
missing code at tt, ss_cold and ff_hot (``signoff sim signoff/tiq_adc.toml array_dc --samples 0`` on a patched
copy).

2.9 Sizing at three corners
---------------------------

Architecture section 8 asks for the table to be sized at tt, ss_cold and ff_hot at once, with unit 16's corner
rails in the valley where the other units can follow it, inside the trim with the regulator's corner error and
mismatch to spare, every first-stage gate at least about 0.5 um2, and the low units' structure and speed kept.
``tools/three_corner.py`` does this fit. It simulates every unit whole (booster included, the NMOS as two fingers on
one drain) on an ideal rail. Each unit gets candidates on a grid of lengths (NMOS 0.15 to 1.2 um, PMOS 0.15 to
1.6 um, all at least 10 nm from the kit's bin edges) and, above the low units, of the current that the held device
carries at tt (5 and 13 uA); each candidate's other width is trimmed by secant steps until its transition lies
within 0.3 mV of T_k at tt on 1.4707 V. The transition is read where node a crosses the booster's trip (the level
that puts t at vdd / 2, from a deck of the booster alone), so 0.5 mV steps of vh keep it exact; on the committed
table this reading gives the same INL as a 0.1 mV sweep of t (2.40 and 3.69 LSB at ss_cold and ff_hot). Each
candidate's transition is then read at three rails a corner and fitted as a quadratic. A candidate of unit 16
fixes the rails that hold it at 0.55 V at ss_cold and ff_hot; for each such pair the candidates of units 1 and 31
give the endpoint lines, and every other unit keeps the candidate nearest them. Unit 16's own distance from the
lines counts, since the calibration holds it at 0.55 V, and its four neighbours each side are aimed at a part of
that distance falling linearly away from it, so that its step is spread (DNL). A round at 20 nm round the chosen
lengths follows. ``make three-corner`` runs it with ``--valley``, about 15 min on seven cores, and prints the least
worst INL for every candidate of unit 16 against its rails (with the defaults' current floor and taper; the
valley below was printed without them, and with them the straight end reads 0.33 to 0.36 LSB at the same rails); ``--check`` reports the committed table.

The figures below name their source: "ideal rail" is the script's own decks on the schematic unit, "extracted" is
``signoff sim signoff/tiq_adc.toml BENCH --corner tt,ss_cold,ff_hot --samples 0`` with the array drawn by ``make
layout`` and extracted, the regulator as schematic. Figures of the committed table come from the ``.ci/run`` on a clean clone of the committed circuits: on an
ideal rail (unit_dc, extracted array) unit 16 needs 1.4710, 1.4993 and 1.5047 V, the INL there is 0.08, 2.41 and
3.70 LSB and the DNL 0.08, 0.54 and 0.48 LSB, and the array draws at most 307, 44 and 1,133 uA, against INL 0.10,
2.21 and 3.74 LSB with the regulator at the found code (array_dc). unit_dc's new rows cost about 240 s of CPU
time over the three corners.

**The valley.** With the low units' NMOS free in length (0.15 to 0.3 um, 13 um wide), the search over the screened
grid gives, on an ideal rail (``tools/three_corner.py --valley --least-current 0 --taper 1e-9 --rounds 0``, that is
with no current floor and no taper, as the search was first run; with ``--reuse`` on the same grid it prints these
rows again):

=====================  =====================  ==============================  ===========================
ss_cold rail (V)       ff_hot rail (V)        Unit 16, NMOS / PMOS (um)        Least worst INL (LSB)
=====================  =====================  ==============================  ===========================
1.4803                 1.4975                 13 / 0.15, 10.77 / 0.20           3.39
1.4892                 1.4445                 13 / 0.165, 11.63 / 0.22          2.65
1.4986                 1.4550                 7.01 / 0.20, 2.65 / 0.20          2.05
1.5048                 1.4276                 7.01 / 0.20, 4.47 / 0.22          1.37
1.5092                 1.4182                 6.47 / 0.22, 4.28 / 0.22          1.05
1.5122                 1.4016                 13 / 0.22, 12.73 / 0.22           0.78
1.5259                 1.3872                 4.88 / 0.30, 3.90 / 0.22          0.35
1.5322                 1.3699                 12.69 / 0.30, 15.90 / 0.22        0.28
1.5408                 1.3652                 11.36 / 0.40, 10.14 / 0.20        0.31
=====================  =====================  ==============================  ===========================

A straight table (within 0.35 LSB) needs unit 16 at about 1.53 V at ss_cold and 1.37 to 1.39 V at ff_hot, a
spread of about 150 mV. The committed regulator's corner error leaves code 63 at about 1.53 V at ss_cold and code 0
at 1.37 to 1.41 V at ff_hot, depending on vh (section 2.3's table), so that pair lies at or beyond both ends of the reach with
nothing left for the regulator's sigma of 16.2 mV (about four trim codes). The valley of architecture section 8
(1.50 and 1.40 V, 1.48 and 1.44 V) was found with every unit's lengths free. The screened grid points to the top of the span:
at ss_cold the PMOS of the upper units sits near threshold on rail - T_k, so T_31 can reach the endpoint line only
with a high rail, while at ff_hot the same PMOS is strong and needs a low one.

**Three fits on the transistors.** All with every first-stage gate at least 0.5 um2 and the fit's rails held at
most 1.51 V at ss_cold and at least 1.41 V at ff_hot.

1. Fit 1, the low units' NMOS kept at 13 um by 0.3 um. Searched over the screened grid, no table inside that reach
   comes within 2.4 LSB (2.41 LSB with rails of 1.509 and 1.418 V, 3.42 LSB at 1.499 and 1.455 V, ideal rail):
   the low units' corner shift is the 0.3 um NMOS's, and the units that track it put unit 16's rails near 1.54
   and 1.37 V. This fit was not carried to the transistors.

2. Fit 2, the low units' NMOS 0.15 to 0.2 um at 13 um, the upper units at 5 or 13 uA (``--least-current 0``). Rails
   1.5094 and 1.4190 V, ideal-rail INL 0.97 and 1.03 LSB, DNL 0.68 and 0.60 LSB. Extracted: array_dc INL 0.09,
   0.84 and 1.34 LSB and DNL 0.03, 0.69 and 0.61 LSB at the found codes 36, 58 and 7, DRC and LVS clean (``signoff
   run signoff/tiq_array.toml``, array 146.7 x 48.4 um, PMOS up to 33 um wide). But unit_tran gives
   decision_time 5.31, 38.7 and 1.68 ns, unit 16 at 1 LSB 3.20, 20.8 and 1.24 ns, and unit 1's slower direction at
   1 LSB after a full-scale step 31.7, 279 and 8.26 ns, the slowest of units 2 to 12 (unit 2) 25.6, 275 and
   5.58 ns, against 2.21, 9.08 and 1.09; 1.69, 5.97 and 0.94; 45.0, 219 and 13.4; 34.7, 169 and 10.4 ns on the
   committed table. Unit 16 carries 5.6 uA at tt.

3. Fit 3, fit 2 with the units above 12 at 7 uA or more at tt (the script's defaults). Rails 1.5078
   and 1.4217 V. Ideal rail (unit_dc): rail 1.4710, 1.5080 and 1.4212 V, INL 0.03, 1.09 and 1.09 LSB, DNL 0.03,
   0.66 and 0.61 LSB, largest array current 106, 16 and 451 uA. Extracted: array_dc INL 0.14, 0.92 and 1.51 LSB,
   DNL 0.04, 0.72 and 0.61 LSB, found codes 37, 58 and 9, endpoint LSB 9.97, 5.82 and 18.0 mV; unit_tran
   decision_time 3.78, 28.3 and 1.22 ns, unit 16 at 1 LSB 2.44, 15.6 and 1.01 ns, unit 31 at 1 LSB 3.30, 14.3 and
   1.45 ns (against 1.60, 9.14 and 0.75), unit 1 at 1 LSB 31.4, 284 and 8.17 ns, unit 2 25.4, 278 and 5.51 ns.
   The array is 145.4 x 48.4 um (``make layout``); its DRC and LVS were not run.

Neither fit 2 nor fit 3 is committed. Both straighten the transfer (INL at ff_hot from 3.74 to 1.3 to 1.5 LSB with
the regulator), but both lose the decision_time row at tt, met now at 2.21 ns against 3.0 ns, and slow the low units
at ss_cold by 27 to 64 % against the 10 % that the low units' speed allows. Two causes act together. The gate-area
floor and the longer PMOS (0.2 to 0.24 um, where the kit's pfet carries about a sixth of its current per micron
at 0.15 um: unit 16 needs 10.8 um at 0.2 um for the 17 uA that 1.67 um carries at 0.15 um) put 8 to 33 um of PMOS
drain on node a where the committed table has 1.7 to 7.5 um, at the same or less current. And the short NMOS that lets the low units track the upper ones carries less current per micron at
ss_cold than the 0.3 um one. The search also leaves unit 16's found code at 58 at ss_cold, five codes from the top,
about one sigma of the regulator's mismatch, so samples would pin there. No mismatch samples were run on fits 2
and 3, and adc_tran was started on fit 2 and stopped before it ended.

A straight table that keeps the decision times therefore needs rails that the regulator does not reach: its corner
error (about -80 mV at ss_cold at code 63, +19 to +62 mV at ff_hot at code 0) must come down before the array can take the valley of the
table above, and that is the regulator's work. Until then the committed table stays, and inl (stretch), ramp at
ff_hot and sndr at ff_hot stay pending with this analysis. The fit costs about 15 min on seven cores and runs
outside CI.

Failures met on the way:

1. The first fit drew each corner's line through unit 16 with a free LSB. The INL row's line passes through T_1 and
   T_31, so a table on that line could lie 4 LSB off the row's (ideal rail 4.13 and 3.87 LSB, DNL 2.25 and
   1.19 LSB at ss_cold and ff_hot). The search now takes its lines from the candidates of units 1 and 31.
2. With the lines right, the least worst INL left unit 16 alone about 1 LSB from its neighbours, with DNL 0.93 and
   1.05 LSB on an ideal rail. Its neighbours are now aimed part of the way towards it (``--taper``), which gave DNL
   0.68 and 0.60 LSB at the same worst INL.
3. The INL line added to unit_dc first read a vector of an earlier analysis, which ngspice no longer saw, and the
   run printed no INL row. The deck now makes its own index vector.
4. The valley listing stopped on a candidate of unit 16 whose rail lies outside the swept rails, and a 10 min
   screening was lost. Such candidates are now skipped, and the screened grid is kept for ``--reuse``.

2.10 The ramp row against the static transfer
---------------------------------------------

adc_tran took the endpoints of the ramp row's line from slow ramps of 2.5 mV a sample in the same transient. Those
ramps lag as the main ramp does, T_1 at 0.40875 to 0.41125 V against a static 0.400 V at tt, so the line moved up
with the lag and hid most of it: the row read 0.50 LSB at tt. The bench now takes T_1 and T_31 from the static
transfer at the run's found code. tiq/adc_tran.py runs the converter's deck, then a 10 mV/us threshold ramp of the
regulator and extracted array at the code that the converter's own search found, decoded through the output path,
and a track-and-hold run with the array and threg as loads that holds vin at those T_1 and T_31 for six samples each
and reads the pedestal (-0.05 to -0.76 mV in the CI run below) as th_tran does. The endpoints are referred to vin
through it. The error is the distance of each sample's position on that line from its code's interval, as before,
and the sine's figures use the same line. The outer slow ramps gave only the endpoints and are gone, so the run
simulates 320 clock periods at 100 MS/s against 528. The main ramp was already one straight segment through the
track phases, and stays so.

On the circuits before this section the corrected measure reads 1.15 LSB at tt and 100 MS/s and 1.11 LSB at
125 MS/s (``signoff sim signoff/tiq_adc.toml adc_tran --corner tt --samples 0``, extracted array, trim code 37).
The worst sample is the main ramp's at 0.4135 V, which still reads code 0 about 1.1 LSB past T_1.

**Cause.** On a rising ramp node a of a low unit sits near vrail until the input is within a few mV of T_k, then
falls to the booster's trip on the first stage's net current. That current is the NMOS's at the input itself,
0.52 uA for unit 1 at its transition at tt (``make bound``), and node a holds about 9.8 fF on the schematic plus
about 4.7 fF of wiring on the extracted array, of which the booster input and the wiring are more than half. The
figures below come from a scratch deck of the track-and-hold, the array and threg on an ideal rail of 1.4699 V at
tt, which ramps the input at 6.35 mV a sample from eight starting phases and brackets each unit's lag, the input
past its static T_k at which it first reads high, to within 0.08 LSB. The schematic variants carry a capacitor on
node a for the wiring.

============================================================  ================  ================
Variant (tt, ideal rail)                                      Unit 1 lag (LSB)  Unit 2 lag (LSB)
============================================================  ================  ================
Committed array, extracted                                    1.34 to 1.42      1.14 to 1.22
Schematic, 4.7 fF on node a                                   1.36 to 1.44      1.16 to 1.24
Schematic, 1.5 fF on node a                                   1.04 to 1.12      0.92 to 1.00
Booster trip at 0.905 V, 4.7 fF                               1.18 to 1.26      1.04 to 1.11
Extracted, 1 pF more on vh, three phases                      1.33 to 1.54      0.97 to 1.18
Units 1 to 4 at 26 um, 0.3 um, 4.7 fF                         1.07 to 1.14      0.84 to 0.92
Units 1 to 4 at 39 um, 0.3 um, 2 fF                           0.83 to 0.91      0.69 to 0.77
Units 1 to 5 at 39, 39, 39, 26, 19.5 um, 0.4 um, 2.5 fF       0.75 to 0.83      0.63 to 0.71
Units 1 to 5 at 39, 37, 32, 25, 18 um, 0.4 um, extracted      0.83 to 0.91      0.69 to 0.77
============================================================  ================  ================

The booster trip of 0.905 V comes from an nfet_01v8 of 0.42 / 0.15 um and a pfet_01v8 of 1.26 / 0.15 um in its first
inverter. The hold capacitor's kick is not the cause. A higher booster trip shortens the swing from vrail but
lengthens the one from 0 V after a full-scale step down, which the low units' structure shortened (section 2.8). The
lever that serves both directions is more current at the same fixed capacitance, a wider NMOS, and 0.4 um adds about
a quarter to the current per micron at tt while it still shifts with the upper units over the corners (section 2.6's
table). With the committed devices below, DC sweeps of the schematic array on the ideal rail that puts unit 16 at
0.55 V give DNL 0.54 and 0.48 LSB at ss_cold and ff_hot, as before, with the steps of units 1 to 6 within 0.39 LSB
(scratch decks).

**Attempt 1, committed.** Units 1 to 5 take the NMOS widths 39, 37, 32, 25 and 18 um at 0.4 um, about four times
unit 1's current at its transition (1.97 against 0.52 uA at tt, tools/unit_table.py and ``make bound``), and their
PMOS were trimmed back onto T_k at the least width and 0.265 to 0.37 um (``tools/unit_table.py --refit --low-widths
39,37,32,25,18 --ln-low 0.4 --last 5 --write``). Their fingers set the NMOS band at 19.5 um. Every first-stage drain
column is drawn on li with one mcon down to its comb, and a unit whose NMOS spans half the band or more takes net a
from the top of its drain column to the booster, so node a carries 4.5 to 4.7 fF of wiring on units 1 to 4 and 5.1
to 5.5 fF on the others (4.7 to 5.1 fF before). The array is 145.0 x 35.9 um, DRC and LVS clean (``signoff run
signoff/tiq_array.toml --only drc,lvs``). At tt on the extracted array adc_tran reads 0.48 LSB at 100 MS/s and 0.85
LSB at 125 MS/s against the static line, and ``signoff sim`` gives the figures below.

==============================================  ====================  ====================
Figure, tt / ss_cold / ff_hot                   Before                Attempt 1
==============================================  ====================  ====================
adc_tran ramp error at tt, static line (LSB)    1.15                  0.48
adc_tran ramp error at tt, 125 MS/s (LSB)       1.11                  0.85
array_dc DNL at the found code (LSB)            0.08 / 0.54 / 0.56    0.08 / 0.55 / 0.55
array_dc found code                             38 / 56 / 34          38 / 56 / 34
Unit 1, 1 LSB after a full-scale step (ns)      45.0 / 219 / 13.4     25.7 / 99.1 / 8.89
decision_time (ns)                              2.21 / 9.08 / 1.09    2.25 / 9.20 / 1.12
track_tau (ns)                                  0.30 / 0.34 / 0.30    0.37 / 0.42 / 0.37
kick_mv (mV)                                    8.27 / 12.4 / 2.10    13.1 / 14.6 / 2.07
==============================================  ====================  ====================

The ramp row holds at tt. Its figure depends on where the main ramp's samples fall: the lag of unit 1 lies between
0.83 and 0.91 LSB in the scratch deck, and the bench's samples at 0.4008 and 0.4071 V straddle T_1. The wider
NMOS's overlap capacitance raises the held input's kick after a full-scale step at tt and ss_cold.

The ``.ci/run`` on a clean clone of the committed circuits (commit c29993b) gives the ramp row 0.48, 3.57 and
3.52 LSB at tt, ss_cold and ff_hot, and 0.85, 3.86 and 3.49 LSB at 125 MS/s. At ss_cold the main ramp reads code 0
up to 0.458 V against a static T_1 of 0.439 V and its codes trail the line by three to four codes up to about
0.58 V, so the low units are still slow there. At ff_hot the codes lie two to four above the line, the INL at the
found code (3.69 LSB, array_dc). Every row that held before holds at the same corners: dnl 0.08, 0.55 and 0.55
LSB, no missing code, found codes 38, 56 and 34, cal_midscale 0.05 LSB and cal_clocks 148 at every corner, power
1.72 mW at tt, decision_time 2.25 and 1.12 ns at tt and ff_hot, track_tau at most 0.42 ns, the model's transitions
within 0.027 LSB at tt, and every logic row. Over the 30 samples at ss_cold 4 are free of missing codes, as before,
and the search ends at code 63 in 5 (3 before). The run took 2660 s and 282 CPU-min, against 2542 s and 273 CPU-min
for the run before. The plots of the datasheet were not made again.

Failures met on the way:

1. Drawn with the old wiring, the 19.5 um band put 9.4 fF on unit 1's node a (a metal 1 strap over the tall
   drain column beside the source straps, and a net-a column of 24 um), and 6.4 fF on unit 16's, against 5.1 fF.
   The scratch deck then gave unit 1 a lag of 0.99 to 1.07 LSB. The drain columns are now on li, with the riser
   on the tall units.
2. The first refit, with 39, 39, 39, 26 and 19.5 um, left units 4 and 5 with their PMOS at 0.26 um beside the
   kit's 0.25 um bin edge and 1.2 mV off T_k after ten passes. With 25 and 18 um their PMOS lengths land clear of
   the edge, and every unit lies within 0.3 mV of T_k.
3. The riser's mcon was first placed from the diffusion's top, where the column's last licon and its li can end a
   pitch lower, and KLayout's DRC found four mcons outside li. The mcon now sits on the column's last licon.

3. Model and calibration logic
==============================

3.1 Real-number model
---------------------

1. The first model run at tt gave an SNDR of 14.6 dB. The track-and-hold advanced in steps of 0.1 ns that fell on
   the clock edges, so at the falling edge the last track step and the hold ran in whatever order Icarus chose, and
   some samples took in the next step of the input. The steps now fall halfway between edges, and the same run
   gives 29.99 dB (``signoff sim signoff/tiq_adc.toml model --corner tt --samples 0``).

2. The planted fault ``switch_tenth_width`` (the input sampling switch at a tenth of its width) stopped the model
   bench with an ngspice measure error instead of a figure. Its 10 to 90 % settling no longer fitted in the 3.5 ns
   of track phase left after the test step. The time constants now come from a second track-and-hold whose clock is
   held high, so each 10 mV step settles for 20 ns. At tt the drawn switch gives 0.175 ns at 0.39 V and 0.304 ns at
   0.71 V (0.185 and 0.339 ns from the clocked copy), and the planted switch 1.90 and 2.66 ns, which lowers the
   model's SNDR at tt from 30.05 to 26.39 dB. Because the sndr row also fails without the fault, at ss_cold and
   ff_hot, ``signoff run --only faults`` reports that the fault can catch nothing, and it stays on the pending
   list until that row is met.

3. The model misses the sndr row at ss_cold (20.6 dB) and ff_hot (18.0 dB). Quantising the same sine with the
   model's static transitions alone gives 22.0 and 18.2 dB, so most of the loss is the array's INL at the found
   code (2.29 and 3.56 LSB, array_dc) and the rest at ss_cold the slow decisions of the low units (11.3 ns at
   2.5 mV overdrive for unit 16). The cause and the attempts on it are those of the ramp row (section 2.4), and the
   row stays open with these figures.

4. At ss_cold the model's transitions lie up to 3.5 mV (0.35 LSB) below the transistors' for units 1 to 5. The
   model takes its thresholds from DC sweeps on an ideal rail (T_1 = 0.4356 V at 1.4964 V), and the transistor
   figure comes from the 10 mV/us ramp on the regulated rail (T_1 = 0.4402 V). These are the units that the
   pending list gives as slow at ss_cold, and the difference was not analysed further. model_transitions is judged
   at tt only, where the largest difference is 0.051 LSB.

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

2.1 Regulator
-------------

The figures below come from the schematic with the present array as load, from ``signoff sim`` at tt, ss_cold and
ff_hot with ``--samples 0`` unless a sample count is named. Attempts 1 to 3 were run on netlists that are not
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

6. The committed regulator keeps the first cut's OTA, pass device, bleed and decap with the new string, so the
   locked rows stay met.

The table below gives the committed regulator's figures (regulator_dc, regulator_ac, regulator_startup and
regulator_trim). Sigma is over 30 mismatch samples at tt.

=========================================  =====  =============  =============  ============
Figure                                     Limit  tt             ss_cold        ff_hot
=========================================  =====  =============  =============  ============
Error at code 0, vh 0.35 / 0.75 V (mV)     4      -22.9 / -22.6  -62.0 / -62.0  35.6 / 26.7
Error at code 32, vh 0.35 / 0.75 V (mV)    4      -25.8 / -26.3  -68.4 / -68.4  37.1 / 12.1
Error at code 63, vh 0.35 / 0.75 V (mV)    4      -30.3 / -37.9  -77.8 / -77.9  36.3 / -19.5
Load regulation, worst code (mV)           1      7.68           0.09           55.8
Sigma of vrail at code 32 (mV)             3      26.5
DC loop gain, least (dB)                   52     15.3           21.2           6.1
Phase margin, least (deg)                  45     68.5           74.2           73.2
Gate margin (mV)                           100    282            106            116
Start-up time (ns)                         1000   254            407            159
Start-up level error (mV)                  4      30.8           68.7           3.9
Trim settling down / up (ns)               200    162 / 149      200 / 195      150 / 135
Trim step error down / up (mV)             4      1.5 / 1.9      3.4 / 4.0      0.8 / 0.4
Regulator supply, code 32, vh 0.35 V (uA)         286            280            318
=========================================  =====  =============  =============  ============

The rail error, load regulation, sigma, DC loop gain and start-up level rows are missed. The three attempts show
that, with the five-transistor OTA and this array as load, the DC gain that the error, load regulation and loop
gain rows need cannot be had together with the phase margin, the trim settling time and the gate margin. A lag
network at the OTA output (attempt 2) meets the error and sigma rows at tt but not at the corners, and costs trim
settling and start-up time. Meeting every row needs a change of topology, for example a second gain stage or a
gate buffer with its own compensation.

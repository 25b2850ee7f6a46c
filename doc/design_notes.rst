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

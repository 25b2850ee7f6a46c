# tiq_adc

tiq_adc is a 5-bit, 100 MS/s flash ADC on SKY130 whose 31 comparators are threshold inverters (TIQ). It
digitises a motor-drive shunt-amplifier output over 0.39 to 0.71 V with a 10 mV LSB, fast enough to flag an
overcurrent within a few cycles. Each comparator's threshold is set by the width and length ratio of its first
inverter and scales with that inverter's supply, so the array runs from its own regulated rail (vrail, 1.35 to
1.61 V). At power-up a 6-bit binary search trims vrail until the midscale unit switches at the 0.55 V reference.

```
 vin  --+--[switch]-- vh --> tiq_array: 31 x (nfet_01v8_lvt / pfet_01v8 inverter on vrail -> 3-inverter booster on vdd)
 vref --+--[switch]  th, C_hold             | t[31:1]
        (cal)                               +--> threg: 31 flops --> onehot: MAJ3, XOR2 --> encoder: fat tree --> outreg --> d[4:0]
 vref, ibias --> regulator --> vrail        |        q16 = mid --> tiq_cal (SAR, SystemVerilog, synthesised)
                 5T OTA, PMOS pass,          |                                   |
                 150 pF MIM, 64-tap string <-+-------------- trim[5:0] ----------+--> cal_done, cal_err
```

## 1. Results

The table below follows section 4 of "tiq_adc datasheet", which also names the run of each figure. It
gives the figures of the present circuits at the sign-off corners tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.71 V,
-40 C) and ff_hot (ff, 1.89 V, 125 C). The comparator array is simulated as drawn and extracted
(build/layout/tiq_array.gds), every other block from its schematic. The figures come from the `signoff run
signoff/tiq_adc.toml` of `.ci/run` on a clean clone of the present circuits, which runs the named bench at each
corner, and the mismatch figures from its 30 fixed-seed samples. The model rows come from the real-number model (model/tiq_adc_model.sv), built at each corner
from block runs at that corner, and the logic rows from Icarus and the stock OpenROAD flow, which run once.
`signoff sim signoff/tiq_adc.toml BENCH` runs one bench alone. A blank value means that the bench measured
nothing there, and `signoff/pending` gives the reason.

| Figure (bench)                                    | Limit      | tt      | ss_cold | ff_hot  | Status                 |
|---------------------------------------------------|------------|---------|---------|---------|------------------------|
| Ramp error, 64 samples at 100 MS/s, static endpoints (adc_tran) | 1 LSB | 0.48    | 3.57    | 3.52    | met at tt, missed at ss_cold and ff_hot |
| Ramp error at 125 MS/s, stretch (adc_tran)        | 1 LSB      | 0.85    | 3.86    | 3.49    | met at tt, missed at ss_cold and ff_hot |
| Midscale error after calibration (adc_tran)       | 0.5 LSB    | 0.05    | 0.05    | 0.05    | met                    |
| Calibration clocks (adc_tran)                     | 160        | 148     | 148     | 148     | met                    |
| Trim code found (adc_tran)                        |            | 38      | 56      | 33      | no cal_err             |
| Total power at 100 MS/s (adc_tran)                | 6 mW at tt | 1.72    | 1.35    | 2.80    | met                    |
| vrail ripple over the sine (adc_tran)             | 5 mV plan  | 10.9 mV | 2.7 mV  | 38.5 mV | over the plan's budget at tt and ff_hot |
| Sine samples off the endpoint line, of those judged (adc_tran) | recorded | 18 of 24 | 14 of 14 | 32 of 32 | 32 near-Nyquist samples |
| Sine's largest code error (adc_tran)              | recorded   | +5      | +9      | +4      | bottom samples after a top one read high |
| Sine SNDR estimate, transistors / ideal quantiser (adc_tran) | recorded | 19.6 / 29.7 dB | 13.4 / 15.6 dB | 20.8 / 27.0 dB | estimates from 32 samples |
| DNL at the found code (array_dc)                  | 0.9 LSB    | 0.08    | 0.55    | 0.55    | met                    |
| Missing codes at the found code (array_dc)        | 0          | 0       | 0       | 0       | met                    |
| INL at the found code, stretch (array_dc)         | 0.5 LSB    | 0.15    | 2.34    | 3.69    | missed at ss_cold and ff_hot |
| INL on an ideal rail at unit 16's rail (unit_dc)  | recorded   | 0.10    | 2.41    | 3.70    | rails 1.471 / 1.499 / 1.505 V |
| Array current, largest on that rail (unit_dc)     | recorded   | 308 uA  | 44 uA   | 1139 uA | vh from 0.2 to 0.9 V   |
| Largest jump of the output code (array_dc)        | recorded   | 1       | 1       | 1       | no step down; 1 to 4 codes over 30 samples at ss_cold |
| Found trim code (array_dc)                        | 2 to 61    | 38      | 56      | 34      | met                    |
| Mismatch samples free of missing codes at the output (array_dc) | 25 of 30   |         | 4       |         | missed, 0 in unit order |
| Found code over 30 mismatch samples (array_dc)    | recorded   |         | 46 to 63, 5 at 63 |  |                    |
| Endpoint LSB at the found code (array_dc)         | recorded   | 9.80 mV | 6.68 mV | 16.35 mV |                        |
| Near-Nyquist SNDR, model (model)                  | 27 dB      | 29.98   | 22.67   | 17.89   | missed at ss_cold and ff_hot |
| Model against transistor transitions (model)      | 0.25 LSB at tt | 0.027 | 0.100 | 0.076   | met at tt       |
| Trim code found by the model (model)              | recorded   | 37      | 56      | 33      |                      |
| Decision at 0.25 LSB overdrive, on an ideal rail (unit_tran) | 3 ns | 2.25    | 9.20    | 1.12    | missed at ss_cold      |
| Unit 1 / 16 / 31 after a full-scale step, 0.25 LSB, on an ideal rail (unit_tran) | recorded | 49.5 / 3.06 / 2.61 | 204 / 11.3 / 16.5 | 16.0 / 1.59 / 1.20 | slower direction, ns |
| Slowest of units 2 to 12 after a full-scale step, 1 LSB, on an ideal rail (unit_tran) | recorded | 20.0 | 73.3 | 7.20 | unit 2, ns |
| Held vh's move after a full-scale step (th_tran)  | recorded   | 13.11 mV | 14.61 mV | 2.07 mV | kick_mv                |
| Track time constant at 0.71 V (th_tran)           | 0.8 ns     | 0.37    | 0.42    | 0.37    | met                    |
| Regulator error, worst of codes 0, 32, 63 (regulator_dc) | 4 mV | 50.0    | 80.6     | 63.9     | missed                 |
| Load regulation, worst code (regulator_dc)        | 1 mV       | 30.8    | 0.87     | 96.8     | missed at tt and ff_hot |
| Sigma of vrail at code 32, 30 samples (regulator_dc) | 3 mV    | 16.2    |          |          | missed                 |
| DC loop gain, least (regulator_ac)                | 52 dB      | 9.4     | 17.8     | 4.9      | missed                 |
| Phase margin, least (regulator_ac)                | 45 deg     | 47.9    | 51.0     | 46.9     | met                    |
| Gate margin (regulator_ac)                        | 100 mV     | 221     | 126      | 135      | met                    |
| Start-up time (regulator_startup)                 | 1000 ns    | 201     | 288      | 151      | met, to 4 mV of the operating point |
| Start-up level error (regulator_startup)          | 4 mV       | 24.6    | 70.3     | 25.0     | missed                 |
| Trim settling down / up (regulator_trim)          | 200 ns     | 120 / 131 | 164 / 165 | 101 / 139 | met             |
| Trim step error down / up, at vh = 0.35 V, the array's least load (regulator_trim) | 4 mV | 1.1 / 1.5 | 3.5 / 4.2 | 1.7 / 1.1 | up missed at ss_cold; see below for vh = 0.55 V |
| Regulator supply, code 32 (regulator_dc)          |             | 522 uA  | 530 uA   | 573 uA   | bleed 350 uA           |
| Failed checks of the logic bench (logic_sim)      | 0          | 0       |         |         | met, no corner         |
| Unknown outputs after reset (logic_sim)           | 0          | 0       |         |         | met, no corner         |
| Route DRC violations, stock flow (logic_flow)     | 0          | 0       |         |         | met, no corner         |
| Worst slack, slow / fast Liberty (logic_flow)     | 0 ns       | 0.839 / 0.233 |   |         | met, no corner         |

The ramp rows take each sample's distance from its code's interval on the line through the static T_1 and T_31 at
the run's found code, which adc_tran reads from a threshold ramp of the regulator and array at that code, referred
to vin through the track-and-hold's pedestal.

The trim step rows hold vh at 0.35 V, the array's least load. At the calibration input of 0.55 V the step from code
32 to 48 misses the 4 mV at tt and ff_hot as well ("tiq_adc datasheet", section 4.2). The decision rows come from
the extracted array on an ideal rail with vh driven directly, and section 3.4 of the datasheet gives a scratch run of
unit 16 with the regulator at ff_hot.

The search lands clear of both ends at every sign-off corner, in spite of a regulator error of 50 to 81 mV, because
the array was resized so that unit 16 needs nearly one rail at every corner (1.471, 1.499 and 1.505 V with an ideal
rail, unit_dc, extracted array). The cost is INL at ss_cold and ff_hot and poor matching (design notes,
sections 2.3 and 2.4). A table fitted at the three corners at once (`make three-corner`, design notes, section 2.9)
straightens the transfer only with unit 16's corner rails beyond the regulator's reach, or, inside that reach, with
slower units (unit 16 at 3.78 ns at tt against the 3.0 ns of decision_time, extracted array, `signoff sim`), so it is
not committed. The low units' first-stage NMOS sees the input itself and works in weak inversion, so they decide
late on a ramp and slowly after a full-scale step. Units 1 to 5 take NMOS of 18 to 39 um at 0.4 um, which holds the
ramp row at tt and puts unit 1 at 1 LSB after a full-scale step at 25.7 ns at tt and 99.1 ns at ss_cold (unit_tran,
extracted array on an ideal rail, the CI run above). "tiq_adc datasheet", section 3.4, gives that large-signal
limit in periods, and the design notes, sections 2.6 to 2.8 and 2.10, the bound and the attempts on it. The drawn array passes its own
sign-off, `signoff run signoff/tiq_array.toml` (DRC, LVS and extraction, SIGNOFF PASS). The crossing corners are
reported in "tiq_adc crossing corners", from runs made before the low units' changes and the lumped string ends.

## 2. Ports

The top cell `tiq_adc` (spice/tiq_adc.spice) has the ports below.

| Port       | Direction | Level             | Function                                                              |
|------------|-----------|-------------------|-----------------------------------------------------------------------|
| vdd, vss   | supply    | 1.71 to 1.89 V    | Single supply; vrail is made inside                                   |
| vin        | input     | 0.39 to 0.71 V    | Converter input                                                       |
| vref       | input     | 0.55 V            | Calibration target and regulator reference                            |
| ibias      | input     | 10 uA             | Regulator bias, drawn out of the pin                                  |
| clk        | input     | 100 MHz, 50 %     | High tracks, the falling edge samples                                 |
| rst_n      | input     | logic, active low | Held low at least 1 us after vdd is in range; its release starts calibration |
| d[4:0]     | output    | logic             | Code, valid after the second rising edge that follows the sample      |
| cal_done   | output    | logic             | Search finished, 148 clocks after rst_n rises                         |
| cal_err    | output    | logic             | Search ended at code 0 or 63                                          |
| trim[5:0]  | output    | logic             | Trim code in use                                                      |

## 3. Building and testing

The project needs the sign-off command `signoff`, which is installed on the design machine with ngspice 45,
Yosys (with read_slang), Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. A run that ends `SIGNOFF OPEN` has every miss listed in
`signoff/pending`, which is the project's list of unmet figures and unbuilt parts.

Two commands do all the work on a fresh machine:

| Command     | What it does                                                                                      |
|-------------|---------------------------------------------------------------------------------------------------|
| `make sim`  | Builds the generated netlists and runs the whole converter (adc_tran) at the typical corner       |
| `make test` | Builds, checks the generated netlists against their committed copies, runs the measurement tests and the RTL testbench, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` |

`make layout` draws the comparator array into build/layout/tiq_array.gds from the sizing table, and `make build`
runs it. `make layout-png` renders doc/tiq_array_layout.png. `.ci/run` installs what these use and calls `make test`. `make corners` runs five block benches alone, without the
rest of the sign-off (th_tran, unit_dc, unit_tran, regulator_trim, logic_tran), at tt, ss_cold and ff_hot. `make crossings` runs each
block's shortest bench once at the eight crossing corners of crossings/tiq_adc_crossings.toml, outside CI, with
`CROSSINGS_JOBS` simulations at a time (two by default, about 90 min), and `python3 tools/crossings_table.py`
prints the table of "tiq_adc crossing corners" from its outputs. `make three-corner` runs the array's three-corner fit
(`tools/three_corner.py`, about 15 min on seven cores, outside CI) and prints its table and the least INL against
unit 16's corner rails; it leaves the committed table as it is. `make plots` runs array_dc and the model bench at
the three corners and adc_tran at tt into build/plots, outside CI, and draws the plots of the datasheet into doc/.

## 4. Layout of the repository

| Folder      | Contents                                                                 |
|-------------|--------------------------------------------------------------------------|
| spice/      | One block a file, and the top cell                                       |
| rtl/        | The calibration search in SystemVerilog and its Icarus testbench         |
| model/      | Real-number model of the converter and its Icarus benches                |
| flow/       | Stock OpenROAD flow configuration of the calibration logic               |
| benches/    | ngspice decks of the benches                                             |
| tiq/        | Python measurement scripts of the benches                                |
| tools/      | Table, synthesis and netlist scripts                                     |
| layout/     | gdstk script of the comparator array and its picture script              |
| tests/      | Tests of the measurement scripts, test cases and planted faults          |
| signoff/    | Sign-off configuration, the locked limits and the pending list           |
| crossings/  | Configuration of the crossing corners, run by make crossings             |
| doc/        | Datasheet, design review, design notes, crossing corners and plots       |

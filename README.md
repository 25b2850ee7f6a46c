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

The table below gives the first cut's figures. Every figure comes from the schematic, simulated in ngspice by `signoff run signoff/tiq_adc.toml`, the last step of `make test`, at the corners tt (1.8 V, 27 C), ss_cold (ss,
1.71 V, -40 C) and ff_hot (ff, 1.89 V, 125 C). The bench that made each figure is named in the table. A blank
value means that the bench measured nothing at that corner, and the pending list gives the reason. The drawn
comparator array is judged so far only in its own configuration, signoff/tiq_array.toml (doc/design_notes.rst,
section 2.1).

| Figure (bench)                                   | Limit      | tt     | ss_cold | ff_hot | Status              |
|--------------------------------------------------|------------|--------|---------|--------|---------------------|
| Ramp error, 64 samples at 100 MS/s (adc_tran)    | 1 LSB      | 0.80   |         |        | met at tt only      |
| Ramp error at 125 MS/s, stretch (adc_tran)       | 1 LSB      | 0.85   |         |        | met at tt only      |
| Midscale error after calibration (adc_tran)      | 0.5 LSB    | 0.05   | 0.75    |        | met at tt only      |
| Calibration clocks (adc_tran)                    | 160        | 148    | 148     | 148    | met                 |
| Trim code found (adc_tran)                       |            | 39     | 63      | 0      | cal_err at 63 and 0 |
| Total power at 100 MS/s (adc_tran)               | 6 mW       | 0.73   | 0.63    | 1.12   | met                 |
| vrail ripple over the ramp (adc_tran)            | 5 mV plan  | 7.9 mV | 2.4 mV  | 20 mV  | over the plan's budget |
| DNL at the found code (array_dc)                 | 0.9 LSB    | 0.04   | 0.15    | 0.15   | met                 |
| Missing codes at the found code (array_dc)       | 0          | 0      | 0       | 0      | met                 |
| INL at the found code, stretch (array_dc)        | 0.5 LSB    | 0.25   | 0.49    | 0.80   | missed at ff_hot    |
| Mismatch samples free of missing codes (array_dc)| 25 of 30   |        | 24      |        | missed              |
| Offset before / after calibration (array_dc)     | recorded   | -1.42 / -0.08 | -6.97 / -1.27 | 9.10 / 3.08 | LSB |
| Gain error before / after calibration (array_dc) | recorded   | -0.98 / -0.03 | -12.8 / -10.2 | 22.0 / 15.9 | LSB |
| Endpoint LSB at the found code (array_dc)        | recorded   | 9.99 mV | 6.59 mV | 15.3 mV |                  |
| S_16 = dT_16/dvrail (array_dc)                   | 0.35 to 0.5 plan | 0.50 | 0.45 | 0.57 | over at ff_hot |
| T_16 at trim code 32 (array_dc)                  |            | 0.536 V | 0.480 V | 0.641 V |                 |
| Regulator phase margin, trim 0 and 63 (regulator_ac) | 45 deg | 61.1   | 63.1    | 67.6   | met                 |
| Regulator gate margin (regulator_ac)             | 100 mV     | 290    | 113     | 107    | met                 |
| Regulator start-up to 4 mV (regulator_startup)   | 1000 ns    | 173    | 297     | 112    | met                 |
| Trim settling 32 to 16 / 32 to 48 (regulator_trim) | 200 ns   | 112 / 90 | 111 / 91 | 94 / 103 | met           |
| Track time constant at 0.71 V (th_tran)          | 0.8 ns     | 0.52   | 0.61    | 0.61   | met                 |
| Decision at 0.25 LSB overdrive (unit_tran)       | 3 ns plan  | 9.0    | 26.7    | 4.7    | missed              |

The search works at every corner, but the trim reaches T_16 only at tt. At ss_cold and ff_hot the needed rail
lies beyond codes 63 and 0, because the regulator's output is 20 to 80 mV from its divider target and T_16 at
code 32 lies at 0.480 V and 0.641 V there, against 0.536 V at tt. The spacing of the transitions also scales with
temperature, from 6.6 mV at ss_cold to 15.3 mV at ff_hot. The comparators decide too slowly for the hold phase at ss_cold. These are the
open items of the first cut (doc/design_review.rst, section 4).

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
runs it. `make layout-png` renders doc/tiq_array_layout.png. `.ci/run` installs what these use and calls `make test`. `make corners` runs the block benches that no row uses
(th_tran, unit_dc, unit_tran, regulator_trim, logic_tran) at tt, ss_cold and ff_hot.

## 4. Layout of the repository

| Folder      | Contents                                                                 |
|-------------|--------------------------------------------------------------------------|
| spice/      | One block a file, and the top cell                                       |
| rtl/        | The calibration search in SystemVerilog and its Icarus testbench         |
| benches/    | ngspice decks of the benches                                             |
| tiq/        | Python measurement scripts of the benches                                |
| tools/      | Table, synthesis and netlist scripts                                     |
| layout/     | gdstk script of the comparator array and its picture script              |
| tests/      | Tests of the measurement scripts, test cases and planted faults          |
| signoff/    | Sign-off configuration, the locked limits and the pending list           |
| doc/        | Design review and design notes                                           |

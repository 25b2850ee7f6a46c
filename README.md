# tiq_adc

tiq_adc is a 5-bit, 100 MS/s flash ADC on SKY130 whose 31 comparators are threshold inverters (TIQ). It
digitises a motor-drive shunt-amplifier output over 0.39 to 0.71 V with a 10 mV LSB, fast enough to flag an
overcurrent within a few cycles. Each comparator's threshold is set by the width and length ratio of its first
inverter and scales with that inverter's supply, so the array runs from its own regulated rail (vrail, 1.35 to
1.61 V). At power-up a 6-bit binary search trims vrail until the midscale unit switches at the 0.55 V reference.

```
 vin  --+--[switch]-- vh --> tiq_array: 31 x (nfet_01v8_lvt / pfet_01v8 inverter on vrail -> 3-inverter booster on vdd)
 vref --+--[switch]  th, C_hold             | t[31:1]
        (cal)                               +--> threg: 31 flops --> onehot: 30 XOR2 --> encoder: fat tree --> outreg --> d[4:0]
 vref, ibias --> regulator --> vrail        |        q16 = mid --> tiq_cal (SAR, SystemVerilog, synthesised)
                 5T OTA, PMOS pass,          |                                   |
                 150 pF MIM, 64-tap string <-+-------------- trim[5:0] ----------+--> cal_done, cal_err
```

## 1. Results

RESULTS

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

`.ci/run` installs what these use and calls `make test`. `make corners` runs the block benches that no row uses
(th_tran, unit_dc, unit_tran, regulator_trim, logic_tran) at tt, ss_cold and ff_hot.

## 4. Layout of the repository

| Folder      | Contents                                                                 |
|-------------|--------------------------------------------------------------------------|
| spice/      | One block a file, and the top cell                                       |
| rtl/        | The calibration search in SystemVerilog and its Icarus testbench         |
| benches/    | ngspice decks of the benches                                             |
| tiq/        | Python measurement scripts of the benches                                |
| tools/      | Table, synthesis and netlist scripts                                     |
| tests/      | Tests of the measurement scripts, test cases and planted faults          |
| signoff/    | Sign-off configuration, the locked limits and the pending list           |
| doc/        | Design review and design notes                                           |

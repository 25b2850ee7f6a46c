* adc_tran: power-up, calibration, a slow ramp across T_16 and a 64-sample ramp
* ---------------------------------------------------------------------------
* adc_tran.sp  Whole converter at transistor level
* ---------------------------------------------------------------------------
.include ../spice/tiq_adc.spice

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* rst_n is released 1 us after the supply ramp ends, a quarter period after a
* rising edge. The clock starts ten periods before that, because clocking the
* flops through the whole reset hold costs CPU time and proves nothing. Sampling
* starts 152 clocks after the release, once the 148-clock search is done.
.param fclk_mhz   = 100
.param period     = {1u/fclk_mhz}
.param edge       = 100p
.param tramp      = 100n
.param tclock     = {tramp + 1u - 10*period}
.param trelease   = {tclock + 10*period + period/4}
.param tsample    = {tclock + 162*period + period/2 + edge/2}

* A fine slow ramp across T_16 gives the midscale transition as the converter
* reads it. The endpoints of the ramp row's line come from the static transfer
* at the found code, which tiq/adc_tran.py runs after this deck. The main ramp
* follows ten samples at the top of the span and a 0.53 V step down, after
* which the low units at ss_cold take six samples to read code 0 again, so it
* waits ten. Each part starts with samples held at its first level, so a code
* that is still settling from the step before is not read as a transition.
.param fine       = 1m
.param mid_start  = 0.535    mid_count  = 30
.param top_level  = 0.88     top_count  = 10
.param ramp_start = 0.35     ramp_step  = {0.4/63}
.param settle     = 4        ramp_settle = 10
* The sine gives the power and the rail ripple, which the specification
* holds at 100 MS/s, so at any other clock rate the run ends after the main
* ramp's last sample has been read.
.param sine_count = 32       sine_cycles = 15
.param sine_run   = {fclk_mhz < 100.5 ? 1 : 0}
.param n_mid      = {settle}
.param n_top      = {n_mid + mid_count + 1}
.param n_ramp     = {n_top + top_count + ramp_settle}
.param n_last     = {n_ramp + 63}
.param n_sine     = {n_last + 1 + settle}
.param n_end      = {sine_run > 0.5 ? n_sine + sine_count : n_last + 1}
.param tstop      = {tsample + (n_end + 2.5)*period}

* ---------------------------------------------------------------------------
* Bench sources, each through its own source impedance
* ---------------------------------------------------------------------------
vsupply   vdd_source 0 pwl(0 0 {tramp} {vdd})
rsupply   vdd_source vdd 0.5
vclock    clk_source 0 pulse(0 {vdd} {tclock} {edge} {edge} {period/2 - edge} {period})
rclock    clk_source clk 50
vreset    rst_source 0 pwl(0 0 {trelease} 0 {trelease + edge} {vdd})
rreset    rst_source rst_n 50
vreference vref_source 0 0.55
rreference vref_source vref 100
ibias     ibias 0 10u

* A level changes within a fifth of a period after a sampling edge, so the
* next track phase settles onto it. The main ramp is one straight segment from
* its first sample to its last, so the input moves through every track phase.
* The sine sits on top of the last level and starts after the settle samples.
vinput    vin_ramp 0 pwl(
+ 0                                              {mid_start}
+ {tsample + n_mid*period}                       {mid_start}
+ {tsample + (n_mid + mid_count)*period}         {mid_start + mid_count*fine}
+ {tsample + (n_mid + mid_count + 0.2)*period}   {top_level}
+ {tsample + (n_ramp - ramp_settle - 1)*period}  {top_level}
+ {tsample + (n_ramp - ramp_settle - 0.8)*period} {ramp_start}
+ {tsample + n_ramp*period}                      {ramp_start}
+ {tsample + n_last*period}                      {ramp_start + 63*ramp_step}
+ {tsample + (n_last + 0.2)*period}              0.55
+ )
vsine     vin_source vin_ramp sin(0 0.16 {sine_cycles/(sine_count*period)} {tsample + n_sine*period - period/4})
rinput    vin_source vin 50

* ---------------------------------------------------------------------------
* Converter and its loads
* ---------------------------------------------------------------------------
xdut vdd 0 vin vref ibias clk rst_n d0 d1 d2 d3 d4 cal_done cal_err
+ trim0 trim1 trim2 trim3 trim4 trim5 tiq_adc
cload0 d0 0 10f
cload1 d1 0 10f
cload2 d2 0 10f
cload3 d3 0 10f
cload4 d4 0 10f
cload5 cal_done 0 10f
cload6 cal_err 0 10f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.save v(vin_source) v(clk) v(rst_n) v(cal_done) v(cal_err) v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) vsupply#branch v(xdut.vrail)
.option klu bypass=1
* The largest step is 5 ns rather than the print step, which cuts the power-up.
* It does not keep every code reading of a 1 ns step (design notes, section 2.2).
.tran 1n {tstop} 0 5n

* The analysis runs once, from the control block, and quit stops batch mode
* from running the .tran line a second time.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata adc_tran.dat v(vin_source) v(clk) v(rst_n) v(cal_done) v(cal_err) v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) vsupply#branch v(xdut.vrail)
quit
.endc
.end

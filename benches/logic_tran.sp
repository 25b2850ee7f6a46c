logic_tran: output path through all codes, bubbles and a mid-level line, and the trim search at target code 41
* ---------------------------------------------------------------------------
* logic_tran.sp  Output path and calibration logic, transistor level
* ---------------------------------------------------------------------------

.include ../spice/threg.spice
.include ../spice/onehot.spice
.include ../spice/encoder.spice
.include ../spice/outreg.spice
.include ../spice/tiq_cal.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* Source clock edges cross half swing at n*tclk + tedge/2 and reach the flops
* one clock buffer later. Thermometer lines move 1 ns after each falling edge,
* as the comparators would. The output path has its own clock, which stops
* after edge 73 so that the rest of the search runs with those flops idle.
.param tclk   = 10n
.param tedge  = 100p
.param tmove  = {tclk/2 + 1n}
.param trst   = 12.3n
.param tstop  = 1510n
.param rdrive = 1k

* ---------------------------------------------------------------------------
* Supply, clocks and reset
* ---------------------------------------------------------------------------
vdd    vdd  0  {vdd}
vss    vss  0  0

vclk       clk_source   0         pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2 - tedge} {tclk})
vclk_path  path_source  0         pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2 - tedge} {tclk} 73)
vrst       rst_source   0         pwl(0 0 {trst} 0 {trst + tedge} {vdd})
rclk       clk_source   clk       {rdrive}
rclk_path  path_source  clk_path  {rdrive}
rrst       rst_source   rst_n     {rdrive}

* Clock buffers as at the top
xclock_path   clk_path  vss vss vdd vdd clock_path   sky130_fd_sc_hd__clkbuf_8  $ 36 flops of the output path
xclock_logic  clk       vss vss vdd vdd clock_logic  sky130_fd_sc_hd__clkbuf_4  $ the search's 19 flops
cw_clock_path   clock_path   vss  40f  $ wire estimate, as clock_array at the top
cw_clock_logic  clock_logic  vss  20f  $ wire estimate, as at the top

* ---------------------------------------------------------------------------
* Thermometer code
* ---------------------------------------------------------------------------
* Cycle n carries code n up to 31, then 63 - n down to 0 at cycle 63, then
* 31, 0, 31, 0. Line k is high while the code is at least k. Cycles 68 to 71
* carry one fault each, and may read any code of the set given.
*
*   Cycle  Lines high                  Accepted codes
*   68     t1 to t14, t16              14, 15, 16
*   69     t1 to t29, t31              29, 30, 31
*   70     t2                          0, 1, 2
*   71     t1 to t15, t16 at vdd/2     15, 16
*
* Cycle 72 is code 0 again. Each line has the drive resistance and the wire
* estimate of the top cell.
.subckt thermometer_line out k=1
.param bubble_middle = {vdd*(k <= 16 && k != 15)}
.param bubble_top    = {vdd*(k != 30)}
.param bubble_bottom = {vdd*(k == 2)}
.param mid_level     = {vdd*((k < 16) + 0.5*(k == 16))}
vline source 0 pwl(0 0
+ {k*tclk + tmove}        0                {k*tclk + tmove + tedge}        {vdd}
+ {(64 - k)*tclk + tmove} {vdd}            {(64 - k)*tclk + tmove + tedge} 0
+ {64*tclk + tmove}       0                {64*tclk + tmove + tedge}       {vdd}
+ {65*tclk + tmove}       {vdd}            {65*tclk + tmove + tedge}       0
+ {66*tclk + tmove}       0                {66*tclk + tmove + tedge}       {vdd}
+ {67*tclk + tmove}       {vdd}            {67*tclk + tmove + tedge}       0
+ {68*tclk + tmove}       0                {68*tclk + tmove + tedge}       {bubble_middle}
+ {69*tclk + tmove}       {bubble_middle}  {69*tclk + tmove + tedge}       {bubble_top}
+ {70*tclk + tmove}       {bubble_top}     {70*tclk + tmove + tedge}       {bubble_bottom}
+ {71*tclk + tmove}       {bubble_bottom}  {71*tclk + tmove + tedge}       {mid_level}
+ {72*tclk + tmove}       {mid_level}      {72*tclk + tmove + tedge}       0)
rline source out {rdrive}
cwire out    0   18f
.ends

xt1  t1  thermometer_line k=1
xt2  t2  thermometer_line k=2
xt3  t3  thermometer_line k=3
xt4  t4  thermometer_line k=4
xt5  t5  thermometer_line k=5
xt6  t6  thermometer_line k=6
xt7  t7  thermometer_line k=7
xt8  t8  thermometer_line k=8
xt9  t9  thermometer_line k=9
xt10 t10 thermometer_line k=10
xt11 t11 thermometer_line k=11
xt12 t12 thermometer_line k=12
xt13 t13 thermometer_line k=13
xt14 t14 thermometer_line k=14
xt15 t15 thermometer_line k=15
xt16 t16 thermometer_line k=16
xt17 t17 thermometer_line k=17
xt18 t18 thermometer_line k=18
xt19 t19 thermometer_line k=19
xt20 t20 thermometer_line k=20
xt21 t21 thermometer_line k=21
xt22 t22 thermometer_line k=22
xt23 t23 thermometer_line k=23
xt24 t24 thermometer_line k=24
xt25 t25 thermometer_line k=25
xt26 t26 thermometer_line k=26
xt27 t27 thermometer_line k=27
xt28 t28 thermometer_line k=28
xt29 t29 thermometer_line k=29
xt30 t30 thermometer_line k=30
xt31 t31 thermometer_line k=31

* ---------------------------------------------------------------------------
* Midscale decisions
* ---------------------------------------------------------------------------
* The search takes mid at edges 24, 48, 72, 96, 120 and 144 after reset
* release (clock edges 25 + 24p, p = 0..5, here). mid shows the decision for
* target 41 (1 0 1 0 0 1) only in the cycle before each of those edges, and
* its complement in the cycles either side, so a search that samples one clock
* early or late ends elsewhere.
.param tw0 = {24*tclk + 2n}
.param tw1 = {tw0 + 24*tclk}
.param tw2 = {tw0 + 48*tclk}
.param tw3 = {tw0 + 72*tclk}
.param tw4 = {tw0 + 96*tclk}
.param tw5 = {tw0 + 120*tclk}
vmid mid_source 0 pwl(0 0
+ {tw0}          0      {tw0 + tedge}          {vdd}
+ {tw0 + tclk}   {vdd}  {tw0 + tclk + tedge}   0
+ {tw0 + 2*tclk} 0      {tw0 + 2*tclk + tedge} {vdd}
+ {tw1}          {vdd}  {tw1 + tedge}          0
+ {tw1 + tclk}   0      {tw1 + tclk + tedge}   {vdd}
+ {tw1 + 2*tclk} {vdd}  {tw1 + 2*tclk + tedge} 0
+ {tw2}          0      {tw2 + tedge}          {vdd}
+ {tw2 + tclk}   {vdd}  {tw2 + tclk + tedge}   0
+ {tw2 + 2*tclk} 0      {tw2 + 2*tclk + tedge} {vdd}
+ {tw3}          {vdd}  {tw3 + tedge}          0
+ {tw3 + tclk}   0      {tw3 + tclk + tedge}   {vdd}
+ {tw4}          {vdd}  {tw4 + tedge}          0
+ {tw4 + tclk}   0      {tw4 + tclk + tedge}   {vdd}
+ {tw4 + 2*tclk} {vdd}  {tw4 + 2*tclk + tedge} 0
+ {tw5}          0      {tw5 + tedge}          {vdd}
+ {tw5 + tclk}   {vdd}  {tw5 + tclk + tedge}   0)
rmid mid_source mid {rdrive}

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
xthreg clock_path
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vdd vss threg

xonehot
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 h16
+ h17 h18 h19 h20 h21 h22 h23 h24 h25 h26 h27 h28 h29 h30 h31
+ vdd vss onehot

xencoder
+ h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 h16
+ h17 h18 h19 h20 h21 h22 h23 h24 h25 h26 h27 h28 h29 h30 h31
+ b0 b1 b2 b3 b4 vdd vss encoder

xoutreg clock_path b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 vdd vss outreg

xcal clock_logic rst_n mid trim0 trim1 trim2 trim3 trim4 trim5 cal cal_done cal_err vdd vss tiq_cal

* Register wires as at the top
cw_q1   q1   0  6f
cw_q2   q2   0  6f
cw_q3   q3   0  6f
cw_q4   q4   0  6f
cw_q5   q5   0  6f
cw_q6   q6   0  6f
cw_q7   q7   0  6f
cw_q8   q8   0  6f
cw_q9   q9   0  6f
cw_q10  q10  0  6f
cw_q11  q11  0  6f
cw_q12  q12  0  6f
cw_q13  q13  0  6f
cw_q14  q14  0  6f
cw_q15  q15  0  6f
cw_q16  q16  0  12f
cw_q17  q17  0  6f
cw_q18  q18  0  6f
cw_q19  q19  0  6f
cw_q20  q20  0  6f
cw_q21  q21  0  6f
cw_q22  q22  0  6f
cw_q23  q23  0  6f
cw_q24  q24  0  6f
cw_q25  q25  0  6f
cw_q26  q26  0  6f
cw_q27  q27  0  6f
cw_q28  q28  0  6f
cw_q29  q29  0  6f
cw_q30  q30  0  6f
cw_q31  q31  0  6f

* Output loads
cload_d0   d0       0  10f
cload_d1   d1       0  10f
cload_d2   d2       0  10f
cload_d3   d3       0  10f
cload_d4   d4       0  10f
cload_t0   trim0    0  10f
cload_t1   trim1    0  10f
cload_t2   trim2    0  10f
cload_t3   trim3    0  10f
cload_t4   trim4    0  10f
cload_t5   trim5    0  10f
cload_cal  cal      0  10f
cload_done cal_done 0  10f
cload_err  cal_err  0  10f

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.save v(vdd) v(rst_n) v(clock_path) v(clock_logic) v(b0) v(b1) v(b2) v(b3) v(b4)
+ v(d0) v(d1) v(d2) v(d3) v(d4)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(cal_done) v(cal_err)
* Gear integration, because the trapezoidal rule rang on the encoder outputs
* at 1 ns steps, and at sf_cold an output flop captured the ringing.
.options klu bypass=1 method=gear  $ idle cells skip evaluation, to shorten the run
.tran 1n {tstop}

.control
set num_threads=1
run

* Timing, as in the parameters above
let period = 10n
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran path_edge when v(clock_path)=$&half rise=1
meas tran logic_edge when v(clock_logic)=$&half rise=1
let path_offset = path_edge - period
let logic_offset = logic_edge - period

* Output codes
* The code of cycle n is registered at edge n + 1, reaches d at edge n + 2,
* and is read 1 ns before edge n + 3. Cycles 68 to 71 accept the codes from
* case_low to case_high.
compose case_low  values 14 29 0 15
compose case_high values 16 31 2 16
let case_codes = vector(4)
let wrong_codes = 0
let n = 0
while n < 72
  if n < 32
    let low = n
  else
    if n < 64
      let low = 63 - n
    else
      if n < 68
        let low = 31*(1 - (n - 2*floor(n/2)))
      else
        let low = case_low[n - 68]
      end
    end
  end
  let high = low
  if n > 67
    let high = case_high[n - 68]
  end
  let t_read = (n + 3)*period - 1n
  meas tran level0 find v(d0) at=$&t_read
  meas tran level1 find v(d1) at=$&t_read
  meas tran level2 find v(d2) at=$&t_read
  meas tran level3 find v(d3) at=$&t_read
  meas tran level4 find v(d4) at=$&t_read
  let code = (level0 gt half) + 2*(level1 gt half) + 4*(level2 gt half) + 8*(level3 gt half) + 16*(level4 gt half)
  if n > 67
    let case_codes[n - 68] = code
  end
  if (code lt low) or (code gt high)
    let wrong_codes = wrong_codes + 1
    echo "wrong code in cycle $&n: read $&code, accepted $&low to $&high"
  end
  let n = n + 1
end
let code_bubble_middle = case_codes[0]
let code_bubble_top = case_codes[1]
let code_bubble_bottom = case_codes[2]
let code_mid_level = case_codes[3]

* Search result
let t_final = 1505n
meas tran final0 find v(trim0) at=$&t_final
meas tran final1 find v(trim1) at=$&t_final
meas tran final2 find v(trim2) at=$&t_final
meas tran final3 find v(trim3) at=$&t_final
meas tran final4 find v(trim4) at=$&t_final
meas tran final5 find v(trim5) at=$&t_final
let trim_code = (final0 gt half) + 2*(final1 gt half) + 4*(final2 gt half) + 8*(final3 gt half) + 16*(final4 gt half) + 32*(final5 gt half)
let wrong_trim = trim_code ne 41

* Search length and error flag
* cal_done must first read high after the 148th rising edge from the release
* of rst_n, and cal_err must read low at every time point after the release.
* The first high sample is found without a crossing measure, so a cal_done
* that never rises fails the check in place of voiding the run.
meas tran t_release when v(rst_n)=$&half rise=1
let after_release = time gt t_release
let done_high = (v(cal_done) gt half)*after_release
let t_done = vecmin(time*done_high + 1 - done_high)
let first_edge = ceil((t_release - logic_offset)/period)
let done_edge = floor((t_done - logic_offset)/period)
let cal_clocks = done_edge - first_edge + 1
let wrong_done = cal_clocks ne 148
let cal_err_seen = vecmax((v(cal_err) gt half)*after_release)

* Encoder settling
* Latest half-swing crossing of any b line after the buffered rising edge
* before it, over edges 2 to 71. The mid-level case is left out, because its
* flop may take longer to resolve.
let points = length(time)
let t0 = time[0,points-2]
let t1 = time[1,points-1]
let phase_start = t0 - path_offset - period*floor((t0 - path_offset)/period)
let window = (t0 gt 2*period) and (t1 lt 72*period)
let enc_delay = 0
foreach line b0 b1 b2 b3 b4
  let line_level = v($line)
  let v0 = line_level[0,points-2]
  let v1 = line_level[1,points-1]
  let moved = abs((v1 gt half) - (v0 gt half))*window
  let fraction = (half - v0)/(v1 - v0 + 1000*(1 - moved))
  let latest = vecmax(moved*(phase_start + fraction*(t1 - t0)))
  if latest gt enc_delay
    let enc_delay = latest
  end
end
let enc_delay_ns = enc_delay*1e9
let clock_delay_ns = path_offset*1e9

let failures = wrong_codes + wrong_trim + cal_err_seen + wrong_done
echo "trim_code = $&trim_code"
echo "wrong_codes = $&wrong_codes"
echo "code_bubble_middle = $&code_bubble_middle"
echo "code_bubble_top = $&code_bubble_top"
echo "code_bubble_bottom = $&code_bubble_bottom"
echo "code_mid_level = $&code_mid_level"
echo "cal_clocks = $&cal_clocks"
echo "cal_err_seen = $&cal_err_seen"
echo "failures = $&failures"
echo "enc_delay_ns = $&enc_delay_ns"
echo "clock_delay_ns = $&clock_delay_ns"
quit
.endc

.end

* th_tran: track-and-hold into the comparator array
* ---------------------------------------------------------------------------
* th_tran.sp  Track time constant, pedestal, droop and settling
* ---------------------------------------------------------------------------

.include ../spice/th.spice
.include ../spice/tiq_array.spice

* ---- Supplies ---------------------------------------------------------------
vdd    vdd      0      {vdd}
vrail  vrail_s  0      {1.4707+0}
rrail  vrail_s  vrail  1

* ---- Clock and calibration --------------------------------------------------
* Track while clk is high. Samples fall at 6.05 ns + n x 10 ns.
vclk   clk_s  0    pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
vcal   cal_s  0    pwl(0 0 96.5n 0 96.6n {vdd} 128n {vdd} 128.1n 0)
rclk   clk_s  clk  1k
rcal   cal_s  cal  1k

* ---- Inputs -----------------------------------------------------------------
*  cycles 0-2   0.39 V, pedestal at the bottom
*  cycle  3     full-scale step up at the track edge, hold at 0.71 V
*  cycle  4     full-scale step down at the track edge, vin jumps in hold
*  cycles 5-6   0.71 V, pedestal at the top
*  cycle  7     0.70 to 0.71 V step mid-track, tau at the top
*  cycles 8-9   0.40 to 0.39 V step mid-track, tau at the bottom
*  cycles 10-12 calibration through vref
*  cycles 13-14 0.55 V through vin
vsrc   vin_s  0  pwl(0 0.39 31n 0.39 31.02n 0.71 41n 0.71 41.02n 0.39 46.5n 0.39 46.52n 0.71
+                    71n 0.71 71.02n 0.70 72.5n 0.70 72.52n 0.71 76.5n 0.71 76.52n 0.40
+                    92.5n 0.40 92.52n 0.39 128n 0.39 128.02n 0.55)
rsrc   vin_s  vin   50
vref   vref_s 0  0.55
rref   vref_s vref  100

* ---- Track-and-hold and array -----------------------------------------------
xth     vin  vref  clk  cal  vh  vdd  0  th
xarray  vh  vrail  vdd  0  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31  tiq_array
cl1   t1   0  2f
cl2   t2   0  2f
cl3   t3   0  2f
cl4   t4   0  2f
cl5   t5   0  2f
cl6   t6   0  2f
cl7   t7   0  2f
cl8   t8   0  2f
cl9   t9   0  2f
cl10  t10  0  2f
cl11  t11  0  2f
cl12  t12  0  2f
cl13  t13  0  2f
cl14  t14  0  2f
cl15  t15  0  2f
cl16  t16  0  2f
cl17  t17  0  2f
cl18  t18  0  2f
cl19  t19  0  2f
cl20  t20  0  2f
cl21  t21  0  2f
cl22  t22  0  2f
cl23  t23  0  2f
cl24  t24  0  2f
cl25  t25  0  2f
cl26  t26  0  2f
cl27  t27  0  2f
cl28  t28  0  2f
cl29  t29  0  2f
cl30  t30  0  2f
cl31  t31  0  2f

.control
set num_threads=1
save vh
tran 5p 150n

* ---- Pedestal ---------------------------------------------------------------
meas tran held_039 avg v(vh) from=26.6n to=27.6n
meas tran held_071 avg v(vh) from=66.6n to=67.6n
meas tran held_ref avg v(vh) from=126.6n to=127.6n
meas tran held_055 avg v(vh) from=146.6n to=147.6n
let pedestal_039_mv = 1e3*(held_039 - 0.39)
let pedestal_071_mv = 1e3*(held_071 - 0.71)
let pedestal_ref_mv = 1e3*(held_ref - 0.55)
let pedestal_055_mv = 1e3*(held_055 - 0.55)
let pedestal_span_mv = pedestal_071_mv - pedestal_039_mv
let pedestal_cal_mv = pedestal_055_mv - pedestal_ref_mv

* ---- Settling after a full-scale step ---------------------------------------
meas tran after_up find v(vh) at=35.0n
meas tran after_down find v(vh) at=45.0n
let settle = vector(2)
let settle[0] = abs(after_up - 0.71)
let settle[1] = abs(after_down - 0.39)
let settle_err_lsb = vecmax(settle)/0.01

* ---- Droop over a hold of a steady input ------------------------------------
meas tran steady_bot_a find v(vh) at=26.4n
meas tran steady_bot_b find v(vh) at=30.9n
meas tran steady_top_a find v(vh) at=66.4n
meas tran steady_top_b find v(vh) at=70.9n
let droop = vector(2)
let droop[0] = abs(steady_bot_b - steady_bot_a)
let droop[1] = abs(steady_top_b - steady_top_a)
let droop_mv = 1e3*vecmax(droop)

* ---- Hold after a full-scale step, vin jumping back -------------------------
* Units still deciding kick the held node through their Miller capacitance.
meas tran step_top_a find v(vh) at=36.4n
meas tran step_top_b find v(vh) at=40.9n
meas tran step_bot_a find v(vh) at=46.4n
meas tran step_bot_b find v(vh) at=50.9n
let kick = vector(2)
let kick[0] = abs(step_top_b - step_top_a)
let kick[1] = abs(step_bot_b - step_bot_a)
let kick_mv = 1e3*vecmax(kick)

* ---- Track time constant, 10 to 90 % of a 10 mV step ------------------------
* Levels are taken from vh just before the step, since the array's kick leaves
* vh a little off vin.
meas tran top_start find v(vh) at=72.5n
meas tran bot_start find v(vh) at=92.5n
let level = top_start + 0.1*(0.71 - top_start)
set top_lo = "$&level"
let level = top_start + 0.9*(0.71 - top_start)
set top_hi = "$&level"
let level = bot_start + 0.1*(0.39 - bot_start)
set bot_lo = "$&level"
let level = bot_start + 0.9*(0.39 - bot_start)
set bot_hi = "$&level"
meas tran top_10 when v(vh)=$top_lo rise=1 from=72.5n
meas tran top_90 when v(vh)=$top_hi rise=1 from=72.5n
meas tran bot_10 when v(vh)=$bot_lo fall=1 from=92.5n
meas tran bot_90 when v(vh)=$bot_hi fall=1 from=92.5n
let tau_071_ns = 1e9*(top_90 - top_10)/ln(9)
let tau_039_ns = 1e9*(bot_90 - bot_10)/ln(9)

* ---- Figures ----------------------------------------------------------------
echo "tau_039_ns = $&tau_039_ns"
echo "tau_071_ns = $&tau_071_ns"
echo "pedestal_039_mv = $&pedestal_039_mv"
echo "pedestal_071_mv = $&pedestal_071_mv"
echo "pedestal_055_mv = $&pedestal_055_mv"
echo "pedestal_ref_mv = $&pedestal_ref_mv"
echo "pedestal_span_mv = $&pedestal_span_mv"
echo "pedestal_cal_mv = $&pedestal_cal_mv"
echo "droop_mv = $&droop_mv"
echo "kick_mv = $&kick_mv"
echo "settle_err_lsb = $&settle_err_lsb"
.endc

.end

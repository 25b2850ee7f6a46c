* regulator_trim: rail level at three codes and settling after trim steps
* ---------------------------------------------------------------------------
* regulator_trim.sp  Regulator trim steps at the least array load
* ---------------------------------------------------------------------------
.include ../spice/regulator.spice
.include ../spice/tiq_array.spice

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* Code 32 from the operating point, 16 at t_down, 32 again at t_back, 48 at t_up
.param edge   = 100p
.param t_down = 100n
.param t_back = 700n
.param t_up   = 1300n
.param t_end  = 1900n

* ---------------------------------------------------------------------------
* Bench sources
* ---------------------------------------------------------------------------
vsupply    vdd 0 {vdd}
varray     vdd_array 0 {vdd}
vreference vref_source 0 0.55
rreference vref_source vref 100
ibias      ibias 0 10u
vh         vh 0 0.35

* Trim bits from logic on vdd, through 1 kohm with 100 ps edges
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 pwl(0 0 {t_down} 0 {t_down + edge} {vdd} {t_back} {vdd} {t_back + edge} 0
+                 {t_up} 0 {t_up + edge} {vdd})
vbit5 bit5 0 pwl(0 {vdd} {t_down} {vdd} {t_down + edge} 0 {t_back} 0 {t_back + edge} {vdd})
rbit0 bit0 trim0 1k
rbit1 bit1 trim1 1k
rbit2 bit2 trim2 1k
rbit3 bit3 trim3 1k
rbit4 bit4 trim4 1k
rbit5 bit5 trim5 1k

* ---------------------------------------------------------------------------
* Regulator and array
* ---------------------------------------------------------------------------
xdut    vref ibias trim0 trim1 trim2 trim3 trim4 trim5 vrail vdd 0 regulator
xarray  vh vrail vdd_array 0
+       t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+       t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tiq_array

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.save v(vrail) v(vdd)

.control
set num_threads=1
option numdgt=7

* ---- Rail level at codes 0, 32 and 63, vh at midscale --------------------
alter vh dc = 0.55
op
let vrail_32 = v(vrail)
let supply = v(vdd)
set high = $&supply
echo "vrail_32 = $&vrail_32"
alter @vbit4[pwl] = [ 0 0 1 0 ]
alter @vbit5[pwl] = [ 0 0 1 0 ]
op
let vrail_0 = v(vrail)
echo "vrail_0 = $&vrail_0"
alter vbit0 dc = $high
alter vbit1 dc = $high
alter vbit2 dc = $high
alter vbit3 dc = $high
alter @vbit4[pwl] = [ 0 $high 1 $high ]
alter @vbit5[pwl] = [ 0 $high 1 $high ]
op
let vrail_63 = v(vrail)
echo "vrail_63 = $&vrail_63"

* ---- Operating points at codes 16 and 48, vh = 0.35 V ---------------------
* Each step settles to the op at its new code, solved with the same sources.
alter vh dc = 0.35
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
alter @vbit4[pwl] = [ 0 $high 1 $high ]
alter @vbit5[pwl] = [ 0 0 1 0 ]
op
let level = v(vrail)
set vrail_op_16 = $&level
alter @vbit5[pwl] = [ 0 $high 1 $high ]
op
let level = v(vrail)
set vrail_op_48 = $&level
reset

* ---- Steps 32 to 16 and 32 to 48 at vh = 0.35 V ---------------------------
tran 0.2n 1900n
let band = 1m
let t_down = 100n
let t_back = 700n
let t_up = 1300n
let t_end = 1900n
let level_low = 1.2
let level_high = 1.7
let vrail_op_16 = $vrail_op_16
let vrail_op_48 = $vrail_op_48

* Final level is the mean of the last 20 ns of each hold.
meas tran final_down avg v(vrail) from=680n to=700n
meas tran final_up avg v(vrail) from=1880n to=1900n

* The settling time is the last instant more than 1 mV from the new code's op,
* less the step time. A final level outside 1.2 to 1.7 V reads the whole hold.
let outside_down = (abs(v(vrail) - vrail_op_16) gt band) * (time gt t_down) * (time lt t_back)
let outside_up = (abs(v(vrail) - vrail_op_48) gt band) * (time gt t_up) * (time lt t_end)
let settle_down_ns = (vecmax(outside_down*time) - t_down)*1e9
let settle_up_ns = (vecmax(outside_up*time) - t_up)*1e9
if settle_down_ns < 0
  let settle_down_ns = 0
end
if settle_up_ns < 0
  let settle_up_ns = 0
end
if (final_down < level_low) | (final_down > level_high)
  let settle_down_ns = (t_back - t_down)*1e9
end
if (final_up < level_low) | (final_up > level_high)
  let settle_up_ns = (t_end - t_up)*1e9
end

* Each step is judged against the ideal 0.55 V over the fraction at its codes.
let step_down_mv = (final_down - v(vrail)[0])*1e3
let step_up_mv = (final_up - v(vrail)[0])*1e3
let ideal_32 = 0.55/(0.3416 + 31*0.0658/63)
let ideal_down_mv = (0.55/(0.3416 + 47*0.0658/63) - ideal_32)*1e3
let ideal_up_mv = (0.55/(0.3416 + 15*0.0658/63) - ideal_32)*1e3
let step_down_error_mv = abs(step_down_mv - ideal_down_mv)
let step_up_error_mv = abs(step_up_mv - ideal_up_mv)
let final_offset_down_mv = (final_down - vrail_op_16)*1e3
let final_offset_up_mv = (final_up - vrail_op_48)*1e3
echo "vrail_op_16 = $&vrail_op_16"
echo "vrail_op_48 = $&vrail_op_48"
echo "final_down = $&final_down"
echo "final_up = $&final_up"
echo "final_offset_down_mv = $&final_offset_down_mv"
echo "final_offset_up_mv = $&final_offset_up_mv"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_up_ns = $&settle_up_ns"
echo "step_down_mv = $&step_down_mv"
echo "step_up_mv = $&step_up_mv"
echo "step_down_error_mv = $&step_down_error_mv"
echo "step_up_error_mv = $&step_up_error_mv"
.endc
.end

* regulator_startup: rail settling after a supply ramp from 0 V
* ---------------------------------------------------------------------------
* regulator_startup.sp  Regulator start-up with the array load
* ---------------------------------------------------------------------------
.include ../spice/regulator.spice
.include ../spice/tiq_array.spice

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
.param tramp = 100n
.param tstop = 1400n

* ---------------------------------------------------------------------------
* Bench sources
* ---------------------------------------------------------------------------
* Every node starts at 0 V. The trim bits come from logic on vdd through
* 1 kohm, so the high bit ramps with the supply. vcorner only carries the
* corner's supply value into the control block.
vsupply    vdd 0 pwl(0 0 {tramp} {vdd})
varray     vdd_array 0 pwl(0 0 {tramp} {vdd})
vreference vref_source 0 0.55
rreference vref_source vref 100
ibias      ibias 0 10u
vh         vh 0 0.55
vcorner    corner_supply 0 {vdd}

vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 pwl(0 0 {tramp} {vdd})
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
.save v(vrail) i(vsupply) v(corner_supply)

.control
set num_threads=1
option numdgt=7
let band = 4m
let t_ramp = 100n
let t_last = 1400n
let level_low = 1.2
let level_high = 1.7
let target = 0.55/(0.3416 + 31*0.0658/63)

* ---- Operating point at the full supply ------------------------------------
* The ramped sources read 0 V at t = 0, so they are held at the corner's supply
* for this op. reset puts the ramps back for the transient.
op
let supply = v(corner_supply)
set high = $&supply
alter @vsupply[pwl] = [ 0 $high 1 $high ]
alter @varray[pwl] = [ 0 $high 1 $high ]
alter @vbit5[pwl] = [ 0 $high 1 $high ]
op
let level = v(vrail)
set vrail_op = $&level
reset

* ---- Supply ramp from 0 V --------------------------------------------------
tran 0.5n 1400n uic
let vrail_op = $vrail_op
let vrail_start = v(vrail)[0]

* Settling counts from the ramp's end to the last instant more than 4 mV from
* the operating point. A final rail outside 1.2 to 1.7 V, or a rail that does
* not start from 0 V, reads the whole run after the ramp, so the row fails even
* where the op has found the same wrong state.
meas tran vrail_final avg v(vrail) from=1350n to=1400n
let outside = (abs(v(vrail) - vrail_op) gt band) * (time lt t_last)
let settle_ns = (vecmax(outside*time) - t_ramp)*1e9
if settle_ns < 0
  let settle_ns = 0
end
if (vrail_final < level_low) | (vrail_final > level_high) | (abs(vrail_start) > 10m)
  let settle_ns = (t_last - t_ramp)*1e9
end

meas tran peak max v(vrail)
let overshoot_mv = (peak - vrail_final)*1e3
let final_offset_mv = (vrail_final - vrail_op)*1e3
meas tran supply_current avg i(vsupply) from=1350n to=1400n
let regulator_supply_ua = -supply_current*1e6
let level_error_mv = abs(vrail_final - target)*1e3
echo "settle_ns = $&settle_ns"
echo "vrail_op = $&vrail_op"
echo "vrail_final = $&vrail_final"
echo "final_offset_mv = $&final_offset_mv"
echo "level_error_mv = $&level_error_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "regulator_supply_ua = $&regulator_supply_ua"
.endc
.end

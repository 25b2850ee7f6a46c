* unit_tran: decision times of units 1, 16 and 31, and of the low units
* ---------------------------------------------------------------------------
* unit_tran.sp  Comparator decision times of units 1, 16 and 31
* ---------------------------------------------------------------------------

.include ../spice/tiq_array.spice
.csparam half = {vdd/2}
.param vrail_set = 1.4707
.param v_from    = 0.53
.param v_to      = 0.5525

* ---- Supplies and input -----------------------------------------------------
vdd    vdd      0      {vdd}
vrail  vrail_s  0      {vrail_set}
rrail  vrail_s  vrail  1
vsrc   vh_s     0      pwl(0 {v_from} 2n {v_from} 2.1n {v_to})
rsrc   vh_s     vh     50

* ---- Array and register loads -----------------------------------------------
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
save t1 t2 t4 t6 t8 t10 t12 t16 t31

* ---- Rail trimmed onto T_16 = 0.55 V ----------------------------------------
dc vsrc 0.35 0.75 0.0002
meas dc t16_a when v(t16)=half rise=1
set t16_a = "$&t16_a"
alterparam vrail_set = 1.5107
reset
dc vsrc 0.35 0.75 0.0002
meas dc t16_b when v(t16)=half rise=1
let vrail_trim = 1.4707 + 0.04*(0.55 - $t16_a)/(t16_b - $t16_a)
echo "vrail_trim = $&vrail_trim"
alterparam vrail_set = $&vrail_trim
reset
dc vsrc 0.50 0.60 0.0001
meas dc t16_trim when v(t16)=half rise=1
let level = t16_trim - 0.02
set below = "$&level"
let level = t16_trim + 0.02
set above = "$&level"
let level = t16_trim + 0.0025
set up_025 = "$&level"
let level = t16_trim + 0.01
set up_1 = "$&level"
let level = t16_trim - 0.0025
set down_025 = "$&level"
let level = t16_trim - 0.01
set down_1 = "$&level"
set level_16 = "$&t16_trim"

* ---- T_1 and T_31 on the same rail ------------------------------------------
reset
dc vsrc 0.20 0.90 0.0002
meas dc t1_trim when v(t1)=half rise=1
meas dc t31_trim when v(t31)=half rise=1
set level_1 = "$&t1_trim"
set level_31 = "$&t31_trim"
set low_units = ( 2 4 6 8 10 12 )
set low_levels = ( )
foreach unit $low_units
  let low_trim = 0
  meas dc low_trim when v(t$unit)=half rise=1
  if low_trim <= 0
    echo "error: unit $unit does not switch in the sweep"
    quit 1
  end
  set low_levels = ( $low_levels "$&low_trim" )
end
echo "t1_v = $level_1"
echo "t31_v = $level_31"

* Full scale starts at the lower of 0.39 V and T_1 - 20 mV, and at the higher
* of 0.71 V and T_31 + 20 mV
let level = t1_trim - 0.02
if level > 0.39
  let level = 0.39
end
set bottom = "$&level"
let level = t31_trim + 0.02
if level < 0.71
  let level = 0.71
end
set top = "$&level"

* ---- Steps from 20 mV on the far side ---------------------------------------
* Each step starts from its own operating point, so no case inherits the tail
* of the one before.
alterparam v_from = $below
alterparam v_to = $up_025
reset
tran 5p 60n
meas tran cross_up_025 when v(t16)=half rise=1
let delay = 1e9*(cross_up_025 - 2.05e-9)
set d_up_025 = "$&delay"

alterparam v_from = $below
alterparam v_to = $up_1
reset
tran 5p 60n
meas tran cross_up_1 when v(t16)=half rise=1
let delay = 1e9*(cross_up_1 - 2.05e-9)
set d_up_1 = "$&delay"

alterparam v_from = $above
alterparam v_to = $down_025
reset
tran 5p 60n
meas tran cross_down_025 when v(t16)=half fall=1
let delay = 1e9*(cross_down_025 - 2.05e-9)
set d_down_025 = "$&delay"

alterparam v_from = $above
alterparam v_to = $down_1
reset
tran 5p 60n
meas tran cross_down_1 when v(t16)=half fall=1
let delay = 1e9*(cross_down_1 - 2.05e-9)
set d_down_1 = "$&delay"

* ---- Figures ----------------------------------------------------------------
let delays = vector(4)
let delays[0] = $d_up_025
let delays[1] = $d_down_025
let delays[2] = $d_up_1
let delays[3] = $d_down_1
let decision_ns_025 = vecmax(delays[0,1])
let decision_ns_1 = vecmax(delays[2,3])
let decision_ns = vecmax(delays)
echo "decision_up_025_ns = $d_up_025"
echo "decision_down_025_ns = $d_down_025"
echo "decision_up_1_ns = $d_up_1"
echo "decision_down_1_ns = $d_down_1"
echo "decision_ns_025 = $&decision_ns_025"
echo "decision_ns_1 = $&decision_ns_1"
echo "decision_ns = $&decision_ns"

* ---- Steps from full scale --------------------------------------------------
* Unit 1 takes over 100 ns at 0.25 LSB at tt and about 600 ns at ss_cold.
* Each step runs 100 ns with internal steps of at most 50 ps, and a unit that
* has not decided by then is run again over 4 us with 1 ns steps. A crossing
* that is still not found leaves the crossing at 0, and the run then stops
* with an error rather than print a time.
set span = 100n
set long_span = 4u
foreach unit 1 16 31
  if $unit = 1
    set label = u01
    set threshold = $level_1
  end
  if $unit = 16
    set label = u16
    set threshold = $level_16
  end
  if $unit = 31
    set label = u31
    set threshold = $level_31
  end
  foreach overdrive 025 05 1
    if $overdrive = 025
      set margin = 0.0025
    end
    if $overdrive = 05
      set margin = 0.005
    end
    if $overdrive = 1
      set margin = 0.01
    end

    let target = $threshold + $margin
    set target = "$&target"
    alterparam v_from = $bottom
    alterparam v_to = $target
    reset
    tran 20p $span 0 50p
    let crossing = 0
    meas tran crossing when v(t$unit)=half rise=1
    let delay = 1e9*(crossing - 2.05e-9)
    if delay <= 0
      reset
      tran 1n $long_span 0 1n
      let crossing = 0
      meas tran crossing when v(t$unit)=half rise=1
      let delay = 1e9*(crossing - 2.05e-9)
    end
    if delay <= 0
      echo "error: unit $unit does not rise within $long_span at $overdrive LSB"
      quit 1
    end
    echo "decision_{$label}_up_{$overdrive}_ns = $&delay"
    set rise_time = "$&delay"

    let target = $threshold - $margin
    set target = "$&target"
    alterparam v_from = $top
    alterparam v_to = $target
    reset
    tran 20p $span 0 50p
    let crossing = 0
    meas tran crossing when v(t$unit)=half fall=1
    let delay = 1e9*(crossing - 2.05e-9)
    if delay <= 0
      reset
      tran 1n $long_span 0 1n
      let crossing = 0
      meas tran crossing when v(t$unit)=half fall=1
      let delay = 1e9*(crossing - 2.05e-9)
    end
    if delay <= 0
      echo "error: unit $unit does not fall within $long_span at $overdrive LSB"
      quit 1
    end
    echo "decision_{$label}_down_{$overdrive}_ns = $&delay"

    let slowest = $rise_time
    if delay > slowest
      let slowest = delay
    end
    echo "decision_{$label}_{$overdrive}_ns = $&slowest"
  end
end

* ---- Low units after full-scale steps ---------------------------------------
* Units 2 to 12 at 1 LSB, both ways, to find the slowest low unit with unit 1.
* The fallback and the error follow the steps above.
set slowest_low = 0
set slowest_unit = 0
foreach position 1 2 3 4 5 6
  set unit = $low_units[$position]
  set threshold = $low_levels[$position]
  foreach sign 1 -1
    let target = $threshold + $sign*0.01
    if $sign > 0
      alterparam v_from = $bottom
      set sense = rise
      set direction = up
    else
      alterparam v_from = $top
      set sense = fall
      set direction = down
    end
    set target = "$&target"
    alterparam v_to = $target
    reset
    tran 20p $span 0 50p
    let crossing = 0
    meas tran crossing when v(t$unit)=half $sense=1
    let delay = 1e9*(crossing - 2.05e-9)
    if delay <= 0
      reset
      tran 1n $long_span 0 1n
      let crossing = 0
      meas tran crossing when v(t$unit)=half $sense=1
      let delay = 1e9*(crossing - 2.05e-9)
    end
    if delay <= 0
      echo "error: unit $unit does not settle within $long_span at 1 LSB ($direction)"
      quit 1
    end
    echo "decision_u{$unit}_{$direction}_1_ns = $&delay"
    if delay > $slowest_low
      set slowest_low = "$&delay"
      set slowest_unit = $unit
    end
  end
end
echo "decision_low_2_12_1_ns = $slowest_low"
echo "decision_low_2_12_unit = $slowest_unit"
.endc

.end

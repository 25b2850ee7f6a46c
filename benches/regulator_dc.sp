* regulator_dc: rail level at three trim codes and two array loads
* ---------------------------------------------------------------------------
* regulator_dc.sp  Regulator DC accuracy and load regulation
* ---------------------------------------------------------------------------
.include ../spice/regulator.spice
.include ../spice/tiq_array.spice

* ---------------------------------------------------------------------------
* Bench sources
* ---------------------------------------------------------------------------
vsupply    vdd 0 {vdd}
varray     vdd_array 0 {vdd}
vreference vref_source 0 0.55
rreference vref_source vref 100
ibias      ibias 0 10u
vh         vh 0 0.35

* Trim bits from logic on vdd, through 1 kohm
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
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
.save v(vrail) v(vdd) i(vsupply)

.control
set num_threads=1
option numdgt=7
op
let supply = v(vdd)
set high = $&supply
set worst_error = 0
set worst_load = 0

* ---- Codes 0, 32 and 63 at vh = 0.35 and 0.75 V ---------------------------
* The target is 0.55 V over the fraction that the code selects. Values pass
* between operating points as variables, because each op opens a new plot.
foreach code 0 32 63
  if $code = 32
    alter vbit5 dc = $high
  end
  if $code = 63
    alter vbit0 dc = $high
    alter vbit1 dc = $high
    alter vbit2 dc = $high
    alter vbit3 dc = $high
    alter vbit4 dc = $high
  end

  alter vh dc = 0.35
  op
  let level = v(vrail)
  let current = -i(vsupply)*1e6
  set light = $&level
  set supply_ua = $&current
  alter vh dc = 0.75
  op
  let level = v(vrail)
  set heavy = $&level

  let target = 0.55/(0.3416 + (63 - $code)*0.0658/63)
  let error_light = ($light - target)*1e3
  let error_heavy = ($heavy - target)*1e3
  let load_mv = abs($light - $heavy)*1e3
  let supply_ua = $supply_ua
  echo "error_mv_vh035_c$code = $&error_light"
  echo "error_mv_vh075_c$code = $&error_heavy"
  echo "load_regulation_mv_c$code = $&load_mv"
  echo "supply_ua_c$code = $&supply_ua"
  if $code = 32
    let vrail_32_mv = $light*1e3
    echo "vrail_32_mv = $&vrail_32_mv"
  end
  let worst = $worst_error
  if abs(error_light) > worst
    let worst = abs(error_light)
  end
  if abs(error_heavy) > worst
    let worst = abs(error_heavy)
  end
  set worst_error = $&worst
  let worst = $worst_load
  if load_mv > worst
    let worst = load_mv
  end
  set worst_load = $&worst
end

let error_mv = $worst_error
let load_regulation_mv = $worst_load
echo "error_mv = $&error_mv"
echo "load_regulation_mv = $&load_regulation_mv"
.endc
.end

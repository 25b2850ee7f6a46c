* regulator_ac: loop gain of the array regulator under the array load
* ---------------------------------------------------------------------------
* regulator_ac.sp  Regulator loop gain, margins and gate headroom
* ---------------------------------------------------------------------------
.include ../spice/regulator.spice
.include ../spice/tiq_array.spice

.param trim = 32

* ---------------------------------------------------------------------------
* Bench sources
* ---------------------------------------------------------------------------
vsupply    vdd 0 {vdd}
varray     vdd_array 0 {vdd}
vreference vref_source 0 0.55
rreference vref_source vref 100
ibias      ibias 0 10u
vh         vh 0 0.55

* Trim bits from logic on vdd, through 1 kohm
vbit0 bit0 0 {vdd*(floor(trim/1)  - 2*floor(trim/2))}
vbit1 bit1 0 {vdd*(floor(trim/2)  - 2*floor(trim/4))}
vbit2 bit2 0 {vdd*(floor(trim/4)  - 2*floor(trim/8))}
vbit3 bit3 0 {vdd*(floor(trim/8)  - 2*floor(trim/16))}
vbit4 bit4 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vbit5 bit5 0 {vdd*(floor(trim/32) - 2*floor(trim/64))}
rbit0 bit0 trim0 1k
rbit1 bit1 trim1 1k
rbit2 bit2 trim2 1k
rbit3 bit3 trim3 1k
rbit4 bit4 trim4 1k
rbit5 bit5 trim5 1k

* ---------------------------------------------------------------------------
* Regulator, assembled as in its subcircuit, loop broken at the OTA input
* ---------------------------------------------------------------------------
* vinj and iinj inject in turn (Middlebrook), so the divider keeps the OTA
* input capacitance as its load while the loop is measured.
xbias   ibias nbias vdd 0 regulator_bias
xota    vref fb_ota gate ibias vdd 0 regulator_ota
xpass   gate vrail vdd regulator_pass
xbleed  vrail nbias 0 regulator_bleed
xdecap  vrail 0 regulator_decap
xdiv    vrail trim0 trim1 trim2 trim3 trim4 trim5 fb vdd 0 regulator_divider
cw_gate gate 0 20f                                                   $ wire estimate, as in the regulator
vinj    fb_ota fb dc 0 ac 1
iinj    0 fb_ota dc 0 ac 0

vload   vrail vrail_array 0
xarray  vh vrail_array vdd_array 0
+       t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+       t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tiq_array

* ---------------------------------------------------------------------------
* OTA copy for its output range
* ---------------------------------------------------------------------------
vsupply_copy vdd_copy 0 {vdd}
ibias_copy   ibias_copy 0 10u
vsweep       fb_copy 0 0.55
xbias_copy   ibias_copy nbias_copy vdd_copy 0 regulator_bias
xota_copy    vref fb_copy gate_copy ibias_copy vdd_copy 0 regulator_ota
cw_copy      gate_copy 0 20f                                         $ wire estimate, as at the pass gate

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.save v(fb) v(fb_ota) i(vinj) v(gate) v(gate_copy) v(fb_copy) v(vrail) i(vsupply) i(vload)

.control
set num_threads=1
option numdgt=7
set phase_margin = 1000
set gate_margin = 10
set loop_gain = 1000

* ---- Output range of the OTA -----------------------------------------------
* The edges are where the OTA's gain falls to half its peak. The copy does
* not see vh, so vh sits below every transition during the sweep: at 0.55 V a
* unit sat at its own switching point, where its booster's gain failed plain
* Newton at most of the 401 points, and gmin stepping took up to 13 minutes.
alter vh dc = 0.35
dc vsweep 0.45 0.65 0.0005
let gain = abs(deriv(v(gate_copy)))
let peak = vecmax(gain)
let count = length(gain)
let edge_low = 10
let edge_high = -10
let k = 0
while k < count
  if gain[k] > 0.5*peak
    if v(gate_copy)[k] < edge_low
      let edge_low = v(gate_copy)[k]
    end
    if v(gate_copy)[k] > edge_high
      let edge_high = v(gate_copy)[k]
    end
  end
  let k = k + 1
end
let ota_low_mv = edge_low*1e3
let ota_high_mv = edge_high*1e3
echo "ota_low_mv = $&ota_low_mv"
echo "ota_high_mv = $&ota_high_mv"
echo "ota_gain = $&peak"
set edge_low = $&edge_low
set edge_high = $&edge_high

* ---- Pass gate against that range, lightest and heaviest load ------------
foreach tag 035 075
  let level = $tag/100
  alter vh dc = $&level
  op
  let gate_v = v(gate)
  let margin = gate_v - $edge_low
  if $edge_high - gate_v < margin
    let margin = $edge_high - gate_v
  end
  if margin < $gate_margin
    set gate_margin = $&margin
  end
  let gate_mv = gate_v*1e3
  let vrail_mv = v(vrail)*1e3
  let load_ua = i(vload)*1e6
  let own_ua = (-i(vsupply) - i(vload))*1e6
  echo "gate_mv_vh$tag = $&gate_mv"
  echo "vrail_mv_vh$tag = $&vrail_mv"
  echo "array_rail_ua_vh$tag = $&load_ua"
  echo "regulator_own_ua_vh$tag = $&own_ua"
end
let gate_margin_mv = $gate_margin*1e3
echo "gate_margin_mv = $&gate_margin_mv"

* ---- Loop gain at three levels of vh --------------------------------------
foreach tag 039 055 071
  let level = $tag/100
  alter vh dc = $&level

  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1 1e9
  let tv = -v(fb)/v(fb_ota)
  set voltage_run = $curplot

  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1 1e9
  let ti = i(vinj)/(1 - i(vinj))
  let tv = {$voltage_run}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let count = length(loop_db)

* Unity gain and the phase there, interpolated on log frequency
  let ugf = 0
  let phase_at_ugf = -180
  let k = 1
  while k < count
    if ugf = 0
      if loop_db[k] < 0
        let share = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
        let ugf = exp(ln(frequency[k-1]) + share*(ln(frequency[k]) - ln(frequency[k-1])))
        let phase_at_ugf = loop_phase[k-1] + share*(loop_phase[k] - loop_phase[k-1])
      end
    end
    let k = k + 1
  end

* Gain margin where the phase reaches -180 degrees, else at the sweep end
  let gain_margin = -loop_db[count-1]
  let found = 0
  let k = 1
  while k < count
    if found = 0
      if loop_phase[k] < -180
        let share = (loop_phase[k-1] + 180)/(loop_phase[k-1] - loop_phase[k])
        let gain_margin = -(loop_db[k-1] + share*(loop_db[k] - loop_db[k-1]))
        let found = 1
      end
    end
    let k = k + 1
  end

  let pm = 180 + real(phase_at_ugf)
  if ugf = 0
    let pm = 0
  end
  let ugf_mhz = real(ugf)/1e6
  let dc_gain_db = real(loop_db[0])
  let gm_db = real(gain_margin)
  echo "pm_$tag = $&pm"
  echo "loop_gain_db_$tag = $&dc_gain_db"
  echo "ugf_mhz_$tag = $&ugf_mhz"
  echo "gm_$tag = $&gm_db"
  if pm < $phase_margin
    set phase_margin = $&pm
  end
  if dc_gain_db < $loop_gain
    set loop_gain = $&dc_gain_db
  end
end
let phase_margin_deg = $phase_margin
echo "phase_margin_deg = $&phase_margin_deg"
let loop_gain_db = $loop_gain
echo "loop_gain_db = $&loop_gain_db"
.endc
.end

* unit_dc: comparator array transfer at three rails
* ---------------------------------------------------------------------------
* unit_dc.sp  Array transitions, rail current and input capacitance
* ---------------------------------------------------------------------------

.include ../spice/tiq_array.spice
.csparam half = {vdd/2}

* ---- Supplies and input -----------------------------------------------------
vdd    vdd      0      {vdd}
vrail  vrail_s  0      {1.4707+0}
rrail  vrail_s  vrail  1             $ regulator output at DC
vh     vh       0      dc 0.55  ac 1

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
save vh i(vh) i(vrail) t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* ---- Transitions at trim code 32 --------------------------------------------
* Sweeps run from 0.2 to 0.9 V, past the span, because T_1 and T_31 leave
* 0.35 to 0.75 V at ff_hot.
dc vh 0.2 0.9 0.0002
meas dc tk01 when v(t1)=half rise=1
meas dc tk02 when v(t2)=half rise=1
meas dc tk03 when v(t3)=half rise=1
meas dc tk04 when v(t4)=half rise=1
meas dc tk05 when v(t5)=half rise=1
meas dc tk06 when v(t6)=half rise=1
meas dc tk07 when v(t7)=half rise=1
meas dc tk08 when v(t8)=half rise=1
meas dc tk09 when v(t9)=half rise=1
meas dc tk10 when v(t10)=half rise=1
meas dc tk11 when v(t11)=half rise=1
meas dc tk12 when v(t12)=half rise=1
meas dc tk13 when v(t13)=half rise=1
meas dc tk14 when v(t14)=half rise=1
meas dc tk15 when v(t15)=half rise=1
meas dc tk16 when v(t16)=half rise=1
meas dc tk17 when v(t17)=half rise=1
meas dc tk18 when v(t18)=half rise=1
meas dc tk19 when v(t19)=half rise=1
meas dc tk20 when v(t20)=half rise=1
meas dc tk21 when v(t21)=half rise=1
meas dc tk22 when v(t22)=half rise=1
meas dc tk23 when v(t23)=half rise=1
meas dc tk24 when v(t24)=half rise=1
meas dc tk25 when v(t25)=half rise=1
meas dc tk26 when v(t26)=half rise=1
meas dc tk27 when v(t27)=half rise=1
meas dc tk28 when v(t28)=half rise=1
meas dc tk29 when v(t29)=half rise=1
meas dc tk30 when v(t30)=half rise=1
meas dc tk31 when v(t31)=half rise=1
meas dc rail_039 find i(vrail) at=0.39
meas dc rail_055 find i(vrail) at=0.55
meas dc rail_071 find i(vrail) at=0.71
let i_rail_039 = -1e6*rail_039
let i_rail_055 = -1e6*rail_055
let i_rail_071 = -1e6*rail_071
let i_rail_peak = -1e6*vecmin(i(vrail))

let tk = vector(31)
let tk[0] = tk01
let tk[1] = tk02
let tk[2] = tk03
let tk[3] = tk04
let tk[4] = tk05
let tk[5] = tk06
let tk[6] = tk07
let tk[7] = tk08
let tk[8] = tk09
let tk[9] = tk10
let tk[10] = tk11
let tk[11] = tk12
let tk[12] = tk13
let tk[13] = tk14
let tk[14] = tk15
let tk[15] = tk16
let tk[16] = tk17
let tk[17] = tk18
let tk[18] = tk19
let tk[19] = tk20
let tk[20] = tk21
let tk[21] = tk22
let tk[22] = tk23
let tk[23] = tk24
let tk[24] = tk25
let tk[25] = tk26
let tk[26] = tk27
let tk[27] = tk28
let tk[28] = tk29
let tk[29] = tk30
let tk[30] = tk31
let step_err_mv = 1e3*vecmax(abs(tk[1,30] - tk[0,29] - 0.01))
let k = vector(31) + 1
let target_err_mv = 1e3*vecmax(abs(tk - 0.39 - 0.01*k))
echo "step_err_mv = $&step_err_mv"
echo "target_err_mv = $&target_err_mv"
echo "i_rail_039 = $&i_rail_039"
echo "i_rail_055 = $&i_rail_055"
echo "i_rail_071 = $&i_rail_071"
echo "i_rail_peak = $&i_rail_peak"

* ---- Rail sensitivity -------------------------------------------------------
alter vrail dc=1.45
dc vh 0.2 0.9 0.0002
meas dc t01_145 when v(t1)=half rise=1
meas dc t16_145 when v(t16)=half rise=1
meas dc t31_145 when v(t31)=half rise=1
alter vrail dc=1.49
dc vh 0.2 0.9 0.0002
meas dc t01_149 when v(t1)=half rise=1
meas dc t16_149 when v(t16)=half rise=1
meas dc t31_149 when v(t31)=half rise=1
let s01 = (t01_149 - dc2.t01_145)/0.04
echo "s01 = $&s01"
let s16 = (t16_149 - dc2.t16_145)/0.04
echo "s16 = $&s16"
let s31 = (t31_149 - dc2.t31_145)/0.04
echo "s31 = $&s31"

* ---- Transitions at the trimmed rail ----------------------------------------
* The rail that puts T_16 on 0.55 V, found by a straight line through the two
* rails above and left unclamped, so a corner outside the trim range shows.
let vrail_trim = 1.45 + 0.04*(0.55 - dc2.t16_145)/(t16_149 - dc2.t16_145)
echo "vrail_trim = $&vrail_trim"
alter vrail dc = vrail_trim
dc vh 0.2 0.9 0.0002
meas dc tt01 when v(t1)=half rise=1
meas dc tt02 when v(t2)=half rise=1
meas dc tt03 when v(t3)=half rise=1
meas dc tt04 when v(t4)=half rise=1
meas dc tt05 when v(t5)=half rise=1
meas dc tt06 when v(t6)=half rise=1
meas dc tt07 when v(t7)=half rise=1
meas dc tt08 when v(t8)=half rise=1
meas dc tt09 when v(t9)=half rise=1
meas dc tt10 when v(t10)=half rise=1
meas dc tt11 when v(t11)=half rise=1
meas dc tt12 when v(t12)=half rise=1
meas dc tt13 when v(t13)=half rise=1
meas dc tt14 when v(t14)=half rise=1
meas dc tt15 when v(t15)=half rise=1
meas dc tt16 when v(t16)=half rise=1
meas dc tt17 when v(t17)=half rise=1
meas dc tt18 when v(t18)=half rise=1
meas dc tt19 when v(t19)=half rise=1
meas dc tt20 when v(t20)=half rise=1
meas dc tt21 when v(t21)=half rise=1
meas dc tt22 when v(t22)=half rise=1
meas dc tt23 when v(t23)=half rise=1
meas dc tt24 when v(t24)=half rise=1
meas dc tt25 when v(t25)=half rise=1
meas dc tt26 when v(t26)=half rise=1
meas dc tt27 when v(t27)=half rise=1
meas dc tt28 when v(t28)=half rise=1
meas dc tt29 when v(t29)=half rise=1
meas dc tt30 when v(t30)=half rise=1
meas dc tt31 when v(t31)=half rise=1
let tt = vector(31)
let tt[0] = tt01
let tt[1] = tt02
let tt[2] = tt03
let tt[3] = tt04
let tt[4] = tt05
let tt[5] = tt06
let tt[6] = tt07
let tt[7] = tt08
let tt[8] = tt09
let tt[9] = tt10
let tt[10] = tt11
let tt[11] = tt12
let tt[12] = tt13
let tt[13] = tt14
let tt[14] = tt15
let tt[15] = tt16
let tt[16] = tt17
let tt[17] = tt18
let tt[18] = tt19
let tt[19] = tt20
let tt[20] = tt21
let tt[21] = tt22
let tt[22] = tt23
let tt[23] = tt24
let tt[24] = tt25
let tt[25] = tt26
let tt[26] = tt27
let tt[27] = tt28
let tt[28] = tt29
let tt[29] = tt30
let tt[30] = tt31
let step_err_trim_mv = 1e3*vecmax(abs(tt[1,30] - tt[0,29] - 0.01))
* INL and DNL against the endpoint line through T_1 and T_31 at this rail
let lsb_trim = (tt31 - tt01)/30
let kk = vector(31)
let inl_trim_lsb = vecmax(abs(tt - tt01 - kk*lsb_trim))/lsb_trim
let dnl_trim_lsb = vecmax(abs(tt[1,30] - tt[0,29] - lsb_trim))/lsb_trim
let lsb_trim_mv = 1e3*lsb_trim
echo "inl_trim_lsb = $&inl_trim_lsb"
echo "dnl_trim_lsb = $&dnl_trim_lsb"
echo "lsb_trim_mv = $&lsb_trim_mv"
let gain_err_trim_lsb = (tt31 - tt01)/0.01 - 30
let t16_trim = tt16
let i_rail_peak_trim = -1e6*vecmin(i(vrail))
echo "t16_trim = $&t16_trim"
echo "gain_err_trim_lsb = $&gain_err_trim_lsb"
echo "step_err_trim_mv = $&step_err_trim_mv"
echo "i_rail_peak_trim = $&i_rail_peak_trim"

* ---- Input capacitance at midscale ------------------------------------------
alter vrail dc=1.4707
alter vh dc=0.55
ac lin 1 1meg 1meg
let cin_ff = 1e15*abs(imag(i(vh)))/(2*pi*1e6)
echo "cin_ff = $&cin_ff"

.endc

.end

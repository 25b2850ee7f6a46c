* array_alone: comparator array on a fixed rail, thresholds from a slow ramp
* ---------------------------------------------------------------------------
* array_alone.sp  DNL and missing codes of the array alone
* ---------------------------------------------------------------------------

.include ../spice/tiq_array.spice
.csparam half = {vdd/2}

* ---- Supplies and input -----------------------------------------------------
* The ramp rises at 10 mV/us, so a 10 ns comparator delay moves a transition
* by 0.1 mV. It runs well past 0.39 to 0.71 V, because the fixed rail puts the
* outer transitions beyond the span at ss_cold and ff_hot.
vdd    vdd      0      {vdd}
vrail  vrail_s  0      1.47
rrail  vrail_s  vrail  1                                $ regulator output at DC
vramp  vh_s     0      pwl(0 0.2 2u 0.2 77u 0.95)
rramp  vh_s     vh     100                              $ track-and-hold output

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
save vh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
tran 10n 77u 0 20n

* ---- Transitions ------------------------------------------------------------
meas tran tk01 find v(vh) when v(t1)=half rise=1
meas tran tk02 find v(vh) when v(t2)=half rise=1
meas tran tk03 find v(vh) when v(t3)=half rise=1
meas tran tk04 find v(vh) when v(t4)=half rise=1
meas tran tk05 find v(vh) when v(t5)=half rise=1
meas tran tk06 find v(vh) when v(t6)=half rise=1
meas tran tk07 find v(vh) when v(t7)=half rise=1
meas tran tk08 find v(vh) when v(t8)=half rise=1
meas tran tk09 find v(vh) when v(t9)=half rise=1
meas tran tk10 find v(vh) when v(t10)=half rise=1
meas tran tk11 find v(vh) when v(t11)=half rise=1
meas tran tk12 find v(vh) when v(t12)=half rise=1
meas tran tk13 find v(vh) when v(t13)=half rise=1
meas tran tk14 find v(vh) when v(t14)=half rise=1
meas tran tk15 find v(vh) when v(t15)=half rise=1
meas tran tk16 find v(vh) when v(t16)=half rise=1
meas tran tk17 find v(vh) when v(t17)=half rise=1
meas tran tk18 find v(vh) when v(t18)=half rise=1
meas tran tk19 find v(vh) when v(t19)=half rise=1
meas tran tk20 find v(vh) when v(t20)=half rise=1
meas tran tk21 find v(vh) when v(t21)=half rise=1
meas tran tk22 find v(vh) when v(t22)=half rise=1
meas tran tk23 find v(vh) when v(t23)=half rise=1
meas tran tk24 find v(vh) when v(t24)=half rise=1
meas tran tk25 find v(vh) when v(t25)=half rise=1
meas tran tk26 find v(vh) when v(t26)=half rise=1
meas tran tk27 find v(vh) when v(t27)=half rise=1
meas tran tk28 find v(vh) when v(t28)=half rise=1
meas tran tk29 find v(vh) when v(t29)=half rise=1
meas tran tk30 find v(vh) when v(t30)=half rise=1
meas tran tk31 find v(vh) when v(t31)=half rise=1

* ---- Linearity against the endpoint line ------------------------------------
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
let width = tk[1,30] - tk[0,29]
let lsb = (tk[30] - tk[0])/30
let dnl_lsb = vecmax(abs(width/lsb - 1))
let missing = width le 0
let missing_codes = mean(missing)*length(missing)
let endpoint_lsb_mv = 1e3*lsb
echo "dnl_lsb = $&dnl_lsb"
echo "missing_codes = $&missing_codes"
echo "endpoint_lsb_mv = $&endpoint_lsb_mv"
.endc

.end

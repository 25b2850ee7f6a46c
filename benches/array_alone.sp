* array_alone: comparator array on a fixed rail, thresholds from a slow ramp
* ---------------------------------------------------------------------------
* array_alone.sp  Array alone on a fixed rail, slow ramp
* ---------------------------------------------------------------------------

.include ../spice/tiq_array.spice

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
set wr_singlescale
set wr_vecnames
option numdgt=10
save vh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
tran 10n 77u 0 20n

* ---- Unit outputs for the decoder -------------------------------------------
* The post script reads the codes through the converter's own decoder.
wrdata array_alone.dat vh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
quit
.endc

.end

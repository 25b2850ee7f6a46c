* ---------------------------------------------------------------------------
* tiq_adc.spice  Converter top level
* ---------------------------------------------------------------------------
.include th.spice
.include tiq_array.spice
.include regulator.spice
.include threg.spice
.include onehot.spice
.include encoder.spice
.include outreg.spice
.include tiq_cal.spice

.subckt tiq_adc vdd vss vin vref ibias clk rst_n d0 d1 d2 d3 d4 cal_done cal_err
+ trim0 trim1 trim2 trim3 trim4 trim5

* ---------------------------------------------------------------------------
* Clock distribution
* ---------------------------------------------------------------------------
* The sampling switch and the thermometer flops share one buffer, so the edge
* that ends the hold phase reaches both with the same delay.
xclock_array clk vss vss vdd vdd clock_array sky130_fd_sc_hd__clkbuf_8   $ 31 flops and the switch drivers
xclock_logic clk vss vss vdd vdd clock_logic sky130_fd_sc_hd__clkbuf_4   $ output flops and the search
cw_clock_array clock_array vss 40f                                       $ wire estimate, 31 flops over 120 um
cw_clock_logic clock_logic vss 20f                                       $ wire estimate

* ---------------------------------------------------------------------------
* Analog front end
* ---------------------------------------------------------------------------
xth       vin vref clock_array cal vh vdd vss th
xarray    vh vrail vdd vss
+         t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+         t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tiq_array
xregulator vref ibias trim0 trim1 trim2 trim3 trim4 trim5 vrail vdd vss regulator

* ---------------------------------------------------------------------------
* Output path
* ---------------------------------------------------------------------------
xthreg    clock_array
+         t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+         t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+         q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+         q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vdd vss threg
xonehot   q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+         q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+         h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 h16
+         h17 h18 h19 h20 h21 h22 h23 h24 h25 h26 h27 h28 h29 h30 h31 vdd vss onehot
xencoder  h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 h16
+         h17 h18 h19 h20 h21 h22 h23 h24 h25 h26 h27 h28 h29 h30 h31
+         b0 b1 b2 b3 b4 vdd vss encoder
xoutreg   clock_logic b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 vdd vss outreg

* Thermometer wires
* Every t line takes the long end of the 60 to 120 um estimate (metal 2 at
* 0.15 fF/um) until the array is drawn.
cw_t1   t1   vss 18f  $ wire estimate, 120 um from the array
cw_t2   t2   vss 18f  $ wire estimate, 120 um from the array
cw_t3   t3   vss 18f  $ wire estimate, 120 um from the array
cw_t4   t4   vss 18f  $ wire estimate, 120 um from the array
cw_t5   t5   vss 18f  $ wire estimate, 120 um from the array
cw_t6   t6   vss 18f  $ wire estimate, 120 um from the array
cw_t7   t7   vss 18f  $ wire estimate, 120 um from the array
cw_t8   t8   vss 18f  $ wire estimate, 120 um from the array
cw_t9   t9   vss 18f  $ wire estimate, 120 um from the array
cw_t10  t10  vss 18f  $ wire estimate, 120 um from the array
cw_t11  t11  vss 18f  $ wire estimate, 120 um from the array
cw_t12  t12  vss 18f  $ wire estimate, 120 um from the array
cw_t13  t13  vss 18f  $ wire estimate, 120 um from the array
cw_t14  t14  vss 18f  $ wire estimate, 120 um from the array
cw_t15  t15  vss 18f  $ wire estimate, 120 um from the array
cw_t16  t16  vss 18f  $ wire estimate, 120 um from the array
cw_t17  t17  vss 18f  $ wire estimate, 120 um from the array
cw_t18  t18  vss 18f  $ wire estimate, 120 um from the array
cw_t19  t19  vss 18f  $ wire estimate, 120 um from the array
cw_t20  t20  vss 18f  $ wire estimate, 120 um from the array
cw_t21  t21  vss 18f  $ wire estimate, 120 um from the array
cw_t22  t22  vss 18f  $ wire estimate, 120 um from the array
cw_t23  t23  vss 18f  $ wire estimate, 120 um from the array
cw_t24  t24  vss 18f  $ wire estimate, 120 um from the array
cw_t25  t25  vss 18f  $ wire estimate, 120 um from the array
cw_t26  t26  vss 18f  $ wire estimate, 120 um from the array
cw_t27  t27  vss 18f  $ wire estimate, 120 um from the array
cw_t28  t28  vss 18f  $ wire estimate, 120 um from the array
cw_t29  t29  vss 18f  $ wire estimate, 120 um from the array
cw_t30  t30  vss 18f  $ wire estimate, 120 um from the array
cw_t31  t31  vss 18f  $ wire estimate, 120 um from the array

* Register to bubble filter
cw_q1   q1   vss 6f   $ wire estimate, 40 um to three majority gates
cw_q2   q2   vss 6f   $ wire estimate, 40 um to three majority gates
cw_q3   q3   vss 6f   $ wire estimate, 40 um to three majority gates
cw_q4   q4   vss 6f   $ wire estimate, 40 um to three majority gates
cw_q5   q5   vss 6f   $ wire estimate, 40 um to three majority gates
cw_q6   q6   vss 6f   $ wire estimate, 40 um to three majority gates
cw_q7   q7   vss 6f   $ wire estimate, 40 um to three majority gates
cw_q8   q8   vss 6f   $ wire estimate, 40 um to three majority gates
cw_q9   q9   vss 6f   $ wire estimate, 40 um to three majority gates
cw_q10  q10  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q11  q11  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q12  q12  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q13  q13  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q14  q14  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q15  q15  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q16  q16  vss 12f  $ wire estimate, 80 um, also to the search's mid input
cw_q17  q17  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q18  q18  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q19  q19  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q20  q20  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q21  q21  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q22  q22  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q23  q23  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q24  q24  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q25  q25  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q26  q26  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q27  q27  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q28  q28  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q29  q29  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q30  q30  vss 6f   $ wire estimate, 40 um to three majority gates
cw_q31  q31  vss 6f   $ wire estimate, 40 um to three majority gates

* ---------------------------------------------------------------------------
* Calibration search
* ---------------------------------------------------------------------------
xcal      clock_logic rst_n q16 trim0 trim1 trim2 trim3 trim4 trim5 cal cal_done cal_err
+         vdd vss tiq_cal

.ends tiq_adc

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

* ---------------------------------------------------------------------------
* Calibration search
* ---------------------------------------------------------------------------
xcal      clock_logic rst_n q16 trim0 trim1 trim2 trim3 trim4 trim5 cal cal_done cal_err
+         vdd vss tiq_cal

.ends tiq_adc

* ---------------------------------------------------------------------------
* regulator.spice  Array rail regulator with 6-bit trim
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* The bench draws 10 uA from ibias. nbias sets the bleed.
.subckt regulator_bias ibias nbias vdd vss
xdiode   ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2.5 uA/um, reference of the tail
xcopy    nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 10 uA into the bleed diode
xbleedd  nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2  l=2 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ long L, so the bleed ratio holds at vrail
.ends regulator_bias

* ---------------------------------------------------------------------------
* Five-transistor OTA
* ---------------------------------------------------------------------------
* fb is the non-inverting input, so a rising tap raises the pass gate. Keep
* the pair small. Its gate capacitance loads fb behind the string and the six
* tree switches, and a larger pair costs phase margin.
.subckt regulator_ota vref fb gate ibias vdd vss
xtail    common ibias vdd vdd sky130_fd_pr__pfet_01v8     w=32 l=1         ad=9.28  as=9.28  pd=64.58 ps=64.58 $ eight times the bias diode, for the OTA ceiling at ff_hot
xinp     mirror fb common vdd sky130_fd_pr__pfet_01v8_lvt w=7  l=1.25      ad=2.03  as=2.03  pd=14.58 ps=14.58 $ lvt keeps the tail in headroom at ss_cold, small for a fast fb
xinn     gate vref common vdd sky130_fd_pr__pfet_01v8_lvt w=7  l=1.25      ad=2.03  as=2.03  pd=14.58 ps=14.58 $ matched to xinp, its source-gate drop sets the ceiling at ff_hot
xload    mirror mirror vss vss sky130_fd_pr__nfet_01v8    w=84 l=0.3  nf=3 ad=16.24 as=16.24 pd=29.16 ps=29.16 $ three 28/0.3 fingers, short L holds the gain near 13, width for matching and a low floor
xout     gate mirror vss vss sky130_fd_pr__nfet_01v8      w=84 l=0.3  nf=3 ad=16.24 as=16.24 pd=29.16 ps=29.16 $ matched to xload
.ends regulator_ota

* ---------------------------------------------------------------------------
* Pass device
* ---------------------------------------------------------------------------
* Eight fingers, 80 um in all. hvt at L = 0.35 um narrows the gate's spread
* over the corners. The width carries the array's 1.2 mA at ff_hot, code 63
* and vh = 0.75 V with the gate above the OTA floor.
.subckt regulator_pass gate vrail vdd
xpass0   vrail gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 80 um in all, for the heaviest array load
xpass1   vrail gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xpass0
xpass2   vrail gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xpass0
xpass3   vrail gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xpass0
xpass4   vrail gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xpass0
xpass5   vrail gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xpass0
xpass6   vrail gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xpass0
xpass7   vrail gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xpass0
.ends regulator_pass

* ---------------------------------------------------------------------------
* Bleed
* ---------------------------------------------------------------------------
* 35 times the bleed diode. It discharges the decap after a downward trim
* step and keeps the pass device's gm up at the lightest load.
.subckt regulator_bleed vrail nbias vss
xbleed0  vrail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA, seven in all hold the wider pass device in range at light load
xbleed1  vrail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA
xbleed2  vrail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA
xbleed3  vrail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA
xbleed4  vrail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA
xbleed5  vrail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA
xbleed6  vrail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA
.ends regulator_bleed

* ---------------------------------------------------------------------------
* Decoupling
* ---------------------------------------------------------------------------
* Ten plates of 15.5 pF, 155 pF in all
.subckt regulator_decap vrail vss
xcap0    vrail vss sky130_fd_pr__cap_mim_m3_1 w=88 l=88 $ 15.5 pF
xcap1    vrail vss sky130_fd_pr__cap_mim_m3_1 w=88 l=88 $ as xcap0
xcap2    vrail vss sky130_fd_pr__cap_mim_m3_1 w=88 l=88 $ as xcap0
xcap3    vrail vss sky130_fd_pr__cap_mim_m3_1 w=88 l=88 $ as xcap0
xcap4    vrail vss sky130_fd_pr__cap_mim_m3_1 w=88 l=88 $ as xcap0
xcap5    vrail vss sky130_fd_pr__cap_mim_m3_1 w=88 l=88 $ as xcap0
xcap6    vrail vss sky130_fd_pr__cap_mim_m3_1 w=88 l=88 $ as xcap0
xcap7    vrail vss sky130_fd_pr__cap_mim_m3_1 w=88 l=88 $ as xcap0
xcap8    vrail vss sky130_fd_pr__cap_mim_m3_1 w=88 l=88 $ as xcap0
xcap9    vrail vss sky130_fd_pr__cap_mim_m3_1 w=88 l=88 $ as xcap0
.ends regulator_decap

* ---------------------------------------------------------------------------
* Trim string
* ---------------------------------------------------------------------------
* One unit segment of 75 ohm makes the whole string, ends included, so every
* ratio holds over the corners and each unit adds its own mismatch draw. The
* short unit keeps the string's capacitance to substrate low.
.subckt regulator_unit a b vss
xunit    a b vss sky130_fd_pr__res_high_po w=10 l=1 $ 75 ohm, wide for matching, short for low capacitance
.ends regulator_unit

* Eight units with their taps
.subckt regulator_string8 a0 a1 a2 a3 a4 a5 a6 a7 a8 vss
xu0      a0 a1 vss regulator_unit
xu1      a1 a2 vss regulator_unit
xu2      a2 a3 vss regulator_unit
xu3      a3 a4 vss regulator_unit
xu4      a4 a5 vss regulator_unit
xu5      a5 a6 vss regulator_unit
xu6      a6 a7 vss regulator_unit
xu7      a7 a8 vss regulator_unit
.ends regulator_string8

* Runs of 8 and 64 units in series, for the ends, each lumped into one unit
* with the multiplier m = 1/N, which scales the unit's head and body alike, so
* the run is exactly N units at every corner and temperature and every tap
* keeps its fraction. mult = N gives the run the mismatch of N independent
* units (the kit divides its draw by sqrt(mult)). Two shorted units of m = N/2
* put the run's capacitance to substrate back, half at each end, where the
* drawn string spreads it along the run.
.subckt regulator_run8 a b vss
xrun     a b vss sky130_fd_pr__res_high_po w=10 l=1 mult=8 m=0.125   $ 8 units of 75 ohm in one
xcap_a   a a vss sky130_fd_pr__res_high_po w=10 l=1 m=4              $ shorted, the substrate capacitance of 4 units
xcap_b   b b vss sky130_fd_pr__res_high_po w=10 l=1 m=4              $ as xcap_a, at the other end
.ends regulator_run8

.subckt regulator_run64 a b vss
xrun     a b vss sky130_fd_pr__res_high_po w=10 l=1 mult=64 m=0.015625 $ 64 units of 75 ohm in one
xcap_a   a a vss sky130_fd_pr__res_high_po w=10 l=1 m=32               $ shorted, the substrate capacitance of 32 units
xcap_b   b b vss sky130_fd_pr__res_high_po w=10 l=1 m=32               $ as xcap_a, at the other end
.ends regulator_run64

* ---------------------------------------------------------------------------
* Tap tree
* ---------------------------------------------------------------------------
* Passes a while sel is high, b while it is low. The taps sit near 0.55 V,
* where the NMOS does the conducting.
.subckt regulator_mux2 a b sel selb y vdd vss
xna      a sel  y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, six in series
xpa      a selb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, nearly off at 0.55 V
xnb      b selb y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xna
xpb      b sel  y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpa
.ends regulator_mux2

* Three levels, in0 selected while s0, s1 and s2 are all high
.subckt regulator_mux8 in0 in1 in2 in3 in4 in5 in6 in7 s0 s0b s1 s1b s2 s2b y vdd vss
xl00     in0 in1 s0 s0b m0 vdd vss regulator_mux2
xl01     in2 in3 s0 s0b m1 vdd vss regulator_mux2
xl02     in4 in5 s0 s0b m2 vdd vss regulator_mux2
xl03     in6 in7 s0 s0b m3 vdd vss regulator_mux2
xl10     m0  m1  s1 s1b n0 vdd vss regulator_mux2
xl11     m2  m3  s1 s1b n1 vdd vss regulator_mux2
xl20     n0  n1  s2 s2b y  vdd vss regulator_mux2
.ends regulator_mux8

.subckt regulator_inv a y vdd vss
xn       y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp       y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges
.ends regulator_inv

* ---------------------------------------------------------------------------
* Divider: string and tree
* ---------------------------------------------------------------------------
* 957 units: 327 below tap 0, 63 between taps 0 and 63, 567 above. Tap k sits
* at fraction (327 + k)/957 of vrail, within 0.03 % of 0.3416 + k x 0.0658/63.
* Code c selects tap 63 - c, so a trim bit that is high picks the lower branch.
.subckt regulator_divider vrail trim0 trim1 trim2 trim3 trim4 trim5 fb vdd vss

* Bottom, 327 units
xbot0    vss r1  vss regulator_run64
xbot1    r1  r2  vss regulator_run64
xbot2    r2  r3  vss regulator_run64
xbot3    r3  r4  vss regulator_run64
xbot4    r4  r5  vss regulator_run64
xbot5    r5  r6  vss regulator_unit
xbot6    r6  r7  vss regulator_unit
xbot7    r7  r8  vss regulator_unit
xbot8    r8  r9  vss regulator_unit
xbot9    r9  r10 vss regulator_unit
xbot10   r10 r11 vss regulator_unit
xbot11   r11 t0  vss regulator_unit

* Taps
xs0      t0  t1  t2  t3  t4  t5  t6  t7  t8  vss regulator_string8
xs1      t8  t9  t10 t11 t12 t13 t14 t15 t16 vss regulator_string8
xs2      t16 t17 t18 t19 t20 t21 t22 t23 t24 vss regulator_string8
xs3      t24 t25 t26 t27 t28 t29 t30 t31 t32 vss regulator_string8
xs4      t32 t33 t34 t35 t36 t37 t38 t39 t40 vss regulator_string8
xs5      t40 t41 t42 t43 t44 t45 t46 t47 t48 vss regulator_string8
xs6      t48 t49 t50 t51 t52 t53 t54 t55 t56 vss regulator_string8
xs7      t56 t57 t58 t59 t60 t61 t62 t63 t64 vss regulator_string8

* Top, 566 units above t64
xtop0    t64 q1  vss regulator_run64
xtop1    q1  q2  vss regulator_run64
xtop2    q2  q3  vss regulator_run64
xtop3    q3  q4  vss regulator_run64
xtop4    q4  q5  vss regulator_run64
xtop5    q5  q6  vss regulator_run64
xtop6    q6  q7  vss regulator_run64
xtop7    q7  q8  vss regulator_run64
xtop8    q8  q9  vss regulator_run8
xtop9    q9  q10 vss regulator_run8
xtop10   q10 q11 vss regulator_run8
xtop11   q11 q12 vss regulator_run8
xtop12   q12 q13 vss regulator_run8
xtop13   q13 q14 vss regulator_run8
xtop14   q14 q15 vss regulator_unit
xtop15   q15 q16 vss regulator_unit
xtop16   q16 q17 vss regulator_unit
xtop17   q17 q18 vss regulator_unit
xtop18   q18 q19 vss regulator_unit
xtop19   q19 vrail vss regulator_unit

* The string's capacitance to substrate puts a pole at the taps near the
* loop's unity gain. The speed-up capacitor across the upper part cancels it.
xspeed   vrail t64 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, best margin of 0.29, 1.25 and 4 pF

xi0      trim0 trim0b vdd vss regulator_inv
xi1      trim1 trim1b vdd vss regulator_inv
xi2      trim2 trim2b vdd vss regulator_inv
xi3      trim3 trim3b vdd vss regulator_inv
xi4      trim4 trim4b vdd vss regulator_inv
xi5      trim5 trim5b vdd vss regulator_inv

xm0      t0  t1  t2  t3  t4  t5  t6  t7  trim0 trim0b trim1 trim1b trim2 trim2b g0 vdd vss regulator_mux8
xm1      t8  t9  t10 t11 t12 t13 t14 t15 trim0 trim0b trim1 trim1b trim2 trim2b g1 vdd vss regulator_mux8
xm2      t16 t17 t18 t19 t20 t21 t22 t23 trim0 trim0b trim1 trim1b trim2 trim2b g2 vdd vss regulator_mux8
xm3      t24 t25 t26 t27 t28 t29 t30 t31 trim0 trim0b trim1 trim1b trim2 trim2b g3 vdd vss regulator_mux8
xm4      t32 t33 t34 t35 t36 t37 t38 t39 trim0 trim0b trim1 trim1b trim2 trim2b g4 vdd vss regulator_mux8
xm5      t40 t41 t42 t43 t44 t45 t46 t47 trim0 trim0b trim1 trim1b trim2 trim2b g5 vdd vss regulator_mux8
xm6      t48 t49 t50 t51 t52 t53 t54 t55 trim0 trim0b trim1 trim1b trim2 trim2b g6 vdd vss regulator_mux8
xm7      t56 t57 t58 t59 t60 t61 t62 t63 trim0 trim0b trim1 trim1b trim2 trim2b g7 vdd vss regulator_mux8
xmtop    g0  g1  g2  g3  g4  g5  g6  g7  trim3 trim3b trim4 trim4b trim5 trim5b fb vdd vss regulator_mux8
cw_fb    fb vss 15f $ wire estimate, tree output to the OTA
.ends regulator_divider

* ---------------------------------------------------------------------------
* Regulator
* ---------------------------------------------------------------------------
.subckt regulator vref ibias trim0 trim1 trim2 trim3 trim4 trim5 vrail vdd vss
xbias    ibias nbias vdd vss regulator_bias
xota     vref fb gate ibias vdd vss regulator_ota
xpass    gate vrail vdd regulator_pass
xbleed   vrail nbias vss regulator_bleed
xdecap   vrail vss regulator_decap
xdiv     vrail trim0 trim1 trim2 trim3 trim4 trim5 fb vdd vss regulator_divider
cw_gate  gate vss 20f $ wire estimate, OTA to the pass fingers
.ends regulator

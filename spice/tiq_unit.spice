* ---------------------------------------------------------------------------
* tiq_unit.spice  TIQ comparator, rail inverter and gain booster
* ---------------------------------------------------------------------------

.subckt tiq_unit vh vrail vdd vss t w_n=4 l_n=1 w_p=4 l_p=1

* ---- First stage on vrail ---------------------------------------------------
* Sizes come from the table in tiq_array.spice. The n-well sits on vrail, the
* PMOS source, so the PMOS sees no body effect as the trim moves the rail.
* The NMOS is two fingers either side of one drain column, which halves the
* drain junction on node a. Areas are the drawn ones: 0.265 um end columns
* and a 0.28 um shared column, half of it to each finger.
xmn1  a  vh  vss    vss    sky130_fd_pr__nfet_01v8_lvt  w={w_n/2}  l={l_n}  ad={0.07*w_n}  as={0.1325*w_n}  pd={w_n/2+0.28}  ps={w_n+0.53}  $ half of w_n, from the sizing table
xmn2  a  vh  vss    vss    sky130_fd_pr__nfet_01v8_lvt  w={w_n/2}  l={l_n}  ad={0.07*w_n}  as={0.1325*w_n}  pd={w_n/2+0.28}  ps={w_n+0.53}  $ second finger, same drain
xmp   a  vh  vrail  vrail  sky130_fd_pr__pfet_01v8      w={w_p}    l={l_p}  ad={0.265*w_p}  as={0.265*w_p}  pd={2*(w_p+0.265)}  ps={2*(w_p+0.265)}  $ per unit, from the sizing table

* ---- Booster on vdd ---------------------------------------------------------
xn1  b  a  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.111  as=0.111  pd=1.37  ps=1.37  $ least device and low trip, so a rises less far after a full-scale step down
xp1  b  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum, off while a sits at vrail
xn2  c  b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum
xp2  c  b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ balanced edges
xn3  t  c  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ drives the register input and wire
xp3  t  c  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94  $ balanced edges

.ends tiq_unit

* ---------------------------------------------------------------------------
* tiq_array.spice  Array of 31 TIQ comparators with end dummies
* ---------------------------------------------------------------------------

.include tiq_unit.spice

.subckt tiq_array vh vrail vdd vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* ---- Sizing table -----------------------------------------------------------
* From unit 6 up every first stage has the same NMOS length and, from unit 11
* up, the same PMOS length, so the units shift together over the corners and
* unit 16 needs nearly the same rail at each of them. Both devices carry about
* 13 uA at the transition (tt, vrail 1.4707 V), which puts the area on the
* device that sets the unit's mismatch. Below unit 18 the NMOS is held at
* 13 um and the unit runs at the current that allows. Below unit 11 the PMOS
* stays at the least width and lengthens instead.
*
* The low units' NMOS sees the input itself and works in weak inversion, so
* at 13 um and 0.3 um node a falls from vrail on about 0.5 uA at tt on a
* rising ramp, and unit 1 read 1.4 LSB late at 100 MS/s. Units 1 to 5
* therefore take 18 to 39 um at 0.4 um, about four times that current, while
* the booster input and the wiring on node a stay as they were, and 0.4 um
* still shifts with the upper units over the corners (Design notes, section
* 2.10). Their fingers set the height of the
* NMOS band. The NMOS is two fingers on one drain column (less junction on
* node a), and the booster's first inverter has an lvt NMOS of least size.
* The kit picks the NMOS model by finger width, so every PMOS was trimmed
* onto T_k with the fingers as drawn. Unit 7's PMOS would sit on the 0.25 um
* length bin, where it leaves its neighbours over the corners, so it keeps
* 0.24 um and is trimmed on its NMOS width instead.
* Every length lies at least 10 nm from the kit's bin edges (0.18, 0.25, 0.5
* and 1 um). Table written by tools/unit_table.py --refit, then --refit
* --low-widths 39,37,32,25,18 --ln-low 0.4 --last 5 --write.
*    unit                                    first stage (um)
x01  vh  vrail  vdd  vss  t1   tiq_unit  w_n=39.00  l_n=0.400  w_p=0.420  l_p=0.370  $ T = 0.40 V
x02  vh  vrail  vdd  vss  t2   tiq_unit  w_n=37.00  l_n=0.400  w_p=0.420  l_p=0.310  $ T = 0.41 V
x03  vh  vrail  vdd  vss  t3   tiq_unit  w_n=32.00  l_n=0.400  w_p=0.420  l_p=0.280  $ T = 0.42 V
x04  vh  vrail  vdd  vss  t4   tiq_unit  w_n=25.00  l_n=0.400  w_p=0.420  l_p=0.265  $ T = 0.43 V
x05  vh  vrail  vdd  vss  t5   tiq_unit  w_n=18.00  l_n=0.400  w_p=0.420  l_p=0.270  $ T = 0.44 V
x06  vh  vrail  vdd  vss  t6   tiq_unit  w_n=13.00  l_n=0.300  w_p=0.420  l_p=0.305  $ T = 0.45 V
x07  vh  vrail  vdd  vss  t7   tiq_unit  w_n=13.81  l_n=0.300  w_p=0.420  l_p=0.240  $ T = 0.46 V
x08  vh  vrail  vdd  vss  t8   tiq_unit  w_n=13.00  l_n=0.300  w_p=0.420  l_p=0.215  $ T = 0.47 V
x09  vh  vrail  vdd  vss  t9   tiq_unit  w_n=13.00  l_n=0.300  w_p=0.420  l_p=0.190  $ T = 0.48 V
x10  vh  vrail  vdd  vss  t10  tiq_unit  w_n=13.00  l_n=0.300  w_p=0.420  l_p=0.170  $ T = 0.49 V
x11  vh  vrail  vdd  vss  t11  tiq_unit  w_n=13.00  l_n=0.300  w_p=0.420  l_p=0.150  $ T = 0.50 V
x12  vh  vrail  vdd  vss  t12  tiq_unit  w_n=13.00  l_n=0.300  w_p=0.520  l_p=0.150  $ T = 0.51 V
x13  vh  vrail  vdd  vss  t13  tiq_unit  w_n=13.00  l_n=0.300  w_p=0.650  l_p=0.150  $ T = 0.52 V
x14  vh  vrail  vdd  vss  t14  tiq_unit  w_n=13.00  l_n=0.300  w_p=0.860  l_p=0.150  $ T = 0.53 V
x15  vh  vrail  vdd  vss  t15  tiq_unit  w_n=13.00  l_n=0.300  w_p=1.190  l_p=0.150  $ T = 0.54 V
x16  vh  vrail  vdd  vss  t16  tiq_unit  w_n=13.00  l_n=0.300  w_p=1.670  l_p=0.150  $ T = 0.55 V
x17  vh  vrail  vdd  vss  t17  tiq_unit  w_n=12.80  l_n=0.300  w_p=2.265  l_p=0.150  $ T = 0.56 V
x18  vh  vrail  vdd  vss  t18  tiq_unit  w_n=10.43  l_n=0.300  w_p=2.330  l_p=0.150  $ T = 0.57 V
x19  vh  vrail  vdd  vss  t19  tiq_unit  w_n=8.55   l_n=0.300  w_p=2.420  l_p=0.150  $ T = 0.58 V
x20  vh  vrail  vdd  vss  t20  tiq_unit  w_n=7.06   l_n=0.300  w_p=2.510  l_p=0.150  $ T = 0.59 V
x21  vh  vrail  vdd  vss  t21  tiq_unit  w_n=5.85   l_n=0.300  w_p=2.595  l_p=0.150  $ T = 0.60 V
x22  vh  vrail  vdd  vss  t22  tiq_unit  w_n=4.88   l_n=0.300  w_p=2.780  l_p=0.150  $ T = 0.61 V
x23  vh  vrail  vdd  vss  t23  tiq_unit  w_n=4.10   l_n=0.300  w_p=3.010  l_p=0.150  $ T = 0.62 V
x24  vh  vrail  vdd  vss  t24  tiq_unit  w_n=3.47   l_n=0.300  w_p=3.295  l_p=0.150  $ T = 0.63 V
x25  vh  vrail  vdd  vss  t25  tiq_unit  w_n=2.95   l_n=0.300  w_p=3.610  l_p=0.150  $ T = 0.64 V
x26  vh  vrail  vdd  vss  t26  tiq_unit  w_n=2.53   l_n=0.300  w_p=3.970  l_p=0.150  $ T = 0.65 V
x27  vh  vrail  vdd  vss  t27  tiq_unit  w_n=2.19   l_n=0.300  w_p=4.405  l_p=0.150  $ T = 0.66 V
x28  vh  vrail  vdd  vss  t28  tiq_unit  w_n=1.90   l_n=0.300  w_p=5.000  l_p=0.150  $ T = 0.67 V
x29  vh  vrail  vdd  vss  t29  tiq_unit  w_n=1.67   l_n=0.300  w_p=5.720  l_p=0.150  $ T = 0.68 V
x30  vh  vrail  vdd  vss  t30  tiq_unit  w_n=1.47   l_n=0.300  w_p=6.525  l_p=0.150  $ T = 0.69 V
x31  vh  vrail  vdd  vss  t31  tiq_unit  w_n=1.30   l_n=0.300  w_p=7.545  l_p=0.150  $ T = 0.70 V

* ---- End dummies ------------------------------------------------------------
* Gates on vss hold the NMOS off, so the dummies draw no rail current. Gates
* on vrail instead cost a gmin step at every DC point.
xdummy_low   vss    vrail  vdd  vss  open_low   tiq_unit  w_n=39.00  l_n=0.400  w_p=0.420  l_p=0.370  $ as unit 1
xdummy_high  vss    vrail  vdd  vss  open_high  tiq_unit  w_n=1.30   l_n=0.300  w_p=7.545  l_p=0.150  $ as unit 31

.ends tiq_array

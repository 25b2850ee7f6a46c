* ---------------------------------------------------------------------------
* tiq_array.spice  Array of 31 TIQ comparators with end dummies
* ---------------------------------------------------------------------------

.include tiq_unit.spice

.subckt tiq_array vh vrail vdd vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* ---- Sizing table -----------------------------------------------------------
* Each first-stage device has 4.0 um2 of gate, so sigma(T) and the input
* capacitance are nearly alike from unit to unit. The lengths give 4.8 uA in
* both devices at the transition (tt, vrail 1.4707 V). Lengths stop at 0.5 um
* (NMOS) and 0.26 um (PMOS). Shorter lvt NMOS show reverse short-channel effect
* that moves with corner, and the kit's 0.25 um PMOS bin edge adds a 5 mV step
* at ss. A device held at its shortest length widens up to 8 um2 and the unit
* runs at the current that allows (units 1 to 8 and 25 to 31). Wp then trims T_k
* on the whole unit. Table made by tools/unit_table.py --current 4.8e-6.
*    unit                                    first stage (um)
x01  vh  vrail  vdd  vss  t1   tiq_unit  w_n=16.00  l_n=0.500  w_p=3.09   l_p=1.325  $ T = 0.40 V
x02  vh  vrail  vdd  vss  t2   tiq_unit  w_n=16.00  l_n=0.500  w_p=3.74   l_p=1.090  $ T = 0.41 V
x03  vh  vrail  vdd  vss  t3   tiq_unit  w_n=16.00  l_n=0.500  w_p=4.45   l_p=0.905  $ T = 0.42 V
x04  vh  vrail  vdd  vss  t4   tiq_unit  w_n=16.00  l_n=0.500  w_p=5.33   l_p=0.760  $ T = 0.43 V
x05  vh  vrail  vdd  vss  t5   tiq_unit  w_n=16.00  l_n=0.500  w_p=6.31   l_p=0.645  $ T = 0.44 V
x06  vh  vrail  vdd  vss  t6   tiq_unit  w_n=16.00  l_n=0.500  w_p=7.27   l_p=0.560  $ T = 0.45 V
x07  vh  vrail  vdd  vss  t7   tiq_unit  w_n=16.00  l_n=0.500  w_p=8.24   l_p=0.495  $ T = 0.46 V
x08  vh  vrail  vdd  vss  t8   tiq_unit  w_n=16.00  l_n=0.500  w_p=9.48   l_p=0.435  $ T = 0.47 V
x09  vh  vrail  vdd  vss  t9   tiq_unit  w_n=14.26  l_n=0.500  w_p=10.29  l_p=0.400  $ T = 0.48 V
x10  vh  vrail  vdd  vss  t10  tiq_unit  w_n=11.42  l_n=0.500  w_p=10.61  l_p=0.380  $ T = 0.49 V
x11  vh  vrail  vdd  vss  t11  tiq_unit  w_n=9.19   l_n=0.500  w_p=11.18  l_p=0.365  $ T = 0.50 V
x12  vh  vrail  vdd  vss  t12  tiq_unit  w_n=7.41   l_n=0.540  w_p=11.70  l_p=0.350  $ T = 0.51 V
x13  vh  vrail  vdd  vss  t13  tiq_unit  w_n=6.16   l_n=0.650  w_p=12.08  l_p=0.335  $ T = 0.52 V
x14  vh  vrail  vdd  vss  t14  tiq_unit  w_n=5.27   l_n=0.760  w_p=12.40  l_p=0.320  $ T = 0.53 V
x15  vh  vrail  vdd  vss  t15  tiq_unit  w_n=4.60   l_n=0.870  w_p=13.10  l_p=0.310  $ T = 0.54 V
x16  vh  vrail  vdd  vss  t16  tiq_unit  w_n=4.11   l_n=0.975  w_p=13.72  l_p=0.300  $ T = 0.55 V
x17  vh  vrail  vdd  vss  t17  tiq_unit  w_n=3.73   l_n=1.075  w_p=14.30  l_p=0.290  $ T = 0.56 V
x18  vh  vrail  vdd  vss  t18  tiq_unit  w_n=3.39   l_n=1.180  w_p=14.61  l_p=0.280  $ T = 0.57 V
x19  vh  vrail  vdd  vss  t19  tiq_unit  w_n=3.12   l_n=1.285  w_p=16.02  l_p=0.275  $ T = 0.58 V
x20  vh  vrail  vdd  vss  t20  tiq_unit  w_n=2.88   l_n=1.390  w_p=18.92  l_p=0.275  $ T = 0.59 V
x21  vh  vrail  vdd  vss  t21  tiq_unit  w_n=2.67   l_n=1.500  w_p=17.11  l_p=0.260  $ T = 0.60 V
x22  vh  vrail  vdd  vss  t22  tiq_unit  w_n=2.50   l_n=1.605  w_p=20.25  l_p=0.260  $ T = 0.61 V
x23  vh  vrail  vdd  vss  t23  tiq_unit  w_n=2.34   l_n=1.710  w_p=23.74  l_p=0.260  $ T = 0.62 V
x24  vh  vrail  vdd  vss  t24  tiq_unit  w_n=2.21   l_n=1.810  w_p=28.08  l_p=0.260  $ T = 0.63 V
x25  vh  vrail  vdd  vss  t25  tiq_unit  w_n=2.05   l_n=1.955  w_p=31.78  l_p=0.260  $ T = 0.64 V
x26  vh  vrail  vdd  vss  t26  tiq_unit  w_n=1.78   l_n=2.255  w_p=31.90  l_p=0.260  $ T = 0.65 V
x27  vh  vrail  vdd  vss  t27  tiq_unit  w_n=1.57   l_n=2.560  w_p=32.14  l_p=0.260  $ T = 0.66 V
x28  vh  vrail  vdd  vss  t28  tiq_unit  w_n=1.39   l_n=2.890  w_p=32.14  l_p=0.260  $ T = 0.67 V
x29  vh  vrail  vdd  vss  t29  tiq_unit  w_n=1.24   l_n=3.250  w_p=32.23  l_p=0.260  $ T = 0.68 V
x30  vh  vrail  vdd  vss  t30  tiq_unit  w_n=1.10   l_n=3.640  w_p=31.92  l_p=0.260  $ T = 0.69 V
x31  vh  vrail  vdd  vss  t31  tiq_unit  w_n=0.99   l_n=4.065  w_p=32.15  l_p=0.260  $ T = 0.70 V

* ---- End dummies ------------------------------------------------------------
* Gates on vss hold the NMOS off, so the dummies draw no rail current. Gates
* on vrail instead cost a gmin step at every DC point.
xdummy_low   vss    vrail  vdd  vss  open_low   tiq_unit  w_n=16.00  l_n=0.500  w_p=3.09   l_p=1.325  $ as unit 1
xdummy_high  vss    vrail  vdd  vss  open_high  tiq_unit  w_n=0.99   l_n=4.065  w_p=32.15  l_p=0.260  $ as unit 31

.ends tiq_array

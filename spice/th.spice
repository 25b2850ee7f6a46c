* ---------------------------------------------------------------------------
* th.spice  Track-and-hold with calibration mux
* ---------------------------------------------------------------------------

.subckt th vin vref clk cal vh vdd vss

* ---- Switch controls --------------------------------------------------------
xn_ck   clk_b      clk        vss       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ drives both NOR inputs
xp_ck   clk_b      clk        vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ balanced edges
xn_cal  cal_b      cal        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ static level
xp_cal  cal_b      cal        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ static level

* gate_in = clk and not cal
xn_in1  gate_in    clk_b      vss       vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ fast sampling edge on the switch gate
xn_in2  gate_in    cal        vss       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ static level
xp_in1  in_mid     cal        vdd       vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   $ series pair, track edge
xp_in2  gate_in    clk_b      in_mid    vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   $ series pair, track edge

* gate_ref = clk and cal
xn_rf1  gate_ref   clk_b      vss       vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ as gate_in, so both paths share one pedestal
xn_rf2  gate_ref   cal_b      vss       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ as gate_in
xp_rf1  ref_mid    cal_b      vdd       vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   $ as gate_in
xp_rf2  gate_ref   clk_b      ref_mid   vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=8.58   ps=8.58   $ as gate_in

* gate_dummy = neither switch on, one gate after the sampling edge
xn_dm1  gate_dummy gate_in    vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ dummy gate is half the load
xn_dm2  gate_dummy gate_ref   vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26   $ dummy gate is half the load
xp_dm1  dummy_mid  gate_ref   vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ series pair
xp_dm2  gate_dummy gate_in    dummy_mid vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58   $ series pair

* ---- Sampling switches ------------------------------------------------------
* The PMOS of a transmission gate is off over the whole span at ss (0.71 V
* against a 1.10 V threshold), so each path is a lone lvt NMOS. The two paths
* are identical, and calibration through vref then trims out the pedestal of
* vin as well.
xs_in   vin        gate_in    vh        vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15  ad=2.9     as=2.9     pd=20.58  ps=20.58  $ tau 0.8 ns at ss, vin 0.71 V, with margin
xs_ref  vref       gate_ref   vh        vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15  ad=2.9     as=2.9     pd=20.58  ps=20.58  $ same as xs_in
xs_dum  vh         gate_dummy vh        vss  sky130_fd_pr__nfet_01v8_lvt  w=5     l=0.15  ad=1.45    as=1.45    pd=10.58  ps=10.58  $ half width takes back the switch charge

* ---- Hold capacitor ---------------------------------------------------------
xc_hold  vh  vss  sky130_fd_pr__cap_mim_m3_1  w=16  l=16  $ 0.5 pF beside the array gates, linear share

.ends th

# ---------------------------------------------------------------------------
# synth_tiq_cal.tcl  Yosys synthesis of tiq_cal to sky130_fd_sc_hd
# ---------------------------------------------------------------------------

yosys -import

set out     [expr {[info exists ::env(OUT_DIR)] ? $::env(OUT_DIR) : "build/logic"}]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir $out

# Elaborate
# The cells are read as black boxes so that check knows their pin directions.
read_liberty -lib $liberty
read_slang rtl/tiq_cal.sv
synth -top tiq_cal -flatten -nofsm
select -assert-none t:\$dlatch t:\$adlatch t:\$_DLATCH_* t:\$_DLATCHSR_*

# Flops
# Only the single-drive async flops are offered, so every reset flop is
# dfrtp_1 and every set flop dfstp_1.
dfflibmap -liberty $liberty -dont_use *_2 -dont_use *_4 -dont_use *dfrbp* -dont_use *dfsbp* \
    -dont_use *dfbbp* -dont_use *dfbbn* -dont_use *dfrtn* -dont_use *edf*
select -assert-none t:\$_DFF_* t:\$_DFFE_* t:\$_SDFF_* t:\$_ALDFF_*

# Logic
# Cells with extra supply pins (lpflow) and probes are kept out of the map.
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert

# Results
tee -o $out/tiq_cal_stat.txt stat -liberty $liberty
write_json $out/tiq_cal.json
write_verilog -noattr $out/tiq_cal.v

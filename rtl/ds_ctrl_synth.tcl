# Yosys (yosys -c): map ds_ctrl onto sg13g2_stdcell and write the gate netlist as JSON;
# yosys_spice.py turns it into the SPICE subcircuit. Environment: LIB (Liberty), SRC (RTL),
# OUT (JSON path), NETLIST (optional Verilog path, for gate-level simulation). SYNTHESIS
# selects the kit cells that the RTL names for its clock paths: sg13g2_lgcp_1 in ds_clkgate,
# sg13g2_or2_1 in ds_clkor and sg13g2_buf_1 on the CMPCLK pin.
yosys -import
set lib $::env(LIB)

read_liberty -lib -ignore_miss_func $lib
read_slang -DSYNTHESIS $::env(SRC) --top ds_ctrl
hierarchy -check -top ds_ctrl
synth -top ds_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
# Constants come from kit tie cells, one of each at most, never from an ideal source.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $lib
write_json $::env(OUT)
if {[info exists ::env(NETLIST)]} { write_verilog -noattr -noexpr $::env(NETLIST) }

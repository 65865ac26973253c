yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/sequencer
set dont_use {-dont_use *probe* -dont_use *lpflow*}

file mkdir $out_dir

# read
read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS rtl/sequencer.sv
hierarchy -check -top sequencer

# generic synthesis
synth -top sequencer -flatten
opt -purge

# the sequencer is edge-triggered throughout, so any latch is an rtl slip
select -assert-none {t:$_DLATCH_*} {t:$_SR_*} {t:$_DLATCHSR_*}

# map onto the kit
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# check
hierarchy -check
check -assert
select -assert-none {t:$_*}
stat -liberty $liberty

# write
write_verilog -noattr -noexpr -nohex -nodec $out_dir/sequencer.v
select sequencer
write_json -selected $out_dir/sequencer.json
select -clear

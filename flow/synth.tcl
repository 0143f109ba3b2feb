# azflash_ctrl onto the IHP SG13G2 standard cells, typical corner
# run from the repository root: yosys -c flow/synth.tcl
yosys -import

set lib     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir [expr {[info exists ::env(CTRL_OUT)] ? $::env(CTRL_OUT) : "build/ctrl"}]
file mkdir $out_dir

# kit cells as black boxes for the hand-built phase stage
read_liberty -lib $lib
read_slang rtl/azflash_ctrl.sv --top azflash_ctrl
hierarchy -check -top azflash_ctrl

synth -top azflash_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge

# constants through tie cells, port-to-port nets through buffers
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

tee -o $out_dir/azflash_ctrl.stat stat -liberty $lib
write_verilog -noattr $out_dir/azflash_ctrl.v
write_json $out_dir/azflash_ctrl.json

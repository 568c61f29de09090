# ----------------------------------------------------------------------------
# tcam_seq.tcl: synthesis of tcam_seq to the kit standard cells
# ----------------------------------------------------------------------------
# Run from the project root: yosys -c synth/tcam_seq.tcl (PDK_ROOT set,
# TMPDIR=/tmp for yosys-abc).

yosys -import

# kit library
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/synth
file mkdir $out

# kit cells as black boxes, then the sequencer
# read_verilog keeps the declared port order (read_slang moves ADDR first);
# its latch warnings are expected from the always_latch blocks.
read_liberty -lib $liberty
logger -nowarn {Latch inferred for signal}
read_verilog -sv rtl/tcam_seq.sv
hierarchy -check -top tcam_seq

# generic synthesis
synth -top tcam_seq -flatten
opt -purge

# flops and latches to kit cells
dfflibmap -liberty $liberty
opt

# logic to kit cells
abc -liberty $liberty
opt_clean -purge

# constants to tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# report and write
check -assert
stat -liberty $liberty
write_json $out/tcam_seq.json
write_verilog -noattr -noexpr $out/tcam_seq.v

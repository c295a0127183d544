yosys -import

set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic

read_liberty -lib $liberty
read_verilog -sv rtl/phase_gen.sv
hierarchy -check -top phase_gen

# the decode stays its own module so the hazard test reaches its inputs
synth -top phase_gen
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_merge -share_all
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
check -assert
yosys rename -enumerate -pattern u% t:sg13g2_*
yosys rename -enumerate -pattern n% w:*

tee -o $out/phase_gen_cells.txt stat -liberty $liberty
write_verilog -noattr $out/phase_gen_gates.v
write_json $out/phase_gen_gates.json

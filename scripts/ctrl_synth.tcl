# amidcoc_ctrl synthesis
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl

# read and synthesise
read_liberty -lib $liberty
read_slang rtl/amidcoc_ctrl.sv --top amidcoc_ctrl
synth -flatten -top amidcoc_ctrl
abc -liberty $liberty
opt_clean -purge

# buffer ports wired straight through, so every port is its own net
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr $out/amidcoc_ctrl.v

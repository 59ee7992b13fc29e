# Synthesises rtl/ctrl.sv to the kit's standard cells (typical Liberty) and writes it as a SPICE
# Verilog netlist that rtl/v2spice.tcl turns into a SPICE subcircuit of those cells, for the
# benches that run the controller as transistors.
#   yosys -c rtl/ctrl_spice.tcl        (run by make build; writes build/ctrl/ctrl.v)
# No jumper is left: ports that would join another net directly get a kit buffer (insbuf).
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/ctrl
read_liberty -lib $lib
read_slang -I rtl rtl/ctrl.sv
hierarchy -check -top ctrl
synth -top ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
check -assert
stat -liberty $lib
write_verilog -noattr build/ctrl/ctrl.v

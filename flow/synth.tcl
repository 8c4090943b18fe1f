# controller synthesis
yosys -import
set liberty $::env(LIBERTY)

read_slang rtl/sar_ctrl.sv
synth -top sar_ctrl -flatten

# map to kit cells
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports -format __
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X

# report and write
tee -o build/sar_ctrl_cells.stat stat -liberty $liberty
write_verilog -noattr -noexpr build/sar_ctrl_cells.v

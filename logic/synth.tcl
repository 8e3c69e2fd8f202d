# Yosys synthesis of trim_sar, for comparison with the flow's netlist
# Every cell it may pick has a subcircuit in the kit's cell SPICE with only VPWR/VPB/VGND/VNB supplies:
# the low-power (lpflow) cells with extra supply pins and the probe cells are excluded.
yosys -import

set lib  $::env(LIB)
set out  $::env(OUT)
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *macro_sparecell*}

read_slang -G RESET_CODE=$::env(RESET_CODE) --top trim_sar $::env(SRC)
hierarchy -check -top trim_sar
synth -top trim_sar -flatten
# flops: dfrtp (reset to 0) and dfstp (set to 1), as the asynchronous reset asks
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
# the cells as black boxes with pin directions, for the checks below
read_liberty -lib $lib
opt_clean -purge
# constants from tie cells; a port driven by another port's net gets a buffer, so the SPICE has no aliases
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
tee -o $out.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out

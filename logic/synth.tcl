# ----------------------------------------------------------------------------
# synth.tcl    Decoder to sky130_fd_sc_hd cells, Yosys JSON
# ----------------------------------------------------------------------------

set build   [expr {[info exists ::env(LOGIC_BUILD)] ? $::env(LOGIC_BUILD) : "build/logic"}]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# read and elaborate
yosys read_liberty -lib $liberty
yosys read_slang logic/decoder.sv --top decoder
yosys hierarchy -check -top decoder
yosys proc
yosys flatten
yosys opt -full
yosys techmap
yosys opt -fast

# map to plain _1 cells
# Clock, delay, probe and low-power variants carry the same functions as the
# plain cells and are kept out by name. The AND, OR and inverted-input cells
# are kept out too, so each select pair is a NOR3 and an inverter: 40 cells
# and 146 transistors in place of 34 cells and 278 transistors, which every
# operating point and time step of the detector's benches evaluates.
yosys abc -liberty $liberty \
    -dont_use *_0 -dont_use *_2 -dont_use *_4 -dont_use *_6 -dont_use *_8 \
    -dont_use *_1? -dont_use *_lp* -dont_use *lpflow* -dont_use *probe* \
    -dont_use *clk* -dont_use *dly* \
    -dont_use *b_1 -dont_use *and* -dont_use *_or*
yosys opt_clean

# constants and port-to-port wires
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge

# report and write
yosys tee -o $build/decoder.stat stat -liberty $liberty
yosys check -assert
yosys select decoder
yosys write_json -selected $build/decoder.json
yosys select -clear
yosys write_verilog -noattr $build/decoder.v

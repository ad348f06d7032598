# ==============================================================================
# synth_seq.tcl   Sequencer synthesis onto the kit's standard cells
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     build/seq

read_liberty -lib $liberty
read_slang rtl/vitora_seq.sv
hierarchy -check -top vitora_seq
synth -top vitora_seq -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# A strong root buffer on each clock: driven straight from the pin through a
# weak bench buffer, the 23 flip-flops raced at the clock edge in ngspice.
setattr -set clkbuf_sink 1 =sg13g2_dfrbpq_1/w:CLK
clkbufmap -buf sg13g2_buf_8 X:A

# One buffer for each control output, so that no port is an alias of another
insbuf -buf sg13g2_buf_1 A X
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert
tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr $out/vitora_seq.v
write_json $out/vitora_seq.json

# Map rtl/test_sequencer.sv to sg13g2_stdcell (typical Liberty); run from the project root
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2}

read_liberty -lib $liberty
read_slang rtl/test_sequencer.sv
hierarchy -check -top test_sequencer
synth -top test_sequencer -flatten

# flops and gates
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants on tie cells, and a buffer where a port drives a port
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
stat -liberty $liberty
tee -o build/test_sequencer.stat stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec build/test_sequencer_gates.v
write_json build/test_sequencer.json

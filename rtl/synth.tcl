yosys -import

set liberty $::env(LIBERTY)

# the flops' clock pins take the clock buffer that clkbufmap inserts
read_liberty -lib $liberty
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK

read_slang $::env(SOURCE) --top crlpf_logic
synth -top crlpf_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A
opt_clean -purge
setundef -zero
stat
write_json $::env(OUTPUT)

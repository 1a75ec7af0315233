* stand-in clock load
.subckt sg13g2_buf_8 X A VDD VSS
rin A VSS 1meg
rout X VSS 1meg
.ends

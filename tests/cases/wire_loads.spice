* two nets in the style of Magic's flat extraction
.subckt poprail INP OUT VDD VSS
X0 OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
Cw0 gp VSS 1.5e-14
Cw1 gp OUT 2.5f
Cw2 OUT VSS
+ 0.04p
C3 INP VSS 3e-15
.ends poprail

* poprail complementary input pairs
.subckt pr_input INP INN vtn vtp n1 n2 p1 p2 VDD VSS

* N pair, drains to the top folding nodes
XMN1 n1 INP tn VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=1 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96 $ [pair_n] gm for the GBW
XMN2 n2 INN tn VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=1 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96 $ [pair_n]
XMTN tn vtn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ [tail_n] whole reference units

* P pair, well on its common source
XMP1 p1 INP tp tp sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.78 $ [pair_p] gm for the GBW
XMP2 p2 INN tp tp sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.78 $ [pair_p]
XMTP tp vtp VDD VDD sky130_fd_pr__pfet_01v8 w=144 l=1 nf=72 ad=20.88 as=21.46 pd=164.88 ps=169.46 $ [tail_p] whole reference units
.ends pr_input

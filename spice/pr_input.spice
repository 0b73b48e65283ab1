* poprail complementary input pairs
.subckt pr_input INP INN vtn vtp n1 n2 p1 p2 VDD VSS

* N pair, drains to the top folding nodes
XMN1 n1 INP tn VSS sky130_fd_pr__nfet_01v8_lvt w=38 l=1 nf=19 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ [pair_n] gm for the GBW
XMN2 n2 INN tn VSS sky130_fd_pr__nfet_01v8_lvt w=38 l=1 nf=19 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ [pair_n]
XMTN tn vtn VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=1 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ [tail_n] whole reference units

* P pair, well on its common source
XMP1 p1 INP tp tp sky130_fd_pr__pfet_01v8_lvt w=140 l=0.5 nf=70 ad=20.3 as=20.88 pd=160.3 ps=164.88 $ [pair_p] gm for the GBW
XMP2 p2 INN tp tp sky130_fd_pr__pfet_01v8_lvt w=140 l=0.5 nf=70 ad=20.3 as=20.88 pd=160.3 ps=164.88 $ [pair_p]
XMTP tp vtp VDD VDD sky130_fd_pr__pfet_01v8 w=126 l=1 nf=63 ad=18.56 as=18.56 pd=146.56 ps=146.56 $ [tail_p] whole reference units
.ends pr_input

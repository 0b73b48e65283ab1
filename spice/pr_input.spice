* poprail complementary input pairs
.subckt pr_input INP INN vtn vtp n1 n2 p1 p2 VDD VSS

* N pair, drains to the top folding nodes
XMN1 n1 INP tn VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=1 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ [pair_n] gm for the GBW
XMN2 n2 INN tn VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=1 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ [pair_n]
XMTN tn vtn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ [tail_n] whole reference units

* P pair, well on its common source
XMP1 p1 INP tp tp sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.08 $ [pair_p] gm for the GBW
XMP2 p2 INN tp tp sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.08 $ [pair_p]
XMTP tp vtp VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=1 nf=45 ad=13.34 as=13.34 pd=105.34 ps=105.34 $ [tail_p] whole reference units
.ends pr_input

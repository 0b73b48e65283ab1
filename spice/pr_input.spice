* poprail complementary input pairs
.subckt pr_input INP INN vtn vtp n1 n2 p1 p2 VDD VSS

* N pair, drains to the top folding nodes
XMN1 n1 INP tn VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ [pair_n] gm for the GBW
XMN2 n2 INN tn VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ [pair_n]
XMTN tn vtn VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=1 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ [tail_n] 4.5 units

* P pair, well on its common source
XMP1 p1 INP tp tp sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=60 ad=17.4 as=17.98 pd=137.4 ps=141.98 $ [pair_p] gm for the GBW
XMP2 p2 INN tp tp sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=60 ad=17.4 as=17.98 pd=137.4 ps=141.98 $ [pair_p]
XMTP tp vtp VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=45 ad=13.34 as=13.34 pd=105.34 ps=105.34 $ [tail_p] 4.5 units
.ends pr_input

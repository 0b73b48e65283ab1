* poprail complementary input pairs with gm-equalizing current switches
.subckt pr_input INP INN vtn vtp n1 n2 p1 p2 VDD VSS

* N pair, drains to the top folding nodes
XMN1 n1 INP tn VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=1 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ [pair_n] gm for the GBW
XMN2 n2 INN tn VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=1 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ [pair_n]
XMTN tn vtn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ [tail_n] whole reference units

* P pair, well on its common source
XMP1 p1 INP tp tp sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.08 $ [pair_p] gm for the GBW
XMP2 p2 INN tp tp sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.08 $ [pair_p]
XMTP tp vtp VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=1 nf=45 ad=13.34 as=13.34 pd=105.34 ps=105.34 $ [tail_p] whole reference units

* low end: the N switch takes the N tail and the P mirror adds it to the P tail
XMSN dn vsn tn VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=1 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ [steer_n] pair type, so it hands over like a third pair device
XMDP dn dn VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ [steer_diode_p] short, so its gate pole sits far above the crossing
XMOP tp dn VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ [steer_out_p] 1:1.6 from the loop-gain runs at the low end

* high end: the P switch takes the P tail and the N mirror adds it to the N tail
XMSP dp vsp tp tp sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ [steer_p] pair type, in the pair's well
XMDN dp dp VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ [steer_diode_n] the N tail's fingers, short
XMON tn dp VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ [steer_out_n] 1:0.8, held down by the high-end phase margin at ss

* switch levels from replicas of the tail nodes
XMRFN vsn vtp VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=1 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ [tail_p_unit]
XMRN vsn vsn rn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ [replica_pair_n] denser than the pair, so the handover ends above the tail's knee
XMRTN rn vtn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ [replica_tail_n] 1.25 units on one unit, near its knee
XMRFP vsp vtn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ [ref_n]
XMRP vsp vsp rp rp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ [replica_pair_p] denser than the pair, so the handover ends below the tail's knee
XMRTP rp vtp VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=1 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96 $ [replica_tail_p] 1.22 units on one unit, near its knee
.ends pr_input

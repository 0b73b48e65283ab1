* poprail folded-cascode summing stage
.subckt pr_fold n1 n2 p1 p2 vbp vbpc vbnc gp gn fa fb VDD VSS

* summing sources
XMS1 n1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=432 l=1 nf=216 ad=62.64 as=63.22 pd=494.64 ps=499.22 $ [src_p] 1.2 times both tails
XMS2 n2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=432 l=1 nf=216 ad=62.64 as=63.22 pd=494.64 ps=499.22 $ [src_p]
XMC1 gp vbpc n1 VDD sky130_fd_pr__pfet_01v8 w=284 l=0.5 nf=142 ad=41.18 as=41.76 pd=325.18 ps=329.76 $ [casc_p]
XMC2 fa vbpc n2 VDD sky130_fd_pr__pfet_01v8 w=284 l=0.5 nf=142 ad=41.18 as=41.76 pd=325.18 ps=329.76 $ [casc_p]

* bottom mirror, gate on the mirror branch
XMB1 p1 fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28 $ [mirror_n]
XMB2 p2 fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28 $ [mirror_n]
XMD1 gn vbnc p1 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=28 ad=8.12 as=8.7 pd=64.12 ps=68.7 $ [casc_n]
XMD2 fb vbnc p2 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=28 ad=8.12 as=8.7 pd=64.12 ps=68.7 $ [casc_n]
.ends pr_fold

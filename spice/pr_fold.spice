* poprail folded-cascode summing stage
.subckt pr_fold n1 n2 p1 p2 vbp vbpc vbnc gp gn fa fb VDD VSS

* summing sources
XMS1 n1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=576 l=1 nf=288 ad=83.52 as=84.1 pd=659.52 ps=664.1 $ [src_p] twice both tails, so no cascode starves while slewing
XMS2 n2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=576 l=1 nf=288 ad=83.52 as=84.1 pd=659.52 ps=664.1 $ [src_p]
XMC1 gp vbpc n1 VDD sky130_fd_pr__pfet_01v8 w=398 l=0.5 nf=199 ad=58 as=58 pd=458 ps=458 $ [casc_p] low Vdsat for the top branch
XMC2 fa vbpc n2 VDD sky130_fd_pr__pfet_01v8 w=398 l=0.5 nf=199 ad=58 as=58 pd=458 ps=458 $ [casc_p]

* bottom mirror, gate on the mirror branch
XMB1 p1 fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ [mirror_n] long and moderately inverted, for offset
XMB2 p2 fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ [mirror_n]
XMD1 gn vbnc p1 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ [casc_n]
XMD2 fb vbnc p2 VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ [casc_n]
.ends pr_fold

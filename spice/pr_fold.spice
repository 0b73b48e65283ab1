* poprail folded-cascode summing stage
.subckt pr_fold n1 n2 p1 p2 vbp vbpc vbnc gp gn fa fb VDD VSS

* summing sources
XMS1 n1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=1 nf=180 ad=52.2 as=52.78 pd=412.2 ps=416.78 $ [src_p] twice both tails, so no cascode starves while slewing
XMS2 n2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=1 nf=180 ad=52.2 as=52.78 pd=412.2 ps=416.78 $ [src_p]
XMC1 gp vbpc n1 VDD sky130_fd_pr__pfet_01v8 w=248 l=0.5 nf=124 ad=35.96 as=36.54 pd=283.96 ps=288.54 $ [casc_p] low Vdsat for the top branch
XMC2 fa vbpc n2 VDD sky130_fd_pr__pfet_01v8 w=248 l=0.5 nf=124 ad=35.96 as=36.54 pd=283.96 ps=288.54 $ [casc_p]

* bottom mirror, gate on the mirror branch
XMB1 p1 fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ [mirror_n] long and moderately inverted, for offset
XMB2 p2 fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=2 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ [mirror_n]
XMD1 gn vbnc p1 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ [casc_n]
XMD2 fb vbnc p2 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54 $ [casc_n]
.ends pr_fold

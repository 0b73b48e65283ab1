* poprail folded-cascode summing stage
.subckt pr_fold n1 n2 p1 p2 vbp vbpc vbnc gp gn fa fb VDD VSS

* summing sources
XMS1 n1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=504 l=1 nf=252 ad=73.08 as=73.66 pd=577.08 ps=581.66 $ [src_p] twice both tails, so no cascode starves while slewing
XMS2 n2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=504 l=1 nf=252 ad=73.08 as=73.66 pd=577.08 ps=581.66 $ [src_p]
XMC1 gp vbpc n1 VDD sky130_fd_pr__pfet_01v8 w=348 l=0.5 nf=174 ad=50.46 as=51.04 pd=398.46 ps=403.04 $ [casc_p] low Vdsat for the top branch
XMC2 fa vbpc n2 VDD sky130_fd_pr__pfet_01v8 w=348 l=0.5 nf=174 ad=50.46 as=51.04 pd=398.46 ps=403.04 $ [casc_p]

* bottom mirror, gate on the mirror branch
XMB1 p1 fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=2 nf=35 ad=10.44 as=10.44 pd=82.44 ps=82.44 $ [mirror_n] long and moderately inverted, for offset
XMB2 p2 fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=2 nf=35 ad=10.44 as=10.44 pd=82.44 ps=82.44 $ [mirror_n]
XMD1 gn vbnc p1 VSS sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=35 ad=10.44 as=10.44 pd=82.44 ps=82.44 $ [casc_n]
XMD2 fb vbnc p2 VSS sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=35 ad=10.44 as=10.44 pd=82.44 ps=82.44 $ [casc_n]
.ends pr_fold

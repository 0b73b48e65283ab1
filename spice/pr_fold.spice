* poprail folded-cascode summing stage
.subckt pr_fold n1 n2 p1 p2 vbp vbpc vbnc gp gn fa fb VDD VSS

* summing sources
XMS1 n1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=345.6 l=1 nf=173 ad=50.4017 as=50.4017 pd=398.058 ps=398.058 $ [src_p] 1.2 times both tails
XMS2 n2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=345.6 l=1 nf=173 ad=50.4017 as=50.4017 pd=398.058 ps=398.058 $ [src_p]
XMC1 gp vbpc n1 VDD sky130_fd_pr__pfet_01v8 w=216 l=0.5 nf=108 ad=31.32 as=31.9 pd=247.32 ps=251.9 $ [casc_p]
XMC2 fa vbpc n2 VDD sky130_fd_pr__pfet_01v8 w=216 l=0.5 nf=108 ad=31.32 as=31.9 pd=247.32 ps=251.9 $ [casc_p]

* bottom mirror, gate on the mirror branch
XMB1 p1 fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ [mirror_n]
XMB2 p2 fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ [mirror_n]
XMD1 gn vbnc p1 VSS sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=21 ad=6.38 as=6.38 pd=50.38 ps=50.38 $ [casc_n]
XMD2 fb vbnc p2 VSS sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=21 ad=6.38 as=6.38 pd=50.38 ps=50.38 $ [casc_n]
.ends pr_fold

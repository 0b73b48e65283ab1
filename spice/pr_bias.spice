* poprail bias distribution, class-AB stacks and power-down decode
.subckt pr_bias IBIAS PD vbnc vbp vbpc vtn vtp vabn vabp pdbuf pdb VDD VSS

* power-down decode
XI1P pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ [logic_p]
XI1N pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ [logic_n]
XI2P pdbuf pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ [logic_p]
XI2N pdbuf pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ [logic_n]

* reference diode, connected in power-down too
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ [ref_n] 10 uA unit
XSWREF IBIAS pdb vtn VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ [pass_n] passes the mirror gate
XOFFTN vtn pdbuf VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ [switch_n]

* PMOS references
XSKP vbp vtn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ [ref_n]
XDP vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=1 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ [src_p_unit] density of the summing sources
XSKT vtp vtn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ [ref_n]
XDT vtp vtp VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=1 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ [tail_p_unit] density of the P tail
XOFFBP vbp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ [switch_p]
XOFFTP vtp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ [switch_p]

* cascode gates, low-voltage style
XSKC vbpc vtn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ [ref_n]
XDPC vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=1.82 l=0.5 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ [casc_p_diode] narrow, so the source keeps its Vsd,sat
XSRC vbnc vbp VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=1 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ [src_p_unit]
XDNC vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.92 l=2 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ [casc_n_diode] narrow, so the mirror keeps its Vds,sat
XOFFPC vbpc pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ [switch_p]
XOFFNC vbnc pdbuf VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ [switch_n]

* class-AB stacks
XSP1 sp sp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ [stack_p1] output density
XSP2 vabp vabp sp sp sky130_fd_pr__pfet_01v8_lvt w=10.51 l=0.5 nf=5 ad=1.8287 as=1.8287 pd=14.352 ps=14.352 $ [stack_p2] class-AB density, own well
XSKAB vabp vtn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ [ref_n]
XSN1 sn sn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ [stack_n1] output density
XSN2 vabn vabn sn VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.5 nf=3 ad=1.2373 as=1.2373 pd=9.6933 ps=9.6933 $ [stack_n2] class-AB density
XSRAB vabn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=1 nf=18 ad=5.22 as=5.8 pd=41.22 ps=45.8 $ [src_p_unit]
XOFFAP vabp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ [switch_p]
XOFFAN vabn pdbuf VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ [switch_n]
.ends pr_bias

* poprail floating class-AB control and its twin
.subckt pr_classab gp gn fa fb vabp vabn VSS

* class-AB pair between the output gates
XMAP gn vabp gp gp sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ [ab_p] 4 stack units, own well
XMAN gp vabn gn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ [ab_n] 4 stack units

* twin floating source in the mirror branch
XMTP fb vabp fa fa sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ [ab_p]
XMTN fa vabn fb VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ [ab_n]
.ends pr_classab

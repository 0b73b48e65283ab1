* poprail floating class-AB control and its twin
.subckt pr_classab gp gn fa fb vabp vabn VSS

* class-AB pair between the output gates
XMAP gn vabp gp gp sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ [ab_p] 4 stack units, own well
XMAN gp vabn gn VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ [ab_n] 4 stack units

* twin floating source in the mirror branch
XMTP fb vabp fa fa sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ [ab_p]
XMTN fa vabn fb VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ [ab_n]
.ends pr_classab

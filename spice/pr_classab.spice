* poprail floating class-AB control and its twin
.subckt pr_classab gp gn fa fb vabp vabn VSS

* class-AB pair between the output gates
XMAP gn vabp gp gp sky130_fd_pr__pfet_01v8_lvt w=46 l=0.5 nf=23 ad=6.96 as=6.96 pd=54.96 ps=54.96 $ [ab_p] half the floating current, own well
XMAN gp vabn gn VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.5 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ [ab_n] half the floating current

* twin floating source in the mirror branch
XMTP fb vabp fa fa sky130_fd_pr__pfet_01v8_lvt w=46 l=0.5 nf=23 ad=6.96 as=6.96 pd=54.96 ps=54.96 $ [ab_p]
XMTN fa vabn fb VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.5 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ [ab_n]
.ends pr_classab

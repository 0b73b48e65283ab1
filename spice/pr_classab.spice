* poprail floating class-AB control and its twin
.subckt pr_classab gp gn fa fb vabp vabn VSS

* class-AB pair between the output gates
XMAP gn vabp gp gp sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ [ab_p] half the floating current, own well
XMAN gp vabn gn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ [ab_n] half the floating current

* twin floating source in the mirror branch
XMTP fb vabp fa fa sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ [ab_p]
XMTN fa vabn fb VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ [ab_n]
.ends pr_classab

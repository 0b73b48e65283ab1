* poprail floating class-AB control and its twin
.subckt pr_classab gp gn fa fb vabp vabn VSS

* class-AB pair between the output gates
XMAP gn vabp gp gp sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 $ [ab_p] half the floating current, own well
XMAN gp vabn gn VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ [ab_n] half the floating current

* twin floating source in the mirror branch
XMTP fb vabp fa fa sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 $ [ab_p]
XMTN fa vabn fb VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ [ab_n]
.ends pr_classab

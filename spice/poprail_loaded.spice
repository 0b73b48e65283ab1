* poprail with the wire loads of the drawn core
.subckt poprail INP INN OUT IBIAS PD VDD VSS
xbias IBIAS PD vbnc vbp vbpc vtn vtp vabn vabp pdbuf pdb VDD VSS pr_bias
xin INP INN vtn vtp n1 n2 p1 p2 VDD VSS pr_input
xfold n1 n2 p1 p2 vbp vbpc vbnc gp gn fa fb VDD VSS pr_fold
xab gp gn fa fb vabp vabn VSS pr_classab
xout gp gn OUT pdbuf pdb VDD VSS pr_output

* wire loads
Cw_gp gp VSS 130f
Cw_gn gn VSS 80f
Cw_fa fa VSS 110f
Cw_fb fb VSS 80f
Cw_n1 n1 VSS 210f
Cw_n2 n2 VSS 210f
Cw_p1 p1 VSS 120f
Cw_p2 p2 VSS 120f
Cw_out OUT VSS 30f
.ends poprail

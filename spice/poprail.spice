* poprail rail-to-rail class-AB unity-gain buffer
.subckt poprail INP INN OUT IBIAS PD VDD VSS
xbias IBIAS PD vbnc vbp vbpc vtn vtp vabn vabp pdbuf pdb VDD VSS pr_bias
xin INP INN vtn vtp n1 n2 p1 p2 VDD VSS pr_input
xfold n1 n2 p1 p2 vbp vbpc vbnc gp gn fa fb VDD VSS pr_fold
xab gp gn fa fb vabp vabn VSS pr_classab
xout gp gn OUT pdbuf pdb VDD VSS pr_output
.ends poprail

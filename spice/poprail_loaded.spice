* poprail with the wire loads of the drawn core
.subckt poprail INP INN OUT IBIAS PD VDD VSS
xbias IBIAS PD vbnc vbp vbpc vtn vtp vabn vabp pdbuf pdb VDD VSS pr_bias
xin INP INN vtn vtp n1 n2 p1 p2 VDD VSS pr_input
xfold n1 n2 p1 p2 vbp vbpc vbnc gp gn fa fb VDD VSS pr_fold
xab gp gn fa fb vabp vabn VSS pr_classab
xout gp gn OUT pdbuf pdb VDD VSS pr_output

* wire loads
* Every extracted capacitor on a net, coupling included, summed by `python3 -m poprail.wire_loads`
* over the netlist of `signoff run signoff/poprail_core.toml` (layout of commit efdcc0f) and put
* to VSS. The nets inside pr_input are reached by their ngspice names (xin.tp), so they need no
* ports. The nets inside pr_bias and pr_output are left out.
Cw_gp gp VSS 218f
Cw_gn gn VSS 143f
Cw_fa fa VSS 121f
Cw_fb fb VSS 136f
Cw_n1 n1 VSS 263f
Cw_n2 n2 VSS 270f
Cw_p1 p1 VSS 103f
Cw_p2 p2 VSS 106f
Cw_out OUT VSS 49f
Cw_inp INP VSS 48f
Cw_inn INN VSS 48f
Cw_ibias IBIAS VSS 20f
Cw_pd PD VSS 13f
Cw_vbp vbp VSS 463f
Cw_vbpc vbpc VSS 186f
Cw_vbnc vbnc VSS 101f
Cw_vtn vtn VSS 80f
Cw_vtp vtp VSS 130f
Cw_vabp vabp VSS 104f
Cw_vabn vabn VSS 113f
Cw_pdb pdb VSS 86f
Cw_pdbuf pdbuf VSS 89f

* inside the input block
Cw_tp xin.tp VSS 224f
Cw_tn xin.tn VSS 36f
Cw_dn xin.dn VSS 32f
Cw_dp xin.dp VSS 30f
Cw_vsn xin.vsn VSS 33f
Cw_vsp xin.vsp VSS 28f
Cw_rn xin.rn VSS 5f
Cw_rp xin.rp VSS 27f
.ends poprail

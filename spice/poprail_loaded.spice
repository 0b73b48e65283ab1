* poprail with the wire loads of the drawn core
.subckt poprail INP INN OUT IBIAS PD VDD VSS
xbias IBIAS PD vbnc vbp vbpc vtn vtp vabn vabp pdbuf pdb VDD VSS pr_bias
xin INP INN vtn vtp n1 n2 p1 p2 VDD VSS pr_input
xfold n1 n2 p1 p2 vbp vbpc vbnc gp gn fa fb VDD VSS pr_fold
xab gp gn fa fb vabp vabn VSS pr_classab
xout gp gn OUT pdbuf pdb VDD VSS pr_output

* wire loads
* Every extracted capacitor on a net, coupling included, summed by `python3 -m poprail.wire_loads`
* over the netlist of `signoff run signoff/poprail_core.toml` (layout of commit 215d5cb) and put
* to VSS.
Cw_gp gp VSS 217f
Cw_gn gn VSS 142f
Cw_fa fa VSS 121f
Cw_fb fb VSS 136f
Cw_n1 n1 VSS 259f
Cw_n2 n2 VSS 265f
Cw_p1 p1 VSS 97f
Cw_p2 p2 VSS 101f
Cw_out OUT VSS 49f
Cw_inp INP VSS 47f
Cw_inn INN VSS 47f
Cw_ibias IBIAS VSS 20f
Cw_pd PD VSS 13f
Cw_vbp vbp VSS 459f
Cw_vbpc vbpc VSS 182f
Cw_vbnc vbnc VSS 96f
Cw_vtn vtn VSS 67f
Cw_vtp vtp VSS 95f
Cw_vabp vabp VSS 100f
Cw_vabn vabn VSS 108f
Cw_pdb pdb VSS 81f
Cw_pdbuf pdbuf VSS 84f

* estimated loads inside the input stage, until it is redrawn
* ngspice names a block's own net after its instance (xin.tp), so these reach the nets inside
* pr_input without making them ports. The P tail node carried 161 fF in the drawn block before
* the switches, and the rest are estimates from the fingers that each net now joins.
Cw_tp xin.tp VSS 220f
Cw_tn xin.tn VSS 100f
Cw_dn xin.dn VSS 80f
Cw_dp xin.dp VSS 60f
Cw_vsn xin.vsn VSS 30f
Cw_vsp xin.vsp VSS 30f
Cw_rn xin.rn VSS 15f
Cw_rp xin.rp VSS 20f
.ends poprail

* poprail push-pull output with Miller compensation
.subckt pr_output gp gn OUT pdbuf pdb VDD VSS

XMP OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=108 l=0.5 nf=54 ad=15.66 as=16.24 pd=123.66 ps=128.24 $ [out_p] Iq from p2, Vsg bounded from both sides
XMN OUT gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ [out_n] Iq from p2

* Miller compensation, bottom plate on the resistor side
XRZP OUT cp VSS sky130_fd_pr__res_high_po w=1.41 l=11.96 $ [rz] 2.4 times the zero estimate
XCCP gp cp sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ [cc] 5 Cx of gp
XRZN OUT cn VSS sky130_fd_pr__res_high_po w=1.41 l=11.96 $ [rz]
XCCN gn cn sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ [cc]

* power-down clamps
XCLP gp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ [clamp_p]
XCLN gn pdbuf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ [clamp_n]
.ends pr_output

* Stand-ins for the bench decks' tests: a behavioural poprail and a resistive kit PMOS.
* poprail draws 0.5 mA from VDD, IBIAS takes 10 uA through the stand-in mirror, and OUT is
* driven by 10 mS that saturates at 50 uA (10 V/us into 5 pF). With PD high OUT is off and a
* leak of 2 uA (VDD - OUT)/VDD flows into it.
.subckt poprail inp inn out ibias pd vdd vss
Rq vdd vss 3.6k
Rb ibias vss 170k
Bdrive vss out I = v(pd, vss) > 0.9 ? 2u*v(vdd, out)/v(vdd, vss) : 50u*tanh(200*v(inp, inn))
.ends poprail

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b W=1 L=1 ad=0 as=0 pd=0 ps=0
R1 d s 10k
.ends sky130_fd_pr__pfet_01v8_lvt

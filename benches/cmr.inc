* poprail follower for the common-mode sweep, with the loop-gain probe in its feedback wire
* The sweep command alters the source's level and the probe's two injections.

* supplies and power-down
Vdd vdd 0 {vdd}
Vpd pd 0 0

* input common mode
Vsrc vsrc 0 {vdd/2}
Rsrc vsrc inp 1k

Xdut inp inn out ibias pd vdd 0 poprail

* load
Cload out 0 5p
Rload out 0 100k

* 10 uA reference mirror
* The diode branch has a supply of its own, so i(vref) is exactly the current into IBIAS.
Vref vref 0 {vdd}
Vmirror vmirror 0 {vdd}
Iref refgate 0 10u
XMrefdiode refgate refgate vmirror vmirror sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.4 as=2.4 pd=16.6 ps=16.6
XMrefout ibias refgate vref vref sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.4 as=2.4 pd=16.6 ps=16.6

* loop-gain probe in the feedback wire
Vprobe out inn dc 0 ac 0
Iprobe 0 out dc 0 ac 0

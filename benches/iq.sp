poprail quiescent supply current
.include spice/poprail.spice

.param tidle = 4u
.param taverage = 1u
.csparam tstop = {tidle}
.csparam tstart = {tidle - taverage}

* supplies and power-down
Vdd vdd 0 {vdd}
Vpd pd 0 0

* input held at mid-supply
Vsrc vsrc 0 {vdd/2}
Rsrc vsrc inp 1k

Xdut inp inn out ibias pd vdd 0 poprail
Vfeedback out inn 0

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

.control
set num_threads=1
save vdd#branch vref#branch

* A transient, not an op, because a failed op would silently turn into a transient one.
tran 10n $&tstop 0 10n

let supply = -(i(vdd) + i(vref))
let idd_a = -1e30
meas tran idd_a avg supply from=$&tstart to=$&tstop
if idd_a = -1e30
  echo "error: no supply current"
  quit 1
end
let idd_ua = idd_a*1e6
print idd_ua
.endc
.end

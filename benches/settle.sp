poprail step settling about mid-supply
.include spice/poprail.spice

* tighter than the default, for a 250 uV band
.option reltol=1e-4

* segment lengths
.param tinit = 300n
.param tsegment = 600n
.param tedge = 1n
.param vlow = {vdd/2 - 0.25}
.param vhigh = {vdd/2 + 0.25}
.csparam tstop = {tinit + 2*tsegment}
.csparam tfall = {tinit + tsegment}
.csparam v20 = {vdd/2 - 0.15}
.csparam v80 = {vdd/2 + 0.15}

* supplies and power-down
Vdd vdd 0 {vdd}
Vpd pd 0 0

* rising, then falling step through the source resistance
Vsrc vsrc 0 PWL(0 {vlow} {tinit} {vlow} {tinit + tedge} {vhigh}
+ {tinit + tsegment} {vhigh} {tinit + tsegment + tedge} {vlow})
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
set filetype=binary
save vsrc out @m.xdut.xfold.xmc1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xfold.xmc2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xfold.xmd1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xfold.xmd2.msky130_fd_pr__nfet_01v8[id]
tran 0.2n $&tstop 0 0.2n
write settle.raw time v(vsrc) v(out)

* cascode branch currents, none may starve while slewing
let top_ua = 1e6*vecmin(abs(@m.xdut.xfold.xmc1.msky130_fd_pr__pfet_01v8[id]))
let top_mirror_ua = 1e6*vecmin(abs(@m.xdut.xfold.xmc2.msky130_fd_pr__pfet_01v8[id]))
let bottom_ua = 1e6*vecmin(abs(@m.xdut.xfold.xmd1.msky130_fd_pr__nfet_01v8[id]))
let bottom_mirror_ua = 1e6*vecmin(abs(@m.xdut.xfold.xmd2.msky130_fd_pr__nfet_01v8[id]))
let cascode_min_ua = top_ua
if top_mirror_ua lt cascode_min_ua
  let cascode_min_ua = top_mirror_ua
end
if bottom_ua lt cascode_min_ua
  let cascode_min_ua = bottom_ua
end
if bottom_mirror_ua lt cascode_min_ua
  let cascode_min_ua = bottom_mirror_ua
end
print top_ua top_mirror_ua bottom_ua bottom_mirror_ua cascode_min_ua

* slew rates from 20 % to 80 % of each step
let t20r = -1
let t80r = -1
let t80f = -1
let t20f = -1
meas tran t20r when v(out)=$&v20 rise=1
meas tran t80r when v(out)=$&v80 rise=1
meas tran t80f when v(out)=$&v80 fall=1 from=$&tfall
meas tran t20f when v(out)=$&v20 fall=1 from=$&tfall
if t20r le 0 or t80r le 0 or t80f le 0 or t20f le 0
  echo "error: output did not cross 20 % and 80 % of both steps"
  quit 1
end
let slew_rise_vus = 0.3/(t80r - t20r)/1e6
let slew_fall_vus = 0.3/(t20f - t80f)/1e6
let slew_faster = slew_rise_vus
if slew_fall_vus gt slew_rise_vus
  let slew_faster = slew_fall_vus
end
let slew_match_pct = 100*abs(slew_rise_vus - slew_fall_vus)/slew_faster
print slew_rise_vus slew_fall_vus slew_match_pct
.endc
.end

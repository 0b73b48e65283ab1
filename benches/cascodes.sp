poprail cascode currents through the steps
.include spice/poprail.spice
.include benches/step.inc

.control
set num_threads=1
save @m.xdut.xfold.xmc1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xfold.xmc2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xfold.xmd1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xfold.xmd2.msky130_fd_pr__nfet_01v8[id]
tran 0.2n $&tstop 0 0.2n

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
.endc
.end

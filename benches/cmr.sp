poprail loop gain across the input common-mode range
.include spice/poprail.spice

* sweep limits and steps
.csparam margin = 0.15
.csparam handover = 0.45
.csparam coarse = 0.05
.csparam fine = 0.01

* supplies and power-down
Vdd vdd 0 {vdd}
Vpd pd 0 0

* input common mode, set in the loop below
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
Vprobe out inn dc 0 ac 1
Iprobe 0 out dc 0 ac 0

.control
set num_threads=1
save out vprobe#branch

let supply = @vdd[dc]
let top = supply - margin
let steps = floor((top - margin)/fine + 0.5)
let gain_min_db = 1e30
let vcm_min_v = 0
let pm_min_deg = 1e30
let points = 0

* every fine step across the handover, every coarse step elsewhere, both ends always
let k = 0
while k le steps
  let vcm = margin + k*fine
  let coarse_index = floor((vcm - margin)/coarse + 0.5)
  let on_coarse = abs(vcm - margin - coarse_index*coarse) lt fine/10
  let in_handover = vcm gt handover - fine/10 and vcm lt supply - handover + fine/10
  if on_coarse or in_handover or k = steps
    alter @vsrc[dc] = vcm

    * voltage, then current injection
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 50 1 1g
    set voltage_run = $curplot
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 50 1 1g
    set current_run = $curplot

    * Tian's loop gain from both runs
    let vx1 = {$voltage_run}.v(out)
    let ip1 = {$voltage_run}.i(vprobe)
    let vx2 = v(out)
    let ip2 = i(vprobe)
    let loop = -1/(1 - 1/(2*(ip1*vx2 - vx1*ip2) + vx1 + ip2))
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)

    let point_gain_db = -1e30
    let phase_first = -1e30
    let phase_last = -1e30
    meas ac point_gain_db find loop_db at=1
    meas ac phase_first find loop_deg when loop_db=0 fall=1
    meas ac phase_last find loop_deg when loop_db=0 fall=last
    if point_gain_db = -1e30 or phase_first = -1e30 or phase_last = -1e30
      echo "error: no loop gain or no unity-gain crossing at vcm = $&vcm"
      quit 1
    end
    let point_pm_deg = 180 + phase_first
    if phase_last lt phase_first
      let point_pm_deg = 180 + phase_last
    end
    echo "point vcm $&vcm gain $&point_gain_db pm $&point_pm_deg"

    if point_gain_db lt gain_min_db
      let gain_min_db = point_gain_db
      let vcm_min_v = vcm
    end
    if point_pm_deg lt pm_min_deg
      let pm_min_deg = point_pm_deg
    end
    let points = points + 1

    * Each point leaves two plots behind, so both are dropped to bound the memory.
    setplot const
    destroy $voltage_run $current_run
  end
  let k = k + 1
end

echo "points swept $&points"
print gain_min_db vcm_min_v pm_min_deg
.endc
.end

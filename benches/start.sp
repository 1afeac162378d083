Peplex bias start-up after supply ramps of 1 us and 1 ms
* Figures, each the worse of the two ramps:
*   bias_settle_us     time from the end of the supply ramp (the corner of the source's own PWL)
*                      until the ibn_lnta output current stays within 2% of its value at the end
*                      of the run
*   tia_cg_settle_us   the same for the output common mode, (outp + outn) / 2, of the CG TIA,
*   tia_cs_settle_us   and of the CS TIA, with a window of 20 mV
*   time_us            the slowest of the three
*   current_ratio      ibn_lnta at the end of the run over the intended current, the one from .op
*                      of this same bench with the supply at its final value and the core and
*                      TIA outputs nodeset to their working state; the ratio furthest from 1
* A settling time is the last time step outside the window, so it is good to one step (20 ns),
* and 0 means the signal was inside its window when the ramp ended. A settling time equal to
* the 20 us window means the signal never settled: either its last 2 us still drift by a quarter
* of the window or more, or it ended more than one window away from its intended value, which
* is how a TIA latched at a rail shows up.

.param tramp=1u
.csparam ramp={tramp}

* supply through a small source resistance
vsupply source 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsupply source vdd 1
vprobevdd vdd vddbias 0

xbias vddbias 0 ibn_lnta ibn_canc ibp_canc ibp_tia0 ibp_tia1 ibp_tia2 ibp_tia3 vcm bias

* receiving NMOS diodes, 50 uA each
vprobelnta ibn_lnta diodelnta 0
xdiodelnta diodelnta diodelnta 0 0 sky130_fd_pr__nfet_01v8 w=2.12 l=0.15 ad=0.615 as=0.615 pd=4.82 ps=4.82
vprobecanc ibn_canc diodecanc 0
xdiodecanc diodecanc diodecanc 0 0 sky130_fd_pr__nfet_01v8 w=2.12 l=0.15 ad=0.615 as=0.615 pd=4.82 ps=4.82

* receiving PMOS diodes for the canceller and the Q TIAs, 50 uA and 25 uA
xdiodepcanc ibp_canc ibp_canc vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 m=4 ad=1.62 as=1.62 pd=11.8 ps=11.8
xdiodetia2 ibp_tia2 ibp_tia2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 m=2 ad=1.62 as=1.62 pd=11.8 ps=11.8
xdiodetia3 ibp_tia3 ibp_tia3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 m=2 ad=1.62 as=1.62 pd=11.8 ps=11.8

.include circuits/tia.spice

* CG-I and CS-I TIAs at trim code 8; inputs float, as with the mixer switches off
xtiacg cginp cginn cgp cgn vdd 0 0 0 vcm ibp_tia0 vdd 0 tia_cg
xtiacs csinp csinn csp csn vcm ibp_tia1 vdd 0 tia_cs

* test pin loads and the combiner arms into the OUTIP and OUTIN pins
ctcgp cgp 0 1p
ctcgn cgn 0 1p
ctcsp csp 0 1p
ctcsn csn 0 1p
xarmcgp cgp outip 0 sky130_fd_pr__res_high_po w=2.85 l=7.52
xarmcsn csn outip 0 sky130_fd_pr__res_high_po w=2.85 l=7.52
xarmcgn cgn outin 0 sky130_fd_pr__res_high_po w=2.85 l=7.52
xarmcsp csp outin 0 sky130_fd_pr__res_high_po w=2.85 l=7.52
coutip outip 0 1p
coutin outin 0 1p

* working state
.nodeset v(xbias.nbias)=0.7 v(xbias.pbias)=0.55
.nodeset v(cgp)=0.4 v(cgn)=0.4 v(csp)=0.4 v(csn)=0.4

.control
set noaskquit
set window = 20e-6
set drift_span = 2e-6

* intended operating point
op
let intended = i(vprobelnta)
if intended < 10e-6
  echo "error: the intended operating point has no bias current"
  quit 1
end
let cg_intended = (v(cgp) + v(cgn)) / 2
let cs_intended = (v(csp) + v(csn)) / 2
set intended = "$&intended"
set cg_intended = "$&cg_intended"
set cs_intended = "$&cs_intended"
let supply_ua = i(vprobevdd) * 1e6
let lnta_ua = i(vprobelnta) * 1e6
let canc_ua = i(vprobecanc) * 1e6
let vcm_v = v(vcm)
let tia_cg_cm_v = cg_intended
let tia_cs_cm_v = cs_intended
print supply_ua lnta_ua canc_ua vcm_v tia_cg_cm_v tia_cs_cm_v
set worst_bias = 0
set worst_cg = 0
set worst_cs = 0
set worst_ratio = 1

* fast ramp, then slow ramp
foreach ramp_time 1e-6 1e-3
  alterparam tramp = $ramp_time
  reset
  let stop = $ramp_time + $window
  set stop = "$&stop"
  save i(vprobelnta) v(cgp) v(cgn) v(csp) v(csn)
  tran 10n $stop 0 20n

  let after = time gt $ramp_time
  let late = time ge ($stop - $drift_span)
  let current = i(vprobelnta)
  let final = current[length(current) - 1]
  let ratio = final / $intended

  * bias current
  if abs(ratio) lt 0.1
    echo "ramp $ramp_time s: the bias core did not start"
    let settle = $window
  else
    let error = abs(current / final - 1)
    let settle = vecmax(time * (error gt 0.02) * after) - $ramp_time
    if settle < 0
      let settle = 0
    end
    if vecmax(error * late) ge 0.005
      let settle = $window
    end
  end
  if settle > $worst_bias
    set worst_bias = "$&settle"
  end
  if abs(ratio - 1) > abs($worst_ratio - 1)
    set worst_ratio = "$&ratio"
  end
  echo "ramp $ramp_time s: bias settled $&settle s after the ramp, current ratio $&ratio"

  * CG TIA output common mode
  let common = (v(cgp) + v(cgn)) / 2
  let final = common[length(common) - 1]
  let error = abs(common - final)
  let settle = vecmax(time * (error gt 0.02) * after) - $ramp_time
  if settle < 0
    let settle = 0
  end
  if vecmax(error * late) ge 0.005
    let settle = $window
  end
  if abs(final - $cg_intended) gt 0.02
    let settle = $window
  end
  if settle > $worst_cg
    set worst_cg = "$&settle"
  end
  echo "ramp $ramp_time s: CG TIA common mode settled $&settle s after the ramp, at $&final V"

  * CS TIA output common mode
  let common = (v(csp) + v(csn)) / 2
  let final = common[length(common) - 1]
  let error = abs(common - final)
  let settle = vecmax(time * (error gt 0.02) * after) - $ramp_time
  if settle < 0
    let settle = 0
  end
  if vecmax(error * late) ge 0.005
    let settle = $window
  end
  if abs(final - $cs_intended) gt 0.02
    let settle = $window
  end
  if settle > $worst_cs
    set worst_cs = "$&settle"
  end
  echo "ramp $ramp_time s: CS TIA common mode settled $&settle s after the ramp, at $&final V"
  destroy
end

let bias_settle_us = $worst_bias * 1e6
let tia_cg_settle_us = $worst_cg * 1e6
let tia_cs_settle_us = $worst_cs * 1e6
let time_us = bias_settle_us
if tia_cg_settle_us > time_us
  let time_us = tia_cg_settle_us
end
if tia_cs_settle_us > time_us
  let time_us = tia_cs_settle_us
end
let current_ratio = $worst_ratio
print bias_settle_us tia_cg_settle_us tia_cs_settle_us time_us current_ratio
.endc
.end

Peplex canceller, one cell of each bank over a replica cycle, on the LNTA's RFIN
.include ../circuits/bias.spice
.include ../circuits/lnta_core.spice
.include ../circuits/lnta.spice
.include ../circuits/canceller.spice

.param sign = 0

vsup vdd 0 {vdd}

* bias block with a diode on each TIA output, which this deck leaves unused
xbias vdd 0 ibn_l ibn ibp ibp_t0 ibp_t1 ibp_t2 ibp_t3 vcm bias
xpl0 ibp_t0 ibp_t0 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.6 ps=28.6
xpl1 ibp_t1 ibp_t1 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.6 ps=28.6
xpl2 ibp_t2 ibp_t2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.6 ps=28.6
xpl3 ibp_t3 ibp_t3 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.5 ad=4.06 as=4.06 pd=28.6 ps=28.6

* code +1 on both axes (I+ and Q+ banks), then -1 on both (I- and Q-)
vcen cen 0 {vdd}
vcis cis 0 {sign*vdd}
vcqs cqs 0 {sign*vdd}
vci0 ci0 0 {vdd}
vcq0 cq0 0 {vdd}
vci1 ci1 0 0
vci2 ci2 0 0
vci3 ci3 0 0
vci4 ci4 0 0
vcq1 cq1 0 0
vcq2 cq2 0 0
vcq3 cq3 0 0
vcq4 cq4 0 0

xdut replica rfin cen cis ci4 ci3 ci2 ci1 ci0 cqs cq4 cq3 cq2 cq1 cq0 ibp ibn vdd 0 canceller

* -10 dBm available from 50 ohm, 0.2 V open-circuit amplitude
vrep src 0 dc 0 sin(0 0.2 600e6)
rrep src replica 50

* RFIN from the LNTA's own DC return and CG device, with the antenna through the board DC block
* and the pad; each LNTA output into one mixer switch (25 ohm CG, 15 ohm CS)
xlnta rfin outcg outcs ibn_l vdd 0 lnta
rant antb 0 50
cboard antb rfin 1n
cpad rfin 0 200f
rcg outcg 0 25
rcs outcs 0 15

.control
save v(rfin) v(xdut.d90) v(xdut.d180) v(xdut.d270)
+ v(xdut.xip.xu0.psrc) v(xdut.xip.xu0.nsrc) v(xdut.xqp.xu0.psrc) v(xdut.xqp.xu0.nsrc)
+ v(xdut.xim.xu0.psrc) v(xdut.xim.xu0.nsrc) v(xdut.xqm.xu0.psrc) v(xdut.xqm.xu0.nsrc)
+ v(xdut.xd90.xgm.src) v(xdut.xd180.xgm.src) v(xdut.xd270.xgm.src)
+ @m.xdut.xip.xu0.xmp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xip.xu0.xmn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xqp.xu0.xmp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xqp.xu0.xmn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xim.xu0.xmp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xim.xu0.xmn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xqm.xu0.xmp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xqm.xu0.xmn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xd90.xgm.xmn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xd180.xgm.xmn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xd270.xgm.xmn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xd90.xgm.xmp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xd180.xgm.xmp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xd270.xgm.xmp.msky130_fd_pr__pfet_01v8[vdsat]
let p_margin = 10
let n_margin = 10
let stage_margin = 10
let rfin_least = 10
foreach polarity 0 1
  alterparam sign = $polarity
  reset
  * keep only the last replica cycle, after eleven cycles of settling
  tran 5p 20n 18.333n
  if length(v(rfin)) < 100
    echo "cell1: transient returned too few points"
    quit 1
  end
  * the enabled banks' halves
  if $polarity = 0
    let p_half = min(vecmin(v(xdut.xip.xu0.psrc) - v(rfin) - abs(@m.xdut.xip.xu0.xmp.msky130_fd_pr__pfet_01v8[vdsat])), vecmin(v(xdut.xqp.xu0.psrc) - v(rfin) - abs(@m.xdut.xqp.xu0.xmp.msky130_fd_pr__pfet_01v8[vdsat])))
    let n_half = min(vecmin(v(rfin) - v(xdut.xip.xu0.nsrc) - abs(@m.xdut.xip.xu0.xmn.msky130_fd_pr__nfet_01v8[vdsat])), vecmin(v(rfin) - v(xdut.xqp.xu0.nsrc) - abs(@m.xdut.xqp.xu0.xmn.msky130_fd_pr__nfet_01v8[vdsat])))
  else
    let p_half = min(vecmin(v(xdut.xim.xu0.psrc) - v(rfin) - abs(@m.xdut.xim.xu0.xmp.msky130_fd_pr__pfet_01v8[vdsat])), vecmin(v(xdut.xqm.xu0.psrc) - v(rfin) - abs(@m.xdut.xqm.xu0.xmp.msky130_fd_pr__pfet_01v8[vdsat])))
    let n_half = min(vecmin(v(rfin) - v(xdut.xim.xu0.nsrc) - abs(@m.xdut.xim.xu0.xmn.msky130_fd_pr__nfet_01v8[vdsat])), vecmin(v(rfin) - v(xdut.xqm.xu0.nsrc) - abs(@m.xdut.xqm.xu0.xmn.msky130_fd_pr__nfet_01v8[vdsat])))
  end
  let p_margin = min(p_margin, p_half)
  let n_margin = min(n_margin, n_half)
  * the running drive stages: the Q+ integrator at the positive signs, the inverter and the
  * Q- integrator at the negative ones
  if $polarity = 0
    let stage_n = vecmin(v(xdut.d90) - abs(@m.xdut.xd90.xgm.xmn.msky130_fd_pr__nfet_01v8[vdsat]))
    let stage_p = vecmin(v(xdut.xd90.xgm.src) - v(xdut.d90) - abs(@m.xdut.xd90.xgm.xmp.msky130_fd_pr__pfet_01v8[vdsat]))
  else
    let stage_n = min(vecmin(v(xdut.d180) - abs(@m.xdut.xd180.xgm.xmn.msky130_fd_pr__nfet_01v8[vdsat])), vecmin(v(xdut.d270) - abs(@m.xdut.xd270.xgm.xmn.msky130_fd_pr__nfet_01v8[vdsat])))
    let stage_p = min(vecmin(v(xdut.xd180.xgm.src) - v(xdut.d180) - abs(@m.xdut.xd180.xgm.xmp.msky130_fd_pr__pfet_01v8[vdsat])), vecmin(v(xdut.xd270.xgm.src) - v(xdut.d270) - abs(@m.xdut.xd270.xgm.xmp.msky130_fd_pr__pfet_01v8[vdsat])))
  end
  let stage_margin = min(stage_margin, min(stage_n, stage_p))
  let rfin_least = min(rfin_least, vecmin(v(rfin)))
end
echo "p_margin_v = $&p_margin"
echo "n_margin_v = $&n_margin"
echo "stage_margin_v = $&stage_margin"
echo "rfin_least_v = $&rfin_least"
.endc
.end

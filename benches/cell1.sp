Peplex canceller, one unit cell per axis over a replica cycle, on the LNTA's RFIN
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

* code +1 on both axes, then -1 on both axes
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
save v(rfin) v(xdut.xi0.xstack.t1) v(xdut.xi0.xstack.t2) v(xdut.xi0.s1) v(xdut.xi0.s2)
+ v(xdut.xq0.xstack.t1) v(xdut.xq0.xstack.t2) v(xdut.xq0.s1) v(xdut.xq0.s2)
+ v(xdut.xi0.xstack.ns) v(xdut.xq0.xstack.ns)
+ @m.xdut.xi0.xstack.xmt1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xi0.xstack.xmt2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xi0.xstack.xmn.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xi0.xstack.xmf.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xq0.xstack.xmt1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xq0.xstack.xmt2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xq0.xstack.xmn.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xq0.xstack.xmf.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xi0.xstack.xms.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xq0.xstack.xms.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = 10
let pair_margin = 10
let sink_margin = 10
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
  foreach axis i q
    let tail_near = v(xdut.x{$axis}0.xstack.t1) - v(xdut.x{$axis}0.s1) - abs(@m.xdut.x{$axis}0.xstack.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
    let tail_far = v(xdut.x{$axis}0.xstack.t2) - v(xdut.x{$axis}0.s2) - abs(@m.xdut.x{$axis}0.xstack.xmt2.msky130_fd_pr__pfet_01v8[vdsat])
    let pair_near = v(xdut.x{$axis}0.s1) - v(rfin) - abs(@m.xdut.x{$axis}0.xstack.xmn.msky130_fd_pr__pfet_01v8[vdsat])
    let pair_far = v(xdut.x{$axis}0.s2) - abs(@m.xdut.x{$axis}0.xstack.xmf.msky130_fd_pr__pfet_01v8[vdsat])
    let sink = v(rfin) - v(xdut.x{$axis}0.xstack.ns) - abs(@m.xdut.x{$axis}0.xstack.xms.msky130_fd_pr__nfet_01v8[vdsat])
    let tail_margin = min(tail_margin, min(vecmin(tail_near), vecmin(tail_far)))
    let pair_margin = min(pair_margin, min(vecmin(pair_near), vecmin(pair_far)))
    let sink_margin = min(sink_margin, vecmin(sink))
  end
  let rfin_least = min(rfin_least, vecmin(v(rfin)))
end
echo "tail_margin_v = $&tail_margin"
echo "pair_margin_v = $&pair_margin"
echo "sink_margin_v = $&sink_margin"
echo "rfin_least_v = $&rfin_least"
.endc
.end

Peplex S11: 0.4 to 1.0 GHz at the pad, canceller at full scale, one LO phase held on
.include ../circuits/bias.spice
.include ../circuits/lnta_core.spice
.include ../circuits/lnta.spice
.include ../circuits/canceller.spice
.include ../circuits/mixer.spice
.include ../circuits/tia.spice
.include ../circuits/combiner.spice
.include ../circuits/peplex.spice

vdd vdd 0 {vdd}
vss vss 0 0

* port: 50 ohm through the board DC block, 200 fF pad
vport ports 0 dc 0 ac 1
rport ports portb 50
cboard portb pad 1n
cpad pad 0 200f
vprobe pad rfin 0

* replica source idle, LO0 high so that each mixer has one switch on
rrep replica 0 50
vlo0 lo0 0 {vdd}
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0

* full-scale code on both axes, the largest canceller output capacitance
vcen cen 0 {vdd}
vcis cis 0 0
vci4 ci4 0 {vdd}
vci3 ci3 0 {vdd}
vci2 ci2 0 {vdd}
vci1 ci1 0 {vdd}
vci0 ci0 0 {vdd}
vcqs cqs 0 0
vcq4 cq4 0 {vdd}
vcq3 cq3 0 {vdd}
vcq2 cq2 0 {vdd}
vcq1 cq1 0 {vdd}
vcq0 cq0 0 {vdd}
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

cl1 outip 0 1p
cl2 outin 0 1p
cl3 outqp 0 1p
cl4 outqn 0 1p
cl5 tcgp 0 1p
cl6 tcgn 0 1p
cl7 tcsp 0 1p
cl8 tcsn 0 1p

xdut vdd vss rfin replica lo0 lo1 lo2 lo3 cen cis ci4 ci3 ci2 ci1 ci0 cqs cq4 cq3 cq2 cq1 cq0
+ trim3 trim2 trim1 trim0 outip outin outqp outqn tcgp tcgn tcsp tcsn peplex

.control
save v(pad) v(ports) i(vprobe) i(vport)
op
ac lin 61 0.4e9 1.0e9
let zin = v(pad) / (-i(vport))
let gamma = (zin - 50) / (zin + 50)
let s11 = db(gamma)
meas ac s11_db max s11
* RFIN capacitance of the macro alone, pad excluded, at 525 MHz
let yrfin = i(vprobe) / v(pad)
let crfin = imag(yrfin) / (2 * pi * frequency)
meas ac cap525 find crfin at=525e6
let rfin_cap_pf = cap525 * 1e12
print rfin_cap_pf
.endc
.end

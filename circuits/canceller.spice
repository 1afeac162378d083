* Peplex transmitter-leakage canceller: complementary current-reuse cells on four drive phases
.subckt canceller replica rfin cen cis ci4 ci3 ci2 ci1 ci0 cqs cq4 cq3 cq2 cq1 cq0 ibp ibn vdd vss

* P reference, 50 uA mirrored from ibn
xibn ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrk pdio ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsw rtop vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* a cell's P half at 50/85 of its current: 5.0 kOhm and 5.41 um
xrr rtop rsrc vss sky130_fd_pr__res_high_po w=1.41 l=20.57
xrp pdio pdio rsrc rsrc sky130_fd_pr__pfet_01v8 w=5.41 l=0.25 ad=1.57 as=1.57 pd=11.4 ps=11.4
* the cells copy this line about 100 times over, so it is filtered to about 1 MHz
xrpf pdio vgp vss sky130_fd_pr__res_high_po w=0.35 l=20
xcpf vgp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
* drive stages' P reference: 50 uA in a 1/8.5 copy of a 0.425 mA stage's P half and switch
* 6 kOhm between drain and gate brings the diode's V_SD towards that of a stage's P half
xsk sdio ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xssw stop vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.1 l=0.15 ad=1.19 as=1.19 pd=8.78 ps=8.78
xsp sdrn sdio stop stop sky130_fd_pr__pfet_01v8 w=7.3 l=0.25 ad=2.12 as=2.12 pd=15.2 ps=15.2
xsrz sdrn sdio vss sky130_fd_pr__res_high_po w=1.41 l=24.3
* filtered to about 2 MHz
xsrf sdio vbs vss sky130_fd_pr__res_high_po w=0.35 l=20
xcsf vbs vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* the bias block sinks ibp, which this block does not use
xibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* N reference
* A copy of one cell's P half feeds the N diode, so that the N halves take what the P halves
* deliver and the DC left at RFIN stays small. The copy is 1.13 times a P half, which puts
* that DC near zero at tt and between +136 uA (ss) and -183 uA (ff) at full scale, where
* RFIN sits 0.22 V apart.
xnsw nctop vss vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=0.15 ad=3.28 as=3.28 pd=23.3 ps=23.3
xncr nctop ncsrc vss sky130_fd_pr__res_high_po w=1.41 l=10.13
xncp nref vgp ncsrc ncsrc sky130_fd_pr__pfet_01v8 w=10.4 l=0.25 ad=3.02 as=3.02 pd=21.5 ps=21.5
* 3.7 kOhm in the drain lead brings the diode's V_DS towards that of a cell at RFIN
xnrz nref ndrn vss sky130_fd_pr__res_high_po w=1.41 l=15
xnn ndrn nref nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr nsrc nbot vss sky130_fd_pr__res_high_po w=1.41 l=10
xnbsw nbot vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnrf nref vgn vss sky130_fd_pr__res_high_po w=0.35 l=20
xcnf vgn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* four drive phases
* The replica drives the I+ bank. An integrator gives the Q+ bank its drive, an inverter of
* flat gain gives the I- bank its own, and a second integrator on the inverter's output
* drives the Q- bank, so no drive passes more than two stages. The Q+ integrator stops while
* CQS is set, the inverter runs while either sign pin is, and the Q- integrator while CQS
* is, so no code runs more than two stages.
* 1.28 mA at tt, about 125 ohm input-referred; it also carries the test code's Q correction
xd90 replica d90 cqs vbs vdd vss canceller_integrator k=3 cl=3.3
* 1.15 mA each, which holds the phase sweep's heaviest code under 55 mW at tt
xd180 replica d180 invb vbs vdd vss canceller_inverter k=2.7 rl=1.5
xd270 d180 d270 cqsb vbs vdd vss canceller_integrator k=2.7 cl=3.0
xnor1 invb cis cqs vdd vss canceller_nor

* sign and bit enables
* A bit enables its cells on both banks of its axis; the sign pin biases the other bank's gates
* off, so that the cells need no logic of their own.
xsi cisb cis vdd vss canceller_inv
xsq cqsb cqs vdd vss canceller_inv
xdi4 ei4b ei4 ci4 cen vdd vss canceller_enable
xdi3 ei3b ei3 ci3 cen vdd vss canceller_enable
xdi2 ei2b ei2 ci2 cen vdd vss canceller_enable
xdi1 ei1b ei1 ci1 cen vdd vss canceller_enable
xdi0 ei0b ei0 ci0 cen vdd vss canceller_enable
xdq4 eq4b eq4 cq4 cen vdd vss canceller_enable
xdq3 eq3b eq3 cq3 cen vdd vss canceller_enable
xdq2 eq2b eq2 cq2 cen vdd vss canceller_enable
xdq1 eq1b eq1 cq1 cen vdd vss canceller_enable
xdq0 eq0b eq0 cq0 cen vdd vss canceller_enable

* banks: a cell sinks current from RFIN as its drive rises, so a positive code on the I axis
* takes the replica's phase away from RFIN
xip rfin replica cisb cis ei4b ei3b ei2b ei1b ei0b ei4 ei3 ei2 ei1 ei0 vgp vgn vdd vss canceller_bank
xim rfin d180 cis cisb ei4b ei3b ei2b ei1b ei0b ei4 ei3 ei2 ei1 ei0 vgp vgn vdd vss canceller_bank
xqp rfin d90 cqsb cqs eq4b eq3b eq2b eq1b eq0b eq4 eq3 eq2 eq1 eq0 vgp vgn vdd vss canceller_bank
xqm rfin d270 cqs cqsb eq4b eq3b eq2b eq1b eq0b eq4 eq3 eq2 eq1 eq0 vgp vgn vdd vss canceller_bank
.ends canceller

* drive transconductor: an NMOS and a PMOS on one current, both driven
* The kit's NMOS channel noise is about three times the PMOS's for the same g_m, so the PMOS
* takes the larger share of the g_m. Driving both halves gives twice the g_m of one for the
* current, and with it about half the input-referred noise.
.subckt canceller_gm in out enb vbs vdd vss params: k=1
* N half, self-biased through R_F: 40 kOhm for each 0.425 mA settles the gate in 20 ns
* through its coupling capacitor the gate sees 0.97 of the drive (tt)
xcn in gn sky130_fd_pr__cap_mim_m3_1 w={16*sqrt(k)} l={16*sqrt(k)}
xrf out gn vss sky130_fd_pr__res_high_po w=1.41 l={164/k}
* gm/ID 6.5 -> 38 uA/um at L 0.25, V_DS 0.6 (tt table), 11.3 um for each 0.425 mA
xmn out gn vss vss sky130_fd_pr__nfet_01v8 w={11.3*k} l=0.25 nf={2*k}
+ ad={0.819*(2*k+1)} as={0.819*(2*k+1)} pd={5.94*(2*k+1)} ps={5.94*(2*k+1)}
* P half, its current mirrored from vbs
* the coupling capacitor is 15 times the gate's, so the gate sees 0.94 of the drive
xcp in gp sky130_fd_pr__cap_mim_m3_1 w={25*sqrt(k)} l={25*sqrt(k)}
* 20 kOhm, whose noise the drive's low impedance shorts
xrb vbs gp vss sky130_fd_pr__res_high_po w=0.35 l=20
* enable switch, 40 mV at the stage's current at tt
xsw src enb vdd vdd sky130_fd_pr__pfet_01v8 w={35*k} l=0.15 nf={5*k} ad={10.2*k} as={10.2*k} pd={72.9*k} ps={72.9*k}
* gm/ID 8 -> 6.9 uA/um at L 0.25, V_SD 0.6 (tt table), 62 um for each 0.425 mA; L 0.25 for
* an output conductance that keeps the integrators within 4 degrees of quadrature
xmp out gp src src sky130_fd_pr__pfet_01v8 w={62*k} l=0.25 nf={10*k}
+ ad={0.899*(10*k+1)} as={0.899*(10*k+1)} pd={6.49*(10*k+1)} ps={6.49*(10*k+1)}
.ends canceller_gm

* integrator: the transconductor into cl beside its bank, for a gain near one at 600 MHz
.subckt canceller_integrator in out enb vbs vdd vss params: k=1 cl=0.3
xgm in out enb vbs vdd vss canceller_gm k={k}
xcl out vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cl)} l={sqrt(500*cl)}
.ends canceller_integrator

* inverter: the transconductor into about 1/g_m of poly, AC-coupled to VSS
* The poly is the bias block's kind, so g_m R_L, the gain, holds over the corners. Against
* the 1.2 pF on the output it lags by about 19 degrees at 600 MHz, which the code solve
* takes up with the measured axis responses.
.subckt canceller_inverter in out enb vbs vdd vss params: k=1 rl=1
xgm in out enb vbs vdd vss canceller_gm k={k}
xrl out rlb vss sky130_fd_pr__res_high_po w=5.73 l={rl} m=2
* 20 pF, 13 ohm at 600 MHz
xcb rlb vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends canceller_inverter

* bank: one drive phase, 5 bits of 1 to 16 cells
* The gates are AC-coupled from the drive, 1.8 pF against about 0.2 pF of gates, and biased
* through 20 kOhm, whose noise the drive's low impedance shorts. While sel is low the bias
* resistors go to the rails instead, which holds every cell of the bank off.
.subckt canceller_bank out drive sel selb eb4 eb3 eb2 eb1 eb0 e4 e3 e2 e1 e0 vgp vgn vdd vss
xcp drive gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn drive gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmpb pbias sel vgp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpo pbias sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb nbias selb vgn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmno nbias selb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbp pbias gp vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbn nbias gn vss sky130_fd_pr__res_high_po w=0.35 l=20
xu0 out gp gn eb0 e0 vdd vss canceller_cell k=1
xu1 out gp gn eb1 e1 vdd vss canceller_cell k=2
xu2 out gp gn eb2 e2 vdd vss canceller_cell k=4
xu3 out gp gn eb3 e3 vdd vss canceller_cell k=8
xu4 out gp gn eb4 e4 vdd vss canceller_cell k=16
.ends canceller_bank

* k unit cells: a degenerated PMOS and a degenerated NMOS in series at RFIN, both driven
* The N half carries the P half's current, so no DC source at RFIN is idle, and both halves
* transconduct. Each bit is one multi-finger device per half, drains shared between finger
* pairs, so ad and pd follow 0.29 W (nf + 1) / (2 nf).
.subckt canceller_cell out gp gn enb en vdd vss params: k=1
* P half, 85 uA a unit at tt
* 10 um a unit: 70 ohm, 2% of the degeneration
xps ptop enb vdd vdd sky130_fd_pr__pfet_01v8 w={10*k} l=0.15 nf={k} ad={2.9*k} as={2.9*k} pd={20.6*k} ps={20.6*k}
* 2.94 kOhm, 0.25 V: g_m R near 1.7 keeps the cell linear over the 0.19 V at its gate
xrp ptop psrc vss sky130_fd_pr__res_high_po w=1.41 l=11.6 m={k}
* gm/ID 7 -> 9.2 uA/um at L 0.25, V_DS 0.6 (tt table), 9.2 um; L 0.25 for its output
* resistance, because the DC left at RFIN follows RFIN's level through it, and the body at
* the source, as the body effect would take a fifth of the transconductance
xmp out gp psrc psrc sky130_fd_pr__pfet_01v8 w={9.2*k} l=0.25 nf={2*k}
+ ad={0.29*9.2*k*(2*k+1)/(4*k)} as={0.29*9.2*k*(2*k+1)/(4*k)} pd={(2*k+1)*(4.6+0.29)} ps={(2*k+1)*(4.6+0.29)}

* N half
* gm/ID 10 -> 24 uA/um at L 0.18, V_DS 0.6 (tt table), 4 um; it must stay saturated with
* 0.22 V under it when RFIN is at 0.49 V (ss)
xmn out gn nsrc vss sky130_fd_pr__nfet_01v8 w={4*k} l=0.18 nf={2*k}
+ ad={0.29*4*k*(2*k+1)/(4*k)} as={0.29*4*k*(2*k+1)/(4*k)} pd={(2*k+1)*(2+0.29)} ps={(2*k+1)*(2+0.29)}
* 2.58 kOhm, 0.22 V
xrn nsrc nbot vss sky130_fd_pr__res_high_po w=1.41 l=10 m={k}
xns nbot en vss vss sky130_fd_pr__nfet_01v8 w={3*k} l=0.15 nf={k} ad={0.87*k} as={0.87*k} pd={6.58*k} ps={6.58*k}
.ends canceller_cell

.subckt canceller_enable enb en bit cen vdd vss
xa1 enb bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2 enb cen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3 enb bit mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa4 mid cen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe en enb vdd vss canceller_inv
.ends canceller_enable

.subckt canceller_nor out a b vdd vss
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends canceller_nor

.subckt canceller_inv out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends canceller_inv

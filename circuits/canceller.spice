* Peplex transmitter-leakage canceller: binary-weighted PMOS cells on an I axis and a Q axis
.subckt canceller replica rfin cen cis ci4 ci3 ci2 ci1 ci0 cqs cq4 cq3 cq2 cq1 cq0 ibp ibn vdd vss

* tail reference
* gm/ID 10 -> 3.7 uA/um at L 0.25, V_DS 0.3, tt table, so 13 um for 50 uA; the tails run
* this weakly because their 0.17 V of V_DSsat is what leaves them margin at ss, -40 C
xpref pdrn ibp pref vdd sky130_fd_pr__pfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.58 ps=26.58
* 13 kOhm in the drain lead drops 0.65 V, which puts the diode near the V_SD of the tails
* (about 0.35 V) and keeps the copy ratio close over corners
xrxt pdrn ibp vss sky130_fd_pr__res_high_po w=0.69 l=26
* 5.0 kOhm, 0.25 V at 50 uA
xrpref ptop pref vss sky130_fd_pr__res_high_po w=1.41 l=20.5
* 5 um per 50 uA, as in the cell switch
xpsw ptop vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The tails copy the reference about 210 times over, so its noise is filtered off the gate line
* (6.9 kOhm and 10.8 pF, corner near 2 MHz). A longer filter holds the line off its level for
* microseconds after a cell turns on.
xrpf ibp vbp vss sky130_fd_pr__res_high_po w=0.35 l=6
xcpf vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* sink reference
* The sinks are set from a copy of one near tail rather than from ibn, so that sink and tail
* currents track over corners and the DC left at RFIN stays small.
* 5 um per 50 uA, as in the cell switch
xdsw dtop vss vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unit near tail (an = 1.2)
xrdt dtop dt vss sky130_fd_pr__res_high_po w=1.41 l=16.9
xmdt sref vbp dt vdd sky130_fd_pr__pfet_01v8 w=15.6 l=0.25 ad=4.52 as=4.52 pd=31.78 ps=31.78
* 10.5 kOhm in the drain lead brings the diode's V_DS down towards that of a sink at RFIN
* (0.3 to 0.4 V); its value balances the DC left at RFIN between ss and ff
xrxs sref ndrn vss sky130_fd_pr__res_high_po w=0.69 l=21
* unit sink, gm/ID 7 -> 43 uA/um at L 0.15, V_DS 0.3, tt table, so 1.44 um for 60 uA
* (it runs at 56 uA at tt)
xnref ndrn sref nref vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.42 as=0.42 pd=3.46 ps=3.46
* always-on copy of the cells' source switch
xnsw nref vdd nsw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5.2 kOhm, 0.2 kOhm above the cells' sinks, which centres the DC left at RFIN over the corners
xrnref nsw vss vss sky130_fd_pr__res_high_po w=1.41 l=21.5
* The sinks follow the tails through this line, so it is filtered no longer than the tails' line.
xrnf sref vbn vss sky130_fd_pr__res_high_po w=0.35 l=6
xcnf vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* pair gate bias
* The gates sit one pair V_SG below a 0.77 V drop from VDD, which leaves each near tail
* about 0.32 V of V_SD at tt. At ss, -40 C the gate line falls to about 80 mV.
* weak inversion so that the sink below the replica still works with 0.1 V across it
* gm/ID 18 -> 0.80 uA/um at L 1, V_DS 0.3, tt table, so 62.5 um for 50 uA
xgdiode ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=62.5 l=1 nf=5 ad=10.9 as=10.9 pd=76.7 ps=76.7
* a fifth of the diode, 10 uA
xgsink grep ibn vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.63 as=3.63 pd=25.6 ps=25.6
* pair replica, gm/ID 12 -> 3.0 uA/um at L 0.18, V_DS 0.6, tt table, so 3.2 um for 10 uA
xgrep gsrc grep grep vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.18 ad=0.93 as=0.93 pd=6.98 ps=6.98
* 77 kOhm, 0.77 V at 10 uA
xrgh vdd gsrc vss sky130_fd_pr__res_high_po w=0.35 l=76.1
xrgf grep vgd vss sky130_fd_pr__res_high_po w=0.35 l=60
* AC ground for the unselected gate bus, 20 pF (13 ohm at 600 MHz)
xcgd vgd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* replica coupling, 16.2 pF per axis against about 0.7 pF of gate bus, DC through 61 kOhm
xcci replica xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9
xccq replica xq sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9
xrbi vgd xi vss sky130_fd_pr__res_high_po w=0.35 l=60
xrbq vgd xq vss sky130_fd_pr__res_high_po w=0.35 l=60

* sign: the replica goes to the far gates (sign low) or the near gates (sign high)
xsigni cis xi vgd inear ifar vdd vss canceller_sign
xsignq cqs xq vgd qnear qfar vdd vss canceller_sign

* I axis
xi0 rfin inear ifar ci0 cen vbp vbn vdd vss canceller_icell units=1
xi1 rfin inear ifar ci1 cen vbp vbn vdd vss canceller_icell units=2
xi2 rfin inear ifar ci2 cen vbp vbn vdd vss canceller_icell units=4
xi3 rfin inear ifar ci3 cen vbp vbn vdd vss canceller_icell units=8
xi4 rfin inear ifar ci4 cen vbp vbn vdd vss canceller_icell units=16

* Q axis
xq0 rfin qnear qfar cq0 cen vbp vbn vdd vss canceller_qcell units=1
xq1 rfin qnear qfar cq1 cen vbp vbn vdd vss canceller_qcell units=2
xq2 rfin qnear qfar cq2 cen vbp vbn vdd vss canceller_qcell units=4
xq3 rfin qnear qfar cq3 cen vbp vbn vdd vss canceller_qcell units=8
xq4 rfin qnear qfar cq4 cen vbp vbn vdd vss canceller_qcell units=16
.ends canceller

* sign selection for one axis
.subckt canceller_sign sign x vgd near far vdd vss
xinv1 signb sign vdd vss canceller_inv
xinv2 signp signb vdd vss canceller_inv
* The series switch is in the replica path and adds its thermal noise to every gate of the
* axis. At 60 um (about 18 ohm at tt) it costs 0.05 of noise share at 18/18, and a wider
* switch loads the gate bus more than it saves.
xsn x signp near vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=9.57 as=9.57 pd=69.2 ps=69.2
xsf x signb far vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=9.57 as=9.57 pd=69.2 ps=69.2
* shunt switches as the series ones, so that both buses load the replica alike
xgn vgd signb near vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=9.57 as=9.57 pd=69.2 ps=69.2
xgf vgd signp far vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=10 ad=9.57 as=9.57 pd=69.2 ps=69.2
.ends canceller_sign

.subckt canceller_inv out in vdd vss
* minimum static gate, P twice N
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends canceller_inv

* I-axis unit: 56 uA near, 87 uA far at tt, R_d with a DC block between the sources
* The transconductance comes mostly from the pair's own 1/gm (2.8 kOhm at tt) and R_d is
* kept small, because a resistor and a 1/gm in this loop cost the same noise.
* The near device is wider than its current needs so that its source swings less when
* the far gate is driven; at ss, -40 C that swing sets the near tail's margin.
.subckt canceller_icell out near far code cen vbp vbn vdd vss params: units=1
* near: gm/ID 9.5 -> 6.0 uA/um at L 0.18, V_DS 0.6, tt table, so 9 um for 56 uA
* far: gm/ID 11 -> 3.9 uA/um at L 0.15, V_DS 0.6, tt table, so 24 um for 90 uA
xstack out near far s1 s2 code cen vbp vbn vdd vss canceller_stack k={units}
+ an=1.2 af=1.4 wn=9 wf=24 lnear=0.18
* 390 ohm
xrd s1 sd vss sky130_fd_pr__res_high_po w=1.41 l=0.5 m={units}
* 1.8 pF, 150 ohm at 600 MHz
xcb sd s2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={units}
.ends canceller_icell

* Q-axis unit: 56 uA near, 183 uA far at tt, a capacitor between the sources
* The lead is set by the capacitor against the pair's 1/gm, so the near device runs at a
* higher gm/ID than on the I axis and the far device at about three times its current.
.subckt canceller_qcell out near far code cen vbp vbn vdd vss params: units=1
* near: gm/ID 11 -> 4.0 uA/um at L 0.18, V_DS 0.6, tt table, so 15 um for 56 to 60 uA
* far: gm/ID 9 -> 6.9 uA/um at L 0.15, V_DS 0.6, tt table, so 28 um for 190 uA
xstack out near far s1 s2 code cen vbp vbn vdd vss canceller_stack k={units}
+ an=1.2 af=3.0 wn=15 wf=28 lnear=0.18
* 112 fF, 2.4 kOhm at 600 MHz against 2.1 kOhm of 1/gm at tt
xcq s1 s2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 m={units}
.ends canceller_qcell

* tails, pair and balancing sink of k units
* Each bit's units are drawn as one multi-finger device (nf = 2k, drains shared between
* finger pairs), so ad and pd follow 0.29 W (nf + 1) / (2 nf). The five bits stay separate
* devices, each with its own mismatch draw.
* an and af scale the near and far tails from the 50 uA reference. The near tails carry
* 56 uA at tt; the far tails, being less degenerated, run about 25% above af times 50 uA.
.subckt canceller_stack out near far s1 s2 code cen vbp vbn vdd vss params: k=1 an=1 af=1 wn=5 wf=5 lnear=0.15
* enable: minimum NAND of bit and CEN
xnand1 enb code vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2 enb cen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand3 enb code nmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand4 nmid cen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 um per 50 uA of tail, as the reference switch
xtsw top enb vdd vdd sky130_fd_pr__pfet_01v8 w={5*k*(an+af)} l=0.15 nf={k}
+ ad={0.29*5*k*(an+af)} as={0.29*5*k*(an+af)} pd={2*k*(5*(an+af)+0.29)} ps={2*k*(5*(an+af)+0.29)}

* near tail, the reference scaled by an: 13 an um and 5.0 kOhm / an (0.25 V)
xrt1 top t1 vss sky130_fd_pr__res_high_po w=1.41 l={(5000/an-278)/230} m={k}
xmt1 s1 vbp t1 vdd sky130_fd_pr__pfet_01v8 w={13*an*k} l=0.25 nf={2*k}
+ ad={0.29*13*an*k*(2*k+1)/(4*k)} as={0.29*13*an*k*(2*k+1)/(4*k)}
+ pd={(2*k+1)*(13*an/2+0.29)} ps={(2*k+1)*(13*an/2+0.29)}
* far tail, 3.5 kOhm / af: its noise mostly returns through the far device, so it gets less
* degeneration and leaves the far source more room to swing
xrt2 top t2 vss sky130_fd_pr__res_high_po w=1.41 l={(3500/af-278)/230} m={k}
xmt2 s2 vbp t2 vdd sky130_fd_pr__pfet_01v8 w={13*af*k} l=0.25 nf={2*k}
+ ad={0.29*13*af*k*(2*k+1)/(4*k)} as={0.29*13*af*k*(2*k+1)/(4*k)}
+ pd={(2*k+1)*(13*af/2+0.29)} ps={(2*k+1)*(13*af/2+0.29)}

* near device into the output; L 0.18 has the density of L 0.15 with twice its output
* resistance, which halves the capacitance that the Q units show at RFIN through C_q
xmn out near s1 vdd sky130_fd_pr__pfet_01v8 w={wn*k} l={lnear} nf={2*k}
+ ad={0.29*wn*k*(2*k+1)/(4*k)} as={0.29*wn*k*(2*k+1)/(4*k)}
+ pd={(2*k+1)*(wn/2+0.29)} ps={(2*k+1)*(wn/2+0.29)}
* far device into VSS
xmf vss far s2 vdd sky130_fd_pr__pfet_01v8 w={wf*k} l=0.15 nf={2*k}
+ ad={0.29*wf*k*(2*k+1)/(4*k)} as={0.29*wf*k*(2*k+1)/(4*k)}
+ pd={(2*k+1)*(wf/2+0.29)} ps={(2*k+1)*(wf/2+0.29)}

* balancing sink, the unit sink reference scaled by k: 1.44 um and 5.0 kOhm (0.3 V)
* The sink is switched at its source, as the tails are at their top, and its gate stays on vbn.
* Switching the gate drew the gate capacitors' charge from vbn, and at the test code the CG
* current then fell by 0.8 mA and took 3 us to recover. A disabled sink keeps its channel on to
* the floating source, which adds 1 to 2 fF a unit to RFIN.
xms out vbn ns vss sky130_fd_pr__nfet_01v8 w={1.44*k} l=0.15 nf={k}
+ ad={0.29*1.44*k*(k+1)/(2*k)} as={0.29*1.44*k*(k+1)/(2*k)}
+ pd={(k+1)*(1.44+0.29)} ps={(k+1)*(1.44+0.29)}
* 2 um a unit, 29 mV at tt
xssw ns en nsw vss sky130_fd_pr__nfet_01v8 w={2*k} l=0.15 nf={k}
+ ad={0.29*2*k*(k+1)/(2*k)} as={0.29*2*k*(k+1)/(2*k)}
+ pd={(k+1)*(2+0.29)} ps={(k+1)*(2+0.29)}
xrs nsw vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5 m={k}
* The switch's inverter has a high threshold, so that the sinks turn on with the tails while
* enb is still falling and turn off after them.
xenp en enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xenn en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends canceller_stack

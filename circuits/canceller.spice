* Peplex transmitter-leakage canceller: binary-weighted PMOS cells on an I axis and a Q axis
.subckt canceller replica rfin cen cis ci4 ci3 ci2 ci1 ci0 cqs cq4 cq3 cq2 cq1 cq0 ibp ibn vdd vss

* tail reference, one unit tail with its always-on copy of the enable switch
* gm/ID 8 -> 3.49 uA/um at L 0.5, V_DS 0.3, tt table, so 14.3 um for 50 uA
xpref ibp ibp pref vdd sky130_fd_pr__pfet_01v8 w=14.3 l=0.5 ad=4.15 as=4.15 pd=29.2 ps=29.2
* 3.0 kOhm, 0.15 V at 50 uA
xrpref ptop pref vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* 6 um per 50 uA, as in the cell switch
xpsw ptop vss vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The tails copy the reference up to 372 times, so its noise is filtered off the gate line
* (56 kOhm and 10.8 pF, corner near 260 kHz).
xrpf ibp vbp vss sky130_fd_pr__res_high_po w=0.35 l=60
xcpf vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* sink reference, one unit sink with an always-on copy of its enable switch
* gm/ID 8 -> 12.7 uA/um at L 0.5, V_DS 0.3, tt table, so 3.9 um for 50 uA
xnref ibn ibn nref vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.5 ad=1.13 as=1.13 pd=8.38 ps=8.38
* 4.0 kOhm, 0.2 V at 50 uA
xrnref nref nsw vss sky130_fd_pr__res_high_po w=1.41 l=16.2
* 2 um per 50 uA, as in the cell switch
xnsw nsw vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same filter as the tail line
xrnf ibn vbn vss sky130_fd_pr__res_high_po w=0.35 l=60
xcnf vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* pair gate bias
* The gates sit one pair V_SG below a fixed 0.7 V drop from VDD, which holds the pair sources
* near 0.67 V under VDD while the pair threshold moves by 0.45 V between ss and ff. At ss,
* -40 C the gate bias bottoms out near 50 mV and the sources rise to 0.52 V under VDD, which
* leaves the tails less than 20 mV of margin at the signal peak.
* 10 uA from a fifth of a unit tail (2.86 um, 15 kOhm)
xgtail gdiode vbp gtop vdd sky130_fd_pr__pfet_01v8 w=2.86 l=0.5 ad=0.83 as=0.83 pd=6.3 ps=6.3
xrgtail vdd gtop vss sky130_fd_pr__res_high_po w=1.41 l=64
* weak inversion so that the sink below the replica still works with 50 mV across it
* gm/ID 18 -> 0.80 uA/um at L 1, V_DS 0.3, tt table, so 12.5 um for 10 uA
xgdiode gdiode gdiode vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.63 as=3.63 pd=25.6 ps=25.6
xgsink grep gdiode vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.63 as=3.63 pd=25.6 ps=25.6
* pair replica at the pair's current density: 10 uA in a fifth of the 10 um device
xgrep gsrc grep grep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 67 kOhm, 0.72 V at tt (sets the 0.15 V of tail margin at tt)
xrgh vdd gsrc vss sky130_fd_pr__res_high_po w=0.35 l=66
xrgf grep vgd vss sky130_fd_pr__res_high_po w=0.35 l=60
* AC ground for the unselected gate bus, 20 pF (8 ohm at 600 MHz)
xcgd vgd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* replica coupling, 10.8 pF per axis against about 1 pF of gate bus, DC through 56 kOhm
xcci replica xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xccq replica xq sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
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
* axis, so it is kept near 10 ohm (1.07 kOhm um at V_GS 1.4 V, tt) against the 50 ohm source.
* The shunt switches match it so that both buses load the replica alike.
xsn x signp near vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=204 ps=204
xsf x signb far vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=204 ps=204
xgn vgd signb near vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=204 ps=204
xgf vgd signp far vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=204 ps=204
.ends canceller_sign

.subckt canceller_inv out in vdd vss
* minimum static gate, P twice N
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends canceller_inv

* I-axis unit: 50 uA near, 150 uA far, R_d with a DC block between the sources
.subckt canceller_icell out near far code cen vbp vbn vdd vss params: units=1
xstack out near far s1 s2 code cen vbp vbn vdd vss canceller_stack k={units} f=3
* 350 ohm sets 48 uA of fundamental at 0.2 V with the pair's own 2.7 kOhm of 1/gm
xrd s1 sd vss sky130_fd_pr__res_high_po w=1.41 l=0.3 m={units}
* 0.51 pF, 0.5 kOhm at 600 MHz
xcb sd s2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m={units}
.ends canceller_icell

* Q-axis unit: 100 uA near, 300 uA far, a capacitor between the sources
* twice the I-axis current, because the lead needs 1/gm well below the capacitor's reactance
.subckt canceller_qcell out near far code cen vbp vbn vdd vss params: units=1
xstack out near far s1 s2 code cen vbp vbn vdd vss canceller_stack k={2*units} f=3
* 107 fF, 2.5 kOhm at 600 MHz against 1.3 kOhm of 1/gm
xcq s1 s2 sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3 m={units}
.ends canceller_qcell

* tails, pair and balancing sink of one unit
* both tails come through one enable switch; the sources couple only through the degeneration,
* which carries no DC, so the near drain delivers exactly the near tail current at any code
.subckt canceller_stack out near far s1 s2 code cen vbp vbn vdd vss params: k=1 f=3
* enable: minimum NAND of bit and CEN, scaled with the cell by m
xnand1 enb code vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand2 enb cen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand3 enb code nmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand4 nmid cen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv en enb vdd vss canceller_inv
* 6 um per 50 uA of tail, 27 mV at tt
xtsw top enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={k*(1+f)}

* near tail 50 uA, gm/ID 8 -> 3.49 uA/um at L 0.5, V_DS 0.3, tt table, so 14.3 um; 3.0 kOhm, 0.15 V
xrt1 top t1 vss sky130_fd_pr__res_high_po w=1.41 l=11.8 m={k}
xmt1 s1 vbp t1 vdd sky130_fd_pr__pfet_01v8 w=14.3 l=0.5 ad=4.15 as=4.15 pd=29.2 ps=29.2 m={k}
* far tail, f near tails
xrt2 top t2 vss sky130_fd_pr__res_high_po w=1.41 l=11.8 m={f*k}
xmt2 s2 vbp t2 vdd sky130_fd_pr__pfet_01v8 w=14.3 l=0.5 ad=4.15 as=4.15 pd=29.2 ps=29.2 m={f*k}

* near device into the output, gm/ID 10 -> 5.17 uA/um at L 0.15, V_DS 0.6, tt table, so 10 um
xmn out near s1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={k}
* far device into VSS at f times the current, which lowers its 1/gm in the degeneration loop
xmf vss far s2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={f*k}

* balancing sink, the unit sink reference
xms out vbn ns vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.5 ad=1.13 as=1.13 pd=8.38 ps=8.38 m={k}
xrs ns nsw vss sky130_fd_pr__res_high_po w=1.41 l=16.2 m={k}
* 2 um per 50 uA, 20 mV
xssw nsw en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={k}
* A disabled sink has its source pulled to VDD, which turns its channel off. A floating source
* would leave the channel on and its gate capacitance on RFIN (0.27 pF more at code 0).
xspu nsw en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends canceller_stack

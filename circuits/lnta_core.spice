* Peplex LNTA core: CG device, cascoded CS device and their poly loads
.subckt lnta_core rfin cgg csg casg csrep csrepd dcg dcs vdd vss
* CG: gm 20 mS at 2 mA for the 50 ohm match, gm/ID 10 -> 23.6 uA/um at L 0.15, V_DS 0.6 (tt table), so 85 um
* body on its own source in an isolated p-well, which removes about 0.1 V of body effect from the CG gate
* ten fingers of 8.5 um, written as the extraction gives them, one instance a finger, because
* the kit's narrow-width term follows an instance's own width
xcg dcg cgg rfin rfin sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 m=10 ad=1.8275 as=3.162 pd=8.93 ps=10.94

* CS: gm 106 mS (n = 5.3) at 8 mA, gm/ID 13.3 -> 10.0 uA/um, fT 29 GHz (tt table), so 800 um and
* Cgg 0.59 pF. Its channel noise, a quarter of it flicker noise even at 525 MHz in the kit's
* model, was the largest single share of the noise figure at 6 mA.
* 160 fingers of 5 um in eight rows hold its gate to 0.83 ohm in the fingers and 0.39 ohm
* in the 380 licons of the gate bars
xcs ncas csg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=160 ad=1.075 as=1.705 pd=5.43 ps=6.182
* cascode at gm/ID 10 -> 23.6 uA/um, 339 um; 320 um keeps its source pole near 20 GHz;
* 64 fingers of 5 um share the CS device's rows
xcas dcs casg ncas vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=64 ad=1.075 as=1.9375 pd=5.43 ps=7.025

* CS bias replica, two of the CS device's fingers fed 100 uA by the bias in lnta; drawn in the
* core so that its source sees the CS device's diffusion and licon resistance per finger,
* one source strip shared by both fingers and the drains outside
xcsr csrepd csrep vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 ad=2.15 as=1.55 pd=10.86 ps=5.62

* R_CG 300 ohm: four 1.2 kOhm units (w 5.73: R = 72.8 + 56.6 l) share the 2 mA
xrcg1 vdd dcg vss sky130_fd_pr__res_high_po w=5.73 l=19.9
xrcg2 vdd dcg vss sky130_fd_pr__res_high_po w=5.73 l=19.9
xrcg3 vdd dcg vss sky130_fd_pr__res_high_po w=5.73 l=19.9
xrcg4 vdd dcg vss sky130_fd_pr__res_high_po w=5.73 l=19.9

* R_CS 75 ohm: eight 600 ohm units for 8 mA; 0.6 V drop at tt leaves the cascode in saturation at ff
xrcs1 vdd dcs vss sky130_fd_pr__res_high_po w=5.73 l=9.31
xrcs2 vdd dcs vss sky130_fd_pr__res_high_po w=5.73 l=9.31
xrcs3 vdd dcs vss sky130_fd_pr__res_high_po w=5.73 l=9.31
xrcs4 vdd dcs vss sky130_fd_pr__res_high_po w=5.73 l=9.31
xrcs5 vdd dcs vss sky130_fd_pr__res_high_po w=5.73 l=9.31
xrcs6 vdd dcs vss sky130_fd_pr__res_high_po w=5.73 l=9.31
xrcs7 vdd dcs vss sky130_fd_pr__res_high_po w=5.73 l=9.31
xrcs8 vdd dcs vss sky130_fd_pr__res_high_po w=5.73 l=9.31
.ends lnta_core

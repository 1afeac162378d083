* Peplex baseband TIAs: two-stage Miller OTA with resistive-sense CMFB, CS and CG feedback networks

* OTA and CMFB error amplifier; the sense network hangs on cms
.subckt tia_core inp inn outp outn cms vcm ibp vdd vss

* bias mirror
* gm/ID 11 -> 1.77 uA/um at L 0.5, V_DS 0.9, tt table: unit W 7 for 12.5 uA
xmpd ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* unit as xmpd, 24 units for the 300 uA tail
xmpt common ibp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=24 ad=2.03 as=2.03 pd=14.58 ps=14.58

* input pair
* The bodies sit on the common source, so the body effect takes nothing from the tail's
* headroom at ss, -40 C.
* gm/ID 13 -> 2.05 uA/um at L 0.15, V_DS 0.6, tt table: 75 um for 150 uA
xmp1 d1 inp common common sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 m=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
* as xmp1
xmp2 d2 inn common common sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 m=10 ad=2.175 as=2.175 pd=15.58 ps=15.58

* first-stage loads
* Seven units follow the CMFB diode xmnda and five the reference diode xmndb, so only
* the difference of two units carries the CMFB correction.
* gm/ID 8 -> 14.0 uA/um at L 0.5, V_DS 0.6, tt table: unit W 0.9 for 12.5 uA
xmna1 d1 cma vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 m=7 ad=0.261 as=0.261 pd=2.38 ps=2.38
* unit as xmna1
xmnb1 d1 cmb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 m=5 ad=0.261 as=0.261 pd=2.38 ps=2.38
* unit as xmna1
xmna2 d2 cma vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 m=7 ad=0.261 as=0.261 pd=2.38 ps=2.38
* unit as xmna1
xmnb2 d2 cmb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 m=5 ad=0.261 as=0.261 pd=2.38 ps=2.38

* second stage
* gm/ID 10 -> 16.0 uA/um at L 0.25, V_DS 0.3, tt table: 31 um for 500 uA
xmno1 outp d1 vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.25 m=4 ad=2.262 as=2.262 pd=16.18 ps=16.18
* as xmno1
xmno2 outn d2 vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.25 m=4 ad=2.262 as=2.262 pd=16.18 ps=16.18
* unit as xmpd, 40 units for 500 uA
xmpo1 outp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=40 ad=2.03 as=2.03 pd=14.58 ps=14.58
* unit as xmpd, 40 units for 500 uA
xmpo2 outn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=40 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Miller compensation
* R_z 400 ohm, twice 1/gm of xmno1, keeps the zero in the left half plane. C_c is only
* 76 fF: the loop crosses above the 60 MHz feedback zero, where the input capacitance no
* longer adds phase lag, and a larger C_c lowers the differential margin.
xrz1 d1 z1 vss sky130_fd_pr__res_high_po w=1.41 l=0.53
xcc1 z1 outp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrz2 d2 z2 vss sky130_fd_pr__res_high_po w=1.41 l=0.53
xcc2 z2 outn sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* CMFB error amplifier
* unit as xmpd, 8 units for 100 uA
xmpct cmtail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
* gm/ID 12 -> 2.86 uA/um at L 0.15, V_DS 0.6, tt table: 17.5 um for 50 uA
xmpca cma cms cmtail cmtail sky130_fd_pr__pfet_01v8 w=8.75 l=0.15 m=2 ad=2.54 as=2.54 pd=18.08 ps=18.08
* as xmpca
xmpcb cmb vcm cmtail cmtail sky130_fd_pr__pfet_01v8 w=8.75 l=0.15 m=2 ad=2.54 as=2.54 pd=18.08 ps=18.08
* unit as xmna1, 4 units for 50 uA
xmnda cma cma vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 m=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
* unit as xmna1, 4 units for 50 uA
xmndb cmb cmb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 m=4 ad=0.261 as=0.261 pd=2.38 ps=2.38

* start-up release
* With both outputs at VDD the inputs follow through R_F and the pair is off, and the
* first-stage loads hold d1 and d2 low, which is a stable state. The inverter trips once
* cms rises past 0.8 to 1.0 V, and the pull-ups then turn the second stage on. At the
* 0.4 V common mode both are off.
* weak NMOS (L 0.5) against a short PMOS for a high trip point
xmnsi release cms vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsi release cms vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* well above the 125 uA that xmnb1 sinks while cms is high
xmpsu1 d1 release vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpsu2 d2 release vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tia_core

* output common-mode sense
.subckt tia_sense outp outn cms vss
* 20 kOhm: R = 525 + 471 l at w 0.69
xrs1 outp cms vss sky130_fd_pr__res_high_po w=0.69 l=41.3
xrs2 outn cms vss sky130_fd_pr__res_high_po w=0.69 l=41.3
* 100 fF across each arm cancel the pole of the 10 kOhm source with the gates on cms
xcs1 outp cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs2 outn cms sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends tia_sense

.subckt tia inp inn outp outn vcm ibp vdd vss
xcore inp inn outp outn cms vcm ibp vdd vss tia_core
xsense outp outn cms vss tia_sense
.ends tia

* CS side: R_F 0.8 kOhm, C_F 3.32 pF
.subckt tia_cs_feedback inp inn outp outn vss
* R = 278 + 230.5 l at w 1.41
xrfp outn inp vss sky130_fd_pr__res_high_po w=1.41 l=2.264
xrfn outp inn vss sky130_fd_pr__res_high_po w=1.41 l=2.264
* C = 2 fF/um2 (w + 0.15)(l + 0.15), two 1.66 pF plates
xcfp outn inp sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64 m=2
xcfn outp inn sky130_fd_pr__cap_mim_m3_1 w=28.64 l=28.64 m=2
* input shunt, 10.9 pF
xcin inp inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
.ends tia_cs_feedback

.subckt tia_cs inp inn outp outn vcm ibp vdd vss
xota inp inn outp outn vcm ibp vdd vss tia
xfeedback inp inn outp outn vss tia_cs_feedback
.ends tia_cs

* bank switch gate driver
.subckt tia_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tia_inverter

* one side of the CG banks, R_F from out to in with C_F across it
* Every switch sits at the input end, where the node stays near the 0.4 V common mode,
* so its gate at VDD gives about 1.4 V of drive.
.subckt tia_cg_half in out nt3 nt2 nt1 nt0 vss

* R_F = 3.2 kOhm x (0.75 + k/30); a segment is shorted while its bit is low
xrbase out r3 vss sky130_fd_pr__res_high_po w=1.41 l=8.78
* R = 72.8 + 56.7 l at w 5.73; each segment exceeds its step by what its closed switch leaves
xr3 r3 r2 vss sky130_fd_pr__res_high_po w=5.73 l=14.22
xr2 r2 r1 vss sky130_fd_pr__res_high_po w=5.73 l=6.689
xr1 r1 r0 vss sky130_fd_pr__res_high_po w=5.73 l=2.905
xr0 r0 in vss sky130_fd_pr__res_high_po w=5.73 l=0.976
* 1.07 kOhm um at V_GS 1.4 V: 27 ohm for 40 um
xs3 r3 nt3 r2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2 r2 nt2 r1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1 r1 nt1 r0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs0 r0 nt0 in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* C_F follows the minimax line 1071 fF - 28.6 fF x k through 1/(0.75 + k/30). A bank
* capacitor is in while its bit is low. The drawn values (675 fF base, 22, 51, 111 and
* 239 fF) absorb the parasitics of the resistors and switches, fitted at tt.
xcbase out in sky130_fd_pr__cap_mim_m3_1 w=18.23 l=18.23
xc3 out c3 sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xc2 out c2 sky130_fd_pr__cap_mim_m3_1 w=7.31 l=7.31
xc1 out c1 sky130_fd_pr__cap_mim_m3_1 w=4.87 l=4.87
xc0 out c0 sky130_fd_pr__cap_mim_m3_1 w=3.19 l=3.19
* R_on C about 60 ps for every bit
xsc3 c3 nt3 in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsc2 c2 nt2 in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc1 c1 nt1 in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc0 c0 nt0 in vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends tia_cg_half

* CG side: 4-bit R_F and C_F banks with a constant 60 MHz pole
.subckt tia_cg_feedback inp inn outp outn trim3 trim2 trim1 trim0 vdd vss
xi3 trim3 nt3 vdd vss tia_inverter
xi2 trim2 nt2 vdd vss tia_inverter
xi1 trim1 nt1 vdd vss tia_inverter
xi0 trim0 nt0 vdd vss tia_inverter
xhalfp inp outn nt3 nt2 nt1 nt0 vss tia_cg_half
xhalfn inn outp nt3 nt2 nt1 nt0 vss tia_cg_half
* input shunt, 5.5 pF
xcin inp inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
.ends tia_cg_feedback

.subckt tia_cg inp inn outp outn trim3 trim2 trim1 trim0 vcm ibp vdd vss
xota inp inn outp outn vcm ibp vdd vss tia
xfeedback inp inn outp outn trim3 trim2 trim1 trim0 vdd vss tia_cg_feedback
.ends tia_cg

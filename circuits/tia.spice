* Peplex baseband TIAs: two-stage Miller OTA with resistive-sense CMFB, CS and CG feedback networks

* OTA and CMFB error amplifier; the sense network hangs on cms
.subckt tia_core inp inn outp outn cms vcm ibp vdd vss

* bias mirror
* gm/ID 11 -> 1.77 uA/um at L 0.5, V_DS 0.9, tt table: unit W 7 for 12.5 uA
xmpd ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* unit as xmpd, 160 units for the 2 mA tail; the input pair's noise sets a third of the
* receiver's baseband share, so the first stage runs at twice the current it needs for speed
xmpt common ibp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=160 ad=2.03 as=2.03 pd=14.58 ps=14.58

* input pair
* The bodies sit on the common source, so the body effect takes nothing from the tail's
* headroom at ss, -40 C.
* gm/ID 13.5 -> 1.83 uA/um at L 0.18, V_DS 0.6, tt table: 560 um for 1 mA
xmp1 d1 inp common common sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=56 ad=2.9 as=2.9 pd=20.58 ps=20.58
* as xmp1
xmp2 d2 inn common common sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=56 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first-stage loads
* The differential load is a pair of resistors, whose noise current 4kT/R is a fraction
* of a current source's at the same drop and has no flicker part. The CMFB drives the
* shared sink at cmn, and its noise there is common mode.
* 0.5 kOhm for 0.5 V at 1 mA: R = 72.8 + 56.7 l at w 5.73
xrl1 d1 cmn vss sky130_fd_pr__res_high_po w=5.73 l=7.53
xrl2 d2 cmn vss sky130_fd_pr__res_high_po w=5.73 l=7.53
* Every sink finger follows the CMFB diode xmnda, so the sink can fall to zero. A sink with
* a floor above the tail current that is left when a high input common mode starves the
* tail holds the outputs near 0.8 V, a second operating point.
* gm/ID 8 -> 23.7 uA/um at L 0.25, V_DS 0.3, tt table: finger W 0.55 for 12.5 uA; 120
* fingers take about 60% of the tail at a balanced CMFB, and xmnx takes the rest
xmna cmn cma vss vss sky130_fd_pr__nfet_01v8 w=66 l=0.25 nf=120 ad=9.74 as=9.74 pd=102.5 ps=102.5

* second stage
* gm/ID 10 -> 16.0 uA/um at L 0.25, V_DS 0.3, tt table: 31 um for 500 uA
xmno1 outp d1 vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.25 m=4 ad=2.262 as=2.262 pd=16.18 ps=16.18
* as xmno1
xmno2 outn d2 vss vss sky130_fd_pr__nfet_01v8 w=7.8 l=0.25 m=4 ad=2.262 as=2.262 pd=16.18 ps=16.18
* unit as xmpd, 40 units for 500 uA
xmpo1 outp pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=40 ad=2.03 as=2.03 pd=14.58 ps=14.58
* as xmpo1
xmpo2 outn pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=40 ad=2.03 as=2.03 pd=14.58 ps=14.58

* output PMOS gate drive
* The first-stage outputs also drive the output PMOS gates through xcp, which doubles the
* second-stage transconductance above 0.5 MHz. The gates take their DC from ibp through
* xrp, so the mirror still sets the output-stage current.
* 1.8 pF against the 0.7 pF gate
xcp1 d1 pg1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp2 d2 pg2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 137 kOhm for a 0.5 MHz corner
xrp1 pg1 ibp vss sky130_fd_pr__res_high_po w=0.35 l=137
xrp2 pg2 ibp vss sky130_fd_pr__res_high_po w=0.35 l=137

* Miller compensation
* R_z 390 ohm and C_c 1.32 pF, twice the capacitance for twice the input pair's gm, which
* keeps the crossing where it was. The loop is hardest with a Q mixer's switches open,
* where the input sees little but C_F and the feedback factor is near one.
xrz1 d1 z1 vss sky130_fd_pr__res_high_po w=1.41 l=0.5
xcc1 z1 outp sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
xrz2 d2 z2 vss sky130_fd_pr__res_high_po w=1.41 l=0.5
xcc2 z2 outn sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5

* CMFB error amplifier
* unit as xmpd, 8 units for 100 uA
xmpct cmtail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 m=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
* gm/ID 12 -> 2.86 uA/um at L 0.15, V_DS 0.6, tt table: 17.5 um for 50 uA
xmpca cma cms sa sa sky130_fd_pr__pfet_01v8 w=8.75 l=0.15 m=2 ad=2.54 as=2.54 pd=18.08 ps=18.08
* as xmpca
xmpcb cmb vcm sb sb sky130_fd_pr__pfet_01v8 w=8.75 l=0.15 m=2 ad=2.54 as=2.54 pd=18.08 ps=18.08
* 3.35 kOhm (R = 525 + 471 l at w 0.69) cuts the pair's gm threefold for the 15:1 sink
* mirror, which keeps the common-mode crossing at or below 100 MHz
xrca cmtail sa vss sky130_fd_pr__res_high_po w=0.69 l=6
xrcb cmtail sb vss sky130_fd_pr__res_high_po w=0.69 l=6
* Drawn as one device of four fingers rather than copies, as is xmna, because the sink
* ratio must hold in every mismatch sample.
* four fingers as xmna for 50 uA
xmnda cma cma vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.25 nf=4 ad=0.4 as=0.4 pd=4.2 ps=4.2
* as xmnda, a matching load for xmpcb
xmndb cmb cmb vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.25 nf=4 ad=0.4 as=0.4 pd=4.2 ps=4.2

* CMFB integrator
* The error amplifier above has little gain at DC, and the sink current that it must match
* to the tail moves by several percent with mirror mismatch and with cmn. On its own it
* left the output common mode up to 40 mV from vcm at the corners and far more in mismatch
* samples. With both outputs near VSS it also ran out of headroom below the tail current,
* which made that a second operating point. The integrator supplies the rest of the sink
* through xmnx and holds the output common mode on vcm to within its own offset. Its zero
* sits at 4 to 7 MHz, far below the crossing.
* quarter unit of xmpd, 3.1 uA
xmpit itail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08
* about 200 kOhm, as xrp per um, keeps the pair's gates off the sense node
xrit cms cmf vss sky130_fd_pr__res_high_po w=0.35 l=200
* gm/ID 16 -> 0.34 uA/um at L 0.5, V_DS 0.6, tt table: 4.7 um for 1.6 uA, drawn at W 8
* for matching
xmpia cmi cmf itail itail sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* as xmpia
xmpib cmd vcm itail itail sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 16 -> 0.73 uA/um at L 2, V_DS 0.6, tt table: W 2 for 1.6 uA; the long L keeps the
* mirror's share of the offset small
xmnib cmd cmd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as xmnib
xmnia cmi cmd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3.6 pF
xcint cmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* gm/ID 8 -> 23.7 uA/um at L 0.25, V_DS 0.3, tt table: 80 um for 1.9 mA at full drive,
* against the 0.2 to 1.1 mA that it carries
xmnx cmn cmi vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=16 ad=13.06 as=13.06 pd=95.2 ps=95.2

* start-up release
* With both outputs at VDD the inputs follow through R_F and the pair is off. The CMFB
* turns the sink off and nothing holds cmn, d1 and d2. The inverter trips once cms rises
* past 0.8 to 1.0 V, and the pull-up then lifts cmn and turns the second stage on. At the
* 0.4 V common mode both are off.
* weak NMOS (L 0.5) against a short PMOS for a high trip point
xmnsi release cms vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsi release cms vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* strong enough to lift cmn against a sink still partly on
xmpsu cmn release vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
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

* CS side: R_F 0.66 kOhm, C_F 4.03 pF. The production trim then lands near code 6 at tt
* (cgnr), and the AC trim of the nf bench stays inside the bank from ff, -40 C to ss, 85 C.
.subckt tia_cs_feedback inp inn outp outn vss
* R = 278 + 230.5 l at w 1.41
xrfp outn inp vss sky130_fd_pr__res_high_po w=1.41 l=1.657
xrfn outp inn vss sky130_fd_pr__res_high_po w=1.41 l=1.657
* C = 2 fF/um2 (w + 0.15)(l + 0.15), two 2.02 pF plates
xcfp outn inp sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 m=2
xcfn outp inn sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 m=2
* 19.8 pF from each input to VSS: the mixer's RF current at the sum and harmonic frequencies
* needs a low impedance at baseband, in common mode too, or it is lost in the RF node
xcinp inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xcinn inn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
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
* 5.4 pF from each input to VSS, as on the CS side and scaled to the current
xcinp inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
xcinn inn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
.ends tia_cg_feedback

.subckt tia_cg inp inn outp outn trim3 trim2 trim1 trim0 vcm ibp vdd vss
xota inp inn outp outn vcm ibp vdd vss tia
xfeedback inp inn outp outn trim3 trim2 trim1 trim0 vdd vss tia_cg_feedback
.ends tia_cg

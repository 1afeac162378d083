* Peplex bias: constant-gm beta multiplier, start-up, output mirrors, baseband common mode
.subckt bias vdd vss ibn_lnta ibn_canc ibp_canc ibp_tia0 ibp_tia1 ibp_tia2 ibp_tia3 vcm

* beta multiplier, K = 4, 25 uA a branch
* gm/ID 16.5 -> 2.2 uA/um at L 0.5, V_DS 0.6, tt table: W 11.2 for 25 uA
* The pair runs near weak inversion on purpose. There the gm of the LNTA's L 0.15 CG device,
* mirrored from ibn_lnta, follows 1/R over temperature more closely than with a stronger
* inversion, which leaves it further below 1/R at ss, -40 C.
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.5 nf=4 ad=3.25 as=3.25 pd=24.72 ps=24.72
* K = 4 copies of xmn1
xmn2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=44.8 l=0.5 nf=16 ad=12.99 as=12.99 pd=98.88 ps=98.88
* 2.4 kOhm, tuned for 25 uA at tt
xrdegen degen vss vss sky130_fd_pr__res_high_po w=1.41 l=9.15
* gm/ID 8 -> 1.95 uA/um at L 1, V_DS 0.6, tt table: unit W 6.4 for 12.5 uA
xmp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=1 m=2 ad=1.856 as=1.856 pd=13.38 ps=13.38
* unit as xmp1
xmp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=1 m=2 ad=1.856 as=1.856 pd=13.38 ps=13.38

* start-up
* The pull-up holds kick high while nbias is low, so xmsi pulls pbias down and the PMOS
* mirror feeds xmn1. Once the core runs, xmsd holds kick near VSS and only the pull-up's
* 1 uA or so is left.
* long and narrow for about 1 uA with its gate at VSS
xmsu kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* strong against the pull-up at the running nbias
xmsd kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sinks tens of uA from pbias while kick is high
xmsi pbias kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS outputs: 50 uA into the receiving NMOS diode
* unit as xmp1, 4 units for 50 uA
xmplnta ibn_lnta pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=1 m=4 ad=1.856 as=1.856 pd=13.38 ps=13.38
* unit as xmp1, 4 units for 50 uA
xmpcanc ibn_canc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=1 m=4 ad=1.856 as=1.856 pd=13.38 ps=13.38

* sink mirror reference, long L for output resistance
* unit as xmp1, 2 units for 25 uA
xmpsink nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=1 m=2 ad=1.856 as=1.856 pd=13.38 ps=13.38
* gm/ID 10 -> 4.71 uA/um at L 1, V_DS 0.6, tt table: unit W 2.65 for 12.5 uA
xmnsink nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 m=2 ad=0.769 as=0.769 pd=5.88 ps=5.88

* PMOS outputs: sinks for the receiving PMOS diodes
* unit as xmnsink, 4 units for 50 uA
xmncanc ibp_canc nsink vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 m=4 ad=0.769 as=0.769 pd=5.88 ps=5.88
* unit as xmnsink, 2 units for 25 uA
xmntia0 ibp_tia0 nsink vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 m=2 ad=0.769 as=0.769 pd=5.88 ps=5.88
* unit as xmnsink, 2 units for 25 uA
xmntia1 ibp_tia1 nsink vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 m=2 ad=0.769 as=0.769 pd=5.88 ps=5.88
* unit as xmnsink, 2 units for 25 uA
xmntia2 ibp_tia2 nsink vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 m=2 ad=0.769 as=0.769 pd=5.88 ps=5.88
* unit as xmnsink, 2 units for 25 uA
xmntia3 ibp_tia3 nsink vss vss sky130_fd_pr__nfet_01v8 w=2.65 l=1 m=2 ad=0.769 as=0.769 pd=5.88 ps=5.88

* baseband common mode
* vcm is a core current times res_high_po, so the poly spread cancels and vcm follows
* 1/(gm/ID) of the core. It is lowest at -40 C, where the TIA input pair has least headroom.
* unit as xmp1, 12.5 uA
xmpvcm vcm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=1 m=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
* 32 kOhm for 0.4 V at 12.5 uA, tt
xrvcm vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=68
* 5 pF decoupling, MIM at 2 fF/um2
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4
.ends bias

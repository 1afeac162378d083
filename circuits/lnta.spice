* Peplex LNTA: core, bias, RFIN DC return, CS input coupling and output DC blocks
.subckt lnta rfin outcg outcs ibn vdd vss
xcore rfin cg_gate cs_gate cascode_gate csrep csrepd dcg dcs vdd vss lnta_core

* gate resistance of the drawn fingers, which neither the kit's models nor the extraction hold:
* R_sh W / (12 L n) for fingers contacted at both ends (R_sh 48 ohm/sq, L 0.15) and 150 ohm a
* licon on the gate bars, all in parallel
* CG, 10 x 8.5 um: 22.7 ohm and 36 licons, 4.2 ohm
xrgcg cgg cg_gate gate_resistance r=26.8
* CS, 160 x 5 um: 0.83 ohm and 380 licons, 0.39 ohm
xrgcs csg cs_gate gate_resistance r=1.23
* cascode, 64 x 5 um: 2.08 ohm and 140 licons, 1.07 ohm
xrgcas casg cascode_gate gate_resistance r=3.15

* CG p-well to deep n-well junction
* The drawn well (121 um2, 44.5 um of edge) gives 44 fF by the kit's pw2dn at 1.18 V of
* reverse bias, tt, and the extraction holds about 14.5 fF of it as overlap capacitance, so
* 30 fF is added here. It is a linear capacitor because the diode's model puts rs/area,
* about 4 pOhm, in series at RFIN, which ruins the matrix: Newton took six iterations a
* time point, and the RF at RFIN moved by up to 13% with the time step.
cdpw rfin vdd 30f

* reference: ibn (50 uA) through a 1/40 copy of the return sink
* gm/ID 10 -> 8.3 uA/um at L 0.5, V_DS 0.3 (tt table), 6 um for 50 uA
xnref ibn ibn nrefs vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
* 7.2 kOhm: 40 times the sink's 180 ohm, from the same 720 ohm unit
xrref nrefs vss vss lnta_deg

* RFIN DC return sink, 2 mA
* gate filtered so that the reference's noise, multiplied by 40, never reaches RFIN
xrsf ibn nsg vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xcsf nsg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
* gm/ID 10 -> 8.3 uA/um at L 0.5, V_DS 0.3 (tt table), 240 um for 2 mA; L 0.5 keeps the output
* resistance above 5 kOhm with the 180 ohm degeneration
xsink rfin nsg nsinks vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=16 ad=69.6 as=69.6 pd=481 ps=481
* 180 ohm: noise share about 0.22 of the source's, 0.36 V drop at tt
xrsk1 nsinks vss vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xrsk2 nsinks vss vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xrsk3 nsinks vss vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xrsk4 nsinks vss vss sky130_fd_pr__res_high_po w=5.73 l=11.43

* PMOS mirror for the two replicas, fed by a copy of xnref
xnm2 pref ibn nm2s vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
xrm2 nm2s vss vss lnta_deg
* gm/ID 11.2 -> 1.62 uA/um at L 0.5, V_DS 0.6 (tt table), 31 um for 50 uA
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=0.5 ad=9 as=9 pd=62.6 ps=62.6
xpcg cgrep pref vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=0.5 ad=9 as=9 pd=62.6 ps=62.6
xpcs csrep pref vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=0.5 ad=18 as=18 pd=124.6 ps=124.6

* CG gate replica: 1/40 of the CG device at the same current density, its source held by 16 sink units
* so that RFIN tracks the sink's own drop over corners (19 units, 0.62 V at tt)
xcgr cgrep cgrep nx nx sky130_fd_pr__nfet_01v8 w=2.125 l=0.15 ad=0.62 as=0.62 pd=4.83 ps=4.83
xrx nx nx10 vss lnta_deg
xrx11 nx10 nx11 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xrx12 nx11 nx12 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xrx13 nx12 nx13 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xrx14 nx13 nx14 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xrx15 nx14 nx15 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xrx16 nx15 nx16 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xrx17 nx16 nx17 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xrx18 nx17 nx18 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xrx19 nx18 vss vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xrcgf cgrep cgg vss sky130_fd_pr__res_high_po w=1.41 l=85.6
* CG gate decoupling, 10 pF
xcgd cgg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* CS gate replica: 1/80 of the CS device and its cascode at 100 uA; the replica's own cascode
* holds its drain where the CS drain sits, because L 0.15 makes the current follow V_DS
* the replica device itself, xcsr in the core, is two fingers of 5 um like the CS device's,
* whose narrow-width term it must follow (one 10 um finger left the CS device at 6.5 mA)
xcasr csrep casg csrepd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb csrep csg vss sky130_fd_pr__res_high_po w=1.41 l=85.6
* 10.8 pF against the CS device's 0.59 pF passes 0.94 of RFIN to its gate; bottom plate on
* the gate side
xcc rfin csg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* cascode gate at 0.72 VDD, 20 uA
xrc1 vdd casg vss sky130_fd_pr__res_high_po w=1.41 l=107.4
xrc2 casg vss vss sky130_fd_pr__res_high_po w=1.41 l=281
xccas casg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CG phase equaliser: (R_CG || mixer) C_eq matches Rs C_RFIN. 2.0 pF gives up some CG-noise
* rejection for noise figure: with the canceller's second cut, 2.3 and 2.55 pF gave 24.6 and
* 27.9 dB in cgnr at tt but 7.04 and 7.10 dB in nf at ss, 85 C, where 2.0 pF gives 6.92 dB
* (and 21.4 dB of rejection at ff, trimmed to code 0)
xceq dcg vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 m=2

* output DC blocks, bottom plates on the mixer side: 27 pF CG, 79 pF CS
xdbg dcg outcg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
xdbs dcs outcs sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=44
* bottom plates to substrate, 12.4 aF/um2 of metal3; the kit's MIM model leaves them out
cbpg outcg vss 0.17p
cbps outcs vss 0.49p
cbpc csg vss 67f
.ends lnta

* ten 720 ohm units in series
.subckt lnta_deg top bottom vss
xr1 top n1 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xr4 n3 n4 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xr5 n4 n5 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xr6 n5 n6 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xr7 n6 n7 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xr8 n7 n8 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xr9 n8 n9 vss sky130_fd_pr__res_high_po w=5.73 l=11.43
xr10 n9 bottom vss sky130_fd_pr__res_high_po w=5.73 l=11.43
.ends lnta_deg

* a device's own gate resistance, kept in a subcircuit so that its noise is named by instance
.subckt gate_resistance a b params: r=1
rgate a b {r}
.ends gate_resistance

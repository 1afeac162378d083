* Peplex 4-phase passive current-mode mixer with its LO drivers
.subckt mixer rf lo0 lo1 lo2 lo3 bip bin bqp bqn vdd vss params: wsw=21 wdrv=3
* wsw: switch width; V_GS 1.4, V_DS 0.05 -> 48.6 uA/um (tt table), 1.03 kOhm um, so 42 um for 25 ohm
* and 71 um for 15 ohm
* wdrv: last driver NMOS width, about 1 um per 10 fF of switch gate (Cgg 1.0 fF/um in the same table row)
xd0 lo0 d0 vdd vss mixer_driver wdrv={wdrv}
xd1 lo1 d1 vdd vss mixer_driver wdrv={wdrv}
xd2 lo2 d2 vdd vss mixer_driver wdrv={wdrv}
xd3 lo3 d3 vdd vss mixer_driver wdrv={wdrv}

* gate resistance of the switches as they are to be drawn, wsw/3 fingers of 3 um contacted at
* both ends: 48 x 3 / (12 x 0.15 x wsw/3) = 240/wsw ohm (5.7 ohm CG side, 3.4 ohm CS side)
rg0 d0 g0 {240/wsw}
rg1 d1 g1 {240/wsw}
rg2 d2 g2 {240/wsw}
rg3 d3 g3 {240/wsw}

* switches, L 0.15 for the least on-resistance per gate capacitance
xs0 rf g0 bip vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xs1 rf g1 bqp vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xs2 rf g2 bin vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xs3 rf g3 bqn vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
.ends mixer

* Two inverters keep the phase; fan-out of 3 from the LO pin's small load to the switch gate
.subckt mixer_driver in out vdd vss params: wdrv=3
* P/N width ratio 2.5 for equal rise and fall delay, which keeps the 25% duty cycle: at V_GS 1.8,
* V_DS 0.9 the tt tables give 452 uA/um (nfet) and 151 uA/um (pfet)
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w={0.83*wdrv} l=0.15 ad={0.24*wdrv} as={0.24*wdrv} pd={1.66*wdrv+0.58} ps={1.66*wdrv+0.58}
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w={0.33*wdrv} l=0.15 ad={0.096*wdrv} as={0.096*wdrv} pd={0.66*wdrv+0.58} ps={0.66*wdrv+0.58}
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w={2.5*wdrv} l=0.15 ad={0.725*wdrv} as={0.725*wdrv} pd={5*wdrv+0.58} ps={5*wdrv+0.58}
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w={wdrv} l=0.15 ad={0.29*wdrv} as={0.29*wdrv} pd={2*wdrv+0.58} ps={2*wdrv+0.58}
.ends mixer_driver

* CG side: 25 ohm switches. The switch's noise share goes as R_switch over |Z_LNTA|^2 at the
* fundamental, and at the odd harmonics, where C_eq leaves the CG drain a low impedance, the
* wider switch also passes more of the signal.
.subckt mixer_cg rf lo0 lo1 lo2 lo3 bip bin bqp bqn vdd vss
xmix rf lo0 lo1 lo2 lo3 bip bin bqp bqn vdd vss mixer wsw=42 wdrv=6
.ends mixer_cg

* CS side: 15 ohm switches
.subckt mixer_cs rf lo0 lo1 lo2 lo3 bip bin bqp bqn vdd vss
xmix rf lo0 lo1 lo2 lo3 bip bin bqp bqn vdd vss mixer wsw=71 wdrv=8
.ends mixer_cs

Design notes
============

Each entry is a failure met while building the design: what failed, why, and the fix.
Figures are from the schematic, at tt and 27 C unless a corner is named.

LNTA
----

CS current 25% low
   The CS device ran at 4.5 mA instead of 6 mA. Its diode replica sat at V_DS 0.74 V
   while the CS device sits at 0.45 V under the cascode, and at L 0.15 the current
   follows V_DS. The replica now has its own cascode on the same gate line.

DC return sink at the edge of saturation
   RFIN settled at 0.535 V, leaving the sink 27 mV above V_DSsat. The RFIN replica
   resistor was raised from 16 to 19 sink units, which puts RFIN at 0.61 V and the margin
   at 0.10 V.

Sink output resistance 4.0 kOhm
   At L 0.35 the degenerated sink fell short of the 5 kOhm that keeps RFIN loaded by the
   source alone. L 0.5 at the same gm/ID gives 5.1 kOhm.

RFIN capacitance above its budget
   The LNTA alone puts 1.25 pF on RFIN against 0.95 pF, because the CS gate node sees a
   Miller gain of -1.17 into the cascode and the coupling capacitor passes 89% of it.
   Accepted: S11 keeps its margin and C_eq absorbs the phase.

CG-noise rejection 20.9 dB
   C_eq was sized for 1.2 pF at RFIN, while RFIN carries about 2 pF with the pad and the
   canceller. A sweep of the cgnr bench put C_eq at 1.9 pF, which gives 38 to 39 dB.

Drawn core
----------

The figures in this section come from the core extracted with resistance (``rcheck`` in
``signoff/lnta_core_rc.toml``) against the same deck on the schematic core, with
``signoff sim`` at the corner named, unless a line says otherwise.

CS source return through metal1 tap walls
   The first drawn core ran the CS source strips up on metal1 into a 0.41 um metal1 tap
   wall, with one vss pin on the bottom wall. Extracted with resistance it gave 5.71 mA in
   the CS device against 7.96 mA on the schematic and 4.56 dB less CS-path signal at
   525 MHz (tt, core of commit 00809cc), about 3.9 ohm in the source return. The
   capacitance-only extraction that every signed-off bench uses hides all of it. The core
   was redrawn (attempt 1). Each row of fingers now has a metal2 source rail with a via on
   every strip, a metal3 plate over each CS half with via2 and via3 over the rails, and a
   metal4 vss plane over the devices, brought out at three points. The CG source, the
   cascode drains and the load heads moved to metal2 to metal4 buses in the same way. The
   drops at 8 mA and 2 mA fell from 31 to 1.4 mV on vss, 4.5 to 2.7 mV on rfin and 14 to
   4.9 mV on ncas. The rc check on that core (commit a1a1d31) gives 2.41% less current
   and 0.45 dB less CS-path signal at tt, 2.13% and 0.42 dB at ss and 2.79% and 0.50 dB at ff, which is still above
   the project's 2% and 0.2 dB.

Device form in the schematic
   With the CS device written as one instance of w=800 nf=160, the core extracted with
   resistance differed from the schematic by -4.4% at ss and +2.4% at ff before any
   wiring was counted. The kit's narrow-width threshold term follows an instance's own
   width, and the extraction gives one instance for each 5 um finger. The schematic now
   writes each core device as one instance a finger with m, as drawn, which LVS accepts.
   The CS bias replica was still one 10 um finger, which left the CS device at 6.5 mA, so
   it is now two 5 um fingers, and the CS device is back at 7.86 mA on the schematic at tt.

Attempt 2: three licon columns on the source strips
   Widening the source strips from 0.62 to 0.96 um put three columns of licons on each,
   and the rc check at tt moved only from 2.41% to 2.39% while the CS path lost 0.49 dB,
   because the wider strips add capacitance. The cell grew to 78.5 um and failed DRC, so
   the change was taken back. Scratch runs on the rc netlist with the vss wiring shorted
   recover 1.73% and 0.26 dB at tt, and about three quarters of that is the diffusion and
   licon resistance of the strips themselves (7.4 ohm of diffusion a finger and 6.6 ohm
   of licons a strip in Magic's extraction), which belongs to an 800 um device at this
   contact density and no routing removes. With every wire shorted, 0.19 dB of the CS
   path is still lost to the drawn capacitance (csg to vss 111 fF, against 36 fF in the
   first core). A CS bias replica drawn beside the CS fingers, with the same fingers and
   strips, would carry the same source resistance and pull the CS current back, which
   attempt 3 does. The project's row ``rc_cs_finger_spread`` (0.67% at tt against 2%) holds the wiring itself,
   and the planted fault that leaves one half's source vias out takes it to 19.7%.

Attempt 3: the CS bias replica drawn in the core
   The replica's two 5 um fingers moved from the LNTA netlist into the core, drawn under
   the CG column with the CS device's fingers and strips. Their one source strip is shared
   by both fingers, as on all but the end strips of the CS rows, and reaches the metal4 vss
   plane through its own metal2 rail and metal3 plate. Its gate and drain are new ports of
   the core, csrep and csrepd, on metal2 at the bottom edge; the cell stays 65.6 x 53.2 um.
   The rc check gives 0.65%, 0.50% and 1.05% less CS current at tt, ss and ff (CI
   44b252e), so
   ``rc_cs_current`` is met, and 0.35, 0.32 and 0.42 dB less CS-path signal, so
   ``rc_cs_path`` stays pending. The finger spread is 0.68, 0.61 and 0.77%, and the
   planted fault still takes it to 19.9% at tt. The current still lost is the drop in the
   metal of the CS source return, which the replica, beside the vss pin, does not share.
   The CS path keeps the drawn capacitance (0.19 dB) and the source resistance's
   degeneration of the signal, which the replica does not undo, so ``rc_cs_path`` stays
   unmet after these three attempts, at 0.32 to 0.42 dB.

CS gate resistance
   The 50 fingers of 16 um had about 9.5 ohm of gate resistance, which no simulation
   held. The redrawn CS device has 160 fingers of 5 um in eight rows, 0.83 ohm in the
   fingers and 0.39 ohm in the 380 licons of the gate bars, so 1.23 ohm. The cascode
   (64 fingers of 5 um) has 3.15 ohm and the CG device (10 fingers of 8.5 um) 26.8 ohm,
   which the CG gate's 10 pF decoupling makes harmless. These three, and 240/wsw ohm for
   each mixer switch, are now resistors in the netlists above the drawn blocks. With
   them and the redrawn core, nf at tt gave 5.38, 6.22 and 6.96 dB at -40, 27 and 85 C,
   against 5.29, 6.19 and 6.93 dB for the first core without them (the first core run
   again here on commit 00809cc).

AC trim outside the bank at ss, 85 C
   After the redraw the nf bench's AC search ran from code 2 (ff, -40 C) to beyond 15 at
   ss, 85 C, where the CG path was still 0.25 dB too weak at code 15, and nf failed. The
   redrawn core moved the balance by up to two codes (8, 10 and 11 at tt against 8, 8
   and 9). The CS TIA's R_F went from 0.69 to 0.66 kOhm with C_F from 3.86 to 4.03 pF,
   which keeps its pole, and the search now runs from code 1 (ff, -40 C) to 14 (ss,
   85 C). The production trim in cgnr lands at 1 at ff, and at 0 and 1 in five mismatch
   samples there (``signoff sim`` of cgnr at ff with its samples).

Mixer and TIA
-------------

Conversion gain 20.2 dB against 26 dB
   Fed from an ideal current source, the mixer and TIA delivered 36 to 41% of the ideal
   0.45 R_F. With the input shunt capacitors removed for noise, the mixer's current at
   the sum frequency and the LO harmonics met no low impedance at baseband, so it was lost
   in the RF node. Capacitors from each TIA input to VSS (19.8 pF CS side, 5.4 pF CG
   side) raised the gain to 25.1 dB; a differential capacitor of the same size gave only
   23.5 dB, because common-mode current needs the path too. The TIA noise rose by 14 to
   28% in amplitude, which the larger signal current more than repays.

Trim out of range
   Before that change the CG path was 2.8 dB stronger than the CS path and the trim
   stopped at code 0. With the shunts the search lands on code 5 or 6.

TIA noise ten times R_F
   The first TIA had 18 pA/rtHz (CG) and 44 pA/rtHz (CS) at the input. NMOS current-source
   loads (two thirds of the noise, half of it flicker) and large differential input
   shunts were the cause. The first stage now has 1 kOhm poly loads into a CMFB-driven
   shared sink, the pair carries 2 x 500 uA, and the noise is 5.1 and 14.9 pA/rtHz with
   the present shunts.

TIA operating point at the rail
   The first TIA's operating point converged with the outputs at VDD and the pair off. An
   NMOS follower from the sensed common mode was too weak at ss. A release inverter on the
   sensed common mode now drives pull-ups on the first stage.

TIA margins
   Cutting C_c to move the crossing above the feedback zero dropped the common-mode margin
   to 36 degrees; the loads were split 7:5 between the CMFB diodes and 100 fF put across
   the sense resistors. In the second TIA the common-mode margin fell to 22 to 36 degrees
   from the sink's gate capacitance, fixed with L 0.25 sink units and a degenerated CMFB
   pair, and the differential margin fell to 13 degrees on the CS Q loop with its
   switches open, fixed with a new C_c and R_z.

TIA second operating point
   The second TIA had an operating point with the outputs near 0.73 V, because the sink
   had a floor above the tail current left when a high input common mode starved the
   tail. Every sink unit now follows the CMFB diode. A further state with the outputs
   near VSS showed up in one fixed-seed mismatch sample of the cgnr bench.

Output common mode 84 mV off
   The CMFB sink works at about 0.4 V while its diode sits at 0.86 V. The unit count was
   refitted from 80 to 100. At ff, 85 C the first-stage drop put the sink in triode and
   R_L went from 1.1 to 1.0 kOhm.

Noise figure
------------

The nf figures below are from the schematic unless the extracted core is named, and come
from ``signoff sim signoff/peplex.toml nf`` at the corner given. The nf row (7 dB at -40,
27 and 85 C at each corner) is still missed after the three attempts recorded here.

nf bench stand-ins
   The first nf bench put receiving diodes on the CS TIAs' bias lines (halving every
   current in them), took the TIA noise at code 8, held the mixers' baseband at 0.4 V and
   left out the pad and the wire loads, and fed each TIA input through 4 (R_switch +
   R_load) with R_CG taken as 300 ohm. We first drove the TIAs through the real LNTA-side
   network with LO0 held on, as the stab deck does. That gave a TIA share of 57 at tt,
   27 C, most of it from the CMFB diode and the bias mirrors: with one input on the
   network and the other floating, common-mode noise turns differential, which the
   switching mixer averages out at baseband because it alternates the two sides at f_LO.
   The bench now measures, at each corner, the switch resistance and the LNTA-side
   impedance at f_RF with AC currents into the mixers' RF nodes (51 and 125 ohm on the CG
   side at tt, so 702 ohm a side instead of 1400), and feeds each TIA input through
   4 (R_switch + |Z_LNTA|). The TIA deck has no diode on a TIA bias line, the trim code
   is searched on the LNTA's own signal currents, the LNTA deck carries the pad and the
   wire loads, and its baseband sits on the corner's common mode. With these changes and
   the first cut's circuit, tt gave 6.92 dB at 27 C and 7.64 dB at 85 C, and ss gave
   7.86 dB at 85 C with the CG switch (0.64 of the antenna's noise over the harmonics),
   the CS device (0.74) and the CG TIA's input pair (0.46) on top.

Attempt 1: TIA first stage at 2 mA
   The input pair's channel noise dominated the TIA share, so the tail went from 1 to
   2 mA with twice the pair width, half the load resistance and twice the Miller
   capacitance, which keeps the crossing. The combiner arms went from 1 kOhm to 500 ohm.
   At ss, 85 C the TIA share fell from 1.20 to 0.74 and NF from 7.86 to 7.43 dB. The
   differential margin at ss rose to 75 degrees. Cost 7.2 mW.

Attempt 2: CS device at 8 mA
   The CS device was the largest single share (0.74), a quarter of it flicker noise at
   525 MHz in the kit's model. It went from 600 um at 6 mA to 800 um at 8 mA, R_CS from
   100 to 75 ohm, the gate coupling capacitor from 7.2 to 10.8 pF, and the CS TIA's R_F
   from 0.8 to 0.64 kOhm so that the trim stays centred. At ss, 85 C the CS share fell to
   0.55 and NF to 7.20 dB. Cost 3.6 mW.

Attempt 3: CG switch at 25 ohm
   The switch's share goes as R_switch over |Z_LNTA|^2 at the fundamental, and at the
   odd harmonics the wider switch also passes more of the signal into the TIA, so the
   CG switches went from 21 to 42 um. At ss, 85 C NF fell to 7.06 dB, the trim code from
   14 to 9. C_eq was then refitted with cgnr at tt (1.9 pF gave 25.6 dB, 2.3 pF 29.5 dB,
   2.7 pF 28.5 dB) and set to 2.3 pF. The best figures are 7.09 dB (tt), 7.17 dB (ss) and
   7.29 dB (ff) at 85 C, and 7.28 dB at ff, 85 C with the core extracted. Every point at
   -40 and 27 C meets 7 dB. At ff, 85 C the shares are: canceller 0.94, CS device 0.57,
   CG switch 0.32, R_CG 0.22 and the DC return sink 0.21 at RF, and 0.68 in the TIAs.
   The canceller's class-A current at the test code is the largest lever left. With the
   canceller's enable repair, the drawn core and the trim centred (below), the figures at
   85 C are 7.04 dB (tt), 7.14 dB (ss) and 7.23 dB (ff), with the core extracted.

Trim codes over the corners
   C_eq moves the codes (5, 6 and 7 for 1.9, 2.3 and 2.7 pF in cgnr at tt), and the nf
   bench's AC search lands about two codes above the production trim in transient (6
   against 4 at tt). With the CS R_F at 0.64 kOhm cgnr trimmed to codes 2 (ff), 4 (tt)
   and 5 (ss), and to 1 to 5 in the tt mismatch samples, so R_F went to 0.69 kOhm, which
   gives 4 (ff) and 6 (tt) in cgnr. The nf bench's search then runs from 5 (ff) to 14
   (ss, 85 C).

Test code without refinement
   The nf bench took the canceller's code from one AC solve on the whole receiver, which
   left only 16.7 dB of the leakage at RFIN at tt (code -17, -9), so the class-A current
   and the canceller's noise were those of a code off the null by a few units on the Q
   axis. The bench now solves in its own LNTA deck and refines once with the same axis
   responses, as the leak bench does at baseband, which gives 25.5 dB at tt (code -18,
   -4). Nothing in the circuit changed. At 85 C NF is then 6.93 dB (tt), 7.07 dB (ss) and
   7.01 dB (ff), with canceller shares of 0.74, 0.72 and 0.77 (``signoff sim`` of nf at
   each corner, on the code of commit 01d577d). The nf row stays unmet at ss and ff.

The nine points with the redrawn core
   With the core redrawn, the gate resistances in the netlists, the CS TIA's R_F at
   0.66 kOhm and the canceller at its refined test code, CI 44b252e gives the figures
   below (dB). The canceller holds 0.69 to 0.77 of the antenna's noise at every point and
   the TIAs and combiner 0.52 to 0.70. The largest RF contributors over the harmonics
   (shares of the antenna's noise, from the nf bench's listing) are the CS device (0.52 to
   0.67), the CG mixer switches (0.23 to 0.61, most at ss and 85 C, where the trim code
   is highest), R_CG (0.18 to 0.23), the DC return sink (0.16 to 0.24) and the canceller's
   16-unit I cell (0.14 to 0.20). Against the first drawn core at 85 C the figures moved by
   +0.05 dB (tt), +0.08 dB (ss) and +0.19 dB (ff). The nf row stays unmet at ss and ff,
   85 C, and the canceller's second cut is the next lever.

   .. list-table::
      :header-rows: 1

      * - Corner
        - -40 C
        - 27 C
        - 85 C
      * - tt
        - 5.40
        - 6.25
        - 6.98
      * - ss
        - 5.48
        - 6.40
        - 7.15
      * - ff
        - 5.59
        - 6.33
        - 7.20

The nine points with the canceller's second cut
   With the second cut (design notes, Canceller second cut) and C_eq at 2.0 pF, CI 900a02a
   gives the figures below (dB), and the nf row is met at every point. The canceller holds
   0.57 to 0.62 of the antenna's noise and the TIAs and combiner 0.49 to 0.68.

   .. list-table::
      :header-rows: 1

      * - Corner
        - -40 C
        - 27 C
        - 85 C
      * - tt
        - 5.27
        - 6.08
        - 6.73
      * - ss
        - 5.35
        - 6.22
        - 6.92
      * - ff
        - 5.39
        - 6.11
        - 6.91

Canceller
---------

Cascoded PMOS stack
   See item S2 of the design review. The cascode and the sign switches were removed.

Single-tail pair at L 0.15
   The DC split between the two drains followed their voltages (30 against 70 uA). Two
   tails with degeneration that carries no DC fixed it.

Code-dependent phase
   An RC lag at the I output, and a lag capacitor on the near source, made phase and
   gain move with code or with the sign. Both were dropped; the solve uses measured
   responses instead.

DC residual at RFIN
   Sinks scaled by width gave -83 uA at full scale through narrow-width effects; unit
   copies gave -14 uA. Tail and sink references then drifted apart over corners, so the
   sink reference now copies a near tail, with drain-lead resistors setting the
   reference V_DS. Raising the sink degeneration to 0.4 V pushed the copied tail into
   triode (370 uA residual), so it stays at 0.3 V.

Disabled sinks on RFIN
   A floating sink source left its channel on (0.27 pF at code 0), and once its gate
   rose a threshold above RFIN the sink fed current backwards (0.9 mS). The first fix
   pulled the gate of a disabled sink to VSS, which the next entry undid.

Canceller enable starved the CG device
   With the LO static at the test code, CEN rising took the CG current from 1.94 to
   1.12 mA, and it needed 3.2 us to come within 1% of its final value while the I output
   moved by 0.71 V (enable bench, tt; 4.1 us at ss and 2.4 us at ff, and 1.9 to 4.3 us for
   a toggle of the 16-unit bit). Each disabled sink held its gate and a 50 fF capacitor at
   VSS. Enabling it took their charge from the 10.8 pF on vbn, which fell from 1.27 to
   1.12 V and recovered through 61 kOhm, while the surplus tail current went into the CG
   source. The tails' turn-on also lifted vbp by 31 mV. We now switch each sink at its
   source, as the tails are switched at their top, and keep its gate on vbn; a
   high-threshold inverter turns the sinks on with the tails. Both bias filters are
   6.9 kOhm, so the sinks, which copy a near tail, follow the tails' line within about
   0.1 us. The CG current now settles in 0.13 to 0.19 us after CEN and 0.18 to 0.23 us
   after a bit toggle, with baseband steps of 0.07 to 0.10 V (enable bench, tt, ss, ff).
   A disabled sink keeps its channel on to its floating source, which adds 38 to 85 fF to
   RFIN at the test code, but its source has no DC path, so it feeds no current
   backwards. A switch copy and 5.2 kOhm in the sink reference keep the DC left at RFIN
   within 20 uA at full scale at every corner.

One-cell deck on guessed RFIN
   ``cell1.sp`` held RFIN at 0.5, 0.6 or 0.75 V through 25 ohm and 1 pF, chosen by the
   supply. It now contains the LNTA with its bias, the antenna through the board DC block
   and the pad, so RFIN sits where the DC return sink and the CG device put it: 0.614,
   0.493 and 0.727 V at its lowest over the replica cycle at tt, ss and ff. The tail
   margin does not depend on RFIN (0.080, 0.047 and 0.107 V). The pair margin is 0.297,
   0.493 and 0.100 V, against 0.313, 0.489 and 0.080 V on the old levels (leak bench).

Tail current low at ss
   The cell switch ran at a higher current density than the reference switch (13% low).
   Both are now 5 um per 50 uA. Full scale at ss still falls short of 1.5 mA on some
   signs because the constant-gm bias drops to 0.72 times at ss, -40 C.

RFIN capacitance 1.2 pF
   The first canceller put 1.2 pF on RFIN (3.06 pF with the pad and the LNTA, S11
   -8.8 dB). Bits drawn as multi-finger devices with shared drains, L 0.18 near devices
   and narrower sinks brought it to 0.45 to 0.5 pF (S11 -10.9 dB).

Canceller second cut
--------------------

The first cut met its leakage row at the one phase that the row names. Its Q cells took
their lead from a capacitor against the pair's 1/gm, so its axes were 31 to 48 degrees apart
(design review, R24), and it held 0.69 to 0.77 of the antenna's noise at its test code.
The figures below come from ``signoff sim`` of the project's benches on the extracted core,
at the commit named, unless a CI run is named.

Four banks on four drive phases
   Every bank is the same five bits of complementary cells. The replica drives the I+ bank,
   and three integrators in a chain, each an NMOS into its load capacitance, give 90, 180
   and 270 degrees for the Q+, I- and Q- banks. A cell's sign is then its bank, not a pair's
   other gate, and no cell carries a tail. The phase bench gives 97.5 degrees between the
   I+ and Q+ axes at 0.5 GHz and 81.9 at 1.1 GHz at tt (d65f339). A bank's full scale at
   600 MHz with 0.2 V of replica is 1.70 to 2.03 mA at ss, 2.19 to 2.79 mA at tt and 2.39
   to 4.64 mA at ff, the I- bank lowest at ss (AC of the canceller alone on the LNTA's
   RFIN on f021a34, a design deck that the project does not keep, so no bench prints it).

Quadrature stages walked off at start
   A stage self-biased through 300 kOhm set its gate's DC with a time constant of 0.3 us.
   The first stage's rectified drive moved its output's DC by 0.3 V in the first 5 ns of a
   transient, which the next stage's gate took through its input capacitor, and the second
   and third stages sat at 1.6 V and 0.08 V for the whole 20 ns of the one-cell deck (stage
   margin -0.31 V at tt). Each stage now has 7.2 kOhm per 0.43 mA to 0.75 V on its output,
   which bounds the DC, and 10 kOhm of self-bias, which settles the gate in about 10 ns. The
   margin is 0.18 V at tt and 0.04 V at ff.

Quadrature gain too high down the chain
   The three stages first had the same load capacitor, but the second drives the I- bank
   and the third stage, and the third drives the Q- bank alone, so their gains at 600 MHz
   came out above one and multiplied: full scale reached 5.3 mA on the I- bank and 11.1 mA
   on the Q- bank at tt against 1.8 mA on the I+ bank. Each stage now has its own load
   capacitor (1.85, 0.27 and 0.18 pF) for a gain near one, which gives 1.70 to 2.03 mA of
   full scale over the four banks at ss. Both sets of figures come from AC of the canceller
   alone on the LNTA's RFIN, a design deck that the project does not keep.

Axis angle 108 degrees at ff
   The load resistors make a stage lead by up to 8 degrees more than 90 at 500 MHz, so the
   angle between the I+ and Q+ axes reached 108.5 degrees at ff, 500 MHz. 150 ohm of poly in
   front of the Q+ bank lags by about as much at 500 MHz and twice as much at 1.1 GHz, which
   keeps the angle within 79 to 103 degrees at the three corners (canceller alone on the
   LNTA's RFIN, AC at 0.5, 0.6 and 1.1 GHz).

Code solve across a sign
   Each sign of an axis has its own drive, so the responses of the two banks of an axis
   differ by 20 to 37 degrees. The first phase sweep solved on the positive banks, then on
   the banks of the solution's signs, and at ff it left 3.9 and 9.0 dB at 285 and 300
   degrees, where the second solve crossed back over a sign. The solve now reads the zero
   and the known-code response of every bank, and takes the pair of banks whose solution
   keeps their signs (``peplex/solve.py``, ``quadrant``). The worst phase is then 25.4 dB at
   tt, 29.9 dB at ss and 22.5 dB at ff (e15b199).

Noise share
   Attempt 1, the complementary cell: a PMOS and an NMOS in series at RFIN, each degenerated
   by 0.22 to 0.25 V of res_high_po and both driven, so that the N half carries the P half's
   current and every DC source at RFIN transconducts. The nf bench gives a canceller share
   of 0.59 to 0.62 at tt, 0.61 to 0.62 at ss and 0.57 to 0.59 at ff (e15b199), against 0.69
   to 0.77 for the first cut. The cells' own noise is 1.3 times 4kT G, because the N half's
   channel noise at L 0.18 is 1.7 times 4kT g_m and its body effect takes a sixth of its
   transconductance, and the replica's 50 ohm adds 0.09 at the test code. N halves at L 0.3
   and 0.5 were worse, as their gate capacitance took more of the drive.
   Attempt 2, the gate coupling capacitors doubled to 3.6 pF: the gates saw 0.93 of the
   replica instead of 0.91, which took 2% off the share per unit of transconductance. Not
   kept, for 14 pF of area.
   Attempt 3, C_eq, which sets the CG path's phase against RFIN and with it the CG mixer
   switch's share at the harmonics. With the second cut, cgnr at tt gave 24.6 dB of
   CG-noise rejection at 2.3 pF and 27.9 dB at 2.55 pF, but nf at ss, 85 C gave 7.04 and
   7.10 dB. At 2.0 pF nf gives 6.92 dB at ss, 85 C and 6.91 dB at ff, 85 C, and cgnr 21.4 dB
   at ff, where the trim lands at code 0 with 0.23 dB left (``signoff sim`` on d65f339 with
   that C_eq). C_eq is now 2.0 pF. The canceller's share stays near 0.6, against the 0.5
   asked.

Q correction at the test code
   The I+ bank lags by 6 to 7 degrees at 600 MHz, so the test code takes 1 to 3 units of the
   Q+ bank. With the first stage at the others' current its input-referred noise was about
   1.5 kOhm, and two Q+ units added 0.05 to the share. The first stage now runs at four
   times the current, which brings that to 0.01. The other two stages run only while a
   sign pin calls for them, so at the test code their noise is off RFIN.

DC left at RFIN
   The N halves take their bias from a copy of a P half that feeds an N diode, and the
   cells' currents follow RFIN through their output resistance. RFIN sits 0.22 V higher at ff
   than at ss, so with the P halves at L 0.18 the DC left at RFIN at full scale on one axis
   was +195 uA at ss and -143 uA at ff. P halves at L 0.25 and the copy at 1.13 times a P half
   centre it at +136 uA (ss), -18 uA (tt) and -183 uA (ff). A level shift that put the N
   diode's drain one V_GS below its gate met +61 and -49 uA, but only because the diode sat
   in triode at ff, and a wider shift gave back +144 and -161 uA, so it was dropped. At full
   scale this is 7 to 9% of the CG current, against the plan's 5%. At the test code it is
   about half of that.

Disabled cells
   A disabled cell's floating sources keep its channels on to RFIN, whose thermal noise
   reaches RFIN through the floating nodes' capacitance (0.03 of the share from the other
   three banks). Pulling the sources to the far rails turned the devices on backwards at ff,
   with 481 uA out of RFIN at code 0, and was dropped.

Logic in every cell
   A NAND of bit, CEN and sign and an inverter in each of the 20 bank bits made 160 of the
   canceller's 266 transistors, and the whole-receiver transients took a fifth more CPU
   time than with the first cut. A bit now enables its cells on both banks of its axis, and
   the sign switches the other bank's gate bias resistors to the rails, which holds its
   cells off. That leaves 60 gates' worth of transistors.

RFIN capacitance
   With four banks of 31 units, the canceller puts about 0.7 pF on RFIN, and the macro alone
   has 2.75 pF at 525 MHz (s11 at tt, e15b199) against the 1.8 pF asked. S11 keeps 1.4 dB
   of margin. The LNTA alone has about 2 pF, so the canceller cannot reach 1.8 pF by itself.

Canceller drives
----------------

The figures below come from ``signoff sim`` of the nf, phase and leak benches on the
extracted core at the commit named, or, where a design deck is named, from a deck that
solves the code as the nf bench does at 45 degree steps and that the project does not keep.
The nf bench solves the code for the leakage at 90,
180 and 270 degrees to the replica as well as in phase, and takes the noise figure at each
code with the test code's trim (row nf_leakage_phase, 7 dB at 27 and 85 C).

Noise figure away from the replica's phase
   The nf bench solved the code for the leakage in phase with the replica only, where the
   I+ bank carries it. With the leakage turned, the second cut gave 13.6 dB at tt, 16.2 dB
   at ss and 11.7 dB at ff at 85 C, and the canceller held up to 30 times the antenna's
   noise, each time at 270 degrees (design deck on e437cca). Each quadrature stage was one
   NMOS into its load, and the kit's NMOS channel noise is about three times the PMOS's for
   the same g_m, so the first stage alone was about 290 ohm input-referred against the
   replica's 50 ohm, and the 150 ohm of poly in front of the Q+ bank added 86 ohm. The Q-
   bank's drive passed all three stages, and an integrator has more gain at 525 MHz, where
   the noise is taken, than at the 600 MHz the code is solved at.

Attempt 1: both halves driven, still a chain
   Each stage became an NMOS (L 0.15) and a PMOS (L 0.18) on one current, both driven, which
   gives twice the g_m for the current. A stage at 1.8 mA came to about 100 ohm. The worst
   phase was still 8.2 to 9.3 dB at 85 C (design deck), the chain's gain spread (0.76 to
   1.23 a stage from ss, 85 C to ff, 85 C) left the Q- bank short at ss (18.6 dB in the
   phase sweep at 270 degrees), the stages' output conductance took the axis angle at ff to
   14.5 degrees from quadrature, and three stages at 1.8 mA took the sweep's heaviest code
   to 59.9 mW at tt. Not kept.

Attempt 2: an inverter for the I- drive
   The I- drive is now the same transconductor into about 1/g_m of res_high_po, AC-coupled
   to VSS, so its gain is flat and holds over the corners, and the Q- drive an integrator on
   the inverter's output. Both halves are at L 0.25, whose lower output conductance keeps
   the integrators within 4 degrees of quadrature. No drive passes more than two stages, and
   since the Q+ integrator stops while CQS is set, no code runs more than two. The inverter
   lags by about 19 degrees against the 1.2 pF on its output, which the solve takes up. Two
   tries at that lag failed: a smaller AC-coupling capacitor under the load resistor (10 and
   6 pF for 20 pF) made the load more capacitive and the lag 28 and 38 degrees, and 450 ohm
   of gate bias on the I- bank's cells, for a lead from their coupling capacitors, gave
   2 degrees, because the bank's bias switch, 1 um wide, sits in series with it.
   Degenerating the N halves by 0.25 V was tried on this cut and raised a stage's noise from
   125 to 147 ohm, because the PMOS's share grew as the N half's g_m fell. At 1.28 mA (Q+)
   and 1.15 mA (inverter and Q-) the worst phase is 8.05 dB (tt), 8.29 dB (ss) and 8.25 dB
   (ff) at 85 C and 7.39 dB at tt, 27 C, always at 270 degrees, with the heaviest code of
   the sweep at 54.05 mW at tt (CI d3aae43). Kept: it is the best figure within the power
   row.

Attempt 3: drive gains of 1.25 to 1.3
   More drive on the three stage-driven banks needs fewer cells for a code, and the stage's
   current does not change with its gain. The worst phase fell by 0.10 dB (tt) and 0.15 dB
   (ss) at 85 C, but the banks compress at 0.25 V of drive: the transient at the sweep's
   worst phase rejected 17.0 dB at its AC code at tt, against 32.2 dB at unit gain, and the
   N halves' margin fell to 0.040 V at ff (on d3aae43 with those gains). Not kept.

The noise figure away from the replica's phase stays above 7 dB. What is left is about half
the stages' own noise (125 to 210 ohm each, input-referred at tt, against the replica's
50 ohm) and half the cells that such a code turns on beyond the test code's. More current
in the stages would lower the first, and the power row at the sweep's heaviest code leaves
about 1 mW for it.

Model
-----

Model gain 1.2 dB above the transistors
   The first model took each mixer's RF impedance as its switch alone, measured with the
   baseband held at an ideal common mode, and gave 25.78 dB at tt against 24.62 dB from
   the receiver transient at the same code. The TIA inputs are not a perfect virtual
   ground at 25 MHz (133 ohm differential on the CG side, 46 ohm on the CS side at tt),
   and a 4-phase mixer shows 2/pi^2 of each input's half at RF in series with its switch,
   which takes current from the switch into R_CG and C_eq. With that term the model
   is 0.50 dB (tt), 0.23 dB (ss) and 0.88 dB (ff) above the transistors.

AC trim out of range at LO 1 GHz
   The first band sweep of ``make plots`` let the nf bench's AC search find a code at each
   LO. At 1 GHz the CG path was too weak even at code 15, with 0.65 dB left, because the
   RFIN capacitance and C_eq take more of the CG current there. A part is trimmed once, at
   LO 500 MHz, so the sweep now passes the 500 MHz code to the model and nf benches at
   every LO.

Canceller range against the leakage's phase
   The leakage phase sweep of ``make plots`` (AC at RFIN, tt, -20 dBm, code solved and
   refined at each phase) gives 22 to 45 dB of rejection at most phases, but 13.4 to
   17.7 dB from 240 to 270 degrees, where the Q axis is at its full scale of 31 units. The
   axes are not orthogonal and their gains differ between the two signs, so -20 dBm needs
   more than full scale in that sector. The specification's leakage row is judged at
   phase 0 (35.6 dB in transient at tt), so nothing was changed. Covering every phase
   needs a wider Q axis or a sixth bit, which was not tried.

Model gain 1.0 dB above the transistors at ff
   After the redraw, the gate resistances and the CS TIA's new R_F, the model bench gave
   23.21 dB at ff against 22.20 dB from the receiver transient, 1.007 dB apart against the
   model_agreement row's 1 dB (CI of commit 61d5479). The error hardly moved with the
   trim code (0.98 dB at code 4 and 0.93 dB at code 8, model bench at ff with the code
   given). The model had left out a known loss of the 4-phase mixer: the switches send
   the signal's harmonics back into the drain load and the switch, where they are
   dissipated, which costs what a shunt R_sh = 4 g / (1 - 4 g) (|Z_load| + R_switch),
   g = 2/pi^2, beside the reflected baseband impedance would. With it the model reads
   23.08 dB at ff, and the error is 0.35 dB (tt), 0.03 dB (ss) and 0.87 dB (ff) in
   CI 44b252e. R_sh takes |Z_load| at the RF
   frequency, although the CG drain's load is lower at the odd harmonics, where C_eq
   shorts it.

Gate resistance counted as a shunt at RFIN
   The model bench puts every noise source at RFIN other than the antenna, the CG device
   and the canceller into one shunt current, which the model does not cancel. Once the
   CG gate resistance was in the netlist, its noise landed there, although it drives the
   CG device as the channel's own noise does and cancels with it, and the shunt share rose
   from 0.28 to 0.75 (model bench, tt). The gate resistances now sit in a subcircuit of
   their own so that their noise is named, and the bench counts the CG gate's with the CG
   device and the CS gate's with the CS device. The model's NF at tt, 27 C is then
   5.99 dB against 6.25 dB from the nf bench.

Negative load capacitance at ff
   The CS drain load fitted as R parallel C came out with -0.20 pF at ff, because the DC
   block and the cascode make that load slightly inductive at 525 MHz, and the model's
   parameter check refused it. A load's fitted capacitance may now be negative.

Bias
----

gm tracking
   With the beta multiplier at gm/ID 10, G Rs at ss, -40 C came out 0.85. A wider pair
   near weak inversion gives 0.90, and L 0.15 in the core was worse (0.78) because its
   two devices sit at very different V_DS.

Benches
-------

CG-noise rejection with the canceller off
   cgnr trimmed and measured the rejection with CEN low, while the specification's
   receive conditions have the canceller at its leakage-test code, whose output
   conductance and residual DC at RFIN move the CG device's match. cgnr now solves the
   code in the LNTA deck (AC at RFIN, one refinement), then trims and measures with CEN
   high at that code and the replica idle. At tt on the schematic core, before the CS
   TIA's R_F change, this gave code 6 and 33.5 dB, and 25.0 to 38.2 dB in the five
   mismatch samples.

Gain at TRIM 8
   rx and leak held TRIM at 8 while the trim moves the code with the corner, which
   overstated the gain where the part trims low. Both now run the production trim's
   search on AC readings of the LNTA's own currents, as nf does. At ff the code is 2 and
   the gain 22.2 dB, against 23.5 dB at code 8 (rx, ff, before the CS TIA's R_F change).

Shorter trim reads
   cgnr spent most of its time in the trim's reads, each a 60 ns transient of the whole
   receiver. Reads with a 40 or 80 ps largest step took the same 20 s as with 20 ps at
   tt, because the LO's 50 ps edges set the step, and gave mismatches within 0.001 dB.
   Reads that start 10 ns after the operating point instead of 20 ns moved the mismatch
   by 0.07 dB and turned the decision at code 7, so the reads kept their length. The
   saving came from the search instead: the final code is read again only at code 0,
   because every other final code was read during the search.

Leakage runs 20 ns after the operating point
   The leak bench's five transients started their 40 ns window 40 ns after the operating
   point. Read from the same waveforms at tt, windows that start at 20 and 30 ns give the
   same solved and refined codes and a first rejection of 30.51 and 30.54 dB against
   30.55 dB, so the runs now stop 20 ns earlier.

First phase fault too weak
   The first fault planted for the phase sweep drew the quadrature stages' input
   capacitors at a tenth of their area. It took the worst rejection to 18.1 dB at ss but
   left 20.8 dB at tt, a catch by less than 2 dB at one corner (``signoff sim`` of phase on a
   copy of e15b199 with the patch applied). The load resistors drawn a
   tenth as long turn each stage by well over 90 degrees and took the worst rejection to
   1.6 to 9.4 dB at every corner in CI 900a02a, so that is the planted fault.

CPU time of the second cut
   With a NAND, an inverter and two switches in each of its 20 bank bits, the canceller
   had 266 transistors, more than the extracted core, and cgnr took 6.6 CPU minutes a run
   at tt against 4.7, which with the phase sweep and its fault put the sign-off well over
   100 CPU minutes. The bit enables are now shared by the two banks of an axis (design
   notes, Canceller second cut). The leak bench reads the four runs without the 25 MHz
   tone over 20 ns, two periods of the 100 MHz leakage at baseband. The leak bench at tt
   gave 31.99 dB over 40 ns on e15b199 and 31.46 dB over 20 ns on d65f339, whose canceller
   differs only in its enable logic, with the same code (17, 2) in both. cgnr runs with 40 ps steps, which gave the same trim
   code and a rejection of 24.50 against 24.56 dB with 20 ps at tt. The nf bench's run
   at LO 1.0 GHz keeps the code solved at 500 MHz instead of solving it again, and the
   phase sweep reads the supply only for the codes with the most cells.

Netlists and simulator
----------------------

KLU in the receiver transients
   With ``.options klu`` the ff rx transient gave 18.6 dB of gain with the canceller at
   its test code and 23.8 dB with it off; the RF tone at RFIN was half its size although
   no canceller device carried that current. The same deck on the default solver gives
   23.7 dB with the canceller on. KLU is no longer used in any bench.

Trapezoidal ringing in one mismatch sample
   In mismatch sample 5 of the cgnr bench the CG-noise rejection came out at -11 dB. The
   same sample's rx transient gave 8.9 dB of gain with the RF tone at RFIN at a sixth of
   its size, while its operating point and AC input impedance were normal. With
   ``method=gear`` the transient gives 24.8 dB, as the nominal circuit does, and with a
   tighter reltol on the trapezoidal rule it still gave 18.8 dB. Every simulation now
   integrates with Gear (``[spice] options`` of the configuration).

Kit diode at RFIN
   The RF at RFIN depended on the time step. With the -40 dBm trim tone at tt it came
   out at 2.91 mV with Gear at 10 ps, 3.35 mV at 5 ps and 3.28 mV with the trapezoidal
   rule, with a second harmonic at -22 dBc and six Newton iterations a time point. A
   tighter reltol (1e-5) did not cure it. The cause was the kit's pw2dn diode that stood
   for the CG p-well junction. Its model divides a series resistance of 9e-10 ohm by the
   area, which leaves a few picoohms between RFIN and the diode and a matrix that cannot
   be solved to the precision of a millivolt signal. With the junction as a linear 81 fF
   (the diode's own capacitance at tt) the reading is 3.15 mV within 0.3% from 5 to 40 ps,
   on either rule, at 2.8 iterations a point. The two entries above show the same
   symptom, an RF tone at RFIN far below its size. With the capacitor, the ff rx
   transient on KLU gives 23.20 dB, as on the default solver. The trapezoidal case of
   sample 5 was not run again, and Gear stays. The capacitor was 81 fF for a
   240 um2 well; the drawn well is 121 um2, whose junction gives 44 fF, and the extraction
   already holds about 14.5 fF of it, so 30 fF are added.

Sign-off CPU time
   The review of the first cut counted 161 CPU minutes for the whole sign-off against
   100, and cgnr took 13.8 CPU minutes a run at tt here. With the kit diode above
   replaced, and nothing else changed, it took 8.5. The rest went to windows longer than
   the tones need. Every tone of the rx and leak runs is a multiple of 25 MHz, so one
   40 ns period serves (the gain at tt moved by 0.001 dB against 80 ns). The trim reads start 20 ns after the operating point, where
   the mismatch is within 0.005 dB of its later value, and the time step is 20 ps. The
   CG-noise run keeps its 40 ns of settling, because in one mismatch sample the rejection
   still moved by 2 dB between 30 and 40 ns. The sign-off run of commit 74b2c8d took 90.1
   CPU minutes, 53 of them in cgnr. A 40 ps limit on the trim reads' step saved nothing
   (54 s for a 60 ns read either way), because the LO edges set the step, so it was not
   kept. With four runs at a time instead of eight, the CI run of d22fa4f took 89.1 CPU
   minutes; rx at tt took 2.2 CPU minutes alone against 2.8 with six runs beside it.
   The model bench adds about 2.7 CPU minutes a corner, most of it one 60 ns receiver
   transient. To make room, rx now reads after 20 ns as the trim reads do (24.617 dB at
   tt against 24.62 dB after 40 ns), cgnr no longer repeats its rejection at TRIM 0 and
   15 at ss (4.5 CPU minutes in that run), and nf solves its code in its own LNTA deck
   instead of a whole-receiver session, 0.2 CPU minutes less a run. The CI run of d4a4420
   still took 134.4 CPU minutes for the receiver, because every bench ran slower on that
   day (cgnr 8.4 CPU minutes a run against 5.9 in the run of f740abc, the bench
   unchanged), so the budget is missed and stands in the pending list. Run alone on that
   machine after CI, rx at tt took 2.5 CPU minutes with its 60 ns transient, against
   2.2 minutes with 80 ns before. The CI run of 8967b65, on the same benches after the
   review's refactoring, took 101.3 CPU minutes for the receiver, with cgnr at 5.8 a run.

Benches on the extracted core
   Once the core ran as extracted, rx stopped with "no such device" on
   ``xlnta.xcore.xcg``, because the extraction numbers its devices, splits each into its
   fingers and sometimes swaps drain and source; the nf contributors lumped every finger
   together as ``x*``. The benches now find the core's devices by their nets, and nf names
   the extracted fingers and resistor units after their schematic devices.

C_eq from AC
   A sweep of C_eq in the nf bench's LNTA deck by AC (rejection of a current across the
   CG device against one into RFIN) gave 15.7 to 18.0 dB, rising with C_eq from 1.4 to
   2.6 pF without a peak, while cgnr in transient gives 25 to 30 dB with a peak near
   2.3 pF. The static deck leaves out the TIAs' phase and the mixer's switching, so C_eq
   is fitted with cgnr only.

Stab deck on a copy of the LNTA's loads
   The stab deck drew R_CG, C_eq, R_CS and the DC blocks as copies of the lnta values, and
   after the CS device went to 8 mA and C_eq to 2.3 pF its copies still held six R_CS
   units and 1.9 pF. It now instantiates the LNTA itself with the antenna and the pad, so
   the TIAs see the circuit as drawn (stab at tt: 75.2 and 75.0 degrees, as before).

Mixer RF nodes at the operating point
   With every LO phase low at t = 0 the mixers' RF nodes float at the operating point
   and settle from tens of millivolts once the LO starts. LO0 now starts high, so one
   switch of each mixer is on at the operating point.

``m=`` on parameterised subcircuit instances
   ``m=`` on an instance whose subcircuit contains another subcircuit with parameters
   broke the ngspice parse once the netlist had been rewritten without the ``params:``
   keyword (errors on an unrelated ``tia_cs_feedback`` instance). The canceller cells
   now take a ``units`` parameter.

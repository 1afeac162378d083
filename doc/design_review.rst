Design review
=============

The plan was reviewed before design by reading and hand calculation, and a second
reading of the plan added two cases (S1, S2). The first cut was reviewed once it had
landed (R14 to R21), and the blocks' shortest benches were then run at corners that
cross the locked ones (C1 to C3). The built design, with the core drawn and the model in
place, was reviewed once more (R22 to R27), and so was the canceller's second cut, by
reading and hand calculation only (R28 to R32), and its noise away from the replica's
phase by the nf bench (R33). Each finding below names the case that
fails, how serious it is, what was done, and the run that now shows it. Figures quoted
here come from the schematic unless the extracted core is named, and name the bench and
corner that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 30 26

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - NMOS canceller stack (tail, pair, cascode) under RFIN at 0.6 V with the replica
       swinging 0.2 V clips the tail at tt and ff.
     - serious
     - PMOS cells hung from VDD, sourcing into RFIN, with degenerated NMOS sinks that
       remove their DC. The PMOS stack with a shared cascode did not fit either (case S2).
     - ``cell1`` deck, run inside the ``leak`` bench at every corner: least
       V_DS - V_DSsat of tail, pair and sink over a replica cycle.
   * - R2
     - Canceller noise at RFIN near twice its 0.45 budget once tails and sinks are counted.
     - serious
     - Class-A current held near 1.5 times the null, every DC source degenerated, shares
       budgeted per item (0.85 in all).
     - ``nf`` prints ``canceller_share`` at every corner and temperature.
   * - R3
     - RFIN capacitance of 1.7 to 2.9 pF turns the CG/CS phase error into less than
       15 dB of CG-noise rejection at ss.
     - serious
     - Cascoded CS device, shared-drain canceller bits, and C_eq at the CG drain sized
       by a sweep of ``cgnr``.
     - ``s11`` prints ``rfin_cap_pf`` at 525 MHz; ``cgnr`` at every corner and in the
       mismatch samples.
   * - R4
     - With C_F fixed, the CG TIA pole moves with the trim code.
     - serious
     - C_F bank switched by the same TRIM bits, fitted so that R_F C_F stays within a few
       percent of the 60 MHz pole.
     - The ``cgnr`` run at ss of commit e85ce42 printed the rejection with TRIM forced
       to 0 and to 15 (17.4 and 19.3 dB) beside the searched result (36.2 dB). The
       sign-off no longer repeats those two transients, whose 3 to 4 CPU minutes went to
       the model bench.
   * - R5
     - A 0.6 V baseband common mode leaves the PMOS pair's tail without headroom at ss,
       -40 C.
     - serious
     - Common mode at about 0.4 V from the bias block (0.33 V at ss, -40 C).
     - ``stab`` prints ``tail_vsd_min_v`` and ``pair_current_ua`` at every corner and
       temperature.
   * - R6
     - Without DC blocks the CG drain is pulled to the TIA common mode and R_CG pushes
       1.7 mA into the TIA inputs.
     - serious
     - MIM DC blocks at both LNTA outputs.
     - ``rx`` prints the headroom of the CG and CS devices and ``tia_input_dc_ua``.
   * - R7
     - REPLICA with no DC bias holds every cell off.
     - minor
     - MIM coupling at REPLICA, gate bias through 20 kOhm.
     - ``leak`` prints ``canceller_current_ma``.
   * - R8
     - The leakage code solved from one large-signal run can leave exactly 20 dB at ss.
     - serious
     - One refinement with the same axis responses; the known codes take the signs that a
       small-signal solve predicts.
     - ``leak`` prints both codes and both rejections, and the CS-I TIA output stage's
       least and peak current over its bias in the canceller-off run.
   * - R9
     - CI on a 2-core machine runs out of its 120 minutes.
     - serious
     - Searches and solves in one ngspice session, 40 ns windows (80 ns for the two IFs
       of the CG-noise run), trim reads 20 ns after their start, steps of at most 20 ps,
       and the RFIN junction as a linear capacitor, whose kit diode had doubled the
       Newton work of every receiver transient. See also R21.
     - The README records the CPU minutes of each bench in the last full run.
   * - R10
     - At ff, 85 C the DC return and R_CG drop more, driving the sink and the CG device
       out of saturation.
     - serious
     - R_CG, R_CS and the sink sized for ff; RFIN follows a replica of the sink's own drop.
     - ``rx`` prints ``sink_headroom_v``, ``sink_rout_kohm`` and the CG headroom at every
       corner.
   * - R11
     - The rejection budget left out G Rs and a full trim step.
     - minor
     - Both terms are in the budget.
     - ``cgnr`` at every corner and in the mismatch samples.
   * - R12
     - The plan's NF risk threshold was wrong by its own formula.
     - minor
     - Corrected in the plan; no design change.
     - None needed.
   * - R13
     - The CG gate needs about 1.55 V at ss, -40 C, too close to 1.71 V for its bias.
     - serious
     - CG device in its own p-well with the body on RFIN; RFIN set by a replica of the
       sink drop.
     - ``rx`` prints ``cg_gate_v`` and ``cg_gate_driver_headroom_v`` at every corner.
   * - S1
     - After a 1 us supply ramp the TIA outputs rise to VDD, the inputs follow through
       R_F, the PMOS pair is off and the receiver stays dead.
     - serious
     - Held for the first TIA: it latched at tt and ss. A release inverter on the sensed
       output common mode lifts the first-stage nodes while the outputs sit high.
     - ``start`` ramps the bias with one CG and one CS TIA and counts their output
       common-mode settling in ``time_us``.
   * - S2
     - PMOS cells with per-cell sign switches and a shared PMOS cascode do not fit under
       1.71 V at ss, -40 C.
     - serious
     - Held: the one-cell deck of that stack gave tail and pair margins of -0.14 V at ss
       and -0.05 V at tt. The cascode and sign switches were removed; the sign is chosen
       by routing the replica to either gate of every pair of an axis, and the near drain
       goes straight to RFIN.
     - ``cell1`` inside ``leak``; RFIN capacitance in ``s11``.
   * - R14
     - The nf bench put receiving diodes on the CS TIAs' bias lines, which halved every
       current in them, and took the TIA noise at code 8.
     - serious
     - No diode on a TIA bias line; the trim code is searched on the LNTA's own signal
       currents and the TIA noise is taken there. The bench prints each TIA's tail current
       (1.88 mA at tt, 27 C).
     - ``nf`` prints ``tia_tail_min_ma``, ``trim_code`` and its five largest contributors
       at RF and at baseband.
   * - R15
     - NF missed 7 dB at 27 and 85 C (8.13 dB at ss, 85 C).
     - serious
     - Three attempts (TIA first stage at 2 mA, CS device at 8 mA, CG switch at 25 ohm with
       C_eq refitted) brought every point at -40 and 27 C under 7 dB and 85 C to 7.04 (tt),
       7.14 (ss) and 7.23 dB (ff) with the core extracted. Unmet and listed in
       signoff/pending with these figures.
     - ``nf`` at every corner and temperature; the attempts are in the design notes.
   * - R16
     - C_eq multiplies the CG mixer switch's noise at the odd harmonics.
     - serious
     - The switch is in the budget, measured per contributor; at 25 ohm its share at ss,
       85 C fell from 0.64 to 0.48, and C_eq was refitted to 2.3 pF with cgnr.
     - ``nf`` lists ``xmcg.xmix.xs*`` at the fundamental and over the harmonics.
   * - R17
     - The nf stand-ins left out C_eq, the pad, the wire loads and the corner's common mode.
     - serious
     - The LNTA deck carries the pad and the wire loads and holds the baseband on the
       corner's common mode. Each TIA input is fed through 4 (R_switch + |Z_LNTA|), both
       measured at f_RF at the corner. Driving the TIAs through the network with LO0 held
       on, as the stab deck does, was tried and turned common-mode noise differential (TIA
       share 57 at tt); see the design notes.
     - ``nf`` prints the switch and LNTA-side impedances it uses.
   * - R18
     - Enabling the canceller or toggling a high bit starved the CG device for
       microseconds.
     - serious
     - Sinks switched at their source with their gates on vbn, and faster bias lines. The
       CG current settles to 1% in 0.13 to 0.23 us at tt, ss and ff (enable bench).
     - ``enable`` with the project's own rows ``canceller_enable_settling`` and
       ``canceller_code_settling`` (1 us each), and ``baseband_step_v``.
   * - R19
     - The trim returned a code for a part that it cannot balance.
     - serious
     - The procedure raises an error naming the cause and the readings when the mismatch
       left exceeds one step at either end of the bank, or when the mismatch does not
       move with the code as the bank says (channels read the wrong way round, a missing
       or doubled bit).
     - tests/test_trim.py, each kind in both directions.
   * - R20
     - The one-cell deck took RFIN from levels keyed on VDD.
     - minor
     - The deck contains the LNTA and its bias, so RFIN comes from the DC return and the
       CG device at each corner.
     - ``cell1`` inside ``leak``: tail 0.047 V at ss, pair 0.100 V at ff.
   * - R21
     - The whole sign-off took 161 CPU minutes against 100.
     - serious
     - See R9. The trim reads start 20 ns after the operating point, and the sign-off runs
       four simulations at a time, because eight at once cost about a third more CPU time
       a run on this machine. The CI run of f740abc took 92.3 CPU minutes, faults
       included.
     - The README's CPU minutes per bench.
   * - R22
     - The CS device's 8 mA returned through 0.41 um metal1 tap walls. Extracted with
       resistance, the core at tt carried 5.71 mA against 7.96 mA and gave 4.56 dB less
       CS-path signal (rcheck at tt on the core of 00809cc), which the capacitance-only
       extraction hid.
     - serious
     - Core redrawn with metal2 rails on every row of fingers, metal3 plates over each CS
       half and a metal4 vss plane brought out at three points, and the same for rfin,
       dcs, dcg and vdd. The rc check then gave 2.1 to 2.8% and 0.42 to 0.50 dB at the
       three corners (``signoff sim`` of rcheck on a1a1d31), which still misses the project's 2% and 0.2 dB. The rest is the
       strips' own diffusion and licon resistance and the drawn capacitance (design
       notes, Drawn core). The CS bias replica, now drawn in the core with the CS
       device's strips, carries the same source resistance and brings the current to
       0.50 to 1.05%, while the CS path still loses 0.32 to 0.42 dB (CI 44b252e).
     - ``rcheck`` in ``signoff/lnta_core_rc.toml`` at every corner: rows
       ``rc_cs_current``, ``rc_cs_path`` (pending) and ``rc_cs_finger_spread``, with the
       planted fault ``cs_source_vias_left_out``.
   * - R23
     - About 9.5 ohm of CS gate resistance (50 fingers of 16 um) was in no simulation.
     - serious
     - 160 fingers of 5 um, 1.23 ohm with the gate bars' licons. The gate resistance of
       the CG device (26.8 ohm), the CS device (1.23 ohm), the cascode (3.15 ohm) and each
       mixer switch (240/wsw ohm) is in the netlists above the drawn blocks, with the
       arithmetic beside each.
     - ``nf`` at the nine points, on the netlists that hold them.
   * - R24
     - The canceller's axes are 31 to 48 degrees apart, so it cannot reach every
       leakage phase, and the power row is judged at one code.
     - serious
     - The canceller's second cut drives four banks from the replica and from three
       quadrature stages, so its I+ and Q+ axes are 90 +/- 15 degrees apart from 0.5 to
       1.1 GHz, and the code solve takes the pair of banks whose signs its solution keeps.
       The phase sweep solves and refines the code at 24 phases at every corner and runs
       the macro in transient at the code that draws the most.
     - phase sweep rows ``canceller_phase_rejection``, ``canceller_axis_angle`` and
       ``canceller_power_worst_code``; fault ``quadrature_load_resistors_tenth``.
   * - R25
     - cgnr trimmed and measured the CG-noise rejection with the canceller off, while
       receive has it at its leakage-test code.
     - serious
     - The trim and the rejection transient run with CEN high at the code solved at that
       corner (AC at RFIN, one refinement) and the replica idle, and the tester procedure
       now trims in that state. cgnr prints the code.
     - ``cgnr`` at every corner and in the five mismatch samples.
   * - R26
     - rx and leak took the gain at TRIM 8 rather than at the part's trimmed code.
     - minor
     - Both run the production trim's search on AC readings of the LNTA's own currents,
       as nf does, and print the code. At ff it is 2, where the gain is 22.2 dB in
       CI 44b252e, against 23.5 dB at code 8 in CI 8967b65.
     - ``rx`` and ``leak`` at every corner.
   * - R27
     - The README's per-bench CPU table did not add up to the run's own total and left
       out a bench.
     - minor
     - The table gives each command bench's own CPU minutes from one CI run (44b252e),
       and for each configuration one row with the rest of its total (decks, faults on
       decks, extraction, DRC, LVS and signoff's own work), so that the rows add up to
       the totals that the run printed.
     - The README's CPU table.
   * - R28
     - A sign change of an axis is measured by no bench. The newly selected bank's P
       gate bus moves from VDD to the P bias line through its 20 kOhm, which puts about
       2.8 pC onto vgp's 7.2 pF (about 0.3 V) and takes about 60 uA from each enabled P
       half until vgp recovers, estimated at about 1 us to 1%; the N bias line follows.
       The 16-unit bit toggle that enable measures moves about 0.2 pC.
     - serious
     - Not yet fixed. A one-off run of the enable bench with CQS stepped in place of the
       Q axis's 16-unit bit (a copy of 2679531, not kept) found the CG current still moving
       2 us after the step at tt and at ss, the end of the bench's window. A bias filter
       for each bank would keep the kick off the shared lines, and the enable bench would
       step CIS and CQS at the test code.
     - ``canceller-sign-settling`` in ``signoff/pending``.
   * - R29
     - The phase bench adds a receiver transient at every corner and two at tt, and its
       fault reruns it, which takes the sign-off near 100 CPU minutes.
     - serious
     - The power runs at every corner and the leakage at the worst phase at tt, as the
       bench was asked to; its sweep reads each supply current only for the code with the
       most cells on each pair of signs, the leak bench reads the runs without the 25 MHz
       tone over 20 ns, cgnr takes 40 ps steps, and the nf bench's LO 1 GHz run reuses the
       canceller's code. CI 900a02a still took 108.8 CPU minutes against 100.
     - The README's CPU table; ``signoff-cpu`` in ``signoff/pending``.
   * - R30
     - The quadrature stages were integrators in a chain, so the Q+, I- and Q- drives
       fell to about 0.55, 0.30 and 0.16 of their 600 MHz levels at 1.1 GHz (LO 1.0 GHz),
       where the I- and Q- banks would need about 53 and 98 units for the leakage, and
       rose by 1.2 to 1.7 times at 0.5 GHz, where the Q- bank's N halves neared triode at
       ss. No row judges the leakage away from 600 MHz.
     - serious
     - Partly fixed. The I- drive is now an inverter of flat gain, and the Q- drive one
       integrator on it: at 1.1 GHz the I-, Q+ and Q- banks' units are 0.96, 0.60 and 0.56
       of the I+ bank's at tt (AC at RFIN, a design deck run on d3aae43, not kept). At
       1.1 GHz, tt and 27 C a leakage phase near 270 degrees needs more than the Q axis's
       31 units, so the canceller falls short of 20 dB of baseband rejection there (a
       receiver transient run on 3632c33 outside the sign-off; ss, ff and 85 C not run).
     - ``canceller-band`` in ``signoff/pending``.
   * - R31
     - With CEN low the first quadrature stage still drew about 1.95 mA, and the leak
       bench's canceller current is on minus off, so it leaves that out.
     - minor
     - Kept for the Q+ integrator, which runs while CQS is low whatever CEN is, so that
       the Q+ drive holds its level when the canceller turns on; the datasheet gives its
       current.
     - The datasheet's canceller section.
   * - R32
     - The comment beside the lag resistor in front of the Q+ bank gave 65 ohm for the
       149 ohm drawn.
     - minor
     - The resistor is gone with the drive stages of d3aae43 (R33).
     - ``circuits/canceller.spice``.
   * - R33
     - Leakage at 90 to 270 degrees: the stage-driven banks' noise took NF to 11.7 to
       16.2 dB at 85 C.
     - serious
     - Both halves of each stage driven, an inverter for I-: 8.05 to 8.29 dB, unmet.
     - nf_leakage_phase in ``signoff/pending``.
   * - C1
     - Slow transistors with fast passives, cold (ss, 1.71 V, -40 C, low res and cap), and
       slow and hot (ss, 1.71 V, 85 C, high res and cap).
     - checked
     - Held: stab margins 72 and 70 degrees (cold), start 0.68 us, S11 -9.6 dB (cold) and
       -8.9 dB (hot), gain 23.4 dB (cold), CG current settled 0.16 us (cold) and 0.42 us
       (hot) after a canceller step.
     - ``signoff sim`` of start, stab, s11, rx and enable, run once outside CI on the
       circuits of a6d1981 with the core extracted (before the CS TIA's R_F went to
       0.69 kOhm), with the locked corners unchanged.
   * - C2
     - Fast and hot at low supply (ff, 1.71 V, 85 C), with low and with high res and cap.
     - checked
     - Held, with thin margins at low res and cap: gain 22.5 dB, S11 -9.3 dB, the CG gate
       driver 49 mV from triode, the DC return sink 60 mV from triode with 2.9 kOhm of
       output resistance, NF 7.42 dB at 85 C with the trim at code 1 of 0 to 15. The CG
       current settles 0.33 us after a canceller step. The nf row is unmet there as at the
       locked corners.
     - As C1; nf at ff, 85 C, 1.71 V, low res and cap only.
   * - C3
     - Fast transistors with slow passives, cold, high supply (ff, 1.89 V, -40 C, high res
       and cap).
     - checked
     - Held: gain 25.8 dB, S11 -9.8 dB, stab margins 78 degrees, start 0.89 us.
     - As C1.

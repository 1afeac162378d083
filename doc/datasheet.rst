Peplex datasheet
================

Peplex is a receiver front end for a software-defined radio transceiver on SKY130,
delivered as a hard macro. It receives 0.4 to 1.0 GHz from a 50 ohm antenna and gives
differential I and Q baseband outputs. A noise-cancelling LNTA takes the antenna current
in a common-gate (CG) device, which sets the input match, and senses the input voltage
with a cascoded common-source (CS) device. Each LNTA output drives a 4-phase passive
current-mode mixer and two TIAs, and a resistor combiner adds the CG and CS outputs with
the polarity that cancels the CG device's noise. An active canceller, driven by a
replica of the transmitter, injects a current at RFIN that nulls the transmitter's
leakage before any gain. The CG-to-CS weight is trimmed in production through
TRIM[3:0] (see the tester procedure). The macro needs no logic and has no clock of its
own: the codes are static pins and the four LO phases come from the chip's LO generator.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - RFIN
     - in
     - antenna, 50 ohm, DC-blocked on the board. Peplex sets its DC level and draws no
       DC through it.
   * - REPLICA
     - in
     - transmitter replica from a 50 ohm source, AC-coupled on chip and not terminated
   * - LO0, LO1, LO2, LO3
     - in
     - 25% duty phases at 0, 90, 180 and 270 degrees, CMOS levels
   * - CEN
     - in
     - canceller enable. Low turns every canceller cell off; the drive stages that the
       sign pins call for stay biased.
   * - CIS, CI[4:0], CQS, CQ[4:0]
     - in
     - canceller sign and magnitude for the I and Q axes (-31 to +31 each). The sign pin
       picks the axis's bank, so a code's sign changes its drive phase.
   * - TRIM[3:0]
     - in
     - CG-side TIA feedback code. R_F scales from 0.75 (code 0) to 1.25 (code 15) of
       nominal.
   * - OUTIP, OUTIN, OUTQP, OUTQN
     - out
     - combined baseband outputs, for a 1 pF load per pin
   * - TCGP, TCGN, TCSP, TCSN
     - out
     - CG-I and CS-I TIA outputs for the production trim, for a 1 pF load per pin

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - RF band
     - 0.4 to 1.0 GHz. The figures below are at LO 500 MHz and RF 525 MHz.
   * - LO
     - four 25% phases, 0 V to VDD, 50 ps edges, through 50 ohm
   * - Transmitter leakage at RFIN
     - -20 dBm at 600 MHz in the figures below, with the replica at -10 dBm, in phase with
       the replica unless a row names another phase
   * - Canceller code
     - solved on the part from three readings and one refinement (leak bench)
   * - Loads
     - 1 pF per output pin

Performance
-----------

Each figure is the worst at its corner, over -40, 27 and 85 C where the row names those
temperatures. The corners are tt (1.8 V, 27 C), ss (1.71 V, -40 C, high resistance and
capacitance) and ff (1.89 V, 85 C, low resistance and capacitance). The source column
says how each figure was made:

- E: ngspice on transistors, the LNTA core extracted from its layout (capacitance only),
  the other blocks as schematics with estimated wire loads.
- E+M: .noise on the same circuits, folded over the mixer's harmonics by the model.
  ngspice has no periodic noise analysis, so the noise figure is an estimate.
- M: the model of gain and noise (``peplex/model.py``), with its parameters taken from
  block simulations at the same corner.
- E (rc): the LNTA core extracted with resistance as well, against the same deck on its
  schematic (``signoff/lnta_core_rc.toml``).

Every figure in the tables comes from CI d3aae43, the run of ``bash .ci/run`` on commit
d3aae43 on a clean clone with an empty HOME. The transmitter leakage is in phase with the
replica in every row but the project's nf_leakage_phase row. The gain rows are taken at
the code that the production trim's search finds from AC readings of the split LNTA and
TIA decks at each corner (7 at tt, 11 at ss, 0 at ff). The production trim as the tester
runs it, on the whole receiver's transient in the cgnr bench, finds 5 at tt, 8 at ss and
0 at ff, and the CG-noise rejection rows are taken there.
The curves come from ``make plots``, and each names its commit.

.. list-table:: Specification rows
   :header-rows: 1
   :widths: 26 14 9 9 9 7 12 14

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Run
     - Status
   * - Conversion gain, -60 dBm to the I output
     - at least 20 dB
     - 24.61
     - 25.50
     - 22.10
     - E
     - CI d3aae43
     - met
   * - S11, worst over 0.4 to 1.0 GHz
     - at most -7 dB
     - -8.75
     - -8.00
     - -8.68
     - E
     - CI d3aae43
     - met
   * - DSB noise figure, leakage in phase with the replica
     - at most 7 dB
     - 6.75
     - 6.92
     - 6.89
     - E+M
     - CI d3aae43
     - met
   * - CG-noise rejection after trim
     - at least 15 dB
     - 21.8
     - 20.3
     - 21.2
     - E
     - CI d3aae43
     - met
   * - CG-noise rejection, five mismatch samples at tt
     - at least 15 dB
     - 18.0
     -
     -
     - E
     - CI d3aae43
     - met
   * - Leakage rejection, canceller on against off
     - at least 20 dB
     - 37.1
     - 40.5
     - 29.1
     - E
     - CI d3aae43
     - met
   * - Power, canceller on
     - at most 55 mW
     - 47.6
     -
     -
     - E
     - CI d3aae43
     - met (judged at tt)
   * - Tone gain with the leakage cancelled
     - at least 20 dB
     - 24.63
     - 25.60
     - 22.12
     - E
     - CI d3aae43
     - met
   * - TIA differential phase margin
     - at least 45 deg
     - 75.1
     - 75.0
     - 75.8
     - E
     - CI d3aae43
     - met
   * - TIA common-mode phase margin
     - at least 45 deg
     - 74.9
     - 76.0
     - 74.3
     - E
     - CI d3aae43
     - met
   * - Bias start-up time
     - at most 10 us
     - 0.78
     - 1.16
     - 0.47
     - E
     - CI d3aae43
     - met
   * - Bias start-up level, final over intended current
     - 0.95 to 1.05
     - 1.00
     - 1.00
     - 1.00
     - E
     - CI d3aae43
     - met
   * - Model against transistors, conversion gain
     - at most 1 dB
     - 0.35
     - 0.06
     - 0.88
     - M, E
     - CI d3aae43
     - met
   * - Effective out-of-band IIP3 under cancellation (stretch)
     - at least +10 dBm
     - +11.1
     - +10.3
     - +12.9
     - M
     - CI d3aae43
     - met, gates nothing
   * - Canceller noise-figure penalty (stretch)
     - at most 1 dB
     - 0.86
     - 0.78
     - 0.83
     - M
     - CI d3aae43
     - met
   * - S11 of the LNTA alone, core drawn (lnta_core)
     - at most -7 dB
     - -8.75
     - -8.00
     - -8.68
     - E
     - CI d3aae43
     - met

The project adds rows of its own, all met in CI d3aae43 except the noise figure with the
leakage away from the replica's phase and the CS-path row of the resistance check, which
stay pending.

.. list-table:: Project rows
   :header-rows: 1
   :widths: 40 16 10 10 10 14

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - CG and CS TIA output common mode settled after supply ramps
     - at most 10 us
     - 0.78
     - 1.16
     - 0.47
     - E
   * - Canceller cells' P halves, least V_SD - V_DSsat
     - at least 0 V
     - 0.495
     - 0.585
     - 0.380
     - E
   * - Canceller cells' N halves, least V_DS - V_DSsat
     - at least 0 V
     - 0.120
     - 0.115
     - 0.087
     - E
   * - Canceller drive stages, least V_DS - V_DSsat
     - at least 0 V
     - 0.365
     - 0.363
     - 0.358
     - E
   * - CG current settled within 1% after CEN rises
     - at most 1 us
     - 0.228
     - 0.416
     - 0.002
     - E
   * - CG current settled within 1% after a 16-unit code bit toggles
     - at most 1 us
     - 0.287
     - 0.413
     - 0.110
     - E
   * - Least leakage rejection at RFIN over 24 phases (AC, code solved and refined)
     - at least 20 dB
     - 28.1
     - 29.6
     - 27.4
     - E
   * - Departure of the I+ to Q+ axis angle from 90 degrees, 0.5 and 1.1 GHz
     - at most 15 deg
     - 2.4
     - 2.0
     - 3.9
     - E
   * - Power at the code of the phase sweep that draws the most (judged at tt)
     - at most 55 mW
     - 54.05
     - 
     - 
     - E
   * - DSB noise figure, leakage at 90, 180 and 270 degrees to the replica, worst of 27
       and 85 C, unmet
     - at most 7 dB
     - 8.05
     - 8.29
     - 8.25
     - E+M
   * - CS current, core extracted with resistance against the schematic (%)
     - at most 2%
     - 0.65
     - 0.50
     - 1.05
     - E (rc)
   * - CS-path signal at 525 MHz, the same comparison (dB), unmet
     - at most 0.2 dB
     - 0.35
     - 0.32
     - 0.43
     - E (rc)
   * - Spread of the CS finger currents, resistance extracted (%)
     - at most 2%
     - 0.68
     - 0.61
     - 0.77
     - E (rc)

Noise figure
------------

With the transmitter leakage in phase with the replica, the noise figure meets 7 dB at
all nine points, at worst 6.92 dB at ss, 85 C. The table gives every point (E+M) and, at
each corner's own temperature, the model's figure beside it (M), all from CI d3aae43.

.. list-table:: DSB noise figure, leakage in phase with the replica (dB)
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - -40 C
     - 27 C
     - 85 C
     - Model at the corner's temperature
   * - tt
     - 5.24
     - 6.10
     - 6.75
     - 5.81 (27 C)
   * - ss
     - 5.36
     - 6.23
     - 6.92
     - 5.09 (-40 C)
   * - ff
     - 5.38
     - 6.15
     - 6.89
     - 6.52 (85 C)

The noise figure fails 7 dB when the leakage is far from the replica's phase. The leakage
test fixes no phase between the leakage at RFIN and the replica, so every phase is allowed
use. The nf bench solves the code for the leakage at 90, 180 and 270 degrees to the
replica as well, and takes the noise figure at each code with the test code's trim
(E+M, CI d3aae43):

.. list-table:: DSB noise figure with the leakage turned against the replica (dB)
   :header-rows: 1

   * - Corner, temperature
     - 90 degrees
     - 180 degrees
     - 270 degrees
   * - tt, 27 C
     - 6.43
     - 6.93
     - 7.39
   * - ss, 27 C
     - 6.69
     - 6.99
     - 7.63
   * - ff, 27 C
     - 6.43
     - 6.92
     - 7.25
   * - tt, 85 C
     - 7.14
     - 7.59
     - 8.05
   * - ss, 85 C
     - 7.42
     - 7.75
     - 8.29
   * - ff, 85 C
     - 7.25
     - 7.69
     - 8.25

At 90 degrees the code takes the Q+ bank with a few units of the I- bank, at 180 degrees
the I- bank with some of the Q- bank, and at 270 degrees the Q- bank with some of the I+
bank. The Q+, I- and Q- banks take their drive from the canceller's stages, whose noise
enters RFIN with the antenna's, and the Q- drive passes two of them. At 270 degrees the
canceller holds 1.72 to 2.11 of the antenna's noise at the same temperature, against 0.57
to 0.63 at the test code. The worst figure, 8.29 dB at ss, 85 C, is 1.29 dB over the
limit.

The model reads 0.27 to 0.37 dB below the nf bench at each corner's own temperature. It
counts the sources of equation (9) of "Low-Noise Active Cancellation of Transmitter Leakage and Transmitter Noise in
Broadband Wireless Receivers for FDD/Co-Existence" (Section III-B), the loads, the
switches, the mixers' harmonic shunt, the DC return sink, the canceller and the gate
resistances of the CG and CS devices, but not the bias networks or the cascode.

After the antenna, the largest shares of the noise at 525 MHz with the leakage in phase
are the canceller at its test code (0.57 to 0.63 of the antenna's noise at the same
temperature), the CS device, the TIAs (0.49 to 0.68), the CG mixer switches over the
harmonics and the DC return sink. With the canceller off the model gives 4.31 to 5.69 dB,
so the canceller costs 0.78 to 0.86 dB. Most of its share is the channel noise of its
cells' N halves, their degeneration and the replica's own 50 ohm (design notes, Canceller
second cut).

Canceller
---------

The canceller is four banks of the same cell, one bank for each sign of each axis. A cell
is a PMOS and an NMOS in series at RFIN, each degenerated by about 0.25 V of res_high_po
and both driven by the bank's phase through their own coupling capacitors. The NMOS
carries the PMOS's current, so an enabled cell puts no DC into RFIN and every DC source in
it transconducts, and its output current falls as its drive rises. A bank has five bits
of 1, 2, 4, 8 and 16 unit cells, each bit one multi-finger device per half.

The replica drives the I+ bank directly, and three drive stages give the other banks their
phases. Each stage is an NMOS and a PMOS on one current, both driven through their own
coupling capacitors, so both transconduct. An integrator (the stage into a capacitor
beside its bank) turns the replica by 90 degrees for the Q+ bank. An inverter (the stage
into about 1/g_m of res_high_po, AC-coupled to VSS) gives the I- bank a drive of flat gain,
which lags the ideal 180 degrees by about 19 degrees against the capacitance on its output,
and a second integrator on the inverter's output drives the Q- bank. At 600 MHz a unit of
each of these three banks gives 0.95 to 1.33 times the current of a unit of the I+ bank at
tt, ss (-40 C) and ff (85 C) (AC at RFIN on d3aae43, a design deck that the project does
not keep). A code pin enables its bit on both banks of its axis, and the sign pin picks
the bank by biasing the other bank's gates off. The Q+ integrator runs while CQS is low,
the inverter while CIS or CQS is high and the Q- integrator while CQS is high, so that no
code runs more than two stages. CEN low turns every cell off and leaves the stages as the
sign pins set them, so with CQS low the Q+ integrator still draws about 1.3 mA at tt
(operating point), and its node holds its level when the canceller is turned on.

Because each sign has its own drive, the two banks of an axis are not exactly opposite,
and a code is solved on the pair of banks whose solution keeps their signs. The leak
bench measures the two axes' responses at baseband on the banks of the signs that a
solve from AC at RFIN predicts. The leakage-test code is +16 on the I axis and +3 on the Q
axis at tt (leak bench, CI d3aae43), the Q+ bank correcting the I+ bank's lag.

Swept over the leakage's phase in 24 steps of 15 degrees, with the code solved and
refined from AC at RFIN at each phase, the canceller rejects -20 dBm of leakage by at
least 28.1 dB at tt, 29.6 dB at ss and 27.4 dB at ff, with codes up to 19, 20 and 19 units
on an axis. The I+ and Q+ axes are 92.4, 91.3 and 93.9 degrees apart at 0.5 GHz and
88.6, 88.0 and 89.3 degrees at 1.1 GHz at tt, ss and ff. At tt the worst phase (315
degrees) gives 32.2 dB in the receiver transient at its AC code. The macro takes 54.05 mW
at tt at the code of the sweep that draws the most, against 47.6 mW at the test code (E,
CI d3aae43).

The canceller's noise is not cancelled. At the test code it holds 0.57 to 0.63 of the
antenna's noise at 525 MHz, at the same temperature (E+M, CI d3aae43), nearly all from the
I+ bank's cells and the replica's own 50 ohm. A drive stage is 125 to 210 ohm
input-referred at tt (.noise at the drive nodes, a design deck on d3aae43), against the
replica's 50 ohm, so a leakage phase that needs a large
code on the Q+, I- or Q- bank costs more noise figure than the test code does. With the
leakage at 90, 180 and 270 degrees to the replica the noise figure is 6.43 to 8.29 dB
(Noise figure, above), and it misses 7 dB at 270 degrees at every point and at 90 and
180 degrees at 85 C.

Cross-modulation
----------------

Under cancellation the leakage left at RFIN is small, and the model finds that the
triple beat is set by the canceller's own second-order current, which beats the two
leakage tones down to their spacing at RFIN, where the CS device's second-order term
mixes that beat with an in-band jammer (the second-order term of equation (12) of
"Low-Noise Active Cancellation of Transmitter Leakage and Transmitter Noise in Broadband
Wireless Receivers for FDD/Co-Existence", Section III-C). The effective out-of-band IIP3
follows from equation (13) of the same paper. It is +10.3 to +12.9 dBm over the corners
(CI d3aae43), against the stretch goal of +10 dBm, at worst at ss. The complementary
cells' second-order currents cancel in part.

Across the band
---------------

The rows above are judged at LO 500 MHz. A part is trimmed once, at 500 MHz, and runs
at every LO with that code. The nf bench runs LO 1.0 GHz as well at 27 and 85 C, with the
500 MHz trim code and the canceller at its 500 MHz test code (E+M, CI d3aae43):

.. list-table:: DSB noise figure at LO 1.0 GHz, 500 MHz trim code (dB)
   :header-rows: 1

   * - Corner
     - 27 C
     - 85 C
   * - tt
     - 6.94
     - 7.71
   * - ss
     - 7.30
     - 8.18
   * - ff
     - 6.77
     - 7.66

The noise figure rises toward 1 GHz because the RFIN capacitance and C_eq move the
CG-to-CS weight away from the 500 MHz trim, so the CG device's noise is cancelled less,
and at 1 GHz it misses 7 dB at 85 C at every corner and at 27 C at ss. At tt and 27 C
with code 7 the receiver transient gives 24.77 dB (LO 0.4 GHz), 24.61 dB (0.5 GHz) and
23.50 dB (1.0 GHz), and the nf bench 6.00, 6.10 and 6.94 dB (E and E+M, ``make plots`` on
commit d3aae43). The model bench at each LO stays 0.15 to 0.41 dB above the transistors
on gain and 0.26 to 0.32 dB below the nf bench on noise figure at the three points.

The Q+ and Q- drives are integrators, so their gain falls with frequency, and at 1.1 GHz
a unit of the Q+ and Q- banks gives 0.60 and 0.56 of the I+ bank's current at tt, where
the I- bank's inverter keeps 0.96 (AC at RFIN on d3aae43, a design deck that the project
does not keep). At 1.1 GHz (LO 1.0 GHz), tt and 27 C a leakage phase near 270 degrees
needs more than the Q axis's 31 units, so the canceller falls short of the 20 dB of
baseband rejection there (a receiver transient run on 3632c33 outside the sign-off; ss,
ff and 85 C not run). The phase sweep of the sign-off runs with the leakage at 600 MHz
only and does not show this.

Drawn core
----------

The LNTA core is drawn and every bench above simulates its capacitance-only extraction.
Its devices are written one instance a finger, as extracted, and their gate resistance,
which neither the kit's models nor the extraction hold, is a resistor in the LNTA
netlist: 26.8 ohm for the CG device (10 fingers of 8.5 um), 1.23 ohm for the CS device
(160 fingers of 5 um) and 3.15 ohm for its cascode (64 fingers of 5 um). The CS bias
replica is drawn in the core with the CS device's fingers and strips. Extracted with
resistance as well, the core carries 0.50 to 1.05% less CS current than its schematic
and passes 0.32 to 0.43 dB less CS-path signal at 525 MHz (CI d3aae43, E (rc)). The path
figure misses the project's 0.2 dB, because of the drawn capacitance and the source strips'
own resistance.

Curves
------

The curves come from ``make plots`` on commit d3aae43, the circuits and benches of CI
d3aae43, and each names its commit.

.. figure:: gain_nf.png

   Conversion gain and DSB noise figure across the band at tt. Lines: the model with the
   parameters of its 500 MHz block simulations. Points: the receiver transient (gain) and
   the nf bench (noise figure) at LO 0.4, 0.5 and 1.0 GHz. Made by ``make plots``.

.. figure:: s11.png

   S11 from 0.4 to 1.0 GHz at tt (E, ``make plots``).

.. figure:: leak_phase.png

   Leakage rejection at RFIN against the leakage's phase relative to the replica at tt,
   ss and ff, with the code solved and refined at each phase from AC at 600 MHz (E, the
   phase bench, ``make plots``). The project's row asks 20 dB at every phase (dashed). The
   specification's leakage row is judged at phase 0 on the leak bench's baseband
   transient.

.. figure:: trim_curve.png

   CG-over-CS gain mismatch at each TRIM code, read by the simulated tester at tt
   (E, ``make plots``), with the bank's ideal steps through the measured curve.

.. figure:: lnta_core.png

   The drawn LNTA core, 65.6 by 53.2 um (``make layout``). The CS device's 160 fingers of
   5 um and its cascode sit in eight rows either side of the CG device's deep n-well, the
   CS bias replica below it, and metal3 and metal4 planes (outlined) carry vss, dcs and
   vdd.

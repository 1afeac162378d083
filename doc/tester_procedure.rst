Tester procedure for the CG-to-CS weight trim
=============================================

Design
------

The antenna signal reaches the CG and CS paths of Peplex in antiphase and the CG
device's noise reaches them in phase, so adding the paths with opposite polarity keeps
the signal and cancels that noise. The noise cancels when both paths carry an input
tone with equal gain and the CG device matches the source. The weight between them moves
with process and mismatch, and we trim the gain of the CG-side TIAs until a tone at RFIN
gives equal amplitudes at the CG-I output (TCGP, TCGN) and the CS-I output (TCSP,
TCSN). The trim serves the specification's CG-noise rejection row, at least 15 dB after
trim.

TRIM[3:0] sets the feedback resistance of both CG TIAs to 3.2 kOhm x (0.75 + k/30)
for code k, from 0.75 of nominal at code 0 to 1.25 at code 15. C_F scales inversely,
which holds the TIA pole near 60 MHz. A higher code gives a larger CG reading. One code
step moves the CG gain by 0.38 dB between codes 0 and 1 and by 0.23 dB between codes 14
and 15.

Set-up
------

The part runs as a receiver with the canceller on at its leakage-test code and the
replica idle, as in the ``cgnr`` testbench. The enabled canceller loads RFIN with its
output conductance and leaves a little DC there, and both move the CG device's match,
so the weight is trimmed in the state in which the part receives. The leakage test
therefore runs before the trim and gives the code. In the testbench the code comes from
the AC responses at RFIN of all four canceller banks, solved on the pair of banks whose
signs the solution keeps, with one refinement. A leakage test on the tester measures each
axis on the bank of the sign that it expects, as the ``leak`` testbench does. The tone source, the LO source
and the digitizer must be locked to one reference, so that the IF comes out at exactly
25 MHz.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pin
     - State during the trim
   * - VDD, VSS
     - Supply within 1.71 to 1.89 V
   * - RFIN
     - Test tone from a 50 ohm source, DC-blocked on the board (1 nF in the bench)
   * - REPLICA
     - 50 ohm to VSS, no signal
   * - LO0, LO1, LO2, LO3
     - 500 MHz, 25% duty at 0, 90, 180 and 270 degrees, 0 V to VDD, each through 50 ohm
       with 50 ps edges
   * - CEN
     - High (canceller on)
   * - CIS, CI[4:0], CQS, CQ[4:0]
     - The part's leakage-test code
   * - TRIM[3:0]
     - Search code from the chip's trim register, TRIM3 the most significant bit
   * - TCGP, TCGN
     - CG-I TIA output, read differentially, 1 pF per pin
   * - TCSP, TCSN
     - CS-I TIA output, read differentially, 1 pF per pin
   * - OUTIP, OUTIN, OUTQP, OUTQN
     - Not read, 1 pF per pin

The tone is -40 dBm available from 50 ohm (6.32 mV open-circuit amplitude) at 525 MHz,
25 MHz above the LO. The bench loads each test pin with 1 pF and has not been run with
a heavier load. The tester's probe and wiring should stay close to that, and equal on
all four pins, because the trim compares the two outputs.

Reading
-------

One reading is a pair of complex amplitudes at 25 MHz, one for V(TCGP) - V(TCGN) and
one for V(TCSP) - V(TCSN). Because the procedure compares only their sizes, taking the
mismatch as ``20 log10(abs(CG) / abs(CS))``, the two pairs can be captured one after
the other. Any gain difference between the tester's two channels adds straight to the
mismatch and moves the chosen code. It must stay well inside the smallest step
(0.23 dB). Reading both pairs through the same digitizer channel avoids the problem.

In the bench each reading starts 20 ns after the code is applied and measures over 40 ns, which is one period of the IF. The bench starts every reading
from the operating point at the new code rather than switching the code under a running
tone, and 20 ns should be taken as a floor. A tester that waits longer loses only time.

The tester picks its own window, but it must hold a whole number of 25 MHz periods
(40 ns each), for example 1 us. Such a window rejects any DC offset and the other
products of the tone and the LO, because they all fall on multiples of 25 MHz. A
reading must repeat to within about 0.03 dB, because the step check below leaves about
0.06 dB of the smallest step for the error of two readings.

Search
------

The search starts with the top bit and decides one bit per read:

1. Set the trial code to the bits kept so far plus the bit under test, starting with
   8 (TRIM3 alone).
2. Write the trial code to TRIM[3:0], wait, and read.
3. Keep the bit if the mismatch is at or below 0 dB, which means the CG output is no
   larger than the CS output. Otherwise clear it.
4. Repeat for TRIM2, TRIM1 and TRIM0.
5. If the last trial was not the final code, write the final code. The search has
   already read it, except at code 0, which is then read once more.

The result is the highest code whose CG reading does not exceed the CS reading. The
first read, at code 8, gives the mismatch before trim, and the read at the final code
gives the mismatch after trim. The tt run of CI d3aae43 went as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 15 30 45

   * - Read
     - TRIM
     - Mismatch
     - Decision
   * - 1
     - 8 (1000)
     - +0.510 dB
     - TRIM3 cleared
   * - 2
     - 4 (0100)
     - at or below 0 dB
     - TRIM2 kept
   * - 3
     - 6 (0110)
     - above 0 dB
     - TRIM1 cleared
   * - 4
     - 5 (0101)
     - -0.182 dB
     - TRIM0 kept, final code 5

Reads 2 and 3 are given by their decision, because the bench prints only the first
mismatch and the one at the final code. A part takes 4 reads, and 5 when it ends at
code 0, the only code that the search does not try. Every read follows a write to
TRIM[3:0], and the final code is written last.

Pass and fail
-------------

Away from the ends of the bank, the final code reads at or below 0 dB and the code
above it, which the search has read too, reads above. The mismatch left is then smaller
than the measured step between the two. A part passes when both of these checks hold:

* Each move from one read to the next must match the bank's step between those two
  codes to within half of that step (``STEP_TOLERANCE``). For example, the bank gives
  -1.22 dB from code 8 to 4, and a move between -0.61 and -1.83 dB passes.
* A part that ends at code 0 must have at most one step (+0.38 dB) of mismatch left,
  and a part that ends at code 15 at most one step (-0.23 dB).

The bank on transistors moves less than the resistor ratio says. In CI d3aae43 the
readings at codes 8 and 5 differ by 0.69 dB at tt against the bank's 0.90 dB, and those
at codes 8 and 0 by 1.98 dB at ff against 2.64 dB, both about a quarter short, which the
step check allows for.

A part that fails is binned as a trim failure and not shipped. The procedure raises one
of the errors below. The step and range messages end with every read of the part
(``code 8: +0.306 dB, ...``), which the tester logs with the bin.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Error
     - Message begins
     - Meaning
   * - ``TrimStepError``
     - the mismatch falls as the code rises, so the CG and CS channels are read the
       wrong way round
     - Every move went against the bank. The tester has the two pairs swapped, and all
       parts will fail the same way until the wiring or the program is fixed.
   * - ``TrimStepError``
     - from code X to Y the mismatch moved ... where the bank gives ..., so a trim bit
       is missing or far off
     - A bank bit is open, shorted or stuck, or a reading is far off.
   * - ``TrimRangeError``
     - the CG path is too strong even at code 0
     - The CG path needs less gain than code 0 gives.
   * - ``TrimRangeError``
     - the CG path is too weak even at code 15
     - The CG path needs more gain than code 15 gives.
   * - ``TrimError``
     - a reading must be a (CG, CS) pair, or the CG (or CS) reading ... is not a number,
       or ... is zero or not finite
     - The read itself failed, from an open contact or a dead output.

Because the step check runs first, a part with a broken bit is reported as such even
when its code also ends at one end of the bank. A part that passes has its code written
to the chip's fuses or other non-volatile store. Peplex has only the static TRIM[3:0]
pins and no storage of its own. The chip's trim register, outside the macro, loads the
code from that store and holds it on TRIM[3:0].

Tester program
--------------

A tester program calls ``peplex.trim.trim`` with a subclass of ``peplex.trim.Tester``.
Its ``set_trim`` writes the code to the chip register that drives TRIM[3:0], and its
``read`` returns the CG-side and CS-side amplitudes in that order, as complex amplitudes
or plain magnitudes. ``trim`` returns a ``TrimResult`` with ``code``, ``before_db``,
``after_db`` and ``steps`` (each read as a code and its mismatch). In the example,
``station`` and its methods are placeholders for the test program's own instrument
calls.

.. code-block:: python

   from peplex.trim import Tester, TrimError, trim


   class StationTester(Tester):
       # station: the test program's own instrument calls
       def __init__(self, station):
           self.station = station

       def set_trim(self, code):
           self.station.write_trim_register(code)
           self.station.wait(20e-9)

       def read(self):
           cg = self.station.tone_amplitude("TCGP", "TCGN", frequency=25e6, periods=25)
           cs = self.station.tone_amplitude("TCSP", "TCSN", frequency=25e6, periods=25)
           return cg, cs


   try:
       result = trim(StationTester(station))
   except TrimError as failure:
       station.bin("trim failure", str(failure))
   else:
       station.write_trim_fuses(result.code)
       station.log(result.code, result.before_db, result.after_db, result.steps)

Results
-------

Each row below comes from the ``cgnr`` runs of CI d3aae43 (``bash .ci/run`` on a clean
clone of commit d3aae43), which simulate the LNTA core extracted from its layout
(capacitance only) and the other blocks as schematics with estimated wire loads. The
bench solves the canceller's test code, trims through an ngspice session in place of the
tester, then runs the CG-noise rejection transient at the trimmed code, all with the
canceller on.
The mismatch is CG over CS in dB, and a negative figure means the CG output is the
smaller. The bench prints the columns as ``trim_code``, ``mismatch_before_db``,
``mismatch_after_db`` and ``rejection_db``.

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 22 22

   * - Corner
     - Code
     - Mismatch before (code 8)
     - Mismatch after
     - CG-noise rejection
   * - tt, 1.8 V, 27 C
     - 5
     - +0.510 dB
     - -0.182 dB
     - 21.8 dB
   * - ss, 1.71 V, -40 C
     - 8
     - -0.097 dB
     - -0.097 dB
     - 20.3 dB
   * - ff, 1.89 V, 85 C
     - 0
     - +1.744 dB
     - -0.232 dB
     - 21.2 dB

At ss the search ended at code 8, so both figures are the same read. The five mismatch
samples at tt trimmed to codes 4 and 5 and gave 18.0 to 24.9 dB. In CI e85ce42, with the
canceller off during the trim, the ss run also printed the rejection with TRIM forced to
the ends of the bank, 17.4 dB at code 0 and 19.3 dB at code 15. Each run trims at the
corner's temperature. A part trimmed at one temperature and used at another was not
simulated.

# Peplex

Peplex is a 0.4 to 1.0 GHz receiver front end for a software-defined radio transceiver
on SKY130, delivered as a hard macro. A noise-cancelling CG/CS low-noise transconductance
amplifier (LNTA) takes the antenna current, and an active canceller driven by a replica
of the transmitter injects a current at the LNTA input that nulls the transmitter leakage
before any gain. Each LNTA output feeds a 4-phase passive current-mode mixer and two TIAs,
and a resistor network adds the CG and CS outputs with the polarity that cancels the CG
device's noise. A production trim sets the CG-to-CS weight. All circuits are hand-written
ngspice netlists sized from gm/ID tables of nfet_01v8 and pfet_01v8, and a short gdstk
script draws the LNTA core, whose extraction every bench simulates. The gate resistance
of each RF device, which neither the kit's models nor the extraction hold, is a resistor
in the netlist above it.

```
            pad 200 fF                     +-||- CG mixer -+-- TIA CG-I --+            combiner
RFIN ---+------||------+-- CG (lnta_core) --+ (C_eq) LO0..3  +-- TIA CG-Q --+   CG-I + (-CS-I) --> OUTI
        |              |     R_CG load                       |             |   CG-Q + (-CS-Q) --> OUTQ
        |              +-- CS + cascode ----+-||- CS mixer -+-- TIA CS-I --+
        |                    R_CS load                LO0..3 +-- TIA CS-Q --+
        +-- DC return sink (lnta)            LO drivers: two inverters per phase and mixer
        +-- canceller output: four banks of complementary cells <-- REPLICA, 90 degree integrator,
                                                                   180 degree inverter, 270 degree integrator
bias: beta multiplier + start-up --> every block; TRIM[3:0] --> CG TIA R_F and C_F banks
```

## Results

Figures from the CI run of commit d3aae43 on 2026-12-21 (`bash .ci/run` on a clean
clone with an empty HOME), where `signoff run signoff/lnta_core.toml` ended SIGNOFF PASS
and `signoff run signoff/lnta_core_rc.toml` and `signoff run signoff/peplex.toml` ended
SIGNOFF OPEN, each with one row open and in `signoff/pending`. Every transistor figure
comes from ngspice with the LNTA core extracted from its layout (capacitance only) and the
other blocks on their schematics with estimated wire loads and the gate resistance of
their RF devices. The noise figure is an estimate from .noise folded over the 4-phase
mixer's harmonics by the model, and the model's rows come from the model bench. Each
column gives the worst value at that corner, over its temperatures where the row names
them, and over the five mismatch samples for the mismatch row. The transmitter leakage is
in phase with the replica except in the nf_leakage_phase row below. `doc/datasheet.rst`
has the same figures and the curves.

| Row | Limit | tt | ss | ff | Worst at | Status |
|---|---|---|---|---|---|---|
| gain, conversion gain to the I output | at least 20 dB | 24.61 | 25.50 | 22.10 | ff | met |
| s11, worst from 0.4 to 1.0 GHz | at most -7 dB | -8.75 | -8.00 | -8.68 | ss | met |
| nf, DSB noise figure at -40, 27 and 85 C, leakage in phase with the replica | at most 7 dB | 6.75 | 6.92 | 6.89 | ss, 85 C | met |
| cg_rejection, CG-noise rejection after trim | at least 15 dB | 21.8 | 20.3 | 21.2 | ss | met |
| cg_rejection_mismatch, five samples | at least 15 dB | 18.0 | | | tt, sample 1 | met |
| leak_rejection, canceller on against off | at least 20 dB | 37.1 | 40.5 | 29.1 | ff | met |
| power, canceller on | at most 55 mW | 47.6 | | | tt | met |
| duplex_typical, tone gain with the leakage cancelled | at least 20 dB | 24.63 | | | tt | met |
| duplex, the same at every corner | at least 20 dB | 24.63 | 25.60 | 22.12 | ff | met |
| tia_dm_stability, differential phase margin | at least 45 deg | 75.1 | 75.0 | 75.8 | ss, 85 C | met |
| tia_cm_stability, common-mode phase margin | at least 45 deg | 74.9 | 76.0 | 74.3 | ff, -40 C | met |
| bias_startup_time | at most 10 us | 0.78 | 1.16 | 0.47 | ss, -40 C | met |
| bias_startup_level | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | | met |
| model_agreement, model against the receiver transient | at most 1 dB | 0.35 | 0.06 | 0.88 | ff | met |
| iip3_effective, stretch (model) | at least +10 dBm | +11.1 | +10.3 | +12.9 | ss | met, gates nothing |
| canceller_nf_penalty, stretch (model) | at most 1 dB | 0.86 | 0.78 | 0.83 | tt | met |
| lnta_s11, S11 of the extracted LNTA (lnta_core) | at most -7 dB | -8.75 | -8.00 | -8.68 | ss | met |
| lnta_s11, the same with resistance extracted (lnta_core_rc) | at most -7 dB | -9.08 | -8.23 | -9.07 | ss | met |

The trim moves with the corner. rx, leak, nf and model run at the code that the
production trim's search finds from AC readings of the split LNTA and TIA decks (7 at tt,
11 at ss and 0 at ff), so the gain rows are taken there. The production trim as the tester runs it, on the whole receiver's
transient in cgnr through its simulated tester, finds 5 at tt, 8 at ss and 0 at ff, and
the CG-noise rejection rows hold at those codes. With the leakage in phase with the
replica the noise figure meets 7 dB at all nine points, at worst 6.92 dB at ss, 85 C. The
canceller then holds 0.57 to 0.63 of the antenna's noise at the same temperature, and the
TIAs and combiner 0.49 to 0.68. The model's own figure is 5.81 dB (tt, 27 C), 5.09 dB
(ss, -40 C) and 6.52 dB (ff, 85 C).

With the leakage far from the replica's phase the noise figure fails 7 dB (row
nf_leakage_phase, below). The code there takes the Q+, I- or Q- bank, whose drive comes
from active stages, and the stages' noise enters RFIN with the antenna's. Of the phases
that the nf bench runs, 270 degrees is the worst at every point: 7.39, 7.63 and 7.25 dB
at tt, ss and ff at 27 C, and 8.05, 8.29 and 8.25 dB at 85 C. At 90 and 180 degrees the
figure meets 7 dB at 27 C (6.43 to 6.99 dB) and misses it at 85 C (7.14 to 7.75 dB). At
270 degrees the canceller holds 1.72 to 2.11 of the antenna's noise at the same
temperature, against 0.57 to 0.63 at the test code.

The canceller drives four banks of complementary cells, one for each sign of each axis:
the I+ bank from the replica, the Q+ bank from an integrator, the I- bank from an inverter
of flat gain, and the Q- bank from a second integrator on the inverter's output
(`doc/datasheet.rst`, Canceller). Each stage drives both halves of its devices, so an NMOS
and a PMOS share one current and both transconduct. Swept over the leakage's phase in 24
steps of 15 degrees, with the code solved and refined from AC at RFIN at each, it rejects
-20 dBm of leakage by at least 28.1 dB at tt, 29.6 dB at ss and 27.4 dB at ff, and its I+
and Q+ axes are within 4 degrees of quadrature from 0.5 to 1.1 GHz. At tt the worst phase
(315 degrees) gives 32.2 dB in the receiver transient at its AC code. At the code of the
sweep that draws the most, the macro takes 54.05 mW at tt in transient (40.4 mW at ss and
75.5 mW at ff, where the row does not apply).

Several figures lie outside the locked rows and stand in `signoff/pending`. The noise
figure fails 7 dB with the leakage away from the replica's phase, as above. At LO 1.0 GHz
with the 500 MHz trim code the noise figure is 6.77 to 7.30 dB at 27 C and 7.66 to
8.18 dB at 85 C. The canceller holds 0.57 to 0.63 of the antenna's noise at the same
temperature at its test code, against the 0.5 aimed at, and the macro alone puts 2.50 to
2.99 pF on RFIN against 1.8 pF. The DC that the canceller leaves at RFIN reaches 7 to 9%
of the CG current at full scale on one axis at ss and ff. No bench of the sign-off steps a
sign pin, and one run that did left the CG current still moving 2 us after the step. The
Q+ and Q- drives are integrators, so at 1.1 GHz their banks give 0.60 and 0.56 of the I+
bank's current per unit at tt. At 1.1 GHz (LO 1.0 GHz), tt and 27 C a leakage phase near
270 degrees needs more than the Q axis's 31 units, so the canceller falls short of 20 dB
of baseband rejection there (a receiver transient run on 3632c33 outside the sign-off; ss,
ff and 85 C not run); the sign-off's phase sweep runs at 600 MHz only and does not show it.
The whole sign-off took 100.8 CPU minutes against 100, and 112.8 in a second run of the
same circuits (below).

The project adds rows of its own:

| Row | Limit | tt | ss | ff | Worst at | Status |
|---|---|---|---|---|---|---|
| tia_startup_cg, CG TIA output common mode settled | at most 10 us | 0.78 | 1.16 | 0.47 | ss, -40 C | met |
| tia_startup_cs, CS TIA output common mode settled | at most 10 us | 0.78 | 1.16 | 0.47 | ss, -40 C | met |
| canceller_p_headroom, cells' P halves, least V_SD - V_DSsat | at least 0 V | 0.495 | 0.585 | 0.380 | ff | met |
| canceller_n_headroom, cells' N halves, least V_DS - V_DSsat | at least 0 V | 0.120 | 0.115 | 0.087 | ff | met |
| canceller_stage_headroom, drive stages, least V_DS - V_DSsat | at least 0 V | 0.365 | 0.363 | 0.358 | ff | met |
| canceller_enable_settling, CG current within 1% after CEN rises | at most 1 us | 0.228 | 0.416 | 0.002 | ss | met |
| canceller_code_settling, CG current within 1% after a 16-unit bit toggles | at most 1 us | 0.287 | 0.413 | 0.110 | ss | met |
| canceller_phase_rejection, least AC rejection over 24 leakage phases | at least 20 dB | 28.1 | 29.6 | 27.4 | ff | met |
| canceller_axis_angle, I+ to Q+ angle's departure from 90 degrees at 0.5 and 1.1 GHz | at most 15 deg | 2.4 | 2.0 | 3.9 | ff | met |
| canceller_power_worst_code, power at the sweep's heaviest code | at most 55 mW | 54.05 | | | tt | met |
| nf_leakage_phase, DSB noise figure with the leakage at 90, 180 and 270 degrees, 27 and 85 C | at most 7 dB | 8.05 | 8.29 | 8.25 | ss, 85 C | unmet, pending |
| rc_cs_current, CS current, core extracted with resistance against the schematic | at most 2% | 0.65 | 0.50 | 1.05 | ff | met |
| rc_cs_path, CS-path signal at 525 MHz, the same comparison | at most 0.2 dB | 0.35 | 0.32 | 0.43 | ff | unmet, pending |
| rc_cs_finger_spread, spread of the 160 CS finger currents, resistance extracted | at most 2% | 0.68 | 0.61 | 0.77 | ff | met |

The nf_leakage_phase row solves the code for each phase from one set of AC readings at
RFIN and takes the noise figure at it with the trim and TIA noise of the test code, at 27
and 85 C. The three rc rows come from `benches/rcheck.py` in
`signoff/lnta_core_rc.toml`, which extracts the core with resistance and compares it with
the same deck on the schematic core. The receiver's benches stay on the capacitance-only
extraction. The CS path loses 0.32 to 0.43 dB there, of which about 0.19 dB is the drawn
capacitance that the capacitance-only extraction carries too, and the rest the source
strips' own diffusion and licon resistance, which no routing removes
(`doc/design_notes.rst`, Drawn core).

The drawn core is 65.6 by 53.2 um (3488 um2). Five faults are planted, each a patch that
the sign-off applies to a copy, and CI d3aae43 caught all five. The TIA's Miller
capacitors drawn a tenth as wide took the common-mode margin to 17.1 degrees. The DC
return sink's source wired to VSS, which shorts its degeneration, took S11 to -3.0 dB.
That fault also moves the model. Run on its own at tt on the code of commit 0236d69, it
took the model's NF from 5.93 to 11.9 dB and its gain from 25.1 to 18.7 dB, against
16.8 dB from the receiver transient. The canceller's inverter with its coupling capacitor
left out floats its load resistor and integrates, which moves the I- drive by about 50
degrees, and took the phase sweep's worst rejection to -7.0 dB (tt), -9.8 dB (ss) and
-12.4 dB (ff). The CG device drawn without its deep n-well shorted RFIN to the substrate,
which LVS refused. The via1 and via2 of one CS half's source bus left out, so that its
sources reach vss through metal1 and the tap walls, took the CS finger spread to 18.1 to
21.5% with resistance extracted. Peplex has no logic, so it has no RTL, no OpenROAD flow
and no logic fault.

## Sign-off

The project needs `signoff` (version 1.6c on this machine), which judges every locked row
of the specification on the project's benches at the three corners. Only a run whose last
line reads SIGNOFF PASS is signed off. Until then the verdict is SIGNOFF OPEN at best,
and every row that is not met, and every part not built yet, stands in `signoff/pending`
with its reason, which CI prints.

CI d3aae43 ran the three configurations two simulations at a time (`-j 2`) on this
8-core machine. `signoff run signoff/peplex.toml` took 2963 s of wall time and
92.7 CPU minutes, `signoff/lnta_core.toml` 16 s and 0.5, and
`signoff/lnta_core_rc.toml` 276 s and 7.7, so 100.8 CPU minutes in all
against the 100 that keep the whole run inside 120 minutes on a 2-core machine. The
totals are those that `/usr/bin/time` printed in `.ci/run`, user and system time
together. A command bench prints its own CPU minutes, simulators included, and the rest
of each configuration's total, its decks, faults on decks, extraction and signoff's own
work, stands in one row, so the table adds up to the totals.

| Configuration | Bench | Kind | What it runs | Runs | CPU minutes |
|---|---|---|---|---|---|
| peplex | cgnr | command | code solve in the LNTA deck, production trim through the simulated tester with the canceller on, then one transient with the two current tones | 8 | 35.6 |
| peplex | enable | command | CEN and then the 16-unit bits stepped at the test code with the LO static, 10 us | 3 | 1.8 |
| peplex | leak | command | code solve and AC trim search, leakage alone, both axes, solve, refinement, the duplex run, and the one-cell canceller deck | 3 | 11.2 |
| peplex | model | command | the model's block simulations (LNTA deck, TIA deck, power sweeps) and one 60 ns receiver transient | 3 | 4.9 |
| peplex | nf | command | code solve and refinement in the LNTA deck, AC trim search, .noise of the LNTA and canceller at RF harmonics and of the TIAs, folded by the model; at 27 and 85 C the same at the codes for the leakage at 90, 180 and 270 degrees, and again at LO 1.0 GHz with the test code | 9 | 13.4 |
| peplex | phase | command | AC at RFIN on the LNTA deck: each bank's zero and known code, then the code solved and refined at 24 leakage phases, the supply at the heaviest codes; a 40 ns receiver transient at the code that draws the most, and at tt the leakage at the worst phase off and on | 3 | 6.4 |
| peplex | rx | command | code solve and AC trim search in the LNTA and TIA decks, operating point, one 60 ns receiver transient with the -60 dBm tone | 3 | 4.7 |
| peplex | fault inverter_coupling_capacitor_left_out | command | phase on the inverter's patch | 3 | 6.6 |
| peplex | s11, stab, start, the faults on stab and s11, extraction and signoff's own work | deck | the decks' runs (3, 6 and 6, and 6 and 3 under the faults), the core's extraction, DRC and LVS | | 8.0 |
| lnta_core | lnta_s11, the deep n-well fault, extraction and signoff's own work | deck | `benches/s11.sp` on the core's extraction (3 runs), DRC, LVS and the fault's LVS | | 0.5 |
| lnta_core_rc | rcheck | command | operating point and AC at 525 MHz of the LNTA with the core extracted with resistance, and again with the schematic core | 3 | 2.0 |
| lnta_core_rc | fault cs_source_vias_left_out | command | rcheck on the source-via patch | 3 | 1.8 |
| lnta_core_rc | lnta_s11, extraction and signoff's own work | deck | `benches/s11.sp` on the core extracted with resistance (3 runs), DRC, LVS and both extractions | | 4.0 |
| all | | | | | 100.8 |

The sign-off is 0.8 CPU minutes over its budget in that run. A second run of `.ci/run` on
commit 258d343, whose circuits and benches simulate as those of d3aae43 (it adds comments,
a docstring and a guard that the runs never reach), printed the same 104 figures and took
112.8 CPU minutes (104.7, 0.5 and 7.6), cgnr alone 50.3 against 35.6, so the CPU time of
the same sign-off moves by about a tenth from run to run on this machine. The nf bench's
runs at the three leakage phases cost about 1.8 CPU minutes. Reading only the antenna's
noise at the harmonics of the nf bench's LO 1.0 GHz run, whose figure needs no
contributors, would save about half a minute, going by the time that ngspice spent
writing the contributions in one nf run at tt, and solving the code on the positive banks
first, which needs half of the AC reads at the test code, more. This is unmet and stands
in `signoff/pending`.

## Getting started

On a fresh machine of this kind (ngspice 45, Magic, netgen, signoff and the SKY130 kit
under `$PDK_ROOT`), two commands do all the set-up and run the work:

| Command | What it does |
|---|---|
| `make leak` | builds the gm/ID tables, then runs the whole receiver at tt: leakage cancelled, the -60 dBm tone received, power |
| `make test` | builds a Python environment in `build/venv` and the gm/ID tables, then runs the tests |

`make layout` draws the LNTA core into `build/gds/lnta_core.gds` and its picture into
`doc/lnta_core.png`. `make plots` runs the datasheet's sweeps at tt and the phase sweep at
each corner, and draws its plots into `doc/` (about 50 CPU minutes). `bash .ci/run` is what CI runs: the packages,
`make test`, `make layout`, `signoff run` on each configuration in `signoff/` (the
receiver, the drawn core, and the drawn core extracted with resistance), and the
pending list. `make signoff` runs the sign-off of the receiver alone. From PyPI the
project takes pytest, gdstk and matplotlib (`requirements.txt`); NumPy comes with the
machine's Python 3.11.

## Blocks, model and documents

| Block | File | Contents |
|---|---|---|
| lnta_core | `circuits/lnta_core.spice`, drawn by `layout/lnta_core.py` | CG device in a deep n-well, CS device of 160 fingers of 5 um and its cascode split about it on metal2 to metal4 buses, poly loads |
| lnta | `circuits/lnta.spice` | core, the gate resistances of its devices, RFIN DC return sink, CG gate and CS gate bias, C_eq, output DC blocks |
| canceller | `circuits/canceller.spice` | four banks of 5 bits of complementary current-reuse cells, one bank a sign of each axis; an integrator for the Q+ drive, an inverter for the I- drive and an integrator on it for the Q- drive; bit enables and sign |
| mixer | `circuits/mixer.spice` | four NMOS switches with their gate resistance, and LO drivers; 25 ohm switches on the CG side, 15 ohm on the CS side |
| tia | `circuits/tia.spice` | two-stage Miller OTA with CMFB (`tia`), CS and trimmed CG versions |
| combiner | `circuits/combiner.spice` | 0.5 kOhm poly arms, CS polarity swapped |
| bias | `circuits/bias.spice` | constant-gm beta multiplier, start-up, mirrors, baseband common mode |
| peplex | `circuits/peplex.spice` | top level with the macro pins |

The model (`peplex/model.py`) gives conversion gain, DSB noise figure and the effective
out-of-band IIP3 from one corner's block figures. Its noise figure is the
noise-cancelling expression of "Low-Noise Active Cancellation of Transmitter Leakage and
Transmitter Noise in Broadband Wireless Receivers for FDD/Co-Existence" (Section III-B,
equation (9)), with complex transfers at each band that the 4-phase mixer folds onto
baseband, the mixer's harmonic shunt (R_sh of a 4-phase passive mixer) and the
canceller's noise at RFIN, where ours injects. Its triple beat is
equation (12) of Section III-C and its IIP3 equation (13). The model bench writes the
parameters it used to `model_parameters.json` in its run folder. The nf bench folds with
the same code.

Other Python in `peplex/`: gm/ID tables (`gmid.py`, `make tables`), tone measurement
(`tone.py`), settling and step measurement (`settle.py`), noise contributors
(`shares.py`), the canceller code solve on the pair of banks that keeps its signs
(`solve.py`), and the production trim and its
tester interface (`trim.py`, with `spicetester.py` driving an ngspice session). Test
inputs the project wrote are in `tests/cases/` and the planted faults in `tests/faults/`.

`doc/datasheet.rst` is the datasheet, `doc/tester_procedure.rst` tells a production
tester how to run the trim, `doc/design_review.rst` holds the reviews and
`doc/design_notes.rst` the failures met on the way. The PNG plots in `doc/` are made by
`doc/plots.py` (`make plots`) and `layout/lnta_core.py` (`make layout`).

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
        +-- canceller output <--||-- REPLICA (PMOS pairs; I axis R-degenerated, Q axis C-degenerated)
bias: beta multiplier + start-up --> every block; TRIM[3:0] --> CG TIA R_F and C_F banks
```

## Results

Figures from the CI run of commit 8967b65 on 2026-12-20 (`bash .ci/run` on a clean
clone with an empty HOME), where `signoff run signoff/peplex.toml` ended SIGNOFF OPEN and
`signoff run signoff/lnta_core.toml` ended SIGNOFF PASS. Every transistor figure comes
from ngspice with the LNTA core extracted from its layout (capacitance only) and the
other blocks on their schematics with estimated wire loads. The noise figure is an
estimate from .noise folded over the 4-phase mixer's harmonics by the model, and the
model's rows come from the model bench. Each column gives the worst value at that
corner, over its temperatures where the row names them, and over the five mismatch
samples for the mismatch row. `doc/datasheet.rst` has the same figures and the curves.

| Row | Limit | tt | ss | ff | Worst at | Status |
|---|---|---|---|---|---|---|
| gain, conversion gain to the I output | at least 20 dB | 24.62 | 25.08 | 23.51 | ff | met |
| s11, worst from 0.4 to 1.0 GHz | at most -7 dB | -9.60 | -9.41 | -9.30 | ff | met |
| nf, DSB noise figure at -40, 27 and 85 C | at most 7 dB | 6.93 | 7.07 | 7.01 | ss, 85 C | unmet, pending |
| cg_rejection, CG-noise rejection after trim | at least 15 dB | 29.5 | 36.2 | 25.5 | ff | met |
| cg_rejection_mismatch, five samples | at least 15 dB | 24.5 | | | tt, sample 1 | met |
| leak_rejection, canceller on against off | at least 20 dB | 35.6 | 33.3 | 30.5 | ff | met |
| power, canceller on | at most 55 mW | 49.6 | | | tt | met |
| duplex_typical, tone gain with the leakage cancelled | at least 20 dB | 24.63 | | | tt | met |
| duplex, the same at every corner | at least 20 dB | 24.63 | 25.08 | 23.50 | ff | met |
| tia_dm_stability, differential phase margin | at least 45 deg | 75.2 | 75.1 | 76.0 | ss, 85 C | met |
| tia_cm_stability, common-mode phase margin | at least 45 deg | 75.0 | 76.1 | 74.4 | ff, -40 C | met |
| bias_startup_time | at most 10 us | 0.79 | 1.16 | 0.47 | ss, -40 C | met |
| bias_startup_level | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | | met |
| model_agreement, model against the receiver transient | at most 1 dB | 0.50 | 0.23 | 0.88 | ff | met |
| iip3_effective, stretch (model) | at least +10 dBm | +3.4 | -1.3 | +9.96 | ss | unmet, gates nothing |
| canceller_nf_penalty, stretch (model) | at most 1 dB | 0.98 | 0.89 | 1.12 | ff | unmet at ff, gates nothing |
| lnta_s11, S11 of the extracted LNTA (lnta_core configuration) | at most -7 dB | -9.60 | -9.41 | -9.30 | ff | met |

The noise figure meets 7 dB at -40 and 27 C at every corner and at 85 C at tt, and
misses it at 85 C at ss and ff after the three attempts recorded in
`doc/design_notes.rst`. The model's own figure is 5.93 dB (tt, 27 C), 5.19 dB (ss,
-40 C) and 6.67 dB (ff, 85 C), 0.23 to 0.34 dB below the nf bench at the same points,
because it leaves out the bias networks, the cascode and the gate resistances.

Two limits of the design lie outside the locked rows, and both stand in
`signoff/pending`. With the 500 MHz trim code the noise figure reaches 7.01 dB at LO
1.0 GHz at tt and 27 C. And over the leakage's phase the canceller's Q axis runs out
between 240 and 270 degrees, where -20 dBm of leakage is cancelled by only 13.4 to
17.7 dB at RFIN (AC, tt), against 22 to 45 dB at other phases. Both come from
`make plots` and are in `doc/datasheet.rst`.

The project adds rows of its own:

| Row | Limit | tt | ss | ff | Worst at | Status |
|---|---|---|---|---|---|---|
| tia_startup_cg, CG TIA output common mode settled | at most 10 us | 0.79 | 1.16 | 0.47 | ss, -40 C | met |
| tia_startup_cs, CS TIA output common mode settled | at most 10 us | 0.79 | 1.16 | 0.47 | ss, -40 C | met |
| canceller_tail_headroom, least V_DS - V_DSsat | at least 0 V | 0.080 | 0.047 | 0.107 | ss | met |
| canceller_pair_headroom, least V_DS - V_DSsat | at least 0 V | 0.297 | 0.493 | 0.100 | ff | met |
| canceller_enable_settling, CG current within 1% after CEN rises | at most 1 us | 0.131 | 0.195 | 0.135 | ss | met |
| canceller_code_settling, CG current within 1% after a 16-unit bit toggles | at most 1 us | 0.178 | 0.229 | 0.182 | ss | met |

The drawn core is 64.7 by 50.2 um (3244 um2). Three faults are planted, each a patch
that the sign-off applies to a copy, and CI 8967b65 caught all three. The TIA's Miller
capacitors drawn a tenth as wide took the common-mode margin to 17.0 degrees. The CG
device drawn without its deep n-well shorted RFIN to the substrate, which LVS refused.
The DC return sink's source wired to VSS, which shorts its degeneration, took S11 to
-3.1 to -3.5 dB. That fault also moves the model. Run on its own at tt on the code of
commit 0236d69, it took the model's NF from 5.93 to 11.9 dB and its gain from 25.1 to
18.7 dB, against 16.8 dB from the receiver transient. Peplex has no logic, so it has no
RTL, no OpenROAD flow and no logic fault.

## Sign-off

The project needs `signoff` (version 1.6c on this machine), which judges every locked row
of the specification on the project's benches at the three corners. Only a run whose last
line reads SIGNOFF PASS is signed off. Until then the verdict is SIGNOFF OPEN at best,
and every row that is not met, and every part not built yet, stands in `signoff/pending`
with its reason, which CI prints.

CI 8967b65 took 1595 s of wall time for `signoff run signoff/peplex.toml` and 15 s for
`signoff run signoff/lnta_core.toml` on an 8-thread machine, four simulations at a time
(`-j 4`). They used 101.3 and 0.7 CPU minutes, against the 100 that keep the whole run
inside 120 minutes on a 2-core machine, so the CPU budget is missed by 2 minutes and
stands in `signoff/pending`. The same benches vary with the machine's load from day to
day: an hour earlier the CI run of d4a4420 took 134.4 CPU minutes for the receiver, with
a cgnr run at 8.4 CPU minutes against 5.8 here. The model bench adds 7.7, and the changes
made to pay for it (rx reads after 20 ns, cgnr's two extra transients at ss dropped,
nf's code solve in its own deck) saved about 5.

| Bench | Kind | What it runs | Runs | CPU minutes |
|---|---|---|---|---|
| rx | command | code solve from AC at RFIN, operating point, one 60 ns receiver transient with the -60 dBm tone | 3 | 4.3 |
| s11 | deck | AC from 0.4 to 1.0 GHz, pad, canceller at full scale, each mixer with one phase on | 3 | 0.2 |
| nf | command | code solve and refinement in the LNTA deck, .noise of the LNTA and canceller at RF harmonics and of the TIAs, folded by the model | 9 | 5.5 |
| cgnr | command | production trim through the simulated tester, then one transient with the two current tones | 8 | 46.3 |
| leak | command | leakage alone, both axes, solve, refinement, the duplex run, and the one-cell canceller deck | 3 | 22.5 |
| stab | deck | loop gains of the CG TIA at TRIM 0 and 15 and of the CS TIA behind the LNTA and the mixers, differential and common mode | 6 | 2.5 |
| start | deck | supply ramps of 1 us and 1 ms with the bias, one CG and one CS TIA | 6 | 5.6 |
| enable | command | CEN and then the 16-unit bits stepped at the test code with the LO static, 10 us | 3 | 1.9 |
| model | command | the model's block simulations (LNTA deck, TIA deck, power sweeps) and one 60 ns receiver transient | 3 | 7.7 |
| faults | deck | stab on the Miller-width patch, s11 on the sink patch | 6 and 3 | 6.7 in all |
| lnta_s11 | deck | `benches/s11.sp` in the lnta_core configuration, after its DRC, LVS and extraction | 3 | 0.7 in all |

The command benches print their own CPU minutes, simulators included. A deck's figure is
the span of its run folder's files, each run being one ngspice thread. The 8 runs of
cgnr are one a corner and five mismatch samples at tt. A run costs less CPU time when
fewer runs share the machine: rx at tt took 2.2 CPU minutes run alone here, against 2.8
with six runs beside it.

## Getting started

On a fresh machine of this kind (ngspice 45, Magic, netgen, signoff and the SKY130 kit
under `$PDK_ROOT`), two commands do all the set-up and run the work:

| Command | What it does |
|---|---|
| `make leak` | builds the gm/ID tables, then runs the whole receiver at tt: leakage cancelled, the -60 dBm tone received, power |
| `make test` | builds a Python environment in `build/venv` and the gm/ID tables, then runs the tests |

`make layout` draws the LNTA core into `build/gds/lnta_core.gds` and its picture into
`doc/lnta_core.png`. `make plots` runs the datasheet's sweeps at tt and draws its plots
into `doc/` (about 40 CPU minutes). `bash .ci/run` is what CI runs: the packages,
`make test`, `make layout`, `signoff run` on each configuration in `signoff/`, and the
pending list. `make signoff` runs the sign-off of the receiver alone. From PyPI the
project takes pytest, gdstk and matplotlib (`requirements.txt`); NumPy comes with the
machine's Python 3.11.

## Blocks, model and documents

| Block | File | Contents |
|---|---|---|
| lnta_core | `circuits/lnta_core.spice`, drawn by `layout/lnta_core.py` | CG device in a deep n-well, CS device of 160 fingers of 5 um and its cascode split about it on metal2 to metal4 buses, poly loads |
| lnta | `circuits/lnta.spice` | core, the gate resistances of its devices, RFIN DC return sink, CG gate and CS gate bias, C_eq, output DC blocks |
| canceller | `circuits/canceller.spice` | 5 bits plus sign per axis, PMOS pairs with balancing sinks |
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
baseband and the canceller's noise at RFIN, where ours injects. Its triple beat is
equation (12) of Section III-C and its IIP3 equation (13). The model bench writes the
parameters it used to `model_parameters.json` in its run folder. The nf bench folds with
the same code.

Other Python in `peplex/`: gm/ID tables (`gmid.py`, `make tables`), tone measurement
(`tone.py`), settling and step measurement (`settle.py`), noise contributors
(`shares.py`), the canceller code solve (`solve.py`), and the production trim and its
tester interface (`trim.py`, with `spicetester.py` driving an ngspice session). Test
inputs the project wrote are in `tests/cases/` and the planted faults in `tests/faults/`.

`doc/datasheet.rst` is the datasheet, `doc/tester_procedure.rst` tells a production
tester how to run the trim, `doc/design_review.rst` holds the reviews and
`doc/design_notes.rst` the failures met on the way. The PNG plots in `doc/` are made by
`doc/plots.py` (`make plots`) and `layout/lnta_core.py` (`make layout`).

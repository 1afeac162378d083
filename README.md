# Peplex

Peplex is a 0.4 to 1.0 GHz receiver front end for a software-defined radio transceiver
on SKY130, delivered as a hard macro. A noise-cancelling CG/CS low-noise transconductance
amplifier (LNTA) takes the antenna current, and an active canceller driven by a replica
of the transmitter injects a current at the LNTA input that nulls the transmitter leakage
before any gain. Each LNTA output feeds a 4-phase passive current-mode mixer and two TIAs,
and a resistor network adds the CG and CS outputs with the polarity that cancels the CG
device's noise. A production trim sets the CG-to-CS weight. All circuits are hand-written
ngspice netlists sized from gm/ID tables of nfet_01v8 and pfet_01v8.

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

Figures from the CI run of commit 74b2c8d on 2026-12-20 (`bash .ci/run` on a clean clone,
`signoff run signoff/peplex.toml`, verdict SIGNOFF OPEN). Every figure comes from the
schematic with estimated wire loads. The noise figure is an estimate from .noise folded by
the first cut of the model's 4-phase folding. Each column gives the worst value at that
corner, over its temperatures where the row names them, and over the five mismatch
samples for the mismatch row.

| Row | Limit | tt | ss | ff | Worst at | Status |
|---|---|---|---|---|---|---|
| gain, conversion gain to the I output | at least 20 dB | 24.30 | 24.81 | 23.20 | ff | met |
| s11, worst from 0.4 to 1.0 GHz | at most -7 dB | -10.86 | -10.66 | -10.36 | ff | met |
| nf, DSB noise figure at -40, 27 and 85 C | at most 7 dB | 7.90 | 8.13 | 8.03 | ss, 85 C | unmet, pending |
| cg_rejection, CG-noise rejection after trim | at least 15 dB | 32.0 | 24.6 | 42.1 | ss | met |
| cg_rejection_mismatch, five samples | at least 15 dB | 26.6 | | | tt, sample 1 | met |
| leak_rejection, canceller on against off | at least 20 dB | 35.6 | 33.3 | 34.5 | ss | met |
| power, canceller on | at most 55 mW | 38.9 | | | tt | met |
| duplex_typical, tone gain with the leakage cancelled | at least 20 dB | 24.32 | | | tt | met |
| duplex, the same at every corner | at least 20 dB | 24.32 | 24.82 | 23.18 | ff | met |
| tia_dm_stability, differential phase margin | at least 45 deg | 66.7 | 66.4 | 67.9 | ss, -40 C | met |
| tia_cm_stability, common-mode phase margin | at least 45 deg | 72.5 | 73.4 | 72.0 | ff, -40 C | met |
| bias_startup_time | at most 10 us | 0.74 | 1.10 | 0.44 | ss, -40 C | met |
| bias_startup_level | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | | met |
| model_agreement (model against transistors) | at most 1 dB | | | | | no bench yet, pending |
| iip3_effective, stretch (model) | at least +10 dBm | | | | | no bench yet |
| canceller_nf_penalty, stretch (model) | at most 1 dB | | | | | no bench yet |

The project adds four rows of its own, from the second reading of the plan:

| Row | Limit | tt | ss | ff | Worst at | Status |
|---|---|---|---|---|---|---|
| tia_startup_cg, CG TIA output common mode settled | at most 10 us | 0.74 | 1.10 | 0.44 | ss, -40 C | met |
| tia_startup_cs, CS TIA output common mode settled | at most 10 us | 0.74 | 1.10 | 0.44 | ss, -40 C | met |
| canceller_tail_headroom, least V_DS - V_DSsat | at least 0 V | 0.081 | 0.047 | 0.105 | ss | met |
| canceller_pair_headroom, least V_DS - V_DSsat | at least 0 V | 0.313 | 0.489 | 0.080 | ff | met |

The whole `signoff run signoff/peplex.toml` took 802 s of wall time and 90.1 CPU minutes
on an 8-thread machine, and the whole of `.ci/run` 885 s and 91.5 CPU minutes.

## Sign-off

The project needs `signoff` (version 1.6c on this machine), which judges every locked row
of the specification on the project's benches at the three corners. Only a run whose last
line reads SIGNOFF PASS is signed off. Until then the verdict is SIGNOFF OPEN at best,
and every row that is not met, and every part not built yet, stands in `signoff/pending`
with its reason, which CI prints.

## Getting started

On a fresh machine of this kind (ngspice 45, signoff and the SKY130 kit under `$PDK_ROOT`),
two commands do all the set-up and run the work:

| Command | What it does |
|---|---|
| `make leak` | builds the gm/ID tables, then runs the whole receiver at tt: leakage cancelled, the -60 dBm tone received, power |
| `make test` | builds a Python environment in `build/venv` and the gm/ID tables, then runs the tests |

`bash .ci/run` is what CI runs: the packages, `make test`, `signoff run` on each
configuration in `signoff/`, and the pending list. `make signoff` runs the sign-off alone.
From PyPI the project takes pytest (`requirements.txt`); NumPy comes with the machine's
Python 3.11.

## Blocks and benches

| Block | File | Contents |
|---|---|---|
| lnta_core | `circuits/lnta_core.spice` | CG device, cascoded CS device, poly loads |
| lnta | `circuits/lnta.spice` | core, RFIN DC return sink, CG gate and CS gate bias, C_eq, output DC blocks |
| canceller | `circuits/canceller.spice` | 5 bits plus sign per axis, PMOS pairs with balancing sinks |
| mixer | `circuits/mixer.spice` | four NMOS switches, LO drivers |
| tia | `circuits/tia.spice` | two-stage Miller OTA with CMFB (`tia`), CS and trimmed CG versions |
| combiner | `circuits/combiner.spice` | 1 kOhm poly arms, CS polarity swapped |
| bias | `circuits/bias.spice` | constant-gm beta multiplier, start-up, mirrors, baseband common mode |
| peplex | `circuits/peplex.spice` | top level with the macro pins |

| Bench | Kind | What it runs | Runs | CPU minutes |
|---|---|---|---|---|
| rx | command | code solve from AC at RFIN, operating point, one 80 ns receiver transient with the -60 dBm tone | 3 | 6.0 |
| s11 | deck | AC from 0.4 to 1.0 GHz, pad, canceller at full scale, each mixer with one phase on | 3 | 0.4 |
| nf | command | .noise of the LNTA and canceller at RF harmonics and of the TIAs, folded | 9 | 5.0 |
| cgnr | command | production trim through the simulated tester, then one transient with the two current tones | 8 | 53.0 |
| leak | command | leakage alone, both axes, solve, refinement, the duplex run, and the one-cell canceller deck | 3 | 18.3 |
| stab | deck | loop gains of the CG TIA at TRIM 0 and 15 and of the CS TIA, differential and common mode | 6 | 1.8 |
| start | deck | supply ramps of 1 us and 1 ms with the bias, one CG and one CS TIA | 6 | 5.5 |

The command benches print their own CPU minutes, simulators included. A deck's figure is
the sum of its runs' wall times, each run being one ngspice thread, taken from the run
folders of the same sign-off run. The 8 runs of cgnr are one a corner and five mismatch
samples at tt. A run costs less CPU time when fewer runs share the machine: rx at tt took
1.5 CPU minutes run alone here, against 2.1 within the sign-off.

Python in `peplex/`: gm/ID tables (`gmid.py`, `make tables`), tone measurement (`tone.py`),
the canceller code solve (`solve.py`), the production trim and its tester interface
(`trim.py`, with `spicetester.py` driving an ngspice session), and the first cut of the
4-phase noise folding (`fold.py`). `doc/design_review.rst` holds the review of the plan and
`doc/design_notes.rst` the failures met on the way.

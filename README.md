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

RESULTS_TABLE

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
From PyPI the project takes gdstk, matplotlib and pytest (`requirements.txt`); NumPy comes
with the machine's Python 3.11.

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

BENCH_TABLE

Python in `peplex/`: gm/ID tables (`gmid.py`, `make tables`), tone measurement (`tone.py`),
the canceller code solve (`solve.py`), the production trim and its tester interface
(`trim.py`, with `spicetester.py` driving an ngspice session), and the first cut of the
4-phase noise folding (`fold.py`). `doc/design_review.rst` holds the review of the plan and
`doc/design_notes.rst` the failures met on the way.

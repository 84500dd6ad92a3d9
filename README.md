# Nenmix

Nenmix sizes double-balanced Gilbert-cell downconversion mixers from equations and gm/ID tables, and builds the sized cell through schematic, layout, extraction and sign-off. Its first product is an inductorless mixer on SKY130 for a 2.4 GHz sensor-link receiver with a 10 MHz low IF. The cells `mixer_core`, `ptat_reference` and the top cell `mixer` are built and clean in DRC and LVS. Sign-off simulates the conversion gain and the supply current of the joined extraction of `mixer` at the five corners and in 40 mismatch samples (`doc/benches.rst`). The gain misses its 8 dB at ss_cold, at -40 °C and 1.8 V with tt, ss and fs transistors, at the cold crossings at 1.62 V, and in many mismatch samples, and the benches of the noise figure, IIP3, IF bandwidth and feedthrough are not written yet, so sign-off ends `SIGNOFF OPEN` with those rows in `signoff/pending`. The sizer's gain model (commutation and current division over the LO period, with the wiring that `make annotate` extracts) predicts the gain within 0.5 dB of both benches at every corner, and `design/mixer.tcl` holds the first sized mixer unchanged until the resize (`doc/sizing.rst`).

The tool is a Tcl 8.6 package (`nenmix/`) with a command-line front end (`bin/nenmix`). It characterises the process into gm/ID tables, holds the hand equations of the mixer (`nenmix::equations`) and its gain model (`nenmix::gain`), writes SPICE netlists and ngspice decks, draws the layout with Magic's SKY130 device generators, and hands the result to `signoff`. Python with numpy serves only the independent checks in `checks/`: the layout check and the spectrum checker, which recomputes the bench's gain from its raw vectors.

## Prerequisites

`PDK_ROOT` (default `/opt/pdk`) holds `sky130A`, `PDK` is `sky130A`, and `PYTHON_EXE` (default `/opt/eda/bin/python3`) is a Python 3.11 with the `klayout` module. `ngspice`, `magic`, `netgen`, `klayout`, `signoff` and `tclsh` must be on the path, which `.ci/run` checks before it starts. Sign-off compares the project with the locked specification in `../shared/lock`, a folder beside the project's root, and reports the lock as not applicable where that folder is missing.

## Commands

On a fresh clone, two commands do all the work.

| command | what it does |
|---|---|
| `make` | the main job: the gm/ID tables, the sizer, the schematics, the layouts, the joined extraction, then `signoff run signoff/mixer.toml` |
| `make test` | installs the pinned Python packages of the checks, then runs the unit tests, the flow from source, the layout check, the core operating-point test, the PTAT reference benches, the whole sign-off run through `make signoff`, both sign-off benches alone on the schematic at the five corners (`build/sim/schematic.txt`), the headroom bench of `nenmix headroom` (`build/sim/headroom.txt`), `nenmix compare`, a check that `make` then has nothing left to do and that a change of `design/mixer.tcl` would redo every step, the proofs of the benches' short forms on the joined `mixer` (`tests/benches.test`), and the CPU times of one transient of the schematic and the joined `mixer_core` and of the joined `mixer`; the last line is `N passed, N failed` |

`bash .ci/run` installs the Debian packages that the tests use and then runs `make test`.

Every target of the Makefile is a file, so `make` redoes only the steps whose inputs changed and says `Nothing to be done` on an unchanged tree. A change to `design/mixer.tcl` redoes every step, and a change to any file of `nenmix/` redoes every step but the tables. Each step prints one line with its wall time (`make: sizing took N s of wall time`), and the project's own commands print a progress line at least every ten seconds while they run. Sign-off's own output is that of `signoff`. `make -n` lists only the first step after a changed file, because GNU make 4.4 does not follow a grouped target in a dry run.

Smaller targets: `make sizing` (`nenmix size`, which writes `build/mixer.sizing.tcl` and the prediction `build/mixer.prediction.tsv`, `doc/sizing.rst`), `make netlist`, `make layout` (the three cells, the top cell in `doc/top_cell.rst`), `make layoutcheck` (the guard ring rule on `mixer_core` and both rules on `mixer`, `doc/layout_check.rst`), `make optest`, `make toptest` (the top cell's operating point, coupling and IF pole at every corner), `make ptattest` (the PTAT reference on its schematic and its extracted netlist, `doc/ptat_reference.rst`), `make joined` (Magic's extraction of every cell into `build/extracted/` and `nenmix joinfingers` into `build/joined/`, the netlists that sign-off simulates), `make annotate` (`nenmix annotate -rounds 3`, which sizes, draws, extracts and writes the wiring capacitance of the named nets again until `build/annotate/mixer.parasitics.tsv` equals the committed `design/mixer.parasitics.tsv` that the sizer reads, at most three rounds, `doc/annotation.rst`), `make transienttimes` (`nenmix transienttimes`, the CPU time of a 0.8 µs transient of `mixer_core` at tt on the schematic, the joined and the per-finger netlist, and with `-views top` of the joined top cell, `doc/ci_budget.rst`), `make sim BENCH=conversion_gain CORNER=ss_cold` (one bench deck of `benches/` alone on the schematic at one corner, or at the five sign-off corners with `CORNER=all`, `doc/benches.rst`), `make compare` (the checker against every gain run of the last sign-off, the sizer's predicted gain and supply current against sign-off on the joined top cell and against both benches on the schematic, within 0.5 dB and 2 % at every corner, and its least V_DS - V_DS,sat against the headroom bench of `nenmix headroom` within 15 mV, each miss standing in `signoff/pending`), and `make tables`, which runs `nenmix gmid` to build the gm/ID and PNP tables of the fifteen process and temperature corners in `build/tables/` (`doc/tables.rst`). `nenmix help` lists every command, and `nenmix COMMAND -h` lists a command's options with their defaults.

Only a last line of `SIGNOFF PASS` from `signoff` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every figure not yet met and every part not yet built.

## Tools

| tool | version | use |
|---|---|---|
| Tcl | 8.6 (with tcltest) | the tool and its unit tests |
| ngspice | 45 | every simulation, in batch mode, one thread a run |
| Magic | 8.3 | layout, from the SKY130 device generators |
| netgen | 1.5 | LVS, through `signoff` |
| KLayout | 0.30 (Python module `klayout`) | DRC through `signoff`, and `checks/layout_check.py` |
| Python | 3.11 with numpy 2.4 and pytest 9.2 (`$PYTHON_EXE`) | own checks and their tests |
| signoff | 1.6 | the project's sign-off: DRC, LVS, extraction, specification rows and planted faults |
| SKY130 | sky130A under `$PDK_ROOT` | models from `libs.tech/combined/sky130.lib.spice` |

## Layout of the repository

| folder | contents |
|---|---|
| `nenmix/` | the Tcl package |
| `bin/` | `nenmix`, the front end |
| `design/` | the mixer's targets (`mixer.tcl`), the first cut the sizer starts from, the held first sized mixer (`first_sized.sizing.tcl`) and the annotated wiring capacitance (`mixer.parasitics.tsv`) |
| `benches/` | ngspice decks: the sign-off benches `conversion_gain.sp` and `supply_current.sp`, the study benches `headroom.sp` and `gain_split.sp`, and the operating-point decks |
| `checks/` | the layout check and the spectrum checker |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `tests/` | tcltest and pytest files, `cases/` (test inputs the project writes, with the cut tables in `cases/gmid/`), `fixtures/`, `faults/` |
| `doc/` | benches (`benches.rst`), CI budget (`ci_budget.rst`), the top cell and its picture (`top_cell.rst`, `mixer.png`), design review, first-cut sizing notes, the sizing and its prediction (`sizing.rst`), the back-annotation (`annotation.rst`), the PTAT reference (`ptat_reference.rst`), the gm/ID tables (`tables.rst`) and the equations (`equations.rst`) |

The specification is locked. `signoff/mixer.limits.toml` is an exact copy of the locked file, `signoff/pending` may only narrow the locked pending list, and `signoff run` compares both with the lock.

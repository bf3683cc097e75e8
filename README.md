# bamboo-tank

bamboo-tank sizes switched-tank LC VCOs on IHP SG13G2 low-voltage CMOS. Its first design is the clock oscillator of a 5 GHz wireline clock-recovery loop, a core of 4.5 to 6.0 GHz in eight sub-bands that runs from 1.2 V. The tool draws the core's cells from kit devices, writes their schematics and layouts, and hands them to the `signoff` command for DRC, LVS, extraction and the specification's rows over the tt, ss and ff corners.

## Release status

Nothing is signed off yet. The capacitor bank vco_bank and the core vco_core are laid out from the solved sizing, and both pass drc and lvs in `signoff run signoff/vco_core.toml`. The bank also passes pex and the project's own row bank_stress. `bamboo-tank size` models the inductor switch with R2 in series with L2, takes the pair's gm, gds and capacitances at each code's own current density, calibrates a term for each bank bit and inductor state on an extracted core's benches and solves the specification with the extracted core's wiring. Its best point misses four rows by 1.65 to 2.41 % in the model, and `bamboo-tank bands` prints the range budget that shows where the range goes (doc/sizing.rst). The calibration fitted on one benched core predicts another at most 1.70 % off on an edge, against the aim of 1 %, and the committed core, whose pair is half as wide, 3.91 % off. signoff judges every binding row at tt, ss and ff on the extracted core. `bamboo-tank verify` sets each prediction beside the extracted core's benches over the corners and 40 mismatch samples (doc/verify.rst). The run ends SIGNOFF OPEN. signoff/pending lists every row, part and fault still open, each with its reason.

## What you need

| Need | Where it comes from |
|---|---|
| Python 3.11 with venv and tkinter | the machine, found by scripts/find_python.sh |
| numpy, scipy, sympy, jinja2, matplotlib, pytest, klayout, pyyaml, cace 2.13.0 | PyPI, installed by the commands below |
| KLayout, xschem, ngspice, Magic, Netgen | the machine's EDA tools on PATH |
| IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` |
| `signoff` | the machine's sign-off command |

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list, and it is not a sign-off.

PyPI serves every Python package that the design documents name, so none was replaced by a nearer one.

CACE 2.13.0 installs from PyPI with the package, and it runs the core's datasheet with the ihp-sg13g2 kit here. `bamboo-tank emit` writes the datasheet build/cace/vco_core.yaml beside the benches, with one parameter for each bench at each corner of the specification and the rows of signoff/vco_core.toml as its limits. CACE 2.13.0 takes only xschem schematics as templates. Given a plain deck, it stops with "TODO: Implement substitution for spice templates!". So each template carries one deck of build/benches whole, and a script runs the bench's own analysis in CACE's run folder. `bamboo-tank verify` runs the corners of the schematic through CACE and checks CACE's figures against the same waveforms, and it runs the mismatch samples and any other netlist in batch ngspice. tests/test_datasheet.py runs CACE on the bias bench at tt in every test run. doc/verify.rst gives the figures of one CACE run.

## Quick start

Run the main job, which builds the bank and the core and runs sign-off on the default specification, on a fresh machine with:

```
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} && mkdir -p ~/.xschem && make venv && . .venv/bin/activate && make signoff
```

Set up and pass the tests with:

```
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} && mkdir -p ~/.xschem && make venv && . .venv/bin/activate && make test
```

`make venv` builds .venv on the first Python 3.11 that imports tkinter, as CACE imports it. It tries `python3.11`, `python3` and `python` on PATH and pyenv's 3.11, or the interpreter that you name in BAMBOO_TANK_PYTHON. Where none serves, it stops at once with one line that says what each candidate lacks. xschem needs the folder `~/.xschem` before it runs. CI runs `bash .ci/run`, which does both on a clean clone and prints the wall and CPU time of each step and the pending list. The whole of .ci/run has a budget of 110 CPU minutes. `python benchmarks/bench_cpu.py [--whole]` prints the CPU seconds of each core bench at tt and, with `--whole`, of a whole signoff run. `make signoff` takes about 80 CPU minutes, which signoff spreads over the machine's cores.

## Commands

| Command | What it does | Status |
|---|---|---|
| `bamboo-tank size specs/cdr_clock.toml --best build/sizing.json [--extracted FILE] [--calibrate VALUES --benched SIZING [--benched-extracted FILE]] [--out build/sizing.json]` | solves the tank and core over the corners with the extracted core's wiring, with the model calibrated on bench figures, and writes sizing.json when every row meets or the best point to `--best` | built |
| `bamboo-tank bands [build/sizing.json] [--png build/bands.png]` | prints the predicted sub-bands and writes the plot | built |
| `bamboo-tank emit --bank design/sizing.json [--out build/xschem/vco_bank.sch] [--netlist build/netlist/vco_bank.spice]` | writes the bank's xschem schematic and its netlist | built |
| `bamboo-tank emit design/sizing.json [--out build/xschem] [--netlist build/netlist/vco_core.spice] [--benches build/benches] [--spec specs/cdr_clock.toml] [--datasheet build/cace/vco_core.yaml]` | writes the core's schematic and symbols, its netlist, its benches and their CACE datasheet | built |
| `bamboo-tank layout [--bank design/sizing.json] [--out build/gds/vco_bank.gds] [--core build/gds/vco_core.gds] [--netlist build/netlist/vco_core.spice] [--bank-only]` | builds the bank layout, emits the core's netlist from the same sizing and draws the core around the bank, each with its KLayout generator | built |
| `bamboo-tank verify [--corners tt,ff,ss] [--mc 40] [--seed 1] [--codes LIST] [--netlist FILE] [--out build/verify] [--jobs N] SIZING` | runs the bands and start-up benches at the corners and on fixed-seed mismatch samples at the first corner, and writes build/verify/report.md with every prediction beside its simulated value and build/verify/bands.png | built |

The commands run in the order of the table. `size` writes build/sizing.json even where a row misses, as `--best` names it, and `bands` reads that file. `emit` and `layout` take the committed design/sizing.json by default.

Each command ends with one of these exit statuses.

| Status | Meaning |
|---|---|
| 0 | the command has done its work, and `verify` found every row and every check of the tool's own met |
| 1 | `size` solved but a row misses, or `verify` wrote its report and a row or a check of the tool's own misses, or a simulation of `verify` failed |
| 2 | bad input, with one message that names the file and field |
| 130 | the command was interrupted, and it stopped the simulations it had started |

A command checks every input before it writes anything. It stages all the outputs of one run and moves them into place together only when each is whole, so a failed or interrupted run keeps the last good files and never leaves views of two sizings side by side. `emit` and `verify` take specs/cdr_clock.toml from the folder you run them in unless you give `--spec`. `--help` shows each option's default.

This machine's default kit is another one, so set PDK=ihp-sg13g2 in every new shell, as the set-up commands of the quick start do. `bamboo-tank size` characterises the kit into its `--kit` folder, build/kit by default, the first time it runs there, which takes a few seconds.

The models that the sizing uses have their own entry points.

| Command | What it does |
|---|---|
| `python -m bamboo_tank.spec specs/cdr_clock.toml [--limits signoff/vco_core.limits.toml]` | checks the specification and compares it with the sign-off limits |
| `python -m bamboo_tank.kit --out build/kit` | runs the kit characterisation into build/kit |
| `python -m bamboo_tank.spiral --outer-diameter-um D --width-um W --spacing-um S --turns N --tap-turns T --frequency-ghz F --temperature-c T --out FILE` | writes the spiral's bench model |
| `python -m bamboo_tank.bank_ac build/extracted/vco_bank.spice design/sizing.json CORNER FOLDER` | compares equations (3) and (4) with an ac run of the extracted bank |
| `python -m bamboo_tank.reference staircase [--codes 0 7]` | compares the bands staircase with fixed-vtune transients of the built core |
| `python -m bamboo_tank.reference loop-gain [--code 4] [--vtune 0] [--bench G]` | gives the loop gain from the tank admittance about the balanced point, and compares the start-up bench's figure G with it |
| `python -m bamboo_tank.prediction collect FOLDER --out VALUES` | writes the per-code edges, Kvco and swing of a signoff run's bands benches into a values file |
| `python -m bamboo_tank.prediction compare SIZING VALUES [--rst FILE]` | prints each code's prediction beside the bench, and the misses of the tool's own check |
| `python -m bamboo_tank.extracted NETLIST [--out WIRING]` | prints the tank, tap, tune and varactor gate wiring of an extracted core and writes it as a wiring file |
| `python -m bamboo_tank.balance NETLIST` | checks outp against outn and tapp against tapn on an extracted core |

## Make targets

| Target | What it builds or runs |
|---|---|
| `make build` | the kit tables in build/kit, build/sizing.json, build/bands.png, the bank's and the core's layouts, and their schematics and netlists |
| `make layout` | the bank and core layouts, build/gds/vco_bank.gds and build/gds/vco_core.gds |
| `make layout-view` | doc/vco_core_layout.png, the committed picture of the core layout |
| `make views` | design/sizing.json and design/vco_bank.sch, the committed copies |
| `make guard-ring` | the project's guard-ring check on the rings of the bank and the pair |
| `make kit` | the kit tables only |
| `make sizing`, `make bands` | build/sizing.json, and its sub-bands with build/bands.png |
| `make venv` | .venv with the package, on a Python 3.11 that imports tkinter |
| `make test` | the build, then the test suite |
| `make emit` | the core's schematic, netlist, benches and CACE datasheet in build/ |
| `make extracted` | build/extracted/vco_core_folded.spice, the extracted core with its equal fingers folded, which the benches run |
| `make wiring` | design/wiring.json, the extracted core's wiring that `make sizing` and `make views` take, one round of the loop from layout back to sizing |
| `make balance` | the project's balance check of outp against outn and tapp against tapn on the extracted core |
| `make verify` | `bamboo-tank verify` on the extracted core at tt, ff and ss with 40 mismatch samples, which takes about an hour on 8 cores |
| `make signoff` | the build, the guard-ring check and `signoff run signoff/vco_core.toml` |

## Files

| Path | Contents |
|---|---|
| specs/cdr_clock.toml | the clock oscillator's specification |
| design/sizing.json | the solved sizing of the core and the bank, generated by `make views` |
| design/wiring.json | the wiring of the extracted core that the sizing takes, generated by `make wiring` |
| design/vco_bank.sch | bank schematic, generated by `make views` |
| layout/vco_bank.py | bank layout generator |
| layout/vco_core.py | core layout generator, drawn from the core's netlist |
| layout/drawing.py | drawing primitives that both generators share |
| layout/render_png.py | renders the core layout into doc/vco_core_layout.png |
| layout/check_guard_ring.py | guard-ring check |
| scripts/find_python.sh | finds the Python 3.11 with tkinter that `make venv` builds on |
| bamboo_tank/templates | the bench decks, the bank stress bench among them, and the schematic templates |
| tests/cases/prediction | the bench figures of the extracted core of commit 110d900, which design/sizing.json is calibrated on, the sizing that the benches ran and that core's wiring |
| tests/cases/calibration_extracted | the same for the third round's core of the first layout, which tests/test_held_out.py predicts from the other and fits to predict it |
| tests/cases/committed | the bench figures of the extracted core of design/sizing.json, against which tests/test_prediction.py holds its prediction |
| tests/cases/calibration | the schematic's bench figures of an earlier calibration, and the sizing that those benches ran |
| bamboo_tank/equations.py | the tank equations in sympy |
| bamboo_tank/spiral.py | the spiral model for the benches |
| bamboo_tank/kit.py | the kit characterisation and its table reader |
| bamboo_tank/fingers.py | folds the equal parallel fingers of an extracted netlist |
| bamboo_tank/balance.py | the tank balance check |
| bamboo_tank/layout.py | runs the layout generators for `bamboo-tank layout` |
| tests/cases/kit | a copy of the kit tables for the tests |
| signoff/vco_core.toml | sign-off configuration |
| signoff/vco_core.limits.toml | the specification, a locked copy |
| signoff/pending | open rows, parts and faults |
| tests/faults | planted faults, one patch each |
| doc/vco_bank.rst | the bank's user guide |
| doc/vco_core.rst | the core's user guide: its design, ports, decoder, sizes and layout |
| doc/models.rst | the specification reader, equations, spiral model and kit tables |
| doc/sizing.rst | the sizing model, its solved point and margins |
| design/vco_core.sch | the core schematic, generated by `make views` |
| doc/benches.rst | the core's benches, their comparisons and their figures at tt, ss and ff |
| bamboo_tank/verify.py | the verify command's runs, figures and report |
| bamboo_tank/datasheet.py | the CACE datasheet of the core, and the runs of CACE on it |
| doc/verify.rst | how to verify a sizing, and the report of the committed design |
| doc/design_review.rst | the project's review table |

Built files go to build/ and are never committed.

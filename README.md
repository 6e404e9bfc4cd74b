# hub-radix

## 1 Design

hub-radix sizes, netlists, lays out and signs off the current-mode pipeline stage (`cm_stage`) of a time-interleaved capture ADC on IHP SG13G2 at 1.2 V. The stage is a 1-bit current-mode slice with a nominal radix of 1.6, and twelve stages with a tail comparator resolve the 8-bit code of one slice. The sample-capture SRAM that sits beside the slices will be added later. The flow is a Python package (`hubradix`) driven by the Makefile, and every netlist and layout is built from source.

## 2 Set-up

Two commands are used on a fresh machine. Both create the Python environment `.venv` first when it is missing.

| command | result |
|---|---|
| `make` | the whole flow: environment, netlists, layout and sign-off |
| `make test` | environment and the pytest suite |

`make clean` removes `build/`.

## 3 Requirements

### 3.1 Tools

The tools below must be on the machine.

| tool | use |
|---|---|
| ngspice | batch simulation |
| KLayout | device PCells and DRC, with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) |
| Magic | extraction |
| Netgen | LVS |
| `signoff` | the project's sign-off |

The Makefile exports `PDK=ihp-sg13g2`, because the machine default names another kit and the models will not load without it. Every ngspice run gets its own folder with the kit's `.spiceinit`, one thread and a fixed seed.

### 3.2 Python packages

The package needs Python 3.11 or later. The versions are pinned in `pyproject.toml`, because the sizing search must write the same file on every machine, and `make` installs them from PyPI into `.venv`.

| package | version |
|---|---|
| numpy | 2.4.6 |
| scipy | 1.17.1 |
| optuna | 5.1.0 |
| jinja2 | 3.1.6 |
| gdstk | 1.0.2 |
| klayout | 0.30.12 |
| pytest (tests) | 9.2.0 |

Every ngspice run that the project starts is stopped after an hour and every KLayout PCell export after ten minutes, with a message that names the tool, the deck or script and the limit.

## 4 Sign-off

`signoff` is the project's sign-off. `make signoff`, which is part of `make`, runs `signoff run signoff/stage.toml` on the freshly built netlists and layout. The configuration includes the locked specification `signoff/stage.limits.toml`, which must not be edited. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failing items, and every one of them is listed in `signoff/pending`.

Besides the rows of the specification, `signoff/stage.toml` holds own rows of the stage: the memory of the held output, the MM and MD drain match (at most 10 mV), the saturation margin VDS - VDSAT of every signal-path device from the model's `vdss` (at least 0 mV, read through bench replicas because the extracted devices are renumbered) and the device stress. The transfer bench reports the gain, nonlinearity and supply whenever its levels were measured, and voids a run only when the run itself is broken (a missing node, data line or marker, a bias line that moved, the switch not on at the end of track).

The nearby bench finds the clocked switching point of the stage under test by bisection between 0.40 and 0.66 I_FS within one ngspice run. Each trial follows a decision 0 on a low input, and the own row `settling_nearby` holds the residue error 3.5 ns into the load's track window of the trials that decided 0 against its value after 30 ns.

Every bench deck records its own cost at the end of its run: ngspice's counters in `rusage.txt` and the CPU time of the ngspice process in its log. `make costs` reads the bench run folders of the last `signoff run` (the spec group and the planted faults), writes the generated cost table `doc/cost.rst` and prints the ngspice user time of the spec and fault groups. The tolerance study behind the simulator options of the benches is reported in "hub-radix sign-off cost and simulator tolerances". Its runs are made with `python -m hubradix.study`, which is not part of the flow.

CI runs `.ci/run`, which builds every netlist and layout from source, runs `make test`, the whole `signoff run` and `make costs`, and fails when any of them fails. It prints `signoff/pending` and the wall time at the end, also after a failure.

## 5 Repository

The repository is organised as shown below.

| folder | contents |
|---|---|
| `hubradix/` | the Python package (kit access, sizing, netlists, layout) |
| `design/` | committed sizing files (the first one is a hand sizing) |
| `views/` | committed small views of the stage, refreshed with `make views` |
| `benches/` | post scripts of the sign-off testbenches, whose decks are rendered into `build/benches/` |
| `signoff/` | sign-off configuration, copied limits files and `pending` |
| `tests/` | pytest suite, with own inputs in `cases/`, files from elsewhere in `fixtures/` and deliberate-bug patches in `faults/` |
| `doc/` | design review, the hand-sizing report, the sign-off cost study and the generated cost table |
| `build/` | generated output (GDS, run folders, sign-off reports), never committed |

## 6 Flow

`make netlists` renders the stage netlist (`build/views/cm_stage.spice`) and the transfer, memory, settle and nearby benches from `design/cm_stage.toml` through Jinja2 templates in `hubradix/netlist/templates/`. `make layout` exports the SG13_dev PCells through `klayout -zz`, places and wires them with gdstk and writes `build/gds/cm_stage.gds`. `signoff` then runs the kit's DRC, LVS by Magic and Netgen, RC extraction and the benches on the extracted netlist at the seven corners of the specification. The faults of `tests/faults/` are planted in copies by `signoff run`, as entered in `signoff/stage.toml`.

## 7 Status

`signoff/pending` lists every row and item that is not met or not built yet, with its reason and best figure.

# marginsizer

marginsizer sizes and proves a 94 GHz subharmonic mixer on IHP SG13G2 for the pixels of a millimetre-wave imaging array. The mixer follows the 94 GHz downconverter paper, section II.B: a 46 GHz LO drives an RC polyphase network whose I and Q outputs switch two stacked npn13G2 quads, so the RF is mixed down to a 2 GHz IF at twice the LO frequency. The Python package `marginsizer` turns a specification input into device sizes, netlists and a predicted table, and every block it sizes is laid out and signed off.

The first block is the LO polyphase network, cell `lo_polyphase`. It is a single RC-CR stage of rppd resistors and cap_cmim capacitors, balanced at 46 GHz by omega R C = 1 with the drawn series capacitor alone, and drawn as a common-centroid ring with the SG13_dev PCells.

| Port | Direction | Meaning |
|---|---|---|
| LOP, LON | in | 46 GHz LO, DC at the lower quad's base bias |
| IP, IN | out | I phase, to the lower quad bases (low-pass branch, series R, shunt C to VSS) |
| QP, QN | out | Q phase, to the upper quad bases (high-pass branch, series C, shunt R to VBQ) |
| VBQ | in | base bias of the upper quad |

The second block is the mixer core, cell `shm_core`: the degenerated RF pair, both quads, rppd loads and emitter followers with sg13_hv_nmos tail, idle and follower legs, every device written from the sizes file. doc/mixer.rst describes it with its ports and its corner table.

The third block is the bias block, cell `bias_dist`: a threshold reference with its start-up path, sg13_hv_pmos and sg13_hv_nmos mirrors into the core's tail, idle and follower gates, a VBE replica for the RF base, strings for the two quad base biases and two spare sinks for the LNA. Three enables bring it up in order and hold every output at a defined off level in power-down. doc/bias.rst describes it with its ports, its power-up order and its rows. Neither the core nor the bias block has a layout until release 4, so signoff judges both on the schematic, with every mixer bench running `shm_core` through `lo_polyphase` on `bias_dist`.

| Port of bias_dist | Direction | Meaning |
|---|---|---|
| EN_REF, EN_BASE, EN_TAIL | in | 3.3 V enables, raised in this order |
| VRFB, LOI, LOQ | out | RF, lower quad and upper quad base biases |
| VGT, VGK, VGF | out | gates of the core's tail, idle device and follower legs |
| IBIAS_LNA0, IBIAS_LNA1 | out | 100 uA sinks for the LNA of the next release |
| VCC, VSS | supply | 3.3 V and ground |

## Set-up

The project needs ngspice, KLayout, Magic, Netgen, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), the sign-off command `signoff` and Python 3.11 as `python3`. Everything else is set up by the two commands that we use from the project's root:

```
make size    # sizes the polyphase, the mixer core and its bias block from design/spec.toml: design/sizes.toml, cells/, the predicted table
make test    # builds netlists and layouts, extracts them and runs the tests
```

Each of them creates the venv `.venv` on its first run and reuses it after that. That first run takes about 45 s, most of it in pip, which prints one line and then nothing until it is done. `make venv` took 44 s on six cores of this machine with pip's cache filled, with the packages that spicelib brings in on the working tree after commit 45d78ed, and 35 s at commit 45d78ed itself. A `PYTHON` without one of the project's packages stops the command at once with an error that names the missing module. Every package in the venv is pinned in `constraints.txt`, and the venv is installed again when `constraints.txt` or `pyproject.toml` changes. The layout targets run KLayout's own Python and need no venv. To run with another interpreter that has its own packages (pytest-xdist among them), give it as `PYTHON` (for example `make test PYTHON=python`), and no venv is made. Note that a `PYTHON` set in the shell's environment counts as given too.

`make size` reads the peak-fT density from an fT sweep, sizes the polyphase, judges the core of the existing sizes file and, when that misses a row, runs the simulated search from the equations. It rewrites design/sizes.toml, cells/lo_polyphase.spice, cells/shm_core.spice, cells/bias_dist.spice, benches/quad_load.spice, benches/shm_core_noise.spice, the fault patches of tests/faults/ that plant a fault in the sizes file, build/predicted.md and doc/predicted.md, all together at the end or none of them, and keeps its runs in build/size. It prints a line for each batch of ngspice runs and each candidate, a line every 30 s while a batch runs with how many of its runs are done, and a last line that says whether every row is met, with the worst row, its margin and corner, the run count and the minutes. Ctrl-C ends it within seconds, writes nothing and exits with 130. `make check` compares every equation with its small circuit and exits with 1 while any comparison lies outside its tolerance, as the listed misses of doc/sizing_tool.rst do today. `JOBS=N` limits `make size` and `make check` to N ngspice runs at once (the default is every core the process may use, so a `taskset` counts). Each ngspice run is started by spicelib's ngspice runner, which writes the batch command (`ngspice -b -o NAME.log -r NAME.raw NAME.sp`) and runs it in the run's own folder. The tool keeps the rest to itself: how many runs go at once, the 600 s limit of a hung run, the errors and figures read from the log, and ending the runs on Ctrl-C, which spicelib's SimRunner cannot do for us (doc/sizing_tool.rst, Running ngspice). pytest runs one worker for each core that `nproc` reports, and signoff takes the cores it is given itself.

| Command | Minutes | Run |
|---|---|---|
| `make size` | 3.9 | `make size JOBS=4` on 8 cores shared with other runs, the tree committed as 45d78ed, the committed core kept after 134 ngspice runs |
| `make test` | 5.2 | 2 cores, commit 50203c3, with the venv (0.7) and the extraction (0.13) |
| `make signoff` | 30.4 | 2 cores, commit 50203c3 |
| `make crosscheck` | 4.5 | 2 cores, commit 50203c3 |
| `make sequencer`, `make sequencer-signoff` | 1.3, 1.5 | 2 cores, commit 298bfb6 |

The two-core figures are from `.ci/run` on a clean clone held to two cores (doc/timing.rst). CI runs `make venv`, `make extract`, `make test`, `make signoff`, `make sequencer`, `make sequencer-icarus`, `make sequencer-signoff` and `make crosscheck`, in that order, and prints the mixer's corner table and the pending list.

A bare `make` prints one line for each target. `make signoff` runs `signoff run` on signoff/polyphase.toml and signoff/mixer.toml. `make crosscheck` holds each figure of that sign-off that signoff does not re-simulate against its second estimate, and needs the sign-off's report. `make mc SAMPLES=300` runs more mismatch samples of the iq bench than the 40 that sign-off takes. `make crossings` runs the iq, op, cg, ifbw, p1db, startup and pd benches at the crossings of the operating range, and `make trial` simulates one candidate of the search on the full circuit, both outside CI. `.venv/bin/python -m marginsizer.cli --help` lists the commands, and `.venv/bin/python -m marginsizer.cli COMMAND --help` lists the options of one of them, and `.venv/bin/python benchmarks/search_runs.py` counts the simulations that the warm search and a random TPE search need. doc/sizing_tool.rst describes the tool and its results, and doc/polyphase.rst the polyphase network. `make sequencer` runs the ORFS flow of the power-down sequencer into build/sequencer/flow, `make sequencer-signoff` signs it off afterwards, and `make sequencer-icarus` runs its testbench on Icarus.

signoff runs each bench's post-script as `python3 benches/NAME.py`, with the `python3` on PATH rather than the venv's, and the post-scripts need numpy. .ci/run installs the pinned numpy into that `python3` when it lacks it, and a machine of our own needs the same (`python3 -m pip install numpy`).

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on signoff/pending, which CI prints. Each run leaves its report in build/signoff/NAME/report.json (verdict, figures and every check with its items), the corner table in build/signoff/NAME/spec/table.md, every value in spec/values.csv, and the deck, log and data of each bench run in spec/BENCH/CONDITION/. The locked specification is signoff/polyphase.limits.toml and signoff/mixer.limits.toml, copied unchanged from the shared lock. signoff/polyphase.toml signs off the polyphase network, and signoff/mixer.toml the polyphase with the mixer core and the bias block, whose rows are judged on the schematic until they are laid out.

## Layout of the repository

| Path | Contents |
|---|---|
| marginsizer/ | the sizing tool |
| design/ | the specification input (spec.toml) and the generated sizes file (sizes.toml) |
| cells/ | schematic netlists, written from the sizes file |
| layout/ | KLayout Python layout generators |
| benches/ | ngspice decks and their post-scripts |
| signoff/ | sign-off configurations, locked limits and the pending list |
| rtl/ | the power-down sequencer's Verilog |
| tb/ | the sequencer's testbench |
| flow/ | the sequencer's ORFS configuration, SDC and flow scripts |
| designs/ | the sequencer's design description for signoff |
| runs/ | the sequencer's figures as recorded by `signoff run --record` |
| tests/ | pytest suites, with cases/ for inputs written here, faults/ for planted bugs, crosscheck/ for the cross-checks that run after sign-off and trial/ for the full trial of the search |
| doc/ | design notes, the design review table, timing and the predicted table |

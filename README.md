# EPSID

EPSID characterises ASAP7 standard cells from their extracted SPICE subcircuits alone. It reads a cell from the kit's `asap7sc7p5t_28_R.sp`, finds the cell's function, state groups and timing arcs by simulating it in ngspice 45, measures setup, hold, recovery, removal, the non-sequential checks and minimum pulse width by bisection, and writes NLDM Liberty that OpenSTA and Yosys read. It is written in Tcl 8.6. It extracts the threshold voltages of the devices a cell uses, by DC sweeps, and the list of supplies from the kit's nominal voltage down to below threshold (0.70 to 0.20 V in 50 mV steps in the runs from 4cfc2e0 on, `doc/results.md`), and characterises at any of them on a slew index scaled to the supply. CI builds and signs off the libraries at TT 0.70 V and TT 0.40 V. Per-arc delay distributions from per-transistor threshold Monte Carlo, SDC derates, histograms and a report, and the libraries at the other supplies and at FF and SS, are the next stages (see `signoff/pending`).

No function, pin list or arc list is given to the tool. Discovery, the table method and the simulator settings are described in `doc/method.md`, and `doc/design_review.rst` tracks every finding of the design review.

## Commands

| command | what it does |
| --- | --- |
| `make lib` | the main job: characterises the default cell set at TT, 0.70 V, 25 C into `build/lib/tt_0p70v/epsid_tt_0p70v.lib` |
| `make test` | characterises the same set from a cold cache, with constraint arcs for DFFHQNx2 and DHLx1 only (`CONSTRAIN=sample`), and INVx1, BUFx2, NAND2xp33, DFFHQNx2 and DHLx1 at TT 0.40 V (NLDM only), then runs the unit tests (the CharLib comparison among them), the OpenSTA and Yosys checks on both libraries, `signoff run signoff/epsid.toml` and `signoff run signoff/epsid-0p40v.toml` |
| `make charlib` | runs CharLib on the nine cells of the release set, writes its output as fixtures under `tests/fixtures/charlib/`, and compares its arc sets with the kit's and with EPSID's (outside CI, see below) |
| `make bottom` | characterises INVx1, DFFHQNx2 and DHLx1 at TT 0.20 V, the bottom of the supply list, into `build/bottom` and runs `signoff run signoff/epsid-0p20v.toml` on it (outside CI) |
| `make release` | characterises every cell with every constraint arc into `build/release` and runs `signoff run signoff/epsid-release.toml` on it (outside CI) |

`make lib` and `make test` install what they need on a fresh machine (the Debian packages `parallel`, `tcllib` and `tcllib-critcl`, through the `setup` target), so nothing else must be run first. `make lib` runs as many ngspice processes as `nproc` reports, one thread each. Set `JOBS=N` to change that and `CELLS="..."` for another cell set. `CONSTRAIN` names the cells whose constraint arcs are measured: `all` (the default), `none`, `sample` (DFFHQNx2 and DHLx1, as CI runs them) or a list of cells. Results of every ngspice run are cached in `build/cache` under the SHA-256 of the deck, the model card, the OSDI file and the ngspice version.

Each batch of ngspice runs prints one progress line with its stage, round, decks done and decks to run, at most every 100 decks and at the end of the batch.

`bin/epsid` runs the stages behind `make lib`, together or one at a time. Each stage writes its files under `OUT/cells/CELL/`, and the next stage can start from them. A stage reads only the kinds of file it names in the stage table of `lib/epsid/flow.tcl`, which also gives `bin/epsid help` its commands. Each kind of file is declared once, with its reader, writer and check, in the package of the stage that writes it.

| command | reads | writes |
| --- | --- | --- |
| `bin/epsid netlist` | the kit netlist | `netlist.json`, `structure.json` |
| `bin/epsid discover` | `netlist.json`, `structure.json` | `discovery.json`, made at TT and the kit's nominal voltage whatever `--corner` and `--vdd` say |
| `bin/epsid vth` | `netlist.json` | `vth.json`: the saturation and linear thresholds of each device model and length of the cell and the supply list, made at TT with the nominal voltage as drain voltage whatever `--corner` and `--vdd` say; it prints them with the sigma of the threshold shift under both readings of the 16% |
| `bin/epsid nldm` | `netlist.json`, `structure.json`, `discovery.json` | `nldm_CORNER.json` (tables, pin capacitance and misses) |
| `bin/epsid constraints` | `netlist.json`, `structure.json`, `discovery.json` | `constraints_CORNER.json` (constraint tables and misses) for the cells of `--constrain` |
| `bin/epsid liberty` | `netlist.json`, `discovery.json`, `nldm_CORNER.json`, `constraints_CORNER.json` where there is one | `OUT/lib/CORNER/epsid_CORNER.lib` and `misses.txt` |
| `bin/epsid characterise` | the kit netlist | all of the above |

Windows and time steps are set for TT 0.70 V and scale with the ratio of a reference delay at the run's corner and supply to the one at TT 0.70 V, measured on a chain of one-fin inverters at the start of the first stage that simulates. The slew indices of the NLDM and constraint tables scale by the same ratio, to the five significant digits written (20.728 to 1326.6 ps at TT 0.40 V in the runs from 4cfc2e0 on), and the load index stays in fF at every supply. The corners and middle of a delay table run with that long window, and every later point fits its window and largest step to the delay and transition that the points around it give, with one rerun in the long window where its output has not settled, and one at a finer step where its step was coarse for its own transition (`doc/method.md`). The points and constraint searches of a flip-flop, latch or clock gate start from the state that a clocked history of input moves leaves, run once per state, and those of other cells from the DC operating point. Discovery runs every cell at once, so that each batch holds the next decks of every cell.

Every command takes `--cells "CELL ..."` and the options `--kit`, `--corner`, `--vdd`, `--jobs`, `--out`, `--constrain` and `--pending` that `bin/epsid help` lists with their limits. Every option and cell name is checked before any folder is made, and a cell name must be spelled as in the kit netlist (the message gives the kit's spelling). `--vdd` takes a plain decimal in volts to the millivolt (0.7, not 7e-1 or 0x1), and 0.7, 0.70 and 0.700 name one supply, tagged `0p70v` in file names. A supply with a third decimal keeps it in the tag (0.704 V gives `tt_0p704v`). Every row of the pending list must read (`KEY REASON`, with a key of one of the forms below), or the run is refused with the row's line number. Folder and file names are made absolute before use, so a folder named `|x`, `>x` or `-x` is a plain folder. One run at a time may use an output folder, and a second one stops at once with that message. Any other failure to take the lock says what failed. A run that is interrupted by a signal ends its GNU parallel and ngspice processes with it. Every deck's result is cached as the deck ends, so a rerun continues from the last finished deck.

A stage that starts from stored files checks each of them once as it reads it, and a stage checks its own file before writing it. Each file must be of its folder's cell, the discovery file of TT at the nominal voltage, and a table file of the run's corner and exact supply. Every number must be finite after conversion (Tcl reads `1e999` as infinity). Resistances, capacitances, lengths, delays, transitions, slews and pulse widths must be positive, fin counts positive whole numbers, and every row as long as its index. Every device model must be one of the kit's model card, and every name must be a name. A function must parse over the cell's pins and the state variables of its group (IQ, IQN), and agree with the sense of each arc it decides. Pins and rails must be ports of the cell's netlist, and the table file must hold a finished table for every arc and output edge that the discovery file lists. A file that fails leaves its cell out, listed with the file and the field. A discovery that fails keeps the file it had. `bin/epsid liberty` reads the constraint file of the cells of `--constrain` only, and a missing one leaves their constraint arcs out.

A cell whose discovery, table or pin capacitance fails is left out of the library and listed with its reason and deck in `misses.txt`. A constraint arc whose search fails (no offset passes, the smallest one still passes, or the trial limit is reached) or whose table does not refine is left out with its whole timing group, and listed there as a constraint arc left out. Its cell stays in the library. So is a constraint arc that `signoff/pending` (or the file of `--pending`) lists under a key `CELL/CORNER/KIND/RELATED-PIN@WHEN`, the name signoff gives the item with our corner tag and without the edge. That is how an arc that signoff finds wrong is left out and listed with its measured figure until it passes. A whole cell is left out of one corner's library by the row signoff asks for, `NAME:liberty:CELL/CORNER/present` with the corner tag as CORNER (`epsid-0p20v:liberty:DFFHQNx2_ASAP7_75t_R/tt_0p20v/present`). Every cell and arc left out has its line in `misses.txt`, and the library and `misses.txt` are written together or not at all. The exit status is 0 when every cell and arc is written, 3 when some cells or constraint arcs are left out, 1 when no cell is written or the run fails (the library and `misses.txt` of the run before are kept then), and 2 for a bad command or option. `make lib` accepts status 3, so that the library of the other cells is judged, and `signoff/pending` must name each cell left out.

The default cell set:

| cell | inputs | output | kind found |
| --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | A | Y | `!A` |
| BUFx2_ASAP7_75t_R | A | Y | `A` |
| NAND2xp33_ASAP7_75t_R | A, B | Y | `!A \| !B` |
| DFFHQNx2_ASAP7_75t_R | CLK, D | QN | flip-flop on the rising edge, `QN = IQN` |
| DHLx1_ASAP7_75t_R | CLK, D | Q | latch, transparent while CLK is high |
| DFFLQNx1_ASAP7_75t_R | CLK, D | QN | flip-flop on the falling edge, `QN = IQN` |
| ICGx1_ASAP7_75t_R | ENA, SE, CLK | GCLK | clock gate `latch_posedge_precontrol`, `GCLK = CLK & IQ` |
| SDFHx1_ASAP7_75t_R | CLK, D, SE, SI | QN | scan flip-flop, `next_state : "(SE & SI) \| (!SE & D)"` |
| DFFASRHQNx1_ASAP7_75t_R | CLK, D, RESETN, SETN | QN | flip-flop with `clear : "!RESETN"` and `preset : "!SETN"` |

INVx1, BUFx2 and NAND2xp33 are part of every library written, because Yosys needs an inverter to map a flop with only a QN output and ABC refuses a library whose only combinational cell is INVx1.

The installed kit is release 28, which has no ASYNC_DFFHx1. DFFASRHQNx1_ASAP7_75t_R, the nearest cell with asynchronous set and reset, stands in for it. GNU parallel comes from Debian's `parallel` package.

## Requirements

The machine image must provide ngspice 45 with OSDI, OpenSTA (`sta`), Yosys, `signoff`, `setpriv` and `flock` from util-linux, the ASAP7 kit under `$PDK_ROOT` (default `/opt/pdk`, whose path may hold spaces but none of the characters `'`, `"`, `$`, `` ` ``, `{`, `}` or a line break, which ngspice's `osdi` and `.include` lines cannot take) and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`). The flow's shipped ASAP7 Liberty is read for two things only: `nom_voltage` from the header of the sequential TT file, and the arc sets that the tests compare with. No table of it is used.

## Tests and sign-off

`make test` runs these steps in order and prints the wall time of each:

| step | passes when |
| --- | --- |
| `lib` | the characterisation finishes and writes the Liberty (exit status 0 or 3) |
| `lib_0p40v` | the same for INVx1, BUFx2, NAND2xp33, DFFHQNx2 and DHLx1 at TT 0.40 V, NLDM only, into `build/lib/tt_0p40v/` |
| `unit` | `tclsh tests/all.tcl` reports no failed or skipped test |
| `sta` | OpenSTA reads each of the two libraries with no warning or error and finds every cell that its `misses.txt` does not list |
| `yosys` | `tests/flow/two_flop.v` maps with `dfflibmap` and `abc` to library cells alone, with exactly two flip-flops, with each library |
| `signoff` | `signoff run signoff/epsid.toml` exits with status 0 |
| `signoff_0p40v` | `signoff run signoff/epsid-0p40v.toml` exits with status 0; the kit has no tables at 0.40 V, so its corner sets `unlike_kit` with that reason |

Before the `lib` step, `tests/ci.tcl` runs the committed calibration deck `tests/cases/calibration/delay.sp` 20 times, as many at once as the `lib` step runs, and takes the median run time as the deck unit of this machine. After the summary it prints each step's wall seconds and each `lib` stage's core-seconds, both also in deck units, beside the lines of the two-core budget in `tests/ci_budget.txt`, and the setup time that `.ci/run` measures. The budget is for reading only, and no step fails on a time. A calibration that cannot run, or a garbled budget file, fails the run.

Every limit of the flow and the tests is a count, except the guards below. Each guards against a hang, lies far above what a run needs, and fails its step when it expires.

| guard | where | limit |
| --- | --- | --- |
| `make test` as a whole | `.ci/run` | 55 minutes |
| Yosys mapping | `make yosys` | 600 s |
| OpenSTA reading the Liberty | `tests/flow/check_sta.tcl` | 120 s |
| an interrupted run starting its first batch, and ending | `tests/command.test` | 6,000 and 1,200 polls 0.1 s apart |
| one CharLib run | `make charlib`, outside CI | 3,600 s |

`signoff` is the project's sign-off tool, and every machine that runs the tests needs it. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, so a green `make test` alone is no sign-off. `make test` prints `signoff/pending` last and fails if a row is garbled or names an accuracy check (signoff's `arcs` and `reference` checks, the kit median, unseen points or timed paths). A model that misses an accuracy bound is left out of the library instead.

`make release` builds every cell with every constraint arc into `build/release` and runs `signoff run signoff/epsid-release.toml` on it. It runs outside CI, because the constraint stage of all nine cells takes about two and a half core-hours (`doc/results.md`); its open items stand in `signoff/pending` like CI's.

signoff's `faults` check plants each patch of `tests/faults/` in a copy of the project and needs the named check to fail there: dropping the scan-enable `when` of SDFHx1 must fail `tests/arcset_kit.test`, and flipping the sense of DHLx1's D to Q arc must fail signoff's `liberty` check.

## CharLib comparison

CharLib is a second, independent characteriser, and its arc sets are compared with ours and with the kit's. It is told each cell's function, unlike EPSID. The configurations in `tests/cases/charlib/` are written from the function strings of the kit's shipped TT Liberty (`function`, `next_state`, `clocked_on`, `preset` and `clear`). They use a 2 x 2 grid of 10 and 80 ps and 0.72 and 5.76 fF, and CharLib ramps its inputs from 0 to 100% over the slew value.

CharLib runs in `make charlib`, outside CI, and CI compares with what it wrote:

- `make charlib-env` installs CharLib 1.0.0 and PySpice 1.5 from PyPI into `build/charlib-venv`, and does nothing when that environment is complete. CharLib's own instructions ask for a patched PySpice from its authors' repository, which no registry serves, so the registry's releases are used.
- PySpice 1.5 does not return the `.meas` results that CharLib reads, and it fails a command on ngspice's gmin-stepping notes. `tests/charlib/charlib_shared.py` starts CharLib with these two points changed and nothing else. Without it no cell is characterised (INVx1 stops with `IndexError: prop_in_out`).
- `tests/charlib/run.tcl` runs one CharLib process per cell in `build/charlib/CELL/`, as many at a time as `JOBS` (or `make charlib CHARLIB_JOBS=N`). The netlist is the subcircuit that EPSID simulates (devices renamed to start with N, no `W=`), preceded by EPSID's `.option` line. A `.spiceinit` in the folder loads the OSDI model into the shared ngspice (`/usr/local/lib/libngspice.so`, or `NGSPICE_LIBRARY_PATH`). A run is stopped after an hour, a guard against a hang and not an outcome, so every cell is recorded with what CharLib says when it is allowed to finish.
- Each cell's result is written to `tests/fixtures/charlib/`: `CELL.lib` holds the Liberty CharLib wrote, and `CELL.failed` the command and CharLib's message when it wrote none. Each file begins with a header comment that names the generator, the date, the CharLib and PySpice versions, whether the run finished or hit the guard, and the SHA-256 of every input the run was given: the cell's configuration, the library settings, the subcircuit, the option line, the model card, the OSDI file, the adapter and the guard.
- `tests/charlib.test` runs with the unit tests. It hashes the inputs that CharLib would be given today and fails, naming the cell and the input, when they differ from a fixture's header, so a stale fixture cannot pass. A missing fixture and a garbled header fail too. It then compares the delay arcs with EPSID's discovery, and with the kit in delay arcs and also in constraint arcs where CharLib writes any. Every difference, and every cell that CharLib could not characterise with its command and message, must be a row `charlib:CELL` of `signoff/pending`, a cell that hit the guard among them. A row that is no longer seen fails too.

Run `make charlib` again, and commit the fixtures and the `charlib:` rows it calls for, whenever `tests/charlib.test` reports a stale fixture: after a change to a CharLib configuration, the library settings, the netlist reader or deck renderer, the solver option line, the kit's TT model card or OSDI file, or the adapter. A new CharLib or PySpice release is taken the same way, by changing `make charlib-env`.

CharLib 1.0.0 has no form for a latch or a clock gate. DHLx1 and ICGx1 are therefore given to it as flops on the rising edge of their enable, and the comparison shows what that costs.

`liberty/epsid_tt_0p70v.lib` is the library of `make lib CONSTRAIN=sample`, as CI builds it, so it has constraint arcs for DFFHQNx2 and DHLx1 only and leaves the data, scan, enable and asynchronous pins of the other sequential cells untimed. `liberty/epsid_tt_0p40v.lib` is written by `make lib_0p40v`. The first line of each gives the command, and signoff's `rebuilt` check of each configuration compares it with the library the run builds. Measured figures and the runs that produced them are in `doc/results.md`.

# Results

The accuracy and CI figures below come from `bash .ci/run` in a clean clone of commit eaa6abd on 2026-12-20, with an empty HOME and a cold cache, on this machine's 8 cores. The 2-core column is the same script on the same commit under `taskset -c 0,1`, so that `nproc` and GNU parallel saw two cores. The Liberty it builds is byte for byte the committed sample, whose tables have not changed since commit 692901d.

## Accuracy at TT, 0.70 V, 25 C

| figure | value | bound |
| --- | --- | --- |
| signoff verdict | SIGNOFF PASS (liberty, logic, reference, arcs, rebuilt) | |
| kit median error of delays and slews | 3.21% | 25% |
| worst arcs error at a grid point | 0.66 ps (2.2%), DHLx1 D to Q rise at 40 ps and 0.72 fF, 0.33 of the bound | 5% or 2 ps |
| worst arcs error between grid points | 1.93 ps (2.4%), DFFHQNx2 CLK to QN fall at 60 ps and 2.16 fF, 0.49 of the bound | 5% or 2 ps |
| cells left out of the library | none | |

signoff compared 56 delay and slew items, one at a grid point and one between points for each table, and the pin capacitance of every input within its factor of 1.35. Every discovered delay arc of the five cells equals the kit's shipped TT arc set (`tests/arcset_kit.test`).

## Cost of `make lib`

| item | value |
| --- | --- |
| ngspice runs from a cold cache | 1,767: 62 discovery, 1,665 delay points, 40 pin charge |
| decks that needed the fallback solver setting | none |
| simulation core-seconds (job logs, CI run) | 26 discovery, 320 delay points, 7 pin charge |

Refinement took INVx1 and NAND2xp33 to 8 or 9 slews and 8 or 9 loads. The other tables stayed at 7 slews and 8 loads.

The serial part of a run was measured in one sitting on 2026-12-20, with the runner of commit fb08ddd ("before") and of commit eaa6abd ("after") in turn on the same machine. The time in batches is the wall time spent inside GNU parallel, and the rest is the single Tcl process.

| run | before: wall | before: in batches | after: wall | after: in batches |
| --- | --- | --- | --- | --- |
| cold, 8 jobs | 79.1 s | 58.7 s (74%) | 64.9 s | 60.0 s (92%) |
| warm, 8 jobs | 18.8 s | none | 2.4 s | none |
| cold, 2 jobs on 2 cores | 188.2 s | 168.5 s (90%) | 189.5 s | 184.8 s (98%) |

The Tcl work went down from about 20 s to about 5 s a run. It came from a `sha256sum` process for every deck, which is now tcllib's `sha256` in the process, from parsing the 7.4 MB kit netlist once for every cell, which is now one search for its `.subckt` lines a run, and from reading the deck templates and each cache entry twice. At two jobs the run is bound by ngspice. There the batches of the after run took 16 s longer, with 339 simulation core-seconds against 305 in the before run, so the Tcl time saved does not show in its wall time. Each figure is from a single run.

## CI steps

| step | 8 cores | 2 cores | budget line |
| --- | --- | --- | --- |
| `lib` | 67 s | 192 s | discovery of nine cells, 500 core-seconds, and NLDM of nine cells at 0.70 V and five at 0.40 V, 1,300 core-seconds |
| `unit` (262 tests) | 71 s | 89 s | none |
| `sta` and `yosys` | 1 s | under 1 s | none |
| `signoff` | 8 s | 8 s | signoff with four faults, 700 core-seconds |
| `.ci/run` in all | 151 s | 294 s | about 6,100 core-seconds, 51 minutes on two cores |

The unit tests grew by the command-line tests (`tests/command.test`, which runs `bin/epsid` into scratch folders, interrupts it with three signals and reruns it) and the fallback and stage-file tests (`tests/flow.test`).

## CharLib comparison

CharLib 1.0.0 ran on the nine cells with `make charlib` on 2026-12-20, at two jobs under `taskset -c 0,1` and with an empty HOME. Every figure of its tables comes from its own ngspice runs of the same subcircuits and solver line that EPSID uses. The differences are the rows `charlib:CELL` of `signoff/pending`.

| cell | CharLib | differences from the kit | differences from EPSID |
| --- | --- | --- | --- |
| INVx1 | written in 3 s | 2 | 2 |
| BUFx2 | stopped after 300 s | | |
| NAND2xp33 | written in 3 s | 4 | 4 |
| DFFHQNx2 | written in 58 s | 3 | 2 |
| DHLx1 | written in 39 s, as a flop | 8 | 3 |
| DFFLQNx1 | written in 63 s | 3 | not yet discovered |
| ICGx1 | fails, a `.meas` of GCLK's fall transition finds no edge | | |
| SDFHx1 | fails, "Timestep too small" at 3.5 ns on node `xdut.n_m2_g` | | |
| DFFASRHQNx1 | written in 78 s | 18 | not yet discovered |

The differences have four causes:

- CharLib writes no `timing_sense`, so each combinational arc of INVx1 and NAND2xp33 stands once without a sense in CharLib and once with it in the kit and in EPSID.
- Its flop arcs name the output as their own related pin (`QN from QN`), so the clock arc of every flop is missing.
- It writes `setup` and `hold` of the data pin, but no `min_pulse_width`, recovery, removal, non-sequential constraint, `preset` or `clear`. On DFFASRHQNx1 its setup and hold have no `when`, while the kit's apply when `RESETN & SETN`.
- It has no latch form. DHLx1, given as a flop on the rising edge of CLK, gets rising setup and hold and no D to Q arc.

We checked BUFx2 by hand on the decks that CharLib's `--debug` writes. Its input-capacitance deck is an AC analysis whose operating point does not converge with KLU, and ngspice then falls back to a transient operating point that does not finish. With ngspice's default solver the same deck passes, but the flops' delay decks then fail at their operating point ("Transient op failed, timestep too small", node `vout`). The EPSID line is kept for every cell rather than chosen per cell.

## CharLib and EPSID run time

`tclsh studies/charlib/timing.tcl 1` (2026-12-20 10:57, 8 cores shared with other runs) ran CharLib and then EPSID on DFFHQNx2, on the grid of 10 and 80 ps and 0.72 and 5.76 fF. EPSID started from an empty cache at one job, the same single core that CharLib uses.

| run | time |
| --- | --- |
| CharLib, one process | 57.0 s |
| EPSID discovery | 16.7 s |
| EPSID delay points (8 decks) and pin capacitance (16 decks) | 10.4 s |
| EPSID in all (48 ngspice runs) | 27.1 s |
| CharLib over EPSID | 2.10, or 5.48 against the tables alone |

EPSID's time includes the discovery of the arcs that CharLib is given. CharLib's setup and hold search simulates nothing in version 1.0.0: its first step raises a Python `NameError`, which the search takes for a failed simulation, so every setup value of DFFHQNx2 is 1.41 ns, which follows from the top of its search range (1 ns) and its 40% margin rather than from the cell.

## CI cost of the CharLib step

`env HOME= taskset -c 0,1 bash .ci/run` in a clean clone of commit b7ab5ec (2026-12-20) passed with 293 tests and six steps. `make charlib-env` took 67 s on a fresh build folder with an empty pip cache, before the steps, and nothing when the environment exists.

| step | 2 cores |
| --- | --- |
| `lib` | 229 s |
| `charlib` | 420 s |
| `unit` (287 tests) | 67 s |
| `sta`, `yosys` and `signoff` | 10 s |
| steps in all | 726 s |

The CharLib runs took 745 core-seconds, of which BUFx2's time-out is 300. The step also runs the discovery of the five cells, which the `unit` step reused from the cache, so `unit` went down from 89 s to 67 s. The budget line for CharLib was 300 core-seconds on DFFHQNx2 alone, and the nine cells with the environment now take about 800.

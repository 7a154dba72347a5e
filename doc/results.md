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

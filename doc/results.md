# Results

The figures below come from `bash .ci/run` in a clean clone of commit 692901d on 2026-12-19, with an empty HOME and a cold cache, on this machine's 8 cores. The 2-core column is the same script on commit 9b15f8c under `taskset -c 0,1`, so that `nproc` and GNU parallel saw two cores. The Liberty tables of both commits are identical.

## Accuracy at TT, 0.70 V, 25 C

| figure | value | bound |
| --- | --- | --- |
| signoff verdict | SIGNOFF PASS (liberty, logic, reference, arcs, rebuilt) | |
| kit median error of delays and slews | 3.21% over 1,498 entries, DFFHQNx2 furthest at 3.65% | 25% |
| worst arcs error at a grid point | 0.66 ps (2.2%), DHLx1 D to Q rise at 40 ps and 0.72 fF, 0.33 of the bound | 5% or 2 ps |
| worst arcs error between grid points | 1.93 ps (2.4%), DFFHQNx2 CLK to QN fall at 60 ps and 2.16 fF, 0.49 of the bound | 5% or 2 ps |
| cells left out of the library | none | |

signoff compared 56 delay and slew items, one at a grid point and one between points for each table, and the pin capacitance of every input within its factor of 1.35. Every discovered delay arc of the five cells equals the kit's shipped TT arc set (`tests/arcset_kit.test`).

## Cost

| item | value |
| --- | --- |
| ngspice runs from a cold cache | 1,767: 62 discovery, 1,665 delay points, 40 pin charge |
| simulation core-seconds (job logs) | 15.5 discovery, 241.3 delay points, 5.5 pin charge |
| characterisation wall time | 66 s on 8 cores, 150 s on 2 cores |

Refinement took INVx1 and NAND2xp33 to 8 or 9 slews and 8 or 9 loads. The other tables stayed at 7 slews and 8 loads.

## CI steps

| step | 8 cores | 2 cores | line in the plan's budget |
| --- | --- | --- | --- |
| `lib` | 66 s | 150 s | discovery of nine cells, 500 core-seconds, and NLDM of nine cells at 0.70 V and five at 0.40 V, 1,300 core-seconds |
| `unit` (206 tests) | 53 s | 47 s | none |
| `sta` and `yosys` | under 1 s | under 1 s | none |
| `signoff` | 5 s | 7 s | signoff with four faults, 700 core-seconds |
| `.ci/run` in all | 129 s | 208 s | about 6,100 core-seconds, 51 minutes on two cores |

The `lib` step simulates for only about 262 core-seconds. The rest of its wall time is spent in the single Tcl process that renders, hashes and reads back every deck, so it does not shrink with more cores.

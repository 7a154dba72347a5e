# Results

The accuracy figures of the committed libraries come from `signoff run signoff/epsid.toml` and `signoff run signoff/epsid-0p40v.toml` on the libraries of `make lib CONSTRAIN=sample JOBS=4` and `make lib_0p40v JOBS=4` at 2ac07b1 (2026-12-21, eight cores), which are the committed samples byte for byte. Figures of earlier commits name their run. The release figures come from `taskset -c 2-7 make release JOBS=6` at ef07799 (2026-12-20), before points and searches started from a clocked history, and have not been measured again.

## Accuracy at TT, 0.70 V, 25 C

| figure | value | bound |
| --- | --- | --- |
| signoff verdict | SIGNOFF PASS (liberty, logic, reference, arcs, rebuilt, faults) | |
| kit median error of delays and slews | 3.57% | 25% |
| worst arcs error at a grid point | 0.50 ps (1.7%), DHLx1 D to Q rise at 40 ps and 0.72 fF, 0.25 of the bound | 5% or 2 ps |
| worst arcs error between grid points | 1.15 ps (1.9%), DHLx1 D to Q rise at 120 ps and 4.32 fF, 0.39 of the bound | 5% or 2 ps |
| cells left out of the library | none | |

signoff compared 100 delay and slew items of the nine cells, one at a grid point and one between points for each table, the pin capacitance of all 21 inputs within its factor of 1.35, and 11 setup, hold and pulse width items of DFFHQNx2 and DHLx1. It noted that it does not simulate DFFASRHQNx1's SETN to QN `preset` arc under `!RESETN`, because no input sequence it allows shows it. `tests/unsimulated.test` simulates that arc a second way, reaching the state by asserting RESETN and then SETN instead of by `.ic` lines, at 30 ps and 3.5 fF and at 250 ps and 35 fF. The table lies within the bound of the slowest of its four side states at both points.

Every delay and constraint arc that discovery finds for the nine cells equals the kit's shipped TT arc set, tuple and condition (`tests/arcset_kit.test`). Both planted faults were caught in signoff's `faults` check: with the scan-enable `when` dropped, `tests/arcset_kit.test` failed on SDFHx1 (and ICGx1), and with DHLx1's D to Q sense flipped, signoff's `liberty` check failed on that cell's senses.

## Supplies below the nominal voltage

**Thresholds and the supply list.** The `vth` stage at 4cfc2e0 and every later run (2026-12-21) gave 283.5 mV for `nmos_rvt` and 272.2 mV for `pmos_rvt` at |V_DS| = 0.70 V, and 301.6 and 299.7 mV at 50 mV, by the criterion of 352.5 nA for a one-fin device of 20 nm. With the larger threshold, the list runs from 0.70 V down to 0.20 V in 50 mV steps, eleven supplies. The sigma of the threshold shift is 45.4 and 43.6 mV when the thesis's 16% is read as one sigma, and 15.1 and 14.5 mV when it is read as three. The reference ratio (the chain delay over the one at TT 0.70 V) is 4.1457 at 0.40 V and 475.26 at 0.20 V, so the slew index runs from 20.728 to 1326.6 ps at 0.40 V and from 2376.3 ps to 152.08 ns at 0.20 V.

**TT 0.40 V, the CI library.** `make lib_0p40v` at 2ac07b1 (the five cells at TT 0.40 V, NLDM only) wrote all five cells, and `signoff run signoff/epsid-0p40v.toml` on it ended in SIGNOFF PASS. Of the 56 delay and slew items (one at a grid point and one between points for each table), the worst at a grid point was DHLx1's D to Q rise delay at 331.6 ps and 0.18 fF, 224.4 ps against 227.5 ps in signoff's run (0.27 of the 5% or 2 ps bound), and the worst between points the same arc at 62.19 ps and 0.45 fF, 121.0 against 123.7 ps (0.44 of the bound). DFFHQNx2's clock to QN fall at 20.73 ps and 2.88 fF, the worst item from the `.ic` start (355.8 ps, 0.58 of the bound), now reads 365.6 against 366.3 ps. `liberty/epsid_tt_0p40v.lib` is that library, and `make test` rebuilds it and holds it to the committed one.

**TT 0.20 V, the bottom of the list.** `make bottom JOBS=6` (INVx1, DFFHQNx2 and DHLx1 at 0.20 V, NLDM only) at 2ac07b1, with the row that had left INVx1 out removed from `signoff/pending` (2026-12-21, under a minute), wrote all three cells, and `signoff run signoff/epsid-0p20v.toml` on it ended in SIGNOFF PASS. Of its 37 arcs items, the worst at a grid point was INVx1's A to Y rise slew at 14.26 ns and 0.18 fF, 3.819 ns against 3.990 ns in signoff's run (-4.3%, 0.86 of the bound), and the worst between points DHLx1's clock to Q fall slew at 28.52 ns and 0.45 fF, 5.672 against 5.739 ns (0.23). DFFHQNx2's clock to QN fall slew at 76.04 ns and 1.44 fF reads 15.24 ns against 15.33 ns. INVx1's A to Y tables refine within 12 x 10 and 12 x 9 points, where from the `.ic` start (47dd8e5) the rise table still missed its centre by 1.04 of the bound at twelve slews.

## Starting state of points and searches

From 2ac07b1 on, the points and constraint searches of the sequential cells start from the end state of a clocked history, the points of the other cells from the DC operating point, every constraint trial takes the relaxed trial's step, and a point whose step was coarse for its own transition runs again (`doc/method.md`). Against the libraries of fb9350d, which started every deck from `.ic` levels with `uic`:

- At TT 0.70 V the constraint tables moved most. DFFHQNx2's D fall hold at CLK 180 ps and D 320 ps went from 24.36 to 29.74 ps (2.69 of the bound), its D fall setup at 320 ps and 320 ps from -16.01 to -12.89 ps, and DHLx1's D fall setup at CLK 320 ps and D 75 ps from 19.88 to 17.42 ps. DFFHQNx2's D rise setup and hold and DHLx1's D fall setup refined to another grid (4 x 5 to 5 x 5, 4 x 4 to 4 x 5, 5 x 5 to 7 x 5). The largest NLDM change was DFFASRHQNx1's clock to QN fall at 5 ps and 0.18 fF, 48.31 to 49.83 ps (0.61 of the bound), and NAND2xp33's A to Y fall transition at 240 ps and 0.18 fF, 35.92 to 34.77 ps (0.57).
- At TT 0.40 V NAND2xp33's A to Y fall transition at 1326.6 ps and 0.18 fF went from 199.46 to 182.00 ps (1.92 of the bound), DHLx1's clock to Q transitions at the same point by 1.2 and 1.3 of the bound, and DFFHQNx2's clock to QN fall at 20.728 ps and 0.18 fF from 283.48 to 293.42 ps. INVx1's tables refined from 10 x 8 to 11 x 9 and 11 x 8 points.

**Second simulations.** `tests/state.test` runs DFFHQNx2's D fall hold after one clock cycle at a 0.5 ps step, bisected to 0.1 ps, and NAND2xp33 at 0.40 V from the operating point at a 0.15 ps step. The same runs at the points of the fault, against the libraries of fb9350d and 2ac07b1 (2026-12-21):

| entry | fb9350d | 2ac07b1 | second simulation | share of the bound now |
| --- | --- | --- | --- | --- |
| DFFHQNx2 hold, D fall, D 236 ps, CLK 264 ps | 36.17 ps | 40.50 ps | 40.97 ps | 0.23 |
| DFFHQNx2 hold, D fall, D 320 ps, CLK 320 ps | 39.45 ps | 44.92 ps | 44.38 ps | 0.25 |
| DFFHQNx2 hold, D fall, D 236 ps, CLK 96 ps | 14.42 ps | 18.54 ps | 18.62 ps | 0.04 |
| NAND2xp33 A to Y fall transition, 232.2 ps, 0.288 fF, 0.40 V | 56.40 ps | 53.66 ps | 52.68 ps | 0.37 |
| NAND2xp33 A to Y fall transition, 232.2 ps, 0.504 fF, 0.40 V | 72.08 ps | 69.89 ps | 68.30 ps | 0.47 |

At the written 44.92 ps the clocked run pushes QN out by 9.5%, inside the 10% rule. `tests/history.test` reads DFFHQNx2's clock to QN fall at 320 ps and 0.18 fF as 102.677 ps from the stored end state and from one run through the history and the edge alike, where the `.ic` start gave 102.25 ps. `tests/window.test` simulates 30 points of INVx1, DFFHQNx2 and DHLx1 again at a tenth of their step and twice their window, and the largest distance is 0.173 of the bound, where the long window's DHLx1 CLK to Q fall corner at 320 ps and 0.18 fF read 0.32 before the step check.

**Other kit cells.** `bin/epsid characterise --constrain none --jobs 4` at 2ac07b1 (2026-12-21, eight cores) on 15 sequential kit cells outside the set (DFFHQNx1, DFFHQNx3, DFFLQNx2, DFFLQNx3, DHLx2, DHLx3, DLLx1 to DLLx3, ICGx2, ICGx3, ICGx4DC, SDFHx2, SDFLx1, SDFLx2) wrote all of them, with 73 histories, each of which reached its state in its first run (42 core-seconds). On 19 combinational cells (AND2x2, AND3x1, AO21x1, AO22x1, AOI21xp33, AOI22xp5, NOR2xp33, NOR3xp33, NOR4xp25, NAND3xp33, NAND4xp25, OAI21xp5, OAI22xp5, OR2x2, XOR2xp5, XNOR2xp5, MAJIxp5, BUFx4, INVx3) every operating point converged. It wrote 18 and left out NOR4xp25, whose rise tables do not settle at 5 ps and 46.08 fF as before (its row in `signoff/pending`). XNOR2xp5's and MAJIxp5's tables, which had missed their centres on 2026-12-20, refined, and AND3x1 ran no slow deck. The fallback setting rescued 7 discovery decks of the sequential cells, and 11 discovery decks and one delay point (NAND4xp25 D to Y fall at 160 ps and 46.08 fF) of the combinational ones.

## Constraint arcs at TT, 0.70 V, 25 C

| figure | CI sample (DFFHQNx2, DHLx1) | `make release` (all nine cells) |
| --- | --- | --- |
| tables (arc and constrained edge) | 11 | 57 |
| searches (one ngspice process each) | 505 | 3,154 (3,106 run, 48 the same deck twice) |
| trials | 3,159 | 20,175 |
| core-seconds of the constraint stage | 665 | 8,984 |
| largest grid | 7 slews (DFFHQNx2 low clock pulse), 7 x 5 (DHLx1 D fall setup) | 8 x 7 |
| tables whose search or refinement failed | none | none |
| signoff `arcs` | 132 of 132 items passed | 171 of 173 items passed; with the two arcs left out, 170 of 170 |
| run | the 2-core CI run at 2ac07b1 | ef07799, from `.ic` levels |
| verdict | SIGNOFF PASS (`signoff/epsid.toml`) | SIGNOFF PASS (`signoff/epsid-release.toml`) with the two arcs left out |

The core-seconds of the release run were taken on six cores while CI used the other two. In CI a search takes 6.3 trials on average, at about 0.2 core-seconds a trial: the relaxed trial and the guess are two of them, and the widening steps and the bisection to 0.5 ps the rest. CI's budget gives the constraint sample about 1,000 core-seconds and 1,100 trials: the core-seconds held and the trials did not, because refinement takes most tables from 3 x 3 to 4 x 5 or 5 x 5 points, each searched with every stimulus that screening keeps.

signoff re-simulates each setup, hold, recovery, removal and pulse width item at one grid point, where the cell must work at the written value plus max(5%, 2 ps) and be disturbed 30% short of it. Two items of the release library failed:

- SDFHx1 D fall hold under `!SE` at CLK 110 ps and D 40 ps: the table gives 14.41 ps, and signoff finds the cell still failing at 16.41 ps from SE=0 D=1 SI=0. EPSID's own trial at 16.41 ps from the state of its clocked history has QN falling 88.7% later than with a relaxed offset, past the 10% limit (`release-hold-sdfh` in `tests/constraint_cells.test`), so the two now agree that 14.41 ps is optimistic.
- DFFASRHQNx1 SETN removal under `!D & RESETN` at CLK 40 ps and SETN 5 ps: the table gives 33.59 ps, and signoff finds QN moving by its whole swing at 35.59 ps. EPSID's trial kept QN within 10% of 0 at both (`release-removal-setn`). At 47dd8e5, with the inner stack nodes started at their rail (`doc/method.md`, Defined storage states), the same trial sees QN leave that band at both offsets, as signoff did, so the 33.59 ps written then is no longer EPSID's figure; the release run that measures the arc again has not been made.

Both arcs stand in `signoff/pending` with these figures, and the Liberty writer leaves them out, so the release library has no SDFHx1 D hold group and no DFFASRHQNx1 SETN removal group. signoff does not simulate `non_seq_setup`, `non_seq_hold` or ICGx1's high clock pulse; `tests/unsimulated.test` checks one point of each with a plain transient of its own. signoff's reference check notes that the constraints lie 14% from the kit's at the median (the kit's definition is not known), which it does not judge.

The CI library carries the constraint arcs of DFFHQNx2 and DHLx1 only, and signoff's liberty check notes the setup and hold arcs that the other cells lack there. `make release` writes them all.

## Windows and steps that follow each point

Delay points after screening fit their window and largest step to their expected delay and transition, and constraint trials after the relaxed one take their tail from its delay (`doc/method.md`). Both were measured against 80b1c3a, whose every delay point ran the long window, at 4754da7, where the later trials also took a tenth of the relaxed delay as their step. Since 2ac07b1 every trial takes the relaxed trial's step of 1 ps, and the constraint sample of CI costs about 40% more core-seconds than with the step of 4754da7 (CI steps, below).

**Side by side.** Clean clones of 80b1c3a and 4754da7 ran `make lib CONSTRAIN=sample JOBS=2` at once from cold caches on 2026-12-21 (05:05 to 05:23), pinned to cores 0 and 1 and to cores 2 and 3, with nothing else on the machine. Core-seconds are the sums of GNU parallel's run times.

| stage | 80b1c3a | 4754da7 | ratio |
| --- | --- | --- | --- |
| discovery | 206.6 (40 batches) | 203.7 (11 batches) | 0.99 |
| NLDM | 941.3 | 590.4 | 0.627 |
| pin charge (the same decks) | 64.7 | 56.1 | 0.87 |
| constraint sample | 730.5 (473 searches) | 538.5 (447 searches) | 0.737 |
| wall time of the run | 1,039 s | 751 s | 0.72 |

The newer run ended first, so the last six minutes of the older one's constraint stage ran alone on the machine. The pin charge decks are the same text in both runs and still took 13% less time in the newer one, which shows the size of that noise. An earlier pair at 6818ce0, with a window share of 2, gave 0.661 for NLDM and 0.824 for the constraints, the older run again ending alone.

**Equal load.** To compare rules without that bias, four variants of one stage ran at once, each on two cores of its own (cores 0-1, 2-3, 4-5 and 6-7), from the stored discovery files of the 4754da7 run and empty caches, with the code of 6818ce0 and the shares set by a wrapper script:

| NLDM stage, nine cells | core-seconds | ratio to the long window |
| --- | --- | --- |
| long window at every point (as 80b1c3a) | 991.4 | 1 |
| window share 2, step share 0.05 | 641.6 | 0.647 |
| the same again, on other cores | 660.3 | 0.666 |
| window share 1.5, step share 0.05 (taken) | 620.9 | 0.626 |

| constraint sample | core-seconds | searches | ratio |
| --- | --- | --- | --- |
| step u/50 and tail 2u in every trial (as 80b1c3a) | 615.4 | 473 | 1 |
| step a tenth of the delay, tail three times it (taken then) | 459.1 | 447 | 0.746 |
| step a fifth of the delay, tail three times it | 480.7 | 458 | 0.781 |
| step a tenth of the delay, tail twice it | 462.0 | 447 | 0.751 |

No point of any variant was run again with the long window. A fifth of the delay as the step gave no saving, because three tables took more refinement points. Twice the delay as the tail saved little, and a tail of three times the delay keeps `constraint-search-6`'s dip 35 ps after a 30 ps crossing in view.

**Accuracy.** signoff's report of the 4754da7 library gives the same verdict as that of 80b1c3a in every check but `rebuilt`, which compares with the committed sample and passes once it is written anew:

| figure | 80b1c3a | 4754da7 |
| --- | --- | --- |
| liberty, logic, reference, arcs, faults | pass | pass |
| kit median error of delays and slews | 3.352% | 3.353% |
| worst arcs error at a grid point | 0.766 of the bound, DFFASRHQNx1 CLK to QN fall at 5 ps and 0.72 fF | 0.766, the same item |
| worst arcs error between grid points | 0.486 of the bound, DFFHQNx2 CLK to QN fall at 60 ps and 2.16 fF | 0.488, the same item |

Against 80b1c3a's tables, the largest change of an NLDM value is 0.36 ps, 0.18 of its bound (BUFx2 A to Y fall transition at 320 ps and 2.88 fF, 24.26 ps to 23.90 ps), and of a constraint value 1.00 ps, 0.46 of its bound (DFFHQNx2 D fall hold at CLK 180 ps and D 320 ps, 43.36 ps to 42.36 ps). Three constraint tables refined to another grid (DFFHQNx2 D rise hold from 4 x 5 to 4 x 4, its low clock pulse from 8 to 7 slews, DHLx1 D fall setup from 6 x 6 to 6 x 5), and no NLDM table did. Every table written has the grid of the other run or a refined one, and `liberty/epsid_tt_0p70v.lib` was written anew by its header command from a cold cache on eight cores, byte for byte the library of the two-core run.

**Discovery.** Every cell is now discovered in shared rounds. On eight cores with nothing else running, a cold `make lib CONSTRAIN=sample JOBS=8` at 80b1c3a (2026-12-21 03:39) spent 40 batches, 212.6 core-seconds and 89.6 s from its first discovery deck's start to its last one's end. The `lib` step of `.ci/run` at 4b68805 (05:49) spent 11 batches, 166.2 core-seconds and 53.7 s. Its length is now set by the longest chain of decks that one cell needs in turn (SDFHx1 and DFFASRHQNx1, with their fallback reruns).

The side-by-side and equal-load runs were made before 4b68805, whose expected values go through `epsid::interp` instead of a bilinear formula of their own. That moved the last digits of 78 of the 3,421 delay decks' time settings, and a `make lib CONSTRAIN=sample` on the 4754da7 cache with that change wrote the committed sample byte for byte.

## Discovery on the kit's other sequential cells

`bin/epsid`'s discovery ran on the other 27 DFF, DHL, DLL, ICG and SDF cells of the kit on 2026-12-20, and its delay and constraint arcs were compared with the kit's. 26 give the kit's arc set. SDFLx1 to SDFLx4 needed the rule that a cell with a storage loop goes to the role search, and the five ICG...DC gates needed loops without pass devices to be left out of the clock test. SDFHx3 is left out, because its truth-table deck does not converge with either solver setting (row `method:cell:SDFHx3_ASAP7_75t_R` of `signoff/pending`).

## Stage-file checks on every kit cell

`bin/epsid netlist` and then `bin/epsid discover` ran on all 208 cells of the kit netlist at a3852dd (2026-12-21, eight jobs, 332 s and 2,049 core-seconds for discovery, 130 decks on the fallback setting). Every netlist and structure file passed its check. Discovery wrote 182 cells, and each of their files passed the discovery check before it was written and again when `epsid::flow::load` read it back with the netlist and structure files. The 26 cells left out are those that discovery does not take yet: 21 with seven to nine inputs, FAx1, HAxp5, TIEHIx1 and TIELOx1, which have bidirectional pins that discovery does not characterise yet, and SDFHx3, whose truth-table deck does not converge. The same two commands at 9d034d1 (2026-12-21, eight jobs, 352 s and 2,082 core-seconds for discovery), after inner stack nodes began to start at their rail, wrote the same 182 cells, left out the same 26 and needed the fallback setting for 130 decks, as before.

## Cost of `make lib`

| item | value |
| --- | --- |
| ngspice runs from a cold cache | 4,525: 390 discovery, 47 histories, 3,278 delay points, 300 pin charge, 505 constraint searches in CI, and the reference delay and threshold sweeps |
| decks that needed the fallback solver setting | 4, all in discovery (three of SDFHx1, one of DFFASRHQNx1) |
| delay points run again | 47 of 3,233, each for a step coarse for its own transition, none for an unsettled window |
| simulation core-seconds (job logs, the 2-core CI run at 2ac07b1) | 124 discovery, 24 histories, 353 delay points, 41 pin charge, 665 constraint searches |

Refinement took INVx1 and NAND2xp33 to 8 or 9 slews and 8 or 9 loads. The other tables stayed at 7 slews and 8 loads. Screening the side states of a table at five points (`doc/method.md`) left most tables of the later cells with one or two of them.

## CI steps

The last two columns are `HOME=$(mktemp -d) CI=true bash .ci/run` in clean clones of 4b68805 on 2026-12-21, pinned to cores 0 and 1 with nothing else running (05:57 to 06:11), and on all eight cores (05:49 to 05:56). Both ended in SIGNOFF PASS with 609 unit tests passed. Their deck time, the median of the calibration deck, was 0.350 s and 0.349 s. The first column is the 2-core run at ef07799 described above. The second is `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a clean clone of 60529fe (2026-12-20, 19:10 to 19:41), after CharLib left CI, the third the same command at e6a670f (2026-12-20, 20:50 to 21:21), after the repair of bad inputs, and the fourth the same command at e68f8b6 (2026-12-20, 22:52 to 23:24), after the stage table, the table engine and the reference delay. During the first 7 minutes of the fourth run's `lib` step a 0.40 V probe ran on the other six cores.

| step | 2 cores at ef07799 | 2 cores at 60529fe | 2 cores at e6a670f | 2 cores at e68f8b6 | 2 cores at 4b68805 | 8 cores at 4b68805 |
| --- | --- | --- | --- | --- | --- | --- |
| apt and checks before the steps | about 80 s (with `charlib-env`) | 5 s, the packages already installed | 5 s, the packages already installed | 4 s, the packages already installed | 3 s, installed | 3 s, installed |
| `lib` | 1,335 s | 1,463 s (discovery 304, NLDM 1,440, pin charge 86, constraints 922 core-seconds) | 1,417 s (discovery 305, NLDM 1,283, pin charge 86, constraints 990 core-seconds) | 1,519 s (discovery 336, NLDM 1,327, pin charge 99, constraints 1,100, reference delay 0.1 core-seconds) | 598 s, 1,706 deck units (discovery 156, NLDM 502, pin charge 50, constraints 394 core-seconds) | 219 s, 628 deck units (discovery 166, NLDM 546, pin charge 56, constraints 473 core-seconds) |
| `charlib` | 480 s | not in CI | not in CI | not in CI | not in CI | not in CI |
| `unit` | 285 s (403 tests) | 275 s (451 tests) | 291 s (524 tests) | 306 s (566 tests) | 193 s (609 tests) | 174 s (609 tests) |
| `sta` and `yosys` | under 1 s | 1 s | 1 s | 1 s | under 1 s | under 1 s |
| `signoff` | 105 s (faults 46 s) | 79 s (faults 27 s) | 98 s (faults 28 s) | 83 s (faults 27 s) | 46 s (faults 17 s) | 37 s |
| steps in all | 2,206 s | 1,818 s | 1,806 s | 1,909 s | 840 s, 2,397 deck units | 433 s |

The same two commands at a32fde7, which groups the shared batches through the runner's `by_owner` and changes no deck, were green too (8 cores 06:17 to 06:23, steps 376 s; 2 cores 06:24 to 06:37, steps 815 s: lib 560, unit 209, signoff 44, discovery 137, NLDM 427, pin charge 36 and constraints 431 core-seconds). Their deck times were 0.305 s and 0.206 s. So across the four runs of this change the calibration read 0.206 to 0.350 s, a ratio of 1.7, while the two-core `lib` steps took 560 s and 598 s. Twenty runs of a 0.3 s deck at the start of the step do not yet measure the pace of the minutes after it, and deck units of different runs compare no better than seconds. In the eight-core run at a32fde7 the NLDM and constraint stages came within 5% of the two-core lines in deck units (1,427 against 1,432 and 1,178 against 1,124), and discovery 28% above its line (570 against 446).

The stage-file checks of issue 28 changed no deck. At a3852dd the same two commands were green on 2026-12-21, pinned to two cores with nothing else running (08:37 to 08:52) and on eight (08:54 to 09:04), each with 723 unit tests passed and SIGNOFF PASS, and the library of each run equal to the committed sample byte for byte. The two-core steps took 862 s (lib 619, unit 200, signoff 43) against the 837 s of the measured lines, with discovery 183, NLDM 493, pin charge 55 and constraints 406 core-seconds, and a deck time of 0.241 s. The eight-core steps took 512 s (lib 255, unit 216, signoff 41). An earlier two-core run at 817dab8 (08:08 to 08:25), one commit before, took 1,007 s (lib 685, unit 255, signoff 66) at a deck time of 0.344 s, so the two differ by 1.17 in wall time while the calibration deck read them 1.43 apart. The unit step holds 114 more tests than the 609 of the line, and `timing.test` now reads the kit's shipped Liberty, which took 7.7 s on eight cores. Adding the projected lines (3,178 deck units) at each run's own deck time gives 1,631 s and 2,103 s, one on each side of the ceiling of 1,940 s, so these two runs do not settle whether the stages still to come fit.

With the 0.40 V library in CI, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a clean clone of 6e66de2 (2026-12-21, 10:11 to 10:31, nothing else running) was green: 787 unit tests passed, SIGNOFF PASS from `signoff/epsid.toml` and from `signoff/epsid-0p40v.toml`, and both libraries equal to the committed samples byte for byte. The steps took 1,144 s at a deck time of 0.331 s: lib 720 s (discovery 200, NLDM 589, pin charge 54, constraints 482 core-seconds, 390 discovery, 3,421 delay, 300 pin charge and 460 constraint runs, 13 constraint runs more than at a3852dd), lib_0p40v 79 s or 239 deck units against the projected line of 263 (NLDM 126 and pin charge 4 core-seconds, 1,730 runs), unit 272 s, signoff 68 s and signoff_0p40v 5 s. The measured steps came to 3,474 deck units. The lines of the stages not built yet, with the faults of the 0.40 V signoff step, add 2,900, so the whole would take about 2,110 s at this run's deck time and 1,540 s at that of a3852dd (0.241 s), again one on each side of the ceiling of 1,940 s.

With the clocked histories, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a clean clone of 2ac07b1 (2026-12-21, 21:17 to 21:36) was green: 821 unit tests passed, SIGNOFF PASS from both configurations, and both libraries equal to the committed samples byte for byte. One unit test file ran from the cache for a few seconds on other cores during its `lib` step. The steps took 988 s at a deck time of 0.193 s: lib 648 s (discovery 124, histories 24, NLDM 353, pin charge 41, constraints 665 core-seconds), lib_0p40v 59 s (histories 1.7, NLDM 94, pin charge 2 core-seconds), unit 236 s, signoff 41 s and signoff_0p40v 3 s. Against the run at 6e66de2 the NLDM stage took 236 core-seconds less, because points from the operating point or a stored state no longer start with a jump of their inner nodes, and the constraint stage 183 more, because every trial takes a 1 ps step. The histories cost 24 core-seconds, so the `lib` step came out 72 s shorter. The calibration deck read 0.193 s, where it read 0.331 s at 6e66de2, while the `lib` step's core-seconds were 9% below that run's, so this run's deck units (5,124 for the steps) overstate its steps against the lines by about 1.6. In wall seconds the measured steps and the projected lines of the stages not built yet (1,020 s) come to about 2,010 s, 70 s over the ceiling of 1,940 s, as at 4b68805.

The lines of `tests/ci_budget.txt` now come from the 2-core run at 4b68805. That run's machine was quiet and quick (its `lib` step took 1,102 core-seconds, against 1,740 at 80b1c3a in the quicker of the two earlier clean-clone runs, whose deck time was not measured), so only the side-by-side ratios above compare the two commits. With the projected lines of the stages not built yet (1,112 s at this deck time), the total comes to about 2,010 s, 70 s above the ceiling of 1,940 s. The unit step's 193 s against its earlier line of 140 s is most of that gap.

The `lib` step ran 2,751 core-seconds at 60529fe against the 1,797 of the budget line's run, with the same 4,584 ngspice runs, so its wall time lies 50% above the line. The progress lines of that commit do not account for it: `bin/epsid characterise` of DFFHQNx2 without constraints, pinned to two cores each, took 54.6 s at a4a16a2 and 54.2 s at 60529fe, run side by side. Per-deck times on this machine vary by that much between runs (the same stage took 2,517 core-seconds at ef07799). Adding the lines of the stages not built yet (1,470 s) to the 1,818 s of steps gives about 55 minutes on two cores, at the limit of `.ci/run`, so the stages still to come must bring savings of their own.

## CharLib comparison

`make charlib CHARLIB_JOBS=5` ran CharLib 1.0.0 on the nine cells on 2026-12-20, five at a time on eight cores beside a six-job `make lib`, from the same subcircuits and the same `.option` line that EPSID uses, with the one-hour guard. Every cell ran to its end, and its output is the fixture in `tests/fixtures/charlib/` that CI compares with. Each difference is a row `charlib:CELL` of `signoff/pending`.

| cell | CharLib | run time | differences from the kit | differences from EPSID |
| --- | --- | --- | --- | --- |
| INVx1 | written | 4 s | 2 | 2 |
| BUFx2 | written | 27 s | 2 | 2 |
| NAND2xp33 | written | 11 s | 4 | 4 |
| DFFHQNx2 | written | 79 s | 3 | 2 |
| DHLx1 | written, as a flop | 49 s | 8 | 3 |
| DFFLQNx1 | written | 80 s | 3 | 2 |
| ICGx1 | fails, a `.meas` of GCLK's fall transition finds no edge | 54 s | | |
| SDFHx1 | fails with `LookupError: Multiple harnesses present in harness_list with the specified arc!` | 558 s | | |
| DFFASRHQNx1 | written | 110 s | 18 | 5 |

The differences have four causes:

- CharLib writes no `timing_sense`, so each combinational arc stands once without a sense in CharLib and once with it in the kit and in EPSID.
- Its flop arcs name the output as their own related pin (`QN from QN`), so the clock arc of every flop is missing.
- It writes `setup` and `hold` of the data pin, but no `min_pulse_width`, recovery, removal, non-sequential constraint, `preset` or `clear`. On DFFASRHQNx1 its setup and hold have no `when`, while the kit's apply when `RESETN & SETN`.
- It has no latch form. DHLx1, given as a flop on the rising edge of CLK, gets rising setup and hold and no D to Q arc.

BUFx2 stopped after 300 s in CharLib's input-capacitance deck until `abstol=1e-10` joined the shared option line, and SDFHx1 stopped with "Timestep too small" at 3.5 ns before it. With the old 300 s limit, SDFHx1's row depended on the machine: CI on eight busy cores stopped it at the limit, and CI on two quiet cores (a clean clone of a4a16a2) saw it end at 282 s with the error above, which failed that run. Left to finish, it ends with that error.

## CharLib and EPSID run time

`taskset -c 4 tclsh studies/charlib/timing.tcl 1` (2026-12-20 11:39, commit 7afec8f, one core while the 2-core CI run used two others) ran CharLib and then EPSID on DFFHQNx2, on the grid of 10 and 80 ps and 0.72 and 5.76 fF. EPSID started from an empty cache at one job.

| run | time |
| --- | --- |
| CharLib, one process | 59.3 s |
| EPSID discovery | 17.9 s |
| EPSID delay points (8 decks) and pin capacitance (16 decks) | 11.5 s |
| EPSID in all (50 ngspice runs) | 29.4 s |
| CharLib over EPSID | 2.01, or 5.13 against the tables alone |

EPSID's time includes the discovery of the arcs that CharLib is given. CharLib's setup and hold search simulates nothing in version 1.0.0: its first step raises a Python `NameError`, which the search takes for a failed simulation, so every setup value of DFFHQNx2 is 1.41 ns, which follows from the top of its search range (1 ns) and its 40% margin rather than from the cell.

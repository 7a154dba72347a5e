# Method notes

EPSID characterises a cell from its extracted subcircuit in the kit's `asap7sc7p5t_28_R.sp` and nothing else. Each stage writes JSON under `build/cells/CELL/` (`netlist.json`, `structure.json`, `discovery.json`, `nldm_CORNER.json`), and the Liberty writer collects the cells of one corner into `build/lib/CORNER/epsid_CORNER.lib`. These notes give the rules the code follows and the numbers needed to check them.

## Stages and their files

The stages run in `lib/epsid/flow.tcl` on one record per cell, and `bin/epsid` only checks its options and calls them. Every stage file has a reader beside its writer, so a stage can start from the files of the stage before it, and a table file written, read and written again is the same text. Arcs, tables and Liberty timing groups are joined by the arc's key (related pin, pin, timing type, sense and `when`) and the output edge, never by their position in a list. A cell whose stage fails carries its reason to the end of the run, is left out of the library and is listed in `misses.txt` beside it. The Liberty writer takes its table templates from the finished tables of the cells it writes.

## Netlist and structure

- The cell's `.subckt` and its `PM_CELL%NET` blocks are read with continuation lines joined and Calibre's `$` annotations dropped. Node names are compared without case, as ngspice does (the PM blocks name the ground rail `vss`).
- The PM blocks are flattened into the cell. An internal PM node becomes `NET__LOCAL`, after the net its block belongs to. Every R and C is kept for simulation. For topology the resistor terminals are merged by a union-find, and the merged net takes the port it holds, else its first top-level name.
- A transistor line needs a model starting with `nmos` or `pmos`, `L` and `nfin`. Any other element in the cell, a PM instance of an unknown block, a missing `.ends` or a port that reaches no transistor stops the reader with the line number.
- Storage loops are the strongly connected components of the CCC graph (more than one CCC, or a CCC driving its own gate). DFFHQNx2 has one loop of three CCCs, because the master's output inverter shares a CCC with the slave's transmission gate.
- A pass device is a loop device gated by a net that is not a loop node and that has a device of the other type in the same CCC gated by its complement (through an inverter). This keeps data-gated stacks, which carry the same net on both types, out of the clock candidates. Asynchronous candidates reach a device that joins a loop node straight to a rail.

## Defined storage states

Every deck starts with `uic` and an `.ic` on every RC node of every net whose level is known. The levels come from a switch-level evaluation of the CCCs: a net is 1 when an on path reaches power and no possible path reaches ground, and the reverse for 0. The inputs are set first. Then the first loop node left undefined takes a seed of 0 and of 1 in turn, until every loop node is defined, and the states are kept without duplicates. A deck whose loop would still be open is refused. Simulation alone decides every role, so the switch-level model only writes initial conditions.

## Simulator settings

Every deck and signoff's own runs (through `[spice] options` in `signoff/epsid.toml`) use `klu method=gear reltol=1e-3 chgtol=1e-18`. The default charge tolerance of 1e-14 C is larger than the whole charge of most extracted nodes (a few fF at 0.7 V). `tclsh studies/step/options.tcl` (run on 2026-12-19) repeats the discovery of INVx1, NAND2xp33, DFFHQNx2 and DHLx1 at six edge timings from an empty cache, and runs stopped with "Timestep too small" near input edges in 17 of the 24 passes with the default tolerance, 9 with 1e-16, 2 with 1e-17 and none with 1e-18. The step is left to truncation control with breakpoints at the source corners, below a largest step of a fiftieth of the window in discovery decks, a hundredth in capacitance decks and a four-hundredth in delay decks. In `tclsh studies/step/accuracy.tcl 40 1` (run on 2026-12-19 over the decks that `make lib` wrote with this step), 40 random delay decks at a hundredth of the window read 10-90% transitions up to 0.93 of the 5% / 2 ps bound away from runs with a 0.1 ps step, and at a four-hundredth at most 0.17 of it (delays 0.30 and 0.02). Decks with a small load and a slow input ramp are worse: the fallback study below found up to 0.31 of the bound on transitions at a four-hundredth.

A run fails when ngspice exits non-zero, prints an error, any warning other than the model card's unknown-parameter notices, or lacks an expected measurement. ngspice drops a malformed element with only a warning and simulates the rest, so a warning is never passed over. A failed run is never cached and never gets a value. Its failure names the deck's path and goes to the stage that asked for it: discovery and pin capacitance fail the cell, and a delay point fails its table, which leaves the cell out.

A deck that stops with a convergence message ("Timestep too small", a singular matrix, failed gmin or source stepping) is run once more with one fixed fallback setting, `klu method=gear reltol=1e-3 chgtol=1e-18 trtol=1 ramptime=1e-12`. Its cached result records the setting, and the run prints every deck that needed it. A deck that fails both ways fails as above, with both messages. The main setting stays the one that signoff shares.

The fallback was chosen with `tclsh studies/step/fallback.tcl` (run on 2026-12-20, four jobs) over 23 decks that fail with the main setting and the 1,767 decks of a cold `make lib` of the five cells. The failing decks came from `characterise` runs of the runner without a fallback on 28 kit cells outside the release set, which stopped at the first failing batch: 18 discovery decks of AND4x1, AO211x2, AO22x1, AOI22xp5, NAND3x1, NAND3xp33, NAND4xp25, OA211x2, OA21x2 and OAI22xp5, and five delay decks of AO21x1 and AND3x1. Every one printed "Timestep too small". Ten of the discovery decks fail at the first time point on a series-stack node without an `.ic`, and `ramptime` is what rescues them.

| change to the main setting | convergence failures of the 23 |
| --- | --- |
| none | 23 |
| `method=trap` | 13 |
| `reltol=1e-4` | 13 |
| `maxord=1` | 11 |
| `chgtol=1e-20` | 14 |
| `trtol=1` | 10 |
| `gmin=1e-10` | 23 |
| `rshunt=1e9` | 14 |
| `abstol=1e-14` | 16 |
| `ramptime=1e-11` | 12 |
| `trtol=1 ramptime=1e-12` | 0 |
| `maxord=1 ramptime=1e-11` | 0 |
| `maxord=1 reltol=1e-4 ramptime=1e-11` | 0 |

Over the 1,767 release decks, which pass both ways, the chosen setting moves delays by at most 0.54% (0.031 of the 5% / 2 ps bound) and 10-90% transitions by at most 5.6% (0.245 of the bound), and changes no discovery level. Backward Euler (`maxord=1`) lengthens transitions by about 2.7% throughout, up to 0.66 of the bound, so it was not taken. Against runs with a 0.1 ps step on 25 delay decks (the worst of each candidate and the five rescued ones), the chosen setting lies within 0.014 of the bound on delays and 0.096 on transitions, and the main setting within 0.028 and 0.312. The setting is narrow: `trtol=1` with a ramp time of 2, 5 or 10 ps leaves one to three AND3x1 decks unconverged. With the fallback in place, `bin/epsid characterise` on 14 of these cells (2026-12-20, six jobs) needed it for 19 decks, 18 in discovery and the AO21x1 point, and each converged. A cold `make lib` of the five cells needs it for none.

## Runs, cache and interruption

- GNU parallel runs each deck in a slot folder of its own, with `-j` from `--jobs`. The job command reaches the run folder only through the environment variable `EPSID_RUN_DIR` in double quotes, and deck files are named by their hash, so no part of a user's path is parsed by a shell.
- GNU parallel is started through `setpriv --pdeathsig TERM`, so that it receives SIGTERM when the `bin/epsid` process dies for any reason, and it then ends its ngspice jobs. The shell between them exits when its parent is already gone, which closes the gap before the death signal is set.
- A run holds a lock on its output folder through a child `flock` process for as long as it lives. A second run into the same folder stops at once, and a killed run leaves no stale lock.
- A cache entry holds the solver setting that produced it and its measurements. An entry that does not parse, lacks a measurement or holds one that is not a number is reported by its path as corrupt, deleted and simulated again.
- Keys are the SHA-256 of the deck text followed by the hashes of the model card and the OSDI file, the ngspice version line and the entry format, computed in the process by tcllib's `sha256` with its critcl accelerator.

Each NLDM point is a deck of its own rather than one load of a `.control` loop, so that the cache serves every point that a refinement round asks for again. The model load this repeats was not timed on its own; the cost of the whole stage is in `doc/results.md`.

## Discovery

| Step | Decks | Result |
|---|---|---|
| Truth table | all input vectors in Gray order, twice forward and twice backward | function, or sequential where a vector gives two outputs |
| Clock role | each clock candidate held low, held high, and pulsed after each data vector | latch (transparent at one level, holding at the other) or flip-flop (holding at both, taking data on one edge) |
| State function | the held or pulsed decks | `next_state` or `data_in`, and IQ or IQN for each output |
| Sensitisation | every input, side assignment, start level and stored state | arcs with type, sense, `when` and stimuli |

Outputs are sampled at the end of each step and must lie within 10% of a rail. Each vector deck runs twice, with a 1 MOhm probe to either rail on every output, and an output that follows the probe is three-state, which stops discovery until such cells are supported. IQ is chosen so that `next_state` or `data_in` reads with the fewest negations (DFFHQNx2 gives `next_state : "D"` and `QN : "IQN"`).

In the sensitisation decks the input toggles twice, but only the first edge makes an arc, because only its start state is defined. Both start levels are run, so every edge is seen from every stored state.

- The timing type of a clock or enable pin is `rising_edge` or `falling_edge` by the input edge that moved the output. Other pins are `combinational`, or `combinational_rise` / `combinational_fall` where only one output edge is ever caused.
- The sense of an edge arc is `non_unate` where both output edges occur. A combinational arc takes its sense per side state, and side states of different sense become separate timing groups.
- The stored state is quantified out: a side state counts when the arc toggles for some stored value. A latch's enable pin is dropped from the `when` of its data arc.
- A `when` is written where the arc has more than one sense between the same pins, or more than one side state but not all of them. An arc with a single side state (NAND2xp33 A to Y needs B high) or with every side state has none, which is how the kit's Liberty writes them and what the arc-set comparison expects.

## NLDM tables

- Slews are 5 to 320 ps (10 to 90% of a straight ramp). Loads are 0.18 fF followed by the kit's index, 0.72 to 46.08 fF, or 1.44 to 92.16 fF for drive x2 and up (read from the cell name). The first load lies below the smallest input capacitance of the library (0.32 fF, NAND2xp33 A), so a fanout of one is never extrapolated.
- The input ramp starts at 100 ps. The window after the ramp is 400 ps plus 40 ps per fF of load at 0.70 V. The output must be within 10% of its final rail two thirds into the window and at its end, or the point fails.
- Where an arc and edge have several stimuli (side states in its `when`), every one is simulated and each point keeps the largest delay, with that state's transition.
- After the grid is filled, the centre of every cell is simulated. If bilinear interpolation misses a centre by more than half of max(5%, 2 ps), the worst centre is taken and the two edge midpoints of its cell are simulated. The axis whose midpoint misses more gets the new index value, and both axes get one where neither edge shows the miss. An axis may hold 12 values. A table that still misses is left out of the library and listed with its miss.
- Every table size gets its own `lu_table_template`, because Yosys's ABC asserts that a table's index is as long as its template's.

Pin capacitance is the charge the input source delivers from half the settling time to the end of the window, over a 20 ps ramp, divided by the swing. Every side state and stored state is run for both edges, and the largest of each edge is written as `rise_capacitance` and `fall_capacitance`, with the larger of the two as `capacitance`.

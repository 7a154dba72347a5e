# Method notes

EPSID characterises a cell from its extracted subcircuit in the kit's `asap7sc7p5t_28_R.sp` and nothing else. Each stage writes JSON under `build/cells/CELL/` (`netlist.json`, `structure.json`, `discovery.json`, `nldm_CORNER.json`, `constraints_CORNER.json`), and the Liberty writer collects the cells of one corner into `build/lib/CORNER/epsid_CORNER.lib`. These notes give the rules the code follows and the numbers needed to check them.

## Stages and their files

The stages run in `lib/epsid/flow.tcl` on one record per cell. One table at the end of that file declares each stage with the cell files it reads, the files it writes, its procedure and its help line, and the command line's usage, its commands and the order of `characterise` all come from it. A stage loads only the files it names, so `constraints` needs no NLDM file and `liberty` reads no netlist. Every stage file has a reader beside its writer, so a stage can start from the files of the stage before it, and a table file written, read and written again is the same text. Arcs, tables and Liberty timing groups are joined by the arc's key (related pin, pin, timing type, sense and `when`) and the output edge, never by their position in a list. A cell whose stage fails carries its reason to the end of the run, is left out of the library and is listed in `misses.txt` beside it. A stage that starts from stored files checks each one against its folder's cell and, for table files, the run's corner and exact supply, and checks every value, so a file that is stale, copied or edited leaves its cell out with the file and the field named. The Liberty writer takes its table templates from the finished tables of the cells it writes.

## Table engine

NLDM points and constraint searches run through one engine (`lib/epsid/tables.tcl`). A table kind names the quantities a point gives, its point job, the procedure that takes a result, and whether the middle point is searched first. The engine keeps the stimuli of each table, asks for the points each state needs, screens the stimuli at the four corners and the middle, fills the grid and refines it by the centre rule below, in rounds shared by every table of a stage, one runner batch a round. A state moves on only when every point it asked for has a value. The stimulus with the largest first quantity at a point gives every quantity there. Table files of both kinds have one layout with the kind, cell, corner tag and supply at the top.

## Supply, windows and trip points

Windows, settling times and largest steps are written for the nominal supply of the typical corner and multiplied by the ratio of a reference delay at the run's corner and supply to the one there. The reference is the falling edge from the first to the third node of a chain of four inverters of one-fin `nmos_rvt` and `pmos_rvt` devices (`templates/reference.sp.tpl`), so it is exactly 1 at TT 0.70 V and the decks there are those of a run without it. A reference window that does not hold the crossing in its first quarter and the settled output at its end is tried again ten times longer, six windows at most (200 ps to 20 us). A probe run of `epsid::reference::delay` and `scale` at e9eab87 (2026-12-20, its own cache, every corner and supply below in one process) gave these ratios:

| corner, supply | reference delay | ratio |
| --- | --- | --- |
| TT 0.70 V | 5.79 ps | 1.000 |
| TT 0.40 V | 24.0 ps | 4.146 |
| TT 0.25 V | 549 ps | 94.8 |
| TT 0.20 V | 2.75 ns | 475 |
| FF 0.77 V | 4.58 ps | 0.791 |
| SS 0.63 V | 8.13 ps | 1.405 |

The slew index of the NLDM tables (5 to 320 ps at TT 0.70 V), the constraint index (5, 40 and 320 ps) and the 20 ps ramp of the pin charge decks are multiplied by the same ratio at every other corner and supply, and rounded to the five significant digits that the Liberty writer writes, so that the slew simulated is the slew written. The load index stays in fF at every supply (design review R4). An index value that refinement inserts is rounded to the same five digits. At TT 0.40 V the ratio is 4.1457 and the slew index runs from 20.728 to 1326.6 ps, and at TT 0.20 V (475.26) from 2376.3 ps to 152.08 ns. At TT 0.70 V the ratio is exactly 1 and the index and every deck are those of a run without the scaling.

### Thresholds and the supply list

The `vth` stage (`lib/epsid/vth.tcl`, `templates/vth.sp.tpl`) sweeps the gate of a one-fin device of each model and length that a cell uses in DC, with the TT card at 25 C, from 0 to the nominal voltage in 1 mV steps, source and bulk at ground and the drain at the nominal voltage (a p device takes negative voltages). The threshold is the gate voltage at which the drain current reaches 100 nA x W_eff / L, W_eff = 2 hfin + tfin of the model card (352.5 nA for the rvt devices at 20 nm). The linear threshold is the same criterion at 50 mV. A sweep whose current never reaches the criterion fails with the largest current it saw, and so does a card whose `type` is not the device's. The nominal voltage is the one `nom_voltage` of the header of the kit's TT Liberty; a header without it, with a value that is not a plain decimal, or with two values fails. The supply list runs from it down in 50 mV steps to the first supply at least 50 mV below the larger saturation threshold. Each cell's `vth.json` records TT and the nominal voltage, whatever the run's corner and supply, and its check recomputes the criterion and the list. `bin/epsid characterise --vdd 0.20 --cells "INVx1_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R"` at 4cfc2e0 (2026-12-21) printed:

    threshold nmos_rvt L 20 nm: 283.5 mV at |V_DS| 0.70 V, 301.6 mV at 50 mV; sigma_t 45.4 mV (16% as one sigma), 15.1 mV (as three)
    threshold pmos_rvt L 20 nm: 272.2 mV at |V_DS| 0.70 V, 299.7 mV at 50 mV; sigma_t 43.6 mV (16% as one sigma), 14.5 mV (as three)
    supplies: 0.70, 0.65, 0.60, 0.55, 0.50, 0.45, 0.40, 0.35, 0.30, 0.25, 0.20 V (to at least 50 mV below 283.5 mV)

The 16% is the threshold deviation that the thesis on energy efficiency and process variation in 45 nm cites from the ITRS roadmap (Section 5.3). `tests/vth.test` repeats both sweeps at a step ten times finer (within 1 mV) and checks each threshold by an operating point, which must draw the criterion current at its own drain voltage within 2% and not at the other one.

The 10%, 50% and 90% trip points and the 10% rail band are defined once in `lib/epsid/trip.tcl` and feed the delay, charge, constraint and discovery decks and the Liberty header. `discovery.json` records the corner and supply it was made at.

## Netlist and structure

- The cell's `.subckt` and its `PM_CELL%NET` blocks are read with continuation lines joined and Calibre's `$` annotations dropped. Node names are compared without case, as ngspice does (the PM blocks name the ground rail `vss`).
- The PM blocks are flattened into the cell. An internal PM node becomes `NET__LOCAL`, after the net its block belongs to. Every R and C is kept for simulation. For topology the resistor terminals are merged by a union-find, and the merged net takes the port it holds, else its first top-level name.
- A transistor line needs a model starting with `nmos` or `pmos`, `L` and `nfin`. Any other element in the cell, a PM instance of an unknown block, a missing `.ends` or a port that reaches no transistor stops the reader with the line number.
- Storage loops are the strongly connected components of the CCC graph (more than one CCC, or a CCC driving its own gate). DFFHQNx2 has one loop of three CCCs, because the master's output inverter shares a CCC with the slave's transmission gate.
- A pass device is a loop device gated by a net that is not a loop node and that has a device of the other type in the same CCC gated by its complement (through an inverter). This keeps data-gated stacks, which carry the same net on both types, out of the clock candidates. Asynchronous candidates reach a device that joins a loop node straight to a rail.

## Defined storage states

Discovery and pin charge decks start with `uic` and an `.ic` on every RC node of every net whose level is known. The levels come from a switch-level evaluation of the CCCs: a net is 1 when an on path reaches power and no possible path reaches ground, and the reverse for 0. The inputs are set first. Then the first loop node left undefined takes a seed of 0 and of 1 in turn, until every loop node is defined (four seeds at most), and the states are kept without duplicates. A deck whose loop would still be open is refused. Simulation alone decides every role, so the switch-level model only writes initial conditions.

A net that the evaluation leaves without a level and that only the channels of one device type reach, gates and ports aside, is the inner node of a series stack whose devices are all off. It takes the level of its type's rail (1 for p, 0 for n), the level it keeps after its rail side was last on (`epsid::structure::stack_levels`).

Table points and constraint searches do not start from these levels. Under `uic` the devices' inner drain nodes (`#di` of the OSDI model) start at 0 V and take charge from the stack nodes they touch, and a floating stack node of a flop holds charge that earlier clock edges coupled in, which no logic level predicts. In the TT 0.40 V point decks that fb9350d wrote, NAND2xp33's stack node between M0 and M1 fell from its `.ic` of 0.40 V to 0.11 V within 0.1 ps, against 0.376 V at the operating point. In DFFHQNx2's TT 0.70 V decks of that commit the p stack node between M18 and M17 sat at 0.54 V before the measured clock edge, and at the end of the history of CLK=0 D=1 IQ=0 at 2ac07b1 it sits at 0.81 V, above VDD.

- A point of a cell without a storage loop starts from the DC operating point. Its deck gives the logic levels as `.nodeset` lines and runs without `uic`, so the levels only guide the solution.
- A point or search of a sequential cell (a flip-flop, latch or clock gate) starts from the end state of a clocked history of its stimulus (`lib/epsid/history.tcl`).

**Histories.** The functional model of the discovered state group (`clocked_on` and `next_state`, or `enable` and `data_in`, with `clear`, `preset` and the two variables) plans the input moves. From the stimulus's start vector and stored value, a breadth-first search over single-pin moves finds the shortest run that stores the opposite value and then the shortest run back to the start vector with the stimulus's stored value. Data pins are tried before the clock, so that data moves while the clock holds, and asynchronous pins move only where the state cannot be changed without them. The stored value of a delay stimulus is the one under which its edge moves the output as the stimulus says, and that of a search is the scenario's.

| cell, state | moves |
| --- | --- |
| DFFHQNx2, CLK=0 D=1 IQ=0 | CLK rise, D fall, CLK fall, CLK rise, D rise, CLK fall |
| DHLx1, CLK=0 D=0 IQ=1 | CLK rise, D rise, CLK fall, D fall |
| ICGx1, CLK=1 ENA=0 SE=0 IQ=1 | CLK fall, ENA rise, CLK rise, ENA fall |
| DFFASRHQNx1, RESETN=0 SETN=0 IQ=1 | SETN rise, SETN fall |

The history deck starts from the `.ic` levels above with `uic`. Each move is a 5 ps ramp followed by a hold of 400 ps, with 100 ps before the first move, a largest step of a fiftieth of the hold, and every output loaded with the first load of its index (all scaled with the reference delay). At its end every node of every loop net and every output must lie within 10% of the swing of the level that the stimulus's seeds and stored value give, at the end and half a hold before, and must have moved by less than 1% of the supply between the two. A history that misses runs again with every hold four times longer, three runs in all, and one that still misses fails its table by name, with the node and its level, so that no point runs from it. The end voltage of every node of every net but the rails and the inputs is read with six digits and given to each point or search of that state as `.ic` lines, and the point runs without `uic`. ngspice then solves the operating point with those nodes held and releases them for the transient, so the inner drain nodes take values that agree with them. A history's deck names its state alone, so stimuli of one state share one run. `tests/history.test` compares the DFFHQNx2 clock to QN fall at 320 ps and 0.18 fF from the stored state with one run through the history's moves and the edge, within 0.05 ps (`doc/results.md` gives the figures).

## Simulator settings

Every deck and signoff's own runs (through `[spice] options` in `signoff/epsid.toml`) use `klu method=gear reltol=1e-3 chgtol=1e-18 abstol=1e-10`. The default charge tolerance of 1e-14 C is larger than the whole charge of most extracted nodes (a few fF at 0.7 V). `tclsh studies/step/options.tcl` (run on 2026-12-19) repeats the discovery of INVx1, NAND2xp33, DFFHQNx2 and DHLx1 at six edge timings from an empty cache, and runs stopped with "Timestep too small" near input edges in 17 of the 24 passes with the default tolerance, 9 with 1e-16, 2 with 1e-17 and none with 1e-18. The step is left to truncation control with breakpoints at the source corners, below a largest step of a fiftieth of the window in discovery decks, a fiftieth of the hold in history decks, a hundredth in capacitance decks and a four-hundredth in the delay decks of screening points (later points take theirs from the expected transition, under NLDM tables). In `tclsh studies/step/accuracy.tcl 40 1` (run on 2026-12-19 over the decks that `make lib` wrote with this step), 40 random delay decks at a hundredth of the window read 10-90% transitions up to 0.93 of the 5% / 2 ps bound away from runs with a 0.1 ps step, and at a four-hundredth at most 0.17 of it (delays 0.30 and 0.02). Decks with a small load and a slow input ramp are worse: the fallback study below found up to 0.31 of the bound on transitions at a four-hundredth.

A run fails when ngspice exits non-zero, prints an error, any warning other than the model card's unknown-parameter notices, or lacks an expected measurement. ngspice drops a malformed element with only a warning and simulates the rest, so a warning is never passed over. A failed run is never cached and never gets a value. Its failure names the deck's path and goes to the stage that asked for it: discovery and pin capacitance fail the cell, and a delay point fails its table, which leaves the cell out.

The current tolerance is raised from ngspice's 1 pA to 100 pA because SDFHx1 decks spent about 24 Newton iterations per time point on it: one CLK to QN deck took 20.6 s with the default and 0.8 s with `abstol=1e-10`, and its delay moved by 0.004%. `tclsh studies/step/fallback.tcl -jobs 5` (run on 2026-12-20) over 400 decks drawn from a `characterise` run of DFFLQNx1, ICGx1, SDFHx1 and DFFASRHQNx1 took 565 core-seconds with the old setting and 290 with the new one, and moved delays by at most 0.066% (0.007 of the 5% / 2 ps bound), 10-90% transitions by at most 0.78% (0.033 of the bound) and no discovery level. Over 290 decks of INVx1, BUFx2, NAND2xp33, DFFHQNx2 and DHLx1 (all 40 capacitance decks and 250 others, six jobs, the same day) it moved delays by at most 0.020 of the bound, transitions by 0.033 of it and pin charge by 0.18%, and changed no level.

A deck that stops with a convergence message ("Timestep too small", a singular matrix, failed gmin or source stepping) is run once more with one fixed fallback setting, the main one with `trtol=1 ramptime=1e-12` added. At 4cfc2e0 the fallback took `abstol=1e-12` as well, because the DHLx1 clock to Q rise deck at 0.20 V, 7128.9 ps and 34.56 fF, stopped with "Timestep too small" on `x1.n_m0_g` with both settings. That cost SDFLx1, a kit cell outside the set, its discovery: one deck that needs the fallback then stopped with it too (`role-SDFLx1-static-table` in `tests/discovery.test`), so the fallback is back at `abstol=1e-10`. With the inner stack nodes started at their rail (Defined storage states, above), the DHLx1 deck converges with the main setting. Its cached result records the setting, and the run prints every deck that needed it. A deck that fails both ways fails as above, with both messages. The main setting stays the one that signoff shares.

The fallback was chosen with `tclsh studies/step/fallback.tcl` (run on 2026-12-20, four jobs) over 23 decks that fail with the main setting and the 1,767 decks of a cold `make lib` at eaa6abd, whose default set was then INVx1, BUFx2, NAND2xp33, DFFHQNx2 and DHLx1. The failing decks came from `characterise` runs of the runner without a fallback on 28 kit cells outside the release set, which stopped at the first failing batch: 18 discovery decks of AND4x1, AO211x2, AO22x1, AOI22xp5, NAND3x1, NAND3xp33, NAND4xp25, OA211x2, OA21x2 and OAI22xp5, and five delay decks of AO21x1 and AND3x1. Every one printed "Timestep too small". Ten of the discovery decks fail at the first time point on a series-stack node without an `.ic`, and `ramptime` is what rescues them.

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

Over those 1,767 decks of eaa6abd, which pass both ways, the chosen setting moves delays by at most 0.54% (0.031 of the 5% / 2 ps bound) and 10-90% transitions by at most 5.6% (0.245 of the bound), and changes no discovery level. Backward Euler (`maxord=1`) lengthens transitions by about 2.7% throughout, up to 0.66 of the bound, so it was not taken. Against runs with a 0.1 ps step on 25 delay decks (the worst of each candidate and the five rescued ones), the chosen setting lies within 0.014 of the bound on delays and 0.096 on transitions, and the main setting within 0.028 and 0.312. The setting is narrow: `trtol=1` with a ramp time of 2, 5 or 10 ps leaves one to three AND3x1 decks unconverged. With the fallback in place, `bin/epsid characterise` on 14 of these cells (2026-12-20, six jobs) needed it for 19 decks, 18 in discovery and the AO21x1 point, and each converged. A cold `make lib` of those five cells at eaa6abd needed it for none. These figures were measured before `abstol=1e-10` joined both settings. With it, the fallback moved delays on the 400 decks of the four later cells by at most 0.038 of the bound and transitions by 0.249 of it against the main setting, and converged on all of them.

## Runs, cache and interruption

- GNU parallel runs each deck in a slot folder of its own, with `-j` from `--jobs`. The job command reaches the run folder only through the environment variable `EPSID_RUN_DIR` in double quotes, and deck files are named by their hash, so no part of a user's path is parsed by a shell.
- GNU parallel is started through `setpriv --pdeathsig TERM`, so that it receives SIGTERM when the `bin/epsid` process dies for any reason, and it then ends its ngspice jobs. The shell between them exits when its parent is already gone, which closes the gap before the death signal is set.
- Every folder and file name from the command line or the environment is made absolute before Tcl's `open` or `exec` sees it, because both read a leading `|`, `<` or `>` as a pipe or a redirection, and `flock` reads a leading `-` as an option.
- A run holds a lock on its output folder through a child `flock` process for as long as it lives. A second run into the same folder stops at once, and a killed run leaves no stale lock. `flock` gives a status of its own (75) only when another process holds the lock, so any other failure is reported with `flock`'s message.
- The runner reads GNU parallel's job log while the batch runs and caches each deck's result as soon as its line appears, so a run that is killed keeps every deck that finished.
- A cache entry holds the solver setting that produced it and its measurements. An entry that does not parse, lacks a measurement or holds one that is not a plain number (NaN, Inf and 0x10 are not) is reported by its path as corrupt, deleted and simulated again.
- Tables refined in rounds fail when a round asks for no deck and moves no table, and after 1,000 rounds in any case. The 2-core CI run at e6a670f took 11 NLDM rounds and 18 constraint rounds.
- Keys are the SHA-256 of the deck text followed by the hashes of the model card and the OSDI file, the ngspice version line and the entry format, computed in the process by tcllib's `sha256` with its critcl accelerator.

Each NLDM point is a deck of its own rather than one load of a `.control` loop, so that the cache serves every point that a refinement round asks for again. The model load this repeats was not timed on its own; the cost of the whole stage is in `doc/results.md`.

## Discovery

| Step | Decks | Result |
|---|---|---|
| Truth table | all input vectors in Gray order, twice forward and twice backward | function, or sequential where a vector gives two outputs or the cell has a storage loop |
| Asynchronous pins | every assignment of the asynchronous candidates held while the other inputs run through all vectors | `clear` and `preset` with their active levels, and the state with both asserted |
| Clock role | each clock candidate held low, held high, and pulsed after each data vector, with the asynchronous pins inactive | latch, flip-flop or clock gate |
| State function | the held or pulsed decks | `next_state` or `data_in`, and IQ or IQN for each output |
| Sensitisation | every input, side assignment, start level and stored state | delay arcs with type, sense, `when` and stimuli |
| Constraint search | one deck per data or asynchronous pin, and one per pair of asynchronous pins, over every side assignment | constraint arcs with `when` and stimuli |

The cells of a run are discovered together. Each cell's discovery runs in a coroutine of its own and hands the decks it needs next to a round that every waiting cell shares (`epsid::runner::together`), so a round is as wide as the cells allow. A cell whose discovery fails is left out, and the others go on.

Outputs are sampled at the end of each step and must lie within 10% of a rail. Each vector deck runs twice, with a 1 MOhm probe to either rail on every output, and an output that follows the probe is three-state, which stops discovery until such cells are supported. IQ is chosen so that `next_state` or `data_in` reads with the fewest negations (DFFHQNx2 gives `next_state : "D"` and `QN : "IQN"`).

### Roles

- An asynchronous candidate whose assertion holds every output still while the other inputs run through all vectors is a `clear` where the state it forces is IQ = 0 and a `preset` where it is IQ = 1. The assignment under which the outputs move gives the inactive levels, and every later deck holds the pins there unless it moves them itself. With two such pins, the state with both asserted gives `clear_preset_var1` and `clear_preset_var2`. Where only one of IQ and IQN reaches an output (DFFASRHQNx1 has QN alone), the other is written as its complement.
- A cell with a storage loop goes through the role search even when its truth-table deck showed no order. A clock that is the first pin of the Gray order falls only twice in that deck, and both times SDFLx1 captured 0, so its table looked static.
- A clock candidate that holds the outputs at both levels and moves them at one edge is a flip-flop on that edge (`clocked_on : "!CLK"` on DFFLQNx1). One that holds them at one level and lets data through at the other is a latch.
- A candidate whose outputs are 0 while it is low and, once it is high, show a value taken while it was low, is a clock gate: a latch transparent while the clock is low, ANDed with the clock. It is written as `clock_gating_integrated_cell`, with a `statetable` of the latch over every data vector and `state_function : "CLK & IQ"` on the output. The latch must be the cell's only clocked storage loop, because the pulsed decks alone cannot tell it from a flip-flop on the rising edge. Loops written through no pass device (the cross-coupled pairs of ICGx4DC and the other DC gates) neither count here nor keep a pin from being a clock candidate. An enable of one input is `latch_posedge`, and an OR of two is `latch_posedge_precontrol`. The two inputs of ICGx1 (ENA and SE) are interchangeable in its function, so simulation cannot tell the test pin from the enable, and the input named as a scan enable (SE, TE or SCE) is taken as `clock_gate_test_pin`.

### Delay arcs

In the sensitisation decks the input toggles twice, but only the first edge makes an arc, because only its start state is defined. Both start levels are run, so every edge is seen from every stored state.

- The timing type of a flip-flop's clock or a latch's enable is `rising_edge` or `falling_edge` by the input edge that moved the output. Asynchronous pins are `preset` where they drive the output up and `clear` where they drive it down, so one pin can have both (DFFASRHQNx1's SETN lowers QN, and raises it while RESETN is asserted). Every other pin, a gate's clock among them, is `combinational`.
- Side states are grouped by sense. Where every side state of a group causes both output edges, the group is one `combinational` arc. Where some cause only one edge, that edge gets its own `combinational_rise` or `combinational_fall` arc over every side state that causes it, beside the `combinational` one (ICGx1's CLK to GCLK falls from a stored 1 while ENA and SE are low, and the kit writes `combinational_fall` there too). A pin that only ever causes one edge has the one-edge arc alone.
- The sense of an edge arc is `non_unate` where both output edges occur. A combinational arc takes its sense per side state, and side states of different sense become separate timing groups.
- The stored state is quantified out: a side state counts when the arc toggles for some stored value. A latch's enable pin is dropped from the `when` of its data arc, and the asynchronous pins from the `when` of the clock arc, because the state group already says that they override the clock.
- A `when` is written where the arc has more than one group between the same pins, or more than one side state but not all of them. An arc with a single side state (NAND2xp33 A to Y needs B high) or with every side state has none, which is how the kit's Liberty writes them and what the arc-set comparison expects.

### Constraint arcs

Each constraint arc is found from a deck in which two sampled rows differ exactly when the pin matters under that side state, and that sequence is stored as its stimulus. The closing edge is the edge of a flip-flop's clock, the edge that makes a latch opaque (falling for DHLx1, rising for ICGx1's latch), and names the type (`setup_rising`, `hold_falling`).

| Arcs | Pins | Side state counts where |
|---|---|---|
| `setup_*`, `hold_*` | every input but the clock and the asynchronous pins, against the clock | the value taken at the closing edge differs between the pin at 0 and at 1 |
| `recovery_*`, `removal_*` | every asynchronous pin, against the clock | a closing edge after the release moves the state |
| `non_seq_setup_*`, `non_seq_hold_*` | each pair of asynchronous pins, both ways, on the release edge of the related pin | the state after both are released depends on which was released last |
| `min_pulse_width` | the clock, and every asynchronous pin | the clock moves an output, or the pin's pulse leaves the state it forced |

The `when` is formed from these side states over the other inputs with the clock left out, by the same rule as for delay arcs, so SDFHx1's D gets `!SE`, SI gets `SE` and SE gets `(D & !SI) | (!D & SI)`. The constraint stage below measures each of these arcs under every stored stimulus's side state and writes the largest value.

## NLDM tables

- Slews are 5 to 320 ps (10 to 90% of a straight ramp). Loads are 0.18 fF followed by the kit's index, 0.72 to 46.08 fF, or 1.44 to 92.16 fF for drive x2 and up. The drive is read from the cell name with any fraction and letters after it (xp33, x2p67DC, x4f), and `tests/nldm.test` checks the index of every cell of the kit netlist. The first load lies below the smallest input capacitance of the library (0.32 fF, NAND2xp33 A), so a fanout of one is never extrapolated.
- The input ramp starts at 100 ps. The output must be within 10% of its final rail two thirds into the window after the ramp and at its end. Windows and largest steps are set point by point, as the next section gives.
- Where an arc and edge have several stimuli (side states in its `when`), each point keeps the largest delay, with that state's transition. Every stimulus is first simulated at the four corners of the grid and one inside point, and only those that are the slowest at one of these five points fill the grid. Side states that differ only in an input the arc does not pass (SI while SE is low on SDFHx1) give delays within a few hundredths of a picosecond, so most tables keep one or two of them.
- After the grid is filled, the centre of every cell is simulated. If bilinear interpolation misses a centre by more than half of max(5%, 2 ps), the worst centre is taken and the two edge midpoints of its cell are simulated. The axis whose midpoint misses more gets the new index value, and both axes get one where neither edge shows the miss. An axis may hold 12 values. A table that still misses is left out of the library and listed with its miss.
- Every table size gets its own `lu_table_template`, because Yosys's ABC asserts that a table's index is as long as its template's.

### Windows and steps of a point

The screening points of a table (its four corners and middle, for every stimulus) run with the long window: 400 ps plus 40 ps per fF of load after the ramp, both at TT 0.70 V and scaled with the reference delay elsewhere, and a largest step of a four-hundredth of the run. A table with one stimulus is screened too, so that these five points run first.

Every later point fits its window to the delay d and transition t that the points already simulated around it give. They are read by bilinear interpolation over the nearest box of simulated points of the same stimulus that holds the point: in the fill round that is the table's corner box, and from then on the grid cell around it. Where two boxes of the same reach hold it, each quantity takes the larger value.

| quantity | fitted point, at TT 0.70 V | scaled elsewhere |
| --- | --- | --- |
| settling before the ramp | 100 ps, as on screening points | yes |
| window after the ramp | 1.5 (d + t), at least 20 ps and at most the long window | the two limits |
| largest step | t / 20, at least 1.5 ps | no |

The shortest step is not scaled, because the 2 ps of the bound is not. Scaled, it was 6.2 ps at TT 0.40 V, a sixth of NAND2xp33's 40 ps A to Y fall transition at 165.83 ps and 0.18 fF, and that point deck of fb9350d read 0.58 ps more than at a tenth of its step.

A negative expected delay counts as zero. A fitted point whose output has not settled two thirds into its window or at its end, or that lacks its delay or transition measurement (a window that ends mid-swing prints no `transition` line), is run once more with the long window, and the table counts it as a rerun. A point that misses there, or a run that fails for another reason, fails its table as before. No point is given a value.

Every point's step is then checked against its own measured transition t. A step larger than t / 10, or than 1.5 ps where that is larger, is coarse for it, and the point runs once more in the same window with a step of t / 20, at least 1.5 ps. Its value is that run's, and the table counts it as a rerun. The check mostly reruns screening points with a slow ramp and a small load, whose long window's four-hundredth exceeds a short transition.

The shares come from `tclsh studies/step/window.tcl`, which renders grid points of a finished run with the expected values of the fill round (the worst estimate, from corners and middle only) and compares each variant with a run at a tenth of its step and twice its window. `taskset -c 4-7 tclsh studies/step/window.tcl -jobs 4 -count 300 -seed 4 BUILD long 1.5/0.05/1.5 2/0.05/1.5 1.5/0.1/1.5 1.5/0.05/2` at c26ebb4 (2026-12-21), on the tables of a cold `make lib CONSTRAIN=sample` at 4754da7, took 300 random points of the nine cells, each variant from an empty cache of its own. The rule of that commit also kept every step at a four-hundredth of the run or more, which at TT 0.70 V lies near 1.5 ps, and had no step check:

| variant (window share / step share / shortest step) | reruns | worst delay | worst transition | core-seconds |
| --- | --- | --- | --- | --- |
| long window | 0 | 0.033 | 0.320 | 76.2 |
| 1.5 / 0.05 / 1.5 ps (the rule) | 0 | 0.078 | 0.240 | 46.8 |
| 2 / 0.05 / 1.5 ps | 0 | 0.093 | 0.221 | 50.2 |
| 1.5 / 0.1 / 1.5 ps | 0 | 0.123 | 0.353 | 37.6 |
| 1.5 / 0.05 / 2 ps | 0 | 0.078 | 0.327 | 39.6 |

Distances are shares of the 5% / 2 ps bound. The long window's worst transition is DHLx1 CLK to Q fall at 320 ps and 0.18 fF, a table corner, which the step check now runs again at 1.5 ps. The rule's worst delay is NAND2xp33 B to Y fall at 80 ps and 11.52 fF. A step share of 0.1 or a shortest step of 2 ps would put the worst transition above the long window's. A probe with an earlier form of the study (80 points, 2026-12-21, before the settling was fixed at 100 ps) moved delays by up to 0.15 of the bound with 50 ps of settling, so the settling stays. Run times of the same variant vary by about 10% between passes on this machine, so the window share was chosen on whole NLDM stages run side by side under equal load (`doc/results.md`).

Pin capacitance is the charge the input source delivers from half the settling time to the end of the window, over a 20 ps ramp, divided by the swing. Every side state and stored state is run for both edges, and the largest of each edge is written as `rise_capacitance` and `fall_capacitance`, with the larger of the two as `capacitance`.

## Constraint tables

`lib/epsid/constraint.tcl` measures every constraint arc of the cells named by `--constrain` (the Makefile's `CONSTRAIN`: `all` by default; `sample` in CI, DFFHQNx2 and DHLx1, because the constraint stage of all nine cells takes more core time than CI has, as `doc/results.md` shows).

**What a trial is meant to do.** A functional model built from the discovered state group (`clocked_on` and `next_state`, or `enable` and `data_in`, with `clear`, `preset` and the two variables) and the output functions runs each trial's two input events in their relaxed order. It gives the stored state to start from (the one under which an output moves, else the first), the output that is judged, and that output's level before and after each event. The loop seeds of the start vector are the switch-level state that shows those output levels.

| Type | Start | Events in relaxed order (the offset x runs from the first 50% point to the second) |
|---|---|---|
| `setup_*` | pin at the other level, clock open | pin moves, clock closes |
| `hold_*` | pin at its level, clock open | clock closes, pin moves |
| `recovery_*` | asynchronous pin asserted, clock open | pin released, clock closes |
| `removal_*` | asynchronous pin asserted, clock open | clock closes, pin released |
| `non_seq_setup_*` | both asynchronous pins asserted | pin released, related pin released |
| `non_seq_hold_*` | both asynchronous pins asserted | related pin released, pin released |
| `min_pulse_width` | pin at the level before the pulse | pin moves, pin moves back (x is the width between the 50% points) |

The rise or fall constraint is the one whose constrained pin makes that edge (for a pulse: a high or a low pulse). An asynchronous pin has only its release edge and its asserting pulse. A clock pulse of either polarity is measured where the model says it moves an output, so DHLx1 has a high pulse only and DFFHQNx2 both. Below a full ramp a pulse is a triangle with the same 50% width.

**Pass rule.** The judged output's expected levels come from the model. Before its first triggering edge the output stays within 10% of the swing of its rail. For each expected transition the output crosses 50% (the last crossing for the last transition), enters the 10% band of its new rail after that crossing and before the next triggering edge starts, and stays in it until then or the end; its delay from the triggering edge's 50% point is at most 1.1 times the delay of the relaxed trial. Only ICGx1's high clock pulse has two transitions (GCLK follows CLK up and down), so its width is the narrowest pulse whose GCLK settles at the rail before CLK starts to fall. An output that must stay still (ICGx1's GCLK when ENA falls before CLK, a latch after it closes, a flop after removal) fails on any excursion past 10% of the swing, so a runt pulse that ends at the right level fails (finding S2-2). A latch's setup is timed from D, because its output moves with D while the latch is open.

**Search.** One ngspice process per stimulus and grid point runs the `.control` loop of `templates/constraint.sp.tpl` with `alterparam` and `reset`. The first trial runs at the relaxed offset, u plus both half ramps (u is 100 ps at 0.70 V; a pulse: 2u plus a ramp), and must pass, or the search fails because no offset passes. A guess then brackets the limit by steps that double, from u/4 without a guess, u/8 from the nearest searched point, u/50 from an interpolation of searched points. Bisection stops when the interval is at most 1% of the relaxed delay or 0.5 ps, whichever is larger (a still output takes 50 ps at 0.70 V, scaled with the reference delay). The written value is the passing end. A search whose smallest offset (minus the relaxed one, or zero for a pulse) still passes fails, as does one that reaches 40 trials; the failure names the deck and leaves the arc out of the library. The output carries the first load of the cell's load index (0.18 fF). Every trial starts from the end state of the history of the scenario's start vector and stored value (Defined storage states), held for the operating point of each trial. Every trial runs with a largest step of u/100, so that the push-out compares delays read at one step. The relaxed trial has a tail of 2u after the last event, and every later trial three times the relaxed trial's delay, never more than 2u, because a trial that passes crosses within 1.1 times that delay. A search whose output must stay still has no delay and keeps the tail of 2u. The search deck of DFFHQNx2's D fall hold at 320 ps and 320 ps, run alone with ngspice on 2026-12-21 with the steps edited, wrote 43.36 ps when later trials took a tenth of the relaxed delay (10 ps) as their step and 44.92 ps when every trial took 1 ps. A run of that trial after one clock cycle, bisected to 0.1 ps, puts the limit at 44.31 ps with a 0.2 ps step and 44.25 ps with 1 ps (`tests/state.test` holds the table to it).

**Tables.** Index_1 is the constrained pin's slew and index_2 the related pin's, starting from 5, 40 and 320 ps; a pulse width table has the pin's slew only. The middle point is searched first. With several stimuli the four corners follow, and only the stimuli that give the largest value at one of the five points fill the grid. The grid is refined by the NLDM rule above: a centre missed by more than half of max(5%, 2 ps) sends the table to its two edge midpoints and a new index value, up to 12 values an axis. A pulse width table takes its missing centre as a new grid point. Every point writes the largest value over the stimuli.

An arc is written only when each of its tables finished; otherwise the whole timing group is left out, and `misses.txt` lists it as a constraint arc left out with the reason, while its cell stays in the library. An arc that `signoff/pending` lists under its key (`CELL/CORNER/KIND/RELATED-PIN@WHEN`, for example `SDFHx1_ASAP7_75t_R/tt_0p70v/hold/CLK-D@!SE`) is left out the same way, so that an arc signoff finds wrong is not written while it stands there.


# EPSID

EPSID is a standard-cell characteriser for the ASAP7 kit, written in Tcl 8.6. It reads a cell's SPICE subcircuit from the kit's netlist, simulates it in ngspice to find the cell's function and timing arcs, and writes NLDM Liberty. Monte Carlo delay distributions, SDC derates, histograms and a report are planned on top of the same simulations.

## Running

| command | result |
| --- | --- |
| `make lib` | characterises the default cell set at tt, 0.70 V and 25 C into `build/lib/tt_0p70v/epsid_tt_0p70v.lib` |
| `make test` | characterises the same set from a cold cache and runs every check below |

`make lib` runs as many simulations at once as `nproc` reports. Set `JOBS=N` to change that, and `CELLS="..."` for another cell set. Simulation results are cached in `build/cache`.

The default cell set is:

| cell | inputs | output | kind |
| --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | A | Y | inverter |
| BUFx2_ASAP7_75t_R | A | Y | buffer |
| NAND2xp33_ASAP7_75t_R | A, B | Y | NAND |
| DFFHQNx2_ASAP7_75t_R | CLK, D | QN | flip-flop on the rising edge |
| DHLx1_ASAP7_75t_R | CLK, D | Q | latch, transparent while CLK is high |

The installed kit is release 28, which has no ASYNC_DFFHx1. DFFASRHQNx1_ASAP7_75t_R stands in for it.

## Set-up

`.ci/run` does every install and then runs `make test`, so it is also the way to prepare a new machine. It installs these Debian packages with apt-get: `make`, `tcl`, `tcllib` and `parallel`. Neither `make lib` nor `make test` installs anything.

The machine image must already provide ngspice 45, OpenSTA (`sta`), Yosys, `signoff`, the ASAP7 kit under `$PDK_ROOT` (default `/opt/pdk`) and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), whose shipped Liberty is used for comparison. `.ci/run` fails when one of the tools is missing.

## Tests

`make test` removes `build/cache` and then runs these steps in order, printing the wall time of each:

| step | passes when |
| --- | --- |
| `lib` | the characterisation finishes and writes the Liberty |
| `unit` | `tclsh tests/all.tcl` reports no failed or skipped test |
| `sta` | OpenSTA reads the Liberty without a warning or an error, and finds the library and all five cells |
| `yosys` | `tests/flow/two_flop.v` maps with `dfflibmap` and `abc` to library cells alone, with exactly two flip-flops |
| `signoff` | `signoff run signoff/epsid.toml` exits with status 0 |

A failed step fails `make test`, but the steps after it still run unless they need the Liberty that a failed `lib` step did not write. Each step is also a make target of its own. `make sta` and `make yosys` take `LIB=path` to check another Liberty file.

## Sign-off

The Liberty is judged by `signoff`, which the project needs on every machine. Its last line gives the verdict, and only SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`. The `signoff` step passes then, so a green `make test` is not a sign-off.

`make test` ends by printing `signoff/pending`, and fails if a row is garbled or names an accuracy check. Accuracy checks are the `arcs` and `reference` checks of signoff, and rows that mention the kit median, a median error, unseen points, points between the grid points or timed paths. Such failures must be fixed in the characteriser.

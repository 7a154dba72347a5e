# CharLib 1.0.0 library settings for the kit's TT corner at 0.70 V and 25 C.
# tests/charlib/run.tcl fills in the model card, netlist and cell.
settings:
  lib_name: charlib_tt_0p70v
  simulator: ngspice-shared
  results_dir: out
  temperature: 25
  nom_voltage: 0.7
  units:
    time: ns
    capacitive_load: pF
    voltage: V
  named_nodes:
    vdd: {name: VDD, voltage: 0.7}
    vss: {name: VSS, voltage: 0}
  logic_thresholds: {low: 0.1, high: 0.9, low_to_high: 0.5, high_to_low: 0.5}
  slew_lower_threshold_pct_rise: 10
  slew_upper_threshold_pct_rise: 90
  slew_lower_threshold_pct_fall: 10
  slew_upper_threshold_pct_fall: 90
  cell_defaults:
    models: ["@MODEL@"]
    netlist: "@NETLIST@"
    slews: [0.01, 0.08]         # 10 and 80 ps
    loads: [0.00072, 0.00576]   # 0.72 and 5.76 fF
cells:
  @CELL@: @CELL@.yml

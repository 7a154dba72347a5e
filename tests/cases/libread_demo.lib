/* Small library for the Liberty reader tests,
   written for EPSID and not taken from any kit */
library (demo_lib) {
  delay_model : table_lookup;
  nom_voltage : 0.7;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  // a line comment
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("1, 2");
  }
  cell (INVx1_demo) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("5, 10");
          values ( \
            "1.0, 2.0", \
            "3.0, 4.0" \
          );
        }
      }
    }
  }
  cell (DLATCH_demo) {
    area : 0.3
    pin (CLK) { direction : input; clock : true; }
    pin (D) {
      direction : input;
      timing () { related_pin : "CLK"; timing_type : setup_falling; }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        when : "CLK";
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
      }
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
  }
  cell (DFF_demo) {
    pin (CLK, CLK2) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (QN) { direction : output; function : "IQN"; }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    comment : "braces { and } in a string";
    /* a } in a comment */
  }
}

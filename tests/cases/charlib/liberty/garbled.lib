library (charlib_tt_0p70v) {
  time_unit : "1ns";
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08");
    index_2 ("0.00072, 0.00576");
  }
  cell (INVX1_ASAP7_75T_R) {
    pin (A) {
      direction : input;
      capacitance : 0.000500;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.00072, 0.00576");
          values ( \
        related_pin : "A" : "B";

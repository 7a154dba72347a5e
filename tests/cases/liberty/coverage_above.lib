library (coverage_above) {
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  cell (ONE) {
    pin (A) {
      direction : input;
      capacitance : 0.32;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (scalar_2x2) {
          index_1 ("5, 10");
          index_2 ("0.33, 1.0");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}

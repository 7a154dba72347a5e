library (coverage_no_index) {
  cell (ONE) {
    pin (A) {
      direction : input;
      capacitance : 0.32;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          values ("1");
        }
      }
    }
  }
}

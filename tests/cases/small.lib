/* a small library in the kit's layout, for the reader's tests */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (t_buf) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.020, 0.040", \
            "0.030, 0.050" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.015, 0.035", "0.025, 0.045");
        }
      }
    }
  }
}

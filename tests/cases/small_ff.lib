/* a flip-flop on SAE in the layout that the characteriser writes, for the specify writer's tests */
library (small_ff) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (t_sa_or2) {
    area : 40.8;
    pin (Y) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "SAE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.300, 0.500", "0.320, 0.520");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.200, 0.350", "0.210, 0.360");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (B_N) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (SAE) {
      clock : true;
      direction : "input";
      capacitance : 0.004;
    }
    ff (IQ, IQN) {
      clocked_on : "SAE";
      next_state : "A|B_N";
    }
  }
}

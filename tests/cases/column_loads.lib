/* the pins that the column bench reads, with round values */
library (column_loads) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (cl_drv_1) {
    pin (D) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (X) {
      direction : "output";
      max_capacitance : 0.2;
    }
    pin (X_N) {
      direction : "output";
      max_capacitance : 0.15;
    }
  }
  cell (cl_satim_1) {
    pin (REF) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (cl_sa_or2_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (B_N) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (REF) {
      direction : "input";
      capacitance : 0.0005;
    }
    pin (Y) {
      direction : "output";
      max_capacitance : 0.25;
    }
  }
}

/* ------------------------------------------------------------------------- */
/* pexdiv_typ_1p20V_25C.lib: case_div2_1 without min_period                  */
/* ------------------------------------------------------------------------- */

library (pexdiv_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  default_max_transition : 0.5;
  cell (case_div2_2) {
    area : 21.7728;
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.31;
      min_period : 0.95;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.04;
    }
  }
  cell (case_div2_1) {
    area : 18.1440;
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.26564");
          index_2 ("0.001, 0.02");
          values ( \
            "0.0651141, 0.129662", \
            "0.151454, 0.220528" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.00534461;
      max_transition : 0.26564;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.01, 0.26564");
          values ( \
            "0.0833672, 0.447733" \
          );
        }
      }
    }
  }
}

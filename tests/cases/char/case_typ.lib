/* ------------------------------------------------------------------------- */
/* case_typ.lib: one clocked cell read by test_verilog.py                    */
/* ------------------------------------------------------------------------- */

library (case_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (case_div2_1) {
    area : 18.1440;
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.25;
      min_period : 0.8127;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.01, 0.25");
          values ( \
            "0.0814, 0.4215" \
          );
        }
        fall_constraint (width_template) {
          index_1 ("0.01, 0.25");
          values ( \
            "0.0936, 0.4215" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1, 0.25");
          index_2 ("0.001, 0.01, 0.02");
          values ( \
            "0.061, 0.092, 0.121", \
            "0.094, 0.1254, 0.157", \
            "0.148, 0.183, 0.218" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1, 0.25");
          index_2 ("0.001, 0.01, 0.02");
          values ( \
            "0.122, 0.151, 0.178", \
            "0.149, 0.1786, 0.206", \
            "0.198, 0.229, 0.257" \
          );
        }
      }
    }
  }
}

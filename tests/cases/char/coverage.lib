/* Transition coverage case: a 3 x 2 grid whose input-transition axis
   ends where default_max_transition does.  Every entry is unique, so a
   test can move one; the greatest is the last entry of the last table. */
library (case_coverage) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  default_max_transition : 0.04;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04");
    index_2 ("0.001, 0.002");
  }
  cell (case_tap) {
    area : 1;
    pin (VBN) { direction : inout; }
  }
  cell (case_buf) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x2) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.002");
          values ( \
            "0.0051, 0.0061", \
            "0.0052, 0.0062", \
            "0.0053, 0.0063" \
          );
        }
        rise_transition (delay_3x2) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.002");
          values ( \
            "0.01101, 0.01201", \
            "0.02101, 0.02201", \
            "0.03101, 0.03201" \
          );
        }
        cell_fall (delay_3x2) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.002");
          values ( \
            "0.0054, 0.0064", \
            "0.0055, 0.0065", \
            "0.0056, 0.0066" \
          );
        }
        fall_transition (delay_3x2) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.002");
          values ( \
            "0.01102, 0.01202", \
            "0.02102, 0.02202", \
            "0.03102, 0.03202" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "A_N";
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (delay_3x2) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.002");
          values ( \
            "0.0057, 0.0067", \
            "0.0058, 0.0068", \
            "0.0059, 0.0069" \
          );
        }
        rise_transition (delay_3x2) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.002");
          values ( \
            "0.01103, 0.01203", \
            "0.02103, 0.02203", \
            "0.03103, 0.03203" \
          );
        }
        cell_fall (delay_3x2) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.002");
          values ( \
            "0.0050, 0.0060", \
            "0.0049, 0.0059", \
            "0.0048, 0.0058" \
          );
        }
        fall_transition (delay_3x2) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.002");
          values ( \
            "0.01104, 0.01204", \
            "0.02104, 0.02204", \
            "0.03104, 0.0399" \
          );
        }
      }
    }
  }
}

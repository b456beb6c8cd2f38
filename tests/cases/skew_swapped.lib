/* skew edge check, failing: gs_invhs_1 falls faster and gs_invls_1 rises faster at every entry */
library (geslice_skew_swapped) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (gs_invhs_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.016, 0.04, 0.061", \
                  "0.027, 0.052, 0.075");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.018, 0.052, 0.081", \
                  "0.035, 0.061, 0.088");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.012, 0.031, 0.045", \
                  "0.024, 0.043, 0.061");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.014, 0.041, 0.063", \
                  "0.029, 0.047, 0.066");
        }
      }
    }
  }
  cell (gs_invls_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0019;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.012, 0.031, 0.045", \
                  "0.024, 0.043, 0.061");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.018, 0.052, 0.081", \
                  "0.035, 0.061, 0.088");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.016, 0.04, 0.061", \
                  "0.027, 0.052, 0.075");
        }
        fall_transition (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.014, 0.041, 0.063", \
                  "0.029, 0.047, 0.066");
        }
      }
    }
  }
}

/* Verilog specify delays: a value base.ij sits at row i (slew) and column j (load) of its table. 4 x C_in lies just below the midpoint of two loads for gs_invhs_1, just above it for gs_invls_1, on it for A of gs_nand2rst_1, and past the last load for D of gs_compound_1 */
library (geslice_views_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (gs_invhs_1) {
    pin (A) {
      direction : input;
      capacitance : 0.007775;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("1.11, 1.12, 1.13, 1.14", \
                  "1.21, 1.22, 1.23, 1.24", \
                  "1.31, 1.32, 1.33, 1.34");
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("3.11, 3.12, 3.13, 3.14", \
                  "3.21, 3.22, 3.23, 3.24", \
                  "3.31, 3.32, 3.33, 3.34");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("2.11, 2.12, 2.13, 2.14", \
                  "2.21, 2.22, 2.23, 2.24", \
                  "2.31, 2.32, 2.33, 2.34");
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("4.11, 4.12, 4.13, 4.14", \
                  "4.21, 4.22, 4.23, 4.24", \
                  "4.31, 4.32, 4.33, 4.34");
        }
      }
    }
  }
  cell (gs_invls_1) {
    pin (A) {
      direction : input;
      capacitance : 0.007825;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("1.11, 1.12, 1.13, 1.14", \
                  "1.21, 1.22, 1.23, 1.24", \
                  "1.31, 1.32, 1.33, 1.34");
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("3.11, 3.12, 3.13, 3.14", \
                  "3.21, 3.22, 3.23, 3.24", \
                  "3.31, 3.32, 3.33, 3.34");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("2.11, 2.12, 2.13, 2.14", \
                  "2.21, 2.22, 2.23, 2.24", \
                  "2.31, 2.32, 2.33, 2.34");
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("4.11, 4.12, 4.13, 4.14", \
                  "4.21, 4.22, 4.23, 4.24", \
                  "4.31, 4.32, 4.33, 4.34");
        }
      }
    }
  }
  cell (gs_nand2rst_1) {
    pin (A) {
      direction : input;
      capacitance : 0.09375;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.1;
    }
    pin (Y) {
      direction : output;
      function : "!(A&RESET_B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.25, 0.5, 0.75");
          values ("1.11, 1.12, 1.13", \
                  "1.21, 1.22, 1.23", \
                  "1.31, 1.32, 1.33");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.25, 0.5, 0.75");
          values ("3.11, 3.12, 3.13", \
                  "3.21, 3.22, 3.23", \
                  "3.31, 3.32, 3.33");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.25, 0.5, 0.75");
          values ("2.11, 2.12, 2.13", \
                  "2.21, 2.22, 2.23", \
                  "2.31, 2.32, 2.33");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.25, 0.5, 0.75");
          values ("4.11, 4.12, 4.13", \
                  "4.21, 4.22, 4.23", \
                  "4.31, 4.32, 4.33");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.25, 0.5, 0.75");
          values ("5.11, 5.12, 5.13", \
                  "5.21, 5.22, 5.23", \
                  "5.31, 5.32, 5.33");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.25, 0.5, 0.75");
          values ("7.11, 7.12, 7.13", \
                  "7.21, 7.22, 7.23", \
                  "7.31, 7.32, 7.33");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.25, 0.5, 0.75");
          values ("6.11, 6.12, 6.13", \
                  "6.21, 6.22, 6.23", \
                  "6.31, 6.32, 6.33");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.25, 0.5, 0.75");
          values ("8.11, 8.12, 8.13", \
                  "8.21, 8.22, 8.23", \
                  "8.31, 8.32, 8.33");
        }
      }
    }
  }
  cell (gs_compound_1) {
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (C) {
      direction : input;
      capacitance : 0.004;
    }
    pin (D) {
      direction : input;
      capacitance : 0.02;
    }
    pin (Z) {
      direction : output;
      function : "!((C|B)&A|D)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B&!C";
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("1.11, 1.12, 1.13, 1.14", \
                  "1.21, 1.22, 1.23, 1.24", \
                  "1.31, 1.32, 1.33, 1.34");
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("9.11, 9.12, 9.13, 9.14", \
                  "9.21, 9.22, 9.23, 9.24", \
                  "9.31, 9.32, 9.33, 9.34");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("6.11, 6.12, 6.13, 6.14", \
                  "6.21, 6.22, 6.23, 6.24", \
                  "6.31, 6.32, 6.33, 6.34");
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("9.11, 9.12, 9.13, 9.14", \
                  "9.21, 9.22, 9.23, 9.24", \
                  "9.31, 9.32, 9.33, 9.34");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B&C";
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("3.11, 3.12, 3.13, 3.14", \
                  "3.21, 3.22, 3.23, 3.24", \
                  "3.31, 3.32, 3.33, 3.34");
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("9.11, 9.12, 9.13, 9.14", \
                  "9.21, 9.22, 9.23, 9.24", \
                  "9.31, 9.32, 9.33, 9.34");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("2.11, 2.12, 2.13, 2.14", \
                  "2.21, 2.22, 2.23, 2.24", \
                  "2.31, 2.32, 2.33, 2.34");
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("9.11, 9.12, 9.13, 9.14", \
                  "9.21, 9.22, 9.23, 9.24", \
                  "9.31, 9.32, 9.33, 9.34");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B&C";
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("2.11, 2.12, 2.13, 2.14", \
                  "2.21, 2.22, 2.23, 2.24", \
                  "2.31, 2.32, 2.33, 2.34");
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("9.11, 9.12, 9.13, 9.14", \
                  "9.21, 9.22, 9.23, 9.24", \
                  "9.31, 9.32, 9.33, 9.34");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("4.11, 4.12, 4.13, 4.14", \
                  "4.21, 4.22, 4.23, 4.24", \
                  "4.31, 4.32, 4.33, 4.34");
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("9.11, 9.12, 9.13, 9.14", \
                  "9.21, 9.22, 9.23, 9.24", \
                  "9.31, 9.32, 9.33, 9.34");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("7.11, 7.12, 7.13, 7.14", \
                  "7.21, 7.22, 7.23, 7.24", \
                  "7.31, 7.32, 7.33, 7.34");
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("9.11, 9.12, 9.13, 9.14", \
                  "9.21, 9.22, 9.23, 9.24", \
                  "9.31, 9.32, 9.33, 9.34");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("8.11, 8.12, 8.13, 8.14", \
                  "8.21, 8.22, 8.23, 8.24", \
                  "8.31, 8.32, 8.33, 8.34");
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ("9.11, 9.12, 9.13, 9.14", \
                  "9.21, 9.22, 9.23, 9.24", \
                  "9.31, 9.32, 9.33, 9.34");
        }
      }
    }
  }
}

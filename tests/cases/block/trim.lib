/* test Liberty of block/trim_liberty.py: an inverter and gs_dcotrim_1 with one A to Y arc for each TRIM state and a TRIM to Y arc, scalar tables */
library (trim_test) {
  cell (gs_invhs_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        when : "!TRIM";
        cell_rise (scalar) {
          values ("0.011");
        }
      }
    }
  }
  cell (gs_dcotrim_1) {
    pin (A) {
      direction : input;
    }
    pin (TRIM) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        when : "!TRIM";
        sdf_cond : "TRIM == 1'b0";
        cell_rise (scalar) {
          values ("0.021");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!TRIM";
        rise_power (scalar) {
          values ("0.005");
        }
      }
      timing () {
        related_pin : "A";
        when : "TRIM";
        sdf_cond : "TRIM == 1'b1";
        cell_rise (scalar) {
          values ("0.023");
        }
      }
      timing () {
        related_pin : "TRIM";
        cell_rise (scalar) {
          values ("0.031");
        }
      }
    }
  }
}

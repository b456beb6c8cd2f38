/* Datasheet test, gs_nand2rst_1 at fast_1p32V_m40C. A table entry CFA.IJ (ps or fJ) is corner C, figure F (cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power), arc A (from A, from RESET_B), row I (slew) and column J (load). Pin capacitance C.P fF is corner C and pin P, leakage C0S pW is corner C and state S, and cell_leakage_power C09 pW is not their mean */
library (geslice_sheet_fast) {
  delay_model : table_lookup;
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (gs_nand2rst_1) {
    area : 9.072;
    cell_leakage_power : 309;
    leakage_power () {
      value : 301;
      when : "!A&!RESET_B";
    }
    leakage_power () {
      value : 302;
      when : "A&!RESET_B";
    }
    leakage_power () {
      value : 303;
      when : "!A&RESET_B";
    }
    leakage_power () {
      value : 304;
      when : "A&RESET_B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (Y) {
      direction : output;
      function : "!(A&RESET_B)";
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.31111, 0.31112, 0.31113, 0.31114, 0.31115", \
                  "0.31121, 0.31122, 0.31123, 0.31124, 0.31125", \
                  "0.31131, 0.31132, 0.31133, 0.31134, 0.31135");
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.32111, 0.32112, 0.32113, 0.32114, 0.32115", \
                  "0.32121, 0.32122, 0.32123, 0.32124, 0.32125", \
                  "0.32131, 0.32132, 0.32133, 0.32134, 0.32135");
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.33111, 0.33112, 0.33113, 0.33114, 0.33115", \
                  "0.33121, 0.33122, 0.33123, 0.33124, 0.33125", \
                  "0.33131, 0.33132, 0.33133, 0.33134, 0.33135");
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.34111, 0.34112, 0.34113, 0.34114, 0.34115", \
                  "0.34121, 0.34122, 0.34123, 0.34124, 0.34125", \
                  "0.34131, 0.34132, 0.34133, 0.34134, 0.34135");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.35111, 0.35112, 0.35113, 0.35114, 0.35115", \
                  "0.35121, 0.35122, 0.35123, 0.35124, 0.35125", \
                  "0.35131, 0.35132, 0.35133, 0.35134, 0.35135");
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.36111, 0.36112, 0.36113, 0.36114, 0.36115", \
                  "0.36121, 0.36122, 0.36123, 0.36124, 0.36125", \
                  "0.36131, 0.36132, 0.36133, 0.36134, 0.36135");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        cell_rise (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.31211, 0.31212, 0.31213, 0.31214, 0.31215", \
                  "0.31221, 0.31222, 0.31223, 0.31224, 0.31225", \
                  "0.31231, 0.31232, 0.31233, 0.31234, 0.31235");
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.32211, 0.32212, 0.32213, 0.32214, 0.32215", \
                  "0.32221, 0.32222, 0.32223, 0.32224, 0.32225", \
                  "0.32231, 0.32232, 0.32233, 0.32234, 0.32235");
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.33211, 0.33212, 0.33213, 0.33214, 0.33215", \
                  "0.33221, 0.33222, 0.33223, 0.33224, 0.33225", \
                  "0.33231, 0.33232, 0.33233, 0.33234, 0.33235");
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.34211, 0.34212, 0.34213, 0.34214, 0.34215", \
                  "0.34221, 0.34222, 0.34223, 0.34224, 0.34225", \
                  "0.34231, 0.34232, 0.34233, 0.34234, 0.34235");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.35211, 0.35212, 0.35213, 0.35214, 0.35215", \
                  "0.35221, 0.35222, 0.35223, 0.35224, 0.35225", \
                  "0.35231, 0.35232, 0.35233, 0.35234, 0.35235");
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.36211, 0.36212, 0.36213, 0.36214, 0.36215", \
                  "0.36221, 0.36222, 0.36223, 0.36224, 0.36225", \
                  "0.36231, 0.36232, 0.36233, 0.36234, 0.36235");
        }
      }
    }
  }
}

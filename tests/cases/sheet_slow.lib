/* Datasheet test, gs_nand2rst_1 at slow_1p08V_125C. A table entry CFA.IJ (ps or fJ) is corner C, figure F (cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power), arc A (from A, from RESET_B), row I (slew) and column J (load). Pin capacitance C.P fF is corner C and pin P, leakage C0S pW is corner C and state S, and cell_leakage_power C09 pW is not their mean */
library (geslice_sheet_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (gs_nand2rst_1) {
    area : 9.072;
    cell_leakage_power : 209;
    leakage_power () {
      value : 201;
      when : "!A&!RESET_B";
    }
    leakage_power () {
      value : 202;
      when : "A&!RESET_B";
    }
    leakage_power () {
      value : 203;
      when : "!A&RESET_B";
    }
    leakage_power () {
      value : 204;
      when : "A&RESET_B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (Y) {
      direction : output;
      function : "!(A&RESET_B)";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.21111, 0.21112, 0.21113, 0.21114, 0.21115", \
                  "0.21121, 0.21122, 0.21123, 0.21124, 0.21125", \
                  "0.21131, 0.21132, 0.21133, 0.21134, 0.21135");
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.22111, 0.22112, 0.22113, 0.22114, 0.22115", \
                  "0.22121, 0.22122, 0.22123, 0.22124, 0.22125", \
                  "0.22131, 0.22132, 0.22133, 0.22134, 0.22135");
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.23111, 0.23112, 0.23113, 0.23114, 0.23115", \
                  "0.23121, 0.23122, 0.23123, 0.23124, 0.23125", \
                  "0.23131, 0.23132, 0.23133, 0.23134, 0.23135");
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.24111, 0.24112, 0.24113, 0.24114, 0.24115", \
                  "0.24121, 0.24122, 0.24123, 0.24124, 0.24125", \
                  "0.24131, 0.24132, 0.24133, 0.24134, 0.24135");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.25111, 0.25112, 0.25113, 0.25114, 0.25115", \
                  "0.25121, 0.25122, 0.25123, 0.25124, 0.25125", \
                  "0.25131, 0.25132, 0.25133, 0.25134, 0.25135");
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.26111, 0.26112, 0.26113, 0.26114, 0.26115", \
                  "0.26121, 0.26122, 0.26123, 0.26124, 0.26125", \
                  "0.26131, 0.26132, 0.26133, 0.26134, 0.26135");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        cell_rise (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.21211, 0.21212, 0.21213, 0.21214, 0.21215", \
                  "0.21221, 0.21222, 0.21223, 0.21224, 0.21225", \
                  "0.21231, 0.21232, 0.21233, 0.21234, 0.21235");
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.22211, 0.22212, 0.22213, 0.22214, 0.22215", \
                  "0.22221, 0.22222, 0.22223, 0.22224, 0.22225", \
                  "0.22231, 0.22232, 0.22233, 0.22234, 0.22235");
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.23211, 0.23212, 0.23213, 0.23214, 0.23215", \
                  "0.23221, 0.23222, 0.23223, 0.23224, 0.23225", \
                  "0.23231, 0.23232, 0.23233, 0.23234, 0.23235");
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.24211, 0.24212, 0.24213, 0.24214, 0.24215", \
                  "0.24221, 0.24222, 0.24223, 0.24224, 0.24225", \
                  "0.24231, 0.24232, 0.24233, 0.24234, 0.24235");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.25211, 0.25212, 0.25213, 0.25214, 0.25215", \
                  "0.25221, 0.25222, 0.25223, 0.25224, 0.25225", \
                  "0.25231, 0.25232, 0.25233, 0.25234, 0.25235");
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.26211, 0.26212, 0.26213, 0.26214, 0.26215", \
                  "0.26221, 0.26222, 0.26223, 0.26224, 0.26225", \
                  "0.26231, 0.26232, 0.26233, 0.26234, 0.26235");
        }
      }
    }
  }
}

/* Datasheet test, gs_nand2rst_1 at typ_1p20V_27C. A table entry CFA.IJ (ps or fJ) is corner C, figure F (cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power), arc A (from A, from RESET_B), row I (slew) and column J (load). Pin capacitance C.P fF is corner C and pin P, leakage C0S pW is corner C and state S, and cell_leakage_power C09 pW is not their mean */
library (geslice_sheet_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (gs_nand2rst_1) {
    area : 9.072;
    cell_leakage_power : 109;
    leakage_power () {
      value : 101;
      when : "!A&!RESET_B";
    }
    leakage_power () {
      value : 102;
      when : "A&!RESET_B";
    }
    leakage_power () {
      value : 103;
      when : "!A&RESET_B";
    }
    leakage_power () {
      value : 104;
      when : "A&RESET_B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0012;
    }
    pin (Y) {
      direction : output;
      function : "!(A&RESET_B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.11111, 0.11112, 0.11113, 0.11114, 0.11115", \
                  "0.11121, 0.11122, 0.11123, 0.11124, 0.11125", \
                  "0.11131, 0.11132, 0.11133, 0.11134, 0.11135");
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.12111, 0.12112, 0.12113, 0.12114, 0.12115", \
                  "0.12121, 0.12122, 0.12123, 0.12124, 0.12125", \
                  "0.12131, 0.12132, 0.12133, 0.12134, 0.12135");
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.13111, 0.13112, 0.13113, 0.13114, 0.13115", \
                  "0.13121, 0.13122, 0.13123, 0.13124, 0.13125", \
                  "0.13131, 0.13132, 0.13133, 0.13134, 0.13135");
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.14111, 0.14112, 0.14113, 0.14114, 0.14115", \
                  "0.14121, 0.14122, 0.14123, 0.14124, 0.14125", \
                  "0.14131, 0.14132, 0.14133, 0.14134, 0.14135");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.15111, 0.15112, 0.15113, 0.15114, 0.15115", \
                  "0.15121, 0.15122, 0.15123, 0.15124, 0.15125", \
                  "0.15131, 0.15132, 0.15133, 0.15134, 0.15135");
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.16111, 0.16112, 0.16113, 0.16114, 0.16115", \
                  "0.16121, 0.16122, 0.16123, 0.16124, 0.16125", \
                  "0.16131, 0.16132, 0.16133, 0.16134, 0.16135");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        cell_rise (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.11211, 0.11212, 0.11213, 0.11214, 0.11215", \
                  "0.11221, 0.11222, 0.11223, 0.11224, 0.11225", \
                  "0.11231, 0.11232, 0.11233, 0.11234, 0.11235");
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.12211, 0.12212, 0.12213, 0.12214, 0.12215", \
                  "0.12221, 0.12222, 0.12223, 0.12224, 0.12225", \
                  "0.12231, 0.12232, 0.12233, 0.12234, 0.12235");
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.13211, 0.13212, 0.13213, 0.13214, 0.13215", \
                  "0.13221, 0.13222, 0.13223, 0.13224, 0.13225", \
                  "0.13231, 0.13232, 0.13233, 0.13234, 0.13235");
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.14211, 0.14212, 0.14213, 0.14214, 0.14215", \
                  "0.14221, 0.14222, 0.14223, 0.14224, 0.14225", \
                  "0.14231, 0.14232, 0.14233, 0.14234, 0.14235");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.15211, 0.15212, 0.15213, 0.15214, 0.15215", \
                  "0.15221, 0.15222, 0.15223, 0.15224, 0.15225", \
                  "0.15231, 0.15232, 0.15233, 0.15234, 0.15235");
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.18");
          values ("0.16211, 0.16212, 0.16213, 0.16214, 0.16215", \
                  "0.16221, 0.16222, 0.16223, 0.16224, 0.16225", \
                  "0.16231, 0.16232, 0.16233, 0.16234, 0.16235");
        }
      }
    }
  }
}

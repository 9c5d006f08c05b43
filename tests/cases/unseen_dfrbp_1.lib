/* Read-back case of the unseen-point gate: every recovery, removal and min_pulse_width table of
   sg13g2_dfrbp_1 with made-up values. Removal holds recovery's values through a copy of
   CONSTRAINT_4x4 with variable_1 and variable_2 swapped, so both read back the same. */
library (murocor_nom_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.4, 1, 2");
  }
  lu_table_template (CONSTRAINT_4x4_swapped) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.4, 1, 2");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbp_1) {
    area : 48.9888;
    pin (CLK) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.1, 0.3, 0.6, 1.1");
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.12, 0.34, 0.68, 1.3");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.4, 1, 2");
          values ( \
            "0.12, 0.05, 0.01, -0.03", \
            "0.27, 0.19, 0.15, 0.11", \
            "0.41, 0.32, 0.27, 0.23", \
            "0.57, 0.47, 0.42, 0.37" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4_swapped) {
          index_1 ("0.0186, 0.4, 1, 2");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.12, 0.27, 0.41, 0.57", \
            "0.05, 0.19, 0.32, 0.47", \
            "0.01, 0.15, 0.27, 0.42", \
            "-0.03, 0.11, 0.23, 0.37" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.11, 0.85, 2.08, 4.14");
        }
      }
    }
  }
}

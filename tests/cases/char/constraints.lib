/* Hand-read test library for benches/constraints.py: setup over D slew by CLK slew, hold rise over CLK slew by D slew, hold fall over CLK slew alone */
library ("kudu_t333__tt_025C_1v80") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  lu_table_template ("setup_2x2") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 1");
    index_2 ("0.01, 1");
  }
  lu_table_template ("hold_2x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 1");
    index_2 ("0.01, 0.1, 1");
  }
  lu_table_template ("hold_2") {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 1");
  }
  lu_table_template ("load_2") {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.001, 0.01");
  }
  cell ("kudu_t333__tgdff_1") {
    pin ("D") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("setup_2x2") {
          values ("0.1, 0.2", \
                  "0.3, 0.5");
        }
        fall_constraint ("load_2") {
          values ("0.1, 0.2");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("hold_2x3") {
          values ("0, 0.1, 0.4", \
                  "0.2, 0.3, 0.6");
        }
        fall_constraint ("hold_2") {
          values ("0.02, 0.12");
        }
      }
    }
    pin ("CLK") {
      direction : input;
      clock : true;
    }
  }
}

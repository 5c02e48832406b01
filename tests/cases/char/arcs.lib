/* Hand-read test library: at [1][1] every cell_rise is 0.1 ns above its cell_fall */
library ("kudu_t272__tt_025C_1v80") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0.0);
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.16");
    index_2 ("0.0005, 0.0025, 0.01");
  }
  lu_table_template ("hold_2x2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.16");
    index_2 ("0.01, 0.16");
  }
  power_lut_template ("energy_3") {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.04, 0.16");
  }
  cell ("kudu_t272__tgdff_1") {
    area : 36.2848;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pg_pin ("VPB") { pg_type : nwell; voltage_name : "VPWR"; }
    pg_pin ("VNB") { pg_type : pwell; voltage_name : "VGND"; }
    leakage_power () { when : "!D&!CLK"; value : 0.0012; }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("0.0005, 0.0025, 0.01");
          values ("0.300, 0.310, 0.320", \
                  "0.400, 0.411, 0.420", \
                  "0.500, 0.510, 0.520");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("0.0005, 0.0025, 0.01");
          values ("0.200, 0.210, 0.220", \
                  "0.300, 0.311, 0.320", \
                  "0.400, 0.410, 0.420");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_3") { values ("0.0031, 0.0032, 0.0035"); }
        fall_power ("energy_3") { values ("0.0029, 0.0030, 0.0033"); }
      }
    }
    pin ("QN") {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise ("delay_3x3") {
          values ("0.350, 0.360, 0.370", "0.450, 0.461, 0.470", "0.550, 0.560, 0.570");
        }
        cell_fall ("delay_3x3") {
          values ("0.250, 0.260, 0.270", "0.350, 0.361, 0.370", "0.450, 0.460, 0.470");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("scalar") { values ("0.061"); }
        fall_constraint ("scalar") { values ("0.083"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("hold_2x2") { values ("-0.030, -0.020", "-0.004, -0.025"); }
        fall_constraint ("scalar") { values ("-0.012"); }
      }
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.0013;
    }
  }
  cell ("kudu_t272__inv_1") {
    area : 3.7536;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pg_pin ("VPB") { pg_type : nwell; voltage_name : "VPWR"; }
    pg_pin ("VNB") { pg_type : pwell; voltage_name : "VGND"; }
    pin ("A") { direction : input; capacitance : 0.0023; }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3") {
          values ("0.050, 0.060, 0.070", "0.150, 0.161, 0.170", "0.250, 0.260, 0.270");
        }
        cell_fall ("delay_3x3") {
          values ("0.030, 0.040, 0.050", "0.130, 0.141, 0.150", "0.230, 0.240, 0.250");
        }
      }
    }
  }
  cell ("kudu_t272__tap_1") {
    area : 2.5024;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
  }
}

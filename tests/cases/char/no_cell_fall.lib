library ("kudu_t272__tt_025C_1v80") {
  time_unit : "1ns";
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04");
    index_2 ("0.0005, 0.0025");
  }
  cell ("kudu_t272__inv_1") {
    pg_pin ("VPWR") { pg_type : primary_power; }
    pg_pin ("VGND") { pg_type : primary_ground; }
    pg_pin ("VPB") { pg_type : nwell; }
    pg_pin ("VNB") { pg_type : pwell; }
    pin ("A") { direction : input; }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise ("delay_2x2") { values ("0.05, 0.06", "0.15, 0.16"); }
      }
    }
  }
}

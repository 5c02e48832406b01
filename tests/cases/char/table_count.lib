library ("garbled") {
  lu_table_template ("delay_2x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04");
    index_2 ("0.0005, 0.0025, 0.01");
  }
  cell ("kudu_t272__inv_1") {
    pin ("Y") {
      timing () {
        related_pin : "A";
        cell_rise ("delay_2x3") {
          values ("0.05, 0.06, 0.07", \
                  "0.15, 0.16");
        }
      }
    }
  }
}

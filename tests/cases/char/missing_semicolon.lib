library ("garbled") {
  time_unit : "1ns";
  cell ("kudu_t272__inv_1") {
    area : 3.7536
    pin ("A") { direction : input; }
  }
}

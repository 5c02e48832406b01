library ("garbled") {
  cell ("kudu_t272__inv_1") {
    pin ("A") { direction : input; }
}

library ("garbled") {
  cell ("kudu_t272__inv_1") {
    pin ("Y") {
      function : "!A;
    }
  }
}

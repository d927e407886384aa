library (x) {
  cell (flop) {
    area : 1.0
    pin (Q) {
  }
}

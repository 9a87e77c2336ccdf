library (nokit) {
  cell ("nokit_nand2") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") { direction : "output"; function : "!(A&B)"; }
  }
  cell ("nokit_latch") {
    pin ("D") { direction : input; }
    pin ("GATE") { direction : input; }
    pin ("Q") { direction : output; }
  }
}

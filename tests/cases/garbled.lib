library (nokit) {
  cel ("nokit_nand2") {
    pin ("A") { direct : input

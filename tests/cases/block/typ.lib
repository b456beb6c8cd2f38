/* test Liberty: two cells, no tables */
library (block_test) {
  cell (gs_one_1) {
    area : 5.4432;
  }
  cell ("gs_two_1") {
    area : 9.072;
  }
}

/* Test library: the library group is never closed */
library (garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (toy_out) {
    area : 900;
    pin (pad) {
      direction : output;

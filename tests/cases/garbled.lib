/* a Liberty file cut off inside its cell, for a test that must refuse it */
library (iffy_typ) {
  time_unit : "1ns";
  cell (MAJ3_X1) {
    area : 21.77;
    pin (Y) {
      direction : output;

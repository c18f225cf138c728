/* Clock and SYNC pin capacitances for the syncgen_leaf tests */
library (iffy_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (BSFF_X1) {
    pin (CLK) { direction : input; capacitance : 0.002; }
  }
  cell (XSEUFF2_X1) {
    pin (SYNCA) { direction : input; capacitance : 0.004; }
    pin (SYNCB) { direction : input; capacitance : 0.004; }
  }
}

/* test cells for study/kit_compare.py, written by hand */
library (kit_compare_cells) {
  cell (sample_xor2) {
    area : 10;
    cell_leakage_power : 100;
    pin (A) {
      direction : "input";
      capacitance : 0.0011;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0012;
    }
    pin (Y) {
      direction : "output";
      function : "(A^B)";
    }
  }
  cell (sample_maj3) {
    area : 20;
    cell_leakage_power : 200;
    pin (A) {
      direction : "input";
      capacitance : 0.0021;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0022;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.0024;
    }
    pin (Y) {
      direction : "output";
      function : "(A&B) | (A&C) | (B&C)";
    }
  }
  cell (sample_buf) {
    area : 5;
    cell_leakage_power : 50;
    dont_use : true;
    pin (A) {
      direction : "input";
      capacitance : 0.0005;
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
}

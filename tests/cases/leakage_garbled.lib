/* three cells with a known leakage, in nW */
library (leakage_nw) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (tiny_inv) {
    area : 1;
    cell_leakage_power : 0.5;
    leakage_power () {
      value : 0.4;
      when : "A";
    }
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell ("tiny_nand2") {
    area : 2;
    cell_
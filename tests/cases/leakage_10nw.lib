/* three cells with a known leakage, in units of 10 nW */
library (leakage_10nw) {
  leakage_power_unit : "10nW";
  capacitive_load_unit (1, pf);
  cell (tiny_inv) {
    area : 1;
    cell_leakage_power : 0.05;
    leakage_power () {
      value : 0.04;
      when : "A";
    }
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell ("tiny_nand2") {
    area : 2;
    cell_leakage_power : 0.125;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A&B)"; }
  }
  cell (tiny_dff) {
    area : 5;
    cell_leakage_power : 0.3;
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (Q) { direction : output; }
  }
}

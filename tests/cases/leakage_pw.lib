/* three cells with a known leakage, in pW */
library (leakage_pw) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (tiny_inv) {
    area : 1;
    cell_leakage_power : 500;
    leakage_power () {
      value : 400;
      when : "A";
    }
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell ("tiny_nand2") {
    area : 2;
    cell_leakage_power : 1250;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A&B)"; }
  }
  cell (tiny_dff) {
    area : 5;
    cell_leakage_power : 3000;
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (Q) { direction : output; }
  }
}

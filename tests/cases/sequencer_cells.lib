library (tiny) {
  leakage_power_unit : "1nW";
  cell (tiny_inv) {
    cell_leakage_power : 1.0;
    pin (A) { direction : "input"; }
    pin (Y) { direction : "output"; function : "!A"; }
  }
  cell (tiny_nand2b) {
    cell_leakage_power : 1.0;
    pin (A_N) { direction : "input"; }
    pin (B) { direction : "input"; }
    pin (Y) { direction : "output"; function : "!(!A_N*B)"; }
  }
  cell (tiny_dff) {
    cell_leakage_power : 3.0;
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) { direction : "input"; }
    pin (D) { direction : "input"; }
    pin (RESET_B) { direction : "input"; }
    pin (Q) { direction : "output"; function : "IQ"; }
  }
}

library (statetable_case) {
  cell (edge_flop) {
    statetable ("CLK D MA MB", "IQ") {
      table : "R L L - : L, R H L - : - : H, R - H - : - : N, F L - L : - : L, F H - L : - : H, F - - H : - : N, L - - - : - : N, H - - - : - : N";
    }
  }
}

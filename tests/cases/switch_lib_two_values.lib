/* Switch bench case: a Liberty fragment that gives scdoze_hdrsw_1 two leakage values with SLEEP at 1 */
library (case) {
  cell (scdoze_hdrsw_1) {
    leakage_power () {
      value : 400.0;
      when : "SLEEP";
    }
    leakage_power () {
      value : 500.0;
      when : "SLEEP";
    }
  }
}

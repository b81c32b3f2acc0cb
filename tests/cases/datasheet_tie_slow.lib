/* bf33_tie_1 at the slow corner */
library (cases_slow_3p0V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_temperature : 125;
  nom_voltage : 3.0;
  cell (bf33_tie_1) {
    area : 6.048;
    cell_leakage_power : 1412;
    leakage_power () {
      value : 1412;
    }
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
}

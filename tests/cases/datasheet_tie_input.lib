/* bf33_tie_1 with an input pin */
library (cases_typ_3p3V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_temperature : 25;
  nom_voltage : 3.3;
  cell (bf33_tie_1) {
    area : 6.048;
    cell_leakage_power : 35.2;
    leakage_power () {
      value : 35.2;
    }
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}

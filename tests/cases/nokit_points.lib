/* made-up kit whose buffer tables hold neither 0.001 pF nor 0.0234 pF */
library (nokit) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.005, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 110.3;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.05, 0.11, 0.15, 0.23, 0.35, 0.55, 0.88", \
            "0.08, 0.14, 0.19, 0.26, 0.38, 0.58, 0.91", \
            "0.10, 0.17, 0.21, 0.28, 0.40, 0.60, 0.94", \
            "0.13, 0.20, 0.24, 0.31, 0.43, 0.63, 0.97", \
            "0.17, 0.24, 0.29, 0.36, 0.48, 0.68, 1.01", \
            "0.22, 0.31, 0.35, 0.42, 0.54, 0.74, 1.08", \
            "0.29, 0.40, 0.45, 0.52, 0.64, 0.84, 1.17" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0023;
    }
  }
  cell (sg13g2_buf_4) {
    area : 7.2576;
    cell_leakage_power : 110.3;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.05, 0.11, 0.15, 0.23, 0.35, 0.55, 0.88", \
            "0.08, 0.14, 0.19, 0.26, 0.38, 0.58, 0.91", \
            "0.10, 0.17, 0.21, 0.28, 0.40, 0.60, 0.94", \
            "0.13, 0.20, 0.24, 0.31, 0.43, 0.63, 0.97", \
            "0.17, 0.24, 0.29, 0.36, 0.48, 0.68, 1.01", \
            "0.22, 0.31, 0.35, 0.42, 0.54, 0.74, 1.08", \
            "0.29, 0.40, 0.45, 0.52, 0.64, 0.84, 1.17" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0023;
    }
  }
}

/* made-up kit whose sg13g2_buf_4 has timing at 0.001 pF and no internal_power group */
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
    index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
  }
  cell (sg13g2_buf_4) {
    area : 14.5152;
    cell_leakage_power : 337.4;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.07, 0.15, 0.19, 0.26, 0.38, 0.58, 0.92", \
            "0.11, 0.19, 0.23, 0.31, 0.43, 0.63, 0.96", \
            "0.14, 0.22, 0.26, 0.34, 0.46, 0.66, 0.99", \
            "0.19, 0.27, 0.31, 0.38, 0.50, 0.70, 1.04", \
            "0.25, 0.34, 0.39, 0.46, 0.58, 0.77, 1.11", \
            "0.34, 0.45, 0.50, 0.57, 0.69, 0.88, 1.21", \
            "0.48, 0.61, 0.66, 0.73, 0.85, 1.04, 1.38" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.07, 0.15, 0.19, 0.26, 0.38, 0.58, 0.92", \
            "0.11, 0.19, 0.23, 0.31, 0.43, 0.63, 0.96", \
            "0.14, 0.22, 0.26, 0.34, 0.46, 0.66, 0.99", \
            "0.19, 0.27, 0.31, 0.38, 0.50, 0.70, 1.04", \
            "0.25, 0.34, 0.39, 0.46, 0.58, 0.77, 1.11", \
            "0.34, 0.45, 0.50, 0.57, 0.69, 0.88, 1.21", \
            "0.48, 0.61, 0.66, 0.73, 0.85, 1.04, 1.38" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.07, 0.15, 0.19, 0.26, 0.38, 0.58, 0.92", \
            "0.11, 0.19, 0.23, 0.31, 0.43, 0.63, 0.96", \
            "0.14, 0.22, 0.26, 0.34, 0.46, 0.66, 0.99", \
            "0.19, 0.27, 0.31, 0.38, 0.50, 0.70, 1.04", \
            "0.25, 0.34, 0.39, 0.46, 0.58, 0.77, 1.11", \
            "0.34, 0.45, 0.50, 0.57, 0.69, 0.88, 1.21", \
            "0.48, 0.61, 0.66, 0.73, 0.85, 1.04, 1.38" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.07, 0.15, 0.19, 0.26, 0.38, 0.58, 0.92", \
            "0.11, 0.19, 0.23, 0.31, 0.43, 0.63, 0.96", \
            "0.14, 0.22, 0.26, 0.34, 0.46, 0.66, 0.99", \
            "0.19, 0.27, 0.31, 0.38, 0.50, 0.70, 1.04", \
            "0.25, 0.34, 0.39, 0.46, 0.58, 0.77, 1.11", \
            "0.34, 0.45, 0.50, 0.57, 0.69, 0.88, 1.21", \
            "0.48, 0.61, 0.66, 0.73, 0.85, 1.04, 1.38" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0037;
    }
  }
}

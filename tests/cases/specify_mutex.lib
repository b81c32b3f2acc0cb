/* mutex: a group for each side state, and arcs where a falling request grants the other side */
library (cases_typ_3p3V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_temperature : 25;
  nom_voltage : 3.3;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (bf33_mutex2_1) {
    area : 69.552;
    pin (R1) {
      direction : input;
      capacitance : 0.005;
    }
    pin (R2) {
      direction : input;
      capacitance : 0.005;
    }
    pin (G1) {
      direction : output;
      function : "IQ1";
      timing () {
        related_pin : "R1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!R2";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1" \
          );
        }
      }
      timing () {
        related_pin : "R1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R2";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18", \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18", \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18", \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18", \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18", \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18", \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1" \
          );
        }
      }
      timing () {
        related_pin : "R2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R1";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31", \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31", \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31", \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31", \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31", \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31", \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1" \
          );
        }
      }
    }
    pin (G2) {
      direction : output;
      function : "IQ2";
      timing () {
        related_pin : "R2";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!R1";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1" \
          );
        }
      }
      timing () {
        related_pin : "R2";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R1";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18", \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18", \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18", \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18", \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18", \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18", \
            "0.18, 0.18, 0.18, 0.18, 0.18, 0.18, 0.18" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1" \
          );
        }
      }
      timing () {
        related_pin : "R1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R2";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31", \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31", \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31", \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31", \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31", \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31", \
            "0.31, 0.31, 0.31, 0.31, 0.31, 0.31, 0.31" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1" \
          );
        }
      }
    }
  }
}

/* bf33_dly_1 beside bf33_inv_1 at typ, with flat tables whose ratios are known */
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
  cell (bf33_inv_1) {
    area : 9.072;
    cell_leakage_power : 123.4;
    leakage_power () {
      value : 150.2;
      when : "A&!Y";
    }
    leakage_power () {
      value : 96.6;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14523, 0.20795, 0.25163, 0.32387, 0.44483, 0.64643, 0.98243", \
            "0.16473, 0.22745, 0.27113, 0.34337, 0.46433, 0.66593, 1.00193", \
            "0.18408, 0.2468, 0.29048, 0.36272, 0.48368, 0.68528, 1.02128", \
            "0.22293, 0.28565, 0.32933, 0.40157, 0.52253, 0.72413, 1.06013", \
            "0.30078, 0.3635, 0.40718, 0.47942, 0.60038, 0.80198, 1.13798", \
            "0.45633, 0.51905, 0.56273, 0.63497, 0.75593, 0.95753, 1.29353", \
            "0.76743, 0.83015, 0.87383, 0.94607, 1.06703, 1.26863, 1.60463" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.18695, 0.27879, 0.34275, 0.44853, 0.62565, 0.92085, 1.41285", \
            "0.19865, 0.29049, 0.35445, 0.46023, 0.63735, 0.93255, 1.42455", \
            "0.21026, 0.3021, 0.36606, 0.47184, 0.64896, 0.94416, 1.43616", \
            "0.23357, 0.32541, 0.38937, 0.49515, 0.67227, 0.96747, 1.45947", \
            "0.28028, 0.37212, 0.43608, 0.54186, 0.71898, 1.01418, 1.50618", \
            "0.37361, 0.46545, 0.52941, 0.63519, 0.81231, 1.10751, 1.59951", \
            "0.56027, 0.65211, 0.71607, 0.82185, 0.99897, 1.29417, 1.78617" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06206, 0.10462, 0.13426, 0.18328, 0.26536, 0.40216, 0.63016", \
            "0.07766, 0.12022, 0.14986, 0.19888, 0.28096, 0.41776, 0.64576", \
            "0.09314, 0.1357, 0.16534, 0.21436, 0.29644, 0.43324, 0.66124", \
            "0.12422, 0.16678, 0.19642, 0.24544, 0.32752, 0.46432, 0.69232", \
            "0.1865, 0.22906, 0.2587, 0.30772, 0.3898, 0.5266, 0.7546", \
            "0.31094, 0.3535, 0.38314, 0.43216, 0.51424, 0.65104, 0.87904", \
            "0.55982, 0.60238, 0.63202, 0.68104, 0.76312, 0.89992, 1.12792" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.110712, 0.168952, 0.209512, 0.276592, 0.388912, 0.576112, 0.888112", \
            "0.120072, 0.178312, 0.218872, 0.285952, 0.398272, 0.585472, 0.897472", \
            "0.12936, 0.1876, 0.22816, 0.29524, 0.40756, 0.59476, 0.90676", \
            "0.148008, 0.206248, 0.246808, 0.313888, 0.426208, 0.613408, 0.925408", \
            "0.185376, 0.243616, 0.284176, 0.351256, 0.463576, 0.650776, 0.962776", \
            "0.26004, 0.31828, 0.35884, 0.42592, 0.53824, 0.72544, 1.03744", \
            "0.409368, 0.467608, 0.508168, 0.575248, 0.687568, 0.874768, 1.18677" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0039198, 0.0039646, 0.0039958, 0.0040474, 0.0041338, 0.0042778, 0.0045178", \
            "0.0039978, 0.0040426, 0.0040738, 0.0041254, 0.0042118, 0.0043558, 0.0045958", \
            "0.0040752, 0.00412, 0.0041512, 0.0042028, 0.0042892, 0.0044332, 0.0046732", \
            "0.0042306, 0.0042754, 0.0043066, 0.0043582, 0.0044446, 0.0045886, 0.0048286", \
            "0.004542, 0.0045868, 0.004618, 0.0046696, 0.004756, 0.0049, 0.00514", \
            "0.0051642, 0.005209, 0.0052402, 0.0052918, 0.0053782, 0.0055222, 0.0057622", \
            "0.0064086, 0.0064534, 0.0064846, 0.0065362, 0.0066226, 0.0067666, 0.0070066" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00370982, 0.00375014, 0.00377822, 0.00382466, 0.00390242, 0.00403202, 0.00424802", \
            "0.00378002, 0.00382034, 0.00384842, 0.00389486, 0.00397262, 0.00410222, 0.00431822", \
            "0.00384968, 0.00389, 0.00391808, 0.00396452, 0.00404228, 0.00417188, 0.00438788", \
            "0.00398954, 0.00402986, 0.00405794, 0.00410438, 0.00418214, 0.00431174, 0.00452774", \
            "0.0042698, 0.00431012, 0.0043382, 0.00438464, 0.0044624, 0.004592, 0.004808", \
            "0.00482978, 0.0048701, 0.00489818, 0.00494462, 0.00502238, 0.00515198, 0.00536798", \
            "0.00594974, 0.00599006, 0.00601814, 0.00606458, 0.00614234, 0.00627194, 0.00648794" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00531;
      rise_capacitance : 0.0054162;
      fall_capacitance : 0.0052038;
    }
  }
  cell (bf33_dly_1) {
    area : 45.36;
    cell_leakage_power : 190.5;
    pin (Y) {
      direction : "output";
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488", \
            "3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488", \
            "3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488", \
            "3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488", \
            "3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488", \
            "3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488", \
            "3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488, 3.9488" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4", \
            "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4", \
            "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4", \
            "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4", \
            "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4", \
            "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4", \
            "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25", \
            "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25", \
            "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25", \
            "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25", \
            "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25", \
            "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25", \
            "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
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
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015", \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015", \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015", \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015", \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015", \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015", \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015", \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015", \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015", \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015", \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015", \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015", \
            "0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015, 0.012015" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0181;
      rise_capacitance : 0.0182;
      fall_capacitance : 0.018;
    }
  }
}

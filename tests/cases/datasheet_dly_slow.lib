/* bf33_dly_1 beside bf33_inv_1 at slow, with flat tables whose ratios are known */
library (cases_slow_3p0V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_temperature : 125;
  nom_voltage : 3;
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
    cell_leakage_power : 2345.6;
    leakage_power () {
      value : 2801.1;
      when : "A&!Y";
    }
    leakage_power () {
      value : 1890.1;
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
            "0.26863, 0.33135, 0.37503, 0.44727, 0.56823, 0.76983, 1.10583", \
            "0.28813, 0.35085, 0.39453, 0.46677, 0.58773, 0.78933, 1.12533", \
            "0.30748, 0.3702, 0.41388, 0.48612, 0.60708, 0.80868, 1.14468", \
            "0.34633, 0.40905, 0.45273, 0.52497, 0.64593, 0.84753, 1.18353", \
            "0.42418, 0.4869, 0.53058, 0.60282, 0.72378, 0.92538, 1.26138", \
            "0.57973, 0.64245, 0.68613, 0.75837, 0.87933, 1.08093, 1.41693", \
            "0.89083, 0.95355, 0.99723, 1.06947, 1.19043, 1.39203, 1.72803" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.32655, 0.41839, 0.48235, 0.58813, 0.76525, 1.06045, 1.55245", \
            "0.33825, 0.43009, 0.49405, 0.59983, 0.77695, 1.07215, 1.56415", \
            "0.34986, 0.4417, 0.50566, 0.61144, 0.78856, 1.08376, 1.57576", \
            "0.37317, 0.46501, 0.52897, 0.63475, 0.81187, 1.10707, 1.59907", \
            "0.41988, 0.51172, 0.57568, 0.68146, 0.85858, 1.15378, 1.64578", \
            "0.51321, 0.60505, 0.66901, 0.77479, 0.95191, 1.24711, 1.73911", \
            "0.69987, 0.79171, 0.85567, 0.96145, 1.13857, 1.43377, 1.92577" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13126, 0.17382, 0.20346, 0.25248, 0.33456, 0.47136, 0.69936", \
            "0.14686, 0.18942, 0.21906, 0.26808, 0.35016, 0.48696, 0.71496", \
            "0.16234, 0.2049, 0.23454, 0.28356, 0.36564, 0.50244, 0.73044", \
            "0.19342, 0.23598, 0.26562, 0.31464, 0.39672, 0.53352, 0.76152", \
            "0.2557, 0.29826, 0.3279, 0.37692, 0.459, 0.5958, 0.8238", \
            "0.38014, 0.4227, 0.45234, 0.50136, 0.58344, 0.72024, 0.94824", \
            "0.62902, 0.67158, 0.70122, 0.75024, 0.83232, 0.96912, 1.19712" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.196412, 0.254652, 0.295212, 0.362292, 0.474612, 0.661812, 0.973812", \
            "0.205772, 0.264012, 0.304572, 0.371652, 0.483972, 0.671172, 0.983172", \
            "0.21506, 0.2733, 0.31386, 0.38094, 0.49326, 0.68046, 0.99246", \
            "0.233708, 0.291948, 0.332508, 0.399588, 0.511908, 0.699108, 1.01111", \
            "0.271076, 0.329316, 0.369876, 0.436956, 0.549276, 0.736476, 1.04848", \
            "0.34574, 0.40398, 0.44454, 0.51162, 0.62394, 0.81114, 1.12314", \
            "0.495068, 0.553308, 0.593868, 0.660948, 0.773268, 0.960468, 1.27247" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0035698, 0.0036146, 0.0036458, 0.0036974, 0.0037838, 0.0039278, 0.0041678", \
            "0.0036478, 0.0036926, 0.0037238, 0.0037754, 0.0038618, 0.0040058, 0.0042458", \
            "0.0037252, 0.00377, 0.0038012, 0.0038528, 0.0039392, 0.0040832, 0.0043232", \
            "0.0038806, 0.0039254, 0.0039566, 0.0040082, 0.0040946, 0.0042386, 0.0044786", \
            "0.004192, 0.0042368, 0.004268, 0.0043196, 0.004406, 0.00455, 0.00479", \
            "0.0048142, 0.004859, 0.0048902, 0.0049418, 0.0050282, 0.0051722, 0.0054122", \
            "0.0060586, 0.0061034, 0.0061346, 0.0061862, 0.0062726, 0.0064166, 0.0066566" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00332982, 0.00337014, 0.00339822, 0.00344466, 0.00352242, 0.00365202, 0.00386802", \
            "0.00340002, 0.00344034, 0.00346842, 0.00351486, 0.00359262, 0.00372222, 0.00393822", \
            "0.00346968, 0.00351, 0.00353808, 0.00358452, 0.00366228, 0.00379188, 0.00400788", \
            "0.00360954, 0.00364986, 0.00367794, 0.00372438, 0.00380214, 0.00393174, 0.00414774", \
            "0.0038898, 0.00393012, 0.0039582, 0.00400464, 0.0040824, 0.004212, 0.004428", \
            "0.00444978, 0.0044901, 0.00451818, 0.00456462, 0.00464238, 0.00477198, 0.00498798", \
            "0.00556974, 0.00561006, 0.00563814, 0.00568458, 0.00576234, 0.00589194, 0.00610794" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00518;
      rise_capacitance : 0.0052836;
      fall_capacitance : 0.0050764;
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
            "7.404, 7.404, 7.404, 7.404, 7.404, 7.404, 7.404", \
            "7.404, 7.404, 7.404, 7.404, 7.404, 7.404, 7.404", \
            "7.404, 7.404, 7.404, 7.404, 7.404, 7.404, 7.404", \
            "7.404, 7.404, 7.404, 7.404, 7.404, 7.404, 7.404", \
            "7.404, 7.404, 7.404, 7.404, 7.404, 7.404, 7.404", \
            "7.404, 7.404, 7.404, 7.404, 7.404, 7.404, 7.404", \
            "7.404, 7.404, 7.404, 7.404, 7.404, 7.404, 7.404" \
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
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091", \
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091", \
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091", \
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091", \
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091", \
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091", \
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091", \
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091", \
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091", \
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091", \
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091", \
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091", \
            "0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091, 0.0091" \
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

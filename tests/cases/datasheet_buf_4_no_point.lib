/* bf33_buf_4 whose loads start at 0.005 pF, not at 0.001 pF */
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
    index_2 ("0.005, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.005, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (bf33_buf_4) {
    area : 18.144;
    cell_leakage_power : 240.1;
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
          index_2 ("0.005, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.28963, 0.35235, 0.39603, 0.46827, 0.58923, 0.79083, 1.12683", \
            "0.30913, 0.37185, 0.41553, 0.48777, 0.60873, 0.81033, 1.14633", \
            "0.32848, 0.3912, 0.43488, 0.50712, 0.62808, 0.82968, 1.16568", \
            "0.36733, 0.43005, 0.47373, 0.54597, 0.66693, 0.86853, 1.20453", \
            "0.44518, 0.5079, 0.55158, 0.62382, 0.74478, 0.94638, 1.28238", \
            "0.60073, 0.66345, 0.70713, 0.77937, 0.90033, 1.10193, 1.43793", \
            "0.91183, 0.97455, 1.01823, 1.09047, 1.21143, 1.41303, 1.74903" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.005, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10635, 0.19819, 0.26215, 0.36793, 0.54505, 0.84025, 1.33225", \
            "0.11805, 0.20989, 0.27385, 0.37963, 0.55675, 0.85195, 1.34395", \
            "0.12966, 0.2215, 0.28546, 0.39124, 0.56836, 0.86356, 1.35556", \
            "0.15297, 0.24481, 0.30877, 0.41455, 0.59167, 0.88687, 1.37887", \
            "0.19968, 0.29152, 0.35548, 0.46126, 0.63838, 0.93358, 1.42558", \
            "0.29301, 0.38485, 0.44881, 0.55459, 0.73171, 1.02691, 1.51891", \
            "0.47967, 0.57151, 0.63547, 0.74125, 0.91837, 1.21357, 1.70557" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.005, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.33666, 0.37922, 0.40886, 0.45788, 0.53996, 0.67676, 0.90476", \
            "0.35226, 0.39482, 0.42446, 0.47348, 0.55556, 0.69236, 0.92036", \
            "0.36774, 0.4103, 0.43994, 0.48896, 0.57104, 0.70784, 0.93584", \
            "0.39882, 0.44138, 0.47102, 0.52004, 0.60212, 0.73892, 0.96692", \
            "0.4611, 0.50366, 0.5333, 0.58232, 0.6644, 0.8012, 1.0292", \
            "0.58554, 0.6281, 0.65774, 0.70676, 0.78884, 0.92564, 1.15364", \
            "0.83442, 0.87698, 0.90662, 0.95564, 1.03772, 1.17452, 1.40252" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.005, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.121912, 0.180152, 0.220712, 0.287792, 0.400112, 0.587312, 0.899312", \
            "0.131272, 0.189512, 0.230072, 0.297152, 0.409472, 0.596672, 0.908672", \
            "0.14056, 0.1988, 0.23936, 0.30644, 0.41876, 0.60596, 0.91796", \
            "0.159208, 0.217448, 0.258008, 0.325088, 0.437408, 0.624608, 0.936608", \
            "0.196576, 0.254816, 0.295376, 0.362456, 0.474776, 0.661976, 0.973976", \
            "0.27124, 0.32948, 0.37004, 0.43712, 0.54944, 0.73664, 1.04864", \
            "0.420568, 0.478808, 0.519368, 0.586448, 0.698768, 0.885968, 1.19797" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.005, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118998, 0.0119446, 0.0119758, 0.0120274, 0.0121138, 0.0122578, 0.0124978", \
            "0.0119778, 0.0120226, 0.0120538, 0.0121054, 0.0121918, 0.0123358, 0.0125758", \
            "0.0120552, 0.0121, 0.0121312, 0.0121828, 0.0122692, 0.0124132, 0.0126532", \
            "0.0122106, 0.0122554, 0.0122866, 0.0123382, 0.0124246, 0.0125686, 0.0128086", \
            "0.012522, 0.0125668, 0.012598, 0.0126496, 0.012736, 0.01288, 0.01312", \
            "0.0131442, 0.013189, 0.0132202, 0.0132718, 0.0133582, 0.0135022, 0.0137422", \
            "0.0143886, 0.0144334, 0.0144646, 0.0145162, 0.0146026, 0.0147466, 0.0149866" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.005, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115198, 0.0115601, 0.0115882, 0.0116347, 0.0117124, 0.011842, 0.012058", \
            "0.01159, 0.0116303, 0.0116584, 0.0117049, 0.0117826, 0.0119122, 0.0121282", \
            "0.0116597, 0.0117, 0.0117281, 0.0117745, 0.0118523, 0.0119819, 0.0121979", \
            "0.0117995, 0.0118399, 0.0118679, 0.0119144, 0.0119921, 0.0121217, 0.0123377", \
            "0.0120798, 0.0121201, 0.0121482, 0.0121946, 0.0122724, 0.012402, 0.012618", \
            "0.0126398, 0.0126801, 0.0127082, 0.0127546, 0.0128324, 0.012962, 0.013178", \
            "0.0137597, 0.0138001, 0.0138281, 0.0138746, 0.0139523, 0.0140819, 0.0142979" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00588;
      rise_capacitance : 0.0059976;
      fall_capacitance : 0.0057624;
    }
  }
}

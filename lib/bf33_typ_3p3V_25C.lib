/* bf33_typ_3p3V_25C: written by make lib from ngspice runs on the netlists of signoff extract */
library (bf33_typ_3p3V_25C) {
  comment : "bf33 3.3 V cells for IHP SG13G2, sg13_hv devices";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (typ_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : typ_3p3V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (bf33_inv_1) {
    area : 9.072;
    cell_leakage_power : 0.553495;
    leakage_power () {
      value : 0.393141;
      when : "!A";
    }
    leakage_power () {
      value : 0.713848;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0059548;
      rise_capacitance : 0.005955;
      fall_capacitance : 0.00595461;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259899, 0.121247, 0.18505, 0.29009, 0.465631, 0.757975, 1.24507", \
            "0.0463269, 0.145726, 0.209403, 0.314523, 0.490207, 0.782699, 1.26991", \
            "0.0609309, 0.17318, 0.235998, 0.340464, 0.515715, 0.807942, 1.29499", \
            "0.0856297, 0.226318, 0.292547, 0.395351, 0.569099, 0.860147, 1.3464", \
            "0.127325, 0.308417, 0.392599, 0.509679, 0.681449, 0.969213, 1.45267", \
            "0.199232, 0.439642, 0.546808, 0.694848, 0.904039, 1.19699, 1.67401", \
            "0.327308, 0.650791, 0.792935, 0.984591, 1.24924, 1.62022, 2.13413" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018541, 0.14795, 0.23812, 0.387254, 0.636969, 1.05316, 1.74682", \
            "0.0326406, 0.148086, 0.238226, 0.387293, 0.637001, 1.05318, 1.74683", \
            "0.0426508, 0.155259, 0.239458, 0.387479, 0.637093, 1.05322, 1.74686", \
            "0.0605559, 0.182553, 0.257648, 0.393141, 0.637327, 1.05338, 1.74693", \
            "0.0905103, 0.240125, 0.316343, 0.436582, 0.656952, 1.05475, 1.74746", \
            "0.140075, 0.332526, 0.423304, 0.55691, 0.756351, 1.11316, 1.75864", \
            "0.224411, 0.486939, 0.60001, 0.757688, 0.99182, 1.33197, 1.90803" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0225931, 0.0969885, 0.146993, 0.2294, 0.367186, 0.5967, 0.979141", \
            "0.030806, 0.115964, 0.16583, 0.248186, 0.385962, 0.615477, 0.997925", \
            "0.0321029, 0.136523, 0.186203, 0.268079, 0.405449, 0.634657, 1.01689", \
            "0.0298928, 0.164316, 0.22572, 0.310109, 0.446323, 0.674502, 1.05593", \
            "0.0179697, 0.193981, 0.273582, 0.382425, 0.532183, 0.757859, 1.13703", \
            "-0.0164776, 0.216838, 0.321534, 0.463389, 0.658682, 0.926313, 1.30608", \
            "-0.0996374, 0.210968, 0.350168, 0.538041, 0.794409, 1.14371, 1.62223" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125253, 0.10707, 0.172963, 0.281952, 0.464447, 0.768609, 1.27555", \
            "0.02744, 0.10906, 0.173128, 0.282034, 0.464509, 0.768635, 1.27557", \
            "0.0390023, 0.122345, 0.179202, 0.282547, 0.464633, 0.768723, 1.27563", \
            "0.0589472, 0.160242, 0.210227, 0.300499, 0.468418, 0.768986, 1.2758", \
            "0.0924481, 0.224746, 0.284731, 0.370274, 0.514577, 0.784667, 1.27649", \
            "0.148838, 0.33157, 0.407466, 0.512325, 0.66392, 0.895975, 1.32993", \
            "0.245977, 0.505814, 0.609415, 0.745495, 0.93231, 1.1981, 1.58525" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0152105, 0.0205069, 0.0210814, 0.021464, 0.0217115, 0.0218657, 0.021961", \
            "0.0211135, 0.0200648, 0.0204621, 0.0208942, 0.0212601, 0.0215356, 0.0217242", \
            "0.0304923, 0.0240427, 0.0231568, 0.0226451, 0.0223659, 0.022217, 0.0221293", \
            "0.0509261, 0.036985, 0.0334694, 0.0302657, 0.0277034, 0.0258227, 0.024485", \
            "0.093558, 0.0703005, 0.062531, 0.054396, 0.0464569, 0.0394069, 0.0339864", \
            "0.180408, 0.146571, 0.13295, 0.117187, 0.0998945, 0.0824926, 0.066195", \
            "0.355756, 0.310834, 0.290091, 0.263992, 0.2328, 0.197939, 0.161762" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0152105, 0.0205069, 0.0210814, 0.021464, 0.0217115, 0.0218657, 0.021961", \
            "0.0211135, 0.0200648, 0.0204621, 0.0208942, 0.0212601, 0.0215356, 0.0217242", \
            "0.0304923, 0.0240427, 0.0231568, 0.0226451, 0.0223659, 0.022217, 0.0221293", \
            "0.0509261, 0.036985, 0.0334694, 0.0302657, 0.0277034, 0.0258227, 0.024485", \
            "0.093558, 0.0703005, 0.062531, 0.054396, 0.0464569, 0.0394069, 0.0339864", \
            "0.180408, 0.146571, 0.13295, 0.117187, 0.0998945, 0.0824926, 0.066195", \
            "0.355756, 0.310834, 0.290091, 0.263992, 0.2328, 0.197939, 0.161762" \
          );
        }
      }
    }
  }
  cell (bf33_fnand2_1) {
    area : 21.168;
    cell_leakage_power : 0.399622;
    leakage_power () {
      value : 0.0647165;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.106555;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.105259;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.448653;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.105641;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.449168;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.491312;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 1.42567;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00695784;
      rise_capacitance : 0.0069727;
      fall_capacitance : 0.00694299;
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00679582;
      rise_capacitance : 0.00680938;
      fall_capacitance : 0.00678226;
    }
    pin (C) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00376065;
      rise_capacitance : 0.00414152;
      fall_capacitance : 0.00337978;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      three_state : "A&B&!C";
      capacitance : 0.0026799;
      rise_capacitance : 0.00267995;
      fall_capacitance : 0.00267986;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0500475, 0.144531, 0.208293, 0.313316, 0.488851, 0.781195, 1.2683", \
            "0.0746979, 0.168438, 0.232386, 0.337641, 0.513402, 0.805916, 1.29314", \
            "0.0954517, 0.195032, 0.258415, 0.363261, 0.538722, 0.831037, 1.31814", \
            "0.13035, 0.250373, 0.313975, 0.417479, 0.591642, 0.882989, 1.3694", \
            "0.188818, 0.339616, 0.418849, 0.531538, 0.703135, 0.99144, 1.47523", \
            "0.287717, 0.484501, 0.583543, 0.724408, 0.927397, 1.21787, 1.69569", \
            "0.459826, 0.722581, 0.852304, 1.03188, 1.28506, 1.64627, 2.15411" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0403501, 0.170045, 0.260242, 0.409398, 0.659135, 1.07535, 1.76904", \
            "0.0479827, 0.170172, 0.260356, 0.409453, 0.659174, 1.07537, 1.76905", \
            "0.0628323, 0.174054, 0.260492, 0.409563, 0.659263, 1.07541, 1.76907", \
            "0.0858128, 0.198149, 0.275378, 0.413372, 0.659428, 1.07558, 1.7692", \
            "0.1247, 0.2593, 0.331944, 0.453899, 0.676355, 1.07623, 1.7696", \
            "0.188317, 0.361021, 0.447542, 0.575997, 0.773957, 1.13157, 1.77925", \
            "0.292569, 0.532416, 0.640587, 0.792026, 1.01769, 1.35197, 1.92686" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0441608, 0.145678, 0.213721, 0.325828, 0.513243, 0.825396, 1.34552", \
            "0.0479842, 0.153941, 0.222225, 0.334612, 0.522264, 0.834594, 1.35484", \
            "0.0493126, 0.164656, 0.232385, 0.344325, 0.531634, 0.843735, 1.36383", \
            "0.0482741, 0.18282, 0.255224, 0.36671, 0.552731, 0.863724, 1.38298", \
            "0.0379094, 0.205582, 0.289463, 0.411907, 0.600161, 0.908374, 1.42495", \
            "0.00338515, 0.220609, 0.326007, 0.473318, 0.686602, 1.00709, 1.51791", \
            "-0.0857095, 0.200138, 0.337961, 0.527297, 0.791353, 1.16456, 1.71382" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0321983, 0.167748, 0.262228, 0.418453, 0.680016, 1.11594, 1.84247", \
            "0.0471057, 0.168453, 0.262308, 0.418511, 0.680059, 1.11596, 1.84248", \
            "0.0605365, 0.176049, 0.265342, 0.418675, 0.680113, 1.11602, 1.84251", \
            "0.0866032, 0.202153, 0.282535, 0.427302, 0.681418, 1.11621, 1.84265", \
            "0.131122, 0.257601, 0.337062, 0.468068, 0.704621, 1.12211, 1.84306", \
            "0.203963, 0.362627, 0.447253, 0.578785, 0.797654, 1.17859, 1.86383", \
            "0.324069, 0.540582, 0.64589, 0.794934, 1.02052, 1.38473, 2.0043" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0592584, 0.155412, 0.219544, 0.324873, 0.500646, 0.793159, 1.28037", \
            "0.0846551, 0.179654, 0.243752, 0.349091, 0.524883, 0.817417, 1.30465", \
            "0.110355, 0.206712, 0.27025, 0.375076, 0.550467, 0.842705, 1.32975", \
            "0.152535, 0.264104, 0.326562, 0.429873, 0.60395, 0.895045, 1.38123", \
            "0.224752, 0.361157, 0.43668, 0.54543, 0.71634, 1.00429, 1.4877", \
            "0.350038, 0.522401, 0.614407, 0.748826, 0.945683, 1.23277, 1.70953", \
            "0.573358, 0.798172, 0.915367, 1.08159, 1.32219, 1.67288, 2.17231" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0558784, 0.186758, 0.277098, 0.426365, 0.67619, 1.09247, 1.78621", \
            "0.0604619, 0.186926, 0.277176, 0.426417, 0.676229, 1.0925, 1.78622", \
            "0.0761876, 0.189965, 0.277371, 0.426538, 0.676287, 1.09256, 1.78625", \
            "0.101552, 0.211952, 0.290581, 0.429709, 0.676647, 1.09276, 1.78634", \
            "0.144808, 0.272607, 0.344164, 0.467989, 0.692395, 1.09339, 1.78662", \
            "0.216787, 0.375421, 0.459837, 0.586187, 0.786144, 1.1464, 1.79587", \
            "0.336291, 0.550713, 0.653267, 0.800461, 1.02431, 1.35904, 1.93951" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0502608, 0.151965, 0.220023, 0.332148, 0.519582, 0.831756, 1.3519", \
            "0.0511311, 0.155555, 0.224054, 0.336623, 0.524418, 0.836829, 1.35716", \
            "0.0485034, 0.159235, 0.227274, 0.339426, 0.526981, 0.839259, 1.35949", \
            "0.0395008, 0.165107, 0.235841, 0.347671, 0.533903, 0.845061, 1.36444", \
            "0.0149244, 0.167895, 0.247177, 0.365923, 0.553659, 0.861633, 1.37819", \
            "-0.045339, 0.149152, 0.246029, 0.38409, 0.588929, 0.904917, 1.41628", \
            "-0.184177, 0.0682976, 0.19289, 0.366042, 0.611617, 0.967015, 1.50368" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0322179, 0.167748, 0.262228, 0.418453, 0.680016, 1.11594, 1.84247", \
            "0.0423778, 0.168209, 0.262341, 0.418518, 0.680057, 1.11597, 1.84248", \
            "0.0561325, 0.173499, 0.264383, 0.418721, 0.680107, 1.11602, 1.84251", \
            "0.0839859, 0.194358, 0.277749, 0.425573, 0.681588, 1.11616, 1.84266", \
            "0.13295, 0.245626, 0.324119, 0.458681, 0.699945, 1.12191, 1.84294", \
            "0.212416, 0.348017, 0.428351, 0.557714, 0.779312, 1.16981, 1.86302", \
            "0.343071, 0.523322, 0.620351, 0.762577, 0.982232, 1.34726, 1.9835" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0292361, 0.120911, 0.18428, 0.289025, 0.464376, 0.756607, 1.24364", \
            "0.0432332, 0.144817, 0.208183, 0.312928, 0.488282, 0.780517, 1.26756", \
            "0.0426716, 0.169221, 0.232818, 0.33765, 0.513031, 0.805269, 1.29231", \
            "0.0264614, 0.209284, 0.281561, 0.387004, 0.562717, 0.85506, 1.34216", \
            "-0.0324291, 0.242355, 0.347763, 0.480921, 0.661155, 0.954486, 1.44182", \
            "-0.194112, 0.229346, 0.387125, 0.583872, 0.832439, 1.14991, 1.63997", \
            "-0.589785, 0.0745546, 0.316392, 0.614258, 0.985218, 1.44714, 2.02694" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248967, 0.15382, 0.243868, 0.392916, 0.642576, 1.05874, 1.75238", \
            "0.042029, 0.153769, 0.243759, 0.392861, 0.642551, 1.05873, 1.75237", \
            "0.05683, 0.163551, 0.24567, 0.392946, 0.642585, 1.05873, 1.75236", \
            "0.0818202, 0.201758, 0.270769, 0.401336, 0.642911, 1.05889, 1.75246", \
            "0.123913, 0.285305, 0.355914, 0.462787, 0.671558, 1.06122, 1.75294", \
            "0.19387, 0.418589, 0.512065, 0.637731, 0.815445, 1.14324, 1.77022", \
            "0.310041, 0.634725, 0.762998, 0.931692, 1.15887, 1.4671, 1.98333" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0283825, 0.119463, 0.182788, 0.28751, 0.46285, 0.755079, 1.24212", \
            "0.0428089, 0.144489, 0.20783, 0.312562, 0.487896, 0.78011, 1.26713", \
            "0.0421788, 0.168926, 0.232504, 0.337345, 0.512721, 0.80495, 1.29199", \
            "0.0258046, 0.208952, 0.281299, 0.386699, 0.562437, 0.854749, 1.34186", \
            "-0.0332916, 0.241951, 0.347409, 0.480674, 0.661038, 0.954183, 1.4416", \
            "-0.195283, 0.228827, 0.386678, 0.583493, 0.832134, 1.14966, 1.63967", \
            "-0.591429, 0.073862, 0.315856, 0.613702, 0.984928, 1.44684, 2.02673" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240238, 0.153422, 0.2436, 0.392747, 0.642482, 1.0587, 1.7524", \
            "0.042295, 0.153712, 0.24366, 0.392762, 0.642456, 1.05864, 1.75228", \
            "0.0570052, 0.163551, 0.245679, 0.392884, 0.642519, 1.05869, 1.75231", \
            "0.0821996, 0.201912, 0.270803, 0.401252, 0.642888, 1.05881, 1.75238", \
            "0.124447, 0.285515, 0.356136, 0.463368, 0.671614, 1.06159, 1.75276", \
            "0.194692, 0.418901, 0.512383, 0.638088, 0.81498, 1.14334, 1.77013", \
            "0.311311, 0.635164, 0.763457, 0.931846, 1.15918, 1.46704, 1.98457" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0272761, 0.124739, 0.192407, 0.304259, 0.4915, 0.803536, 1.32358", \
            "0.029609, 0.139584, 0.207189, 0.319002, 0.506213, 0.818234, 1.33826", \
            "0.0185377, 0.15429, 0.221969, 0.333711, 0.520881, 0.832856, 1.35286", \
            "-0.0167321, 0.169699, 0.249999, 0.363299, 0.550478, 0.862321, 1.38225", \
            "-0.109291, 0.157973, 0.26789, 0.412218, 0.609615, 0.921697, 1.44139", \
            "-0.329367, 0.0634497, 0.220477, 0.422482, 0.687136, 1.03873, 1.55994", \
            "-0.825191, -0.237511, -0.00774185, 0.28419, 0.659878, 1.14404, 1.77831" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030943, 0.167744, 0.262229, 0.418453, 0.680016, 1.11594, 1.84247", \
            "0.0462924, 0.16864, 0.262288, 0.418508, 0.680058, 1.11596, 1.84249", \
            "0.0568934, 0.180721, 0.26614, 0.418645, 0.680151, 1.11602, 1.84251", \
            "0.0786678, 0.220786, 0.295453, 0.431649, 0.681115, 1.11621, 1.84262", \
            "0.115575, 0.289664, 0.374623, 0.499677, 0.719462, 1.12339, 1.84312", \
            "0.17591, 0.407355, 0.51024, 0.655714, 0.869997, 1.22394, 1.8751", \
            "0.274652, 0.598163, 0.733449, 0.915618, 1.17094, 1.54142, 2.11695" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155026, 0.0155026, 0.0155026, 0.0155026, 0.0155026, 0.0155026, 0.0155026", \
            "0.0516146, 0.0516146, 0.0516146, 0.0516146, 0.0516146, 0.0516146, 0.0516146", \
            "0.0801663, 0.0801663, 0.0801663, 0.0801663, 0.0801663, 0.0801663, 0.0801663", \
            "0.128492, 0.128492, 0.128492, 0.128492, 0.128492, 0.128492, 0.128492", \
            "0.227514, 0.227514, 0.227514, 0.227514, 0.227514, 0.227514, 0.227514", \
            "0.427005, 0.427005, 0.427005, 0.427005, 0.427005, 0.427005, 0.427005", \
            "0.821357, 0.821357, 0.821357, 0.821357, 0.821357, 0.821357, 0.821357" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155026, 0.0155026, 0.0155026, 0.0155026, 0.0155026, 0.0155026, 0.0155026", \
            "0.0516146, 0.0516146, 0.0516146, 0.0516146, 0.0516146, 0.0516146, 0.0516146", \
            "0.0801663, 0.0801663, 0.0801663, 0.0801663, 0.0801663, 0.0801663, 0.0801663", \
            "0.128492, 0.128492, 0.128492, 0.128492, 0.128492, 0.128492, 0.128492", \
            "0.227514, 0.227514, 0.227514, 0.227514, 0.227514, 0.227514, 0.227514", \
            "0.427005, 0.427005, 0.427005, 0.427005, 0.427005, 0.427005, 0.427005", \
            "0.821357, 0.821357, 0.821357, 0.821357, 0.821357, 0.821357, 0.821357" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155011, 0.0155011, 0.0155011, 0.0155011, 0.0155011, 0.0155011, 0.0155011", \
            "0.0510497, 0.0510497, 0.0510497, 0.0510497, 0.0510497, 0.0510497, 0.0510497", \
            "0.0792837, 0.0792837, 0.0792837, 0.0792837, 0.0792837, 0.0792837, 0.0792837", \
            "0.127844, 0.127844, 0.127844, 0.127844, 0.127844, 0.127844, 0.127844", \
            "0.227223, 0.227223, 0.227223, 0.227223, 0.227223, 0.227223, 0.227223", \
            "0.425497, 0.425497, 0.425497, 0.425497, 0.425497, 0.425497, 0.425497", \
            "0.816263, 0.816263, 0.816263, 0.816263, 0.816263, 0.816263, 0.816263" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155011, 0.0155011, 0.0155011, 0.0155011, 0.0155011, 0.0155011, 0.0155011", \
            "0.0510497, 0.0510497, 0.0510497, 0.0510497, 0.0510497, 0.0510497, 0.0510497", \
            "0.0792837, 0.0792837, 0.0792837, 0.0792837, 0.0792837, 0.0792837, 0.0792837", \
            "0.127844, 0.127844, 0.127844, 0.127844, 0.127844, 0.127844, 0.127844", \
            "0.227223, 0.227223, 0.227223, 0.227223, 0.227223, 0.227223, 0.227223", \
            "0.425497, 0.425497, 0.425497, 0.425497, 0.425497, 0.425497, 0.425497", \
            "0.816263, 0.816263, 0.816263, 0.816263, 0.816263, 0.816263, 0.816263" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155348, 0.0155348, 0.0155348, 0.0155348, 0.0155348, 0.0155348, 0.0155348", \
            "0.0805008, 0.0805008, 0.0805008, 0.0805008, 0.0805008, 0.0805008, 0.0805008", \
            "0.0894856, 0.0894856, 0.0894856, 0.0894856, 0.0894856, 0.0894856, 0.0894856", \
            "0.150977, 0.150977, 0.150977, 0.150977, 0.150977, 0.150977, 0.150977", \
            "0.276013, 0.276013, 0.276013, 0.276013, 0.276013, 0.276013, 0.276013", \
            "0.527521, 0.527521, 0.527521, 0.527521, 0.527521, 0.527521, 0.527521", \
            "1.03149, 1.03149, 1.03149, 1.03149, 1.03149, 1.03149, 1.03149" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155348, 0.0155348, 0.0155348, 0.0155348, 0.0155348, 0.0155348, 0.0155348", \
            "0.0805008, 0.0805008, 0.0805008, 0.0805008, 0.0805008, 0.0805008, 0.0805008", \
            "0.0894856, 0.0894856, 0.0894856, 0.0894856, 0.0894856, 0.0894856, 0.0894856", \
            "0.150977, 0.150977, 0.150977, 0.150977, 0.150977, 0.150977, 0.150977", \
            "0.276013, 0.276013, 0.276013, 0.276013, 0.276013, 0.276013, 0.276013", \
            "0.527521, 0.527521, 0.527521, 0.527521, 0.527521, 0.527521, 0.527521", \
            "1.03149, 1.03149, 1.03149, 1.03149, 1.03149, 1.03149, 1.03149" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0525927, 0.0557488, 0.0560767, 0.0563114, 0.0564813, 0.0566044, 0.056698", \
            "0.0523336, 0.0539214, 0.0545013, 0.0550053, 0.055408, 0.0557035, 0.0559148", \
            "0.0596664, 0.0567062, 0.05643, 0.0562742, 0.0561967, 0.0561636, 0.0561588", \
            "0.0794565, 0.0686937, 0.0658055, 0.0633088, 0.0612486, 0.059622, 0.0584204", \
            "0.125034, 0.103745, 0.0960071, 0.0878888, 0.080251, 0.0736631, 0.0683355", \
            "0.221294, 0.188344, 0.173728, 0.156547, 0.137723, 0.119043, 0.102633", \
            "0.418103, 0.373997, 0.351589, 0.322249, 0.286642, 0.246847, 0.205806" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0525927, 0.0557488, 0.0560767, 0.0563114, 0.0564813, 0.0566044, 0.056698", \
            "0.0523336, 0.0539214, 0.0545013, 0.0550053, 0.055408, 0.0557035, 0.0559148", \
            "0.0596664, 0.0567062, 0.05643, 0.0562742, 0.0561967, 0.0561636, 0.0561588", \
            "0.0794565, 0.0686937, 0.0658055, 0.0633088, 0.0612486, 0.059622, 0.0584204", \
            "0.125034, 0.103745, 0.0960071, 0.0878888, 0.080251, 0.0736631, 0.0683355", \
            "0.221294, 0.188344, 0.173728, 0.156547, 0.137723, 0.119043, 0.102633", \
            "0.418103, 0.373997, 0.351589, 0.322249, 0.286642, 0.246847, 0.205806" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0390691, 0.0432566, 0.0437142, 0.0440306, 0.0442436, 0.0443843, 0.0444794", \
            "0.0397133, 0.0415327, 0.0422905, 0.0429592, 0.0434939, 0.0438755, 0.0441384", \
            "0.0474757, 0.0442955, 0.04414, 0.0441406, 0.0442159, 0.0443024, 0.0443756", \
            "0.0669067, 0.0558578, 0.053076, 0.0507275, 0.0488678, 0.0474432, 0.0464163", \
            "0.109729, 0.0887544, 0.0813027, 0.0735879, 0.0662773, 0.0602385, 0.055358", \
            "0.198589, 0.167069, 0.153178, 0.136929, 0.11925, 0.1018, 0.0865813", \
            "0.379282, 0.337594, 0.316625, 0.28923, 0.255914, 0.218898, 0.18105" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0390691, 0.0432566, 0.0437142, 0.0440306, 0.0442436, 0.0443843, 0.0444794", \
            "0.0397133, 0.0415327, 0.0422905, 0.0429592, 0.0434939, 0.0438755, 0.0441384", \
            "0.0474757, 0.0442955, 0.04414, 0.0441406, 0.0442159, 0.0443024, 0.0443756", \
            "0.0669067, 0.0558578, 0.053076, 0.0507275, 0.0488678, 0.0474432, 0.0464163", \
            "0.109729, 0.0887544, 0.0813027, 0.0735879, 0.0662773, 0.0602385, 0.055358", \
            "0.198589, 0.167069, 0.153178, 0.136929, 0.11925, 0.1018, 0.0865813", \
            "0.379282, 0.337594, 0.316625, 0.28923, 0.255914, 0.218898, 0.18105" \
          );
        }
      }
    }
  }
  cell (bf33_c2_1) {
    area : 36.288;
    cell_leakage_power : 1.10806;
    leakage_power () {
      value : 0.81909;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 1.25275;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 1.01273;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 1.15639;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 1.37308;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 1.03431;
      when : "A&B&Y";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00790199;
      rise_capacitance : 0.00790513;
      fall_capacitance : 0.00789886;
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00860514;
      rise_capacitance : 0.00863091;
      fall_capacitance : 0.00857937;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               L H : - : N, \
               H L : - : N, \
               H H : - : H";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.128488, 0.226935, 0.291246, 0.396563, 0.572201, 0.864563, 1.35166", \
            "0.146782, 0.244863, 0.309277, 0.414737, 0.59046, 0.882831, 1.36992", \
            "0.159998, 0.257499, 0.321959, 0.427557, 0.603441, 0.895894, 1.38301", \
            "0.167242, 0.265115, 0.330011, 0.43581, 0.611886, 0.90453, 1.39174", \
            "0.148609, 0.24765, 0.311976, 0.417815, 0.594638, 0.887835, 1.3752", \
            "0.0577009, 0.162345, 0.226488, 0.332196, 0.508953, 0.802766, 1.29135", \
            "-0.199983, -0.0832227, -0.0179717, 0.0875731, 0.264973, 0.561064, 1.0522" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0429102, 0.1665, 0.255592, 0.404165, 0.65369, 1.06983, 1.76345", \
            "0.0428433, 0.166534, 0.255541, 0.404136, 0.653671, 1.06982, 1.76345", \
            "0.0443422, 0.166816, 0.255733, 0.404177, 0.653682, 1.06982, 1.76343", \
            "0.046629, 0.168736, 0.257115, 0.405296, 0.654123, 1.07003, 1.76356", \
            "0.0527986, 0.170823, 0.258409, 0.406609, 0.655886, 1.07154, 1.76405", \
            "0.0635938, 0.177487, 0.262959, 0.409327, 0.658027, 1.07375, 1.76722", \
            "0.0790969, 0.191626, 0.273115, 0.416128, 0.664076, 1.08137, 1.7733" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16189, 0.253425, 0.306049, 0.389726, 0.527904, 0.757507, 1.13997", \
            "0.179654, 0.270942, 0.323618, 0.407311, 0.545499, 0.775093, 1.15754", \
            "0.199391, 0.290153, 0.342872, 0.42663, 0.56485, 0.794461, 1.17691", \
            "0.231436, 0.323827, 0.37676, 0.460605, 0.598822, 0.828428, 1.21082", \
            "0.273532, 0.367414, 0.420899, 0.50568, 0.644773, 0.87441, 1.25673", \
            "0.321028, 0.421978, 0.476408, 0.56143, 0.700573, 0.93147, 1.31482", \
            "0.361382, 0.476352, 0.534734, 0.622681, 0.764539, 0.997817, 1.38287" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0417279, 0.131393, 0.193724, 0.299295, 0.479473, 0.782683, 1.28944", \
            "0.0417323, 0.131619, 0.193846, 0.29933, 0.479474, 0.782685, 1.28945", \
            "0.0421192, 0.131921, 0.19421, 0.29962, 0.479555, 0.782739, 1.28946", \
            "0.04659, 0.135305, 0.196315, 0.300799, 0.480371, 0.78297, 1.28966", \
            "0.0545468, 0.140406, 0.201064, 0.304924, 0.483605, 0.785164, 1.29036", \
            "0.0686833, 0.152158, 0.209652, 0.310289, 0.487543, 0.788572, 1.29462", \
            "0.0896369, 0.176047, 0.231151, 0.327688, 0.500297, 0.79834, 1.3016" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.120422, 0.220235, 0.284994, 0.39076, 0.566835, 0.859561, 1.34693", \
            "0.127444, 0.227013, 0.291777, 0.397609, 0.573764, 0.866556, 1.35397", \
            "0.1311, 0.231151, 0.295881, 0.401712, 0.577942, 0.870778, 1.35823", \
            "0.126366, 0.227347, 0.292374, 0.398344, 0.574703, 0.867549, 1.35509", \
            "0.0915755, 0.19544, 0.260191, 0.366242, 0.542978, 0.836273, 1.32388", \
            "-0.0208081, 0.0901411, 0.155224, 0.261364, 0.438625, 0.732593, 1.22098", \
            "-0.310188, -0.185806, -0.118585, -0.011999, 0.166053, 0.462736, 0.954709" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0428721, 0.166465, 0.255562, 0.404147, 0.653682, 1.06982, 1.76345", \
            "0.042994, 0.166585, 0.255587, 0.404124, 0.653677, 1.06982, 1.76345", \
            "0.0451166, 0.167139, 0.255864, 0.404268, 0.653712, 1.06986, 1.76347", \
            "0.0487185, 0.169436, 0.257487, 0.40528, 0.654155, 1.07, 1.76355", \
            "0.055964, 0.173274, 0.259974, 0.407087, 0.655953, 1.07166, 1.76403", \
            "0.0677172, 0.182244, 0.266424, 0.411706, 0.659518, 1.07438, 1.7673", \
            "0.0842491, 0.199242, 0.279526, 0.420306, 0.66659, 1.08337, 1.77549" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15989, 0.251979, 0.304849, 0.388836, 0.527326, 0.757193, 1.13986", \
            "0.17158, 0.263486, 0.316414, 0.400435, 0.538978, 0.768883, 1.15158", \
            "0.182254, 0.273558, 0.326462, 0.410446, 0.548954, 0.778831, 1.1615", \
            "0.196073, 0.290105, 0.343505, 0.42769, 0.566203, 0.796038, 1.17865", \
            "0.211038, 0.309279, 0.363773, 0.449022, 0.588359, 0.818306, 1.20084", \
            "0.212296, 0.320368, 0.37781, 0.465557, 0.606275, 0.83732, 1.22075", \
            "0.169842, 0.293391, 0.356611, 0.449774, 0.596219, 0.833716, 1.22152" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0417139, 0.131311, 0.193628, 0.299223, 0.47944, 0.782674, 1.28944", \
            "0.0417543, 0.13155, 0.193805, 0.299279, 0.479444, 0.782683, 1.28944", \
            "0.0430255, 0.132152, 0.194282, 0.299601, 0.479622, 0.782748, 1.28946", \
            "0.047607, 0.136117, 0.197108, 0.301136, 0.480472, 0.783093, 1.28961", \
            "0.0558522, 0.143722, 0.203272, 0.305943, 0.483466, 0.785093, 1.29052", \
            "0.0702243, 0.159636, 0.217578, 0.316561, 0.490859, 0.789337, 1.29366", \
            "0.090847, 0.186225, 0.243317, 0.340559, 0.51166, 0.807804, 1.30671" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.103274, 0.105931, 0.106864, 0.107614, 0.108161, 0.108548, 0.108825", \
            "0.101141, 0.103257, 0.104265, 0.105132, 0.105796, 0.106264, 0.106592", \
            "0.102893, 0.103724, 0.104575, 0.105449, 0.106154, 0.106669, 0.107032", \
            "0.109266, 0.107934, 0.108422, 0.109082, 0.109793, 0.110369, 0.110776", \
            "0.124783, 0.121089, 0.12088, 0.121002, 0.121396, 0.121889, 0.122377", \
            "0.153868, 0.149653, 0.149546, 0.150094, 0.150593, 0.150684, 0.150952", \
            "0.203884, 0.200055, 0.2, 0.201981, 0.20692, 0.212518, 0.214148" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.103274, 0.105931, 0.106864, 0.107614, 0.108161, 0.108548, 0.108825", \
            "0.101141, 0.103257, 0.104265, 0.105132, 0.105796, 0.106264, 0.106592", \
            "0.102893, 0.103724, 0.104575, 0.105449, 0.106154, 0.106669, 0.107032", \
            "0.109266, 0.107934, 0.108422, 0.109082, 0.109793, 0.110369, 0.110776", \
            "0.124783, 0.121089, 0.12088, 0.121002, 0.121396, 0.121889, 0.122377", \
            "0.153868, 0.149653, 0.149546, 0.150094, 0.150593, 0.150684, 0.150952", \
            "0.203884, 0.200055, 0.2, 0.201981, 0.20692, 0.212518, 0.214148" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10985, 0.11223, 0.112682, 0.112838, 0.112809, 0.112726, 0.112658", \
            "0.10994, 0.111796, 0.112443, 0.112792, 0.112864, 0.112802, 0.112718", \
            "0.110292, 0.111173, 0.111855, 0.112389, 0.112641, 0.11269, 0.112659", \
            "0.114858, 0.113776, 0.114198, 0.114713, 0.115111, 0.115312, 0.115373", \
            "0.128393, 0.124518, 0.124198, 0.124213, 0.124451, 0.124679, 0.124884", \
            "0.156208, 0.150719, 0.149952, 0.149822, 0.149715, 0.149642, 0.149729", \
            "0.206622, 0.200815, 0.199839, 0.200418, 0.203211, 0.206309, 0.206804" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10985, 0.11223, 0.112682, 0.112838, 0.112809, 0.112726, 0.112658", \
            "0.10994, 0.111796, 0.112443, 0.112792, 0.112864, 0.112802, 0.112718", \
            "0.110292, 0.111173, 0.111855, 0.112389, 0.112641, 0.11269, 0.112659", \
            "0.114858, 0.113776, 0.114198, 0.114713, 0.115111, 0.115312, 0.115373", \
            "0.128393, 0.124518, 0.124198, 0.124213, 0.124451, 0.124679, 0.124884", \
            "0.156208, 0.150719, 0.149952, 0.149822, 0.149715, 0.149642, 0.149729", \
            "0.206622, 0.200815, 0.199839, 0.200418, 0.203211, 0.206309, 0.206804" \
          );
        }
      }
    }
  }
  cell (bf33_tap_1) {
    area : 12.096;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
  }
  cell (bf33_fill_1) {
    area : 3.024;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
  }
  cell (bf33_fill_2) {
    area : 6.048;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
  }
}

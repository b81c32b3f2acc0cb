/* bf33_slow_3p0V_125C: written by make lib from ngspice runs on the netlists of signoff extract */
library (bf33_slow_3p0V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 3;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (slow_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : slow_3p0V_125C;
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
    cell_leakage_power : 66.5691;
    leakage_power () {
      value : 26.2132;
      when : "!A";
    }
    leakage_power () {
      value : 106.925;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00570679;
      rise_capacitance : 0.00570692;
      fall_capacitance : 0.00570665;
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
            "0.037933, 0.185398, 0.284498, 0.447921, 0.721242, 1.17657, 1.93534", \
            "0.0592481, 0.208413, 0.30792, 0.471764, 0.74543, 1.20101, 1.95994", \
            "0.0735047, 0.233798, 0.332859, 0.496475, 0.770064, 1.22563, 1.98456", \
            "0.0969509, 0.28779, 0.38561, 0.548136, 0.820954, 1.27601, 2.03464", \
            "0.134702, 0.378808, 0.493745, 0.6563, 0.926599, 1.37976, 2.13684", \
            "0.195781, 0.513252, 0.659762, 0.863419, 1.14618, 1.59448, 2.34686", \
            "0.297614, 0.719403, 0.908761, 1.16854, 1.53294, 2.03617, 2.78163" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0296342, 0.232823, 0.37444, 0.608659, 1.00084, 1.65449, 2.74389", \
            "0.0437658, 0.232916, 0.374488, 0.608701, 1.00087, 1.6545, 2.7439", \
            "0.0550824, 0.234306, 0.37467, 0.608793, 1.00089, 1.65453, 2.74391", \
            "0.0745131, 0.25412, 0.381504, 0.609063, 1.00115, 1.65466, 2.74397", \
            "0.108129, 0.316649, 0.429175, 0.632944, 1.00409, 1.65518, 2.7443", \
            "0.163762, 0.422212, 0.552583, 0.741133, 1.07126, 1.67188, 2.74531", \
            "0.256243, 0.595581, 0.751293, 0.977513, 1.30621, 1.84106, 2.81093" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313546, 0.136662, 0.207752, 0.325023, 0.521182, 0.847987, 1.39258", \
            "0.0468126, 0.158641, 0.229939, 0.347405, 0.543726, 0.870641, 1.41531", \
            "0.0532729, 0.182171, 0.253165, 0.370421, 0.566599, 0.893406, 1.43801", \
            "0.0598053, 0.227388, 0.301685, 0.418222, 0.613719, 0.939971, 1.48418", \
            "0.0629011, 0.285351, 0.384349, 0.516807, 0.710979, 1.03568, 1.57848", \
            "0.0546817, 0.35224, 0.484157, 0.661568, 0.902092, 1.23261, 1.77181", \
            "0.018439, 0.418561, 0.59558, 0.832943, 1.1547, 1.58867, 2.16942" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189295, 0.156594, 0.252611, 0.41142, 0.677337, 1.12054, 1.85921", \
            "0.0326752, 0.156775, 0.252692, 0.411474, 0.677371, 1.12056, 1.85922", \
            "0.0455892, 0.162678, 0.253239, 0.411657, 0.677438, 1.12062, 1.85926", \
            "0.0671019, 0.193559, 0.271568, 0.415982, 0.677717, 1.12085, 1.85938", \
            "0.103135, 0.26718, 0.342371, 0.464699, 0.696278, 1.12164, 1.85992", \
            "0.16269, 0.384877, 0.480717, 0.614369, 0.812622, 1.18266, 1.86833", \
            "0.262425, 0.575599, 0.702608, 0.873293, 1.11229, 1.44824, 2.03576" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135046, 0.0172657, 0.0175705, 0.0177671, 0.0178913, 0.0179685, 0.0180143", \
            "0.0141547, 0.0160041, 0.0165979, 0.0170749, 0.0174225, 0.0176564, 0.0178076", \
            "0.0178557, 0.0166679, 0.0169189, 0.0172081, 0.0174676, 0.0176636, 0.0177942", \
            "0.0266964, 0.0207139, 0.0197517, 0.0190926, 0.0186925, 0.0184371, 0.0182736", \
            "0.0459013, 0.0334446, 0.0300992, 0.0269822, 0.0242754, 0.022298, 0.0208354", \
            "0.0857477, 0.0654265, 0.0583707, 0.0508144, 0.0433111, 0.0364065, 0.0308074", \
            "0.166878, 0.137789, 0.125718, 0.111507, 0.095683, 0.0794655, 0.063948" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135046, 0.0172657, 0.0175705, 0.0177671, 0.0178913, 0.0179685, 0.0180143", \
            "0.0141547, 0.0160041, 0.0165979, 0.0170749, 0.0174225, 0.0176564, 0.0178076", \
            "0.0178557, 0.0166679, 0.0169189, 0.0172081, 0.0174676, 0.0176636, 0.0177942", \
            "0.0266964, 0.0207139, 0.0197517, 0.0190926, 0.0186925, 0.0184371, 0.0182736", \
            "0.0459013, 0.0334446, 0.0300992, 0.0269822, 0.0242754, 0.022298, 0.0208354", \
            "0.0857477, 0.0654265, 0.0583707, 0.0508144, 0.0433111, 0.0364065, 0.0308074", \
            "0.166878, 0.137789, 0.125718, 0.111507, 0.095683, 0.0794655, 0.063948" \
          );
        }
      }
    }
  }
  cell (bf33_fnand2_1) {
    area : 21.168;
    cell_leakage_power : 43.523;
    leakage_power () {
      value : 6.10904;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 9.80618;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 10.1859;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 30.9979;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 10.2384;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 30.866;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 37.834;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 212.146;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00664993;
      rise_capacitance : 0.00666239;
      fall_capacitance : 0.00663746;
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0064859;
      rise_capacitance : 0.00649828;
      fall_capacitance : 0.00647353;
    }
    pin (C) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00358861;
      rise_capacitance : 0.00396071;
      fall_capacitance : 0.0032165;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      three_state : "A&B&!C";
      capacitance : 0.00279392;
      rise_capacitance : 0.00279395;
      fall_capacitance : 0.00279388;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0742823, 0.220261, 0.319391, 0.482857, 0.756217, 1.21158, 1.97036", \
            "0.0961367, 0.243116, 0.342795, 0.506732, 0.780455, 1.23607, 1.99501", \
            "0.119595, 0.267849, 0.367352, 0.531244, 0.804955, 1.26061, 2.01958", \
            "0.154821, 0.320781, 0.419398, 0.582494, 0.855623, 1.31088, 2.06961", \
            "0.211182, 0.419931, 0.528493, 0.689796, 0.961021, 1.41435, 2.17166", \
            "0.301675, 0.568592, 0.706152, 0.901766, 1.17953, 1.62859, 2.38138", \
            "0.449894, 0.801316, 0.976961, 1.22379, 1.57663, 2.07078, 2.81593" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0612893, 0.26498, 0.406642, 0.640904, 1.03314, 1.68683, 2.7763", \
            "0.0642776, 0.265059, 0.406702, 0.640934, 1.03315, 1.68684, 2.77631", \
            "0.0791685, 0.265227, 0.406828, 0.641004, 1.03322, 1.68689, 2.77634", \
            "0.105504, 0.279264, 0.410485, 0.641288, 1.03334, 1.68697, 2.77639", \
            "0.147854, 0.33718, 0.452716, 0.660043, 1.03495, 1.68742, 2.77665", \
            "0.218049, 0.452327, 0.576725, 0.763661, 1.09697, 1.70123, 2.77744", \
            "0.332636, 0.640698, 0.789574, 1.00733, 1.32928, 1.8654, 2.83949" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.068248, 0.229214, 0.337791, 0.516885, 0.816424, 1.31543, 2.14693", \
            "0.0766488, 0.24035, 0.349693, 0.529415, 0.829415, 1.32873, 2.16045", \
            "0.0817237, 0.252407, 0.361536, 0.541198, 0.841227, 1.3406, 2.17236", \
            "0.0888664, 0.280104, 0.388323, 0.567161, 0.866497, 1.36537, 2.19681", \
            "0.0947475, 0.324088, 0.443866, 0.624639, 0.921673, 1.41836, 2.24809", \
            "0.0901647, 0.382186, 0.525398, 0.731548, 1.04141, 1.53316, 2.35766", \
            "0.0553631, 0.439235, 0.622569, 0.876693, 1.23931, 1.77224, 2.59453" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0514951, 0.269279, 0.420816, 0.671377, 1.09088, 1.79003, 2.95527", \
            "0.0603156, 0.269383, 0.420876, 0.671405, 1.09091, 1.79005, 2.95528", \
            "0.0768248, 0.271199, 0.42098, 0.67151, 1.09095, 1.79007, 2.95529", \
            "0.102568, 0.287643, 0.428597, 0.672117, 1.09117, 1.79022, 2.95539", \
            "0.149892, 0.341297, 0.467309, 0.694634, 1.09629, 1.79062, 2.95568", \
            "0.227911, 0.445824, 0.575708, 0.785631, 1.15291, 1.81149, 2.95645", \
            "0.354503, 0.635879, 0.78085, 1.00007, 1.35524, 1.94873, 3.02385" \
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
            "0.0876576, 0.237158, 0.337087, 0.501215, 0.775086, 1.23081, 1.98984", \
            "0.10958, 0.259752, 0.359898, 0.524202, 0.798203, 1.25402, 2.01311", \
            "0.136799, 0.284951, 0.384854, 0.548991, 0.822883, 1.27864, 2.03769", \
            "0.179983, 0.338551, 0.437526, 0.600808, 0.873946, 1.32916, 2.08782", \
            "0.249526, 0.443764, 0.548055, 0.709148, 0.979985, 1.43329, 2.19032", \
            "0.364592, 0.606319, 0.737459, 0.926699, 1.20051, 1.64885, 2.4012", \
            "0.560174, 0.869415, 1.03266, 1.2676, 1.60994, 2.09489, 2.83826" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0835169, 0.288769, 0.430614, 0.665016, 1.05735, 1.71113, 2.80067", \
            "0.0839389, 0.288882, 0.430685, 0.66506, 1.05737, 1.71115, 2.80068", \
            "0.0954076, 0.289076, 0.43079, 0.665162, 1.05743, 1.71117, 2.8007", \
            "0.12534, 0.300616, 0.433679, 0.665523, 1.05762, 1.71129, 2.80075", \
            "0.171647, 0.354768, 0.472627, 0.682566, 1.05882, 1.71173, 2.80096", \
            "0.249266, 0.471443, 0.59387, 0.781463, 1.1183, 1.72464, 2.80207", \
            "0.377591, 0.661335, 0.80674, 1.0223, 1.34327, 1.88308, 2.8613" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0763333, 0.237626, 0.346243, 0.525379, 0.824962, 1.32401, 2.15556", \
            "0.0831086, 0.246753, 0.356274, 0.536117, 0.836225, 1.33563, 2.16743", \
            "0.0853055, 0.253009, 0.362494, 0.542474, 0.842735, 1.34236, 2.17426", \
            "0.0847746, 0.267299, 0.376176, 0.555405, 0.855101, 1.35435, 2.18602", \
            "0.0754895, 0.288669, 0.405446, 0.58641, 0.883745, 1.38085, 2.21072", \
            "0.0445002, 0.309814, 0.444594, 0.643452, 0.950891, 1.44354, 2.26793", \
            "-0.0387292, 0.304271, 0.472069, 0.709064, 1.05544, 1.57864, 2.4013" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0515311, 0.269279, 0.420816, 0.671377, 1.09088, 1.79003, 2.95527", \
            "0.0563598, 0.269376, 0.420882, 0.671416, 1.0909, 1.79005, 2.95527", \
            "0.0693034, 0.270458, 0.421043, 0.671472, 1.09095, 1.79009, 2.9553", \
            "0.0949809, 0.282888, 0.42696, 0.672401, 1.09115, 1.79023, 2.95539", \
            "0.145648, 0.327534, 0.458744, 0.690789, 1.09684, 1.79067, 2.9557", \
            "0.230894, 0.425588, 0.553789, 0.768648, 1.14464, 1.81109, 2.95795", \
            "0.368198, 0.609853, 0.747464, 0.961928, 1.32008, 1.93079, 3.01912" \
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
            "0.0424349, 0.185344, 0.284101, 0.447307, 0.720501, 1.17577, 1.93451", \
            "0.062236, 0.20824, 0.306954, 0.470139, 0.74333, 1.1986, 1.95734", \
            "0.0681932, 0.23262, 0.331356, 0.494578, 0.767768, 1.22304, 1.98178", \
            "0.0629236, 0.280892, 0.380247, 0.543761, 0.817103, 1.27242, 2.03117", \
            "0.0216108, 0.344758, 0.47197, 0.641386, 0.915676, 1.37129, 2.1303", \
            "-0.112767, 0.381627, 0.568833, 0.804883, 1.10892, 1.56766, 2.32779", \
            "-0.46745, 0.30662, 0.59086, 0.943032, 1.38615, 1.94559, 2.71832" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0394992, 0.242314, 0.38373, 0.617799, 1.00989, 1.66347, 2.75284", \
            "0.0526636, 0.241973, 0.383528, 0.617701, 1.00984, 1.66344, 2.75283", \
            "0.070898, 0.24364, 0.3835, 0.617651, 1.0098, 1.66343, 2.75282", \
            "0.0994856, 0.268696, 0.392504, 0.617871, 1.00993, 1.66342, 2.75281", \
            "0.148477, 0.35266, 0.455365, 0.649438, 1.01403, 1.6638, 2.75292", \
            "0.230863, 0.504457, 0.625353, 0.795435, 1.10306, 1.68744, 2.75432", \
            "0.369066, 0.754135, 0.913026, 1.1275, 1.42879, 1.91055, 2.84452" \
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
            "0.0408678, 0.182793, 0.281491, 0.444699, 0.717944, 1.1733, 1.93217", \
            "0.0617097, 0.207589, 0.306231, 0.469356, 0.742492, 1.19771, 1.95641", \
            "0.0675129, 0.232093, 0.330822, 0.494015, 0.767156, 1.2224, 1.98109", \
            "0.0620822, 0.280445, 0.379783, 0.543295, 0.816598, 1.2719, 2.03062", \
            "0.0205155, 0.344187, 0.471418, 0.640834, 0.915091, 1.37089, 2.12979", \
            "-0.114258, 0.380949, 0.568208, 0.80436, 1.10846, 1.5669, 2.32721", \
            "-0.469511, 0.305749, 0.590158, 0.942385, 1.38547, 1.94514, 2.71805" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383953, 0.241756, 0.383455, 0.617779, 1.01009, 1.66385, 2.75337", \
            "0.0529766, 0.241652, 0.383224, 0.61743, 1.0096, 1.66323, 2.75264", \
            "0.0711076, 0.243665, 0.383325, 0.617494, 1.00964, 1.66325, 2.75264", \
            "0.0999207, 0.269028, 0.392531, 0.617845, 1.00983, 1.66333, 2.75271", \
            "0.149132, 0.352829, 0.455359, 0.649303, 1.0141, 1.66389, 2.75297", \
            "0.231882, 0.504784, 0.625658, 0.795498, 1.10342, 1.68619, 2.75387", \
            "0.37062, 0.75461, 0.913576, 1.12841, 1.42823, 1.91258, 2.8424" \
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
            "0.0416045, 0.197491, 0.305662, 0.484473, 0.783814, 1.28267, 2.11407", \
            "0.0549764, 0.215061, 0.323189, 0.50196, 0.801285, 1.30013, 2.13153", \
            "0.0543075, 0.232611, 0.340694, 0.519423, 0.818696, 1.31752, 2.1489", \
            "0.0372418, 0.267288, 0.375936, 0.554561, 0.853738, 1.35249, 2.18381", \
            "-0.0246948, 0.301438, 0.438458, 0.624966, 0.924266, 1.42277, 2.25392", \
            "-0.193557, 0.28649, 0.479426, 0.729846, 1.06384, 1.56372, 2.39455", \
            "-0.603392, 0.118893, 0.401074, 0.760045, 1.2239, 1.82969, 2.67614" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0503367, 0.269277, 0.420816, 0.671377, 1.09088, 1.79003, 2.95527", \
            "0.0645482, 0.269308, 0.420883, 0.671408, 1.09091, 1.79005, 2.95528", \
            "0.0766775, 0.271694, 0.42091, 0.671481, 1.09097, 1.79009, 2.9553", \
            "0.099771, 0.297628, 0.431504, 0.671845, 1.0912, 1.7902, 2.95536", \
            "0.143608, 0.376372, 0.495173, 0.706395, 1.09719, 1.79064, 2.95572", \
            "0.21761, 0.512154, 0.650746, 0.852356, 1.1906, 1.81881, 2.95681", \
            "0.340269, 0.741184, 0.914254, 1.1547, 1.50493, 2.05191, 3.06155" \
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
            "0.0173123, 0.0173123, 0.0173123, 0.0173123, 0.0173123, 0.0173123, 0.0173123", \
            "0.0608922, 0.0608922, 0.0608922, 0.0608922, 0.0608922, 0.0608922, 0.0608922", \
            "0.0899701, 0.0899701, 0.0899701, 0.0899701, 0.0899701, 0.0899701, 0.0899701", \
            "0.142728, 0.142728, 0.142728, 0.142728, 0.142728, 0.142728, 0.142728", \
            "0.243496, 0.243496, 0.243496, 0.243496, 0.243496, 0.243496, 0.243496", \
            "0.444469, 0.444469, 0.444469, 0.444469, 0.444469, 0.444469, 0.444469", \
            "0.850505, 0.850505, 0.850505, 0.850505, 0.850505, 0.850505, 0.850505" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0173123, 0.0173123, 0.0173123, 0.0173123, 0.0173123, 0.0173123, 0.0173123", \
            "0.0608922, 0.0608922, 0.0608922, 0.0608922, 0.0608922, 0.0608922, 0.0608922", \
            "0.0899701, 0.0899701, 0.0899701, 0.0899701, 0.0899701, 0.0899701, 0.0899701", \
            "0.142728, 0.142728, 0.142728, 0.142728, 0.142728, 0.142728, 0.142728", \
            "0.243496, 0.243496, 0.243496, 0.243496, 0.243496, 0.243496, 0.243496", \
            "0.444469, 0.444469, 0.444469, 0.444469, 0.444469, 0.444469, 0.444469", \
            "0.850505, 0.850505, 0.850505, 0.850505, 0.850505, 0.850505, 0.850505" \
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
            "0.0155045, 0.0155045, 0.0155045, 0.0155045, 0.0155045, 0.0155045, 0.0155045", \
            "0.0567691, 0.0567691, 0.0567691, 0.0567691, 0.0567691, 0.0567691, 0.0567691", \
            "0.0885943, 0.0885943, 0.0885943, 0.0885943, 0.0885943, 0.0885943, 0.0885943", \
            "0.141247, 0.141247, 0.141247, 0.141247, 0.141247, 0.141247, 0.141247", \
            "0.241088, 0.241088, 0.241088, 0.241088, 0.241088, 0.241088, 0.241088", \
            "0.442801, 0.442801, 0.442801, 0.442801, 0.442801, 0.442801, 0.442801", \
            "0.846229, 0.846229, 0.846229, 0.846229, 0.846229, 0.846229, 0.846229" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155045, 0.0155045, 0.0155045, 0.0155045, 0.0155045, 0.0155045, 0.0155045", \
            "0.0567691, 0.0567691, 0.0567691, 0.0567691, 0.0567691, 0.0567691, 0.0567691", \
            "0.0885943, 0.0885943, 0.0885943, 0.0885943, 0.0885943, 0.0885943, 0.0885943", \
            "0.141247, 0.141247, 0.141247, 0.141247, 0.141247, 0.141247, 0.141247", \
            "0.241088, 0.241088, 0.241088, 0.241088, 0.241088, 0.241088, 0.241088", \
            "0.442801, 0.442801, 0.442801, 0.442801, 0.442801, 0.442801, 0.442801", \
            "0.846229, 0.846229, 0.846229, 0.846229, 0.846229, 0.846229, 0.846229" \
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
            "0.0192174, 0.0192174, 0.0192174, 0.0192174, 0.0192174, 0.0192174, 0.0192174", \
            "0.0805113, 0.0805113, 0.0805113, 0.0805113, 0.0805113, 0.0805113, 0.0805113", \
            "0.101982, 0.101982, 0.101982, 0.101982, 0.101982, 0.101982, 0.101982", \
            "0.151613, 0.151613, 0.151613, 0.151613, 0.151613, 0.151613, 0.151613", \
            "0.263896, 0.263896, 0.263896, 0.263896, 0.263896, 0.263896, 0.263896", \
            "0.490071, 0.490071, 0.490071, 0.490071, 0.490071, 0.490071, 0.490071", \
            "0.946314, 0.946314, 0.946314, 0.946314, 0.946314, 0.946314, 0.946314" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192174, 0.0192174, 0.0192174, 0.0192174, 0.0192174, 0.0192174, 0.0192174", \
            "0.0805113, 0.0805113, 0.0805113, 0.0805113, 0.0805113, 0.0805113, 0.0805113", \
            "0.101982, 0.101982, 0.101982, 0.101982, 0.101982, 0.101982, 0.101982", \
            "0.151613, 0.151613, 0.151613, 0.151613, 0.151613, 0.151613, 0.151613", \
            "0.263896, 0.263896, 0.263896, 0.263896, 0.263896, 0.263896, 0.263896", \
            "0.490071, 0.490071, 0.490071, 0.490071, 0.490071, 0.490071, 0.490071", \
            "0.946314, 0.946314, 0.946314, 0.946314, 0.946314, 0.946314, 0.946314" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0429051, 0.0449774, 0.0451717, 0.0453179, 0.045433, 0.0455246, 0.0456035", \
            "0.0403506, 0.0430862, 0.0436575, 0.044106, 0.0444392, 0.044678, 0.0448502", \
            "0.0420785, 0.0430864, 0.0435342, 0.0439457, 0.0442791, 0.044533, 0.0447209", \
            "0.0492017, 0.0461034, 0.0456701, 0.0453994, 0.0452228, 0.0451132, 0.0450544", \
            "0.0681624, 0.0583283, 0.0554561, 0.0528577, 0.0506515, 0.0489014, 0.0475793", \
            "0.11101, 0.0923683, 0.0853271, 0.0777666, 0.0701494, 0.0634828, 0.0580907", \
            "0.200776, 0.172825, 0.160002, 0.144615, 0.127407, 0.109628, 0.0931603" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0429051, 0.0449774, 0.0451717, 0.0453179, 0.045433, 0.0455246, 0.0456035", \
            "0.0403506, 0.0430862, 0.0436575, 0.044106, 0.0444392, 0.044678, 0.0448502", \
            "0.0420785, 0.0430864, 0.0435342, 0.0439457, 0.0442791, 0.044533, 0.0447209", \
            "0.0492017, 0.0461034, 0.0456701, 0.0453994, 0.0452228, 0.0451132, 0.0450544", \
            "0.0681624, 0.0583283, 0.0554561, 0.0528577, 0.0506515, 0.0489014, 0.0475793", \
            "0.11101, 0.0923683, 0.0853271, 0.0777666, 0.0701494, 0.0634828, 0.0580907", \
            "0.200776, 0.172825, 0.160002, 0.144615, 0.127407, 0.109628, 0.0931603" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0325251, 0.0350837, 0.0353164, 0.0354783, 0.0355908, 0.0356703, 0.0357282", \
            "0.0301691, 0.0333591, 0.0340687, 0.0346261, 0.035033, 0.0353126, 0.0355003", \
            "0.0323498, 0.0334032, 0.0339602, 0.0344725, 0.0348862, 0.0351936, 0.0354054", \
            "0.0398776, 0.0364358, 0.0360389, 0.0358541, 0.0357691, 0.03574, 0.0357334", \
            "0.0584204, 0.0482619, 0.0454147, 0.042834, 0.0408051, 0.0392175, 0.0380231", \
            "0.0985834, 0.0802906, 0.0734488, 0.0661432, 0.0589356, 0.052635, 0.047598", \
            "0.181547, 0.15492, 0.142746, 0.128113, 0.111832, 0.0952527, 0.0798369" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0325251, 0.0350837, 0.0353164, 0.0354783, 0.0355908, 0.0356703, 0.0357282", \
            "0.0301691, 0.0333591, 0.0340687, 0.0346261, 0.035033, 0.0353126, 0.0355003", \
            "0.0323498, 0.0334032, 0.0339602, 0.0344725, 0.0348862, 0.0351936, 0.0354054", \
            "0.0398776, 0.0364358, 0.0360389, 0.0358541, 0.0357691, 0.03574, 0.0357334", \
            "0.0584204, 0.0482619, 0.0454147, 0.042834, 0.0408051, 0.0392175, 0.0380231", \
            "0.0985834, 0.0802906, 0.0734488, 0.0661432, 0.0589356, 0.052635, 0.047598", \
            "0.181547, 0.15492, 0.142746, 0.128113, 0.111832, 0.0952527, 0.0798369" \
          );
        }
      }
    }
  }
  cell (bf33_c2_1) {
    area : 36.288;
    cell_leakage_power : 147.63;
    leakage_power () {
      value : 118.222;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 146.535;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 207.599;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 141.641;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 160.82;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 110.962;
      when : "A&B&Y";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00760682;
      rise_capacitance : 0.00761208;
      fall_capacitance : 0.00760156;
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00831844;
      rise_capacitance : 0.00834149;
      fall_capacitance : 0.00829539;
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
            "0.192003, 0.344579, 0.444318, 0.608129, 0.881623, 1.33702, 2.09583", \
            "0.214634, 0.367106, 0.466991, 0.630879, 0.904339, 1.35965, 2.11838", \
            "0.235055, 0.386649, 0.486677, 0.650751, 0.92436, 1.37974, 2.13847", \
            "0.263222, 0.414977, 0.515098, 0.679444, 0.953374, 1.40892, 2.16769", \
            "0.28047, 0.432877, 0.533363, 0.698384, 0.972738, 1.42865, 2.1876", \
            "0.247889, 0.405279, 0.50532, 0.670028, 0.94492, 1.40195, 2.16155", \
            "0.082318, 0.253786, 0.354332, 0.518839, 0.794238, 1.25202, 2.0132" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0667182, 0.261073, 0.401002, 0.634325, 1.0262, 1.67975, 2.76911", \
            "0.0667571, 0.261067, 0.400969, 0.634303, 1.02619, 1.67975, 2.76911", \
            "0.0666825, 0.261037, 0.400975, 0.634218, 1.02616, 1.67973, 2.7691", \
            "0.0697946, 0.262061, 0.401447, 0.634547, 1.02627, 1.67978, 2.76909", \
            "0.0754524, 0.265179, 0.403766, 0.636334, 1.02759, 1.68019, 2.76938", \
            "0.0879131, 0.270498, 0.406696, 0.637905, 1.02978, 1.68258, 2.77107", \
            "0.108102, 0.285411, 0.416643, 0.644196, 1.03436, 1.68633, 2.77432" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.246734, 0.381644, 0.457876, 0.578101, 0.775526, 1.10286, 1.64775", \
            "0.26522, 0.399792, 0.476028, 0.596221, 0.793604, 1.12089, 1.66574", \
            "0.283834, 0.418232, 0.49458, 0.614812, 0.812219, 1.1395, 1.68434", \
            "0.322947, 0.456855, 0.533283, 0.653653, 0.85112, 1.17843, 1.72324", \
            "0.376127, 0.513472, 0.591577, 0.712783, 0.910511, 1.23792, 1.78261", \
            "0.439027, 0.58092, 0.658957, 0.781243, 0.981172, 1.31036, 1.85554", \
            "0.496622, 0.653218, 0.734118, 0.858245, 1.05884, 1.38912, 1.93775" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0636379, 0.1962, 0.286965, 0.440241, 0.70196, 1.14313, 1.8813", \
            "0.0637067, 0.196404, 0.28705, 0.440261, 0.701972, 1.14313, 1.88131", \
            "0.0637291, 0.196728, 0.287279, 0.440376, 0.701961, 1.1431, 1.8813", \
            "0.0658409, 0.197611, 0.287949, 0.441047, 0.70226, 1.14328, 1.88129", \
            "0.0735331, 0.204944, 0.294139, 0.445298, 0.704975, 1.14398, 1.88185", \
            "0.0877088, 0.213111, 0.300427, 0.451606, 0.711204, 1.15072, 1.88484", \
            "0.11076, 0.234662, 0.317676, 0.462436, 0.717775, 1.15714, 1.89294" \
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
            "0.182637, 0.33698, 0.437609, 0.602169, 0.876313, 1.33223, 2.09142", \
            "0.192971, 0.347678, 0.448363, 0.61297, 0.887163, 1.34312, 2.10233", \
            "0.203498, 0.357777, 0.458491, 0.623174, 0.897448, 1.35346, 2.11272", \
            "0.214144, 0.37031, 0.471136, 0.63599, 0.910334, 1.36647, 2.12577", \
            "0.209193, 0.368386, 0.469478, 0.634937, 0.909547, 1.36585, 2.12534", \
            "0.149107, 0.31609, 0.417258, 0.582585, 0.857877, 1.31487, 2.07497", \
            "-0.0517326, 0.131282, 0.23427, 0.399911, 0.676234, 1.13498, 1.89592" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0666909, 0.261025, 0.40096, 0.634305, 1.02619, 1.67975, 2.76911", \
            "0.0666559, 0.260962, 0.400854, 0.634238, 1.02616, 1.67973, 2.7691", \
            "0.0672289, 0.261141, 0.400968, 0.63426, 1.02617, 1.67974, 2.76911", \
            "0.0713446, 0.262904, 0.401848, 0.634723, 1.02631, 1.67984, 2.76917", \
            "0.078978, 0.266957, 0.404836, 0.63649, 1.02778, 1.68012, 2.7694", \
            "0.0927598, 0.275547, 0.410193, 0.640029, 1.03025, 1.68284, 2.77145", \
            "0.114532, 0.294676, 0.423996, 0.648929, 1.03724, 1.68826, 2.77612" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.245841, 0.381597, 0.458196, 0.578853, 0.776701, 1.10438, 1.64954", \
            "0.257929, 0.393748, 0.470394, 0.591085, 0.788956, 1.11666, 1.66185", \
            "0.267804, 0.40327, 0.479986, 0.600718, 0.798617, 1.12635, 1.67156", \
            "0.284978, 0.421173, 0.498041, 0.618822, 0.816733, 1.14441, 1.68958", \
            "0.304677, 0.445565, 0.523985, 0.646075, 0.844419, 1.17222, 1.71733", \
            "0.317261, 0.467245, 0.547676, 0.671462, 0.871619, 1.20128, 1.74685", \
            "0.288808, 0.457316, 0.54381, 0.673144, 0.878089, 1.21049, 1.75892" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0636286, 0.196042, 0.286789, 0.440108, 0.701895, 1.14311, 1.88129", \
            "0.0637003, 0.196243, 0.286862, 0.440103, 0.70188, 1.1431, 1.88129", \
            "0.063785, 0.196589, 0.28719, 0.440218, 0.701909, 1.14309, 1.8813", \
            "0.0680451, 0.198359, 0.288529, 0.441299, 0.702437, 1.14332, 1.88134", \
            "0.0747353, 0.205945, 0.294919, 0.445544, 0.705457, 1.14425, 1.88172", \
            "0.0888657, 0.219259, 0.305464, 0.454011, 0.710913, 1.14945, 1.8857", \
            "0.112307, 0.247215, 0.331519, 0.475213, 0.726929, 1.16031, 1.89246" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0837346, 0.0862192, 0.0869684, 0.0875635, 0.0880033, 0.0883204, 0.0885509", \
            "0.0815803, 0.084014, 0.0848121, 0.0854546, 0.0859295, 0.0862642, 0.0865067", \
            "0.0813497, 0.0833676, 0.0841989, 0.0849124, 0.0854507, 0.0858372, 0.0861118", \
            "0.0829941, 0.0839827, 0.0847071, 0.0854187, 0.0860125, 0.086447, 0.0867605", \
            "0.088819, 0.0880634, 0.0884633, 0.0890323, 0.0896082, 0.0901461, 0.0905418", \
            "0.102565, 0.100129, 0.10005, 0.100329, 0.10072, 0.101189, 0.1017", \
            "0.128476, 0.125456, 0.125561, 0.126479, 0.127691, 0.128281, 0.128598" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0837346, 0.0862192, 0.0869684, 0.0875635, 0.0880033, 0.0883204, 0.0885509", \
            "0.0815803, 0.084014, 0.0848121, 0.0854546, 0.0859295, 0.0862642, 0.0865067", \
            "0.0813497, 0.0833676, 0.0841989, 0.0849124, 0.0854507, 0.0858372, 0.0861118", \
            "0.0829941, 0.0839827, 0.0847071, 0.0854187, 0.0860125, 0.086447, 0.0867605", \
            "0.088819, 0.0880634, 0.0884633, 0.0890323, 0.0896082, 0.0901461, 0.0905418", \
            "0.102565, 0.100129, 0.10005, 0.100329, 0.10072, 0.101189, 0.1017", \
            "0.128476, 0.125456, 0.125561, 0.126479, 0.127691, 0.128281, 0.128598" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0877171, 0.0900528, 0.0903636, 0.0904701, 0.0904617, 0.0904237, 0.0904022", \
            "0.0884445, 0.0905659, 0.0909674, 0.0911157, 0.0910926, 0.0910092, 0.0909391", \
            "0.088197, 0.0899292, 0.090456, 0.0907525, 0.0908288, 0.0907946, 0.0907388", \
            "0.0887751, 0.0896092, 0.0901713, 0.0906238, 0.0908739, 0.0909364, 0.0909222", \
            "0.0931722, 0.0923874, 0.0927271, 0.0931453, 0.0934953, 0.0937368, 0.0938126", \
            "0.105518, 0.102622, 0.102377, 0.102437, 0.102643, 0.102889, 0.103117", \
            "0.130413, 0.126279, 0.125757, 0.12588, 0.126289, 0.126525, 0.126648" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0877171, 0.0900528, 0.0903636, 0.0904701, 0.0904617, 0.0904237, 0.0904022", \
            "0.0884445, 0.0905659, 0.0909674, 0.0911157, 0.0910926, 0.0910092, 0.0909391", \
            "0.088197, 0.0899292, 0.090456, 0.0907525, 0.0908288, 0.0907946, 0.0907388", \
            "0.0887751, 0.0896092, 0.0901713, 0.0906238, 0.0908739, 0.0909364, 0.0909222", \
            "0.0931722, 0.0923874, 0.0927271, 0.0931453, 0.0934953, 0.0937368, 0.0938126", \
            "0.105518, 0.102622, 0.102377, 0.102437, 0.102643, 0.102889, 0.103117", \
            "0.130413, 0.126279, 0.125757, 0.12588, 0.126289, 0.126525, 0.126648" \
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

/* mfab library at ss, joined by char/library.tcl from 4 cell files */
library (mfab_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (ss) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : ss;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  lu_table_template (delay_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1");
  }
  power_lut_template (energy_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1");
  }
  lu_table_template (delay_mmff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
  }
  power_lut_template (energy_mmff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2, 0.6");
    index_2 ("0.02, 0.2, 0.6");
  }
  cell (mfab_inv_1) {
    area : 4.8384;
    cell_leakage_power : 286.124;
    leakage_power () {
      value : 122.353;
      when : "!A";
    }
    leakage_power () {
      value : 449.895;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00314951;
      rise_capacitance : 0.00314839;
      fall_capacitance : 0.00314951;
      max_transition : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.0892202;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_x1) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1");
          values ( \
              "0.0211409, 0.0306679, 0.0491432, 0.0856962, 0.154028, 0.267831, 0.472607", \
              "0.0289053, 0.0385394, 0.0572675, 0.0940573, 0.162537, 0.276416, 0.481235", \
              "0.0435648, 0.0540911, 0.0727621, 0.109655, 0.178291, 0.292281, 0.497164", \
              "0.0605373, 0.0770048, 0.0999869, 0.136807, 0.20547, 0.319507, 0.52451", \
              "0.0793001, 0.103412, 0.137046, 0.182509, 0.251131, 0.365158, 0.570132", \
              "0.0992736, 0.132729, 0.180019, 0.244015, 0.32456, 0.438542, 0.643366", \
              "0.118049, 0.161221, 0.223478, 0.308431, 0.415433, 0.539744, 0.744534" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1");
          values ( \
              "0.0179771, 0.0310061, 0.0570728, 0.10921, 0.206951, 0.369853, 0.663032", \
              "0.0179756, 0.0309987, 0.0570727, 0.109207, 0.206939, 0.369854, 0.662924", \
              "0.0245977, 0.0339523, 0.0573097, 0.10921, 0.206974, 0.369865, 0.662975", \
              "0.0392176, 0.0485575, 0.0657484, 0.110644, 0.206933, 0.369903, 0.663031", \
              "0.0586228, 0.0718345, 0.0908339, 0.125533, 0.209765, 0.369859, 0.662994", \
              "0.0838035, 0.102495, 0.128681, 0.16474, 0.232291, 0.374454, 0.662925", \
              "0.112118, 0.137725, 0.172611, 0.219791, 0.282257, 0.402418, 0.666322" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1");
          values ( \
              "0.0191991, 0.0272944, 0.043078, 0.0743602, 0.132851, 0.230259, 0.405583", \
              "0.027245, 0.0355136, 0.0514965, 0.0829549, 0.141563, 0.239031, 0.414401", \
              "0.0419141, 0.0515284, 0.0675302, 0.0990392, 0.157663, 0.255219, 0.430635", \
              "0.0592616, 0.0742936, 0.0952354, 0.12706, 0.185695, 0.283079, 0.458494", \
              "0.0794137, 0.101481, 0.132176, 0.173634, 0.232751, 0.330124, 0.505162", \
              "0.102214, 0.132973, 0.176183, 0.234698, 0.308207, 0.405694, 0.580632", \
              "0.125097, 0.165126, 0.222139, 0.300087, 0.39787, 0.509949, 0.684776" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1");
          values ( \
              "0.0144216, 0.0249026, 0.0458581, 0.0877751, 0.166376, 0.297373, 0.533102", \
              "0.0144777, 0.0248941, 0.0458583, 0.0877658, 0.166373, 0.29737, 0.533173", \
              "0.0212906, 0.0282343, 0.0463509, 0.0877514, 0.166375, 0.297376, 0.533176", \
              "0.0348497, 0.0425585, 0.0554701, 0.0899267, 0.166376, 0.297375, 0.53314", \
              "0.0533627, 0.064594, 0.0801934, 0.106058, 0.170562, 0.297343, 0.533134", \
              "0.0780181, 0.0943246, 0.11614, 0.145867, 0.195425, 0.304434, 0.533108", \
              "0.106178, 0.128604, 0.15838, 0.197583, 0.247545, 0.335596, 0.539749" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x1) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1");
          values ( \
              "0.00324295, 0.00329535, 0.00332756, 0.00334585, 0.0033548, 0.0033593, 0.00336119", \
              "0.00309205, 0.00316881, 0.00324184, 0.0032953, 0.00332609, 0.00334239, 0.00335152", \
              "0.00302097, 0.00307658, 0.00315163, 0.00322744, 0.00328288, 0.00331601, 0.00333608", \
              "0.00301917, 0.00304252, 0.00309075, 0.00316016, 0.00322946, 0.00327904, 0.00331311", \
              "0.00308387, 0.00307724, 0.00308544, 0.00312197, 0.00318044, 0.00323678, 0.00328241", \
              "0.00324443, 0.00319843, 0.00316169, 0.00314698, 0.00316656, 0.00320721, 0.00325369", \
              "0.00351052, 0.00342186, 0.00333145, 0.00325745, 0.00321772, 0.00321892, 0.00324502" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1");
          values ( \
              "-0.000434019, -0.000388928, -0.000362557, -0.000348107, -0.000341576, -0.000337947, -0.0003356", \
              "-0.0005857, -0.000505814, -0.000437152, -0.000390049, -0.00036441, -0.00035109, -0.000343349", \
              "-0.000669855, -0.000604484, -0.000523473, -0.000449802, -0.000400651, -0.000372413, -0.000355745", \
              "-0.00068108, -0.000649139, -0.000590611, -0.000513935, -0.000447141, -0.000403256, -0.000374175", \
              "-0.000615008, -0.00061981, -0.000602628, -0.000555299, -0.000491623, -0.000438031, -0.000397658", \
              "-0.000445526, -0.000490618, -0.000525436, -0.000532329, -0.000504624, -0.000461622, -0.000418606", \
              "-0.00016465, -0.000252024, -0.000343761, -0.000416985, -0.00045049, -0.000445065, -0.000419893" \
          );
        }
      }
    }
  }
  cell (mfab_tap) {
    area : 3.2256;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (mfab_fill_1) {
    area : 1.6128;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (mfab_mmff_1) {
    area : 45.1584;
    cell_leakage_power : 1802.61;
    leakage_power () {
      value : 1758.38;
      when : "!CLK&!D&!MA&!MB";
    }
    leakage_power () {
      value : 1732.26;
      when : "!CLK&!D&!MA&MB";
    }
    leakage_power () {
      value : 1716.37;
      when : "!CLK&!D&MA&!MB";
    }
    leakage_power () {
      value : 1690.24;
      when : "!CLK&!D&MA&MB";
    }
    leakage_power () {
      value : 1841.38;
      when : "!CLK&D&!MA&!MB";
    }
    leakage_power () {
      value : 1815.26;
      when : "!CLK&D&!MA&MB";
    }
    leakage_power () {
      value : 1799.36;
      when : "!CLK&D&MA&!MB";
    }
    leakage_power () {
      value : 1773.24;
      when : "!CLK&D&MA&MB";
    }
    leakage_power () {
      value : 1831.98;
      when : "CLK&!D&!MA&!MB";
    }
    leakage_power () {
      value : 1789.97;
      when : "CLK&!D&!MA&MB";
    }
    leakage_power () {
      value : 1805.86;
      when : "CLK&!D&MA&!MB";
    }
    leakage_power () {
      value : 1763.84;
      when : "CLK&!D&MA&MB";
    }
    leakage_power () {
      value : 1914.98;
      when : "CLK&D&!MA&!MB";
    }
    leakage_power () {
      value : 1872.96;
      when : "CLK&D&!MA&MB";
    }
    leakage_power () {
      value : 1888.86;
      when : "CLK&D&MA&!MB";
    }
    leakage_power () {
      value : 1846.84;
      when : "CLK&D&MA&MB";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    statetable ("CLK D MA MB", "IQ") {
      table : "R L L - : - : L, R H L - : - : H, R - H - : - : N, F L - L : - : L, F H - L : - : H, F - - H : - : N, L - - - : - : N, H - - - : - : N";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00196591;
      rise_capacitance : 0.00196564;
      fall_capacitance : 0.00196591;
      max_transition : 0.6;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!MA";
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "-0.30375, -0.365625, -0.448125", \
              "-0.201875, -0.264375, -0.3475", \
              "0.0875, 0.021875, -0.065625" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "-0.1875, -0.25375, -0.346875", \
              "-0.075, -0.14125, -0.231875", \
              "0.2125, 0.144375, 0.05125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!MA";
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "0.566875, 0.645, 0.795625", \
              "0.51375, 0.589375, 0.736875", \
              "0.7825, 0.834375, 0.904375" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "0.460625, 0.534375, 0.6775", \
              "0.5325, 0.5875, 0.6625", \
              "0.813125, 0.86625, 0.938125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        when : "!MB";
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "-0.53625, -0.6225, -0.7875", \
              "-0.436875, -0.524375, -0.690625", \
              "-0.15875, -0.249375, -0.421875" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "-0.425, -0.51375, -0.6825", \
              "-0.309375, -0.399375, -0.570625", \
              "-0.03125, -0.123125, -0.298125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        when : "!MB";
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "0.71625, 0.7975, 0.955625", \
              "0.71125, 0.790625, 0.9425", \
              "0.983125, 1.05937, 1.20625" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "0.6475, 0.728125, 0.883125", \
              "0.744375, 0.82375, 0.97625", \
              "1.0175, 1.095, 1.2425" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00393047;
      rise_capacitance : 0.00393047;
      fall_capacitance : 0.0039031;
      max_transition : 0.6;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values (0.410156);
        }
        fall_constraint (scalar) {
          values (0.467578);
        }
      }
    }
    pin (MA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00133217;
      rise_capacitance : 0.00133134;
      fall_capacitance : 0.00133217;
      max_transition : 0.6;
    }
    pin (MB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00142605;
      rise_capacitance : 0.00142563;
      fall_capacitance : 0.00142605;
      max_transition : 0.6;
    }
    pin (Q) {
      direction : output;
      internal_node : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.0376853;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "!MA";
        cell_rise (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.458391, 0.478798, 0.513351, 0.567538, 0.675507, 0.838246, 1.10643", \
              "0.464598, 0.484999, 0.519533, 0.573751, 0.681658, 0.844468, 1.11266", \
              "0.476804, 0.497199, 0.531763, 0.585979, 0.693794, 0.856653, 1.12484", \
              "0.497105, 0.517514, 0.55209, 0.606346, 0.714017, 0.876936, 1.14513", \
              "0.526178, 0.546577, 0.581197, 0.6355, 0.742838, 0.905939, 1.17413", \
              "0.561108, 0.581496, 0.616142, 0.670637, 0.777541, 0.940726, 1.20905", \
              "0.598385, 0.618813, 0.653477, 0.708073, 0.815133, 0.977691, 1.24638" \
          );
        }
        rise_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0381325, 0.0579271, 0.0995544, 0.173321, 0.326504, 0.555367, 0.934658", \
              "0.0381242, 0.0579473, 0.0995307, 0.173289, 0.326486, 0.555352, 0.93489", \
              "0.0381487, 0.0579218, 0.099582, 0.173236, 0.326437, 0.555284, 0.934851", \
              "0.0381249, 0.0579682, 0.0996252, 0.173161, 0.326383, 0.555061, 0.935222", \
              "0.0381252, 0.0580211, 0.0996971, 0.173039, 0.326266, 0.554721, 0.935311", \
              "0.0381374, 0.0579625, 0.099878, 0.173053, 0.326053, 0.554485, 0.935661", \
              "0.0381422, 0.0581181, 0.100014, 0.173393, 0.32575, 0.55411, 0.935379" \
          );
        }
        cell_fall (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.426836, 0.449496, 0.4848, 0.535831, 0.633397, 0.772104, 1.00729", \
              "0.433045, 0.455671, 0.490968, 0.541979, 0.639564, 0.778315, 1.01345", \
              "0.445163, 0.467814, 0.503084, 0.554065, 0.651673, 0.790522, 1.02559", \
              "0.46531, 0.487969, 0.523243, 0.574171, 0.671723, 0.810748, 1.04575", \
              "0.494029, 0.516686, 0.551917, 0.602727, 0.700099, 0.839711, 1.07444", \
              "0.528322, 0.550986, 0.586213, 0.636861, 0.733434, 0.874787, 1.10864", \
              "0.565176, 0.587922, 0.623147, 0.673719, 0.769474, 0.912637, 1.14544" \
          );
        }
        fall_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0454711, 0.062947, 0.0975409, 0.158721, 0.280239, 0.470292, 0.788979", \
              "0.045434, 0.0629343, 0.0975147, 0.158673, 0.28027, 0.470327, 0.788957", \
              "0.0454669, 0.0629002, 0.0974732, 0.158628, 0.280313, 0.470381, 0.788928", \
              "0.0454796, 0.0629006, 0.0974108, 0.158472, 0.280411, 0.470482, 0.788767", \
              "0.0454919, 0.0628985, 0.0972524, 0.158035, 0.280669, 0.470696, 0.789054", \
              "0.0455579, 0.0628752, 0.0971691, 0.15714, 0.281379, 0.470929, 0.789781", \
              "0.0455257, 0.0630445, 0.0971458, 0.156486, 0.28232, 0.470939, 0.790928" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "!MA";
        rise_power (energy_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0329322, 0.0329746, 0.0330134, 0.0330377, 0.0330491, 0.0323819, 0.0306946", \
              "0.0328313, 0.0328746, 0.0329127, 0.0329357, 0.0329475, 0.0322621, 0.0305696", \
              "0.0326746, 0.0327204, 0.0327637, 0.0327828, 0.0327977, 0.0320712, 0.0303776", \
              "0.0324599, 0.0325067, 0.0325484, 0.0325726, 0.032587, 0.0317956, 0.0301039", \
              "0.0188977, 0.0189404, 0.0189826, 0.0190105, 0.0190271, 0.0314244, 0.0297333", \
              "0.0234374, 0.0234833, 0.0235302, 0.0235533, 0.0231249, 0.0182126, 0.0293705", \
              "0.0261064, 0.0261517, 0.0261873, 0.0262187, 0.0251654, 0.0217261, 0.0156814" \
          );
        }
        fall_power (energy_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0371581, 0.0372371, 0.0372959, 0.0373088, 0.0373079, 0.0364901, 0.0344407", \
              "0.0370612, 0.0371382, 0.0371982, 0.0372113, 0.0372102, 0.0363651, 0.0343156", \
              "0.0369119, 0.0369919, 0.0370502, 0.0370636, 0.0370627, 0.0361702, 0.0341201", \
              "0.0367097, 0.0367903, 0.0368476, 0.0368623, 0.036859, 0.0358879, 0.0338368", \
              "0.0231887, 0.0232682, 0.0233299, 0.0233345, 0.0233334, 0.0355127, 0.0334579", \
              "0.0277318, 0.027826, 0.0278706, 0.027901, 0.0274156, 0.022276, 0.0330818", \
              "0.0304364, 0.0305191, 0.0305754, 0.0305913, 0.0294133, 0.0257682, 0.0193545" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        when : "!MB";
        cell_rise (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.675865, 0.696335, 0.730815, 0.785287, 0.89472, 1.0563, 1.3246", \
              "0.683733, 0.704189, 0.738688, 0.793148, 0.90258, 1.06418, 1.3324", \
              "0.699154, 0.719614, 0.754089, 0.808561, 0.917988, 1.07957, 1.34788", \
              "0.726565, 0.747031, 0.781502, 0.835971, 0.945411, 1.10697, 1.37524", \
              "0.772984, 0.793448, 0.827923, 0.882406, 0.991831, 1.15346, 1.42161", \
              "0.844156, 0.864636, 0.899104, 0.953646, 1.06307, 1.22462, 1.49281", \
              "0.919842, 0.940283, 0.974774, 1.02919, 1.13864, 1.30025, 1.56865" \
          );
        }
        rise_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.038284, 0.0580527, 0.0997574, 0.175074, 0.327411, 0.555269, 0.934191", \
              "0.0383189, 0.0580582, 0.0997644, 0.17507, 0.327499, 0.555345, 0.934016", \
              "0.0382751, 0.0580571, 0.0997892, 0.175059, 0.327311, 0.55535, 0.934234", \
              "0.0382678, 0.0581176, 0.0998289, 0.175075, 0.32733, 0.555316, 0.93379", \
              "0.0382734, 0.0580938, 0.0998339, 0.175104, 0.327554, 0.555718, 0.933811", \
              "0.0382892, 0.0580601, 0.0998795, 0.175175, 0.327583, 0.556414, 0.933953", \
              "0.0382704, 0.0580807, 0.0998071, 0.17498, 0.327273, 0.556719, 0.935878" \
          );
        }
        cell_fall (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.644616, 0.667405, 0.703143, 0.754947, 0.850306, 0.989566, 1.2249", \
              "0.652467, 0.675264, 0.711005, 0.762813, 0.858171, 0.997429, 1.23275", \
              "0.667901, 0.69067, 0.726409, 0.778224, 0.873579, 1.01283, 1.24814", \
              "0.695278, 0.718091, 0.753811, 0.805628, 0.900956, 1.04022, 1.27554", \
              "0.741611, 0.76448, 0.800214, 0.852007, 0.947294, 1.0866, 1.322", \
              "0.81267, 0.835587, 0.871316, 0.923098, 1.01823, 1.15765, 1.39297", \
              "0.888541, 0.911396, 0.947133, 0.998938, 1.0943, 1.23358, 1.46889" \
          );
        }
        fall_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0458224, 0.0636523, 0.0989194, 0.158276, 0.279477, 0.469412, 0.790572", \
              "0.0457995, 0.0635875, 0.0989204, 0.158279, 0.279479, 0.469362, 0.790564", \
              "0.0458208, 0.0636376, 0.0989149, 0.158284, 0.279476, 0.469338, 0.790531", \
              "0.0458211, 0.0636276, 0.0988964, 0.158275, 0.279463, 0.469287, 0.790575", \
              "0.0458427, 0.0636312, 0.0989294, 0.158235, 0.279457, 0.469142, 0.790789", \
              "0.0458514, 0.0636665, 0.0990063, 0.158149, 0.279335, 0.469143, 0.790291", \
              "0.0458188, 0.0635931, 0.0989226, 0.158347, 0.279494, 0.469174, 0.791099" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "!MB";
        rise_power (energy_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0398819, 0.0399249, 0.0399618, 0.039982, 0.0399921, 0.0393432, 0.0376991", \
              "0.0398313, 0.0398753, 0.0399124, 0.0399307, 0.0399427, 0.0392751, 0.0376306", \
              "0.0397618, 0.0398072, 0.0398479, 0.0398659, 0.0398778, 0.0391723, 0.0375265", \
              "0.0396663, 0.0397125, 0.0397521, 0.0397727, 0.0397869, 0.0390164, 0.0373716", \
              "0.056443, 0.056502, 0.0565371, 0.0565613, 0.0565543, 0.0387828, 0.0371388", \
              "0.0503856, 0.0504279, 0.0504665, 0.0504892, 0.0510064, 0.0558074, 0.0368766", \
              "0.0453044, 0.0453488, 0.0453844, 0.0454067, 0.0466, 0.0500278, 0.0550882" \
          );
        }
        fall_power (energy_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.043851, 0.0439305, 0.0439896, 0.0440066, 0.044002, 0.0431663, 0.0410722", \
              "0.0438003, 0.0438808, 0.0439401, 0.0439567, 0.0439528, 0.0430906, 0.0409949", \
              "0.043733, 0.0438141, 0.0438748, 0.0438914, 0.0438876, 0.0429779, 0.0408832", \
              "0.0436365, 0.0437183, 0.043777, 0.0437986, 0.0437935, 0.0428039, 0.0407083", \
              "0.0603778, 0.0604644, 0.0605179, 0.0605575, 0.0605555, 0.042535, 0.0404369", \
              "0.0542917, 0.0543832, 0.0544357, 0.0544672, 0.0549334, 0.0594918, 0.0401218", \
              "0.0492326, 0.0493152, 0.0493703, 0.0493956, 0.0504877, 0.0536527, 0.058273" \
          );
        }
      }
    }
  }
}

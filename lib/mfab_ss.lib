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
              "-0.1875, -0.25375, -0.34625", \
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
              "-0.535625, -0.6225, -0.7875", \
              "-0.43625, -0.524375, -0.690625", \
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
              "0.71625, 0.796875, 0.955625", \
              "0.71125, 0.790625, 0.9425", \
              "0.983125, 1.05937, 1.20625" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "0.6475, 0.72875, 0.883125", \
              "0.744375, 0.824375, 0.97625", \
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
          values (0.409863);
        }
        fall_constraint (scalar) {
          values (0.467725);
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
              "0.458396, 0.478808, 0.513325, 0.567534, 0.675503, 0.838246, 1.10643", \
              "0.464613, 0.485026, 0.519564, 0.57376, 0.681673, 0.844468, 1.11266", \
              "0.476787, 0.497217, 0.531742, 0.585973, 0.693802, 0.856653, 1.12484", \
              "0.497105, 0.517521, 0.552092, 0.606343, 0.714014, 0.876936, 1.14513", \
              "0.52619, 0.546583, 0.581195, 0.635511, 0.742841, 0.905939, 1.17413", \
              "0.561115, 0.581498, 0.616154, 0.670611, 0.777541, 0.940726, 1.20905", \
              "0.598377, 0.618831, 0.653483, 0.708055, 0.815133, 0.977691, 1.24638" \
          );
        }
        rise_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.038137, 0.057881, 0.0995567, 0.173324, 0.326492, 0.555367, 0.934658", \
              "0.0381214, 0.0579373, 0.0995274, 0.17329, 0.326475, 0.555352, 0.93489", \
              "0.0381414, 0.0579594, 0.0995607, 0.173246, 0.326438, 0.555284, 0.934851", \
              "0.0381507, 0.0579727, 0.0996166, 0.173161, 0.326367, 0.555061, 0.935222", \
              "0.0381262, 0.0580053, 0.0996887, 0.173035, 0.326273, 0.554721, 0.935311", \
              "0.038135, 0.057925, 0.0998835, 0.173034, 0.326053, 0.554485, 0.935661", \
              "0.0381565, 0.0580978, 0.100008, 0.173392, 0.32575, 0.55411, 0.935379" \
          );
        }
        cell_fall (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.426806, 0.449402, 0.484738, 0.535781, 0.633381, 0.772104, 1.00729", \
              "0.432972, 0.455602, 0.49093, 0.541941, 0.63956, 0.778315, 1.01345", \
              "0.445111, 0.467749, 0.503059, 0.554049, 0.65162, 0.790522, 1.02559", \
              "0.465251, 0.487899, 0.523169, 0.574094, 0.671711, 0.810748, 1.04575", \
              "0.493972, 0.516618, 0.551841, 0.602656, 0.700092, 0.839711, 1.07444", \
              "0.528274, 0.550952, 0.586147, 0.636815, 0.733434, 0.874787, 1.10864", \
              "0.565117, 0.587845, 0.623067, 0.673692, 0.769474, 0.912637, 1.14544" \
          );
        }
        fall_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0454137, 0.0629306, 0.0975331, 0.15872, 0.280241, 0.470292, 0.788979", \
              "0.0454427, 0.0629315, 0.0975053, 0.158661, 0.280268, 0.470327, 0.788957", \
              "0.0454466, 0.0628956, 0.0974639, 0.158621, 0.280313, 0.470381, 0.788928", \
              "0.0454493, 0.0628848, 0.09741, 0.158467, 0.280413, 0.470482, 0.788767", \
              "0.045454, 0.0628853, 0.0972686, 0.15803, 0.280668, 0.470696, 0.789054", \
              "0.0455221, 0.062907, 0.0971448, 0.157135, 0.281379, 0.470929, 0.789781", \
              "0.045494, 0.0629573, 0.0971244, 0.156485, 0.28232, 0.470939, 0.790928" \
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
              "0.0333425, 0.0333854, 0.0334277, 0.0334528, 0.0333652, 0.0323819, 0.0306946", \
              "0.0332029, 0.033246, 0.0332877, 0.0333124, 0.0332428, 0.0322621, 0.0305696", \
              "0.0329534, 0.0329995, 0.0330422, 0.0330678, 0.0330531, 0.0320712, 0.0303776", \
              "0.0324891, 0.0325348, 0.032578, 0.0326034, 0.032781, 0.0317956, 0.0301039", \
              "0.0223151, 0.0223646, 0.022411, 0.0224326, 0.0194757, 0.0314244, 0.0297333", \
              "0.025835, 0.0258918, 0.0259272, 0.0255919, 0.0231249, 0.0182126, 0.0293705", \
              "0.0273783, 0.0274238, 0.0274674, 0.0270303, 0.0251654, 0.0217261, 0.0156814" \
          );
        }
        fall_power (energy_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0381044, 0.03817, 0.0382275, 0.038248, 0.037715, 0.0364901, 0.0344407", \
              "0.0380153, 0.0380807, 0.0381376, 0.0381581, 0.0375912, 0.0363651, 0.0343156", \
              "0.0378809, 0.0379461, 0.0380024, 0.0380226, 0.0373946, 0.0361702, 0.0341201", \
              "0.037676, 0.0377425, 0.0377962, 0.0378176, 0.0371087, 0.0358879, 0.0338368", \
              "0.0275203, 0.0275923, 0.027642, 0.0276714, 0.0238025, 0.0355127, 0.0334579", \
              "0.0298689, 0.0299523, 0.0299982, 0.0307131, 0.0274156, 0.022276, 0.0330818", \
              "0.0314362, 0.0315063, 0.0315652, 0.0319263, 0.0294133, 0.0257682, 0.0193545" \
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
              "0.675875, 0.696344, 0.730818, 0.78529, 0.894727, 1.0563, 1.3246", \
              "0.683742, 0.704211, 0.738696, 0.793146, 0.902596, 1.06418, 1.3324", \
              "0.699149, 0.719615, 0.754064, 0.808547, 0.917991, 1.07957, 1.34788", \
              "0.726557, 0.747028, 0.781496, 0.835959, 0.94541, 1.10697, 1.37524", \
              "0.773, 0.793474, 0.827939, 0.882415, 0.991887, 1.15346, 1.42161", \
              "0.844148, 0.864602, 0.899106, 0.953625, 1.06307, 1.22462, 1.49281", \
              "0.919835, 0.940299, 0.974766, 1.0292, 1.13864, 1.30025, 1.56865" \
          );
        }
        rise_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0383078, 0.058091, 0.0997832, 0.175065, 0.327505, 0.555269, 0.934191", \
              "0.0382863, 0.0580215, 0.0997788, 0.175054, 0.327295, 0.555345, 0.934016", \
              "0.0382745, 0.0580946, 0.0998131, 0.175006, 0.327322, 0.55535, 0.934234", \
              "0.0382481, 0.0581046, 0.0998156, 0.175075, 0.327429, 0.555316, 0.93379", \
              "0.038273, 0.0581212, 0.0997823, 0.175036, 0.327532, 0.555718, 0.933811", \
              "0.0382961, 0.0581168, 0.0998439, 0.175177, 0.327583, 0.556414, 0.933953", \
              "0.0382647, 0.058063, 0.099808, 0.174996, 0.327273, 0.556719, 0.935878" \
          );
        }
        cell_fall (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.644551, 0.667336, 0.703082, 0.75488, 0.850274, 0.989566, 1.2249", \
              "0.652414, 0.675191, 0.710948, 0.762741, 0.858149, 0.997429, 1.23275", \
              "0.667824, 0.690619, 0.726364, 0.778159, 0.873546, 1.01283, 1.24814", \
              "0.695201, 0.718021, 0.753744, 0.805545, 0.900935, 1.04022, 1.27554", \
              "0.741553, 0.764411, 0.800154, 0.851945, 0.947285, 1.0866, 1.322", \
              "0.812608, 0.835517, 0.871256, 0.923034, 1.01823, 1.15765, 1.39297", \
              "0.888495, 0.911332, 0.947062, 0.998905, 1.0943, 1.23358, 1.46889" \
          );
        }
        fall_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0457954, 0.0636377, 0.0989002, 0.158258, 0.27948, 0.469412, 0.790572", \
              "0.0457981, 0.0635685, 0.0989225, 0.15826, 0.279481, 0.469362, 0.790564", \
              "0.0457837, 0.0636084, 0.0988996, 0.158275, 0.279479, 0.469338, 0.790531", \
              "0.045762, 0.0636119, 0.098897, 0.158255, 0.279473, 0.469287, 0.790575", \
              "0.0458106, 0.0636169, 0.0989387, 0.158223, 0.27946, 0.469142, 0.790789", \
              "0.0458249, 0.0636477, 0.098966, 0.158137, 0.279335, 0.469143, 0.790291", \
              "0.0457889, 0.0635768, 0.0989149, 0.158335, 0.279494, 0.469174, 0.791099" \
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
              "0.040485, 0.0405283, 0.0405669, 0.040588, 0.0402988, 0.0393432, 0.0376991", \
              "0.0404319, 0.0404752, 0.0405139, 0.0405348, 0.0402283, 0.0392751, 0.0376306", \
              "0.0403566, 0.0404009, 0.0404408, 0.0404647, 0.0401275, 0.0391723, 0.0375265", \
              "0.0402486, 0.0402939, 0.0403357, 0.0403573, 0.0399741, 0.0390164, 0.0373716", \
              "0.0521914, 0.052248, 0.0522776, 0.0522953, 0.0562523, 0.0387828, 0.0371388", \
              "0.0465532, 0.0466057, 0.0466408, 0.0471961, 0.0510064, 0.0558074, 0.0368766", \
              "0.0429146, 0.0429553, 0.0429974, 0.0442127, 0.0466, 0.0500278, 0.0550882" \
          );
        }
        fall_power (energy_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0446876, 0.0447554, 0.044812, 0.044836, 0.0444017, 0.0431663, 0.0410722", \
              "0.0446403, 0.0447083, 0.0447636, 0.044789, 0.0443259, 0.0430906, 0.0409949", \
              "0.0445764, 0.0446451, 0.0447039, 0.0447285, 0.0442131, 0.0429779, 0.0408832", \
              "0.0444919, 0.0445611, 0.0446186, 0.0446461, 0.0440377, 0.0428039, 0.0407083", \
              "0.0563572, 0.0564354, 0.0564856, 0.0565182, 0.0602752, 0.042535, 0.0404369", \
              "0.0506308, 0.0507094, 0.0507596, 0.0512941, 0.0549334, 0.0594918, 0.0401218", \
              "0.0470211, 0.0470898, 0.0471463, 0.0482837, 0.0504877, 0.0536527, 0.058273" \
          );
        }
      }
    }
  }
}

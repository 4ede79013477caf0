/* mfab library at ss, joined by char/library.tcl from 3 cell files */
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
}

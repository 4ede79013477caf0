/* mfab library at tt, joined by char/library.tcl from 4 cell files */
library (mfab_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 54.7906;
    leakage_power () {
      value : 35.077;
      when : "!A";
    }
    leakage_power () {
      value : 74.5042;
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
      capacitance : 0.00326094;
      rise_capacitance : 0.00326032;
      fall_capacitance : 0.00326094;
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
              "0.0140761, 0.0202522, 0.0321413, 0.0555441, 0.0992267, 0.171915, 0.302719", \
              "0.021813, 0.0279162, 0.0399044, 0.0634868, 0.107296, 0.180054, 0.310917", \
              "0.0323798, 0.0416879, 0.0548509, 0.0783969, 0.122289, 0.195157, 0.326066", \
              "0.0433323, 0.0573224, 0.0771732, 0.104428, 0.148267, 0.221109, 0.352078", \
              "0.0548074, 0.0744347, 0.102718, 0.141759, 0.191895, 0.264704, 0.395592", \
              "0.06675, 0.0925944, 0.130847, 0.184623, 0.253669, 0.334689, 0.465508", \
              "0.0775799, 0.109958, 0.158124, 0.227516, 0.317902, 0.423319, 0.561945" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1");
          values ( \
              "0.0114264, 0.019844, 0.0367291, 0.0704756, 0.133785, 0.239222, 0.429042", \
              "0.0129165, 0.0201535, 0.0367329, 0.070492, 0.133764, 0.239282, 0.429066", \
              "0.0216797, 0.0272991, 0.0398275, 0.0706017, 0.133767, 0.239244, 0.429184", \
              "0.0333287, 0.0417652, 0.0539782, 0.0780845, 0.134657, 0.239281, 0.429153", \
              "0.048246, 0.0604781, 0.0777181, 0.101848, 0.147675, 0.241518, 0.429104", \
              "0.0671684, 0.0841603, 0.107974, 0.140811, 0.184392, 0.262349, 0.432578", \
              "0.0892208, 0.110798, 0.142409, 0.185156, 0.240539, 0.310115, 0.457731" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1");
          values ( \
              "0.0124336, 0.0173454, 0.0268277, 0.0455475, 0.0805156, 0.138721, 0.243474", \
              "0.0205387, 0.0254981, 0.0350936, 0.053946, 0.0890125, 0.147275, 0.252031", \
              "0.0312116, 0.0394018, 0.0508587, 0.0696665, 0.104736, 0.163031, 0.267858", \
              "0.0430176, 0.0555269, 0.073052, 0.0969528, 0.132055, 0.190204, 0.295077", \
              "0.0563084, 0.0740453, 0.0993951, 0.133912, 0.177809, 0.236027, 0.340507", \
              "0.0712194, 0.0950471, 0.12963, 0.17782, 0.238893, 0.309575, 0.414033", \
              "0.0861514, 0.116287, 0.160599, 0.223466, 0.304054, 0.397052, 0.515522" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1");
          values ( \
              "0.0085461, 0.0148583, 0.0275033, 0.0527806, 0.100167, 0.179139, 0.321216", \
              "0.0102176, 0.0153729, 0.0275036, 0.0527587, 0.100166, 0.179113, 0.321299", \
              "0.0182433, 0.0227684, 0.0312044, 0.0533034, 0.100125, 0.179068, 0.321292", \
              "0.0292027, 0.0358927, 0.0454176, 0.0618036, 0.102092, 0.179025, 0.321215", \
              "0.0435927, 0.0535603, 0.0672868, 0.0859815, 0.116918, 0.1833, 0.321302", \
              "0.0624578, 0.0766382, 0.0960211, 0.122017, 0.155295, 0.207376, 0.327964", \
              "0.0843235, 0.103038, 0.129176, 0.163875, 0.206846, 0.258233, 0.35781" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x1) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1");
          values ( \
              "0.00398973, 0.00408279, 0.00414789, 0.00418638, 0.00420668, 0.00421631, 0.0042215", \
              "0.00380236, 0.00388948, 0.00399404, 0.00408595, 0.0041468, 0.00418081, 0.0042009", \
              "0.00378248, 0.00381685, 0.00388542, 0.00398018, 0.00406883, 0.00412889, 0.00416946", \
              "0.00388487, 0.00387045, 0.00387859, 0.00392404, 0.00399922, 0.00407063, 0.00412833", \
              "0.00414971, 0.00407742, 0.0040139, 0.00397877, 0.00399124, 0.0040365, 0.00409229", \
              "0.00466068, 0.00451654, 0.00436005, 0.00421831, 0.00412223, 0.00408949, 0.00410025", \
              "0.0054394, 0.00521343, 0.00495043, 0.00467822, 0.00444722, 0.00429236, 0.00420732" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.055, 0.1");
          values ( \
              "-0.000712676, -0.000631046, -0.000578975, -0.000550182, -0.000535948, -0.000528796, -0.000524303", \
              "-0.000918611, -0.000817739, -0.000712473, -0.000630291, -0.000581306, -0.00055508, -0.000539513", \
              "-0.000968528, -0.000915495, -0.000827973, -0.00072593, -0.000645332, -0.000594795, -0.000563059", \
              "-0.000885031, -0.000888212, -0.000859519, -0.000791748, -0.000707907, -0.00064214, -0.000593305", \
              "-0.00063404, -0.00070003, -0.000750401, -0.00076128, -0.000726208, -0.000671381, -0.000619507", \
              "-0.000134712, -0.000276774, -0.000426235, -0.000550956, -0.000619381, -0.00063052, -0.000607496", \
              "0.000636574, 0.000409155, 0.000145825, -0.000116341, -0.00032546, -0.000450781, -0.00051262" \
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
    cell_leakage_power : 440.905;
    leakage_power () {
      value : 458.8;
      when : "!CLK&!D&!MA&!MB";
    }
    leakage_power () {
      value : 439.217;
      when : "!CLK&!D&!MA&MB";
    }
    leakage_power () {
      value : 414.179;
      when : "!CLK&!D&MA&!MB";
    }
    leakage_power () {
      value : 394.597;
      when : "!CLK&!D&MA&MB";
    }
    leakage_power () {
      value : 480.314;
      when : "!CLK&D&!MA&!MB";
    }
    leakage_power () {
      value : 460.731;
      when : "!CLK&D&!MA&MB";
    }
    leakage_power () {
      value : 435.694;
      when : "!CLK&D&MA&!MB";
    }
    leakage_power () {
      value : 416.111;
      when : "!CLK&D&MA&MB";
    }
    leakage_power () {
      value : 465.699;
      when : "CLK&!D&!MA&!MB";
    }
    leakage_power () {
      value : 421.079;
      when : "CLK&!D&!MA&MB";
    }
    leakage_power () {
      value : 446.116;
      when : "CLK&!D&MA&!MB";
    }
    leakage_power () {
      value : 401.496;
      when : "CLK&!D&MA&MB";
    }
    leakage_power () {
      value : 487.214;
      when : "CLK&D&!MA&!MB";
    }
    leakage_power () {
      value : 442.593;
      when : "CLK&D&!MA&MB";
    }
    leakage_power () {
      value : 467.631;
      when : "CLK&D&MA&!MB";
    }
    leakage_power () {
      value : 423.01;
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
      capacitance : 0.00193779;
      rise_capacitance : 0.00193745;
      fall_capacitance : 0.00193779;
      max_transition : 0.6;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!MA";
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "-0.183125, -0.234375, -0.28625", \
              "-0.07, -0.123125, -0.176875", \
              "0.22375, 0.16625, 0.1075" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "-0.111875, -0.168125, -0.22625", \
              "0.00625, -0.049375, -0.10625", \
              "0.3025, 0.24375, 0.183125" \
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
              "0.3525, 0.42375, 0.529375", \
              "0.355, 0.4, 0.465625", \
              "0.64625, 0.6875, 0.730625" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "0.28875, 0.3575, 0.460625", \
              "0.37125, 0.416875, 0.463125", \
              "0.6625, 0.704375, 0.746875" \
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
              "-0.32375, -0.405625, -0.5125", \
              "-0.215625, -0.3, -0.41", \
              "0.066875, -0.02375, -0.1425" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "-0.2575, -0.34125, -0.453125", \
              "-0.13875, -0.225, -0.339375", \
              "0.149375, 0.059375, -0.06" \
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
              "0.443125, 0.51875, 0.636875", \
              "0.48, 0.554375, 0.651875", \
              "0.763125, 0.83375, 0.92625" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
              "0.393125, 0.47, 0.579375", \
              "0.4975, 0.571875, 0.669375", \
              "0.779375, 0.84875, 0.938125" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00399662;
      rise_capacitance : 0.00399662;
      fall_capacitance : 0.00398339;
      max_transition : 0.6;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values (0.243125);
        }
        fall_constraint (scalar) {
          values (0.28875);
        }
      }
    }
    pin (MA) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00137246;
      rise_capacitance : 0.0013715;
      fall_capacitance : 0.00137246;
      max_transition : 0.6;
    }
    pin (MB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00146669;
      rise_capacitance : 0.00146547;
      fall_capacitance : 0.00146669;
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
              "0.274747, 0.287715, 0.309634, 0.343983, 0.412053, 0.514919, 0.684363", \
              "0.28116, 0.29412, 0.316051, 0.35041, 0.418451, 0.521354, 0.690787", \
              "0.293041, 0.305999, 0.327937, 0.36231, 0.430275, 0.533189, 0.70263", \
              "0.310635, 0.323592, 0.345549, 0.379941, 0.447801, 0.55079, 0.720228", \
              "0.331264, 0.344221, 0.366187, 0.400666, 0.468307, 0.571356, 0.740871", \
              "0.354558, 0.367543, 0.389523, 0.42405, 0.491765, 0.594434, 0.764156", \
              "0.376806, 0.389775, 0.411728, 0.446283, 0.514212, 0.616241, 0.786381" \
          );
        }
        rise_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0239633, 0.0366336, 0.0633286, 0.110333, 0.208172, 0.354265, 0.598373", \
              "0.0239452, 0.0366588, 0.0633219, 0.110318, 0.208156, 0.354318, 0.598396", \
              "0.0239602, 0.0366481, 0.0633376, 0.11028, 0.208138, 0.354344, 0.598444", \
              "0.0239347, 0.0366445, 0.0633605, 0.110237, 0.208092, 0.354229, 0.598525", \
              "0.0239227, 0.036653, 0.0634413, 0.110244, 0.207982, 0.353964, 0.597567", \
              "0.0239449, 0.0367759, 0.0635113, 0.110465, 0.207816, 0.353772, 0.598644", \
              "0.0239512, 0.0367977, 0.063542, 0.110629, 0.207508, 0.353699, 0.597602" \
          );
        }
        cell_fall (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.258072, 0.272043, 0.29347, 0.323905, 0.381357, 0.46313, 0.600674", \
              "0.264466, 0.278434, 0.299853, 0.330284, 0.387718, 0.469532, 0.607053", \
              "0.276273, 0.290228, 0.311654, 0.342042, 0.399445, 0.481394, 0.618856", \
              "0.293706, 0.307652, 0.329062, 0.359399, 0.416669, 0.498967, 0.636283", \
              "0.313971, 0.327949, 0.349334, 0.379595, 0.436445, 0.519661, 0.656488", \
              "0.336937, 0.350954, 0.372368, 0.402584, 0.458962, 0.543171, 0.679403", \
              "0.359198, 0.373158, 0.39462, 0.424852, 0.481029, 0.565218, 0.701499" \
          );
        }
        fall_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0278937, 0.0383932, 0.0587519, 0.0943892, 0.165971, 0.277428, 0.464676", \
              "0.0279147, 0.0383975, 0.0587399, 0.0943448, 0.165995, 0.277447, 0.465052", \
              "0.0279001, 0.0383847, 0.0587127, 0.0942728, 0.166042, 0.277485, 0.465097", \
              "0.0279092, 0.0383588, 0.0586492, 0.0940664, 0.166195, 0.277569, 0.464875", \
              "0.0279679, 0.0383474, 0.0585996, 0.0936281, 0.166603, 0.277687, 0.465684", \
              "0.0279684, 0.0384475, 0.0586233, 0.0932511, 0.167062, 0.277652, 0.465939", \
              "0.0279684, 0.0384645, 0.05866, 0.0931773, 0.166976, 0.27753, 0.465874" \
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
              "0.0415245, 0.0415769, 0.0416394, 0.0416779, 0.0416924, 0.0411329, 0.0396899", \
              "0.0413298, 0.0413832, 0.0414472, 0.0414877, 0.0415044, 0.0409112, 0.0394661", \
              "0.0410458, 0.0411039, 0.0411698, 0.0412174, 0.0412312, 0.0406105, 0.0391666", \
              "0.0406938, 0.0407524, 0.0408187, 0.0408609, 0.0408805, 0.0401956, 0.038747", \
              "0.023428, 0.0234936, 0.02355, 0.023609, 0.0236227, 0.039876, 0.0384234", \
              "0.0297916, 0.0298729, 0.0299348, 0.0299866, 0.0295055, 0.023442, 0.038298", \
              "0.032361, 0.0324187, 0.032484, 0.0325321, 0.0317027, 0.0283109, 0.0211808" \
          );
        }
        fall_power (energy_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0454088, 0.0454769, 0.0455676, 0.0456114, 0.045621, 0.0443664, 0.0412255", \
              "0.0452212, 0.0452883, 0.0453778, 0.0454229, 0.0454345, 0.0441328, 0.0409924", \
              "0.0449487, 0.0450199, 0.0451114, 0.0451568, 0.0451673, 0.0437959, 0.0406536", \
              "0.0446125, 0.0446843, 0.0447767, 0.0448214, 0.0448323, 0.0433395, 0.0401974", \
              "0.0273876, 0.0274776, 0.0275493, 0.0275908, 0.0276176, 0.0429236, 0.0397793", \
              "0.0338204, 0.0338247, 0.0339409, 0.0339865, 0.033398, 0.0263293, 0.0395073", \
              "0.0362987, 0.0363727, 0.0364708, 0.0365113, 0.0353312, 0.030933, 0.022116" \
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
              "0.406207, 0.419185, 0.441048, 0.475382, 0.544439, 0.646628, 0.816096", \
              "0.413731, 0.42672, 0.448585, 0.482916, 0.551976, 0.654186, 0.823646", \
              "0.428696, 0.441679, 0.463539, 0.497871, 0.56692, 0.669122, 0.838576", \
              "0.455111, 0.468091, 0.489947, 0.524281, 0.593361, 0.695539, 0.864977", \
              "0.497559, 0.510546, 0.532399, 0.566752, 0.635846, 0.738025, 0.907496", \
              "0.547809, 0.560778, 0.582631, 0.616961, 0.685984, 0.78819, 0.957742", \
              "0.590954, 0.603906, 0.625805, 0.660053, 0.728801, 0.831234, 1.00079" \
          );
        }
        rise_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0239665, 0.0366606, 0.0632698, 0.111202, 0.208647, 0.355039, 0.598291", \
              "0.0239665, 0.0366776, 0.0632469, 0.111203, 0.208715, 0.355128, 0.59828", \
              "0.0239666, 0.0366791, 0.0632534, 0.111215, 0.208729, 0.355085, 0.598254", \
              "0.0239634, 0.0366755, 0.0632611, 0.111201, 0.208694, 0.355271, 0.598191", \
              "0.0239796, 0.03666, 0.0632675, 0.11126, 0.208644, 0.355165, 0.598284", \
              "0.023937, 0.0366589, 0.0632733, 0.11117, 0.208701, 0.355581, 0.598294", \
              "0.0239062, 0.0367252, 0.0632655, 0.11085, 0.208512, 0.355408, 0.598027" \
          );
        }
        cell_fall (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.389866, 0.403881, 0.425552, 0.456447, 0.513154, 0.594585, 0.732464", \
              "0.397397, 0.411414, 0.433084, 0.46398, 0.520683, 0.602107, 0.739952", \
              "0.41234, 0.426372, 0.448042, 0.478929, 0.535629, 0.617055, 0.754928", \
              "0.438716, 0.452748, 0.474431, 0.505317, 0.561997, 0.643446, 0.781327", \
              "0.481095, 0.495183, 0.516859, 0.547761, 0.604352, 0.685819, 0.823696", \
              "0.531435, 0.545485, 0.567154, 0.598034, 0.654736, 0.736153, 0.874033", \
              "0.574167, 0.588206, 0.609771, 0.640512, 0.697635, 0.77902, 0.91683" \
          );
        }
        fall_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0280518, 0.0386932, 0.0595556, 0.0946345, 0.165441, 0.276921, 0.46588", \
              "0.028054, 0.0386836, 0.0595724, 0.0946409, 0.165448, 0.276929, 0.465529", \
              "0.0280544, 0.0386956, 0.0595431, 0.0946399, 0.165447, 0.27678, 0.465996", \
              "0.0280798, 0.0387037, 0.0595611, 0.0946319, 0.165436, 0.276834, 0.465716", \
              "0.0280945, 0.0387257, 0.0595779, 0.0946122, 0.165368, 0.276811, 0.465925", \
              "0.0280423, 0.0386868, 0.0595532, 0.0946704, 0.165466, 0.276926, 0.465369", \
              "0.0280004, 0.0385496, 0.0593419, 0.0947229, 0.165695, 0.277131, 0.465008" \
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
              "0.0497906, 0.04984, 0.049901, 0.0499364, 0.0499481, 0.0493926, 0.0479502", \
              "0.0496887, 0.0497393, 0.0498006, 0.0498386, 0.049854, 0.0492656, 0.0478255", \
              "0.0495596, 0.0496169, 0.0496802, 0.0497237, 0.0497371, 0.0491205, 0.047682", \
              "0.0494066, 0.0494663, 0.0495274, 0.0495647, 0.0495853, 0.0489041, 0.0474626", \
              "0.0720723, 0.0721456, 0.0722308, 0.0722319, 0.072269, 0.048713, 0.0472672", \
              "0.0631315, 0.0632009, 0.0632595, 0.0633053, 0.0640233, 0.0711195, 0.0467943", \
              "0.0546079, 0.0546675, 0.0547327, 0.0547729, 0.0566308, 0.0616122, 0.0690486" \
          );
        }
        fall_power (energy_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0534896, 0.0535579, 0.0536476, 0.053697, 0.0537038, 0.052441, 0.0492928", \
              "0.053391, 0.0534576, 0.0535469, 0.0535984, 0.0536088, 0.0523002, 0.0491503", \
              "0.0532627, 0.0533353, 0.0534286, 0.053482, 0.0534896, 0.0521126, 0.0489594", \
              "0.0531051, 0.0531781, 0.0532727, 0.053323, 0.0533356, 0.0518338, 0.0486814", \
              "0.0757461, 0.0757959, 0.0759244, 0.0759812, 0.075964, 0.0515088, 0.048355", \
              "0.0668271, 0.0668625, 0.0669688, 0.0670212, 0.06764, 0.0737572, 0.0477283", \
              "0.0583445, 0.0584194, 0.0585153, 0.0585636, 0.0600767, 0.0640322, 0.0698152" \
          );
        }
      }
    }
  }
}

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
              "0.00625, -0.049375, -0.106875", \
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
              "0.28875, 0.356875, 0.460625", \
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
              "-0.323125, -0.405625, -0.5125", \
              "-0.215625, -0.3, -0.41", \
              "0.066875, -0.02375, -0.141875" \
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
              "0.48, 0.554375, 0.65125", \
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
              "0.274743, 0.287715, 0.309632, 0.343982, 0.412056, 0.514919, 0.684363", \
              "0.281166, 0.294141, 0.316076, 0.350416, 0.418471, 0.521354, 0.690787", \
              "0.293038, 0.306014, 0.327939, 0.362296, 0.430299, 0.533189, 0.70263", \
              "0.310656, 0.323595, 0.345566, 0.379953, 0.447808, 0.55079, 0.720228", \
              "0.331271, 0.344222, 0.366194, 0.400665, 0.468313, 0.571356, 0.740871", \
              "0.354567, 0.367537, 0.38951, 0.424042, 0.491765, 0.594434, 0.764156", \
              "0.376795, 0.389769, 0.411749, 0.446284, 0.514212, 0.616241, 0.786381" \
          );
        }
        rise_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0239409, 0.0366585, 0.0633201, 0.110338, 0.208167, 0.354265, 0.598373", \
              "0.0239411, 0.0366552, 0.0633095, 0.11031, 0.208154, 0.354318, 0.598396", \
              "0.023948, 0.0366497, 0.0633397, 0.110282, 0.208137, 0.354344, 0.598444", \
              "0.02393, 0.0366524, 0.0633549, 0.110237, 0.208077, 0.354229, 0.598525", \
              "0.0239318, 0.0366559, 0.063431, 0.110245, 0.207983, 0.353964, 0.597567", \
              "0.0239317, 0.036781, 0.063506, 0.110459, 0.207816, 0.353772, 0.598644", \
              "0.0239522, 0.0367754, 0.0635394, 0.11063, 0.207508, 0.353699, 0.597602" \
          );
        }
        cell_fall (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.258053, 0.272004, 0.293452, 0.323869, 0.381337, 0.46313, 0.600674", \
              "0.264439, 0.278402, 0.299838, 0.33024, 0.387693, 0.469532, 0.607053", \
              "0.276241, 0.290195, 0.311626, 0.34202, 0.399444, 0.481394, 0.618856", \
              "0.293685, 0.307625, 0.329026, 0.3594, 0.416686, 0.498967, 0.636283", \
              "0.313946, 0.327911, 0.349311, 0.37957, 0.436445, 0.519661, 0.656488", \
              "0.336908, 0.350949, 0.372352, 0.402559, 0.458962, 0.543171, 0.679403", \
              "0.359176, 0.373163, 0.394611, 0.424828, 0.481029, 0.565218, 0.701499" \
          );
        }
        fall_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0278817, 0.0383899, 0.0587458, 0.0943851, 0.16597, 0.277428, 0.464676", \
              "0.0278909, 0.0383835, 0.0587301, 0.0943428, 0.165988, 0.277447, 0.465052", \
              "0.0278807, 0.0383808, 0.0587123, 0.0942715, 0.166041, 0.277485, 0.465097", \
              "0.0278938, 0.038349, 0.0586443, 0.0940655, 0.166195, 0.277569, 0.464875", \
              "0.0279251, 0.038343, 0.058591, 0.0936278, 0.166603, 0.277687, 0.465684", \
              "0.0279535, 0.03844, 0.0586167, 0.0932479, 0.167062, 0.277652, 0.465939", \
              "0.0279554, 0.0384662, 0.0586539, 0.093176, 0.166976, 0.27753, 0.465874" \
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
              "0.0420757, 0.0421318, 0.0421922, 0.0422332, 0.0419693, 0.0411329, 0.0396899", \
              "0.0418828, 0.0419376, 0.0419995, 0.0420437, 0.0417608, 0.0409112, 0.0394661", \
              "0.0416036, 0.0416609, 0.041726, 0.0417658, 0.0414532, 0.0406105, 0.0391666", \
              "0.0412471, 0.0413113, 0.0413773, 0.0414196, 0.0410481, 0.0401956, 0.038747", \
              "0.0289031, 0.0289653, 0.0290332, 0.0290682, 0.0241671, 0.039876, 0.0384234", \
              "0.033222, 0.033255, 0.0333189, 0.0329773, 0.0295055, 0.023442, 0.038298", \
              "0.0341373, 0.0341704, 0.0342245, 0.0333359, 0.0317027, 0.0283109, 0.0211808" \
          );
        }
        fall_power (energy_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0466462, 0.046707, 0.046788, 0.0468342, 0.0462251, 0.0443664, 0.0412255", \
              "0.046458, 0.0465193, 0.0465992, 0.0466453, 0.045996, 0.0441328, 0.0409924", \
              "0.0461866, 0.0462523, 0.0463341, 0.0463786, 0.0456604, 0.0437959, 0.0406536", \
              "0.0458523, 0.0459154, 0.0459975, 0.046043, 0.0452034, 0.0433395, 0.0401974", \
              "0.0335327, 0.0335962, 0.0336771, 0.0337215, 0.0282353, 0.0429236, 0.0397793", \
              "0.0378636, 0.0379333, 0.0380046, 0.0375475, 0.033398, 0.0263293, 0.0395073", \
              "0.0387673, 0.038837, 0.0389228, 0.0376493, 0.0353312, 0.030933, 0.022116" \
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
              "0.406203, 0.419191, 0.441047, 0.475384, 0.544441, 0.646628, 0.816096", \
              "0.413752, 0.42674, 0.448593, 0.482928, 0.551999, 0.654186, 0.823646", \
              "0.428698, 0.441674, 0.463542, 0.497875, 0.566932, 0.669122, 0.838576", \
              "0.455124, 0.468097, 0.489955, 0.52429, 0.593359, 0.695539, 0.864977", \
              "0.497569, 0.510555, 0.532408, 0.566774, 0.635871, 0.738025, 0.907496", \
              "0.547798, 0.56077, 0.582627, 0.616945, 0.685984, 0.78819, 0.957742", \
              "0.590954, 0.603915, 0.625812, 0.660052, 0.728801, 0.831234, 1.00079" \
          );
        }
        rise_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.023945, 0.0366736, 0.0632538, 0.111217, 0.208741, 0.355039, 0.598291", \
              "0.0239663, 0.0366787, 0.063271, 0.111199, 0.208643, 0.355128, 0.59828", \
              "0.0239662, 0.0366782, 0.063269, 0.111204, 0.208739, 0.355085, 0.598254", \
              "0.0239731, 0.0366779, 0.0632693, 0.111203, 0.208634, 0.355271, 0.598191", \
              "0.023981, 0.0366419, 0.0632687, 0.111259, 0.208662, 0.355165, 0.598284", \
              "0.023961, 0.0366679, 0.0632696, 0.111141, 0.208701, 0.355581, 0.598294", \
              "0.0239113, 0.0367144, 0.0632696, 0.110844, 0.208512, 0.355408, 0.598027" \
          );
        }
        cell_fall (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.389842, 0.40385, 0.425527, 0.456412, 0.513131, 0.594585, 0.732464", \
              "0.397371, 0.411387, 0.433058, 0.463945, 0.520664, 0.602107, 0.739952", \
              "0.41231, 0.426339, 0.448012, 0.478897, 0.535613, 0.617055, 0.754928", \
              "0.438694, 0.452722, 0.474401, 0.505304, 0.562005, 0.643446, 0.781327", \
              "0.481078, 0.495156, 0.516826, 0.54773, 0.604348, 0.685819, 0.823696", \
              "0.531418, 0.545461, 0.567118, 0.598011, 0.654736, 0.736153, 0.874033", \
              "0.574139, 0.588184, 0.609742, 0.640496, 0.697635, 0.77902, 0.91683" \
          );
        }
        fall_transition (delay_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0280377, 0.038688, 0.0595533, 0.0946332, 0.165438, 0.276921, 0.46588", \
              "0.0280374, 0.0387074, 0.0595526, 0.0946324, 0.165448, 0.276929, 0.465529", \
              "0.0280434, 0.0386802, 0.0595471, 0.0946315, 0.165445, 0.27678, 0.465996", \
              "0.0280411, 0.038701, 0.0595638, 0.0946312, 0.165434, 0.276834, 0.465716", \
              "0.0280525, 0.0387123, 0.059597, 0.094598, 0.165365, 0.276811, 0.465925", \
              "0.0280317, 0.0387195, 0.0595537, 0.0946698, 0.165466, 0.276926, 0.465369", \
              "0.027988, 0.038534, 0.0593166, 0.0947205, 0.165695, 0.277131, 0.465008" \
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
              "0.0503412, 0.050395, 0.050452, 0.0504893, 0.0502262, 0.0493926, 0.0479502", \
              "0.0502412, 0.0502931, 0.0503525, 0.0503915, 0.050111, 0.0492656, 0.0478255", \
              "0.0501165, 0.0501714, 0.0502347, 0.0502707, 0.0499584, 0.0491205, 0.047682", \
              "0.0499592, 0.0500199, 0.0500822, 0.05012, 0.0497504, 0.0489041, 0.0474626", \
              "0.065939, 0.0660022, 0.0660837, 0.0660918, 0.0718656, 0.048713, 0.0472672", \
              "0.0577415, 0.0577812, 0.0578433, 0.0586469, 0.0640233, 0.0711195, 0.0467943", \
              "0.0507228, 0.0507556, 0.05081, 0.0528151, 0.0566308, 0.0616122, 0.0690486" \
          );
        }
        fall_power (energy_mmff) {
          index_1 ("0.006, 0.025, 0.06, 0.12, 0.22, 0.38, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035, 0.06");
          values ( \
              "0.0547288, 0.0547909, 0.0548715, 0.0549217, 0.0543115, 0.052441, 0.0492928", \
              "0.0546288, 0.0546902, 0.0547707, 0.0548223, 0.0541722, 0.0523002, 0.0491503", \
              "0.0545032, 0.0545694, 0.0546536, 0.054705, 0.0539852, 0.0521126, 0.0489594", \
              "0.054343, 0.0544094, 0.0544936, 0.0545467, 0.0537058, 0.0518338, 0.0486814", \
              "0.07028, 0.0703404, 0.0704184, 0.0704737, 0.0756235, 0.0515088, 0.048355", \
              "0.0620731, 0.0621418, 0.0622169, 0.0629373, 0.06764, 0.0737572, 0.0477283", \
              "0.0551317, 0.0552019, 0.0552856, 0.0569428, 0.0600767, 0.0640322, 0.0698152" \
          );
        }
      }
    }
  }
}

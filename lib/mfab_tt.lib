/* mfab library at tt, joined by char/library.tcl from 3 cell files */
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
}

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
  slew_derate_from_library : 0.6;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  lu_table_template (delay_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (energy_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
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
      capacitance : 0.00314864;
      rise_capacitance : 0.00314823;
      fall_capacitance : 0.00314864;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
              "0.0211409, 0.0399469, 0.108486, 0.290584, 0.70006", \
              "0.0284704, 0.0475304, 0.116469, 0.298721, 0.708204", \
              "0.0529073, 0.0770466, 0.146121, 0.328675, 0.738349", \
              "0.0903462, 0.14174, 0.241792, 0.424575, 0.834245", \
              "0.13616, 0.231618, 0.428611, 0.697666, 1.10999" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
              "0.0299618, 0.0733938, 0.2363, 0.670777, 1.64772", \
              "0.0299606, 0.0733953, 0.236293, 0.670792, 1.64757", \
              "0.0540645, 0.0830292, 0.236315, 0.670764, 1.64772", \
              "0.119604, 0.167055, 0.277666, 0.67083, 1.64767", \
              "0.242571, 0.339411, 0.522462, 0.811453, 1.65683" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
              "0.0191991, 0.0352155, 0.0938666, 0.249755, 0.600382", \
              "0.0267983, 0.0431071, 0.102055, 0.258065, 0.608754", \
              "0.0513905, 0.0734479, 0.132594, 0.288634, 0.639408", \
              "0.0917752, 0.13882, 0.230188, 0.387337, 0.737279", \
              "0.148818, 0.237816, 0.418799, 0.664744, 1.02113" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
              "0.024036, 0.0589637, 0.189951, 0.539243, 1.32506", \
              "0.0240443, 0.0589656, 0.189958, 0.539258, 1.32529", \
              "0.0473475, 0.0696906, 0.189948, 0.539278, 1.32512", \
              "0.110619, 0.150629, 0.235707, 0.540184, 1.3253", \
              "0.232277, 0.317438, 0.47218, 0.694803, 1.34257" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
              "0.00324295, 0.0033164, 0.00335014, 0.00335982, 0.00336222", \
              "0.00309571, 0.00321719, 0.00331165, 0.00334474, 0.00335573", \
              "0.003013, 0.00308342, 0.00321659, 0.00330109, 0.00333666", \
              "0.00315879, 0.00312039, 0.00313923, 0.00322466, 0.00329253", \
              "0.00391792, 0.00368672, 0.00342229, 0.00329165, 0.00328262" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
              "-0.000434019, -0.000371467, -0.000344721, -0.000337441, -0.000335408", \
              "-0.000580835, -0.000458914, -0.000375868, -0.000348904, -0.000340109", \
              "-0.00068523, -0.000598461, -0.000459281, -0.000384579, -0.000355557", \
              "-0.000535521, -0.000571351, -0.000536242, -0.000447259, -0.000388408", \
              "0.000258413, 3.43517e-05, -0.000236767, -0.000364628, -0.000376898" \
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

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
    index_1 ("0.01, 0.06, 0.17, 0.45, 1");
    index_2 ("0.001, 0.0045, 0.013, 0.04, 0.15");
  }
  power_lut_template (energy_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.06, 0.17, 0.45, 1");
    index_2 ("0.001, 0.0045, 0.013, 0.04, 0.15");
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
      capacitance : 0.00314909;
      rise_capacitance : 0.0031484;
      fall_capacitance : 0.00314909;
      max_transition : 1;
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
          index_1 ("0.01, 0.06, 0.17, 0.45, 1");
          index_2 ("0.001, 0.0045, 0.013, 0.04, 0.15");
          values ( \
              "0.0211409, 0.0376353, 0.0765792, 0.199556, 0.70006", \
              "0.0337818, 0.0504148, 0.0897645, 0.213059, 0.71373", \
              "0.0561203, 0.0797056, 0.119438, 0.242945, 0.74381", \
              "0.086451, 0.129883, 0.192532, 0.319687, 0.820561", \
              "0.118049, 0.187152, 0.290047, 0.469793, 0.97187" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.06, 0.17, 0.45, 1");
          index_2 ("0.001, 0.0045, 0.013, 0.04, 0.15");
          values ( \
              "0.0299618, 0.0679631, 0.160285, 0.453521, 1.64772", \
              "0.0320667, 0.0679484, 0.160294, 0.453511, 1.64774", \
              "0.0586478, 0.083246, 0.161778, 0.453538, 1.64756", \
              "0.111872, 0.151717, 0.212968, 0.457715, 1.64772", \
              "0.186863, 0.253985, 0.349223, 0.544319, 1.64769" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.06, 0.17, 0.45, 1");
          index_2 ("0.001, 0.0045, 0.013, 0.04, 0.15");
          values ( \
              "0.0191991, 0.0332422, 0.0665512, 0.171826, 0.600382", \
              "0.0322402, 0.0465291, 0.080118, 0.185635, 0.614321", \
              "0.0546996, 0.0761906, 0.110774, 0.216233, 0.64498", \
              "0.0873791, 0.127134, 0.184348, 0.295326, 0.723153", \
              "0.125097, 0.189023, 0.283279, 0.44754, 0.878979" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.06, 0.17, 0.45, 1");
          index_2 ("0.001, 0.0045, 0.013, 0.04, 0.15");
          values ( \
              "0.024036, 0.0546003, 0.128826, 0.364612, 1.32506", \
              "0.02647, 0.0545999, 0.128815, 0.364613, 1.32521", \
              "0.0517557, 0.0711204, 0.13128, 0.364627, 1.32522", \
              "0.102819, 0.136521, 0.185449, 0.371396, 1.32506", \
              "0.176963, 0.235517, 0.315127, 0.465189, 1.32532" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.06, 0.17, 0.45, 1");
          index_2 ("0.001, 0.0045, 0.013, 0.04, 0.15");
          values ( \
              "0.00324295, 0.00331218, 0.00334313, 0.00335739, 0.00336222", \
              "0.00305674, 0.0031643, 0.00325985, 0.00332361, 0.00335227", \
              "0.00301371, 0.00306796, 0.00316097, 0.00326676, 0.00333327", \
              "0.00312935, 0.00310352, 0.00311521, 0.00319485, 0.00329714", \
              "0.00351052, 0.00337958, 0.00326949, 0.00321423, 0.00326898" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.06, 0.17, 0.45, 1");
          index_2 ("0.001, 0.0045, 0.013, 0.04, 0.15");
          values ( \
              "-0.000434019, -0.000374875, -0.000350411, -0.000339733, -0.000335408", \
              "-0.000626335, -0.000510352, -0.000420807, -0.000366501, -0.000343147", \
              "-0.000685435, -0.000617139, -0.000513688, -0.000414007, -0.000358179", \
              "-0.000567639, -0.00059, -0.000565673, -0.00047691, -0.000385117", \
              "-0.00016465, -0.000295024, -0.000405143, -0.000451544, -0.000399638" \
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

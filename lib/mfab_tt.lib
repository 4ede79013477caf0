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
      capacitance : 0.00326081;
      rise_capacitance : 0.00326033;
      fall_capacitance : 0.00326081;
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
              "0.0140761, 0.0262369, 0.0701213, 0.186436, 0.448025", \
              "0.0213835, 0.0335207, 0.0776909, 0.194164, 0.455831", \
              "0.0384973, 0.0594436, 0.106026, 0.222675, 0.484388", \
              "0.0614096, 0.102658, 0.187601, 0.314221, 0.575842", \
              "0.0875021, 0.158117, 0.313867, 0.541416, 0.838771" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
              "0.019044, 0.0471412, 0.152599, 0.433947, 1.06699", \
              "0.0212153, 0.0471589, 0.152636, 0.433968, 1.06695", \
              "0.0464369, 0.067702, 0.154353, 0.433926, 1.06674", \
              "0.0972222, 0.140581, 0.227548, 0.447778, 1.06692", \
              "0.192574, 0.272323, 0.437896, 0.671008, 1.13953" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
              "0.0124336, 0.0221173, 0.057207, 0.150366, 0.359827", \
              "0.0201304, 0.0298766, 0.0652112, 0.158433, 0.367992", \
              "0.037722, 0.0562507, 0.0950312, 0.188289, 0.397876", \
              "0.0644826, 0.101846, 0.177476, 0.28447, 0.493357", \
              "0.101587, 0.167989, 0.310091, 0.513024, 0.769745" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
              "0.0142435, 0.0353192, 0.114291, 0.324858, 0.798706", \
              "0.0166759, 0.0353312, 0.114261, 0.32482, 0.798457", \
              "0.0400552, 0.0567967, 0.117303, 0.324888, 0.798361", \
              "0.089167, 0.124687, 0.192691, 0.344564, 0.798509", \
              "0.184198, 0.25398, 0.389606, 0.571954, 0.892049" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
              "0.00398973, 0.00412431, 0.00419619, 0.00421745, 0.00422414", \
              "0.00380586, 0.00395641, 0.00411809, 0.00418582, 0.00421036", \
              "0.00382347, 0.00384755, 0.00397369, 0.00410398, 0.00417145", \
              "0.00439712, 0.00421856, 0.004059, 0.00405392, 0.00411807", \
              "0.00657064, 0.00603298, 0.00526393, 0.00467369, 0.00437011" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
              "-0.000712676, -0.000596846, -0.000543038, -0.00052784, -0.000523073", \
              "-0.000913654, -0.000748474, -0.000603989, -0.000550873, -0.000532747", \
              "-0.00093928, -0.000888578, -0.000732627, -0.000614083, -0.0005613", \
              "-0.000393556, -0.000562365, -0.000685358, -0.000656579, -0.000595242", \
              "0.00176119, 0.00121634, 0.000449456, -9.74405e-05, -0.00035584" \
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

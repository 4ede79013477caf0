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
      capacitance : 0.00326092;
      rise_capacitance : 0.00326088;
      fall_capacitance : 0.00326092;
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
              "0.0140761, 0.0247456, 0.0497138, 0.128311, 0.448025", \
              "0.0258338, 0.0370921, 0.0622593, 0.141124, 0.460964", \
              "0.0405453, 0.0608336, 0.0907315, 0.169601, 0.489641", \
              "0.0591529, 0.0941283, 0.14716, 0.242914, 0.562739", \
              "0.0775799, 0.129899, 0.212327, 0.364513, 0.707157" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.06, 0.17, 0.45, 1");
          index_2 ("0.001, 0.0045, 0.013, 0.04, 0.15");
          values ( \
              "0.019044, 0.0436248, 0.103415, 0.293323, 1.06699", \
              "0.0259644, 0.0452005, 0.103375, 0.293217, 1.06675", \
              "0.0501737, 0.0709033, 0.113281, 0.293306, 1.067", \
              "0.0908699, 0.127759, 0.1815, 0.318545, 1.067", \
              "0.148701, 0.206651, 0.293162, 0.449249, 1.07963" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.06, 0.17, 0.45, 1");
          index_2 ("0.001, 0.0045, 0.013, 0.04, 0.15");
          values ( \
              "0.0124336, 0.0209298, 0.0408808, 0.103799, 0.359827", \
              "0.0244706, 0.0340338, 0.0541539, 0.117258, 0.37341", \
              "0.0399468, 0.0579519, 0.0841259, 0.147085, 0.403333", \
              "0.0615609, 0.0933076, 0.140597, 0.224256, 0.479615", \
              "0.0861514, 0.13468, 0.209595, 0.345339, 0.631205" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.06, 0.17, 0.45, 1");
          index_2 ("0.001, 0.0045, 0.013, 0.04, 0.15");
          values ( \
              "0.0142435, 0.0326824, 0.0774175, 0.219584, 0.798706", \
              "0.0215014, 0.0348221, 0.0774294, 0.219458, 0.798437", \
              "0.0435524, 0.0597579, 0.0893535, 0.219484, 0.798425", \
              "0.0832192, 0.113292, 0.155632, 0.250647, 0.798757", \
              "0.140539, 0.189861, 0.260408, 0.382431, 0.821208" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.06, 0.17, 0.45, 1");
          index_2 ("0.001, 0.0045, 0.013, 0.04, 0.15");
          values ( \
              "0.00398973, 0.00411692, 0.0041807, 0.0042119, 0.00422414", \
              "0.00377921, 0.00388917, 0.00402592, 0.00414185, 0.00420274", \
              "0.00384686, 0.00385141, 0.00391562, 0.00404854, 0.0041652", \
              "0.00430218, 0.00415941, 0.00405132, 0.00402495, 0.00411974", \
              "0.0054394, 0.00509507, 0.004729, 0.0043661, 0.00418456" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.06, 0.17, 0.45, 1");
          index_2 ("0.001, 0.0045, 0.013, 0.04, 0.15");
          values ( \
              "-0.000712676, -0.00060362, -0.000554432, -0.000532255, -0.000523073", \
              "-0.000954105, -0.00082017, -0.000683498, -0.000585106, -0.000538621", \
              "-0.000919676, -0.000892303, -0.000799217, -0.00066197, -0.000565099", \
              "-0.00048697, -0.000619946, -0.000705224, -0.000692372, -0.000594595", \
              "0.000636574, 0.000290504, -6.79496e-05, -0.000392651, -0.000525447" \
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

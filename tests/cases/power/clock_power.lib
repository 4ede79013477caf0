/* a made-up flip-flop whose clock pin energies a hand calculation gives */
library (clock_power) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_cell_leakage_power : 0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  cell (mfab_mmff_1) {
    area : 1;
    cell_leakage_power : 0;
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      internal_power () {
        when : "!MA&!MB&!D&!Q";
        rise_power (scalar) {
          values ("0.04");
        }
        fall_power (scalar) {
          values ("0.05");
        }
      }
      internal_power () {
        when : "MA&MB&!D&!Q";
        rise_power (scalar) {
          values ("0.01");
        }
        fall_power (scalar) {
          values ("0.02");
        }
      }
    }
    pin (MA) {
      direction : input;
      capacitance : 0.001;
    }
    pin (MB) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Q) {
      direction : output;
    }
  }
}

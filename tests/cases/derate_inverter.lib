/* Test input written by hand for the OpenStaDerate test in tests/unit/test_opensta_derate.cpp, not characterised.
   Its tables are made up and steep in the input transition, so that the index a slew is looked up at shows
   in the delay. Its slew_derate_from_library is the hdll kit's 0.75. */
library ("esker_derate_test") {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 0.75 ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.8 ;
  operating_conditions ("tt_025C_1v80") {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.8 ;
  }
  default_operating_conditions : "tt_025C_1v80" ;
  voltage_map (VPWR, 1.8) ;
  voltage_map (VGND, 0) ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3") ;
    index_2 ("1, 2, 3") ;
  }
  cell ("sky130_fd_sc_hdll__inv_2") {
    area : 3.7536 ;
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    pin ("A") {
      direction : input ;
      capacitance : 0.0046 ;
      rise_capacitance : 0.0048 ;
      fall_capacitance : 0.0044 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("Y") {
      direction : output ;
      function : "(!A)" ;
      max_capacitance : 0.2 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 1.2") ;
          index_2 ("0.002, 0.02, 0.2") ;
          values ("0.021, 0.067, 0.43", \
            "0.058, 0.104, 0.47", \
            "0.31, 0.37, 0.76") ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 1.2") ;
          index_2 ("0.002, 0.02, 0.2") ;
          values ("0.015, 0.041, 0.24", \
            "0.046, 0.074, 0.28", \
            "0.25, 0.29, 0.52") ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 1.2") ;
          index_2 ("0.002, 0.02, 0.2") ;
          values ("0.03, 0.09, 0.72", \
            "0.05, 0.11, 0.74", \
            "0.12, 0.19, 0.83") ;
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 1.2") ;
          index_2 ("0.002, 0.02, 0.2") ;
          values ("0.02, 0.06, 0.41", \
            "0.035, 0.075, 0.43", \
            "0.09, 0.14, 0.5") ;
        }
      }
    }
  }
}

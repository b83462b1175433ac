/* Test input written by hand for the TotalLoad tests in tests/unit/test_total_load.cpp, not characterised.
   Its tables are made up. Its pin capacitances are close to the kit's, with rise and fall set apart. */
library ("esker_total_load_test") {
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
  slew_derate_from_library : 1 ;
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
  cell ("sky130_fd_sc_hd__ebufn_2") {
    area : 11.2608 ;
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
      capacitance : 0.001818 ;
      rise_capacitance : 0.001893 ;
      fall_capacitance : 0.001744 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("TE_B") {
      direction : input ;
      capacitance : 0.004083 ;
      rise_capacitance : 0.00441 ;
      fall_capacitance : 0.003755 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("Z") {
      direction : output ;
      function : "(A)" ;
      three_state : "(TE_B)" ;
      capacitance : 0.002754 ;
      rise_capacitance : 0.002861 ;
      fall_capacitance : 0.002647 ;
      max_capacitance : 0.125437 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.08, 0.11, 0.42", \
            "0.1, 0.13, 0.44", \
            "0.25, 0.29, 0.61") ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.09, 0.115, 0.36", \
            "0.12, 0.145, 0.39", \
            "0.31, 0.34, 0.6") ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.02, 0.06, 0.5", \
            "0.03, 0.07, 0.51", \
            "0.08, 0.12, 0.55") ;
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.018, 0.05, 0.38", \
            "0.026, 0.058, 0.39", \
            "0.07, 0.1, 0.43") ;
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__inv_2") {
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
      capacitance : 0.0047 ;
      rise_capacitance : 0.004912 ;
      fall_capacitance : 0.004488 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("Y") {
      direction : output ;
      function : "(!A)" ;
      max_capacitance : 0.331431 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.02, 0.06, 0.4", \
            "0.04, 0.08, 0.42", \
            "0.2, 0.25, 0.6") ;
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.012, 0.03, 0.18", \
            "0.03, 0.05, 0.2", \
            "0.1, 0.15, 0.35") ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.014, 0.07, 0.55", \
            "0.03, 0.08, 0.56", \
            "0.15, 0.2, 0.6") ;
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.006, 0.03, 0.24", \
            "0.02, 0.04, 0.25", \
            "0.1, 0.13, 0.3") ;
        }
      }
    }
  }
}

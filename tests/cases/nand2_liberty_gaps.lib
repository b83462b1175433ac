/* A two-input cell whose Liberty leaves out the leakage of state A&B, the
   capacitance of pin B and the fall_power of the arc from B. The !A&B state is
   written as B&!A. */
library ("demo_gaps") {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  power_lut_template (power_2x3) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2, 3") ;
  }
  cell ("demo_nand2") {
    cell_leakage_power : 2.583333 ;
    leakage_power () {
      when : "!A&!B" ;
      value : 1.25 ;
    }
    leakage_power () {
      when : "B&!A" ;
      value : 2.5 ;
    }
    leakage_power () {
      when : "A&!B" ;
      value : 4.0 ;
    }
    pin ("A") {
      direction : input ;
      capacitance : 0.0021 ;
    }
    pin ("B") {
      direction : input ;
      rise_capacitance : 0.0019 ;
    }
    pin ("Y") {
      direction : output ;
      function : "!(A&B)" ;
      internal_power () {
        related_pin : "A" ;
        rise_power (power_2x3) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.010, 0.012, 0.020", \
            "0.011, 0.014, 0.025") ;
        }
        fall_power (power_2x3) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("-0.0026, -0.0025, -0.0020", \
            "-0.0021, -0.0018, -0.0012") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        rise_power (power_2x3) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.009, 0.011, 0.019", \
            "0.010, 0.013, 0.024") ;
        }
      }
    }
  }
}

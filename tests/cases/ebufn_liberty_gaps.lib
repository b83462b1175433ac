/* A three-state buffer whose Liberty leaves out the capacitance of its
   output Z, which is off while TE_B is high. */
library ("demo_three_state") {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  cell ("demo_ebufn") {
    pin ("A") {
      direction : input ;
      capacitance : 0.0020 ;
    }
    pin ("TE_B") {
      direction : input ;
      capacitance : 0.0042 ;
    }
    pin ("Z") {
      direction : output ;
      function : "(A)" ;
      three_state : "(TE_B)" ;
    }
  }
}

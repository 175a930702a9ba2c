library (floor_case) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, ff) ;
  lu_table_template (delay_1x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1000") ;
    index_2 ("1, 50") ;
  }
  power_lut_template (energy_1x2) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1000") ;
    index_2 ("1, 50") ;
  }
  cell (nelvet__inv_1) {
    area : 6.5688 ;
    cell_leakage_power : 7.0e-05 ;
    leakage_power () {
      when : "!A" ;
      value : 6.0e-05 ;
    }
    leakage_power () {
      when : "A" ;
      value : 8.0e-05 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 1.33 ;
      rise_capacitance : 1.32 ;
      fall_capacitance : 1.34 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 50 ;
      max_transition : 1000 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_1x2) {
          index_2 ("1, 50") ;
          values ("0.1, 0.2") ;
        }
        rise_transition (delay_1x2) {
          values ("0.3, 0.4") ;
        }
        cell_fall (delay_1x2) {
          values ("0.5, 0.6") ;
        }
        fall_transition (delay_1x2) {
          values ("0.7, 0.8") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_1x2) {
          values ("0.9, 1.0") ;
        }
        fall_power (energy_1x2) {
          values ("1.1, 1.2") ;
        }
      }
    }
  }
}

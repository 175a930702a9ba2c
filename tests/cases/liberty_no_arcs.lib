/* Made-up inverter with 3 x 3 delay tables */
library (nelvet__test_inv) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, ff) ;
  voltage_map (VPWR, 0.5) ;
  voltage_map (VGND, 0) ;
  // The tables give their own 3-point indices, which replace these.
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3, 4, 5") ;
    index_2 ("1, 2, 3, 4, 5") ;
  }
  cell (nelvet__inv_1) {
    area : 6.5688 ;
    pin (A) {
      direction : input ;
      capacitance : 0.85 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
    }
  }
}

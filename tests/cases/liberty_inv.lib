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
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_5x5) {
          index_1 ("100, 1000, 10000") ;
          index_2 ("1, 5, 20") ;
          values ("1210, 1530, 2870", \
                  "3320, 4410, 6040", \
                  "9150, 10410, 15770") ;
        }
        rise_transition (delay_5x5) {
          index_1 ("100, 1000, 10000") ;
          index_2 ("1, 5, 20") ;
          values ("2010, 2530, 3870", \
                  "4320, 5410, 7040", \
                  "10150, 11410, 16770") ;
        }
        cell_fall (delay_5x5) {
          index_1 ("100, 1000, 10000") ;
          index_2 ("1, 5, 20") ;
          values ("860, 1020, 1940", \
                  "2750, 3090, 4480", \
                  "7610, 8230, 12050") ;
        }
        fall_transition (delay_5x5) {
          index_1 ("100, 1000, 10000") ;
          index_2 ("1, 5, 20") ;
          values ("960, 1120, 2040", \
                  "2850, 3190, 4580", \
                  "7710, 8330, 12150") ;
        }
      }
    }
  }
}

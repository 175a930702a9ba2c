/* Made-up TH23 whose arcs have two side states each, on 4 x 2 tables */
library (nelvet__test_th23) {
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  capacitive_load_unit (1, ff) ;
  lu_table_template (delay_4x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("100, 300, 1000, 3000") ;
    index_2 ("1, 10") ;
  }
  cell (nelvet__inv_1) {
    pin (A) {
      direction : input ;
      capacitance : 0.85 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_4x2) {
          values ("110, 120", "210, 220", "310, 410", "510, 520") ;
        }
        cell_fall (delay_4x2) {
          values ("90, 100", "190, 200", "290, 390", "490, 500") ;
        }
      }
    }
  }
  cell (nelvet__th23_1) {
    pin (A) {
      direction : input ;
      capacitance : 0.9 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.9 ;
    }
    pin (C) {
      direction : input ;
      capacitance : 0.9 ;
    }
    pin (Y) {
      direction : output ;
      function : "(A & B) | (A & C) | (B & C)" ;
      timing () {
        related_pin : "A" ;
        when : "B & !C" ;
        cell_rise (delay_4x2) {
          values ("100, 110", "200, 210", "300, 700", "900, 990") ;
        }
        cell_fall (delay_4x2) {
          values ("50, 60", "150, 160", "250, 400", "800, 880") ;
        }
      }
      timing () {
        related_pin : "A" ;
        when : "!B & C" ;
        cell_rise (delay_4x2) {
          values ("120, 130", "220, 230", "320, 650", "1900, 1990") ;
        }
        cell_fall (delay_4x2) {
          values ("70, 80", "170, 180", "270, 450", "600, 680") ;
        }
      }
      timing () {
        related_pin : "B" ;
        when : "A & !C" ;
        cell_rise (delay_4x2) {
          values ("100, 110", "200, 210", "300, 500", "1500, 1600") ;
        }
        cell_fall (delay_4x2) {
          values ("50, 60", "150, 160", "250, 300", "800, 880") ;
        }
      }
      timing () {
        related_pin : "B" ;
        when : "!A & C" ;
        cell_rise (delay_4x2) {
          values ("120, 130", "220, 230", "320, 520", "600, 680") ;
        }
        cell_fall (delay_4x2) {
          values ("70, 80", "170, 180", "270, 280", "1600, 1680") ;
        }
      }
    }
  }
}

/* Rise delay 1 + s/2, fall delay 10 + s, transitions 2 ns rise and 6 ns fall */
library (case_fall_slow) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_t) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 4, 8") ;
    index_2 ("0.01, 0.1, 1") ;
  }
  cell (bsrep_1) {
    pin (A) {
      direction : input ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (delay_t) {
          values ("1.5, 1.5, 1.5", \
                  "3, 3, 3", \
                  "5, 5, 5") ;
        }
        rise_transition (delay_t) {
          values ("2, 2, 2", \
                  "2, 2, 2", \
                  "2, 2, 2") ;
        }
        cell_fall (delay_t) {
          values ("11, 11, 11", \
                  "14, 14, 14", \
                  "18, 18, 18") ;
        }
        fall_transition (delay_t) {
          values ("6, 6, 6", \
                  "6, 6, 6", \
                  "6, 6, 6") ;
        }
      }
    }
  }
  cell (rep_inv_4) {
    pin (A) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_t) {
          values ("1.5, 1.5, 1.5", \
                  "3, 3, 3", \
                  "5, 5, 5") ;
        }
        rise_transition (delay_t) {
          values ("2, 2, 2", \
                  "2, 2, 2", \
                  "2, 2, 2") ;
        }
        cell_fall (delay_t) {
          values ("11, 11, 11", \
                  "14, 14, 14", \
                  "18, 18, 18") ;
        }
        fall_transition (delay_t) {
          values ("6, 6, 6", \
                  "6, 6, 6", \
                  "6, 6, 6") ;
        }
      }
    }
  }
}

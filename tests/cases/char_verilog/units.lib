/* bsrep_1 of case_rise_slow in ps and fF */
library (case_units) {
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  capacitive_load_unit (1, ff) ;
  lu_table_template (delay_t) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1000, 4000, 8000") ;
    index_2 ("10, 100, 1000") ;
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
          values ("11000, 11000, 11000", \
                  "14000, 14000, 14000", \
                  "18000, 18000, 18000") ;
        }
        rise_transition (delay_t) {
          values ("2000, 2000, 2000", \
                  "2000, 2000, 2000", \
                  "2000, 2000, 2000") ;
        }
        cell_fall (delay_t) {
          values ("1500, 1500, 1500", \
                  "3000, 3000, 3000", \
                  "5000, 5000, 5000") ;
        }
        fall_transition (delay_t) {
          values ("6000, 6000, 6000", \
                  "6000, 6000, 6000", \
                  "6000, 6000, 6000") ;
        }
      }
    }
  }
}

library (case_small) {
  time_unit : "1ns"
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_t) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 4") ;
    index_2 ("0.01, 0.1") ;
  }
  cell (bsrep_1) {
    pin (X) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (delay_t) {
          values ("1, 2", "3, 4") ;
        }
        rise_transition (delay_t) {
          values ("1, 2", "3, 4") ;
        }
        cell_fall (delay_t) {
          values ("1, 2", "3, 4") ;
        }
        fall_transition (delay_t) {
          values ("1, 2", "3, 4") ;
        }
      }
    }
  }
}

library (ursa_sc__tt_025C_0v50) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  capacitive_load_unit (1, pf) ;
  nom_voltage : 0.5 ;
  lu_table_template (delay_bsrep_1) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.5, 1.2") ;
    index_2 ("0.002, 0.03") ;
  }
  cell (bsrep_1) {
    area : 50.0 ;
    pin (X) {
      direction : output ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_bsrep_1) {
          values ("10.0, 11.0", \
                  "12.0, 13.0") ;
        }
      }
    }
  }
}

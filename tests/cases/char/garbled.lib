/* ----------------------------------------------------------------------------
 * garbled.lib      Liberty cut off inside a delay table
 * ---------------------------------------------------------------------------- */
library (garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.1");
  }
  cell (st_c2_1) {
    area : 12.7;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ( "0.10, 0.20", \
                   "0.30, 0.

library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1.0, "pf");
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  /* a comment \{ with an open brace */
  lu_table_template (d2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template (d2t) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }

  cell (c1) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (d2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ("0.20, 0.40", \
                  "0.30, 0.7q");
        }
        cell_fall (d2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ("0.10, 0.12", \
                  "0.16, 0.20");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (d2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ("0.90, 0.90", "0.90, 0.90");
        }
      }
    }
  }
  cell (c2) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (d2t) {
          index_1 ("0.001, 0.011");
          index_2 ("0.1, 0.3");
          values ("0.20, 0.30", "0.40, 0.70");
        }
      }
    }
  }
  cell (c3) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (d2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ("0.10, 0.10", "0.10, 0.10");
        }
        cell_fall (d2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ("0.20, 0.20", "0.20, 0.20");
        }
      }
    }
  }
}

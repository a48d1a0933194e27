/* a two-input gate on a 2 by 2 table, for the reader's tests */
library (tiny) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (gate) {
    pin Y {
    area : 2.5;
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        cell_rise (table2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.10, 0.20", \
            "0.30, 0.40" \
          );
        }
        rise_transition (table2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.5, 0.5", "0.5, 0.5");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (table2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.15, 0.25", "0.35, 0.45");
        }
        rise_transition (table2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.2, 0.2", "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        cell_rise (table2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("9, 9", "9, 9");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.002;
      rise_capacitance_range (0.0015, 0.0025);
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
      rise_capacitance : 0.003;
    }
  }
}

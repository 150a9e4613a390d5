/* a view of another cell, whose name begins with the slice's */
library (armorlane_rx_wire_fast) {
  time_unit : "1ns" ;
  cell (armorlane_rx_wire_old) {
    area : 48000 ;
  }
}

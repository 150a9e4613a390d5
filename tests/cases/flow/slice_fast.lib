/* the slice's view at the fast corner, its name bare */
library (armorlane_rx_wire_fast) {
  time_unit : "1ns" ;
  cell(armorlane_rx_wire) {
    area : 48000 ;
    pin (ck250) {
      direction : input ;
      clock : true ;
      capacitance : 0.0118 ;
    }
  }
}

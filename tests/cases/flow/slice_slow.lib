/* the slice's view at the slow corner, its name quoted */
library (armorlane_rx_wire_slow) {
  time_unit : "1ns" ;
  cell ("armorlane_rx_wire") {
    area : 48000 ;
    pin (ck250) {
      direction : input ;
      clock : true ;
      capacitance : 0.0121 ;
    }
  }
}

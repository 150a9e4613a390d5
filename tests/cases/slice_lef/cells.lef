VERSION 5.7 ;
MACRO sky130_fd_sc_hd__buf_2
  CLASS CORE ;
  PIN A
    ANTENNAGATEAREA  0.126000 ;
    DIRECTION INPUT ;
  END A
END sky130_fd_sc_hd__buf_2
MACRO sky130_fd_sc_hd__diode_2
  CLASS CORE ANTENNACELL ;
  PIN DIODE
    ANTENNADIFFAREA  0.434700 ;
    DIRECTION INPUT ;
  END DIODE
END sky130_fd_sc_hd__diode_2
END LIBRARY

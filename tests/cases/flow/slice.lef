VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO armorlane_rx_wire
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN armorlane_rx_wire 0 0 ;
  SIZE 120 BY 400 ;
  PIN ck250
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met3 ;
        RECT 0 200 0.8 200.3 ;
    END
  END ck250
END armorlane_rx_wire

END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO slice
  CLASS BLOCK ;
  SIZE 20 BY 20 ;
  PIN clock
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 1 0.8 1.3 ;
    END
  END clock
  PIN data[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT  2 0 2.3 0.8 ;
    END
  END data[0]
  PIN result
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT  5 19.2 5.3 20 ;
    END
  END result
END slice
END LIBRARY

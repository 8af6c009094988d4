VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO two
  CLASS BLOCK ;
  FOREIGN two ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.000 BY 2.000 ;
  PIN a
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.000 1.000 0.320 ;
    END
  END a
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.680 4.000 2.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.400 4.000 0.720 ;
    END
  END vss
  OBS
      LAYER li1 ;
        RECT 1.000 1.000 2.000 1.170 ;
  END
END two
END LIBRARY

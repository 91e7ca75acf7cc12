VERSION 5.7 ;
MACRO delaycell
  CLASS BLOCK ;
  SIZE 10.870 BY 15.840 ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END INP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 2.000 2.000 3.000 3.000 ;
    END
  END VDD
  OBS
    LAYER met1 ;
      RECT 4.000 4.000 5.000 5.000 ;
  END
END delaycell
END LIBRARY

VERSION 5.7 ;
MACRO griva
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN vin
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.000 20.000 10.400 50.000 ;
    END
  END vin
  PIN vout
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 80.000 0.000 82.000 30.000 ;
    END
  END vout
  PIN iref
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 8.940 15.200 9.260 ;
    END
  END iref
  PIN g4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 99.500 40.000 100.000 41.000 ;
    END
  END g4
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 30.000 30.000 31.000 31.000 ;
      LAYER met3 ;
        RECT 40.000 45.000 40.400 50.000 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 60.000 48.000 70.000 50.000 ;
    END
  END vdd
  OBS
      LAYER met1 ;
        RECT 0.000 2.000 100.000 48.000 ;
  END
END griva
END LIBRARY

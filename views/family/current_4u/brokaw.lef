VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO brokaw
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN brokaw 0 0 ;
  SIZE 344.250 BY 283.040 ;
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 172.700 281.040 173.500 283.040 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 174.100 281.040 174.900 283.040 ;
    END
  END VSS
  PIN EN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 175.500 281.040 176.300 283.040 ;
    END
  END EN
  PIN VREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 176.900 281.040 177.700 283.040 ;
    END
  END VREF
  PIN VSENSE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 178.300 281.040 179.100 283.040 ;
    END
  END VSENSE
  PIN TRIM0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 179.700 281.040 180.500 283.040 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 181.100 281.040 181.900 283.040 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 182.500 281.040 183.300 283.040 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 183.900 281.040 184.700 283.040 ;
    END
  END TRIM3
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 344.150 282.940 ;
    LAYER Metal2 ;
      RECT 2.820 2.650 342.050 282.740 ;
    LAYER Metal3 ;
      RECT 2.720 2.650 342.100 282.740 ;
    LAYER Metal4 ;
      RECT 38.900 2.455 184.700 281.040 ;
      RECT 38.900 281.040 172.700 283.040 ;
      RECT 173.500 281.040 174.100 283.040 ;
      RECT 174.900 281.040 175.500 283.040 ;
      RECT 176.300 281.040 176.900 283.040 ;
      RECT 177.700 281.040 178.300 283.040 ;
      RECT 179.100 281.040 179.700 283.040 ;
      RECT 180.500 281.040 181.100 283.040 ;
      RECT 181.900 281.040 182.500 283.040 ;
      RECT 183.300 281.040 183.900 283.040 ;
      RECT 184.700 2.455 321.050 283.040 ;
    LAYER Metal5 ;
      RECT 28.500 209.380 341.850 257.260 ;
    LAYER TopMetal1 ;
      RECT 29.650 209.750 341.010 256.890 ;
  END
END brokaw

END LIBRARY

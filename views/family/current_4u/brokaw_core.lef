VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO brokaw_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN brokaw_core 0 0 ;
  SIZE 134.550 BY 197.750 ;
  PIN CA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.300 61.310 2.100 186.760 ;
    END
  END CA
  PIN CB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 2.500 61.910 3.300 187.360 ;
    END
  END CB
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 3.700 57.700 4.500 183.150 ;
    END
  END B
  PIN EA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 4.900 3.650 5.700 184.650 ;
    END
  END EA
  PIN EB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 6.100 3.050 6.900 185.250 ;
    END
  END EB
  PIN ER
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 7.300 2.450 8.100 3.250 ;
    END
  END ER
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.200 134.450 0.800 ;
        RECT 0.100 196.950 134.450 197.550 ;
        RECT 0.200 0.100 0.800 197.650 ;
        RECT 133.750 0.100 134.350 197.650 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 0.200 0.200 ;
      RECT 0.100 0.800 0.200 196.950 ;
      RECT 0.100 197.550 0.200 197.650 ;
      RECT 0.800 0.100 133.750 0.200 ;
      RECT 0.800 0.800 133.750 196.950 ;
      RECT 0.800 197.550 133.750 197.650 ;
      RECT 134.350 0.100 134.450 0.200 ;
      RECT 134.350 0.800 134.450 196.950 ;
      RECT 134.350 197.550 134.450 197.650 ;
    LAYER Metal2 ;
      RECT 3.775 1.500 134.250 193.640 ;
    LAYER Metal3 ;
      RECT 1.450 1.500 134.300 187.110 ;
    LAYER Metal4 ;
      RECT 1.300 2.450 7.300 3.050 ;
      RECT 1.300 3.050 6.100 3.650 ;
      RECT 1.300 3.650 4.900 57.700 ;
      RECT 1.300 57.700 3.700 61.310 ;
      RECT 1.300 186.760 2.500 187.360 ;
      RECT 2.100 61.310 3.700 61.910 ;
      RECT 2.100 61.910 2.500 186.760 ;
      RECT 3.300 61.910 3.700 183.150 ;
      RECT 3.300 183.150 4.900 184.650 ;
      RECT 3.300 184.650 6.100 185.250 ;
      RECT 3.300 185.250 8.100 187.360 ;
      RECT 4.500 57.700 4.900 183.150 ;
      RECT 5.700 3.650 6.100 184.650 ;
      RECT 6.900 3.050 7.300 185.250 ;
      RECT 7.300 3.250 8.100 185.250 ;
  END
END brokaw_core

END LIBRARY

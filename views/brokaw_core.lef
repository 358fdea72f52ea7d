VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO brokaw_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN brokaw_core 0 0 ;
  SIZE 134.550 BY 204.550 ;
  PIN CA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.300 68.110 2.100 193.560 ;
    END
  END CA
  PIN CB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 2.500 68.710 3.300 194.160 ;
    END
  END CB
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 3.700 64.500 4.500 189.950 ;
    END
  END B
  PIN EA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 4.900 3.650 5.700 191.450 ;
    END
  END EA
  PIN EB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 6.100 3.050 6.900 192.050 ;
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
        RECT 0.100 203.750 134.450 204.350 ;
        RECT 0.200 0.100 0.800 204.450 ;
        RECT 133.750 0.100 134.350 204.450 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 0.200 0.200 ;
      RECT 0.100 0.800 0.200 203.750 ;
      RECT 0.100 204.350 0.200 204.450 ;
      RECT 0.800 0.100 133.750 0.200 ;
      RECT 0.800 0.800 133.750 203.750 ;
      RECT 0.800 204.350 133.750 204.450 ;
      RECT 134.350 0.100 134.450 0.200 ;
      RECT 134.350 0.800 134.450 203.750 ;
      RECT 134.350 204.350 134.450 204.450 ;
    LAYER Metal2 ;
      RECT 3.775 1.500 134.250 200.440 ;
    LAYER Metal3 ;
      RECT 1.450 1.500 134.300 193.910 ;
    LAYER Metal4 ;
      RECT 1.300 2.450 7.300 3.050 ;
      RECT 1.300 3.050 6.100 3.650 ;
      RECT 1.300 3.650 4.900 64.500 ;
      RECT 1.300 64.500 3.700 68.110 ;
      RECT 1.300 193.560 2.500 194.160 ;
      RECT 2.100 68.110 3.700 68.710 ;
      RECT 2.100 68.710 2.500 193.560 ;
      RECT 3.300 68.710 3.700 189.950 ;
      RECT 3.300 189.950 4.900 191.450 ;
      RECT 3.300 191.450 6.100 192.050 ;
      RECT 3.300 192.050 8.100 194.160 ;
      RECT 4.500 64.500 4.900 189.950 ;
      RECT 5.700 3.650 6.100 191.450 ;
      RECT 6.900 3.050 7.300 192.050 ;
      RECT 7.300 3.250 8.100 192.050 ;
  END
END brokaw_core

END LIBRARY

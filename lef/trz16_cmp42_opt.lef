VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO trz16_cmp42_opt
  FOREIGN trz16_cmp42_opt 0 0 ;
  CLASS BLOCK ;
  SIZE 14.26 BY 5.44 ;
  PIN Carry
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 2.91 0.8 3.21 ;
    END
  END Carry
  PIN Carry_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  7.52 4.955 7.66 5.44 ;
    END
  END Carry_N
  PIN Sum
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  6.6 0 6.74 0.485 ;
    END
  END Sum
  PIN Sum_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  13.46 2.91 14.26 3.21 ;
    END
  END Sum_N
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 1.55 0.8 1.85 ;
    END
  END X1
  PIN X1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  3.84 0 3.98 0.485 ;
    END
  END X1_N
  PIN X2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  2 0 2.14 0.485 ;
    END
  END X2
  PIN X2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  4.76 0 4.9 0.485 ;
    END
  END X2_N
  PIN X3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  2.92 0 3.06 0.485 ;
    END
  END X3
  PIN X3_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  5.68 0 5.82 0.485 ;
    END
  END X3_N
  PIN X4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  6.6 4.955 6.74 5.44 ;
    END
  END X4
  PIN X4_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  7.52 0 7.66 0.485 ;
    END
  END X4_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT  14.12 -0.24 14.26 0.24 ;
        RECT  0 -0.24 0.14 0.24 ;
        RECT  0 -0.24 14.26 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT  14.12 5.2 14.26 5.68 ;
        RECT  0 5.2 0.14 5.68 ;
        RECT  0 5.2 14.26 5.68 ;
    END
  END VPWR
  OBS
    LAYER nwell ;
     RECT  0 -0.24 14.26 5.68 ;
    LAYER pwell ;
     RECT  0 -0.24 14.26 5.68 ;
    LAYER li1 ;
     RECT  0 -0.24 14.26 5.68 ;
    LAYER met1 ;
     RECT  0 -0.24 14.26 5.68 ;
    LAYER met2 ;
     RECT  0 -0.24 14.26 5.68 ;
    LAYER met3 ;
     RECT  0 -0.24 14.26 5.68 ;
  END
END trz16_cmp42_opt
END LIBRARY

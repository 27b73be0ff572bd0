VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO trz16_cmp42_orig
  FOREIGN trz16_cmp42_orig 0 0 ;
  CLASS BLOCK ;
  SIZE 30.36 BY 5.44 ;
  PIN Carry
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  11.2 0 11.34 0.485 ;
    END
  END Carry
  PIN Carry_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  14.88 0 15.02 0.485 ;
    END
  END Carry_N
  PIN Sum
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  29.56 2.91 30.36 3.21 ;
    END
  END Sum
  PIN Sum_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  29.56 1.55 30.36 1.85 ;
    END
  END Sum_N
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 2.91 0.8 3.21 ;
    END
  END X1
  PIN X1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 1.55 0.8 1.85 ;
    END
  END X1_N
  PIN X2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  3.84 0 3.98 0.485 ;
    END
  END X2
  PIN X2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  2 0 2.14 0.485 ;
    END
  END X2_N
  PIN X3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  18.56 0 18.7 0.485 ;
    END
  END X3
  PIN X3_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  16.72 0 16.86 0.485 ;
    END
  END X3_N
  PIN X4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  19.48 0 19.62 0.485 ;
    END
  END X4
  PIN X4_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  17.64 0 17.78 0.485 ;
    END
  END X4_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT  30.22 -0.24 30.36 0.24 ;
        RECT  0 -0.24 0.14 0.24 ;
        RECT  0 -0.24 30.36 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT  30.22 5.2 30.36 5.68 ;
        RECT  0 5.2 0.14 5.68 ;
        RECT  0 5.2 30.36 5.68 ;
    END
  END VPWR
  OBS
    LAYER nwell ;
     RECT  0 -0.24 30.36 5.68 ;
    LAYER pwell ;
     RECT  0 -0.24 30.36 5.68 ;
    LAYER li1 ;
     RECT  0 -0.24 30.36 5.68 ;
    LAYER met1 ;
     RECT  0 -0.24 30.36 5.68 ;
    LAYER met2 ;
     RECT  0 -0.24 30.36 5.68 ;
    LAYER met3 ;
     RECT  0 -0.24 30.36 5.68 ;
  END
END trz16_cmp42_orig
END LIBRARY

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ectile_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ectile_tap 0 0 ;
  SIZE 0.960 BY 12.600 ;
  SYMMETRY X Y ;
  SITE ectile_cml_site ;
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.200 0.960 13.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.400 0.960 0.400 ;
    END
  END VSS
END ectile_tap

END LIBRARY

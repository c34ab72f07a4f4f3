VERSION 5.8 ;
MACRO good
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ectile_cml_site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 3.000 0.340 6.000 ;
    END
  END A
  PIN VBN
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 0.960 0.940 ;
    END
  END VBN
  PIN VDD
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.160 0.960 7.960 ;
    END
  END VDD
  PIN VSS
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.400 0.960 0.400 ;
    END
  END VSS
END good
END LIBRARY

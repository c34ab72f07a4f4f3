VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ectile_cmlbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ectile_cmlbuf_1 0 0 ;
  SIZE 4.800 BY 12.600 ;
  SYMMETRY X Y ;
  SITE ectile_cml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 3.600 0.820 6.015 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.980 3.600 4.180 6.015 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.020 3.600 3.220 6.015 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.580 3.600 1.780 6.015 ;
    END
  END Y_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 4.800 0.940 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 12.200 4.800 13.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.400 4.800 0.400 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 1.080 0.560 3.040 ;
    LAYER Metal1 ;
      RECT 1.360 1.080 1.520 3.040 ;
    LAYER Metal1 ;
      RECT 2.320 1.080 2.480 3.040 ;
    LAYER Metal1 ;
      RECT 3.280 1.080 3.440 3.040 ;
    LAYER Metal1 ;
      RECT 4.240 1.080 4.400 3.040 ;
    LAYER Metal1 ;
      RECT 0.880 0.710 1.040 0.970 ;
    LAYER Metal1 ;
      RECT 0.745 0.735 1.175 0.945 ;
    LAYER Metal2 ;
      RECT 0.860 0.695 1.060 0.985 ;
    LAYER Metal3 ;
      RECT 0.815 0.740 1.105 0.940 ;
    LAYER Metal2 ;
      RECT 0.860 0.480 1.060 1.200 ;
    LAYER Metal1 ;
      RECT 3.760 0.710 3.920 0.970 ;
    LAYER Metal1 ;
      RECT 3.625 0.735 4.055 0.945 ;
    LAYER Metal2 ;
      RECT 3.740 0.695 3.940 0.985 ;
    LAYER Metal3 ;
      RECT 3.695 0.740 3.985 0.940 ;
    LAYER Metal2 ;
      RECT 3.740 0.480 3.940 1.200 ;
    LAYER Metal1 ;
      RECT 0.400 0.000 0.560 3.040 ;
    LAYER Metal1 ;
      RECT 1.360 1.080 1.520 3.380 ;
    LAYER Metal1 ;
      RECT 2.320 0.000 2.480 3.040 ;
    LAYER Metal1 ;
      RECT 3.280 1.080 3.440 3.380 ;
    LAYER Metal1 ;
      RECT 4.240 0.000 4.400 3.040 ;
    LAYER Metal1 ;
      RECT 0.880 3.620 1.040 5.580 ;
    LAYER Metal1 ;
      RECT 1.600 3.620 1.760 5.580 ;
    LAYER Metal1 ;
      RECT 2.320 3.620 2.480 5.580 ;
    LAYER Metal1 ;
      RECT 3.040 3.620 3.200 5.580 ;
    LAYER Metal1 ;
      RECT 3.760 3.620 3.920 5.580 ;
    LAYER Metal1 ;
      RECT 0.880 3.220 3.920 3.380 ;
    LAYER Metal1 ;
      RECT 0.880 3.220 1.040 5.580 ;
    LAYER Metal1 ;
      RECT 2.320 3.220 2.480 5.580 ;
    LAYER Metal1 ;
      RECT 3.760 3.220 3.920 5.580 ;
    LAYER Metal1 ;
      RECT 0.590 5.785 0.850 5.945 ;
    LAYER Metal1 ;
      RECT 0.505 5.760 0.935 5.970 ;
    LAYER Metal2 ;
      RECT 0.620 5.720 0.820 6.010 ;
    LAYER Metal1 ;
      RECT 3.950 5.785 4.210 5.945 ;
    LAYER Metal1 ;
      RECT 3.865 5.760 4.295 5.970 ;
    LAYER Metal2 ;
      RECT 3.980 5.720 4.180 6.010 ;
    LAYER Metal1 ;
      RECT 1.450 6.245 1.910 6.445 ;
    LAYER Metal1 ;
      RECT 1.450 11.805 1.910 12.005 ;
    LAYER Metal1 ;
      RECT 2.890 6.245 3.350 6.445 ;
    LAYER Metal1 ;
      RECT 2.890 11.805 3.350 12.005 ;
    LAYER Metal1 ;
      RECT 1.600 3.620 1.760 6.445 ;
    LAYER Metal1 ;
      RECT 1.450 11.805 1.910 12.600 ;
    LAYER Metal1 ;
      RECT 3.040 3.620 3.200 6.445 ;
    LAYER Metal1 ;
      RECT 2.890 11.805 3.350 12.600 ;
    LAYER Metal1 ;
      RECT 1.575 4.385 1.785 4.815 ;
    LAYER Metal2 ;
      RECT 1.580 4.455 1.780 4.745 ;
    LAYER Metal1 ;
      RECT 3.015 4.385 3.225 4.815 ;
    LAYER Metal2 ;
      RECT 3.020 4.455 3.220 4.745 ;
  END
END ectile_cmlbuf_1

END LIBRARY

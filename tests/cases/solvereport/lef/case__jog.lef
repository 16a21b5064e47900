VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case__jog
  CLASS CORE ;
  FOREIGN case__jog ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detrak12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 2.295 ;
    END
  END A
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.000 3.995 2.760 4.165 ;
    LAYER met1 ;
        RECT 0.380 1.020 0.540 1.700 ;
        RECT 0.610 1.530 0.770 2.040 ;
        RECT 2.220 0.340 2.380 2.720 ;
  END
END case__jog

END LIBRARY

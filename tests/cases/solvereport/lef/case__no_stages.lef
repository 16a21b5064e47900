VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case__no_stages
  CLASS CORE ;
  FOREIGN case__no_stages ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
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
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.000 3.995 1.840 4.165 ;
    LAYER met1 ;
        RECT 0.380 1.020 0.540 2.040 ;
  END
END case__no_stages

END LIBRARY

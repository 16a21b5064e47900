VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case__tap
  CLASS CORE WELLTAP ;
  FOREIGN case__tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detrak12t ;
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.000 3.995 0.460 4.165 ;
  END
END case__tap

END LIBRARY

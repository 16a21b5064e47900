VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case__paired_nohint
  CLASS CORE ;
  FOREIGN case__paired_nohint ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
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
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.000 3.995 1.380 4.165 ;
    LAYER met1 ;
        RECT 0.380 0.680 0.540 2.380 ;
        RECT 0.840 2.210 1.000 2.890 ;
  END
END case__paired_nohint

END LIBRARY

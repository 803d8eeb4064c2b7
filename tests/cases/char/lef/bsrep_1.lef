VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO bsrep_1
  CLASS CORE ;
  FOREIGN bsrep_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 170.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ursa_sc ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 88.800 2.690 89.130 2.860 ;
    END
  END A
END bsrep_1
END LIBRARY

# A made-up LEF: the site and property definitions also use SIZE and MACRO.
VERSION 5.7 ;
PROPERTYDEFINITIONS
  MACRO toyProperty STRING ;
END PROPERTYDEFINITIONS

SITE toysite
  CLASS CORE ;
  SIZE 0.5 BY 3.0 ;
END toysite

MACRO toy_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.5 BY 3.0 ;   # three sites wide
  SITE toysite ;
  PIN I
    DIRECTION INPUT ;
    PORT
      LAYER met1 ;
        RECT 0.1 0.1 0.4 0.4 ;
    END
  END I
END toy_inv_1

MACRO toy_nand2_2
  CLASS CORE ;
  SIZE 2.5 BY 3.0 ;
END toy_nand2_2

END LIBRARY

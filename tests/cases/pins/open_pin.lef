# PIN A has no END A before PIN B
VERSION 5.7 ;
MACRO open_pin
  SIZE 2.760 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.400 2.100 ;
    END
  PIN B
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.990 1.785 2.400 2.100 ;
    END
  END B
END open_pin
END LIBRARY

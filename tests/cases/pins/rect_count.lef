# a RECT of three numbers
VERSION 5.7 ;
MACRO rect_count
  SIZE 2.760 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.400 ;
    END
  END A
END rect_count
END LIBRARY

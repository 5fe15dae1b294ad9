# a RECT with a word for a number
VERSION 5.7 ;
MACRO rect_word
  SIZE 2.760 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 x1 2.100 ;
    END
  END A
END rect_word
END LIBRARY

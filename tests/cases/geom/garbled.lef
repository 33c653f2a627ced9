# Cell abstract with a SIZE that lost its height and a pin that is never closed
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO garbled
  CLASS CORE ;
  SIZE 1.84 BY ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.145 2.765 0.315 ;
END garbled
END LIBRARY

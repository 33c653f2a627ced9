# Cell abstract cut off inside a pin, with a RECT of three numbers
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO garbled_qr_1
  CLASS CORE ;
  SIZE 0.92 BY 5.44 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.785 0.315 ;

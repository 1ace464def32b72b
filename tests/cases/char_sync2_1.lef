VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rr_sync2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 12.880 BY 2.720 ;
  SITE unithd ;
END rr_sync2_1

END LIBRARY

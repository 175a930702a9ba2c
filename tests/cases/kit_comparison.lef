# Made-up LEF for the size reader
VERSION 5.7 ;

SITE narrow
  CLASS CORE ;
  SIZE 0.460 BY 2.380 ;
END narrow

MACRO good_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  SITE unithd ;
END good_1

MACRO nosize_1
  CLASS CORE ;
END nosize_1

MACRO garbled_1
  CLASS CORE ;
  SIZE 1.380 2.720 ;
END garbled_1

MACRO letters_1
  CLASS CORE ;
  SIZE 1.38O BY 2.720 ;
END letters_1

MACRO twice_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SIZE 0.920 BY 2.720 ;
END twice_1

MACRO zero_1
  CLASS CORE ;
  SIZE 0.000 BY 2.720 ;
END zero_1

MACRO after_1
  SIZE 5.000 BY 2.720 ;
END after_1

END LIBRARY

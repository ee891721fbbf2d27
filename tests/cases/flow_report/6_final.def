VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN bretrim_decoder ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 72240 72240 ) ;
ROW ROW_0 unithd 1380 2720 N DO 151 BY 1 STEP 460 0 ;
END DESIGN

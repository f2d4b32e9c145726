VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_no_components ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 15360 3330 ) ;
ROW ROW_0 yolt_site 0 0 N DO 32 BY 1 STEP 480 0 ;
END DESIGN

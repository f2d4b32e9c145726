VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_count ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 15360 3330 ) ;
ROW ROW_0 yolt_site 0 0 N DO 32 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N ;
    - _1_ yolt_inv_1 + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_no_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 15360 3330 ) ;
COMPONENTS 2 ;
    - TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N ;
    - _1_ yolt_inv_1 + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_hand ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 29280 3330 ) ;
ROW ROW_0 yolt_site 0 0 N DO 61 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N ;
    - TAP_1 yolt_tap_1 + SOURCE DIST + FIXED ( 28800 0 ) N ;
    - gate yolt_th23_1 + PLACED ( 11520 0 ) N ;
END COMPONENTS
END DESIGN

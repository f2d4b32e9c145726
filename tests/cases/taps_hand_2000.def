VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_hand_2000 ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 58560 6660 ) ;
ROW ROW_0 yolt_site 0 0 N DO 61 BY 1 STEP 960 0 ;
# taps_hand.def at 2000 units to the micron
COMPONENTS 3 ;
    - TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N ;
    - TAP_1 yolt_tap_1 + SOURCE DIST + FIXED ( 57600 0 ) N ;
    - gate yolt_th23_1 + PLACED ( 23040 0 ) N ;
END COMPONENTS
END DESIGN

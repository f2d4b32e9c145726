VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_row_end ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 3330 ) ;
ROW ROW_0 yolt_site 0 0 N DO 100 BY 1 STEP 480 0 ;
# taps at sites 0 and 60 and none at the row end; last ends at 48.00 um, 18.96 um from the tap centre at 29.04 um
COMPONENTS 4 ;
    - TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N ;
    - TAP_1 yolt_tap_1 + SOURCE DIST + FIXED ( 28800 0 ) N ;
    - middle yolt_inv_1 + PLACED ( 14400 0 ) N ;
    - last yolt_th34w2_1 + PLACED ( 40800 0 ) N ;
END COMPONENTS
END DESIGN

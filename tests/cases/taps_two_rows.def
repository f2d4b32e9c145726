VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_two_rows ;
UNITS DISTANCE MICRONS 1000 ;
PROPERTYDEFINITIONS
    COMPONENTPIN designRuleWidth REAL ;
    DESIGN FE_CORE_BOX_LL_X REAL 0.000 ;
END PROPERTYDEFINITIONS
DIEAREA ( 0 0 ) ( 19200 6660 ) ;
ROW ROW_0 yolt_site 0 0 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 yolt_site 0 3330 FS DO 40 BY 1 STEP 480 0 ;
# taps at sites 0 and 39 of each row, centres 0.24 and 18.96 um
# near 5.52 um at its right edge, left 6.00 um at its left edge, wide 9.36 um at the midpoint 9.60 um
COMPONENTS 7 ;
    - TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N ;
    - TAP_1 yolt_tap_1 + SOURCE DIST + FIXED ( 18720 0 ) N ;
    - TAP_2 yolt_tap_1 + SOURCE DIST + FIXED ( 0 3330 ) FS ;
    - TAP_3 yolt_tap_1 + SOURCE DIST + FIXED ( 18720 3330 ) FS ;
    - near yolt_inv_1 + PLACED ( 4800 0 ) FN ;
    - left yolt_inv_1 + PLACED ( 12960 0 ) N ;
    - wide yolt_th23_1
      + PLACED ( 5760 3330 ) S ;
END COMPONENTS
END DESIGN

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_two_rows_swapped ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 19200 6660 ) ;
ROW ROW_0 yolt_site 0 0 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 yolt_site 0 3330 FS DO 40 BY 1 STEP 480 0 ;
# as taps_two_rows.def with the cells of the two rows exchanged and listed in reverse
COMPONENTS 7 ;
    - wide yolt_th23_1
      + PLACED ( 5760 0 ) N ;
    - left yolt_inv_1 + PLACED ( 12960 3330 ) FS ;
    - near yolt_inv_1 + PLACED ( 4800 3330 ) S ;
    - TAP_3 yolt_tap_1 + SOURCE DIST + FIXED ( 18720 3330 ) FS ;
    - TAP_2 yolt_tap_1 + SOURCE DIST + FIXED ( 0 3330 ) FS ;
    - TAP_1 yolt_tap_1 + SOURCE DIST + FIXED ( 18720 0 ) N ;
    - TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N ;
END COMPONENTS
END DESIGN

# OpenROAD write_def after tapcell -distance 14 -tapcell_master yolt_tap_1, global and detailed placement and
# optimize_mirroring, for a chain of 41 yolt_inv_1 and 10 yolt_th23_1 on a core of 50 by 20 um
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 30000 ) ;
ROW ROW_0 yolt_site 5280 6660 N DO 103 BY 1 STEP 480 0 ;
ROW ROW_1 yolt_site 5280 9990 FS DO 103 BY 1 STEP 480 0 ;
ROW ROW_2 yolt_site 5280 13320 N DO 103 BY 1 STEP 480 0 ;
ROW ROW_3 yolt_site 5280 16650 FS DO 103 BY 1 STEP 480 0 ;
ROW ROW_4 yolt_site 5280 19980 N DO 103 BY 1 STEP 480 0 ;
COMPONENTS 61 ;
    - TAP_TAPCELL_ROW_0_0 yolt_tap_1 + SOURCE DIST + FIXED ( 19200 6660 ) N ;
    - TAP_TAPCELL_ROW_0_1 yolt_tap_1 + SOURCE DIST + FIXED ( 33120 6660 ) N ;
    - TAP_TAPCELL_ROW_0_2 yolt_tap_1 + SOURCE DIST + FIXED ( 47040 6660 ) N ;
    - TAP_TAPCELL_ROW_1_3 yolt_tap_1 + SOURCE DIST + FIXED ( 33120 9990 ) FS ;
    - TAP_TAPCELL_ROW_2_4 yolt_tap_1 + SOURCE DIST + FIXED ( 19200 13320 ) N ;
    - TAP_TAPCELL_ROW_2_5 yolt_tap_1 + SOURCE DIST + FIXED ( 47040 13320 ) N ;
    - TAP_TAPCELL_ROW_3_6 yolt_tap_1 + SOURCE DIST + FIXED ( 33120 16650 ) FS ;
    - TAP_TAPCELL_ROW_4_7 yolt_tap_1 + SOURCE DIST + FIXED ( 19200 19980 ) N ;
    - TAP_TAPCELL_ROW_4_8 yolt_tap_1 + SOURCE DIST + FIXED ( 33120 19980 ) N ;
    - TAP_TAPCELL_ROW_4_9 yolt_tap_1 + SOURCE DIST + FIXED ( 47040 19980 ) N ;
    - g0 yolt_th23_1 + PLACED ( 6720 6660 ) FN ;
    - g12 yolt_th23_1 + PLACED ( 21600 9990 ) FS ;
    - g16 yolt_th23_1 + PLACED ( 27360 9990 ) FS ;
    - g20 yolt_th23_1 + PLACED ( 27360 16650 ) FS ;
    - g24 yolt_th23_1 + PLACED ( 27360 19980 ) FN ;
    - g28 yolt_th23_1 + PLACED ( 36960 16650 ) FS ;
    - g32 yolt_th23_1 + PLACED ( 43200 16650 ) FS ;
    - g36 yolt_th23_1 + PLACED ( 48960 16650 ) FS ;
    - g4 yolt_th23_1 + PLACED ( 10080 9990 ) FS ;
    - g8 yolt_th23_1 + PLACED ( 15840 9990 ) FS ;
    - last yolt_inv_1 + PLACED ( 49920 13320 ) N ;
    - u0 yolt_inv_1 + PLACED ( 9120 13320 ) FN ;
    - u1 yolt_inv_1 + PLACED ( 6240 9990 ) FS ;
    - u10 yolt_inv_1 + PLACED ( 20160 6660 ) N ;
    - u11 yolt_inv_1 + PLACED ( 22080 6660 ) N ;
    - u12 yolt_inv_1 + PLACED ( 24000 6660 ) N ;
    - u13 yolt_inv_1 + PLACED ( 26400 6660 ) N ;
    - u14 yolt_inv_1 + PLACED ( 27360 6660 ) N ;
    - u15 yolt_inv_1 + PLACED ( 28320 6660 ) N ;
    - u16 yolt_inv_1 + PLACED ( 30240 6660 ) N ;
    - u17 yolt_inv_1 + PLACED ( 34560 9990 ) S ;
    - u18 yolt_inv_1 + PLACED ( 31200 6660 ) FN ;
    - u19 yolt_inv_1 + PLACED ( 33600 9990 ) S ;
    - u2 yolt_inv_1 + PLACED ( 7200 9990 ) FS ;
    - u20 yolt_inv_1 + PLACED ( 28320 13320 ) N ;
    - u21 yolt_inv_1 + PLACED ( 29280 13320 ) N ;
    - u22 yolt_inv_1 + PLACED ( 26400 16650 ) FS ;
    - u23 yolt_inv_1 + PLACED ( 30240 13320 ) N ;
    - u24 yolt_inv_1 + PLACED ( 31200 13320 ) N ;
    - u25 yolt_inv_1 + PLACED ( 32160 13320 ) N ;
    - u26 yolt_inv_1 + PLACED ( 33600 16650 ) FS ;
    - u27 yolt_inv_1 + PLACED ( 34560 16650 ) FS ;
    - u28 yolt_inv_1 + PLACED ( 36000 16650 ) FS ;
    - u29 yolt_inv_1 + PLACED ( 38880 13320 ) N ;
    - u3 yolt_inv_1 + PLACED ( 8160 9990 ) FS ;
    - u30 yolt_inv_1 + PLACED ( 39840 13320 ) FN ;
    - u31 yolt_inv_1 + PLACED ( 41280 13320 ) N ;
    - u32 yolt_inv_1 + PLACED ( 43200 13320 ) N ;
    - u33 yolt_inv_1 + PLACED ( 45120 13320 ) N ;
    - u34 yolt_inv_1 + PLACED ( 45600 19980 ) FN ;
    - u35 yolt_inv_1 + PLACED ( 47520 13320 ) N ;
    - u36 yolt_inv_1 + PLACED ( 48480 13320 ) N ;
    - u37 yolt_inv_1 + PLACED ( 48960 19980 ) N ;
    - u38 yolt_inv_1 + PLACED ( 50880 13320 ) FN ;
    - u39 yolt_inv_1 + PLACED ( 49920 19980 ) FN ;
    - u4 yolt_inv_1 + PLACED ( 9120 9990 ) FS ;
    - u5 yolt_inv_1 + PLACED ( 12960 13320 ) N ;
    - u6 yolt_inv_1 + PLACED ( 13440 6660 ) FN ;
    - u7 yolt_inv_1 + PLACED ( 15360 6660 ) N ;
    - u8 yolt_inv_1 + PLACED ( 17280 6660 ) N ;
    - u9 yolt_inv_1 + PLACED ( 19680 13320 ) N ;
END COMPONENTS
PINS 2 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL ;
    - y + NET y + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
NETS 42 ;
    - a ( PIN a ) ( u0 A ) + USE SIGNAL ;
    - n0 ( u1 A ) ( u0 Y ) ( g0 A ) + USE SIGNAL ;
    - n1 ( u2 A ) ( u1 Y ) ( g0 B ) + USE SIGNAL ;
    - n10 ( u11 A ) ( u10 Y ) ( g8 C ) + USE SIGNAL ;
    - n11 ( u12 A ) ( u11 Y ) + USE SIGNAL ;
    - n12 ( u13 A ) ( u12 Y ) ( g12 A ) + USE SIGNAL ;
    - n13 ( u14 A ) ( u13 Y ) ( g12 B ) + USE SIGNAL ;
    - n14 ( u15 A ) ( u14 Y ) ( g12 C ) + USE SIGNAL ;
    - n15 ( u16 A ) ( u15 Y ) + USE SIGNAL ;
    - n16 ( u17 A ) ( u16 Y ) ( g16 A ) + USE SIGNAL ;
    - n17 ( u18 A ) ( u17 Y ) ( g16 B ) + USE SIGNAL ;
    - n18 ( u19 A ) ( u18 Y ) ( g16 C ) + USE SIGNAL ;
    - n19 ( u20 A ) ( u19 Y ) + USE SIGNAL ;
    - n2 ( u3 A ) ( u2 Y ) ( g0 C ) + USE SIGNAL ;
    - n20 ( u21 A ) ( u20 Y ) ( g20 A ) + USE SIGNAL ;
    - n21 ( u22 A ) ( u21 Y ) ( g20 B ) + USE SIGNAL ;
    - n22 ( u23 A ) ( u22 Y ) ( g20 C ) + USE SIGNAL ;
    - n23 ( u24 A ) ( u23 Y ) + USE SIGNAL ;
    - n24 ( u25 A ) ( u24 Y ) ( g24 A ) + USE SIGNAL ;
    - n25 ( u26 A ) ( u25 Y ) ( g24 B ) + USE SIGNAL ;
    - n26 ( u27 A ) ( u26 Y ) ( g24 C ) + USE SIGNAL ;
    - n27 ( u28 A ) ( u27 Y ) + USE SIGNAL ;
    - n28 ( u29 A ) ( u28 Y ) ( g28 A ) + USE SIGNAL ;
    - n29 ( u30 A ) ( u29 Y ) ( g28 B ) + USE SIGNAL ;
    - n3 ( u4 A ) ( u3 Y ) + USE SIGNAL ;
    - n30 ( u31 A ) ( u30 Y ) ( g28 C ) + USE SIGNAL ;
    - n31 ( u32 A ) ( u31 Y ) + USE SIGNAL ;
    - n32 ( u33 A ) ( u32 Y ) ( g32 A ) + USE SIGNAL ;
    - n33 ( u34 A ) ( u33 Y ) ( g32 B ) + USE SIGNAL ;
    - n34 ( u35 A ) ( u34 Y ) ( g32 C ) + USE SIGNAL ;
    - n35 ( u36 A ) ( u35 Y ) + USE SIGNAL ;
    - n36 ( u37 A ) ( u36 Y ) ( g36 A ) + USE SIGNAL ;
    - n37 ( u38 A ) ( u37 Y ) ( g36 B ) + USE SIGNAL ;
    - n38 ( u39 A ) ( u38 Y ) ( g36 C ) + USE SIGNAL ;
    - n39 ( u39 Y ) ( last A ) + USE SIGNAL ;
    - n4 ( u5 A ) ( u4 Y ) ( g4 A ) + USE SIGNAL ;
    - n5 ( u6 A ) ( u5 Y ) ( g4 B ) + USE SIGNAL ;
    - n6 ( u7 A ) ( u6 Y ) ( g4 C ) + USE SIGNAL ;
    - n7 ( u8 A ) ( u7 Y ) + USE SIGNAL ;
    - n8 ( u9 A ) ( u8 Y ) ( g8 A ) + USE SIGNAL ;
    - n9 ( u9 Y ) ( u10 A ) ( g8 B ) + USE SIGNAL ;
    - y ( PIN y ) ( last Y ) + USE SIGNAL ;
END NETS
END DESIGN

# Hand-made placements for tests/test_taps.py. Each table is one design, which the test writes out as DEF.

[count]
units = 1000
die = [15360, 3330]
declared = 3
rows = [
    "ROW_0 yolt_site 0 0 N DO 32 BY 1 STEP 480 0",
]
components = [
    "TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "_1_ yolt_inv_1 + PLACED ( 960 0 ) N",
]

[garbled]
units = 1000
die = [15360, 3330]
rows = [
    "ROW_0 yolt_site 0 0 N DO 32 BY 1 STEP 480 0",
]
components = [
    "TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "_1_ yolt_inv_1 + PLACED ( 960 ) N",
]

[hand]
units = 1000
die = [29280, 3330]
rows = [
    "ROW_0 yolt_site 0 0 N DO 61 BY 1 STEP 480 0",
]
components = [
    "TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "TAP_1 yolt_tap_1 + SOURCE DIST + FIXED ( 28800 0 ) N",
    "gate yolt_th23_1 + PLACED ( 11520 0 ) N",
]

[hand_2000]
units = 2000
die = [58560, 6660]
rows = [
    "ROW_0 yolt_site 0 0 N DO 61 BY 1 STEP 960 0",
]
notes = [
    "the hand case at 2000 units to the micron",
]
components = [
    "TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "TAP_1 yolt_tap_1 + SOURCE DIST + FIXED ( 57600 0 ) N",
    "gate yolt_th23_1 + PLACED ( 23040 0 ) N",
]

[inside]
units = 1000
die = [15360, 3330]
rows = [
    "ROW_0 yolt_site 0 0 N DO 32 BY 1 STEP 480 0",
]
notes = [
    "_2_ ends at 15.23 um, 14.99 um from the tap centre at 0.24 um",
]
components = [
    "TAP_TAPCELL_ROW_0_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "_1_ yolt_inv_1 + PLACED ( 960 0 ) N",
    "_2_ yolt_th22_1 + PLACED ( 11870 0 ) N",
]

[no_components]
units = 1000
die = [15360, 3330]
rows = [
    "ROW_0 yolt_site 0 0 N DO 32 BY 1 STEP 480 0",
]

[no_row]
units = 1000
die = [15360, 3330]
rows = [
    "ROW_0 yolt_site 0 0 N DO 32 BY 1 STEP 480 0",
]
components = [
    "TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "_1_ yolt_inv_1 + PLACED ( 960 1000 ) N",
]

[no_rows]
units = 1000
die = [15360, 3330]
components = [
    "TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "_1_ yolt_inv_1 + PLACED ( 960 0 ) N",
]

[no_tap]
units = 1000
die = [15360, 6660]
rows = [
    "ROW_0 yolt_site 0 0 N DO 32 BY 1 STEP 480 0",
    "ROW_1 yolt_site 0 3330 FS DO 32 BY 1 STEP 480 0",
]
components = [
    "TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "_1_ yolt_inv_1 + PLACED ( 960 0 ) N",
    "_2_ yolt_inv_1 + PLACED ( 960 3330 ) FS",
]

[no_units]
die = [15360, 3330]
rows = [
    "ROW_0 yolt_site 0 0 N DO 32 BY 1 STEP 480 0",
]
components = [
    "TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "_1_ yolt_inv_1 + PLACED ( 960 0 ) N",
]

[past]
units = 1000
die = [15360, 3330]
rows = [
    "ROW_0 yolt_site 0 0 N DO 32 BY 1 STEP 480 0",
]
notes = [
    "_2_ ends at 15.25 um, 15.01 um from the tap centre at 0.24 um",
]
components = [
    "TAP_TAPCELL_ROW_0_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "_1_ yolt_inv_1 + PLACED ( 960 0 ) N",
    "_2_ yolt_th22_1 + PLACED ( 11890 0 ) N",
]

[row_end]
units = 1000
die = [48000, 3330]
rows = [
    "ROW_0 yolt_site 0 0 N DO 100 BY 1 STEP 480 0",
]
notes = [
    "taps at sites 0 and 60 and none at the row end; last ends at 48.00 um, 18.96 um from the tap centre at 29.04 um",
]
components = [
    "TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "TAP_1 yolt_tap_1 + SOURCE DIST + FIXED ( 28800 0 ) N",
    "middle yolt_inv_1 + PLACED ( 14400 0 ) N",
    "last yolt_th34w2_1 + PLACED ( 40800 0 ) N",
]

[two_rows]
units = 1000
die = [19200, 6660]
preamble = [
    "PROPERTYDEFINITIONS",
    "    COMPONENTPIN designRuleWidth REAL ;",
    "    DESIGN FE_CORE_BOX_LL_X REAL 0.000 ;",
    "END PROPERTYDEFINITIONS",
]
rows = [
    "ROW_0 yolt_site 0 0 N DO 40 BY 1 STEP 480 0",
    "ROW_1 yolt_site 0 3330 FS DO 40 BY 1 STEP 480 0",
]
notes = [
    "taps at sites 0 and 39 of each row, centres 0.24 and 18.96 um",
    "near 5.52 um at its right edge, left 6.00 um at its left edge, wide 9.36 um at the midpoint 9.60 um",
]
components = [
    "TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "TAP_1 yolt_tap_1 + SOURCE DIST + FIXED ( 18720 0 ) N",
    "TAP_2 yolt_tap_1 + SOURCE DIST + FIXED ( 0 3330 ) FS",
    "TAP_3 yolt_tap_1 + SOURCE DIST + FIXED ( 18720 3330 ) FS",
    "near yolt_inv_1 + PLACED ( 4800 0 ) FN",
    "left yolt_inv_1 + PLACED ( 12960 0 ) N",
    "wide yolt_th23_1\n      + PLACED ( 5760 3330 ) S",
]

[two_rows_swapped]
units = 1000
die = [19200, 6660]
rows = [
    "ROW_0 yolt_site 0 0 N DO 40 BY 1 STEP 480 0",
    "ROW_1 yolt_site 0 3330 FS DO 40 BY 1 STEP 480 0",
]
notes = [
    "as two_rows with the cells of the two rows exchanged and listed in reverse",
]
components = [
    "wide yolt_th23_1\n      + PLACED ( 5760 0 ) N",
    "left yolt_inv_1 + PLACED ( 12960 3330 ) FS",
    "near yolt_inv_1 + PLACED ( 4800 3330 ) S",
    "TAP_3 yolt_tap_1 + SOURCE DIST + FIXED ( 18720 3330 ) FS",
    "TAP_2 yolt_tap_1 + SOURCE DIST + FIXED ( 0 3330 ) FS",
    "TAP_1 yolt_tap_1 + SOURCE DIST + FIXED ( 18720 0 ) N",
    "TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
]

[unknown_master]
units = 1000
die = [15360, 3330]
rows = [
    "ROW_0 yolt_site 0 0 N DO 32 BY 1 STEP 480 0",
]
components = [
    "TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "_1_ yolt_th99_1 + PLACED ( 960 0 ) N",
]

[unplaced]
units = 1000
die = [15360, 3330]
rows = [
    "ROW_0 yolt_site 0 0 N DO 32 BY 1 STEP 480 0",
]
components = [
    "TAP_0 yolt_tap_1 + SOURCE DIST + FIXED ( 0 0 ) N",
    "_1_ yolt_inv_1 + UNPLACED",
]

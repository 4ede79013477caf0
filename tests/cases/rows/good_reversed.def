VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 6720 ) ;
ROW ROW_0 mfab_site 0 0 N DO 10 BY 1 STEP 480 0 ;
ROW ROW_1 mfab_site 0 3360 FS DO 10 BY 1 STEP 480 0 ;
COMPONENTS 8 ;
    - right1 mfab_tap + PLACED ( 3840 3360 ) FS ;
    - inverter3 mfab_inv_1 + PLACED ( 2400 3360 ) FS ;
    - inverter2 mfab_inv_1 + PLACED ( 960 3360 ) FS ;
    - left1 mfab_tap + PLACED ( 0 3360 ) FS ;
    - right0 mfab_tap + PLACED ( 3840 0 ) N ;
    - inverter1 mfab_inv_1 + PLACED ( 2400 0 ) N ;
    - inverter0 mfab_inv_1 + PLACED ( 960 0 ) N ;
    - left0 mfab_tap + PLACED ( 0 0 ) N ;
END COMPONENTS
END DESIGN

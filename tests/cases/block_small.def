# two rows of a routed block, written by hand for the DEF reader and the block report
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 20160 ) ;
ROW ROW_0 rdx12t_site 1920 5040 N DO 10 BY 1 STEP 480 0 ;
ROW ROW_1 rdx12t_site 1920 10080 FS DO 10 BY 1 STEP 480 0 ;
TRACKS X 240 DO 20 STEP 480 LAYER Metal1 Metal2 ;
TRACKS Y 420 DO 48 STEP 420 LAYER Metal2 ;
TRACKS Y 420 DO 48 STEP 420 LAYER Metal3 ;
GCELLGRID X 0 DO 2 STEP 7200 ;
VIAS 1 ;
    - via2_3_840_440_1_2_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 2  ;
END VIAS
COMPONENTS 4 ;
    - TAP_TAPCELL_ROW_0_0 rdx12t_tap + SOURCE DIST + FIXED ( 1920 5040 ) N ;
    - u_inv rdx12t_inv_1 + PLACED ( 3360 5040 ) N ;
    - u_hi rdx12t_tiehi + PLACED ( 2400 10080 ) FS ;
    - FILLER_0_5 rdx12t_fill_1 + SOURCE DIST + PLACED ( 4320 5040 ) N ;
END COMPONENTS
PINS 2 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 360 7140 ) N ;
    - y + NET y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 5040 19800 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( u_inv VDD ) ( u_hi VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 1920 10080 ) ( 6720 10080 ) ;
    - VSS ( u_inv VSS ) ( u_hi VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 1920 5040 ) ( 6720 5040 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 1920 15120 ) ( 6720 15120 ) ;
END SPECIALNETS
NETS 2 ;
    - a ( PIN a ) ( u_inv A ) + USE SIGNAL
      + ROUTED Metal3 ( 360 7140 120 ) ( 3600 * )
      NEW Metal2 ( 3600 7140 ) ( * 6720 )
      NEW Metal2 ( 3600 7140 ) via2_3_840_440_1_2_410_410
      NEW Metal1 ( 3600 6720 ) Via1_XY
      NEW Metal2 ( 3600 6720 ) RECT ( -100 -570 100 0 ) ;
    - y ( u_inv Y ) ( PIN y ) + USE SIGNAL
      + ROUTED Metal2 ( 4080 6300 ) ( * 9960 ) ( 5040 * ) ( * 19800 0 )
      NEW Metal1 ( 4080 6300 ) Via1_YY ;
END NETS
END DESIGN

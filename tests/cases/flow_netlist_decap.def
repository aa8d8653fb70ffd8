VERSION 5.8 ;
DESIGN ccia_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 15 ;
    - \count[0]$_DFF_P_ kit__dff_1 + PLACED ( 5520 5440 ) N ;
    - _1_ kit__inv_1 + PLACED ( 9200 5440 ) N ;
    - _2_ kit__inv_1 + PLACED ( 9660 5440 ) N ;
    - _3_ kit__inv_1 + PLACED ( 10120 5440 ) N ;
    - \count[1]$_DFF_P_ kit__dff_1 + PLACED ( 5520 8160 ) FS ;
    - tie_cell kit__conb_1 + SOURCE TIMING + PLACED ( 9200 8160 ) FS ;
    - _5_ kit__inv_1 + PLACED ( 11960 8160 ) FS ;
    - _4_ kit__inv_1 + PLACED ( 10580 8160 ) FS ;
    - _6_ kit__inv_1 + PLACED ( 12420 8160 ) FS ;
    - _7_ kit__inv_1 + PLACED ( 12880 8160 ) FS ;
    - _8_ kit__inv_1 + PLACED ( 13340 8160 ) FS ;
    - FILLER_0_1 kit__fill_1 + SOURCE DIST + PLACED ( 11040 5440 ) N ;
    - FILLER_0_2 kit__fill_1 + SOURCE DIST + PLACED ( 11500 5440 ) N ;
    - DECAP_1 kit__decap_3 + SOURCE DIST + PLACED ( 12420 5440 ) N ;
    - TAP_1 kit__tap_1 + SOURCE DIST + FIXED ( 5060 5440 ) N ;
END COMPONENTS
END DESIGN

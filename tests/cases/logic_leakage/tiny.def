VERSION 5.8 ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 14 ;
    - bits\[0\]$_DFF_ dfrtp_1 + PLACED ( 0 0 ) N ;
    - bits\[1\]$_DFF_ dfrtp_1 + PLACED ( 0 2720 ) FS ;
    - spare_a dfrtp_1 + PLACED ( 0 5440 ) N ;
    - spare_b dfrtp_1
      + PLACED ( 0 8160 ) FS ;
    - output0 buf_1 + PLACED ( 9200 0 ) N ;
    - _2_ inv_1 + PLACED ( 9200 2720 ) FS ;
    - output1 buf_1 + PLACED ( 9200 5440 ) N ;
    - load_buffer buf_1 + PLACED ( 9200 8160 ) FS ;
    - _3_ inv_1 + PLACED ( 11000 0 ) N ;
    - FILLER_0_0 fill_1 + SOURCE DIST + PLACED ( 11000 2720 ) FS ;
    - FILLER_0_1 fill_1 + SOURCE DIST + PLACED ( 11000 5440 ) N ;
    - FILLER_0_2 fill_2 + SOURCE DIST + PLACED ( 11000 8160 ) FS ;
    - TAP_0 tap_1 + SOURCE DIST + PLACED ( 12000 0 ) N ;
    - TAP_1 tap_1 + SOURCE DIST + PLACED ( 12000 2720 ) FS ;
END COMPONENTS
END DESIGN

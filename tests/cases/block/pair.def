VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pair ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2880 2940 ) ;
COMPONENTS 2 ;
    - inv INV_X1 + PLACED ( 0 0 ) N ;
    - tap TAP + FIXED ( 1440 0 ) FN ;
END COMPONENTS
END DESIGN

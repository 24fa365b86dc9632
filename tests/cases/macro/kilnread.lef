# kilnread abstract, written by layout/kilnread.py
# The leaves' bounding boxes cover 5000 um2
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kilnread
  CLASS BLOCK ;
  FOREIGN kilnread ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 80.000 ;
  PIN cmp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 98.000 40.300 100.000 40.700 ;
    END
  END cmp
  PIN det_a
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 0.000 30.300 2.000 30.700 ;
    END
  END det_a
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 98.000 41.200 100.000 41.600 ;
    END
  END sel0
  OBS
    LAYER met4 ;
      RECT 2.000 0.000 98.000 80.000 ;
  END
END kilnread

END LIBRARY

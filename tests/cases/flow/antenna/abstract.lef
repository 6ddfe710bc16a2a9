MACRO lane
  PIN mode[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 1.0 0.8 1.3 ;
    END
  END mode[0]
  PIN mode[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 3.0 0.8 3.3 ;
    END
  END mode[1]
  PIN spare
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 5.0 0.8 5.3 ;
    END
  END spare
  PIN ready
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 7.0 0.8 7.3 ;
    END
  END ready
END lane

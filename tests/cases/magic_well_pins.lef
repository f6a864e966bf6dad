VERSION 5.7 ;
MACRO case_cell
  CLASS CORE ;
  SIZE 0.480 BY 3.330 ;
  SITE gs_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.665 0.670 3.520 ;
    END
  END VPB
END case_cell
END LIBRARY

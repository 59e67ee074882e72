# case: lef/ob_tspcff_1.lef as obrine build wrote it at 27b2423, with the CLK met1 strap in OBS, which hides every CLK li1 shape from the router
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ob_tspcff_1
  CLASS CORE ;
  FOREIGN ob_tspcff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.680 1.660 1.020 1.830 ;
        RECT 0.850 1.580 1.020 1.660 ;
        RECT 0.850 1.830 1.020 1.910 ;
        RECT 1.530 1.580 1.700 1.660 ;
        RECT 1.530 1.660 2.210 1.830 ;
        RECT 1.530 1.830 1.700 1.910 ;
        RECT 2.040 1.580 2.210 1.660 ;
        RECT 2.040 1.830 2.210 1.910 ;
        RECT 3.735 1.580 3.905 1.660 ;
        RECT 3.735 1.660 4.075 1.830 ;
        RECT 3.735 1.830 3.905 1.910 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.070 0.540 1.400 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.710 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.965 0.280 5.135 1.150 ;
        RECT 4.965 1.150 5.375 1.320 ;
        RECT 4.965 1.320 5.135 2.440 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.520 0.085 ;
        RECT 0.000 2.635 5.520 2.805 ;
        RECT 0.215 0.085 0.385 0.610 ;
        RECT 0.215 2.110 0.385 2.635 ;
        RECT 0.710 0.280 0.880 1.150 ;
        RECT 0.710 1.150 2.210 1.320 ;
        RECT 1.190 1.320 1.360 2.440 ;
        RECT 1.375 0.085 1.545 0.610 ;
        RECT 1.885 2.110 2.055 2.635 ;
        RECT 2.040 1.070 2.210 1.150 ;
        RECT 2.040 1.320 2.210 1.400 ;
        RECT 2.380 0.280 2.550 1.150 ;
        RECT 2.380 1.150 3.225 1.320 ;
        RECT 2.380 1.320 2.550 2.440 ;
        RECT 2.900 0.085 3.070 0.610 ;
        RECT 2.900 2.110 3.070 2.635 ;
        RECT 3.055 1.070 3.225 1.150 ;
        RECT 3.055 1.320 3.225 1.400 ;
        RECT 3.395 1.150 4.795 1.320 ;
        RECT 3.395 1.320 3.565 2.440 ;
        RECT 3.950 0.280 4.120 1.150 ;
        RECT 4.470 0.085 4.640 0.675 ;
        RECT 4.470 1.645 4.640 2.635 ;
        RECT 4.625 1.070 4.795 1.150 ;
        RECT 4.625 1.320 4.795 1.400 ;
      LAYER met1 ;
        RECT 0.620 1.630 4.135 1.860 ;
  END
END ob_tspcff_1
END LIBRARY

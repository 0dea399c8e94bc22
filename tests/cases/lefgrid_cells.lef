# Hand-written LEF for the lefgrid_* test cells (geometry made by lefgrid_cells.py).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lefgrid_inv
  CLASS CORE ;
  FOREIGN lefgrid_inv ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    # no ANTENNAGATEAREA: the lefgrid GDS has no transistors (lef_gds.antenna_gate)
    PORT
      LAYER li1 ;
        RECT 0.520 1.020 0.860 1.360 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.050 0.300 1.250 0.300 1.250 2.400 1.050 2.400 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.120 0.500 0.320 0.900 ;
        RECT 0.000 -0.085 1.380 0.085 ;
  END
  PROPERTY CatenaDesignType "standard" ;
END lefgrid_inv

MACRO lefgrid_dbl
  CLASS CORE ;
  FOREIGN lefgrid_dbl ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE unithddbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.520 1.020 0.860 1.360 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.050 0.300 1.250 2.400 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
        RECT 0.000 5.200 1.380 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.000 5.355 1.380 5.525 ;
  END
END lefgrid_dbl

END LIBRARY

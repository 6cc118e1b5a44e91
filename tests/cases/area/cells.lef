# ----------------------------------------------------------------------------
# cells.lef  two kit cell sizes for the area estimate
# ----------------------------------------------------------------------------
VERSION 5.7 ;

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1

MACRO sg13g2_buf_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END sg13g2_buf_1

END LIBRARY

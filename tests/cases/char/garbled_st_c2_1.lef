# ----------------------------------------------------------------------------
# garbled_st_c2_1.lef      SIZE statement cut off after BY
# ----------------------------------------------------------------------------
VERSION 5.7 ;
MACRO st_c2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY
END st_c2_1
END LIBRARY

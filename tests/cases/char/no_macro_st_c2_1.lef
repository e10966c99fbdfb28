# ----------------------------------------------------------------------------
# no_macro_st_c2_1.lef      a good LEF whose one macro is st_c2_10
# ----------------------------------------------------------------------------
VERSION 5.7 ;
MACRO st_c2_10
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 3.78 ;
END st_c2_10
END LIBRARY

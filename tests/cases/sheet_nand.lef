# Datasheet test, the SIZE line of gs_nand2rst_1 that gives its width in sites
MACRO gs_nand2rst_1
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
  SITE CoreSite ;
END gs_nand2rst_1

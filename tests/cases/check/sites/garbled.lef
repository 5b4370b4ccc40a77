# A SIZE whose width is not a number.
VERSION 5.7 ;
MACRO sites_case
  CLASS CORE ;
  SIZE 4.32o BY 3.330 ;
  SITE unit ;
END sites_case
END LIBRARY

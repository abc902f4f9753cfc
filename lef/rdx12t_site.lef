# written by rdx12t.lef from the cells' GDS; change the generators, not this file
VERSION 5.8 ;

SITE rdx12t_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END rdx12t_site

END LIBRARY

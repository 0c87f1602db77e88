# polyguard_site, written by synth/site.tcl from template/polyguard.tmpl
VERSION 5.7 ;
SITE polyguard_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.460 ;
END polyguard_site
END LIBRARY

# a Tcl fragment saved under a template's name
set template::row_height 2.72
set template::site_width [expr {0.46}]

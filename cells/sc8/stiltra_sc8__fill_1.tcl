draw::begin stiltra_sc8__fill_1 1
set draw::class "CORE SPACER"
draw::rails

# Template bands less nitride
set width $template::site_width
foreach {layer span} [list NSDM $template::implant_nsdm PSDM $template::implant_psdm \
        HVTP $template::implant_hvtp] {
    draw::hint $layer 0 [lindex $span 0] $width [lindex $span 1]
}

# Four supply ports
draw::supply_ports 1
draw::finish $::env(OUT)

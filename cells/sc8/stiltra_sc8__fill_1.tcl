draw::begin stiltra_sc8__fill_1 1
set draw::class "CORE SPACER"
draw::rails

# Implant and threshold bands as in the template, so that the retargeter
# carries them like a logic cell's. A filler has no poly contact and so no
# nitride band.
set width $template::site_width
foreach {layer span} [list NSDM $template::implant_nsdm PSDM $template::implant_psdm \
        HVTP $template::implant_hvtp] {
    draw::hint $layer 0 [lindex $span 0] $width [lindex $span 1]
}

draw::supply_ports 1
draw::finish $::env(OUT)

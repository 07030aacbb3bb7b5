draw::begin stiltra_sc8__tap_1 1
set draw::class "CORE WELLTAP"
draw::rails

# Tap column and rails
set x $template::rails_mcon_first_x
set ground $template::rails_ground_y
set power $template::rails_power_y
set width $template::site_width

# Substrate tap under ground
draw::rect psubdiff [expr {$x - 0.085}] [expr {$ground + 0.32}] [expr {$x + 0.085}] [expr {$ground + 0.77}]
draw::square psubdiffcont $x [expr {$ground + 0.545}]
draw::rect locali [expr {$x - 0.085}] $ground [expr {$x + 0.085}] [expr {$ground + 0.71}]

# Well tap under power
draw::rect nsubdiff [expr {$x - 0.085}] [expr {$power - 0.77}] [expr {$x + 0.085}] [expr {$power - 0.32}]
draw::square nsubdiffcont $x [expr {$power - 0.545}]
draw::rect locali [expr {$x - 0.085}] [expr {$power - 0.71}] [expr {$x + 0.085}] $power

# Swapped implant bands
set nsdm $template::implant_nsdm
set psdm $template::implant_psdm
set split [expr {$ground - [lindex $nsdm 0]}]
draw::hint NSDM 0 [lindex $nsdm 0] $width [expr {$ground + $split}]
draw::hint PSDM 0 [expr {$ground + $split}] $width [expr {[lindex $psdm 0] - $draw::implant_space}]
draw::hint NSDM 0 [expr {[lindex $nsdm 1] + $draw::implant_space}] $width [expr {$power - $split}]
draw::hint PSDM 0 [expr {$power - $split}] $width [lindex $psdm 1]
draw::hint HVTP 0 [lindex $template::implant_hvtp 0] $width [lindex $template::implant_hvtp 1]

# Two rail ports
draw::rail_ports 1
draw::finish $::env(OUT)

draw::begin stiltra_sc8__inv_2 3
draw::rails
draw::bands

set nb $template::ndiff_bottom
set nt [expr {$nb + 0.65}]
set pt $template::pdiff_top
set pb [expr {$pt - 1.00}]
set length $template::devices_length

# Two fingers on a shared drain in the middle column, sources at the ends.
# The chain fills the cell to 0.135 from each side, half the diffusion
# spacing, so that neighbours' diffusion keeps its distance.
set left_source 0.26
set drain 0.69
set right_source 1.12
set gates [list [expr {$left_source + 0.14}] [expr {$drain + 0.14}]]

# Diffusion and devices
foreach {layer y1 y2} [list ndiff $nb $nt pdiff $pb $pt] {
    draw::rect $layer [expr {$left_source - 0.125}] $y1 [expr {$right_source + 0.125}] $y2
}
foreach left $gates {
    set right [expr {$left + $length}]
    draw::device n $left $nb $right $nt
    draw::device p $left $pb $right $pt
    draw::rect poly $left [expr {$nb - 0.13}] $right [expr {$pt + 0.13}]
}

# Input. One poly bar joins the gates under the output strip, with a gate
# contact at each end, so that A offers a via site in both outer pin columns.
set row 1.16
draw::gate_contact 0.25 $row [lindex $gates 0]
draw::gate_contact 1.13 $row [lindex $gates 1]
draw::rect poly [lindex $gates 0] [expr {$row - 0.165}] [lindex $gates 1] [expr {$row + 0.165}]
draw::rect locali 0.085 1.075 0.415 1.275
draw::rect locali 0.965 1.075 1.295 1.275

# Sources to the rails
foreach x [list $left_source $right_source] {
    draw::contacts ndiffc $x $nb $nt
    draw::contacts pdiffc $x $pb $pt
    draw::strip $x 0 0.895
    draw::strip $x 1.48 2.72
}

# Output on the middle pin column
draw::signal_contacts ndiffc $drain $nb [expr {$nt - 0.04}]
draw::signal_contacts pdiffc $drain [expr {$pb + 0.04}] $pt
draw::strip $drain 0.255 2.465

draw::pin A 0 3 1 input
draw::pin A 2 3 1 input
draw::supply_ports 2
draw::pin Y 1 3 6 output
draw::finish $::env(OUT)

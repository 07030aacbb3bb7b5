draw::begin stiltra_sc8__inv_2 3
draw::rails
draw::bands

# Band edges
set n_bottom $template::ndiff_bottom
set n_top [expr {$n_bottom + 0.65}]
set p_top $template::pdiff_top
set p_bottom [expr {$p_top - 1.00}]
set length $template::devices_length

# Contact and gate columns
set left_source 0.26
set drain 0.69
set right_source 1.12
set gates [list [expr {$left_source + 0.14}] [expr {$drain + 0.14}]]

# Diffusion and devices
foreach {layer y1 y2} [list ndiff $n_bottom $n_top pdiff $p_bottom $p_top] {
    draw::rect $layer [expr {$left_source - 0.125}] $y1 [expr {$right_source + 0.125}] $y2
}
foreach left $gates {
    set right [expr {$left + $length}]
    draw::device n $left $n_bottom $right $n_top
    draw::device p $left $p_bottom $right $p_top
    draw::rect poly $left [expr {$n_bottom - 0.13}] $right [expr {$p_top + 0.13}]
}

# Input poly bar
set row 1.16
draw::gate_contact 0.25 $row [lindex $gates 0]
draw::gate_contact 1.13 $row [lindex $gates 1]
draw::rect poly [lindex $gates 0] [expr {$row - 0.165}] [lindex $gates 1] [expr {$row + 0.165}]
draw::rect locali 0.085 1.075 0.415 1.275
draw::rect locali 0.965 1.075 1.295 1.275

# Sources to the rails
foreach x [list $left_source $right_source] {
    draw::contacts ndiffc $x $n_bottom $n_top
    draw::contacts pdiffc $x $p_bottom $p_top
    draw::strip $x 0 0.895
    draw::strip $x 1.48 2.72
}

# Output on the middle column
draw::signal_contacts ndiffc $drain $n_bottom [expr {$n_top - 0.04}]
draw::signal_contacts pdiffc $drain [expr {$p_bottom + 0.04}] $p_top
draw::strip $drain 0.255 2.465

# Ports in the kit's order
draw::pin A 0 3 1 input
draw::pin A 2 3 1 input
draw::supply_ports 2
draw::pin Y 1 3 6 output
draw::finish $::env(OUT)

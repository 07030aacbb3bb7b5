draw::begin stiltra_sc8__buf_2 4
draw::rails
draw::bands

# Band edges
set n_bottom $template::ndiff_bottom
set n_top [expr {$n_bottom + 0.65}]
set p_top $template::pdiff_top
set p_bottom [expr {$p_top - 1.00}]
set length $template::devices_length

# Contact and gate columns
set an 0.275
set rail 0.705
set out 1.135
set end 1.565
set gates [list [expr {$an + 0.14}] [expr {$rail + 0.14}] [expr {$out + 0.14}]]

# Diffusion and devices
foreach {layer y1 y2} [list ndiff $n_bottom $n_top pdiff $p_bottom $p_top] {
    draw::rect $layer [expr {$an - 0.125}] $y1 [expr {$end + 0.125}] $y2
}
foreach left $gates {
    set right [expr {$left + $length}]
    draw::device n $left $n_bottom $right $n_top
    draw::device p $left $p_bottom $right $p_top
    draw::rect poly $left [expr {$n_bottom - 0.13}] $right [expr {$p_top + 0.13}]
}

# Gate contacts in one row
set row 1.16
draw::gate_contact [expr {[lindex $gates 0] + $length / 2.0}] $row [lindex $gates 0]
draw::gate_contact $end $row [lindex $gates 2]
draw::rect poly [lindex $gates 1] [expr {$row - 0.165}] [lindex $gates 2] [expr {$row + 0.165}]

# Rail contacts
draw::square ndiffc $rail 0.39
draw::strip $rail 0 0.555
draw::contacts pdiffc $rail 1.525 2.385
draw::strip $rail 1.445 2.72
draw::contacts ndiffc $end $n_bottom $n_top
draw::strip $end 0 0.895
draw::contacts pdiffc $end 1.865 2.375
draw::strip $end 1.785 2.72

# A up the pin column
draw::rect locali 0.325 1.075 0.655 1.245
draw::rect locali 0.605 0.765 0.775 1.275

# X on the shared drain
draw::signal_contacts ndiffc $out $n_bottom [expr {$n_top - 0.04}]
draw::signal_contacts pdiffc $out [expr {$p_bottom + 0.04}] $p_top
draw::strip $out 0.255 2.465
draw::rect locali [expr {$out - 0.085}] 0.255 1.235 0.595
draw::rect locali [expr {$out - 0.085}] 1.785 1.235 2.465

# an strap and line
set line 1.53
draw::square ndiffc $an 0.42
draw::rect locali [expr {$an - 0.085}] 0.255 [expr {$an + 0.085}] 0.61
draw::signal_contacts pdiffc $an [expr {$p_bottom + 0.06}] $p_top
draw::rect locali [expr {$an - 0.085}] [expr {$line - 0.085}] [expr {$an + 0.085}] 2.465
draw::square viali $an 0.525
draw::square viali $an $line
draw::rect metal1 [expr {$an - 0.115}] 0.38 [expr {$an + 0.115}] [expr {$line + 0.145}]
draw::met1_lines [list an $line $an 0 an $line $end 0]
draw::rect locali [expr {$end - 0.165}] [expr {$row - 0.085}] [expr {$end + 0.165}] [expr {$row + 0.085}]
draw::strip $end [expr {$row - 0.085}] [expr {$line + 0.085}]
draw::square viali $end $line
draw::via_pad $end $line

# Ports in the kit's order
draw::pin A 1 2 1 input
draw::supply_ports 2
draw::pin X 2 1 6 output
draw::finish $::env(OUT)

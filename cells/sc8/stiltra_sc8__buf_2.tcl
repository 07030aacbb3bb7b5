draw::begin stiltra_sc8__buf_2 4
draw::rails
draw::bands

set nb $template::ndiff_bottom
set nt [expr {$nb + 0.65}]
set pt $template::pdiff_top
set pb [expr {$pt - 1.00}]
set length $template::devices_length

# Columns: an, the A gate, the shared rail contact, two output fingers on X
# and the rail contact at the right end. Both stages are at full width in one
# chain: a narrower first stage would need 0.045 more between the A gate and
# the first output finger than the four sites hold.
set an 0.275
set rail 0.705
set out 1.135
set end 1.565
set gates [list [expr {$an + 0.14}] [expr {$rail + 0.14}] [expr {$out + 0.14}]]

# Diffusion and devices
foreach {layer y1 y2} [list ndiff $nb $nt pdiff $pb $pt] {
    draw::rect $layer [expr {$an - 0.125}] $y1 [expr {$end + 0.125}] $y2
}
foreach left $gates {
    set right [expr {$left + $length}]
    draw::device n $left $nb $right $nt
    draw::device p $left $pb $right $pt
    draw::rect poly $left [expr {$nb - 0.13}] $right [expr {$pt + 0.13}]
}

# Gate contacts, all in the row between the full-width bands. A poly bar
# under the X strip joins the output fingers, and their contact sits at the
# right end.
set row 1.16
draw::gate_contact [expr {[lindex $gates 0] + $length / 2.0}] $row [lindex $gates 0]
draw::gate_contact $end $row [lindex $gates 2]
draw::rect poly [lindex $gates 1] [expr {$row - 0.165}] [lindex $gates 2] [expr {$row + 0.165}]

# Rail contacts. The shared one has a single low contact in N, so that A's
# li1 reaches the tracks at y = 0.85 and 1.19 on the pin column above it.
# The end one starts high in P, above the an contact.
draw::square ndiffc $rail 0.39
draw::strip $rail 0 0.555
draw::contacts pdiffc $rail 1.525 2.385
draw::strip $rail 1.445 2.72
draw::contacts ndiffc $end $nb $nt
draw::strip $end 0 0.895
draw::contacts pdiffc $end 1.865 2.375
draw::strip $end 1.785 2.72

# A: the gate contact, and li1 up the pin column over two tracks
draw::rect locali 0.325 1.075 0.655 1.245
draw::rect locali 0.605 0.765 0.775 1.275

# X: the shared drain, widened to the pin column next to the bands
draw::signal_contacts ndiffc $out $nb [expr {$nt - 0.04}]
draw::signal_contacts pdiffc $out [expr {$pb + 0.04}] $pt
draw::strip $out 0.255 2.465
draw::rect locali [expr {$out - 0.085}] 0.255 1.235 0.595
draw::rect locali [expr {$out - 0.085}] 1.785 1.235 2.465

# an: a met1 strap from the N drain up to the line on the track at y = 1.53,
# and along it to the output gate contact. The strap holds its contacts by
# 0.03 sideways, so that it keeps 0.14 from the router's pads on A.
set line 1.53
draw::square ndiffc $an 0.42
draw::rect locali [expr {$an - 0.085}] 0.255 [expr {$an + 0.085}] 0.61
draw::signal_contacts pdiffc $an [expr {$pb + 0.06}] $pt
draw::rect locali [expr {$an - 0.085}] [expr {$line - 0.085}] [expr {$an + 0.085}] 2.465
draw::square viali $an 0.525
draw::square viali $an $line
draw::rect metal1 [expr {$an - 0.115}] 0.38 [expr {$an + 0.115}] [expr {$line + 0.145}]
draw::met1_lines [list an $line $an 0 an $line $end 0]
draw::rect locali [expr {$end - 0.165}] [expr {$row - 0.085}] [expr {$end + 0.165}] [expr {$row + 0.085}]
draw::strip $end [expr {$row - 0.085}] [expr {$line + 0.085}]
draw::square viali $end $line
draw::via_pad $end $line

draw::pin A 1 2 1 input
draw::supply_ports 2
draw::pin X 2 1 6 output
draw::finish $::env(OUT)

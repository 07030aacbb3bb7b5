draw::begin stiltra_sc8__buf_1 3
draw::rails
draw::bands

# Both stages share one chain at one width, 0.52 and 0.79, which leaves room
# in the gap for the input between two rows of an.
set nb $template::ndiff_bottom
set nt [expr {$nb + 0.52}]
set pt $template::pdiff_top
set pb [expr {$pt - 0.79}]
set length $template::devices_length

# Columns: an, the A gate, the shared rail contact, the an gate, X
set an 0.26
set rail 0.69
set out 1.12
set gates [list [expr {$an + 0.14}] [expr {$rail + 0.14}]]

# Diffusion and devices
foreach {layer y1 y2} [list ndiff $nb $nt pdiff $pb $pt] {
    draw::rect $layer [expr {$an - 0.125}] $y1 [expr {$out + 0.125}] $y2
}
foreach left $gates {
    set right [expr {$left + $length}]
    draw::device n $left $nb $right $nt
    draw::device p $left $pb $right $pt
    draw::rect poly $left [expr {$nb - 0.13}] $right [expr {$pt + 0.13}]
}

# Diffusion contacts. N contacts sit low and P contacts high, so that the
# two rows of an pass between them and the li1 rails. The contacts at the
# chain ends are only 0.04 inside it sideways, so they keep 0.06 to its top
# and bottom (licon.5c).
set n_contact 0.335
set p_low 1.865
foreach x [list $an $rail $out] {
    draw::rect ndiffc [expr {$x - 0.085}] $n_contact [expr {$x + 0.085}] [expr {$n_contact + 0.17}]
    draw::contacts pdiffc $x $p_low [expr {$p_low + 0.51}]
}
draw::strip $rail 0 [expr {$n_contact + 0.25}]
draw::strip $rail [expr {$p_low - 0.08}] 2.72

# an: from its drains round the A contact, in rows at y = 0.85 and 1.53, to
# the an gate contact on the output column
set low 0.85
set high 1.53
draw::strip $an 0.255 [expr {$low + 0.085}]
draw::strip $an [expr {$high - 0.085}] 2.455
draw::rect locali [expr {$an - 0.085}] [expr {$low - 0.085}] [expr {$out + 0.085}] [expr {$low + 0.085}]
draw::rect locali [expr {$an - 0.085}] [expr {$high - 0.085}] [expr {$out + 0.085}] [expr {$high + 0.085}]
draw::strip $out [expr {$low - 0.085}] [expr {$high + 0.085}]
draw::gate_contact $out 1.19 [lindex $gates 1]

# A: the gate contact between the an rows, on li1 across two pin columns
draw::gate_contact [expr {[lindex $gates 0] + $length / 2.0}] 1.19 [lindex $gates 0]
draw::rect locali 0.145 1.105 0.775 1.275

# Nitride across the cell over both gate contacts. Magic grows it 0.1 around
# each contact, which here reaches above the template's band, and a step at
# the cell side would leave a notch under npc.2 against a mirrored neighbour.
draw::hint NPC 0 [lindex $template::implant_npc 0] $draw::width 1.375

# X: the drain contacts joined by a met1 strap on the output column, since
# the an rows hold the gap there
draw::strip $out 0.255 [expr {$n_contact + 0.25}]
draw::strip $out [expr {$p_low - 0.08}] 2.455
foreach y {0.495 2.225} {
    draw::square viali $out $y
    draw::via_pad $out $y
}
draw::rect metal1 [expr {$out - 0.07}] 0.38 [expr {$out + 0.07}] 2.34

draw::pin A 0 3 1 input
draw::supply_ports 2
draw::pin X 2 1 6 output 0.05
draw::finish $::env(OUT)

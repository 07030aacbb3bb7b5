draw::begin stiltra_sc8__buf_1 3
draw::rails
draw::bands

# One width for both stages
set n_bottom $template::ndiff_bottom
set n_top [expr {$n_bottom + 0.52}]
set p_top $template::pdiff_top
set p_bottom [expr {$p_top - 0.79}]
set length $template::devices_length

# Contact and gate columns
set an 0.26
set rail 0.69
set out 1.12
set gates [list [expr {$an + 0.14}] [expr {$rail + 0.14}]]

# Diffusion and devices
foreach {layer y1 y2} [list ndiff $n_bottom $n_top pdiff $p_bottom $p_top] {
    draw::rect $layer [expr {$an - 0.125}] $y1 [expr {$out + 0.125}] $y2
}
foreach left $gates {
    set right [expr {$left + $length}]
    draw::device n $left $n_bottom $right $n_top
    draw::device p $left $p_bottom $right $p_top
    draw::rect poly $left [expr {$n_bottom - 0.13}] $right [expr {$p_top + 0.13}]
}

# Diffusion contacts. Those at the chain ends are only 0.04 inside it
# sideways, so they keep 0.06 to its top and bottom (licon.5c).
set n_contact 0.335
set p_low 1.865
foreach x [list $an $rail $out] {
    draw::rect ndiffc [expr {$x - 0.085}] $n_contact [expr {$x + 0.085}] [expr {$n_contact + 0.17}]
    draw::contacts pdiffc $x $p_low [expr {$p_low + 0.51}]
}
draw::strip $rail 0 [expr {$n_contact + 0.25}]
draw::strip $rail [expr {$p_low - 0.08}] 2.72

# an round the A contact
set low 0.85
set high 1.53
draw::strip $an 0.255 [expr {$low + 0.085}]
draw::strip $an [expr {$high - 0.085}] 2.455
draw::rect locali [expr {$an - 0.085}] [expr {$low - 0.085}] [expr {$out + 0.085}] [expr {$low + 0.085}]
draw::rect locali [expr {$an - 0.085}] [expr {$high - 0.085}] [expr {$out + 0.085}] [expr {$high + 0.085}]
draw::strip $out [expr {$low - 0.085}] [expr {$high + 0.085}]
draw::gate_contact $out 1.19 [lindex $gates 1]

# A between the an rows
draw::gate_contact [expr {[lindex $gates 0] + $length / 2.0}] 1.19 [lindex $gates 0]
draw::rect locali 0.145 1.105 0.775 1.275

# Draw the nitride across the whole cell. Magic grows it 0.1 around each gate
# contact, which here reaches above the template's band, and a step at the
# cell side would leave a notch under npc.2 against a mirrored neighbour.
draw::hint NPC 0 [lindex $template::implant_npc 0] $draw::width 1.375

# X strap in met1
draw::strip $out 0.255 [expr {$n_contact + 0.25}]
draw::strip $out [expr {$p_low - 0.08}] 2.455
foreach y {0.495 2.225} {
    draw::square viali $out $y
    draw::via_pad $out $y
}
draw::rect metal1 [expr {$out - 0.07}] 0.38 [expr {$out + 0.07}] 2.34

# Ports in the kit's order
draw::pin A 0 3 1 input
draw::supply_ports 2
draw::pin X 2 1 6 output 0.05
draw::finish $::env(OUT)

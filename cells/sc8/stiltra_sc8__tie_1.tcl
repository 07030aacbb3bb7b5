draw::begin stiltra_sc8__tie_1 3
draw::rails
draw::bands

# Narrow bands, one gate column
set n_bottom $template::ndiff_bottom
set n_top [expr {$n_bottom + 0.42}]
set p_top $template::pdiff_top
set p_bottom [expr {$p_top - 0.63}]
set left 0.46
set right 0.89
set gate_left 0.60
set gate_right [expr {$gate_left + $template::devices_length}]
set low 0.945
set high 1.53

# Diffusion and devices
draw::rect ndiff [expr {$left - 0.125}] $n_bottom [expr {$right + 0.125}] $n_top
draw::rect pdiff [expr {$left - 0.125}] $p_bottom [expr {$right + 0.125}] $p_top
draw::device n $gate_left $n_bottom $gate_right $n_top
draw::device p $gate_left $p_bottom $gate_right $p_top

# Gate split in the gap
draw::rect poly $gate_left [expr {$n_bottom - 0.13}] $gate_right $low
draw::rect poly $gate_left $high $gate_right [expr {$p_top + 0.13}]
draw::gate_contact $left $low $gate_left
draw::gate_contact $right $high $gate_left

# Diffusion contacts, centred in y
set n_contact [expr {($n_bottom + $n_top) / 2.0}]
set p_contact [expr {($p_bottom + $p_top) / 2.0}]
foreach x [list $left $right] {
    draw::square ndiffc $x $n_contact
    draw::square pdiffc $x $p_contact
}

# Straps to the rails
draw::strip $left 0 [expr {$n_contact + 0.165}]
draw::strip $right [expr {$p_contact - 0.165}] 2.72

# HI on the left column
draw::rect locali 0.145 [expr {$low - 0.165}] [expr {$left + 0.085}] [expr {$p_contact + 0.165}]

# LO on the right column
draw::rect locali [expr {$right - 0.085}] [expr {$n_contact - 0.165}] 1.235 [expr {$high + 0.165}]

# Supply and output ports
draw::supply_ports 1
draw::pin HI 0 3 5 output
draw::pin LO 2 3 6 output
draw::finish $::env(OUT)

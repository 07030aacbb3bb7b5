draw::begin stiltra_sc8__tie_1 3
draw::rails
draw::bands

# A cross-coupled pair: the nfet pulls LO down with its gate on HI, and the
# pfet pulls HI up with its gate on LO. The narrow devices leave the gap
# room for a gate contact row under each band.
set nb $template::ndiff_bottom
set nt [expr {$nb + 0.42}]
set pt $template::pdiff_top
set pb [expr {$pt - 0.63}]
set left 0.46
set right 0.89
set gate_left 0.60
set gate_right [expr {$gate_left + $template::devices_length}]
set low 0.945
set high 1.53

# Diffusion and devices
draw::rect ndiff [expr {$left - 0.125}] $nb [expr {$right + 0.125}] $nt
draw::rect pdiff [expr {$left - 0.125}] $pb [expr {$right + 0.125}] $pt
draw::device n $gate_left $nb $gate_right $nt
draw::device p $gate_left $pb $gate_right $pt

# The gate column is split in the gap: the N gate ends in a contact on the
# low row at the left, the P gate in one on the high row at the right.
draw::rect poly $gate_left [expr {$nb - 0.13}] $gate_right $low
draw::rect poly $gate_left $high $gate_right [expr {$pt + 0.13}]
draw::gate_contact $left $low $gate_left
draw::gate_contact $right $high $gate_left

# One contact a band and column, each 0.06 inside the diffusion's top and
# bottom, since the chain ends only 0.04 beyond it sideways (licon.5c)
set n_contact [expr {($nb + $nt) / 2.0}]
set p_contact [expr {($pb + $pt) / 2.0}]
foreach x [list $left $right] {
    draw::square ndiffc $x $n_contact
    draw::square pdiffc $x $p_contact
}

# Rails
draw::strip $left 0 [expr {$n_contact + 0.165}]
draw::strip $right [expr {$p_contact - 0.165}] 2.72

# HI: the P drain down to the N gate contact, widened to the left pin column
draw::rect locali 0.145 [expr {$low - 0.165}] [expr {$left + 0.085}] [expr {$p_contact + 0.165}]

# LO: the N drain up to the P gate contact, widened to the right pin column
draw::rect locali [expr {$right - 0.085}] [expr {$n_contact - 0.165}] 1.235 [expr {$high + 0.165}]

draw::supply_ports 1
draw::pin HI 0 3 5 output
draw::pin LO 2 3 6 output
draw::finish $::env(OUT)

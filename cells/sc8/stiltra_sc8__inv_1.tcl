draw::begin stiltra_sc8__inv_1 3
draw::rails
draw::bands

set nb $template::ndiff_bottom
set nt [expr {$nb + 0.65}]
set pt $template::pdiff_top
set pb [expr {$pt - 1.00}]
set gate_left 0.645
set gate_right [expr {$gate_left + $template::devices_length}]

# Diffusion and devices
draw::rect ndiff 0.36 $nb 1.08 $nt
draw::rect pdiff 0.36 $pb 1.08 $pt
draw::device n $gate_left $nb $gate_right $nt
draw::device p $gate_left $pb $gate_right $pt

# Gate and its contact, left of the column
draw::rect poly $gate_left [expr {$nb - 0.13}] $gate_right $nb
draw::rect poly $gate_left $nt $gate_right $pb
draw::rect poly $gate_left $pt $gate_right [expr {$pt + 0.13}]
draw::rect poly 0.31 0.995 $gate_right 1.325
draw::square polycont 0.445 1.16
draw::rect locali 0.145 1.075 0.61 1.245

# Source contacts to the rails
draw::contacts ndiffc 0.505 $nb $nt
draw::contacts pdiffc 0.505 $pb $pt
draw::rect locali 0.42 0 0.59 0.905
draw::rect locali 0.42 1.475 0.59 2.72

# Output
draw::signal_contacts ndiffc 0.935 $nb [expr {$nt - 0.04}]
draw::signal_contacts pdiffc 0.935 [expr {$pb + 0.04}] $pt
draw::rect locali 0.85 0.255 1.02 2.465
draw::rect locali 0.85 1.02 1.235 1.36

draw::pin A 0 3 1 input
draw::supply_ports 2
draw::pin Y 2 3 6 output
draw::finish $::env(OUT)

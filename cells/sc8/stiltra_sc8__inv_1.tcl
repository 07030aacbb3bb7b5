draw::begin stiltra_sc8__inv_1 3
draw::rails
draw::bands

set nb $template::ndiff_bottom
set nt [expr {$nb + 0.65}]
set pt $template::pdiff_top
set pb [expr {$pt - 1.00}]
set source 0.58
set drain 1.01
set gate_left 0.72
set gate_right [expr {$gate_left + $template::devices_length}]

# Diffusion and devices. The chain reaches 0.06 past the drain contacts
# sideways, since they run closer than that to its top and bottom (licon.5c).
draw::rect ndiff [expr {$source - 0.125}] $nb [expr {$drain + 0.145}] $nt
draw::rect pdiff [expr {$source - 0.125}] $pb [expr {$drain + 0.145}] $pt
draw::device n $gate_left $nb $gate_right $nt
draw::device p $gate_left $pb $gate_right $pt
draw::rect poly $gate_left [expr {$nb - 0.13}] $gate_right [expr {$pt + 0.13}]

# Input. The gate contact sits at the cell's left end, and the A strip runs
# up the pin column over four met1 tracks, clear of the source strips.
draw::gate_contact 0.24 1.16 $gate_left
draw::rect locali 0.145 0.425 0.325 1.615

# Source contacts to the rails
draw::contacts ndiffc $source $nb $nt
draw::contacts pdiffc $source $pb $pt
draw::strip $source 0 0.905
draw::strip $source 1.475 2.72

# Output, widened to the pin column at the right end
draw::signal_contacts ndiffc $drain $nb [expr {$nt - 0.04}]
draw::signal_contacts pdiffc $drain [expr {$pb + 0.04}] $pt
draw::rect locali [expr {$drain - 0.085}] 0.255 1.235 2.465

draw::pin A 0 3 1 input
draw::supply_ports 2
draw::pin Y 2 3 6 output
draw::finish $::env(OUT)

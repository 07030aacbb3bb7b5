draw::begin stiltra_sc8__inv_1 3
draw::rails
draw::bands

# Bands and columns
set n_bottom $template::ndiff_bottom
set n_top [expr {$n_bottom + 0.65}]
set p_top $template::pdiff_top
set p_bottom [expr {$p_top - 1.00}]
set source 0.58
set drain 1.01
set gate_left 0.72
set gate_right [expr {$gate_left + $template::devices_length}]

# Diffusion and devices. The chain reaches 0.06 past the drain contacts
# sideways, since they run closer than that to its top and bottom (licon.5c).
draw::rect ndiff [expr {$source - 0.125}] $n_bottom [expr {$drain + 0.145}] $n_top
draw::rect pdiff [expr {$source - 0.125}] $p_bottom [expr {$drain + 0.145}] $p_top
draw::device n $gate_left $n_bottom $gate_right $n_top
draw::device p $gate_left $p_bottom $gate_right $p_top
draw::rect poly $gate_left [expr {$n_bottom - 0.13}] $gate_right [expr {$p_top + 0.13}]

# Input at the left end
draw::gate_contact 0.24 1.16 $gate_left
draw::rect locali 0.145 0.425 0.325 1.615

# Sources to the rails
draw::contacts ndiffc $source $n_bottom $n_top
draw::contacts pdiffc $source $p_bottom $p_top
draw::strip $source 0 0.905
draw::strip $source 1.475 2.72

# Output on the right column
draw::signal_contacts ndiffc $drain $n_bottom [expr {$n_top - 0.04}]
draw::signal_contacts pdiffc $drain [expr {$p_bottom + 0.04}] $p_top
draw::rect locali [expr {$drain - 0.085}] 0.255 1.235 2.465

# Ports in the kit's order
draw::pin A 0 3 1 input
draw::supply_ports 2
draw::pin Y 2 3 6 output
draw::finish $::env(OUT)

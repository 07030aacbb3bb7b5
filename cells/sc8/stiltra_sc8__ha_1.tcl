draw::begin stiltra_sc8__ha_1 10
draw::rails
draw::bands

# Gate net, row, contact shift
set gates {
    {cn band 0.17}
    {A  high -0.05}
    {B  high 0}
    {cn low  0}
    {B  high 0}
    {A  high 0.07}
    {sn band -0.16}
}
set start 0.15
set reach 0.265
set chain_space 0.27
set regions {break 0.28 0.28 0.28 0.28 break}

set length $template::devices_length
set left [list [expr {$start + $reach}]]
foreach width $regions {
    set x [lindex $left end]
    if {$width eq "break"} {
        set width [expr {2 * $reach + $chain_space}]
    }
    lappend left [expr {$x + $length + $width}]
}
proc gate_left {i} { return [lindex $::left [expr {$i - 1}]] }
proc gate_right {i} { return [expr {[gate_left $i] + $::template::devices_length}] }
proc gate_centre {i} { return [expr {[gate_left $i] + $::template::devices_length / 2.0}] }
proc between {i} { return [expr {([gate_right $i] + [gate_left [expr {$i + 1}]]) / 2.0}] }
# Contact beside a gate
set beside 0.14

# Band edges
set n_bottom $template::ndiff_bottom
set n_inner [expr {$n_bottom + 0.42}]
set n_outer [expr {$n_bottom + $template::ndiff_max_finger}]
set p_top $template::pdiff_top
set p_inner [expr {$p_top - 0.63}]
set p_outer [expr {$p_top - $template::pdiff_max_finger}]

# Pin grid and met1 tracks
proc track {j} { return [expr {$::template::pins_y_first + $j * $::template::pins_y_pitch}] }
proc column {i} { return [expr {$::template::pins_x_first + $i * $::template::pins_x_pitch}] }

# Diffusion, inverters at full width
set n_chain_left [expr {[gate_left 2] - $reach}]
set n_chain_right [expr {[gate_right 6] + $reach}]
set cell_left $start
set cell_right [expr {[gate_right 7] + $reach}]
draw::rect ndiff $cell_left $n_bottom [expr {[gate_right 1] + $reach}] $n_outer
draw::rect ndiff $n_chain_left $n_bottom $n_chain_right $n_inner
draw::rect ndiff [expr {[gate_left 7] - $reach}] $n_bottom $cell_right $n_outer
draw::rect pdiff $cell_left $p_inner $cell_right $p_top
draw::rect pdiff $cell_left $p_outer [expr {[gate_right 1] + $reach}] $p_top
draw::rect pdiff [expr {[gate_left 7] - $reach}] $p_outer $cell_right $p_top

# Devices and gate poly
for {set i 1} {$i <= 7} {incr i} {
    if {$i == 1 || $i == 7} {
        draw::gate_column [gate_left $i] $n_outer $p_outer
    } else {
        draw::gate_column [gate_left $i] $n_inner $p_inner
    }
}

# Gate contacts. A high contact sits on track 4 and has no li1 of its own,
# since its net's wiring below reaches it.
array set row [list low 0.945 high [track 4] band 1.16]
array set contact_x {}
for {set i 1} {$i <= 7} {incr i} {
    lassign [lindex $gates [expr {$i - 1}]] net level shift
    set x [expr {[gate_centre $i] + $shift}]
    set y $row($level)
    set contact_x($i) $x
    set x1 [expr {min([gate_left $i], $x - 0.135)}]
    set x2 [expr {max([gate_right $i], $x + 0.135)}]
    draw::rect poly $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    draw::square polycont $x $y
    if {$level ne "high"} {
        draw::rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# Nitride over the inner rows
draw::hint NPC [expr {[gate_left 2] - 0.16}] [expr {$row(low) - 0.185}] \
    [expr {$contact_x(6) + 0.185}] [expr {$row(high) + 0.185}]

# Diffusion contact rows
set n_low [expr {[track 2] - 0.085 - $draw::li_space - 0.165}]
set p_low [expr {$p_inner + 0.125}]
set p_high [expr {$p_top - 0.125}]
set ground $template::rails_ground_y
set power $template::rails_power_y
set li_low [expr {$ground + $template::rails_li1_width / 2.0 + $draw::li_space}]
set li_high [expr {$power - $template::rails_li1_width / 2.0 - $draw::li_space}]

# Outputs at the cell ends. Their contacts are only 0.04 inside the
# diffusion's outer edge, so they keep 0.06 to its top and bottom (licon.5c).
foreach {x grid} [list [expr {[gate_left 1] - $beside}] 0 [expr {[gate_right 7] + $beside}] 9] {
    draw::signal_contacts ndiffc $x $n_bottom [expr {$n_outer - 0.06}]
    draw::signal_contacts pdiffc $x [expr {$p_outer + 0.06}] $p_top
    set pin_x [column $grid]
    set x1 [expr {min($x, $pin_x) - 0.085}]
    set x2 [expr {max($x, $pin_x) + 0.085}]
    draw::rect locali $x1 $li_low $x2 $li_high
}

# Ground contacts
foreach x [list [expr {[gate_right 1] + $beside}] [between 3] [expr {[gate_left 7] - $beside}]] {
    draw::square ndiffc $x $n_low
    draw::rect locali [expr {$x - 0.085}] $ground [expr {$x + 0.085}] [expr {$n_low + 0.165}]
}

# Power contacts. The li1 over a single contact covers it in x, so it ends
# flush with the contact's lower edge, 0.21 above the li1 lines in the band.
set x [expr {[gate_right 1] + $beside}]
draw::contacts pdiffc $x [expr {$p_outer + 0.09}] [expr {$p_top - 0.04}]
draw::rect locali [expr {$x - 0.085}] [expr {$p_outer + 0.02}] [expr {$x + 0.085}] $power
foreach x [list [expr {[gate_left 2] - $beside}] [between 3] [expr {[gate_right 6] + $beside}] \
        [expr {[gate_left 7] - $beside}]] {
    draw::square pdiffc $x $p_high
    draw::rect locali [expr {$x - 0.165}] [expr {$p_high - 0.085}] [expr {$x + 0.165}] $power
}

# cn from the NAND
set x_cn [expr {[gate_left 2] - $beside}]
set x_cn_strip [expr {[gate_right 1] + $beside + 0.17 + $draw::li_space}]
draw::square ndiffc $x_cn $n_low
draw::rect locali [expr {$x_cn_strip - 0.085}] [expr {$n_low - 0.165}] [expr {$x_cn + 0.085}] [expr {$n_low + 0.165}]
draw::rect locali [expr {$x_cn_strip - 0.085}] [expr {$n_low - 0.165}] [expr {$x_cn_strip + 0.085}] [expr {$p_low + 0.085}]
draw::rect locali [expr {$contact_x(1) - 0.085}] [expr {[track 3] - 0.085}] [expr {$x_cn_strip + 0.085}] [expr {[track 3] + 0.085}]
draw::square pdiffc [between 2] $p_low
draw::rect locali [expr {$x_cn_strip - 0.085}] [expr {$p_low - 0.085}] [expr {[between 2] + 0.165}] [expr {$p_low + 0.085}]
draw::rect locali [expr {$x_cn_strip - 0.085}] [expr {[track 2] - 0.085}] [expr {$contact_x(4) + 0.085}] [expr {[track 2] + 0.085}]

# B on track 4
draw::rect locali [expr {$contact_x(3) - 0.165}] [expr {[track 4] - 0.085}] [expr {$contact_x(5) + 0.165}] [expr {[track 4] + 0.085}]

# A on track 3
set x_a_nand $contact_x(2)
set x_a_oai $contact_x(6)
draw::rect locali [expr {$x_a_nand - 0.085}] [expr {[track 3] - 0.085}] [expr {$x_a_nand + 0.085}] [expr {$row(high) + 0.165}]
draw::rect locali [expr {$x_a_nand - 0.085}] [expr {[track 3] - 0.085}] [expr {[column 3] + 0.085}] [expr {[track 3] + 0.085}]
draw::rect locali [expr {$x_a_oai - 0.165}] [expr {[track 4] - 0.085}] [expr {[column 7] + 0.085}] [expr {[track 4] + 0.085}]
draw::square viali $x_a_nand [track 3]
draw::square viali $x_a_oai [track 4]
draw::via_pad $x_a_nand [track 3]
draw::rect metal1 $x_a_nand [expr {[track 3] - 0.07}] $x_a_oai [expr {[track 3] + 0.07}]
draw::rect metal1 [expr {$x_a_oai - 0.07}] [expr {[track 3] - 0.07}] [expr {$x_a_oai + 0.07}] [track 4]
draw::via_pad $x_a_oai [track 4]

# sn to the SUM inverter
set x_sn_p [between 4]
set x_sn_n [between 5]
draw::square pdiffc $x_sn_p $p_low
draw::rect locali [expr {$x_sn_p - 0.165}] [expr {$p_low - 0.085}] [expr {$contact_x(7) + 0.085}] [expr {$p_low + 0.085}]
draw::square ndiffc $x_sn_n $n_low
draw::rect locali [expr {$x_sn_n - 0.085}] [expr {$n_low - 0.165}] [expr {$x_sn_n + 0.085}] [expr {[track 3] + 0.085}]
draw::rect locali [expr {$x_sn_n - 0.085}] [expr {[track 3] - 0.085}] [expr {$contact_x(7) + 0.085}] [expr {[track 3] + 0.085}]
draw::rect locali [expr {$contact_x(7) - 0.245}] [expr {[track 3] - 0.085}] [expr {$contact_x(7) + 0.085}] [expr {$p_low + 0.085}]

# n2 on track 1
set x_n2 [list [between 4] [expr {[gate_right 6] + $beside}]]
foreach x $x_n2 {
    draw::square ndiffc $x $n_low
    draw::rect locali [expr {$x - 0.085}] [expr {$n_low - 0.165}] [expr {$x + 0.085}] [expr {$n_low + 0.165}]
    draw::square viali $x [track 1]
    draw::via_pad $x [track 1]
}
draw::rect metal1 [lindex $x_n2 0] [expr {[track 1] - 0.07}] [lindex $x_n2 1] [expr {[track 1] + 0.07}]

# Ports in the kit's order
draw::pin A 3 3 1 input
draw::pin B 4 4 2 input
draw::supply_ports 3
draw::pin COUT 0 3 7 output
draw::pin SUM 9 3 8 output
draw::finish $::env(OUT)

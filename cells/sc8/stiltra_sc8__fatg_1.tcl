draw::begin stiltra_sc8__fatg_1 20
draw::rails
draw::bands

proc column {i} { return [expr {$::template::pins_x_first + $i * $::template::pins_x_pitch}] }

# Gates and regions by x
array set at [list \
    region0 0.26  gate1 0.475  region1 0.69  gate2 0.905  region2 1.245 \
    gate3 1.585  sum [column 4]  gate4 2.535  region4 2.775  gate5 3.015 \
    cout [column 7]  gate6 3.87  region6 4.30  gate7 4.64  region7 4.855 \
    gate8 5.07  region8 5.41  gate9 5.75  region9 6.18  gate10 6.69 \
    region10 7.20 \
    region11 7.72  gate11 8.06  region12 8.285  gate12 [column 18] \
    region13 8.85 \
]

# Gate 10 contact offset
set offset 0.17

# Band edges
set length $template::devices_length
set half [expr {$length / 2.0}]
set n_bottom $template::ndiff_bottom
set n_top [expr {$n_bottom + 0.42}]
set p_top $template::pdiff_top
set p_bottom [expr {$p_top - 0.63}]
set endcap 0.13
# A chain ends 0.125 past its last contact centre, half the contact and
# the 0.04 enclosure (licon.5a).
set chain_end 0.125

# Contact rows and tracks
set low 0.945
set high 1.53
set n_contact 0.42
set p_contact 2.30
array set track {T0 0.495 T1 0.865 T2 1.19 T3 1.515 T4 1.84 T5 2.225}

# Two diffusion chains
foreach {from to} [list $at(region0) $at(region10) $at(region11) $at(region13)] {
    set x1 [expr {$from - $chain_end}]
    set x2 [expr {$to + $chain_end}]
    draw::rect ndiff $x1 $n_bottom $x2 $n_top
    draw::rect pdiff $x1 $p_bottom $x2 $p_top
}

# Devices and gate poly
proc devices {x} {
    set x1 [expr {$x - $::half}]
    set x2 [expr {$x + $::half}]
    draw::device n $x1 $::n_bottom $x2 $::n_top
    draw::device p $x1 $::p_bottom $x2 $::p_top
}

proc gate_pad {x row stem_x} {
    set x1 [expr {min($x - 0.135, $stem_x - $::half)}]
    set x2 [expr {max($x + 0.135, $stem_x + $::half)}]
    draw::rect poly $x1 [expr {$row - 0.165}] $x2 [expr {$row + 0.165}]
    draw::square polycont $x $row
}

proc single {x row} {
    devices $x
    draw::rect poly [expr {$x - $::half}] [expr {$::n_bottom - $::endcap}] \
        [expr {$x + $::half}] [expr {$::p_top + $::endcap}]
    gate_pad $x $row $x
}

proc split_gate {x {low_x ""} {high_x ""}} {
    if {$low_x eq ""} { set low_x $x }
    if {$high_x eq ""} { set high_x $x }
    devices $x
    draw::rect poly [expr {$x - $::half}] [expr {$::n_bottom - $::endcap}] [expr {$x + $::half}] $::low
    draw::rect poly [expr {$x - $::half}] $::high [expr {$x + $::half}] [expr {$::p_top + $::endcap}]
    gate_pad $low_x $::low $x
    gate_pad $high_x $::high $x
}

single $at(gate1) $low
single $at(gate2) $high
split_gate $at(gate3)
split_gate $at(gate4)
split_gate $at(gate5)
split_gate $at(gate6)
single $at(gate7) $high
single $at(gate8) $low
split_gate $at(gate9)
split_gate $at(gate10) [expr {$at(gate10) + $offset}] [expr {$at(gate10) - $offset}]
single $at(gate11) $high
single $at(gate12) $low

# li1 strips and vias
proc li {x1 y1 x2 y2} { draw::rect locali $x1 $y1 $x2 $y2 }
proc strip {x y1 y2} { li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }

set vias {}
proc via {net bus x} {
    draw::square viali $x $::track($bus)
    lappend ::vias $net $bus $x
}

proc gate_li {x row {bus ""}} {
    set y1 [expr {$row - 0.165}]
    set y2 [expr {$row + 0.165}]
    if {$bus ne ""} {
        set y1 [expr {min($y1, $::track($bus) - 0.085)}]
        set y2 [expr {max($y2, $::track($bus) + 0.085)}]
    }
    strip $x $y1 $y2
}

# Transmission gate columns
foreach gate {gate3 gate5} {
    gate_li $at($gate) $low T1
    via x T1 $at($gate)
    gate_li $at($gate) $high T3
    via xn T3 $at($gate)
}
foreach gate {gate4 gate6} {
    set x $at($gate)
    gate_li $x $low T2
    via xn T2 $x
    li [expr {$x - 0.165}] [expr {$high - 0.085}] [expr {$x + 0.165}] [expr {$high + 0.085}]
    strip $x [expr {$high - 0.085}] [expr {$track(T4) + 0.085}]
    via x T4 $x
}
gate_li $at(gate9) $low T1
via B T1 $at(gate9)
gate_li $at(gate9) $high T3
via bn T3 $at(gate9)
# Gate 10 contacts
set x [expr {$at(gate10) - $offset}]
gate_li $x $high T1
via B T1 $x
set x [expr {$at(gate10) + $offset}]
gate_li $x $low T3
via bn T3 $x

# Single columns
gate_li $at(gate11) $high T4
via x T4 $at(gate11)
strip $at(gate12) [expr {$template::pins_y_first + 2 * $template::pins_y_pitch - 0.085}] [expr {$low + 0.165}]
via B T1 $at(gate12)

# cn and an in li1
gate_li $at(gate1) $low
li [expr {$at(gate1) - 0.085}] [expr {$low - 0.085}] [expr {$at(region2) + 0.085}] [expr {$low + 0.085}]
gate_li $at(gate7) $high
li [expr {$at(gate7) - 0.085}] [expr {$high - 0.085}] [expr {$at(region8) + 0.085}] [expr {$high + 0.085}]

# CIN to pin column 1
set pin_x [column 1]
gate_li $at(gate2) $high
li [expr {$pin_x - 0.085}] [expr {$high - 0.165}] [expr {$at(gate2) + 0.085}] [expr {$high + 0.165}]
strip $pin_x [expr {$high - 0.165}] [expr {$template::pins_y_first + 5 * $template::pins_y_pitch + 0.085}]

# A to pin column 10
set pin_x [column 10]
gate_li $at(gate8) $low
li [expr {$pin_x - 0.085}] [expr {$template::pins_y_first + 2 * $template::pins_y_pitch - 0.085}] \
    [expr {$at(gate8) + 0.085}] [expr {$template::pins_y_first + 2 * $template::pins_y_pitch + 0.085}]

# Diffusion contacts
proc contacts {x} {
    draw::square ndiffc $x $::n_contact
    draw::square pdiffc $x $::p_contact
}
proc rail_contacts {x} {
    contacts $x
    strip $x 0 [expr {$::n_contact + 0.165}]
    strip $x [expr {$::p_contact - 0.165}] $template::rails_power_y
}
proc lane {x} {
    contacts $x
    strip $x [expr {$::n_contact - 0.165}] [expr {$::p_contact + 0.165}]
}
proc band_contacts {net x} {
    contacts $x
    strip $x [expr {$::n_contact - 0.165}] [expr {$::n_contact + 0.165}]
    strip $x [expr {$::p_contact - 0.165}] [expr {$::p_contact + 0.165}]
    via $net T0 $x
    via $net T5 $x
}

foreach region {region1 region7 region12} { rail_contacts $at($region) }
foreach region {region2 sum cout region8 region9 region11 region13} { lane $at($region) }
band_contacts cb $at(region0)
band_contacts cb $at(region4)
band_contacts ab $at(region6)
lane $at(region10)
via ab T0 $at(region10)
via ab T5 $at(region10)
via x T4 $at(region9)
via xn T2 $at(region11)
via bn T3 $at(region13)

# Join of x's tracks
strip $at(region6) [expr {$track(T1) - 0.085}] [expr {$track(T4) + 0.085}]
via x T1 $at(region6)
via x T4 $at(region6)

# Met1 lines, pads and straps
set lines {}
foreach {net bus x} $vias {
    lappend lines $net $track($bus) $x 0.145
}
draw::met1_lines $lines
foreach {net bus x} $vias {
    draw::via_pad $x $track($bus)
}
draw::rect metal1 [expr {$at(gate4) + 0.145}] [expr {$track(T2) - 0.07}] [expr {$at(gate5) - 0.145}] [expr {$track(T3) + 0.07}]
draw::rect metal1 [expr {$at(region0) - 0.07}] $track(T0) [expr {$at(region0) + 0.07}] $track(T5)

# A and SUM met1 lines
proc own_line {x y from to} {
    draw::square viali $x $y
    draw::rect metal1 [expr {$from - 0.16}] [expr {$y - 0.07}] [expr {$to + 0.145}] [expr {$y + 0.07}]
    draw::via_pad $x $y
}
own_line $at(gate8) [expr {$template::pins_y_first + 2 * $template::pins_y_pitch}] [column 10] [column 11]
own_line $at(sum) $track(T2) [column 1] $at(sum)

# Nitride over contact rows
draw::hint NPC [expr {$at(gate1) - 0.185}] [expr {$low - 0.185}] [expr {$at(gate12) + 0.185}] [expr {$high + 0.185}]

# Label on the xor node
box values [expr {$at(region9) - 0.085}]um [expr {$track(T2) - 0.085}]um [expr {$at(region9) + 0.085}]um [expr {$track(T2) + 0.085}]um
label x FreeSans 0.1um 0 0 0 c locali

# Ports in the kit's order
draw::pin A 10 2 1 input
draw::pin B 18 2 2 input
draw::pin CIN 1 4 3 input
draw::supply_ports 4
draw::pin COUT 7 3 8 output
draw::pin SUM 4 5 9 output
draw::finish $::env(OUT)

draw::begin stiltra_sc8__fatg_1 20
draw::rails
draw::bands

proc column {i} { return [expr {$::template::pins_x_first + $i * $::template::pins_x_pitch}] }

# Columns and diffusion regions, left to right, by the name of the gate or
# region (q). Most are set by the spacing to their left neighbour: 0.215 from
# a gate to its diffusion contact, 0.34 between li1 lanes that run through
# the gap between the bands, 0.43 where two vias sit on neighbouring met1
# tracks, and 0.48 between two columns with gate contacts in the same row.
# The SUM, COUT, A and B strips sit on pin grid columns.
array set at [list \
    q0 0.26  k1 0.475  q1 0.69  k2 0.905  q2 1.245  k3 1.585 \
    sum [column 4]  k4 2.535  q4 2.775  k5 3.015  cout [column 7]  k6 3.87 \
    q6 4.30  k7 4.64  q7 4.855  k8 5.07  q8 5.41  k9 5.75  q9 6.18 \
    k10 6.69  q10 7.20 \
    q11 7.72  k11 8.06  q12 8.285  k12 [column 18]  q13 8.85 \
]
# Contacts of k10 move 0.17 to either side of its gate, one li1 lane each
set offset 0.17

# Bands
set length $template::devices_length
set half [expr {$length / 2.0}]
set nb $template::ndiff_bottom
set n_top [expr {$nb + 0.42}]
set pt $template::pdiff_top
set p_bottom [expr {$pt - 0.63}]
set endcap 0.13
# A chain ends 0.125 beyond its last contact centre: half the contact and
# the 0.04 enclosure (licon.5a).
set chain_end 0.125

# Rows of gate contacts in the gap, and the rows of diffusion contacts
set low 0.945
set high 1.53
set n_contact 0.42
set p_contact 2.30
array set track {T0 0.495 T1 0.865 T2 1.19 T3 1.515 T4 1.84 T5 2.225}

# Diffusion: one chain from cb to ab, a break, and the chain of the x and B
# inverters
foreach {from to} [list $at(q0) $at(q10) $at(q11) $at(q13)] {
    set x1 [expr {$from - $chain_end}]
    set x2 [expr {$to + $chain_end}]
    draw::rect ndiff $x1 $nb $x2 $n_top
    draw::rect pdiff $x1 $p_bottom $x2 $pt
}

# Devices and gate poly. A single column has one poly strip and one gate
# contact. A transmission gate column has different gate nets in N and P, so
# its poly is split in the gap: the N gate ends in a contact in the low row
# and the P gate in one in the high row, each on a pad that may reach sideways
# to its own li1 lane.
proc devices {x} {
    set x1 [expr {$x - $::half}]
    set x2 [expr {$x + $::half}]
    draw::device n $x1 $::nb $x2 $::n_top
    draw::device p $x1 $::p_bottom $x2 $::pt
}

proc gate_pad {x row stem_x} {
    set x1 [expr {min($x - 0.135, $stem_x - $::half)}]
    set x2 [expr {max($x + 0.135, $stem_x + $::half)}]
    draw::rect poly $x1 [expr {$row - 0.165}] $x2 [expr {$row + 0.165}]
    draw::square polycont $x $row
}

proc single {x row} {
    devices $x
    draw::rect poly [expr {$x - $::half}] [expr {$::nb - $::endcap}] \
        [expr {$x + $::half}] [expr {$::pt + $::endcap}]
    gate_pad $x $row $x
}

proc split_gate {x {low_x ""} {high_x ""}} {
    if {$low_x eq ""} { set low_x $x }
    if {$high_x eq ""} { set high_x $x }
    devices $x
    draw::rect poly [expr {$x - $::half}] [expr {$::nb - $::endcap}] [expr {$x + $::half}] $::low
    draw::rect poly [expr {$x - $::half}] $::high [expr {$x + $::half}] [expr {$::pt + $::endcap}]
    gate_pad $low_x $::low $x
    gate_pad $high_x $::high $x
}

single $at(k1) $low
single $at(k2) $high
split_gate $at(k3)
split_gate $at(k4)
split_gate $at(k5)
split_gate $at(k6)
single $at(k7) $high
single $at(k8) $low
split_gate $at(k9)
split_gate $at(k10) [expr {$at(k10) + $offset}] [expr {$at(k10) - $offset}]
single $at(k11) $high
single $at(k12) $low

# li1 and vias. A contact's li1 reaches 0.08 beyond it in y (li.5), or in x
# where noted, and on to the via of its net's met1 track.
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

# Transmission gate columns. x and xn alternate between the rows, so each
# takes two tracks: x on T1 and T4, xn on T2 and T3. A column with its low
# contact on T2 and its high one on T4 has no room for li1 below the high
# contact, which therefore reaches 0.08 beyond it sideways instead, and its
# neighbours keep 0.42 from it.
foreach k {k3 k5} {
    gate_li $at($k) $low T1
    via x T1 $at($k)
    gate_li $at($k) $high T3
    via xn T3 $at($k)
}
foreach k {k4 k6} {
    set x $at($k)
    gate_li $x $low T2
    via xn T2 $x
    li [expr {$x - 0.165}] [expr {$high - 0.085}] [expr {$x + 0.165}] [expr {$high + 0.085}]
    strip $x [expr {$high - 0.085}] [expr {$track(T4) + 0.085}]
    via x T4 $x
}
gate_li $at(k9) $low T1
via B T1 $at(k9)
gate_li $at(k9) $high T3
via bn T3 $at(k9)
# k10 carries B and bn on the lines of k9, which pass over it
set x [expr {$at(k10) - $offset}]
gate_li $x $high T1
via B T1 $x
set x [expr {$at(k10) + $offset}]
gate_li $x $low T3
via bn T3 $x

# Single columns
gate_li $at(k11) $high T4
via x T4 $at(k11)
strip $at(k12) [expr {$template::pins_y_first + 2 * $template::pins_y_pitch - 0.085}] [expr {$low + 0.165}]
via B T1 $at(k12)

# cn and an: each inverter output crosses the gap on its own lane, and a
# li1 line along a contact row, over the column between, takes it to the
# gate that it drives. That column's contact sits in the other row.
gate_li $at(k1) $low
li [expr {$at(k1) - 0.085}] [expr {$low - 0.085}] [expr {$at(q2) + 0.085}] [expr {$low + 0.085}]
gate_li $at(k7) $high
li [expr {$at(k7) - 0.085}] [expr {$high - 0.085}] [expr {$at(q8) + 0.085}] [expr {$high + 0.085}]

# CIN reaches left in the high row to pin column 1, and up to the track above
set xg [column 1]
gate_li $at(k2) $high
li [expr {$xg - 0.085}] [expr {$high - 0.165}] [expr {$at(k2) + 0.085}] [expr {$high + 0.165}]
strip $xg [expr {$high - 0.165}] [expr {$template::pins_y_first + 5 * $template::pins_y_pitch + 0.085}]

# A reaches left in the low row to pin column 10
set xg [column 10]
gate_li $at(k8) $low
li [expr {$xg - 0.085}] [expr {$template::pins_y_first + 2 * $template::pins_y_pitch - 0.085}] \
    [expr {$at(k8) + 0.085}] [expr {$template::pins_y_first + 2 * $template::pins_y_pitch + 0.085}]

# Diffusion contacts: rails, lanes across the gap, and contacts whose nets
# run on the band tracks T0 and T5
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

foreach q {q1 q7 q12} { rail_contacts $at($q) }
foreach q {q2 sum cout q8 q9 q11 q13} { lane $at($q) }
band_contacts cb $at(q0)
band_contacts cb $at(q4)
band_contacts ab $at(q6)
lane $at(q10)
via ab T0 $at(q10)
via ab T5 $at(q10)
via x T4 $at(q9)
via xn T2 $at(q11)
via bn T3 $at(q13)

# x joins its two tracks on a lane of its own above the ab contacts
strip $at(q6) [expr {$track(T1) - 0.085}] [expr {$track(T4) + 0.085}]
via x T1 $at(q6)
via x T4 $at(q6)

# Met1: a line for each net on each of its tracks, from its first via to its
# last, and a pad on each via. A strap fills the space between the xn pads
# of k4 and k5 and so joins xn's two tracks, which are neighbours. Another
# joins cb's two band tracks at the cell's left end, where no line of the gap
# passes.
set lines {}
foreach {net bus x} $vias {
    lappend lines $net $track($bus) $x 0.145
}
draw::met1_lines $lines
foreach {net bus x} $vias {
    draw::via_pad $x $track($bus)
}
draw::rect metal1 [expr {$at(k4) + 0.145}] [expr {$track(T2) - 0.07}] [expr {$at(k5) - 0.145}] [expr {$track(T3) + 0.07}]
draw::rect metal1 [expr {$at(q0) - 0.07}] $track(T0) [expr {$at(q0) + 0.07}] $track(T5)

# A and SUM get short met1 lines of their own on a router's met1 track, each
# in a stretch that no other line uses, and with a via on their li1. They
# give a router two via sites each, where li1 alone gave one: A at x = 4.83
# and 5.29, between the ends of x's and B's lines on T1, and SUM at 0.69 and
# 1.15, left of the lines that cross its lane.
proc own_line {x y from to} {
    draw::square viali $x $y
    draw::rect metal1 [expr {$from - 0.16}] [expr {$y - 0.07}] [expr {$to + 0.145}] [expr {$y + 0.07}]
    draw::via_pad $x $y
}
own_line $at(k8) [expr {$template::pins_y_first + 2 * $template::pins_y_pitch}] [column 10] [column 11]
own_line $at(sum) $track(T2) [column 1] $at(sum)

# Nitride over both rows of gate contacts
draw::hint NPC [expr {$at(k1) - 0.185}] [expr {$low - 0.185}] [expr {$at(k12) + 0.185}] [expr {$high + 0.185}]

# The xor node, labelled on its lane
box values [expr {$at(q9) - 0.085}]um [expr {$track(T2) - 0.085}]um [expr {$at(q9) + 0.085}]um [expr {$track(T2) + 0.085}]um
label x FreeSans 0.1um 0 0 0 c locali

# Ports in the kit's order, each on a pin grid point that its li1 covers
draw::pin A 10 2 1 input
draw::pin B 18 2 2 input
draw::pin CIN 1 4 3 input
draw::supply_ports 4
draw::pin COUT 7 3 8 output
draw::pin SUM 4 5 9 output
draw::finish $::env(OUT)

draw::begin stiltra_sc8__fa28_1 16
draw::rails
draw::bands

# Gate net, row, track, shift
set gates {
    {cn   band T2 0.14}
    {B    band T3 0.10}
    {A    high T1 0}
    {CIN  low  T4 0}
    {A    high T1 0}
    {B    low  T3 0}
    {A    low  T1 0}
    {B    high T3 -0.21}
    {CIN  low  T4 0}
    {cn   high T2 0}
    {CIN  low  -  0}
    {B    high T3 0}
    {A    band T1 -0.10}
    {sn   band T2 -0.14}
}

# Chain ends, region widths
set start 0.18
set ends 0.265
set chain_end 0.265
set regions {0.34 0.33 0.28 0.28 0.28 break 0.28 0.28 0.28 0.28 0.27 0.33 0.34}

# Left edge of each gate
set length $template::devices_length
set x [expr {$start + $ends}]
set left {}
set index 0
foreach width [concat {0} $regions] {
    if {$width eq "break"} {
        set x [expr {$x + $length + 2 * $chain_end + 0.27}]
        set chain2_start [expr {$x - $chain_end}]
        set chain1_end [expr {$chain2_start - 0.27}]
        lappend left $x
        continue
    }
    if {$index > 0} {
        set x [expr {$x + $length + $width}]
    }
    lappend left $x
    incr index
}
proc gate_left {i} { return [lindex $::left [expr {$i - 1}]] }
proc gate_right {i} { return [expr {[gate_left $i] + $::template::devices_length}] }
proc gate_centre {i} { return [expr {[gate_left $i] + $::template::devices_length / 2.0}] }
set chain2_end [expr {[gate_right 14] + $ends}]

# Band edges
set n_bottom $template::ndiff_bottom
set n_inner [expr {$n_bottom + 0.42}]
set n_outer [expr {$n_bottom + 0.65}]
set p_top $template::pdiff_top
set p_inner [expr {$p_top - 0.63}]
set p_outer [expr {$p_top - 1.00}]
# An output device's diffusion reaches 0.265 past its gate on the inner
# side, for the contact and its enclosure.
set outer_reach 0.265

# Diffusion chains
set chain1_start $start
foreach {from to} [list $chain1_start $chain1_end $chain2_start $chain2_end] {
    draw::rect ndiff $from $n_bottom $to $n_inner
    draw::rect pdiff $from $p_inner $to $p_top
}
set cout_to [expr {[gate_right 1] + $outer_reach}]
set sum_from [expr {[gate_left 14] - $outer_reach}]
draw::rect ndiff $chain1_start $n_bottom $cout_to $n_outer
draw::rect pdiff $chain1_start $p_outer $cout_to $p_top
draw::rect ndiff $sum_from $n_bottom $chain2_end $n_outer
draw::rect pdiff $sum_from $p_outer $chain2_end $p_top

# Devices and gate poly
for {set i 1} {$i <= 14} {incr i} {
    if {$i == 1 || $i == 14} {
        draw::gate_column [gate_left $i] $n_outer $p_outer
    } else {
        draw::gate_column [gate_left $i] $n_inner $p_inner
    }
}

# Contact rows and met1 tracks
array set row {low 0.945 high 1.515 band 1.16}
array set track {T0 0.495 T1 0.865 T2 1.19 T3 1.53 T4 1.855 T5 2.225}

# Gate contacts to their tracks
set vias {}
for {set i 1} {$i <= 14} {incr i} {
    lassign [lindex $gates [expr {$i - 1}]] net level bus shift
    set x [gate_centre $i]
    set y $row($level)
    draw::rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    draw::square polycont $x $y
    if {$bus eq "-"} {
        draw::rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
        continue
    }
    set track_y $track($bus)
    set low [expr {min($y - 0.165, $track_y - 0.085)}]
    set high [expr {max($y + 0.165, $track_y + 0.085)}]
    draw::rect locali [expr {$x - 0.085}] $low [expr {$x + 0.085}] $high
    set via_x [expr {$x + $shift}]
    draw::rect locali [expr {min($x, $via_x) - 0.085}] [expr {$track_y - 0.085}] [expr {max($x, $via_x) + 0.085}] [expr {$track_y + 0.085}]
    lappend vias $net $bus $via_x
}

# Region contacts
proc region_centre {x1 x2} { return [expr {($x1 + $x2) / 2.0}] }
set contact_low 0.345
set p_contact_low 2.19

# COUT and SUM straps
set cout_x [expr {[gate_left 1] - 0.14}]
set sum_x [expr {[gate_right 14] + 0.14}]
foreach x [list $cout_x $sum_x] {
    draw::square ndiffc $x [expr {$contact_low + 0.085}]
    draw::rect locali [expr {$x - 0.085}] [expr {$contact_low - 0.08}] [expr {$x + 0.085}] [expr {$contact_low + 0.25}]
    draw::contacts pdiffc $x 1.575 2.385
    draw::rect locali [expr {$x - 0.085}] 1.645 [expr {$x + 0.085}] 2.315
    lappend vias out_$x T0 $x out_$x T5 $x
    draw::rect metal1 [expr {$x - 0.07}] $track(T0) [expr {$x + 0.07}] $track(T5)
}

# Rail contacts beside outputs
foreach x [list [expr {[gate_right 1] + 0.14}] [expr {[gate_left 14] - 0.14}]] {
    draw::square ndiffc $x 0.39
    draw::rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.555
    draw::square pdiffc $x 2.355
    draw::square pdiffc $x 2.015
    draw::rect locali [expr {$x - 0.085}] 1.85 [expr {$x + 0.085}] 2.72
}

# Inner regions by net
set inner [list \
    cn  [region_centre [gate_right 3] [gate_left 4]] \
    n2  [region_centre [gate_right 4] [gate_left 5]] \
    gnd [region_centre [gate_right 5] [gate_left 6]] \
    n2  [expr {[gate_right 6] + 0.14}] \
    gnd [expr {[gate_left 7] - 0.14}] \
    n3  [region_centre [gate_right 7] [gate_left 8]] \
    gnd [region_centre [gate_right 8] [gate_left 9]] \
    n3  [region_centre [gate_right 9] [gate_left 10]] \
    sn  [region_centre [gate_right 10] [gate_left 11]] \
]
set n_contact_y [expr {$contact_low + 0.085}]
set p_contact_y [expr {$p_contact_low + 0.085}]
foreach {net x} $inner {
    draw::square ndiffc $x $n_contact_y
    draw::square pdiffc $x $p_contact_y
    set x1 [expr {$x - 0.085}]
    set x2 [expr {$x + 0.085}]
    switch $net {
        gnd {
            draw::rect locali $x1 0 $x2 [expr {$n_contact_y + 0.165}]
            draw::rect locali $x1 [expr {$p_contact_y - 0.165}] $x2 2.72
        }
        default {
            draw::rect locali $x1 [expr {$n_contact_y - 0.165}] $x2 [expr {$n_contact_y + 0.165}]
            draw::rect locali $x1 [expr {$p_contact_y - 0.165}] $x2 [expr {$p_contact_y + 0.165}]
            lappend vias $net T0 $x
            lappend vias [string map {n2 p2 n3 p3} $net] T5 $x
        }
    }
}

# CIN link in li1
set link_low [expr {$n_contact_y + 0.165 + $draw::li_space}]
draw::rect locali [expr {[gate_centre 9] - 0.085}] $link_low \
    [expr {[gate_centre 11] + 0.085}] [expr {$link_low + 0.17}]

# cn and sn straps
set reach {}
foreach {net x} [list cn [expr {[gate_centre 1] + 0.14}] sn [expr {[gate_centre 14] - 0.14}]] {
    draw::rect metal1 [expr {$x - 0.07}] $track(T0) [expr {$x + 0.07}] $track(T5)
    lappend reach $net T0 $x $net T5 $x
}

# Vias and met1 lines
set lines {}
foreach {net bus x} $vias {
    draw::square viali $x $track($bus)
    lappend lines $net $track($bus) $x 0.145
}
foreach {net bus x} $reach {
    lappend lines $net $track($bus) $x 0.07
}

# B's line past its via
set landing [expr {$template::pins_x_first + 13 * $template::pins_x_pitch}]
lappend lines B $track(T3) $landing 0.16
draw::met1_lines $lines
foreach {net bus x} $vias {
    draw::via_pad $x $track($bus)
}

# Nitride over contact rows
draw::hint NPC [expr {[gate_left 3] - 0.16}] [expr {$row(low) - 0.185}] \
    [expr {[gate_right 12] + 0.16}] [expr {$row(high) + 0.185}]

# Ports in the kit's order
draw::pin A 13 2 1 input 0.01
draw::pin B 2 4 2 input 0.01
draw::pin CIN 11 2 3 input 0.01
draw::supply_ports 4
draw::pin COUT 0 1 8 output 0.01
draw::pin SUM 15 1 9 output 0.01
draw::finish $::env(OUT)

draw::begin stiltra_sc8__fa28_1 16
draw::rails
draw::bands

# Columns, left to right. Each gate has its net, the row of its poly
# contact, the met1 track of its net (- for none) and a sideways shift of
# its via, where two vias on neighbouring tracks would otherwise come too
# close. The B via of column 8 moves left to clear a router's via site on
# CIN at x = 4.37. Regions are the diffusion widths between gates. No net crosses the gap between the
# bands in li1, where the gate contacts' li1 fills it: COUT, SUM, cn and sn
# cross in met1 near the cell ends, beyond the ends of the input buses.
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
set start 0.18
set ends 0.265
set chain_end 0.265
set regions {0.34 0.33 0.28 0.28 0.28 break 0.28 0.28 0.28 0.28 0.27 0.33 0.34}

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

# Bands
set nb $template::ndiff_bottom
set n_inner [expr {$nb + 0.42}]
set n_outer [expr {$nb + 0.65}]
set pt $template::pdiff_top
set p_inner [expr {$pt - 0.63}]
set p_outer [expr {$pt - 1.00}]
# An output device's diffusion reaches 0.265 beyond its gate on the inner
# side: the contact and its enclosure.
set outer_reach 0.265

# Diffusion chains, with the output devices' wider parts at the cell ends
set chain1_start $start
foreach {from to} [list $chain1_start $chain1_end $chain2_start $chain2_end] {
    draw::rect ndiff $from $nb $to $n_inner
    draw::rect pdiff $from $p_inner $to $pt
}
set cout_to [expr {[gate_right 1] + $outer_reach}]
set sum_from [expr {[gate_left 14] - $outer_reach}]
draw::rect ndiff $chain1_start $nb $cout_to $n_outer
draw::rect pdiff $chain1_start $p_outer $cout_to $pt
draw::rect ndiff $sum_from $nb $chain2_end $n_outer
draw::rect pdiff $sum_from $p_outer $chain2_end $pt

# Devices and gate poly
for {set i 1} {$i <= 14} {incr i} {
    if {$i == 1 || $i == 14} {
        draw::gate_column [gate_left $i] $n_outer $p_outer
    } else {
        draw::gate_column [gate_left $i] $n_inner $p_inner
    }
}

# Gate contact rows and met1 tracks. B's track is the router's met1 track
# at 1.53, so that a router's wire along B's line stays inside it. CIN's
# track sits 0.015 under the router's, where its mcon pads keep 0.14 from
# such a wire below and from the T5 pads above; the P contacts sit 0.015
# higher than the band alone would need, to keep CIN's li1 0.17 from theirs.
array set row {low 0.945 high 1.515 band 1.16}
array set track {T0 0.495 T1 0.865 T2 1.19 T3 1.53 T4 1.855 T5 2.225}

# Gate contacts, each with a li1 strip up or down to its track. Where two
# vias on neighbouring tracks would come too close, the via moves sideways
# on a widened piece of the strip.
set vias {}
for {set i 1} {$i <= 14} {incr i} {
    lassign [lindex $gates [expr {$i - 1}]] net level bus shift
    set xc [gate_centre $i]
    set yc $row($level)
    draw::rect poly [expr {$xc - 0.135}] [expr {$yc - 0.165}] [expr {$xc + 0.135}] [expr {$yc + 0.165}]
    draw::square polycont $xc $yc
    if {$bus eq "-"} {
        draw::rect locali [expr {$xc - 0.085}] [expr {$yc - 0.165}] [expr {$xc + 0.085}] [expr {$yc + 0.165}]
        continue
    }
    set yt $track($bus)
    set low [expr {min($yc - 0.165, $yt - 0.085)}]
    set high [expr {max($yc + 0.165, $yt + 0.085)}]
    draw::rect locali [expr {$xc - 0.085}] $low [expr {$xc + 0.085}] $high
    set xv [expr {$xc + $shift}]
    draw::rect locali [expr {min($xc, $xv) - 0.085}] [expr {$yt - 0.085}] [expr {max($xc, $xv) + 0.085}] [expr {$yt + 0.085}]
    lappend vias $net $bus $xv
}

# Region contacts
proc region_centre {a b} { return [expr {($a + $b) / 2.0}] }
set contact_low 0.345
set p_contact_low 2.19

# COUT and SUM: a contact in each band, joined by a met1 strap between the
# two outer tracks
set cout_x [expr {[gate_left 1] - 0.14}]
set sum_x [expr {[gate_right 14] + 0.14}]
foreach {xc} [list $cout_x $sum_x] {
    draw::square ndiffc $xc [expr {$contact_low + 0.085}]
    draw::rect locali [expr {$xc - 0.085}] [expr {$contact_low - 0.08}] [expr {$xc + 0.085}] [expr {$contact_low + 0.25}]
    draw::contacts pdiffc $xc 1.575 2.385
    draw::rect locali [expr {$xc - 0.085}] 1.645 [expr {$xc + 0.085}] 2.315
    lappend vias out_$xc T0 $xc out_$xc T5 $xc
    draw::rect metal1 [expr {$xc - 0.07}] $track(T0) [expr {$xc + 0.07}] $track(T5)
}

# Rail contacts beside the output devices
foreach xc [list [expr {[gate_right 1] + 0.14}] [expr {[gate_left 14] - 0.14}]] {
    draw::square ndiffc $xc 0.39
    draw::rect locali [expr {$xc - 0.085}] 0 [expr {$xc + 0.085}] 0.555
    draw::square pdiffc $xc 2.355
    draw::square pdiffc $xc 2.015
    draw::rect locali [expr {$xc - 0.085}] 1.85 [expr {$xc + 0.085}] 2.72
}

# Inner regions: name and centre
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
set ny [expr {$contact_low + 0.085}]
set py [expr {$p_contact_low + 0.085}]
foreach {net xc} $inner {
    draw::square ndiffc $xc $ny
    draw::square pdiffc $xc $py
    set x1 [expr {$xc - 0.085}]
    set x2 [expr {$xc + 0.085}]
    switch $net {
        gnd {
            draw::rect locali $x1 0 $x2 [expr {$ny + 0.165}]
            draw::rect locali $x1 [expr {$py - 0.165}] $x2 2.72
        }
        default {
            draw::rect locali $x1 [expr {$ny - 0.165}] $x2 [expr {$ny + 0.165}]
            draw::rect locali $x1 [expr {$py - 0.165}] $x2 [expr {$py + 0.165}]
            lappend vias $net T0 $xc
            lappend vias [string map {n2 p2 n3 p3} $net] T5 $xc
        }
    }
}

# CIN of column 11 joins column 9 in li1 along the low row, under gate
# 10's strip, instead of on its own via. CIN's met1 line then ends at
# column 9 and leaves B's line alone under T4 at the right end of the cell.
# The link keeps the li1 spacing from the N contacts below and from gate
# 10's strip above, which is why the N contacts sit 0.015 lower than the
# band alone would need.
set link_low [expr {$ny + 0.165 + $draw::li_space}]
draw::rect locali [expr {[gate_centre 9] - 0.085}] $link_low \
    [expr {[gate_centre 11] + 0.085}] [expr {$link_low + 0.17}]

# cn and sn cross between the bands on met1 straps beside the output
# devices, where they meet their T0 and T5 lines and their gate's via on T2
set reach {}
foreach {net xc} [list cn [expr {[gate_centre 1] + 0.14}] sn [expr {[gate_centre 14] - 0.14}]] {
    draw::rect metal1 [expr {$xc - 0.07}] $track(T0) [expr {$xc + 0.07}] $track(T5)
    lappend reach $net T0 $xc $net T5 $xc
}

# Met1: a via on each strip, and one line for each net on its track. A line
# ends 0.06 past its last via, or flush with the strap that it meets.
set lines {}
foreach {net bus xc} $vias {
    draw::square viali $xc $track($bus)
    lappend lines $net $track($bus) $xc 0.145
}
foreach {net bus xc} $reach {
    lappend lines $net $track($bus) $xc 0.07
}

# B's line runs on past its last via to take a router's via1 pad whole at
# x = 6.21, beyond the end of CIN's line, where no CIN met1 is within the
# spacing of the pad. Without it B offers one site and the router's pads at
# the line's end crowd CIN's.
set landing [expr {$template::pins_x_first + 13 * $template::pins_x_pitch}]
lappend lines B $track(T3) $landing 0.16
draw::met1_lines $lines
foreach {net bus xc} $vias {
    draw::via_pad $xc $track($bus)
}

# Nitride over the two gate contact rows, clear of the output devices' gates
draw::hint NPC [expr {[gate_left 3] - 0.16}] [expr {$row(low) - 0.185}] \
    [expr {[gate_right 12] + 0.16}] [expr {$row(high) + 0.185}]

# Ports, on the pin grid where a strip of the net covers a grid point
draw::pin A 13 2 1 input 0.01
draw::pin B 2 4 2 input 0.01
draw::pin CIN 11 2 3 input 0.01
draw::supply_ports 4
draw::pin COUT 0 1 8 output 0.01
draw::pin SUM 15 1 9 output 0.01
draw::finish $::env(OUT)

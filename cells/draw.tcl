# Cell state, spacings in um
namespace eval draw {
    variable width 0
    variable contact 0.17
    variable contact_space 0.17
    variable li_space 0.17
    variable li_end 0.08
    variable implant_space 0.38
    variable hints {}
    variable class CORE
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc draw::erase_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

proc draw::units {um} {
    return [expr {round($um / $template::grid)}]
}

# New cell, width in sites
proc draw::begin {name sites} {
    variable width
    variable hints
    variable class
    set hints {}
    set class CORE
    drc off
    # Unlock the device types first, since the kit's technology file locks them
    tech unlock $template::devices_nfet_type
    tech unlock $template::devices_pfet_type
    snap internal
    cellname rename (UNNAMED) $name
    set width [expr {$sites * $template::site_width}]
}

# Rails and n-well
proc draw::rails {} {
    variable width
    set half_m1 [expr {$template::rails_met1_width / 2.0}]
    set half_li [expr {$template::rails_li1_width / 2.0}]
    foreach y [list $template::rails_ground_y $template::rails_power_y] {
        rect metal1 0 [expr {$y - $half_m1}] $width [expr {$y + $half_m1}]
        rect locali 0 [expr {$y - $half_li}] $width [expr {$y + $half_li}]
        for {set x $template::rails_mcon_first_x} {$x < $width} \
                {set x [expr {$x + $template::rails_mcon_pitch}]} {
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] \
                [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    set overhang $template::nwell_overhang
    rect nwell -$overhang $template::nwell_bottom [expr {$width + $overhang}] $template::nwell_top
}

# Four supply ports
proc draw::supply_ports {first} {
    set x $template::rails_mcon_first_x
    set ground $template::rails_ground_y
    set power $template::rails_power_y
    # Pwell square for VNB
    rect pwell [expr {$x - 0.085}] [expr {$ground - 0.085}] [expr {$x + 0.085}] [expr {$ground + 0.085}]
    label_port VGND metal1 $x $ground $first ground
    label_port VNB pwell $x $ground [expr {$first + 1}] ground
    label_port VPB nwell $x $power [expr {$first + 2}] power
    label_port VPWR metal1 $x $power [expr {$first + 3}] power
}

# Rail ports of a tap
proc draw::rail_ports {first} {
    set x $template::rails_mcon_first_x
    label_port VGND metal1 $x $template::rails_ground_y $first ground
    label_port VPWR metal1 $x $template::rails_power_y [expr {$first + 1}] power
}

# Magic's 'port NAME make' hangs for a one-letter name such as A, so a
# signal port is made from the box, which must hold its label alone.
proc draw::label_port {name layer x y index use {direction bidirectional} {half 0.085}} {
    box values [expr {$x - $half}]um [expr {$y - $half}]um \
        [expr {$x + $half}]um [expr {$y + $half}]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    if {$use eq "signal"} {
        port make $index
    } else {
        port $name make $index
        port $name index $index
    }
    port $name class $direction
    port $name use $use
    if {$layer eq "metal1" && ($use eq "ground" || $use eq "power")} {
        port $name shape abutment
    }
}

# Pin on the li1 grid
proc draw::pin {name i j index direction {half 0.085}} {
    # Pass a smaller half for a narrow strip, since a label joins its net
    # only if it lies on li1 whole
    set x [expr {$template::pins_x_first + $i * $template::pins_x_pitch}]
    set y [expr {$template::pins_y_first + $j * $template::pins_y_pitch}]
    label_port $name locali $x $y $index signal $direction $half
}

# One transistor
proc draw::device {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set type $template::devices_nfet_type
    } else {
        set type $template::devices_pfet_type
    }
    erase_rect [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $x1 $y1 $x2 $y2
    rect $type $x1 $y1 $x2 $y2
}

# Gate column
proc draw::gate_column {left n_top p_bottom} {
    set right [expr {$left + $template::devices_length}]
    set n_bottom $template::ndiff_bottom
    set p_top $template::pdiff_top
    device n $left $n_bottom $right $n_top
    device p $left $p_bottom $right $p_top
    rect poly $left [expr {$n_bottom - 0.13}] $right $n_bottom
    rect poly $left $n_top $right $p_bottom
    rect poly $left $p_top $right [expr {$p_top + 0.13}]
}

# Gate contact on a pad
proc draw::gate_contact {x y stem} {
    # The pad reaches sideways to the gate whose left edge is stem, and holds
    # the contact by 0.05 across and 0.08 along the gap (licon.8, licon.8a)
    set right [expr {$stem + $template::devices_length}]
    rect poly [expr {min($x - 0.135, $stem)}] [expr {$y - 0.165}] \
        [expr {max($x + 0.135, $right)}] [expr {$y + 0.165}]
    square polycont $x $y
}

# Vertical li1 strip
proc draw::strip {x y1 y2} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Centred contact column
proc draw::contacts {layer x y1 y2} {
    variable contact
    variable contact_space
    set pitch [expr {$contact + $contact_space}]
    set count [expr {int(floor(($y2 - $y1 - $contact) / $pitch + 1e-9)) + 1}]
    set used [expr {($count - 1) * $pitch + $contact}]
    set start [expr {$y1 + round(($y2 - $y1 - $used) / 2.0 / $template::grid) * $template::grid}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$start + $i * $pitch}]
        rect $layer [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + $contact}]
    }
}

# Stop a signal net's contacts short of the rails, since their li1 ends
# 0.08 beyond them and must still clear the li1 rails
proc draw::signal_contacts {layer x y1 y2} {
    variable li_space
    variable li_end
    set half [expr {$template::rails_li1_width / 2.0}]
    set low [expr {$template::rails_ground_y + $half + $li_space + $li_end}]
    set high [expr {$template::rails_power_y - $half - $li_space - $li_end}]
    contacts $layer $x [expr {max($y1, $low)}] [expr {min($y2, $high)}]
}

# Met1 lines on tracks
proc draw::met1_lines {points} {
    array set span {}
    foreach {net y x reach} $points {
        set key $net,$y
        set low [expr {$x - $reach}]
        set high [expr {$x + $reach}]
        if {[info exists span($key)]} {
            lassign $span($key) from to
            set low [expr {min($from, $low)}]
            set high [expr {max($to, $high)}]
        }
        set span($key) [list $low $high]
    }
    foreach key [array names span] {
        set y [lindex [split $key ,] 1]
        lassign $span($key) from to
        rect metal1 $from [expr {$y - 0.07}] $to [expr {$y + 0.07}]
    }
}

# Mcon pad, the kit's L1M1_PR
proc draw::via_pad {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Contact-sized square
proc draw::square {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Mask hint in um
proc draw::hint {layer x1 y1 x2 y2} {
    variable hints
    dict lappend hints $layer [units $x1] [units $y1] [units $x2] [units $y2]
}

# Full-width template bands
proc draw::bands {} {
    variable width
    foreach {layer span} [list NSDM $template::implant_nsdm PSDM $template::implant_psdm \
            HVTP $template::implant_hvtp NPC $template::implant_npc] {
        hint $layer 0 [lindex $span 0] $width [lindex $span 1]
    }
}

# Abstract and GDS properties
proc draw::finish {path} {
    variable width
    variable hints
    variable class
    set w [units $width]
    set h [units $template::row_height]
    property FIXED_BBOX "0 0 $w $h"
    property LEFsite $template::site_name
    property LEFclass $class
    property LEFsymmetry "X Y"
    property MASKHINTS_STDCELL 0 0 $w $h
    dict for {layer rects} $hints {
        property MASKHINTS_$layer {*}$rects
    }
    select top cell
    save $path
}

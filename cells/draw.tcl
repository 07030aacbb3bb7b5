# Drawing procedures shared by the sc8 cell scripts. Coordinates are in um
# from the cell's lower left corner; the template numbers come from the Tcl
# file that stiltra writes from templates/sc8.toml.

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

# Cell outline
proc draw::begin {name sites} {
    variable width
    variable hints
    variable class
    set hints {}
    set class CORE
    drc off
    # The standard-cell device types are locked in the kit's technology file
    tech unlock $template::devices_nfet_type
    tech unlock $template::devices_pfet_type
    snap internal
    cellname rename (UNNAMED) $name
    set width [expr {$sites * $template::site_width}]
}

# Rails, wells and supply ports
proc draw::rails {} {
    variable width
    set h $template::row_height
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
    set o $template::nwell_overhang
    rect nwell -$o $template::nwell_bottom [expr {$width + $o}] $template::nwell_top
}

# Supply labels: met1 rails, and the wells under the first mcon
proc draw::supply_ports {first} {
    set x $template::rails_mcon_first_x
    set g $template::rails_ground_y
    set p $template::rails_power_y
    rect pwell [expr {$x - 0.085}] [expr {$g - 0.085}] [expr {$x + 0.085}] [expr {$g + 0.085}]
    label_port VGND metal1 $x $g $first ground
    label_port VNB pwell $x $g [expr {$first + 1}] ground
    label_port VPB nwell $x $p [expr {$first + 2}] power
    label_port VPWR metal1 $x $p [expr {$first + 3}] power
}

# A tap's wells are its rails' nets, so it has the two rail ports alone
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

# A pin on the li1 pin grid, site column i and track j. A narrow li1 strip
# takes a small label, which must lie on li1 whole to join its net.
proc draw::pin {name i j index direction {half 0.085}} {
    set x [expr {$template::pins_x_first + $i * $template::pins_x_pitch}]
    set y [expr {$template::pins_y_first + $j * $template::pins_y_pitch}]
    label_port $name locali $x $y $index signal $direction $half
}

# A transistor: gate rectangle of the template's device type
proc draw::device {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set type $template::devices_nfet_type
    } else {
        set type $template::devices_pfet_type
    }
    erase_rect [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $x1 $y1 $x2 $y2
    rect $type $x1 $y1 $x2 $y2
}

# A gate column: an N and a P device on one vertical poly strip
proc draw::gate_column {left n_top p_bottom} {
    set right [expr {$left + $template::devices_length}]
    set nb $template::ndiff_bottom
    set pt $template::pdiff_top
    device n $left $nb $right $n_top
    device p $left $p_bottom $right $pt
    rect poly $left [expr {$nb - 0.13}] $right $nb
    rect poly $left $n_top $right $p_bottom
    rect poly $left $pt $right [expr {$pt + 0.13}]
}

# A gate contact at x, y on a poly pad that reaches sideways to the gate
# whose left edge is stem. The pad holds the contact by 0.05 across and 0.08
# along the gap (licon.8, licon.8a).
proc draw::gate_contact {x y stem} {
    set right [expr {$stem + $template::devices_length}]
    rect poly [expr {min($x - 0.135, $stem)}] [expr {$y - 0.165}] \
        [expr {max($x + 0.135, $right)}] [expr {$y + 0.165}]
    square polycont $x $y
}

# A vertical li1 strip one contact wide
proc draw::strip {x y1 y2} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# A column of diffusion contacts centred on x, between y1 and y2
proc draw::contacts {layer x y1 y2} {
    variable contact
    variable contact_space
    set pitch [expr {$contact + $contact_space}]
    set count [expr {int(floor(($y2 - $y1 - $contact) / $pitch + 1e-9)) + 1}]
    set used [expr {($count - 1) * $pitch + $contact}]
    set start [expr {$y1 + round(($y2 - $y1 - $used) / 2.0 / $template::grid) * $template::grid}]
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$start + $k * $pitch}]
        rect $layer [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + $contact}]
    }
}

# Contacts of a net other than the rails: their li1 ends 0.08 beyond them
# and must still clear the li1 rail.
proc draw::signal_contacts {layer x y1 y2} {
    variable li_space
    variable li_end
    set half [expr {$template::rails_li1_width / 2.0}]
    set low [expr {$template::rails_ground_y + $half + $li_space + $li_end}]
    set high [expr {$template::rails_power_y - $half - $li_space - $li_end}]
    contacts $layer $x [expr {max($y1, $low)}] [expr {min($y2, $high)}]
}

# Met1 lines on tracks. Each point is a net, a track's y, an x and how far
# the line reaches past that x. A net gets one line a track, from its first
# point to its last.
proc draw::met1_lines {points} {
    array set span {}
    foreach {net y x reach} $points {
        set key $net,$y
        set low [expr {$x - $reach}]
        set high [expr {$x + $reach}]
        if {[info exists span($key)]} {
            lassign $span($key) a b
            set low [expr {min($a, $low)}]
            set high [expr {max($b, $high)}]
        }
        set span($key) [list $low $high]
    }
    foreach key [array names span] {
        set y [lindex [split $key ,] 1]
        lassign $span($key) a b
        rect metal1 $a [expr {$y - 0.07}] $b [expr {$y + 0.07}]
    }
}

# The met1 pad over an mcon, as wide as the kit's L1M1_PR
proc draw::via_pad {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc draw::square {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Implant, threshold and nitride bands as Magic mask hints, in um
proc draw::hint {layer x1 y1 x2 y2} {
    variable hints
    dict lappend hints $layer [units $x1] [units $y1] [units $x2] [units $y2]
}

# The template's full-width bands, so that implants meet those of the
# neighbours instead of leaving slivers between cells
proc draw::bands {} {
    variable width
    foreach {layer span} [list NSDM $template::implant_nsdm PSDM $template::implant_psdm \
            HVTP $template::implant_hvtp NPC $template::implant_npc] {
        hint $layer 0 [lindex $span 0] $width [lindex $span 1]
    }
}

# Properties for the abstract and the GDS writer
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

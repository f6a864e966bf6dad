# Magic procedures for row cells

source [file join [file dirname [info script]] geometry.tcl]
source [file join [file dirname [info script]] stages.tcl]

namespace eval gs {
    variable cell
    array set cell {}
    variable pins {}
}

# Set the box in um
proc gs::box {rect} {
    lassign [gs::rect $rect] x1 y1 x2 y2
    magic::box values [gs::internal $x1] [gs::internal $y1] [gs::internal $x2] [gs::internal $y2]
}

# Paint a layer
proc gs::paint {layer rect} {
    gs::box $rect
    magic::paint $layer
}

# Draw a straight wire
proc gs::wire {layer x1 y1 x2 y2 {width ""}} {
    if {$width eq ""} {
        switch -- $layer {
            locali {set width $::gs::li1_width}
            metal1 {set width $::gs::met1_width}
            poly {set width 0.15}
            default {error "no default width for layer '$layer'"}
        }
    }
    gs::paint $layer [gs::segment $x1 $y1 $x2 $y2 $width]
}

# Drop an mcon from li1 to met1
proc gs::mcon {x y} {
    set pads [gs::mcon_pads $x $y]
    gs::paint locali [dict get $pads li1]
    gs::paint metal1 [dict get $pads met1]
    gs::paint viali [dict get $pads mcon]
}

# Read the bounding box of some layers in um
proc gs::layer_bbox {layers} {
    magic::select clear
    magic::box values -100000 -100000 100000 100000
    magic::select area $layers
    set found [lindex [magic::what -list] 0]
    set bbox [magic::select bbox]
    magic::select clear
    if {[llength $found] == 0 || [llength $bbox] != 4} {error "no $layers found"}
    set result {}
    foreach value $bbox {lappend result [gs::snap [expr {$value * $::gs::grid}]]}
    return $result
}

# Start a row cell
proc gs::cell_begin {name sites} {
    variable cell
    variable pins
    array unset cell
    set pins {}
    set cell(name) $name
    set cell(sites) $sites
    set cell(width) [gs::cell_width $sites]
    set cell(draft) ${name}_draft
    set cell(devices) 0
    magic::load $cell(draft)
    magic::snap internal
    magic::select top cell
    magic::erase *
    return $cell(width)
}

# Draw the rails
proc gs::rails {} {
    variable cell
    set width $cell(width)
    set top $::gs::row_height
    set half_met1 [expr {$::gs::rail_met1_width / 2.0}]
    set half_li1 [expr {$::gs::rail_li1_width / 2.0}]
    set half_mcon [expr {$::gs::mcon_size / 2.0}]

    # Paint met1 and li1 rails
    foreach y [list 0 $top] {
        gs::paint metal1 [list 0 [expr {$y - $half_met1}] $width [expr {$y + $half_met1}]]
        gs::paint locali [list 0 [expr {$y - $half_li1}] $width [expr {$y + $half_li1}]]
    }

    # Place one mcon at every site centre
    foreach x [gs::li1_tracks $width] {
        foreach y [list 0 $top] {
            gs::paint viali [list [expr {$x - $half_mcon}] [expr {$y - $half_mcon}] \
                                 [expr {$x + $half_mcon}] [expr {$y + $half_mcon}]]
        }
    }

    # Record rail pins
    gs::pin VGND [list 0 [expr {-$half_met1}] $width $half_met1] metal1 inout ground
    gs::pin VPWR [list 0 [expr {$top - $half_met1}] $width [expr {$top + $half_met1}]] metal1 inout power
}

# Draw the wells
# A tap cell passes body_ports 0, since its wells are tied to the rails and carry no ports of their own.
proc gs::wells {{body_ports 1}} {
    variable cell
    set extension $::gs::nwell_side_extension
    gs::paint nwell [list [expr {-$extension}] $::gs::nwell_bottom \
                         [expr {$cell(width) + $extension}] $::gs::nwell_top]
    if {$body_ports} {
        gs::pin VPB [list 0 $::gs::nwell_bottom $cell(width) $::gs::row_height] nwell inout power
        gs::pin VNB [list 0 0 $cell(width) $::gs::nwell_bottom] pwell inout ground
    }
}

# Create one finger from the kit's generator
proc gs::finger_cell {kind w l gate_contact} {
    set parameters [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf 1
    dict set parameters guard 0
    dict set parameters viasrc 0
    dict set parameters viadrn 0
    dict set parameters viagate 0
    dict set parameters topc [expr {$gate_contact eq "top"}]
    dict set parameters botc [expr {$gate_contact eq "bottom"}]

    # Generate in a scratch cell and keep the definition
    variable cell
    magic::load gs_scratch
    magic::box values 0 0 0 0
    set instance [magic::gencell sky130::sky130_fd_pr__${kind}_01v8 gs_scratch_finger {*}$parameters]
    set definition [magic::instance list celldef gs_scratch_finger]
    magic::select cell gs_scratch_finger
    magic::delete
    magic::load $cell(draft)
    return $definition
}

# Measure a finger cell
proc gs::finger_shape {definition kind} {
    variable cell
    magic::load $definition
    magic::select top cell
    magic::expand
    set diff_layers [expr {$kind eq "nfet" ? "ndiff,ndiffc,nfet" : "pdiff,pdiffc,pfet"}]
    set contact_layer [expr {$kind eq "nfet" ? "ndiffc" : "pdiffc"}]
    set shape [dict create \
        diff [gs::layer_bbox $diff_layers] \
        channel [gs::layer_bbox $kind] \
        contacts [gs::layer_bbox $contact_layer] \
        poly [gs::layer_bbox poly,$kind,polycont]]
    if {![catch {gs::layer_bbox polycont} pad]} {dict set shape gate_contact $pad}
    magic::load $cell(draft)
    return $shape
}

# Place a transistor of one or more fingers
# Fingers are tiled from single-finger generator cells so that neighbours share one source or drain
# column. Returns the placed diffusion, gate columns, source and drain li1 columns and gate pads.
proc gs::device {kind w l fingers centre diff_edge anchor {gate_contact top}} {
    variable cell
    if {$kind ni {nfet pfet}} {error "device kind must be nfet or pfet: '$kind'"}
    if {$anchor ni {bottom top}} {error "anchor must be bottom or top: '$anchor'"}
    if {$gate_contact ni {top bottom none}} {error "gate contact must be top, bottom or none: '$gate_contact'"}
    gs::number $w "device width"
    gs::number $l "device length"

    set definition [gs::finger_cell $kind $w $l $gate_contact]
    set shape [gs::finger_shape $definition $kind]
    lassign [dict get $shape diff] dx1 dy1 dx2 dy2
    lassign [dict get $shape channel] cx1 cy1 cx2 cy2
    lassign [dict get $shape contacts] kx1 ky1 kx2 ky2
    set gate_centre [expr {($cx1 + $cx2) / 2.0}]
    set pitch [gs::snap [expr {$kx2 - $kx1 - $::gs::licon_size}]]

    # Place each finger
    set gates [gs::gate_centres $centre $fingers $pitch]
    set oy [expr {$anchor eq "bottom" ? $diff_edge - $dy1 : $diff_edge - $dy2}]
    set poly_rects {}
    foreach x $gates {
        set ox [expr {$x - $gate_centre}]
        magic::getcell $definition child 0 0 parent [gs::internal [gs::snap $ox]] [gs::internal [gs::snap $oy]]
        lappend poly_rects [gs::shift [dict get $shape poly] $ox $oy]
    }
    incr cell(devices) $fingers

    # Report the placed geometry
    set first [expr {[lindex $gates 0] - $gate_centre}]
    set last [expr {[lindex $gates end] - $gate_centre}]
    set diff [list [gs::snap [expr {$dx1 + $first}]] [gs::snap [expr {$dy1 + $oy}]] \
                   [gs::snap [expr {$dx2 + $last}]] [gs::snap [expr {$dy2 + $oy}]]]
    set columns {}
    set half_contact [expr {$::gs::licon_size / 2.0}]
    set column_centre [expr {$kx1 + $half_contact + $first}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [gs::snap [expr {$column_centre + $i * $pitch}]]
        lappend columns $x
    }
    set placed [dict create diff $diff gates $gates columns $columns poly $poly_rects pitch $pitch]
    if {[dict exists $shape gate_contact]} {
        set pads {}
        foreach x $gates {
            lappend pads [gs::shift [dict get $shape gate_contact] [expr {$x - $gate_centre}] $oy]
        }
        dict set placed gate_contacts $pads
    }
    return $placed
}

# Draw a strip of devices with shared contact columns
# Each column is {net length nfet_width pfet_width level}, with a width of 0 where that row has no
# device. The gate is joined through both rows and contacted at the given level between them.
proc gs::strip {x0 columns} {
    variable cell
    set lengths {}
    foreach column $columns {lappend lengths [lindex $column 1]}
    set positions [gs::strip_positions $x0 $lengths]
    set gates [dict get $positions gates]
    set contacts [dict get $positions contacts]
    set count [llength $contacts]

    # Keep the diffusion clear of the sides
    set edge [expr {$::gs::contact_offset}]
    gs::check_sides diff [list [expr {[lindex $contacts 0] - $edge}] $::gs::ndiff_bottom \
                              [expr {[lindex $contacts end] + $edge}] $::gs::pdiff_top] $cell(width)
    for {set i 0} {$i < $count} {incr i} {
        set n_span($i) {}
        set p_span($i) {}
    }

    set index 0
    set levels {}
    foreach column $columns gate $gates {
        lassign $column net length n_width p_width level
        lappend levels $level
        lassign [gs::level $level] li_bottom li_top licon_centre
        set half_poly [expr {$length / 2.0}]
        set low_poly {}
        set high_poly {}

        # Place the devices of this column
        if {$n_width > 0} {
            set device [gs::device nfet $n_width $length 1 $gate $::gs::ndiff_bottom bottom none]
            lassign [lindex [dict get $device poly] 0] - - - low_poly
            set span [list [expr {$::gs::ndiff_bottom - 0.02}] [expr {$::gs::ndiff_bottom + $n_width + 0.02}]]
            foreach i [list $index [expr {$index + 1}]] {set n_span($i) [gs::widest $n_span($i) $span]}
        }
        if {$p_width > 0} {
            set device [gs::device pfet $p_width $length 1 $gate $::gs::pdiff_top top none]
            lassign [lindex [dict get $device poly] 0] - high_poly - -
            set span [list [expr {$::gs::pdiff_top - $p_width - 0.02}] [expr {$::gs::pdiff_top + 0.02}]]
            foreach i [list $index [expr {$index + 1}]] {set p_span($i) [gs::widest $p_span($i) $span]}
        }

        # Run the gate through the contact level
        set pad_bottom [expr {$licon_centre - $::gs::licon_size / 2.0 - $::gs::poly_pad_extension}]
        set pad_top [expr {$licon_centre + $::gs::licon_size / 2.0 + $::gs::poly_pad_extension}]
        set bottom [expr {$low_poly eq "" ? $pad_bottom : $low_poly}]
        set top [expr {$high_poly eq "" ? $pad_top : $high_poly}]
        gs::paint poly [list [expr {$gate - $half_poly}] $bottom [expr {$gate + $half_poly}] $top]

        # Contact the gate
        set half_pad [expr {max($::gs::poly_pad_half_width, $half_poly)}]
        set half_cut [expr {$::gs::licon_size / 2.0}]
        gs::paint poly [list [expr {$gate - $half_pad}] $pad_bottom [expr {$gate + $half_pad}] $pad_top]
        gs::paint locali [list [expr {$gate - $half_cut}] $li_bottom [expr {$gate + $half_cut}] $li_top]
        gs::paint polycont [list [expr {$gate - $half_cut}] [expr {$licon_centre - $half_cut}] \
                                [expr {$gate + $half_cut}] [expr {$licon_centre + $half_cut}]]
        incr index
    }

    set n_spans {}
    set p_spans {}
    for {set i 0} {$i < $count} {incr i} {
        lappend n_spans $n_span($i)
        lappend p_spans $p_span($i)
    }
    return [dict create gates $gates contacts $contacts n $n_spans p $p_spans levels $levels]
}

# Tie a gate to a rail
# The li1 runs straight from the gate pad through the other row, so that row must have no device in
# this column and the gate must be long enough to keep the neighbouring contacts at li1 spacing.
proc gs::tie {strip index rail} {
    set gate [lindex [dict get $strip gates] $index]
    set level [lindex [dict get $strip levels] $index]
    lassign [gs::level $level] li_bottom li_top
    set contacts [dict get $strip contacts]
    set gap [expr {$gate - [lindex $contacts $index] - $::gs::li1_width}]
    if {$gap < $::gs::li1_space - 1e-9} {error "gate $index is too short to tie through the row"}
    set half [expr {$::gs::li1_width / 2.0}]
    switch -- $rail {
        VPWR {gs::paint locali [list [expr {$gate - $half}] $li_bottom [expr {$gate + $half}] $::gs::row_height]}
        VGND {gs::paint locali [list [expr {$gate - $half}] 0 [expr {$gate + $half}] $li_top]}
        default {error "a gate is tied to VPWR or VGND: '$rail'"}
    }
}

# Join the pads of two neighbouring gates on one net
# Two pads at one level are closer than the poly spacing, so the gap between them is filled.
proc gs::merge_pads {strip first second} {
    set levels [dict get $strip levels]
    if {[lindex $levels $first] ne [lindex $levels $second]} {error "gates $first and $second are at different levels"}
    lassign [gs::level [lindex $levels $first]] - - licon_centre
    set gates [dict get $strip gates]
    set half [expr {$::gs::licon_size / 2.0 + $::gs::poly_pad_extension}]
    gs::paint poly [list [lindex $gates $first] [expr {$licon_centre - $half}] \
                        [lindex $gates $second] [expr {$licon_centre + $half}]]
}

# Widen a span to cover another
proc gs::widest {span other} {
    if {$span eq ""} {return $other}
    return [list [expr {min([lindex $span 0], [lindex $other 0])}] [expr {max([lindex $span 1], [lindex $other 1])}]]
}

# Give the li1 of a contact column
proc gs::contact_rect {strip index row} {
    set span [lindex [dict get $strip $row] $index]
    if {$span eq ""} {error "strip has no $row contact at column $index"}
    set x [lindex [dict get $strip contacts] $index]
    set half [expr {$::gs::li1_width / 2.0}]
    return [list [expr {$x - $half}] [lindex $span 0] [expr {$x + $half}] [lindex $span 1]]
}

# Tie a contact column to its rail
proc gs::rail {strip index row} {
    lassign [gs::contact_rect $strip $index $row] x1 y1 x2 y2
    if {$row eq "n"} {
        gs::paint locali [list $x1 0 $x2 $y2]
    } else {
        gs::paint locali [list $x1 $y1 $x2 $::gs::row_height]
    }
}

# Draw a vertical li1 strip through both rows
proc gs::vstrip {x {net ""}} {
    variable cell
    set half [expr {$::gs::li1_width / 2.0}]
    set rect [list [expr {$x - $half}] $::gs::strip_bottom [expr {$x + $half}] $::gs::strip_top]
    gs::check_sides li1 $rect $cell(width)
    gs::paint locali $rect
    if {$net ne ""} {gs::label $net $rect locali}
    return $rect
}

# Draw a vertical li1 strip through the nfet row and the gate levels
proc gs::lower_strip {x} {
    variable cell
    set half [expr {$::gs::li1_width / 2.0}]
    set rect [list [expr {$x - $half}] $::gs::strip_bottom [expr {$x + $half}] $::gs::high_li_top]
    gs::check_sides li1 $rect $cell(width)
    gs::paint locali $rect
    return $rect
}

# Join a contact column to a strip within its row
proc gs::bridge {strip index row x} {
    lassign [gs::contact_rect $strip $index $row] x1 y1 x2 y2
    set half [expr {$::gs::li1_width / 2.0}]
    gs::paint locali [list [expr {min($x1, $x - $half)}] $y1 [expr {max($x2, $x + $half)}] $y2]
}

# Bridge a contact column to a strip in every row that has it
proc gs::bridges {strip index x} {
    foreach row {n p} {
        if {[lindex [dict get $strip $row] $index] ne ""} {gs::bridge $strip $index $row $x}
    }
}

# Join a contact column to a new vertical strip
proc gs::join {strip index x {net ""}} {
    set rect [gs::vstrip $x $net]
    gs::bridges $strip $index $x
    return $rect
}

# Draw an li1 run along a contact level
proc gs::run {level x1 x2} {
    lassign [gs::level $level] bottom top
    set half [expr {$::gs::li1_width / 2.0}]
    gs::paint locali [list [expr {min($x1, $x2) - $half}] $bottom [expr {max($x1, $x2) + $half}] $top]
}

# Draw a met1 wire along a track with an mcon at each stop
proc gs::track_wire {y stops} {
    if {[llength $stops] < 2} {error "a track wire needs two stops or more"}
    foreach x $stops {gs::mcon $x $y}
    gs::track_line $y $stops
}

# Drop a gate pad to a met1 track
# The vertical met1 leaves the pad's own track and crosses only the unused track between them.
proc gs::jumper {x from to} {
    gs::mcon $x $from
    set half [expr {$::gs::met1_width / 2.0}]
    set end [expr {$to > $from ? $to + $half : $to - $half}]
    gs::wire metal1 $x $from $x $end
}

# Draw a met1 wire along a track from its first to its last position
proc gs::track_line {y positions} {
    set xs [lsort -real $positions]
    set half [expr {$::gs::met1_width / 2.0}]
    gs::wire metal1 [expr {[lindex $xs 0] - $half}] $y [expr {[lindex $xs end] + $half}] $y
}

# Name an inner net
proc gs::label {name rect layer} {
    gs::box $rect
    magic::label $name c $layer
}

# Record a pin
proc gs::pin {name rect layer direction use} {
    variable pins
    lappend pins [list $name [gs::rect $rect] $layer $direction $use]
}

# Write the finished cell
# The draft is flattened so that the cell holds no generator subcells, and ports are added after,
# since flattening drops the port records of the draft.
proc gs::cell_end {gds_dir lef_dir} {
    variable cell
    variable pins
    magic::load $cell(draft)
    magic::select top cell
    magic::expand
    magic::flatten -nolabels $cell(name)
    magic::load $cell(name)
    magic::select top cell
    magic::edit
    magic::select clear
    magic::snap internal
    set width [gs::internal $cell(width)]
    set height [gs::internal $::gs::row_height]

    # Label signal ports first, then supplies and bodies
    set ordered {}
    foreach entry $pins {
        if {[lindex $entry 0] ni {VPWR VGND VPB VNB}} {lappend ordered $entry}
    }
    foreach supply {VPWR VGND VPB VNB} {
        foreach entry $pins {
            if {[lindex $entry 0] eq $supply} {lappend ordered $entry}
        }
    }
    # Check that each signal pin reaches two track crossings
    foreach entry $ordered {
        lassign $entry name rect layer
        if {$name in {VPWR VGND VPB VNB}} continue
        set crossings [gs::track_crossings $rect $cell(width)]
        if {[llength $crossings] < 2} {
            error "pin $name of $cell(name) reaches [llength $crossings] track crossings, fewer than two"
        }
    }

    set index 0
    foreach entry $ordered {
        lassign $entry name rect layer direction use
        incr index
        gs::box $rect
        magic::label $name c $layer
        magic::port $name make $index
        magic::port $name class $direction
        magic::port $name use $use
    }

    # Set abstract properties
    magic::property LEFclass CORE
    magic::property LEFsite $::gs::site_name
    magic::property LEFsymmetry "X Y"
    magic::property FIXED_BBOX "0 0 $width $height"
    magic::box values 0 0 $width $height

    # Write layout and abstract
    file mkdir $gds_dir $lef_dir
    magic::gds write [file join $gds_dir $cell(name).magic.gds]
    magic::lef write [file join $lef_dir $cell(name).lef]
    return $cell(name)
}

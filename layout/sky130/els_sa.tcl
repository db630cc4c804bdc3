# els_sa: SKY130 layout of the dual-rail sense amplifier

source $env(SIZES)
set cell_name $env(OUT)
set build_cell ${cell_name}_build

snap internal
load $build_cell
box values 0 0 0 0

source [file join [file dirname [info script]] common.tcl]

# Kit rules
foreach key {contact_size poly_surround diff_surround gate_to_diffcont diff_extension gate_extension diff_spacing poly_spacing diff_poly_space} {
    set rule($key) [dict get $sky130::ruleset $key]
}
array set rule {
    m1_space 0.14
    m2_space 0.14
    mcon_space 0.19
    well_enclosure 0.18
    well_ndiff 0.34
    tap_enclosure 0.12
}

# Routing dimensions
set stripe_half [expr {$rule(contact_size) / 2 + 0.03}]
set via_half 0.13
set via_long 0.16
set via2_half 0.14
set via2_pad 0.19
set mcon_half 0.085
set mcon_long 0.145
set pitch_level 0.46
set margin 0.30
set column_clear [expr {$stripe_half + $rule(m1_space) + $mcon_long}]

# Vias
proc via_span {x1 x2 y} {
    rect via1 [expr {$x1 - $::via_half}] [expr {$y - $::via_half}] [expr {$x2 + $::via_half}] [expr {$y + $::via_half}]
    rect metal1 [expr {$x1 - $::via_half}] [expr {$y - $::via_long}] [expr {$x2 + $::via_half}] [expr {$y + $::via_long}]
    rect metal2 [expr {$x1 - $::via_long}] [expr {$y - $::via_half}] [expr {$x2 + $::via_long}] [expr {$y + $::via_half}]
}

# Columns closer than a via pitch share one via area, which also closes the metal1 gap between them
proc vias {y xs} {
    set xs [lsort -real $xs]
    set start [lindex $xs 0]
    set end $start
    foreach x [lrange $xs 1 end] {
        if {$x - $end < 2 * $::via_half + $::rule(m1_space) + 0.05} {
            set end $x
            continue
        }
        via_span $start $end $y
        set start $x
        set end $x
    }
    via_span $start $end $y
}

# The metal1 pad runs along x, so that it clears a stripe ending just below it.
proc mcon {x y} {
    rect li [expr {$x - $::mcon_half}] [expr {$y - $::mcon_half}] [expr {$x + $::mcon_half}] [expr {$y + $::mcon_half}]
    rect mcon [expr {$x - $::mcon_half}] [expr {$y - $::mcon_half}] [expr {$x + $::mcon_half}] [expr {$y + $::mcon_half}]
    rect metal1 [expr {$x - $::mcon_long}] [expr {$y - $::mcon_half - 0.03}] [expr {$x + $::mcon_long}] [expr {$y + $::mcon_half + 0.03}]
}

proc column {x y1 y2} {
    rect metal1 [expr {$x - $::stripe_half}] $y1 [expr {$x + $::stripe_half}] $y2
}

# Metal2 track through the given columns, with their vias
proc track {y xs} {
    vias $y $xs
    set left [expr {[lmin $xs] - $::via_long}]
    set right [expr {[lmax $xs] + $::via_long}]
    rect metal2 $left [expr {$y - $::via_half}] $right [expr {$y + $::via_half}]
}

# Track labels sit just off a via, where metal2 is not covered by the contact
proc track_pin {name x y} {
    pin $name metal2 [expr {$x - $::via_half - 0.015}] $y
}

# The kit's generator centres a finger on a grid point, so it draws widths on a 0.01 um grid only
# and rounds a width such as 0.545 um up. Such a finger is drawn 0.005 um narrower, flush with its
# diffusion bottom, and the rest is added as a strip along its top. A top pad is then pushed out by
# the strip, so that every finger of a row has the same contact areas.
proc drawn_width {wf} {
    expr {floor($wf / (2 * $::unit) + 1e-6) * 2 * $::unit}
}

# Finger cells; a bare side has its diffusion contact in li only. The cells draw the drain on the
# west side.
proc finger_params {kind wf l pad {bare {}}} {
    set params [sky130::sky130_fd_pr__${kind}fet_01v8_defaults]
    set drawn [drawn_width $wf]
    dict set params w $drawn
    dict set params l $l
    dict set params nf 1
    dict set params guard 0
    dict set params viagate 0
    dict set params topc [expr {$pad eq "top"}]
    dict set params botc [expr {$pad eq "bottom"}]
    if {"west" in $bare} {dict set params viadrn 0}
    if {"east" in $bare} {dict set params viasrc 0}
    if {$pad eq "top" && $wf - $drawn > $::unit / 2} {
        dict set params gate_to_polycont [expr {[pad_offset $kind $l] + $wf - $drawn}]
    }
    return $params
}

# Place a finger with its gate centre at x and its diffusion bottom at y
proc place_finger {inst kind wf l pad x y {bare {}}} {
    global rule
    set shape [place_generated $inst $kind [finger_params $kind $wf $l $pad $bare] $x $y]

    # Strip of an odd width, where the poly crossing it forms the rest of the gate
    set y_drawn [expr {$y + [drawn_width $wf]}]
    set y_top [expr {$y + $wf}]
    if {$y_top - $y_drawn > $::unit / 2} {
        set half [expr {$l / 2.0}]
        rect ${kind}diff [expr {$x + [dict get $shape diff_west]}] $y_drawn [expr {$x + [dict get $shape diff_east]}] $y_top
        set y_poly [expr {$pad eq "top" ? $y_top : $y_top + $rule(gate_extension)}]
        rect poly [expr {$x - $half}] $y_drawn [expr {$x + $half}] $y_poly
    }
    return $shape
}

set pad_poly_half [expr {$rule(contact_size) / 2 + $rule(poly_surround)}]

proc pad_half {l} {
    expr {max($l / 2.0, $::pad_poly_half)}
}

# Gate pitch: pads on opposite sides need poly space between a pad and the next gate
proc finger_pitch {l same_side} {
    global rule
    set pitch [expr {$l + 2 * $rule(gate_to_diffcont)}]
    if {!$same_side} {
        set pitch [expr {max($pitch, $rule(poly_spacing) + [pad_half $l] + $l / 2.0)}]
    }
    up $pitch
}

proc pitches {l pads} {
    set result {}
    for {set i 1} {$i < [llength $pads]} {incr i} {
        lappend result [finger_pitch $l [expr {[lindex $pads $i] eq [lindex $pads [expr {$i - 1}]]}]]
    }
    return $result
}

proc island_width {l pads {steps {}}} {
    global rule
    if {$steps eq {}} {set steps [pitches $l $pads]}
    set width [expr {$l + 2 * $rule(diff_extension)}]
    foreach step $steps {set width [expr {$width + $step}]}
    return $width
}

proc alternate {first second count} {
    set nets {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}

# Islands: fingers of one diffusion, left to right from x; y is {edge value} with edge dtop, dbot or top.
# wfs holds one finger width for all fingers or one per finger, and lifts raise single fingers above
# the island bottom, so that fingers of unequal width keep their pad sides flush with the island.
# Stripes listed in bare get no metal1 of their own. The diffusion breaks before each finger listed
# in breaks, which then starts a stripe of its own.
proc island {name kind wfs l devices pads nets x y {steps {}} {lifts {}} {bare {}} {breaks {}}} {
    global rule geo
    set count [llength $devices]
    if {[llength $wfs] == 1} {set wfs [lrepeat $count $wfs]}
    if {$lifts eq {}} {set lifts [lrepeat $count 0.0]}
    set height 0.0
    foreach wf $wfs lift $lifts {set height [expr {max($height, $lift + $wf)}]}
    set offset [pad_offset $kind $l]
    set reach [expr {$offset + $::pad_poly_half}]
    lassign $y edge value
    switch $edge {
        dtop {set bottom [expr {$value - $height}]}
        dbot {set bottom $value}
        top {
            set top_reach [expr {"top" in $pads ? $reach : $rule(gate_extension)}]
            set bottom [expr {$value - $top_reach - $height}]
        }
    }
    if {$steps eq {}} {set steps [pitches $l $pads]}
    set gate [expr {$x + $rule(diff_extension) + $l / 2.0}]
    set gates {}
    set finger_bottoms {}
    set finger_tops {}
    set west 0
    for {set i 0} {$i < $count} {incr i} {
        if {$i > 0} {
            set gate [expr {$gate + [lindex $steps [expr {$i - 1}]]}]
            incr west
        }
        if {$i in $breaks} {incr west}
        set finger_bottom [expr {$bottom + [lindex $lifts $i]}]
        set sides {}
        if {$west in $bare} {lappend sides west}
        if {$west + 1 in $bare} {lappend sides east}
        place_finger [lindex $devices $i]_$name$i $kind [lindex $wfs $i] $l [lindex $pads $i] $gate $finger_bottom $sides
        lappend gates $gate
        lappend finger_bottoms $finger_bottom
        lappend finger_tops [expr {$finger_bottom + [lindex $wfs $i]}]
    }

    # A stripe between two fingers spans the diffusion both share; across a break each finger has
    # its own
    set half [expr {$l / 2.0 + $rule(gate_to_diffcont)}]
    set stripes [list [expr {[lindex $gates 0] - $half}]]
    set stripe_bottoms [list [lindex $finger_bottoms 0]]
    set stripe_tops [list [lindex $finger_tops 0]]
    for {set i 1} {$i < $count} {incr i} {
        set j [expr {$i - 1}]
        if {$i in $breaks} {
            lappend stripes [expr {[lindex $gates $j] + $half}] [expr {[lindex $gates $i] - $half}]
            lappend stripe_bottoms [lindex $finger_bottoms $j] [lindex $finger_bottoms $i]
            lappend stripe_tops [lindex $finger_tops $j] [lindex $finger_tops $i]
            continue
        }
        lappend stripes [expr {([lindex $gates $j] + [lindex $gates $i]) / 2.0}]
        lappend stripe_bottoms [expr {max([lindex $finger_bottoms $j], [lindex $finger_bottoms $i])}]
        lappend stripe_tops [expr {min([lindex $finger_tops $j], [lindex $finger_tops $i])}]

        # On a step wider than the fingers' own pitch the two contact columns of a shared stripe
        # come apart by less than a contact space; one contact area across both keeps it legal
        set x1 [expr {[lindex $gates $j] + $half}]
        set x2 [expr {[lindex $gates $i] - $half}]
        if {$x2 - $x1 > $rule(contact_size) && $x2 - $x1 < 2 * $rule(contact_size)} {
            set y1 [expr {[lindex $stripe_bottoms end] + $rule(diff_surround)}]
            set y2 [expr {[lindex $stripe_tops end] - $rule(diff_surround)}]
            set cut [expr {$rule(contact_size) / 2}]
            rect ${kind}diffc [expr {$x1 - $cut}] $y1 [expr {$x2 + $cut}] $y2
            set over [expr {$rule(diff_surround) + 0.03}]
            rect li [expr {$x1 - $cut}] [expr {$y1 - $over}] [expr {$x2 + $cut}] [expr {$y2 + $over}]
        }
    }
    lappend stripes [expr {[lindex $gates end] + $half}]
    lappend stripe_bottoms [lindex $finger_bottoms end]
    lappend stripe_tops [lindex $finger_tops end]

    set top [expr {$bottom + $height}]
    set geo($name) [dict create kind $kind l $l \
        left $x right [expr {$x + [island_width $l $pads $steps]}] \
        dbot $bottom dtop $top \
        pad_top [expr {$top + $offset}] pad_bottom [expr {$bottom - $offset}] \
        reach $reach gates $gates pads $pads devices $devices \
        stripes $stripes stripe_bottoms $stripe_bottoms stripe_tops $stripe_tops nets $nets bare $bare middle {} \
        breaks $breaks]
    bridge_pads $name
}

proc get {name key} {
    dict get $::geo($name) $key
}

proc stripe_x {name index} {
    lindex [get $name stripes] $index
}

proc gate_x {name index} {
    lindex [get $name gates] $index
}

proc pad_y {name side} {
    get $name pad_$side
}

# Extent of an island including its pads
proc island_top {name} {
    expr {"top" in [get $name pads] ? [get $name dtop] + [get $name reach] : [get $name dtop] + $::rule(gate_extension)}
}

proc island_bottom {name} {
    expr {"bottom" in [get $name pads] ? [get $name dbot] - [get $name reach] : [get $name dbot] - $::rule(gate_extension)}
}

proc row_dbot {names} {
    set bottom 1e9
    foreach name $names {set bottom [expr {min($bottom, [get $name dbot])}]}
    return $bottom
}

proc row_top {names} {
    set top -1e9
    foreach name $names {set top [expr {max($top, [island_top $name])}]}
    return $top
}

proc row_bottom {names} {
    set bottom 1e9
    foreach name $names {set bottom [expr {min($bottom, [island_bottom $name])}]}
    return $bottom
}

# Adjacent pads on one side belong to one device: join them in poly and li, except across a break
proc bridge_pads {name} {
    set pads [get $name pads]
    set gates [get $name gates]
    set poly_half $::pad_poly_half
    for {set i 1} {$i < [llength $pads]} {incr i} {
        set side [lindex $pads $i]
        if {$side ne [lindex $pads [expr {$i - 1}]] || $i in [get $name breaks]} continue
        set y [pad_y $name $side]
        set x1 [lindex $gates [expr {$i - 1}]]
        set x2 [lindex $gates $i]
        rect poly $x1 [expr {$y - $poly_half}] $x2 [expr {$y + $poly_half}]
        rect li $x1 [expr {$y - $::mcon_half}] $x2 [expr {$y + $::mcon_half}]
    }
}

# Gate bar in li along one side, from x1 to x2
proc bar {name side x1 x2} {
    set y [pad_y $name $side]
    rect li [expr {min($x1, $x2) - $::mcon_half}] [expr {$y - $::mcon_half}] \
        [expr {max($x1, $x2) + $::mcon_half}] [expr {$y + $::mcon_half}]
}

# Metal1 from a stripe's diffusion edge to y, overlapping the finger's own metal1, which stops
# short of the edge by the strip of an odd width. A bare stripe gets an mcon just inside that
# edge, or at its middle when it is too short for one mcon at each end or is listed as met there.
proc reach {name index y} {
    global rule
    set x [stripe_x $name $index]
    set top [lindex [get $name stripe_tops] $index]
    set bottom [lindex [get $name stripe_bottoms] $index]
    if {$index ni [get $name bare]} {
        set overlap [expr {2 * $::unit}]
        if {$y > $top} {column $x [expr {$top - $overlap}] $y} else {column $x $y [expr {$bottom + $overlap}]}
        return
    }
    set inset [expr {$::mcon_half + $rule(diff_surround)}]
    if {$index in [get $name middle] || $top - $bottom < 2 * $inset + $rule(contact_size) + $rule(mcon_space)} {
        set y_mcon [expr {($top + $bottom) / 2}]
    } elseif {$y > $top} {
        set y_mcon [expr {$top - $inset}]
    } else {
        set y_mcon [expr {$bottom + $inset}]
    }
    mcon $x $y_mcon
    column $x [expr {min($y, $y_mcon)}] [expr {max($y, $y_mcon)}]
}

# Positions of a value in a list
proc indices {values wanted} {
    set found {}
    set i 0
    foreach value $values {
        if {$value eq $wanted} {lappend found $i}
        incr i
    }
    return $found
}

# Stripes carrying one net, by index
proc stripes_of {name net} {
    indices [get $name nets] $net
}

proc pads_of {name device} {
    indices [get $name devices] $device
}

# Every stripe of a net reaches y; returns the columns
proc reach_net {name net y} {
    set xs {}
    foreach i [stripes_of $name $net] {
        reach $name $i $y
        lappend xs [stripe_x $name $i]
    }
    return $xs
}

# Taps: a strip of tap diffusion with li along it and one mcon at y_contact, or none
proc tap {kind x y1 y2 y_contact} {
    global rule
    set half [expr {$rule(contact_size) / 2 + $rule(tap_enclosure)}]
    set cut [expr {$rule(contact_size) / 2}]
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $diff [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect $contact [expr {$x - $cut}] [expr {$y1 + $rule(tap_enclosure)}] [expr {$x + $cut}] [expr {$y2 - $rule(tap_enclosure)}]
    rect li [expr {$x - $cut}] [expr {$y1 + $rule(tap_enclosure) - 0.08}] [expr {$x + $cut}] [expr {$y2 - $rule(tap_enclosure) + 0.08}]
    if {$y_contact eq {}} return
    rect mcon [expr {$x - $cut}] [expr {$y_contact - $cut}] [expr {$x + $cut}] [expr {$y_contact + $cut}]
    rect metal1 [expr {$x - $::stripe_half}] [expr {$y_contact - 0.2}] [expr {$x + $::stripe_half}] [expr {$y_contact + 0.2}]
}

set tap_half [expr {$rule(contact_size) / 2 + $rule(tap_enclosure)}]

# Dummy tied in li to its tap: gate pad, both stripes and the tap strip
proc tie_dummy {name tap_x} {
    set x1 [stripe_x $name 0]
    set x2 [stripe_x $name 1]
    set side [lindex [get $name pads] 0]
    set y [pad_y $name $side]
    set edge [expr {$side eq "top" ? [get $name dtop] - 0.1 : [get $name dbot] + 0.1}]
    rect li [expr {min($x1, $x2) - $::mcon_half}] $edge [expr {max($x1, $x2) + $::mcon_half}] \
        [expr {$side eq "top" ? $y + $::mcon_half : $y - $::mcon_half}]
    set near [expr {abs($x1 - $tap_x) < abs($x2 - $tap_x) ? $x1 : $x2}]
    set mid [expr {([get $name dtop] + [get $name dbot]) / 2}]
    rect li $near [expr {$mid - $::mcon_half}] $tap_x [expr {$mid + $::mcon_half}]
}

# Devices
array set kind {
    mnl n mnr n mfoot n mtnl n mtnr n mdnl n mdnr n msnl n msnr n
    mpl p mpr p mhead p mtpl p mtpr p mprl p mprr p mdenl p mdenr p mdpl p mdpr p mspl p mspr p
}

# The generator centres each gate as it does each finger, so a length off the 0.01 um grid would
# be drawn 0.005 um long
foreach device [array names sizes] {
    if {![info exists kind($device)]} continue
    set steps [expr {[size $device l] / (2 * $unit)}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$device: the finger generator draws gate lengths on a 0.01 um grid only, not [size $device l] um"
    }
}

proc simple_width {device pad} {
    island_width [size $device l] [lrepeat [size $device nf] $pad]
}

# One device on its own diffusion; flip puts the first net on the right. Stripes are in li only,
# which keeps metal1 away from the latch and dynamic nodes, except on the head and foot switches:
# they carry the whole latch current.
set strapped {mhead mfoot}

proc simple {device first second pad x y {flip 0}} {
    set nf [size $device nf]
    set nets [alternate $first $second $nf]
    if {$flip} {set nets [lreverse $nets]}
    set bare {}
    if {$device ni $::strapped} {
        for {set i 0} {$i <= $nf} {incr i} {lappend bare $i}
    }
    island $device $::kind($device) [size $device wf] [size $device l] \
        [lrepeat $nf $device] [lrepeat $nf $pad] $nets $x $y {} {} $bare
}

proc stripe_xs {name net} {
    set xs {}
    foreach i [stripes_of $name $net] {lappend xs [stripe_x $name $i]}
    return $xs
}

# Gate bar over every pad of a one-device island, out to the given columns, then metal1 to y_track
proc gate_columns {name side columns y_track} {
    set y [pad_y $name $side]
    set xs [concat [get $name gates] $columns]
    bar $name $side [lmin $xs] [lmax $xs]
    foreach x $columns {
        mcon $x $y
        column $x [expr {min($y, $y_track)}] [expr {max($y, $y_track)}]
    }
    return $columns
}

# Latch drains by device
array set drain {mnl outl mnr outr mpl outl mpr outr}

# Common-centroid pair: E C C E per two fingers each, E the device at the row ends
proc centroid_order {nf} {
    set order {}
    for {set i 0} {$i < $nf / 2} {incr i} {lappend order E C C E}
    return $order
}

# Latch row: the pair with a tap at each end and in each break and a dummy beyond each end tap, on
# the given gate steps; islands NAME, NAME_dl, NAME_dr. In the left half the end device has its
# gate pads on end_side and the centre device on the other side; the right half is the left half
# turned by 180 degrees. The dummies have their pads on dummy_side. The narrower device keeps its
# pad side flush with the wider one, so that each gate bar clears all the diffusion of the row.
# Without middle_contacts the taps in the breaks get no mcon, and the caller places it.
proc latch_row {name ends centre end_side dummy_side source tap_kind y steps {middle_contacts 1}} {
    global rule geo tap_half drain
    set nf [size $ends nf]
    set l [size $ends l]
    set other_side [expr {$end_side eq "top" ? "bottom" : "top"}]
    set narrow [expr {[size $ends wf] < [size $centre wf] ? $ends : $centre}]
    set wide [expr {$narrow eq $ends ? $centre : $ends}]
    set devices {}
    set pads {}
    set wfs {}
    set lifts {}
    set order [centroid_order $nf]
    set count [llength $order]
    for {set i 0} {$i < $count} {incr i} {
        set f [lindex $order $i]
        set device [expr {$f eq "E" ? $ends : $centre}]
        set pad [expr {($f eq "E") == ($i < $count / 2) ? $end_side : $other_side}]
        set lift 0.0
        if {$device eq $narrow && $pad eq "top"} {
            set lift [expr {[size $wide wf] - [size $narrow wf]}]
        }
        lappend devices $device
        lappend pads $pad
        lappend wfs [size $device wf]
        lappend lifts $lift
    }

    # Neighbours of two devices share a source. Neighbours of one device are cut apart, so that
    # every drain is a row end or faces a break and both outputs own the same drain junctions.
    set nets [list $drain([lindex $devices 0])]
    set breaks {}
    for {set i 1} {$i < $count} {incr i} {
        set previous [lindex $devices [expr {$i - 1}]]
        set device [lindex $devices $i]
        if {$device eq $previous} {
            lappend nets $drain($previous) $drain($device)
            lappend breaks $i
        } else {
            lappend nets $source
        }
    }
    lappend nets $drain([lindex $devices end])

    # Every stripe carries its current in li, which keeps metal1 off the latch nodes' neighbours
    set width [island_width $l $pads $steps]
    set stripes {}
    for {set i 0} {$i < [llength $nets]} {incr i} {lappend stripes $i}
    island $name $::kind($ends) $wfs $l $devices $pads $nets [expr {-$width / 2}] $y $steps $lifts $stripes $breaks

    # Taps and dummies. A tap sits next to each row end and in each break, so that every drain faces
    # a tap across the same gap and every finger has the same way to its rail. The dummies stand
    # outside the end taps, as far from the end fingers as the fingers across a break are apart.
    set rail [expr {$tap_kind eq "n" ? "vnw" : "vss"}]
    set height [expr {[get $name dtop] - [get $name dbot]}]
    set tap_height [expr {max($height, $rule(contact_size) + 2 * $rule(tap_enclosure))}]
    set mid [expr {([get $name dbot] + [get $name dtop]) / 2}]
    set y1 [expr {$mid - $tap_height / 2}]
    set y2 [expr {$mid + $tap_height / 2}]
    set left_tap [expr {[get $name left] - $rule(diff_spacing) - $tap_half}]
    set right_tap [expr {[get $name right] + $rule(diff_spacing) + $tap_half}]
    set middle_taps {}
    foreach i $breaks {
        lappend middle_taps [expr {([gate_x $name [expr {$i - 1}]] + [gate_x $name $i]) / 2}]
    }
    foreach x [concat $left_tap $right_tap] {
        tap $tap_kind $x $y1 $y2 $mid
    }
    foreach x $middle_taps {
        tap $tap_kind $x $y1 $y2 [expr {$middle_contacts ? $mid : {}}]
    }
    set wf [size $ends wf]
    set dummy_width [island_width $l $dummy_side]
    set y_left [list dbot [expr {[get $name dbot] + [lindex $lifts 0]}]]
    set y_right [list dbot [expr {[get $name dbot] + [lindex $lifts end]}]]
    island ${name}_dl $::kind($ends) $wf $l dummy $dummy_side [list $rail $rail] \
        [expr {$left_tap - $tap_half - $rule(diff_spacing) - $dummy_width}] $y_left
    island ${name}_dr $::kind($ends) $wf $l dummy $dummy_side [list $rail $rail] \
        [expr {$right_tap + $tap_half + $rule(diff_spacing)}] $y_right
    tie_dummy ${name}_dl $left_tap
    tie_dummy ${name}_dr $right_tap
    dict set geo($name) taps [list $left_tap $right_tap]
    dict set geo($name) middle_taps $middle_taps
    dict set geo($name) tap_y $mid
    dict set geo($name) tap_li [list [expr {$y1 + $rule(tap_enclosure) - 0.08}] [expr {$y2 - $rule(tap_enclosure) + 0.08}]]

    # Cross coupling: in each half, each gate bar meets the other device's drains
    set bars {}
    foreach half {-1 1} {
        foreach device [list $ends $centre] other [list $centre $ends] {
            set xs {}
            foreach i [pads_of $name $device] {
                if {[gate_x $name $i] * $half > 0} {
                    lappend xs [gate_x $name $i]
                    set side [lindex $pads $i]
                }
            }
            set y [pad_y $name $side]
            set columns {}
            foreach i [stripes_of $name $drain($other)] {
                set x [stripe_x $name $i]
                if {$x * $half < 0} continue
                lappend columns $x
                set edge [expr {$side eq "top" ? [lindex [get $name stripe_tops] $i] : [lindex [get $name stripe_bottoms] $i]}]
                rect li [expr {$x - $::mcon_half}] [expr {min($edge, $y)}] [expr {$x + $::mcon_half}] [expr {max($edge, $y)}]
            }
            bar $name $side [lmin [concat $xs $columns]] [lmax [concat $xs $columns]]
            lappend bars [list $half $side $drain($other) [lmin [concat $xs $columns]] [lmax [concat $xs $columns]]]
        }
    }
    dict set geo($name) bars $bars

    # The drains on both sides of the middle break belong to one output
    set middle [expr {$count / 2 + [lsearch $breaks [expr {$count / 2}]]}]
    dict set geo($name) joined $drain([lindex $devices [expr {$count / 2}]])
    dict set geo($name) centre [list [stripe_x $name $middle] [stripe_x $name [expr {$middle + 1}]]]
}

# Latch pairs interleave in one row each, and both rows share one gate pitch so that their drains
# line up
foreach {a b} {mnl mnr mpl mpr} {
    if {[size $a nf] != [size $b nf]} {error "$a and $b need equal finger counts to interleave in one row"}
    if {[size $a nf] % 2} {error "$a and $b need an even finger count for a common-centroid row"}
    if {[size $a l] != [size $b l]} {error "$a and $b need equal lengths to share one gate pitch"}
}
if {[size mnl nf] != [size mpl nf]} {error "mnl and mpl need equal finger counts to line up their drains"}

# A step between fingers of unequal width keeps the wider diffusion off the narrower gate
proc latch_step {ends centre step} {
    global rule
    if {[size $ends wf] == [size $centre wf]} {return $step}
    up [expr {max($step, [size $ends l] + $rule(diff_extension) + $rule(diff_poly_space))}]
}

set latch_order [centroid_order [size mnl nf]]
set latch_pads {}
foreach f $latch_order {lappend latch_pads [expr {$f eq "E" ? "top" : "bottom"}]}
set break_step [up [expr {max([size mnl l], [size mpl l]) + 2 * $rule(diff_extension) + 2 * $rule(diff_spacing) + 2 * $tap_half}]]
set latch_steps {}
set previous [lindex $latch_order 0]
foreach f [lrange $latch_order 1 end] n [pitches [size mnl l] $latch_pads] p [pitches [size mpl l] $latch_pads] {
    if {$f eq $previous} {
        lappend latch_steps $break_step
        continue
    }
    set n [latch_step mnr mnl $n]
    set p [latch_step mpl mpr $p]
    lappend latch_steps [expr {max($n, $p)}]
    set previous $f
}

set stripe_inset [expr {$rule(diff_extension) - $rule(gate_to_diffcont)}]

# Row 0: access gates, presets and head switch, pads toward the bitline side and diffusions
# flush at the bottom, where the latch nodes leave
set gap_np [expr {$rule(well_enclosure) + $rule(well_ndiff)}]
set y_row0 {dbot 0}
set width [simple_width mhead top]
simple mhead head vddh top [expr {-$width / 2}] $y_row0
set inner(mprl) [expr {$width / 2 + $rule(diff_spacing)}]
simple mprl vddh outl top [expr {-$inner(mprl) - [simple_width mprl top]}] $y_row0
simple mprr vddh outr top $inner(mprl) $y_row0 1
simple mtpl sll outl top [expr {[get mprl left] - $rule(diff_spacing) - [simple_width mtpl top]}] $y_row0
simple mtpr slr outr top [expr {[get mprr right] + $rule(diff_spacing)}] $y_row0 1
simple mtnl sll outl top [expr {[get mtpl left] - $gap_np - [simple_width mtnl top]}] $y_row0
simple mtnr slr outr top [expr {[get mtpr right] + $gap_np}] $y_row0 1
set row0 {mtnl mtpl mprl mhead mprr mtpr mtnr}

# Channel 0: bitline pins, head supply, enables; the head enable shares the bitline level
set y_sl [expr {[row_top $row0] + $margin}]
set y_vddh_top [expr {$y_sl + $pitch_level}]
set y_acc [expr {$y_sl + 2 * $pitch_level}]
set y_accb [expr {$y_sl + 3 * $pitch_level}]
set y_preb [expr {$y_sl + 4 * $pitch_level}]
set y_saeb $y_sl

foreach {n p net} {mtnl mtpl sll mtnr mtpr slr} {
    set xs [concat [reach_net $n $net $y_sl] [reach_net $p $net $y_sl]]
    track $y_sl $xs
    track_pin $net [lmin $xs] $y_sl
}
set vddh_top_xs [concat [reach_net mhead vddh $y_vddh_top] [reach_net mprl vddh $y_vddh_top] \
    [reach_net mprr vddh $y_vddh_top]]

foreach {pin_name y_track left right} [list acc $y_acc mtnl mtnr accb $y_accb mtpl mtpr \
    preb $y_preb mprl mprr saeb $y_saeb mhead {}] {
    set xs {}
    foreach {name net} [list $left outl $right outr] {
        if {$name eq {}} continue
        if {$name eq "mhead"} {set net head}
        lappend xs {*}[gate_columns $name top [stripe_xs $name $net] $y_track]
    }
    track $y_track $xs
    track_pin $pin_name [lmin $xs] $y_track
}

# Channel 1: top row drains and, beside the latch, the dynamic inverter heads and buffer supply
set y_head [expr {[row_bottom $row0] - $margin}]
# The buffer supply runs next to the top row drains, so that the dynamic inverter heads keep
# clear of outl and outr
set y_link [expr {$y_head - $pitch_level}]
set y_vddh_mid $y_link
set y_en [expr {$y_head - 2 * $pitch_level}]
set outl_xs [concat [reach_net mtnl outl $y_head] [reach_net mtpl outl $y_head] [reach_net mprl outl $y_head]]
set outr_xs [concat [reach_net mtnr outr $y_head] [reach_net mtpr outr $y_head] [reach_net mprr outr $y_head]]

# Height of a device above its diffusion bottom, pads included
proc rise {device pad} {
    set wf [size $device wf]
    if {$pad ne "top"} {return [expr {$wf + $::rule(gate_extension)}]}
    expr {$wf + [pad_offset $::kind($device) [size $device l]] + $::pad_poly_half}
}

set latch_rise [expr {max([rise mpl top], [rise mpr top])}]
set y_p [expr {$y_link - $margin - $latch_rise}]

# Row 1: latch PMOS with mpl at the ends, between the buffer PMOS of each side
latch_row pl mpl mpr bottom top head n [list dbot $y_p] $latch_steps

# Head node: latch sources and head switch drains meet on one metal1 link
set head_xs [concat [reach_net pl head $y_link] [reach_net mhead head $y_link]]
rect metal1 [expr {[lmin $head_xs] - $stripe_half}] [expr {$y_link - $stripe_half}] \
    [expr {[lmax $head_xs] + $stripe_half}] [expr {$y_link + $stripe_half}]
pin head metal1 [lmin $head_xs] $y_link

# Row 2: latch NMOS close under the PMOS, with the roles turned over: mnr at the ends. Each output
# then has the end drains of one row and the drains beside the middle break of the other.
set gap_latch 0.30
latch_row nl mnr mnl bottom bottom foot p [list top [expr {[row_bottom {pl pl_dl pl_dr}] - $gap_latch}]] $latch_steps 0
set y_gap [expr {([pad_y pl bottom] + [pad_y nl top]) / 2}]
set y_pbar [pad_y pl bottom]
set y_nbar [pad_y nl top]
set y_ptop [pad_y pl top]
set y_nbot [pad_y nl bottom]

# Latch links: each output leaves its outer bars past the row ends, outl to the left and outr to
# the right, and rises in metal2 to the top row drains. In each row the output whose drains sit at
# the row ends crosses over from its bar in the far half, on metal2 from the row axis at the level
# of that bar. The risers are narrow, so that they clear the end drains and the tap contacts.
set li_space 0.17
set riser_half 0.07
set x_rise [expr {min([lindex [get pl taps] 1], [lindex [get nl taps] 1]) - \
    max($stripe_half + $rule(m1_space) + $mcon_long, $via2_pad + $rule(m2_space) + $riser_half)}]
foreach name {pl nl} {
    set bars [get $name bars]
    foreach net {outl outr} sign {-1 1} {
        foreach entry $bars {
            lassign $entry half side bar_net x1 x2
            if {$bar_net ne $net} continue
            set y [pad_y $name $side]
            if {$half == $sign} {
                bar $name $side [expr {$sign * $x_rise}] [expr {$sign < 0 ? $x2 : $x1}]
                mcon [expr {$sign * $x_rise}] $y
                via_span [expr {$sign * $x_rise}] [expr {$sign * $x_rise}] $y
                continue
            }
            if {$net eq [get $name joined]} continue
            bar $name $side 0 [expr {$sign < 0 ? $x1 : $x2}]
            mcon 0 $y
            via_span 0 0 $y
            rect metal2 0 [expr {$y - $via_half}] [expr {$sign * $x_rise}] [expr {$y + $via_half}]
        }
    }
}
foreach x [list [expr {-$x_rise}] $x_rise] {
    rect metal2 [expr {$x - $riser_half}] $y_nbot [expr {$x + $riser_half}] $y_head
}

# In each half the bars facing the gap between the rows carry one output; they meet in li over the
# drains next to the middle break, so that the far half of each row reaches the metal2 crossing
set x_link [tcl::mathfunc::max {*}[lmap x [concat [get nl centre] [get pl centre]] {expr {abs($x)}}]]
foreach x [list [expr {-$x_link}] $x_link] {
    rect li [expr {$x - $mcon_half}] $y_nbar [expr {$x + $mcon_half}] $y_pbar
}

# Buffer columns beside the latch: spines of outl and outr just past the latch dummies, with the
# dynamic inverters next to them and the static inverters and inverter heads further out
set x_latch_edge [expr {max([get pl_dr right], [get nl_dr right])}]
set x_spine [expr {$x_latch_edge + $li_space + $mcon_long}]
set x_side_well [expr {$x_latch_edge + $rule(well_ndiff)}]
set inner(mdpl) [expr {max($x_spine + $column_clear - $stripe_inset, $x_side_well + $rule(well_enclosure))}]

# The li strip joining the static inverter gates runs between that inverter and mdpl, clear of
# the stripe li on both sides
set inv_offset [expr {$mcon_half + $li_space + $mcon_half - $stripe_inset}]
set inner(mspl) [up [expr {$inner(mdpl) + [simple_width mdpl bottom] + max($rule(diff_spacing), 2 * $inv_offset)}]]
set inner(mdenl) [expr {$inner(mspl) + [simple_width mspl bottom] + $rule(diff_spacing)}]

# The buffer rows sit lower than the latch rows, under the two buffer tracks of channel 1
set y_p_side [expr {$y_en - $margin - max([rise mdpl bottom], [rise mspl bottom], [rise mdenl bottom])}]
set y_p_side [expr {min($y_p_side, [get pl dbot])}]
set y_pside [list dbot $y_p_side]
set y_nside [list dtop [expr {$y_p_side - [get pl dbot] + [get nl dtop]}]]

foreach {sign dyn_p dyn_n stat_p stat_n en_p outb out en} {
    -1 mdpl mdnl mspl msnl mdenl outlb q enl
    1 mdpr mdnr mspr msnr mdenr outrb qb enr
} {
    set flip [expr {$sign > 0}]
    foreach {device first second pad y key} [list \
        $dyn_p $en $outb bottom $y_pside mdpl \
        $dyn_n $outb vss top $y_nside mdpl \
        $stat_p $out vddh bottom $y_pside mspl \
        $stat_n vss $out top $y_nside mspl \
        $en_p vddh $en bottom $y_pside mdenl] {
        set x [expr {$flip ? $inner($key) : -$inner($key) - [simple_width $device $pad]}]
        simple $device $first $second $pad $x $y $flip
    }
}

# Channel 3: foot node, ground, output enable. Ground runs next to the foot so that it shields the
# latch outputs from oeb, which outl would otherwise see more of through its bottom bar.
set y_foot [expr {min([row_bottom {nl nl_dl nl_dr}], [row_bottom {mdnl msnl}]) - $margin}]
set y_vss [expr {$y_foot - $pitch_level}]
set y_oeb [expr {$y_foot - 2 * $pitch_level}]
set foot_xs [reach_net nl foot $y_foot]
set vss_xs {}
foreach x [get nl taps] {
    column $x $y_vss [get nl tap_y]
    lappend vss_xs $x
}

# A middle tap of the NMOS row takes its contact as far from the gap between the rows as the well
# strap contacts of the PMOS row do, so that both crossings have the same neighbours. Under a wide
# PMOS row that point lies below a narrow NMOS row, and the contact stays at the end of the tap.
lassign [get nl tap_li] y_tap_low y_tap_high
set y_middle_tap [expr {$y_nbar - ([get pl tap_y] - $y_pbar)}]
set y_middle_tap [expr {min(max($y_middle_tap, $y_tap_low + $mcon_half), $y_tap_high - $mcon_half)}]
foreach x [get nl middle_taps] {
    mcon $x $y_middle_tap
    via_span $x $x $y_middle_tap
    rect metal2 [expr {$x - $via2_pad}] [expr {$y_middle_tap - $via2_pad}] [expr {$x + $via2_pad}] [expr {$y_middle_tap + $via2_pad}]
    column $x $y_vss $y_middle_tap
    lappend vss_xs $x
}

# Buffer wiring, mirrored about the axis
set y_q [expr {[get mdpl dbot] - $margin}]
set y_outb [expr {[get mdnl dtop] + $margin}]
set y_pbar_side [pad_y mdpl bottom]
set y_nbar_side [pad_y mdnl top]
set oeb_xs {}
foreach {sign dyn_p dyn_n stat_p stat_n en_p outb out en} {
    -1 mdpl mdnl mspl msnl mdenl outlb q enl
    1 mdpr mdnr mspr msnr mdenr outrb qb enr
} {
    set x_side [expr {$sign * $x_spine}]

    # Dynamic inverter gates to the spine
    foreach {name pad y} [list $dyn_p bottom $y_pbar_side $dyn_n top $y_nbar_side] {
        set xs [concat [get $name gates] $x_side]
        bar $name $pad [lmin $xs] [lmax $xs]
        mcon $x_side $y
    }
    column $x_side $y_nbar_side $y_pbar_side

    # Dynamic node across the gap, then an li strip to both static inverter gates
    set x_strip [expr {$sign < 0 ? [get $stat_p right] + $inv_offset : [get $stat_p left] - $inv_offset}]
    set xs [concat [reach_net $dyn_p $outb $y_outb] [reach_net $dyn_n $outb $y_outb]]
    rect metal1 [expr {min([lmin $xs], $x_strip) - $stripe_half}] [expr {$y_outb - $stripe_half}] \
        [expr {max([lmax $xs], $x_strip) + $stripe_half}] [expr {$y_outb + $stripe_half}]
    pin $outb metal1 [lindex $xs 0] $y_outb
    mcon $x_strip $y_outb
    rect li [expr {$x_strip - $mcon_half}] $y_nbar_side [expr {$x_strip + $mcon_half}] $y_pbar_side
    foreach {name pad} [list $stat_p bottom $stat_n top] {
        set xs [concat [get $name gates] $x_strip]
        bar $name $pad [lmin $xs] [lmax $xs]
    }

    # Output across the gap
    set xs [concat [reach_net $stat_p $out $y_q] [reach_net $stat_n $out $y_q]]
    rect metal1 [expr {[lmin $xs] - $stripe_half}] [expr {$y_q - $stripe_half}] \
        [expr {[lmax $xs] + $stripe_half}] [expr {$y_q + $stripe_half}]
    pin $out metal1 [lindex $xs 0] $y_q

    # Inverter head, its enable beyond the outer edge, buffer supply
    set xs [concat [reach_net $dyn_p $en $y_en] [reach_net $en_p $en $y_en]]
    track $y_en $xs
    track_pin $en [lmin $xs] $y_en
    set x_gate [expr {$sign < 0 ? [get $en_p left] - $column_clear + $stripe_inset : [get $en_p right] + $column_clear - $stripe_inset}]
    lappend oeb_xs {*}[gate_columns $en_p bottom [list $x_gate] $y_oeb]
    set row0_edge [expr {$sign < 0 ? [stripe_x mtnl 0] : [stripe_x mtnr end]}]
    set buffer_edge [expr {$sign < 0 ? [stripe_x $en_p 0] : [stripe_x $en_p end]}]
    set x_vddh($sign) [expr {$sign * (max(abs($buffer_edge), abs($row0_edge)) + $column_clear)}]
    set xs [concat [reach_net $stat_p vddh $y_vddh_mid] [reach_net $en_p vddh $y_vddh_mid] $x_vddh($sign)]
    track $y_vddh_mid $xs
    rect metal1 [expr {$x_vddh($sign) - $via_half}] $y_vddh_mid [expr {$x_vddh($sign) + $via_half}] $y_vddh_top

    foreach name [list $dyn_n $stat_n] {lappend vss_xs {*}[reach_net $name vss $y_vss]}
}
track $y_oeb $oeb_xs
track_pin oeb [lmin $oeb_xs] $y_oeb
track $y_vddh_top [concat $x_vddh(-1) $vddh_top_xs $x_vddh(1)]
track_pin vddh [lmin $vddh_top_xs] $y_vddh_top

track $y_head $outl_xs
track $y_head $outr_xs
rect metal2 [lmax $outl_xs] [expr {$y_head - $via_half}] [expr {-$x_rise + $via_half}] [expr {$y_head + $via_half}]
rect metal2 [expr {$x_rise - $via_half}] [expr {$y_head - $via_half}] [lmin $outr_xs] [expr {$y_head + $via_half}]
track_pin outl [lmin $outl_xs] $y_head
track_pin outr [lmax $outr_xs] $y_head

# Hops from the latch links into the spines. Each drops on metal2 to the dynamic PMOS gate pad,
# because at the level of the latch bar a via could sit beside a contact of mdpl.
foreach sign {-1 1} {
    set x [expr {$sign * $x_spine}]
    vias $y_pbar_side [list $x]
    rect metal2 [expr {$sign * $x_rise}] [expr {$y_nbar - $via_half}] $x [expr {$y_nbar + $via_half}]
    rect metal2 [expr {$x - $via_long}] [expr {min($y_nbar, $y_pbar_side) - $via_half}] \
        [expr {$x + $via_long}] [expr {max($y_nbar, $y_pbar_side) + $via_half}]
}

# Row 3: foot switch right under the foot track, pads toward the sense enable; the enable and
# ground tracks pass over it
simple mfoot foot vss bottom [expr {-[simple_width mfoot bottom] / 2}] [list top [expr {$y_foot - $margin}]]
lappend foot_xs {*}[reach_net mfoot foot $y_foot]
lappend vss_xs {*}[reach_net mfoot vss $y_vss]
track $y_foot $foot_xs
track_pin foot [lmin $foot_xs] $y_foot
track $y_vss $vss_xs
track_pin vss [lmin $vss_xs] $y_vss
set y_sae [expr {[row_bottom mfoot] - $margin}]
set sae_xs [gate_columns mfoot bottom [stripe_xs mfoot foot] $y_sae]
track $y_sae $sae_xs
track_pin sae [lmin $sae_xs] $y_sae

# Well strap: the latch PMOS taps meet on metal3, so that the well under mpl and mpr is fed from
# the ends and the middle alike and not through the well from one side. The strap runs above the
# PMOS top bars, where it lies over both outputs alike and clear of the crossings in the gap.
set y_well_contact [get pl tap_y]
set y_strap [expr {($y_ptop + $y_link) / 2}]
set m3_half 0.15
foreach x [concat [get pl taps] [get pl middle_taps]] {
    via_span $x $x $y_well_contact
    rect via2 [expr {$x - $via2_half}] [expr {$y_well_contact - $via2_half}] [expr {$x + $via2_half}] [expr {$y_well_contact + $via2_half}]
    rect metal2 [expr {$x - $via2_pad}] [expr {$y_well_contact - $via2_pad}] [expr {$x + $via2_pad}] [expr {$y_well_contact + $via2_pad}]
    rect metal3 [expr {$x - $via2_pad}] [expr {$y_well_contact - $via2_pad}] [expr {$x + $via2_pad}] $y_strap
}
lassign [get pl taps] x_strap_left x_strap_right
rect metal3 [expr {$x_strap_left - $via2_pad}] [expr {$y_strap - $m3_half}] [expr {$x_strap_right + $via2_pad}] [expr {$y_strap + $m3_half}]
pin vnw metal3 0 $y_strap

# Wells: one over the top row PMOS, and one across the latch and buffer PMOS that steps down
# past the latch taps
set well $rule(well_enclosure)
set y_well_split [expr {min([row_dbot {mtpl mprl mhead mprr mtpr}] - $well, [row_dbot {mtnl mtnr}] - $rule(well_ndiff))}]
rect nwell [expr {[get mtpl left] - $well}] $y_well_split [expr {[get mtpr right] + $well}] [expr {[row_top $row0] + $well}]
rect nwell [expr {-$x_side_well}] $y_gap $x_side_well $y_well_split
set y_gap_side [expr {$y_gap - [get pl dbot] + [get mdpl dbot]}]
rect nwell [expr {[get mdenl left] - $well}] $y_gap_side [expr {-$x_side_well}] $y_well_split
rect nwell $x_side_well $y_gap_side [expr {[get mdenr right] + $well}] $y_well_split

# Flat cell and outputs
select clear
flatten $cell_name
load $cell_name
gds write $cell_name
save $cell_name
quit -noprompt

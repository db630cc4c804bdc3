# column16: SKY130 layout of the bitline load, sixteen rows of our 6T cell with the precharge at the foot

source $env(SIZES)
set cell_name $env(OUT)
set build_cell ${cell_name}_build
set rows 16

snap internal
load $build_cell
box values 0 0 0 0

source [file join [file dirname [info script]] common.tcl]

# Kit rules
foreach key {contact_size poly_surround diff_surround gate_to_diffcont gate_extension diff_extension diff_spacing poly_spacing diff_poly_space} {
    set rule($key) [dict get $sky130::ruleset $key]
}
array set rule {
    li_space 0.17
    li_overhang 0.08
    m1_space 0.14
    m2_space 0.14
    well_enclosure 0.18
    well_ndiff 0.34
    tap_enclosure 0.12
    tap_space 0.27
    tap_poly 0.055
    pc_tap 0.235
}

# Routing dimensions
set contact_half [expr {$rule(contact_size) / 2}]
set pad_half [expr {$contact_half + $rule(li_overhang)}]
set m1_half [expr {$contact_half + 0.03}]
set m1_long [expr {$contact_half + 0.06}]
set via_half 0.13
set via_long 0.16
set bitline_half 0.07
set rail_half 0.13
set tap_size [expr {$rule(contact_size) + 2 * $rule(tap_enclosure)}]

# li, mcon and a metal1 pad that reaches further along x or y
proc mcon {x y {long x}} {
    set c $::contact_half
    rect li [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    rect mcon [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    set hx [expr {$long eq "x" ? $::m1_long : $::m1_half}]
    set hy [expr {$long eq "x" ? $::m1_half : $::m1_long}]
    rect metal1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# via1 with its metal1 and metal2 pads, each longer along the given axis
proc via1 {x y {m1 y} {m2 y}} {
    set h $::via_half
    set l $::via_long
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    foreach layer {metal1 metal2} axis [list $m1 $m2] {
        set hx [expr {$axis eq "x" ? $l : $h}]
        set hy [expr {$axis eq "x" ? $h : $l}]
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

# Tap square with its contact, li, mcon and metal1 pad at the centre; li reaches along x
proc tap {kind x1 y1} {
    set x [expr {$x1 + $::tap_size / 2}]
    set y [expr {$y1 + $::tap_size / 2}]
    set c $::contact_half
    rect [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}] $x1 $y1 [expr {$x1 + $::tap_size}] [expr {$y1 + $::tap_size}]
    rect [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}] [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    rect li [expr {$x - $::tap_size / 2}] [expr {$y - $c}] [expr {$x + $::tap_size / 2}] [expr {$y + $c}]
    mcon $x $y x
    return [list $x $y]
}

# The kit's generator centres a finger on a grid point, so it draws widths and lengths on a 0.01 um
# grid only
foreach device {mpgl mpgr mpdl mpdr mpul mpur mpchl mpchr mpeq} {
    foreach key {w l} {
        set value [expr {$key eq "w" ? [size $device w] / [size $device nf] : [size $device l]}]
        set steps [expr {$value / (2 * $unit)}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$device: the finger generator draws finger widths and lengths on a 0.01 um grid only, not $value um"
        }
    }
}

# The cell is drawn as one finger a device, with both halves of a size
foreach {left right} {mpgl mpgr mpdl mpdr mpul mpur} {
    foreach device [list $left $right] {
        if {[size $device nf] != 1} {error "$device: the cell is drawn with one finger a device, not [size $device nf]"}
    }
    foreach key {w l} {
        if {[size $left $key] != [size $right $key]} {error "$left and $right need equal sizes, the cell is drawn symmetric in size"}
    }
}

# The bitline crossings of the precharge pass on either side of the equaliser's one finger
if {[size mpeq nf] != 1} {error "mpeq: the equaliser is drawn with one finger, not [size mpeq nf]"}

# Finger cells; metal lists the sides (west, east) whose contacts get metal1. A long gate takes a
# contact of minimum width, so that li can pass beside its pad.
proc finger_params {kind wf l pad metal} {
    global rule
    set params [sky130::sky130_fd_pr__${kind}fet_01v8_defaults]
    dict set params w $wf
    dict set params l $l
    dict set params nf 1
    dict set params guard 0
    dict set params viagate 0
    dict set params topc [expr {$pad eq "top"}]
    dict set params botc [expr {$pad eq "bottom"}]
    dict set params viadrn [expr {"west" in $metal ? 100 : 0}]
    dict set params viasrc [expr {"east" in $metal ? 100 : 0}]
    set span [expr {$l - 2 * $rule(poly_surround)}]
    if {$span > $rule(contact_size)} {
        dict set params polycov [expr {floor(100000.0 * $rule(contact_size) / $span) / 1000.0}]
    }
    return $params
}

# Place a finger with its gate centre at x and its diffusion bottom at y
proc place_finger {inst kind wf l pad x y metal} {
    place_generated $inst $kind [finger_params $kind $wf $l $pad $metal] $x $y
}

proc poly_half {l} {
    expr {max($l / 2.0, $::contact_half + $::rule(poly_surround))}
}

# Fingers are lists {device kind wf l pad dbot}
proc finger {device kind pad dbot} {
    list $device $kind [expr {[size $device w] / [size $device nf]}] [size $device l] $pad $dbot
}

# Gate step between two neighbouring fingers: the contact between them, the wider diffusion kept off
# the narrower gate's poly, and the poly space past a pad
proc step {a b} {
    global rule
    lassign $a device_a kind_a wf_a l_a pad_a
    lassign $b device_b kind_b wf_b l_b pad_b
    set pitch [expr {$l_a / 2 + 2 * $rule(gate_to_diffcont) + $l_b / 2}]
    if {$wf_a != $wf_b} {
        set pitch [expr {max($pitch, $l_a / 2 + $rule(diff_extension) + $rule(diff_poly_space) + $l_b / 2)}]
    }
    if {$pad_a eq $pad_b} {
        if {$device_a ne $device_b} {
            set pitch [expr {max($pitch, [poly_half $l_a] + $rule(poly_spacing) + [poly_half $l_b])}]
        }
    } else {
        set pitch [expr {max($pitch, [poly_half $l_a] + $rule(poly_spacing) + $l_b / 2, [poly_half $l_b] + $rule(poly_spacing) + $l_a / 2)}]
    }
    up $pitch
}

# Gate positions from the island's left edge, and its width; minimum holds a least step for each gap
proc plan {fingers {minimum {}}} {
    global rule
    set first [lindex $fingers 0]
    set gate [expr {$rule(diff_extension) + [lindex $first 3] / 2}]
    set gates [list $gate]
    for {set i 1} {$i < [llength $fingers]} {incr i} {
        set least [lindex $minimum [expr {$i - 1}]]
        if {$least eq {}} {set least 0}
        set gate [expr {$gate + max([step [lindex $fingers [expr {$i - 1}]] [lindex $fingers $i]], [up $least])}]
        lappend gates $gate
    }
    set width [expr {$gate + [lindex $fingers end 3] / 2 + $rule(diff_extension)}]
    list $gates $width
}

# Island: fingers of one diffusion from x; nets names the stripes beside and between them, and metal
# the nets whose stripes get metal1. Each stripe keeps the contact columns of the fingers that share
# it, and the y range of its li.
proc island {name fingers nets x metal {minimum {}}} {
    global rule geo
    lassign [plan $fingers $minimum] offsets width
    set gdc $rule(gate_to_diffcont)
    set count [llength $fingers]
    set gates {}
    set pads {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $fingers $i] device kind wf l pad dbot
        set gate [expr {$x + [lindex $offsets $i]}]
        set sides {}
        if {[lindex $nets $i] in $metal} {lappend sides west}
        if {[lindex $nets [expr {$i + 1}]] in $metal} {lappend sides east}
        place_finger ${name}_$i $kind $wf $l $pad $gate $dbot $sides
        set offset [pad_offset $kind $l]
        lappend gates $gate
        lappend pads [expr {$pad eq "top" ? $dbot + $wf + $offset : $dbot - $offset}]
    }

    set columns {}
    set li_bottoms {}
    set li_tops {}
    set inner_tops {}
    set overhang [expr {$rule(li_overhang) - $rule(diff_surround)}]
    for {set i 0} {$i <= $count} {incr i} {
        set xs {}
        set bottoms {}
        set tops {}
        foreach j [list [expr {$i - 1}] $i] side {east west} {
            if {$j < 0 || $j >= $count} continue
            lassign [lindex $fingers $j] device kind wf l pad dbot
            set gate [lindex $gates $j]
            lappend xs [expr {$side eq "east" ? $gate + $l / 2 + $gdc : $gate - $l / 2 - $gdc}]
            lappend bottoms [expr {$dbot - $overhang}]
            lappend tops [expr {$dbot + $wf + $overhang}]
        }
        lappend columns $xs
        lappend li_bottoms [lmin $bottoms]
        lappend li_tops [lmax $tops]
        lappend inner_tops [lmin $tops]

        # Two contact columns of a shared stripe that come apart get one contact area across both
        if {[llength $xs] == 2 && [lindex $xs 1] - [lindex $xs 0] > 1e-6} {
            set diff_type [expr {[lindex $fingers $i 1] eq "n" ? "ndiffc" : "pdiffc"}]
            set y1 [expr {[lmax $bottoms] + $rule(li_overhang)}]
            set y2 [expr {[lmin $tops] - $rule(li_overhang)}]
            rect $diff_type [expr {[lindex $xs 0] - $::contact_half}] $y1 [expr {[lindex $xs 1] + $::contact_half}] $y2
            rect li [expr {[lindex $xs 0] - $::contact_half}] [expr {$y1 - $rule(li_overhang)}] \
                [expr {[lindex $xs 1] + $::contact_half}] [expr {$y2 + $rule(li_overhang)}]
        }
    }

    # Neighbouring pads of one device on one side are joined in poly and li
    for {set i 1} {$i < $count} {incr i} {
        set a [lindex $fingers [expr {$i - 1}]]
        set b [lindex $fingers $i]
        if {[lindex $a 0] ne [lindex $b 0] || [lindex $a 4] ne [lindex $b 4]} continue
        set y [lindex $pads $i]
        set x1 [lindex $gates [expr {$i - 1}]]
        set x2 [lindex $gates $i]
        set h [expr {$::contact_half + $rule(poly_surround)}]
        rect poly $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
        rect li $x1 [expr {$y - $::contact_half}] $x2 [expr {$y + $::contact_half}]
    }

    set geo($name) [dict create left $x right [expr {$x + $width}] gates $gates pads $pads \
        columns $columns li_bottoms $li_bottoms li_tops $li_tops inner_tops $inner_tops nets $nets]
}

proc get {name key} {
    dict get $::geo($name) $key
}

# Contact columns of a stripe: first, last or all
proc column {name index {which first}} {
    set xs [lindex [get $name columns] $index]
    switch $which {
        first {lindex $xs 0}
        last {lindex $xs end}
        all {return $xs}
    }
}

proc stripes_of {name net} {
    set found {}
    set i 0
    foreach value [get $name nets] {
        if {$value eq $net} {lappend found $i}
        incr i
    }
    return $found
}

# Cell fingers: pass gates and the right pull-down take their pads below, toward the wordline, and
# the left pull-down and the pull-ups take the pads where their gate nets run
set offset_n [pad_offset n [size mpdl l]]
set offset_p [pad_offset p [size mpul l]]
set offset_pass [pad_offset n [size mpgl l]]

# The pull-ups sit so that their lower pad lines up with those of the pass gates
set cell_pmos_dbot [expr {$offset_p - $offset_pass}]

set left_fingers [list [finger mpgl n bottom 0.0] [finger mpdl n top 0.0]]
set pmos_fingers [list [finger mpul p top $cell_pmos_dbot] [finger mpur p bottom $cell_pmos_dbot]]
set right_fingers [list [finger mpdr n bottom 0.0] [finger mpgr n bottom 0.0]]

# Each NMOS island leaves room beside its pull-down for the substrate tap, which stands at the
# cell's edge above the pass gate. On the left the q drop beside the pull-down's drain must also
# clear the pad of mpgl.
set l_pass [size mpgl l]
set l_down [size mpdl l]
set tap_step [expr {$tap_size + $rule(tap_space) + ($l_down - $l_pass) / 2}]
set drop_step [expr {$pad_half + $rule(li_space) + $contact_half + $rule(gate_to_diffcont) + $l_down / 2}]
set left_minimum [list [expr {max($tap_step, $drop_step)}]]
set right_minimum [list $tap_step]

# Columns across the cell: left NMOS, the n-well with the pull-ups, right NMOS. The well tap stands
# at the right edge of the pull-ups, and moves out of the well's edge where its rail would come
# too close to the vddh rail.
set gap [expr {$rule(well_ndiff) + $rule(well_enclosure)}]
set x_left 0.0
set x_pmos [expr {$x_left + [lindex [plan $left_fingers $left_minimum] 1] + $gap}]
lassign [plan $pmos_fingers] pmos_gates pmos_width
set x_vddh [expr {$x_pmos + [lindex $pmos_gates 0] + [size mpul l] / 2 + $rule(gate_to_diffcont)}]
set x_vnw [expr {max($x_pmos + $pmos_width - $tap_size / 2, $x_vddh + 2 * $rail_half + $rule(m2_space))}]
set x_well_right [expr {max($x_pmos + $pmos_width, $x_vnw + $tap_size / 2) + $rule(well_enclosure)}]
set x_right [expr {$x_well_right + $rule(well_ndiff)}]
set cell_width [expr {$x_right + [lindex [plan $right_fingers $right_minimum] 1]}]

set w_pass [expr {[size mpgl w]}]
set w_down [expr {[size mpdl w]}]
set w_up [expr {[size mpul w]}]
set overhang [expr {$rule(li_overhang) - $rule(diff_surround)}]

# Levels in a row, from the NMOS diffusion bottom. The q bus runs at the lower pads and the qb bus at
# the left pull-down's pad, each clear of the stripe li that it passes.
set y_pad [expr {-$offset_pass}]
set y_q [expr {min($y_pad, -$overhang - $rule(li_space) - $contact_half)}]
set y_qb [expr {max($w_down + $offset_n, max($w_down, $w_pass) + $overhang + $rule(li_space) + $contact_half)}]
set y_qb_pmos [expr {max($cell_pmos_dbot + $w_up + $offset_p, $cell_pmos_dbot + $w_up + $overhang + $rule(li_space) + $contact_half)}]

# Substrate taps stand above the pass gates, and above the qb bus where it comes near them. The well
# tap stands above mpur, whose pad is below, and clear of the qb bus.
set pad_reach [expr {$contact_half + $rule(poly_surround)}]
set y_ptap [expr {$w_pass + $rule(tap_space)}]
lassign [plan $left_fingers $left_minimum] left_gates
lassign [plan $right_fingers $right_minimum] right_gates
set qb_start [expr {[lindex $left_gates 1] - $pad_half}]
set qb_end [expr {$x_right + [lindex $right_gates 1] - [size mpgr l] / 2 - $rule(gate_to_diffcont) + $contact_half}]
if {min($qb_start - $tap_size, $cell_width - $tap_size - $qb_end) < $rule(li_space)} {
    set y_ptap [expr {max($y_ptap, $y_qb + 2 * $contact_half + $rule(li_space) - $tap_size / 2)}]
}
set y_ntap [expr {max($cell_pmos_dbot + $w_up + $rule(tap_space), $cell_pmos_dbot + $w_up + $rule(gate_extension) + $rule(tap_poly), \
    $y_qb_pmos + $contact_half + $rule(li_space) + $contact_half - $tap_size / 2)}]

# Row pitch: the extents of each layer at the top of a row against those at the bottom of the next
set poly_top [expr {max($w_down + $offset_n + $pad_reach, $y_qb_pmos + $pad_reach, \
    max($w_pass, $w_down, $cell_pmos_dbot + $w_up) + $rule(gate_extension))}]
set poly_bottom [expr {$y_pad - $pad_reach}]
set li_top [expr {max($y_qb + $contact_half, $y_ntap + $tap_size / 2 + $contact_half, $y_ptap + $tap_size / 2 + $contact_half)}]
set li_bottom [expr {$y_q - $contact_half}]
set m1_top [expr {max($y_ntap + $tap_size / 2 + $via_half, $y_ptap + $tap_size / 2 + $m1_half)}]
set m1_bottom [expr {$y_pad - $m1_half}]
set tap_top [expr {max($y_ptap, $y_ntap) + $tap_size}]
set diff_top [expr {max($w_down, $w_pass, $cell_pmos_dbot + $w_up, $tap_top)}]
set pitch [up [expr {max($poly_top + $rule(poly_spacing) - $poly_bottom, \
    $diff_top + $rule(diff_poly_space) - $poly_bottom, \
    $tap_top + $rule(pc_tap) + $contact_half - $y_pad, \
    $li_top + $rule(li_space) - $li_bottom, \
    $m1_top + $rule(m1_space) - $m1_bottom, \
    $diff_top + $rule(tap_space) - min(0.0, $cell_pmos_dbot))}] 0.01]

# Row: the three islands and their wiring
proc row {index} {
    global rule pitch contact_half m1_half x_left x_pmos x_right left_fingers pmos_fingers right_fingers
    global y_pad y_q y_qb y_qb_pmos y_ptap y_ntap tap_size cell_width
    set y0 [expr {$index * $pitch}]
    foreach {name fingers x nets metal minimum} [list \
        L$index $left_fingers $x_left {bl q vss} {bl vss} $::left_minimum \
        P$index $pmos_fingers $x_pmos {q vddh qb} {vddh} {} \
        R$index $right_fingers $x_right {vss qb blb} {vss blb} $::right_minimum] {
        set moved {}
        foreach f $fingers {lappend moved [lreplace $f 5 5 [expr {[lindex $f 5] + $y0}]]}
        island $name $moved $nets $x $metal $minimum
    }
    set c $contact_half
    set qy [expr {$y0 + $y_q}]
    set qby [expr {$y0 + $y_qb}]
    set qbpy [expr {$y0 + $y_qb_pmos}]

    # q: from the left pull-down's drain column and the pull-up drain along the lower pads to the
    # gates of mpur and mpdr
    set x_q [column L$index 1 last]
    set x_q_pmos [column P$index 0]
    set x_q_end [expr {[lindex [get R$index gates] 0] + $contact_half + $rule(li_overhang)}]
    rect li [expr {$x_q - $c}] [expr {$qy - $c}] $x_q_end [expr {$qy + $c}]
    rect li [expr {$x_q - $c}] [expr {$qy - $c}] [expr {$x_q + $c}] [lindex [get L$index li_bottoms] 1]
    rect li [expr {$x_q_pmos - $c}] [expr {$qy - $c}] [expr {$x_q_pmos + $c}] [lindex [get P$index li_bottoms] 0]
    foreach {name gate} [list P$index 1 R$index 0] {
        set x [lindex [get $name gates] $gate]
        set pad [lindex [get $name pads] $gate]
        rect li [expr {$x - $c}] [expr {min($pad, $qy) - $c}] [expr {$x + $c}] [expr {max($pad, $qy) + $c}]
    }

    # qb: from the gates of mpdl and mpul to the pull-up drain and the right pull-down's drain column;
    # it drops into the n-well between the stripes beside it
    set x_vss_left [column L$index 2]
    set x_vss_right [column R$index 0]
    set jog_left [expr {$x_vss_left + 2 * $c + $rule(li_space)}]
    set jog_right [expr {$x_vss_right - 2 * $c - $rule(li_space)}]
    set x_qb_gate [lindex [get L$index gates] 1]
    set x_qb [column R$index 1 all]
    set x_qb_pmos [column P$index 2]
    rect li [expr {$x_qb_gate - $c - $rule(li_overhang)}] [expr {$qby - $c}] [expr {$jog_left + $c}] [expr {$qby + $c}]
    foreach {name gate} [list L$index 1 P$index 0] level [list $qby $qbpy] {
        set x [lindex [get $name gates] $gate]
        set pad [lindex [get $name pads] $gate]
        rect li [expr {$x - $c}] [expr {min($pad, $level) - $c}] [expr {$x + $c}] [expr {max($pad, $level) + $c}]
    }
    rect li [expr {$jog_left - $c}] [expr {$qbpy - $c}] [expr {$jog_left + $c}] [expr {$qby + $c}]
    rect li [expr {$jog_left - $c}] [expr {$qbpy - $c}] [expr {$jog_right + $c}] [expr {$qbpy + $c}]
    rect li [expr {$jog_right - $c}] [expr {$qbpy - $c}] [expr {$jog_right + $c}] [expr {$qby + $c}]
    rect li [expr {$jog_right - $c}] [expr {$qby - $c}] [expr {[lmax $x_qb] + $c}] [expr {$qby + $c}]
    rect li [expr {[lmin $x_qb] - $c}] [lindex [get R$index inner_tops] 1] [expr {[lmax $x_qb] + $c}] [expr {$qby + $c}]
    rect li [expr {$x_qb_pmos - $c}] [lindex [get P$index li_tops] 2] [expr {$x_qb_pmos + $c}] [expr {$qbpy + $c}]

    # Wordline: metal1 along the lower pads, from one pass gate to the other
    set x_wl_left [lindex [get L$index gates] 0]
    set x_wl_right [lindex [get R$index gates] 1]
    mcon $x_wl_left [expr {$y0 + $y_pad}]
    mcon $x_wl_right [expr {$y0 + $y_pad}]
    rect metal1 [expr {$x_wl_left - $::m1_long}] [expr {$y0 + $y_pad - $m1_half}] [expr {$x_wl_right + $::m1_long}] [expr {$y0 + $y_pad + $m1_half}]

    # Stripes on the vertical rails
    foreach {name index_stripe net} [list L$index 0 bl L$index 2 vss P$index 1 vddh R$index 0 vss R$index 2 blb] {
        set x [column $name $index_stripe]
        set y [expr {([lindex [get $name li_bottoms] $index_stripe] + [lindex [get $name li_tops] $index_stripe]) / 2}]
        via1 $x [up $y]
    }

    # Substrate taps above the pass gates, tied in metal1 to the ground stripes
    set ptap_y [expr {$y0 + $y_ptap}]
    lassign [tap p $x_left $ptap_y] x_tap y_tap
    rect metal1 $x_tap [expr {$y_tap - $m1_half}] [expr {$x_vss_left + $m1_half}] [expr {$y_tap + $m1_half}]
    rect metal1 [expr {$x_vss_left - $m1_half}] [expr {$y0 + [size mpdl w] / 2}] [expr {$x_vss_left + $m1_half}] [expr {$y_tap + $m1_half}]
    lassign [tap p [expr {$cell_width - $tap_size}] $ptap_y] x_tap y_tap
    rect metal1 [expr {$x_vss_right - $m1_half}] [expr {$y_tap - $m1_half}] $x_tap [expr {$y_tap + $m1_half}]
    rect metal1 [expr {$x_vss_right - $m1_half}] [expr {$y0 + [size mpdr w] / 2}] [expr {$x_vss_right + $m1_half}] [expr {$y_tap + $m1_half}]

    # Well tap on the vnw rail
    lassign [tap n [expr {$::x_vnw - $tap_size / 2}] [expr {$y0 + $y_ntap}]] x_tap y_tap
    via1 $x_tap $y_tap x y

    # Storage nodes and wordline
    pin q$index li $x_q_pmos $qy
    pin qb$index li [column P$index 1] $qbpy
    pin wl\[$index\] metal1 [column P$index 1] [expr {$y0 + $y_pad}]
}

for {set index 0} {$index < $rows} {incr index} {
    row $index
}

# Precharge and equaliser at the foot: mpchl and mpchr from the column edges, mpeq in the middle,
# all with their pads toward the cells. The lowest layers of row 0 set how close they come.
set pch_offset [pad_offset p [size mpchl l]]
set pch_top [expr {min($poly_bottom - $rule(poly_spacing) - $pch_offset - $pad_reach, \
    $li_bottom - $rule(li_space) - $pch_offset - $contact_half, \
    $m1_bottom - $rule(m1_space) - $pch_offset - $m1_half, \
    -$rule(well_ndiff) - $pch_offset - $contact_half - $rule(well_enclosure))}]
set pch_top [expr {-[up [expr {-$pch_top}]]}]

proc pch_fingers {device first second} {
    set nf [size $device nf]
    set wf [expr {[size $device w] / $nf}]
    set fingers {}
    set nets [list $first]
    for {set i 0} {$i < $nf} {incr i} {
        lappend fingers [finger $device p top [expr {$::pch_top - $wf}]]
        lappend nets [expr {$i % 2 ? $first : $second}]
    }
    list $fingers $nets
}

lassign [pch_fingers mpchl vddl bl] fingers nets
island PL $fingers $nets $rule(well_enclosure) {vddl bl}
lassign [pch_fingers mpchr vddl blb] fingers nets
set width [lindex [plan $fingers] 1]
island PR $fingers [lreverse $nets] [expr {$cell_width - $rule(well_enclosure) - $width}] {vddl blb}
lassign [pch_fingers mpeq bl blb] fingers nets
set width [lindex [plan $fingers] 1]
island PE $fingers $nets [expr {($cell_width - $width) / 2}] {bl blb}
if {[get PE left] - [get PL right] < $rule(diff_spacing) || [get PR left] - [get PE right] < $rule(diff_spacing)} {
    error "the precharge devices are wider than the column"
}

# Pads on one metal1 track
set y_pchb [lindex [get PL pads] 0]
set pad_xs {}
foreach name {PL PE PR} {
    foreach x [get $name gates] {
        mcon $x $y_pchb
        lappend pad_xs $x
    }
}
rect metal1 [expr {[lmin $pad_xs] - $m1_long}] [expr {$y_pchb - $m1_half}] [expr {[lmax $pad_xs] + $m1_long}] [expr {$y_pchb + $m1_half}]
pin pchb metal1 [expr {([lindex $pad_xs 0] + [lindex $pad_xs 1]) / 2}] $y_pchb

# Bitlines cross in metal2 near the pads, the precharge rail lower down, both where every finger has
# diffusion and so metal1 over its contacts
set pch_bottom [expr {$pch_top - min([size mpchl w] / [size mpchl nf], [size mpchr w] / [size mpchr nf], [size mpeq w] / [size mpeq nf])}]
set y_bitlines [expr {$pch_top - $via_long - 0.1}]
set y_vddl [expr {$pch_bottom + $via_long + 0.1}]
if {$y_bitlines - $y_vddl < 2 * $via_long + $rule(m2_space)} {
    error "the precharge fingers are too narrow for the bitline and vddl crossings"
}
set x_bl [column L0 0]
set x_blb [column R0 2]
set ends {}
foreach net {bl blb} rail [list $x_bl $x_blb] {
    set xs [list $rail]
    foreach name {PL PE PR} {
        foreach i [stripes_of $name $net] {
            set x [column $name $i]
            via1 $x $y_bitlines y y
            lappend xs $x
        }
    }
    rect metal2 [expr {[lmin $xs] - $via_half}] [expr {$y_bitlines - $via_long}] [expr {[lmax $xs] + $via_half}] [expr {$y_bitlines + $via_long}]
    dict set ends $net [list [lmin $xs] [lmax $xs]]
}
lassign [dict get $ends bl] bl_left bl_right
lassign [dict get $ends blb] blb_left blb_right
if {$blb_left - $bl_right < 2 * $via_half + $rule(m2_space)} {
    error "the bitline crossings of the precharge meet"
}
set xs {}
foreach name {PL PE PR} {
    foreach i [stripes_of $name vddl] {
        set x [column $name $i]
        via1 $x $y_vddl y y
        lappend xs $x
    }
}
rect metal2 [expr {[lmin $xs] - $via_half}] [expr {$y_vddl - $via_long}] [expr {[lmax $xs] + $via_half}] [expr {$y_vddl + $via_long}]
pin vddl metal2 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}] $y_vddl

# Rails along the column. The bitlines reach down to their crossings, the supplies stop at row 0.
set top_row [expr {($rows - 1) * $pitch}]
set y_strap [expr {$rows * $pitch + $y_pad}]
proc rail {x y1 y2 half} {
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
set y_first_via [expr {min(0.0, $cell_pmos_dbot) - $via_long}]
rail $x_bl $y_bitlines [expr {$top_row + $w_pass}] $bitline_half
rail $x_blb $y_bitlines [expr {$top_row + $w_pass}] $bitline_half
pin bl metal2 $x_bl [expr {$top_row + $w_pass}]
pin blb metal2 $x_blb [expr {$top_row + $w_pass}]
foreach x [list [column L0 2] [column R0 0]] {
    rail $x $y_first_via $y_strap $rail_half
    via1 $x $y_strap x y
}
rect metal1 [expr {[column L0 2] - $via_long}] [expr {$y_strap - $via_half}] [expr {[column R0 0] + $via_long}] [expr {$y_strap + $via_half}]
pin vss metal2 [column L0 2] [expr {$y_strap - $pitch / 2}]
rail $x_vddh $y_first_via [expr {$top_row + $cell_pmos_dbot + $w_up}] $rail_half
pin vddh metal2 $x_vddh [expr {$top_row + $cell_pmos_dbot + $w_up}]
rail $x_vnw $y_first_via [expr {$top_row + $y_ntap + $tap_size}] $rail_half
pin vnw metal2 $x_vnw [expr {$top_row + $y_ntap + $tap_size}]

# Wells: one n-well over the precharge, and a strip up the middle of the cells
set well $rule(well_enclosure)
set pch_dbot [lmin [lmap f [concat [lindex [pch_fingers mpchl vddl bl] 0] [lindex [pch_fingers mpchr vddl blb] 0] [lindex [pch_fingers mpeq bl blb] 0]] {lindex $f 5}]]
rect nwell 0 [expr {$pch_dbot - $rule(gate_extension) - $well}] $cell_width [expr {$y_pchb + $well}]
rect nwell [expr {$x_pmos - $well}] $pch_top $x_well_right [expr {$top_row + $y_ntap + $tap_size + $well}]

# Flat cell and outputs
select clear
flatten $cell_name
load $cell_name
gds write $cell_name
save $cell_name
quit -noprompt

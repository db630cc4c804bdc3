# Procedures shared by the SKY130 generators

set unit [magic::i2u 1]

# Ties round up, so that a shape centred between two grid points keeps its size
proc in {value} {
    expr {int(floor($value / $::unit + 0.5 + 1e-6))}
}

proc up {value {grid 0}} {
    if {$grid == 0} {set grid $::unit}
    expr {ceil($value / $grid - 1e-6) * $grid}
}

# Sizes may be written as integers; keep the arithmetic in floating point
proc size {device key} {
    set value [dict get $::sizes($device) $key]
    expr {$key eq "nf" ? int($value) : double($value)}
}

proc lmin {values} {
    tcl::mathfunc::min {*}$values
}

proc lmax {values} {
    tcl::mathfunc::max {*}$values
}

proc rect {layer x1 y1 x2 y2} {
    box values [in [expr {min($x1, $x2)}]] [in [expr {min($y1, $y2)}]] \
        [in [expr {max($x1, $x2)}]] [in [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x y} {
    box values [in $x] [in $y] [in $x] [in $y]
    label $name c $layer
}

proc selected_bbox {type} {
    box values -1000000 -1000000 1000000 1000000
    select clear
    if {$type eq ""} {
        select area
    } else {
        select area $type
    }
    set bbox [select bbox]
    select clear
    return $bbox
}

proc move_selection {dx dy} {
    set dx [in $dx]
    set dy [in $dy]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
}

# Gate centre, diffusion edges and pad centre of a generated finger, in um from the cell origin
proc finger_shape {def kind} {
    global shape
    if {[info exists shape($def)]} {
        return $shape($def)
    }
    load $def
    lassign [selected_bbox ""] bx1 by1
    lassign [selected_bbox ${kind}fet] gx1 gy1 gx2 gy2
    lassign [selected_bbox ${kind}diff] dx1 dy1 dx2 dy2
    lassign [selected_bbox polycont] px1 py1 px2 py2
    load $::build_cell
    set u $::unit
    set gate_x [expr {($gx1 + $gx2) * $u / 2}]
    set shape($def) [dict create \
        corner_x [expr {$bx1 * $u}] corner_y [expr {$by1 * $u}] \
        gate_x $gate_x \
        diff_west [expr {$dx1 * $u - $gate_x}] diff_east [expr {$dx2 * $u - $gate_x}] \
        diff_bottom [expr {$gy1 * $u}] diff_top [expr {$gy2 * $u}] \
        pad_y [expr {($py1 + $py2) * $u / 2}]]
    return $shape($def)
}

# Generate a finger from the generator's own finger_params and move it so that its gate centre
# lies at x and its diffusion bottom at y
proc place_generated {inst kind params x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $inst {*}$params
    set shape [finger_shape [instance list celldef $inst] $kind]
    select cell $inst
    lassign [box values] x1 y1
    set origin_x [expr {$x1 * $::unit - [dict get $shape corner_x]}]
    set origin_y [expr {$y1 * $::unit - [dict get $shape corner_y]}]
    move_selection [expr {$x - $origin_x - [dict get $shape gate_x]}] \
        [expr {$y - $origin_y - [dict get $shape diff_bottom]}]
    select clear
    return $shape
}

# Pad centre past the diffusion edge, measured on a probe finger of even width
proc pad_offset {kind l} {
    global offsets
    if {[info exists offsets($kind,$l)]} {
        return $offsets($kind,$l)
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 probe {*}[finger_params $kind 1.0 $l top {}]
    set shape [finger_shape [instance list celldef probe] $kind]
    select cell probe
    delete
    select clear
    set offsets($kind,$l) [expr {[dict get $shape pad_y] - [dict get $shape diff_top]}]
}

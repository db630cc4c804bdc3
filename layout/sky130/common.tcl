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

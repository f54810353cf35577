# DRAWING HELPERS
proc snap {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# A 0.2 um square cut between metal n and n+1, centred on x y, with 0.05 um of metal around it.
proc via {n x y} {
    set m [expr {$n + 1}]
    rect metal$n [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal$m [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc subtie {x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    sg13g2::subconn_draw
}

# n-well tap: the n-type counterpart of the kit's substrate tie
proc welltie {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect nsc $x1 $y1 $x2 $y2
}

proc pin {name layer x y} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
    port make
    if {$name eq "VDD"} {port use power} elseif {$name eq "VSS"} {port use ground}
}

# DEVICES
# A device is placed by its centre. Its columns, fingers and gate rows follow from the
# generator's finger pitch (l + 0.38 um) and its pads 0.14 um beyond the channel.
proc dev {name type cx cy params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$cx - ($x2 - $x1) / 2.0}]] [snap [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
}

proc nmos {name cx cy w l nf {options {}}} {
    dev $name sg13_lv_nmos $cx $cy [list w $w l $l nf $nf viasrc 100 viadrn 100 viagate 0 {*}$options]
    set ::dev($name) [list $cx $cy $w $l $nf]
}

# RF devices get no Metal2 along their columns: each column takes one via at the end that
# faces its bus, so source and drain Metal2 never run side by side over the channel.
proc rfnmos {name cx cy w nf} {
    dev $name sg13_lv_nmos $cx $cy [list w $w l 0.13 nf $nf viasrc 0 viadrn 0 viagate 0]
    set ::dev($name) [list $cx $cy $w 0.13 $nf]
}

proc pmos {name cx cy w l nf} {
    dev $name sg13_lv_pmos $cx $cy [list w $w l $l nf $nf topc 1 botc 1 viasrc 100 viadrn 100 viagate 0]
    set ::dev($name) [list $cx $cy $w $l $nf]
}

proc rsil {name cx cy w l} {
    dev $name rsil $cx $cy [list w $w l $l guard 0 bar 0 vias 0]
}

proc rppd {name cx cy w l} {
    dev $name rppd $cx $cy [list w $w l $l guard 0 bar 0 vias 0]
}

proc col {name i} {
    lassign $::dev($name) cx cy w l nf
    return [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}]
}

proc finger {name j} {
    lassign $::dev($name) cx cy w l nf
    return [expr {$cx + ($j - ($nf - 1) / 2.0) * ($l + 0.38)}]
}

proc top {name} {lassign $::dev($name) cx cy w; return [expr {$cy + $w / 2.0}]}
proc bottom {name} {lassign $::dev($name) cx cy w; return [expr {$cy - $w / 2.0}]}
proc mid {name} {lassign $::dev($name) cx cy; return $cy}

# Metal2 from the middle of column i to y
proc drain {name i y {width 0.2}} {
    vwire metal2 [col $name $i] [mid $name] $y $width
}

proc rfdrain {name i y} {
    set x [col $name $i]
    if {$y > [mid $name]} {set yv [expr {[top $name] - 0.22}]} else {set yv [expr {[bottom $name] + 0.22}]}
    via 1 $x $yv
    vwire metal2 $x $yv $y 0.2
}

# Metal1 along the gate contacts of fingers j1..j2, at the top or the bottom, from x1 to x2
proc gatebar {name side x1 x2} {
    if {$side eq "top"} {
        set y [expr {[top $name] + 0.14}]
    } else {
        set y [expr {[bottom $name] - 0.30}]
    }
    rect metal1 $x1 $y $x2 [expr {$y + 0.16}]
}

# Gate row joined to Metal2 through a Metal1 tab at x, away from the channel
proc gatetab {name side x} {
    if {$side eq "top"} {
        set y0 [expr {[top $name] + 0.14}]
        rect metal1 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] [expr {$y0 + 0.66}]
        via 1 $x [expr {$y0 + 0.46}]
        return [expr {$y0 + 0.46}]
    } else {
        set y0 [expr {[bottom $name] - 0.14}]
        rect metal1 [expr {$x - 0.16}] [expr {$y0 - 0.66}] [expr {$x + 0.16}] $y0
        via 1 $x [expr {$y0 - 0.46}]
        return [expr {$y0 - 0.46}]
    }
}

# Metal2 riser from y1 to a Metal3 track at yt
proc rise {x y1 yt} {
    vwire metal2 $x $y1 [expr {$yt + ($yt > $y1 ? 0.15 : -0.15)}]
    via 2 $x $yt
}

# Metal1 strap lifted onto a Metal3 track at yt, through Metal2
proc lift {x y1 yt} {
    vwire metal1 $x $y1 [expr {$yt - 0.5}]
    via 1 $x [expr {$yt - 0.65}]
    vwire metal2 $x [expr {$yt - 0.65}] $yt
    via 2 $x $yt
}

# Cut from metal n1 up to metal n2 at x y. The metals in between get pads of the least area
# (M2.d, M3.d), which a bare 0.3 um via pad is not.
proc stack {x y n1 n2} {
    for {set n $n1} {$n < $n2} {incr n} {
        via $n $x $y
        if {$n > $n1} {
            rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Metal4 spine at x joining the Metal3 tracks at the given heights
proc spine {x ys} {
    set ys [lsort -real $ys]
    vwire metal4 $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.5
    foreach y $ys {via 3 $x $y}
}

# ARRAY ROWS
# Each array is one row of fingers in one diffusion, column i at x0 + (l + 0.38) i. Its replica
# sits at one end, parted from the array by a tie-off finger (gate on VSS), and both row ends are
# dummies with gate, source and drain on one net. RF rows take one via a column, other rows Metal2
# along every column.
proc row {name x0 cy w nf} {
    rfnmos $name [expr {$x0 + $nf * 0.255}] $cy $w $nf
}

proc nrow {name x0 cy w l nf} {
    nmos $name [expr {$x0 + $nf * ($l + 0.38) / 2.0}] $cy $w $l $nf
}

# Gate contacts of fingers j1..j2 joined, reaching from the contact row out to the outer row
proc gatepads {name side j1 j2} {
    set x1 [expr {[finger $name $j1] - 0.13}]
    set x2 [expr {[finger $name $j2] + 0.13}]
    if {$side eq "top"} {
        rect metal1 $x1 [expr {[top $name] + 0.14}] $x2 [expr {[top $name] + 0.70}]
    } else {
        rect metal1 $x1 [expr {[bottom $name] - 0.70}] $x2 [expr {[bottom $name] - 0.14}]
    }
}

# Outer row: clears the contacts of other fingers by 0.2 um
proc outerrow {name side x1 x2} {
    if {$side eq "top"} {
        rect metal1 $x1 [expr {[top $name] + 0.50}] $x2 [expr {[top $name] + 0.70}]
    } else {
        rect metal1 $x1 [expr {[bottom $name] - 0.70}] $x2 [expr {[bottom $name] - 0.50}]
    }
}

# Dummy finger j: a gate contact tied to its outer column, which is wired with the net of its
# inner column
proc dummytie {name j side} {
    lassign $::dev($name) cx cy w l nf
    set c [expr {$j == 0 ? 0 : $nf}]
    set xc [col $name $c]
    set xf [finger $name $j]
    if {$side eq "top"} {
        set y [top $name]
        rect metal1 [expr {$xc - 0.13}] [expr {$y - 0.10}] [expr {$xc + 0.13}] [expr {$y + 0.30}]
        rect metal1 [expr {min($xc, $xf) - 0.13}] [expr {$y + 0.14}] [expr {max($xc, $xf) + 0.13}] [expr {$y + 0.30}]
    } else {
        set y [bottom $name]
        rect metal1 [expr {$xc - 0.13}] [expr {$y - 0.30}] [expr {$xc + 0.13}] [expr {$y + 0.10}]
        rect metal1 [expr {min($xc, $xf) - 0.13}] [expr {$y - 0.30}] [expr {max($xc, $xf) + 0.13}] [expr {$y - 0.14}]
    }
}

# A gate contact left unwired grows outward to the least Metal1 area (M1.d).
proc padfill {name side j} {
    set x [finger $name $j]
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.13}] [expr {[top $name] + 0.14}] [expr {$x + 0.13}] [expr {[top $name] + 0.50}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {[bottom $name] - 0.50}] [expr {$x + 0.13}] [expr {[bottom $name] - 0.14}]
    }
}

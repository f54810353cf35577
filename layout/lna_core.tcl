# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_core.tcl
# Coordinates are in um. Fingers are vertical everywhere, and wiring keeps to Metal1 and Metal2
# inside a block, Metal3 along the channels and Metal4 across them.

file mkdir build/layout
cd build/layout
load lna_core -force
units microns
box values 0 0 0 0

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

proc nmos {name cx cy w l nf} {
    dev $name sg13_lv_nmos $cx $cy [list w $w l $l nf $nf viasrc 100 viadrn 100 viagate 0]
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

# Metal4 spine at x joining the Metal3 tracks at the given heights
proc spine {x ys} {
    set ys [lsort -real $ys]
    vwire metal4 $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.5
    foreach y $ys {via 3 $x $y}
}

# INPUT PAIR AND CASCODES
# M1 and M2 share the source bus below them. Drains rise to the A1 and A2 buses, where the
# cascodes' sources come down, and the cascodes' drains rise to the D bus.
rfnmos xm1 12.0 8.0 4 40
rfnmos xm2 29.1 6.75 1.5 20
rfnmos xm3 12.0 14.2 4 20
rfnmos xm4 29.1 13.7 3 20

rect metal2 1.6 2.4 34.4 5.4 ;# S
rect metal2 1.6 10.6 22.2 11.6 ;# A1
rect metal2 23.9 10.6 34.3 11.6 ;# A2
rect metal2 7.2 16.8 33.9 18.8 ;# D

for {set i 0} {$i <= 40} {incr i} {
    if {$i % 2 == 0} {rfdrain xm1 $i 5.0} else {rfdrain xm1 $i 11.0}
}
for {set i 0} {$i <= 20} {incr i} {
    if {$i % 2 == 0} {rfdrain xm2 $i 5.0} else {rfdrain xm2 $i 11.0}
    if {$i % 2 == 0} {rfdrain xm3 $i 11.0} else {rfdrain xm3 $i 17.5}
    if {$i % 2 == 0} {rfdrain xm4 $i 11.0} else {rfdrain xm4 $i 17.5}
}

# Gates are fed from both ends: rows of contacts above and below, joined by straps at both sides.
proc gatering {name x1 x2} {
    gatebar $name top $x1 $x2
    gatebar $name bottom $x1 $x2
    set yb [expr {[bottom $name] - 0.30}]
    set yt [expr {[top $name] + 0.30}]
    rect metal1 $x1 $yb [expr {$x1 + 0.3}] $yt
    rect metal1 [expr {$x2 - 0.3}] $yb $x2 $yt
}
gatering xm1 1.05 22.95
gatering xm2 23.25 34.95
gatering xm3 6.15 17.85
gatering xm4 23.25 34.95

# REPLICAS BESIDE THE PAIR
# M1R and M3R stand left of M1 and M3, M2R and M4R right of M2 and M4, same finger widths.
nmos xm1r -0.6 8.0 4 0.13 2
nmos xm3r -0.345 14.2 4 0.13 1
nmos xm2r 36.5 6.75 1.5 0.13 1
nmos xm4r 36.5 13.7 3 0.13 1

vwire metal2 -0.6 8.0 14.2 0.2 ;# X1
vwire metal2 36.245 6.75 13.7 0.2 ;# X2
drain xm1r 0 4.7
drain xm1r 2 4.7
rect metal2 -3.66 4.4 0.01 5.0 ;# Q1
drain xm2r 1 4.7
rect metal2 36.655 4.4 39.56 5.0 ;# Q2

# M1R gate (VB1) on its left strap, M3R gate (VDD) on its right strap
gatebar xm1r top -1.86 -0.215
gatebar xm1r bottom -1.86 -0.215
rect metal1 -1.86 5.70 -1.56 10.30
gatebar xm3r top -0.475 0.66
gatebar xm3r bottom -0.475 0.66
rect metal1 0.36 11.90 0.66 16.50
# M2R gate (VB2) on its right strap, M4R gate (VDD) on its left strap
gatebar xm2r top 36.37 37.505
gatebar xm2r bottom 36.37 37.505
rect metal1 37.205 5.70 37.505 7.80
gatebar xm4r top 35.495 36.63
gatebar xm4r bottom 35.495 36.63
rect metal1 35.495 11.90 35.795 15.50

# Source resistors of the replicas, down to the ground ties
rsil xrq1 -3.5 -1.12 1 11
rsil xrq2 39.2 -3.12 1 15
via 1 -3.5 4.58
via 1 39.2 4.58
rect metal1 -3.7 -7.6 -3.3 -6.74
rect metal1 -5.5 -7.6 -1.5 -7.2
rect metal1 -1.9 -7.6 -1.5 1.7
rect metal1 39.0 -11.3 39.4 -10.74
rect metal1 37.6 -11.3 39.4 -10.9
rect metal1 37.6 -11.3 38.0 1.7
subtie -1.9 1.4 38.0 1.7

# RF CHANNEL
set rf(VB1) 20.0
set rf(T1) 20.9
set rf(VDD) 21.8
set rf(VB2) 22.7
set rf(CG2) 23.6
lift -1.71 10.30 $rf(VB1)
rise -0.09 14.2 $rf(T1)
lift 0.51 16.50 $rf(VDD)
lift 35.645 15.50 $rf(VDD)
rise 36.755 13.7 $rf(VB2)
lift 37.355 7.80 $rf(VB2)
lift 34.8 15.50 $rf(CG2)
hwire metal3 $rf(VB1) -2.0 44.25
hwire metal3 $rf(T1) -0.4 45.25
hwire metal3 $rf(VDD) -2.6 35.95
hwire metal3 $rf(VB2) 36.45 62.75
hwire metal3 $rf(CG2) 34.5 63.75

# REFERENCE ROW
# The reference, turn-around and shift sinks share one gate row (IREF), with the two diodes'
# drains tabbed onto it. M6R sits at the end of the row.
nmos xmr1 4.34 28.0 2 8 1
nmos xmr2 14.02 28.0 2 8 1
nmos xmt 23.70 28.0 2 8 1
nmos xms 33.38 28.0 2 8 1
nmos xm6r 40.0 30.0 6 0.5 1

set chb(VB1) 31.0
set chb(PG) 31.9
set chb(VBF) 32.8
set chb(T1) 33.7

gatebar xmr1 top 0.38 37.34
foreach d {xmr1 xmr2} {
    set x [col $d 1]
    drain $d 1 29.6
    gatetab $d top $x
}
foreach d {xmr1 xmr2 xmt xms xm6r} {
    drain $d 0 26.05
    via 1 [col $d 0] 26.05
}
subtie -0.5 25.9 41.0 26.2
rect metal1 -5.5 25.9 -0.5 26.2
drain xmt 1 $chb(PG) 0.3
via 2 [col xmt 1] $chb(PG)
drain xms 1 $chb(VB1) 0.3
via 2 [col xms 1] $chb(VB1)

# M6R is a diode: its gate row turns right and drops onto the drain riser.
gatebar xm6r top 39.77 41.16
gatebar xm6r bottom 39.5 40.5
set yv [gatetab xm6r top 41.0]
drain xm6r 1 [expr {$yv + 0.15}] 0.3
rect metal2 [col xm6r 1] [expr {$yv - 0.15}] 41.15 [expr {$yv + 0.15}]
via 2 [col xm6r 1] $chb(VBF)

# LEVEL SHIFT
# 40 straight rsil pieces of 47.5 um in series (1900 um in all), joined alternately at the
# bottom and the top, so both ends come out at the top.
set rs_n 40
for {set k 0} {$k < $rs_n} {incr k} {
    set x [expr {46.0 + 1.4 * $k}]
    rsil xrs$k $x 9.13 0.5 47.5
    set next [expr {$x + 1.4}]
    if {$k % 2 == 0} {
        rect metal1 [expr {$x - 0.23}] -15.0 [expr {$next + 0.23}] -14.74
    } elseif {$k < $rs_n - 1} {
        rect metal1 [expr {$x - 0.23}] 33.0 [expr {$next + 0.23}] 33.26
    }
}
via 1 46.0 33.08
rise 46.0 33.08 $chb(T1)
set x_end [expr {46.0 + 1.4 * ($rs_n - 1)}]
via 1 $x_end 33.08
rise $x_end 33.08 $chb(VB1)

hwire metal3 $chb(VB1) 37.4 [expr {$x_end + 0.25}]
hwire metal3 $chb(PG) 27.7 59.75
hwire metal3 $chb(VBF) 40.25 61.75
hwire metal3 $chb(T1) 44.75 46.25

# PMOS DISTRIBUTION
# Three rows in one n-well, each unit two 4 um fingers on its own drain column, the four
# groups spread along the rows by largest deficit. Each row ends in a dummy finger with
# every terminal on VDD.
set groups {PD 2 PA 22 PB 15 PF 20}
set net(PD) PG
set net(PA) T1
set net(PB) SW2
set net(PF) VBF
set order {}
array set placed {PD 0 PA 0 PB 0 PF 0}
for {set u 1} {$u <= 59} {incr u} {
    set best ""
    set deficit -1e9
    foreach {g n} $groups {
        set d [expr {$n * $u / 59.0 - $placed($g)}]
        if {$d > $deficit} {set deficit $d; set best $g}
    }
    incr placed($best)
    lappend order $best
}

set track(PG) 1.0
set track(T1) 1.9
set track(SW2) 2.8
set track(VBF) 3.7
set spines {PG 59.5 T1 45.0 SW2 60.5 VBF 61.5}
foreach {n x} $spines {set ys($n) {}}
lappend ys(PG) $chb(PG)
lappend ys(VBF) $chb(VBF)
lappend ys(T1) $rf(T1) $chb(T1)

set first 0
foreach {row units} {0 20 1 20 2 19} {
    set ybot [expr {37.5 + 10.5 * $row}]
    set ytop [expr {$ybot + 4.0}]
    set nf [expr {2 * $units + 2}]
    set name xpu$row
    pmos $name [expr {0.12 + $nf * 0.69}] [expr {$ybot + 2.0}] 4 1 $nf
    set xl [col $name 0]
    set xr [col $name $nf]

    # VDD bus and well ties below the row
    rect metal2 -2.6 [expr {$ybot - 1.9}] [expr {$xr + 0.2}] [expr {$ybot - 0.8}]
    rect metal1 $xl [expr {$ybot - 1.9}] $xr [expr {$ybot - 0.85}]
    welltie [expr {$xl + 0.1}] [expr {$ybot - 1.15}] [expr {$xr - 0.1}] [expr {$ybot - 0.9}]
    rect via1 [expr {$xl + 0.1}] [expr {$ybot - 1.8}] [expr {$xr - 0.1}] [expr {$ybot - 1.6}]

    # sources and dummies down, drains up to their tracks
    set used {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 1 || $i == 0 || $i == $nf} {
            drain $name $i [expr {$ybot - 1.0}]
        } else {
            set g [lindex $order [expr {$first + $i / 2 - 1}]]
            set y [expr {$ytop + $track($net($g))}]
            drain $name $i [expr {$y + 0.15}] 0.3
            via 2 [col $name $i] $y
            lappend used $net($g)
        }
    }
    incr first $units

    # gate row, with tabs up to PG every fourth finger
    gatebar $name top [expr {[finger $name 1] - 0.48}] [expr {[finger $name [expr {$nf - 2}]] + 0.48}]
    for {set j 2} {$j < $nf - 1} {incr j 4} {
        set x [finger $name $j]
        set yv [gatetab $name top $x]
        rise $x $yv [expr {$ytop + $track(PG)}]
    }
    rect metal1 [expr {$xl - 0.15}] [expr {$ytop - 0.2}] [expr {$xl + 0.31}] [expr {$ytop + 0.30}]
    rect metal1 [expr {$xr - 0.31}] [expr {$ytop - 0.2}] [expr {$xr + 0.15}] [expr {$ytop + 0.30}]

    foreach {n x} $spines {
        set y [expr {$ytop + $track($n)}]
        hwire metal3 $y [expr {$xl - 0.3}] [expr {max($xr + 0.3, $x + 0.25)}]
        lappend ys($n) $y
    }
}
rect nwell -1.0 35.0 59.2 75.5

# MODE SWITCH AND M2 LEG SWITCH
# Inverters and switches in two rows: PMOS in the distribution's well, NMOS above the channel.
set ybp 69.5
set ybn 83.0
set mc(MODE) 76.0
set mc(MODEB) 76.9
set mc(EN2) 77.8
set mc(EN2B) 78.7
set mc(CG2) 79.6
set mc(VB2) 80.5
set mc(SW2) 81.4

rect metal2 -2.6 [expr {$ybp - 1.9}] 32.0 [expr {$ybp - 0.8}]
rect metal1 0.5 [expr {$ybp - 1.9}] 32.0 [expr {$ybp - 0.85}]
welltie 0.6 [expr {$ybp - 1.15}] 31.9 [expr {$ybp - 0.9}]
rect via1 0.6 [expr {$ybp - 1.8}] 31.9 [expr {$ybp - 1.6}]
subtie 0.5 [expr {$ybn + 3.0}] 35.0 [expr {$ybn + 3.3}]
rect metal1 -5.5 [expr {$ybn + 3.0}] 0.5 [expr {$ybn + 3.3}]

# name cx w nf gate {column net ...}
foreach {name cx w nf gate cols} {
    xmp1 2.0 2 1 MODE {0 VDD 1 MODEB}
    xmp2 9.0 1 1 MODEB {0 VDD 1 EN2}
    xmip 16.0 1 1 EN2 {0 VDD 1 EN2B}
    xmp3 23.0 4 1 MODEB {0 VDD 1 CG2}
    xmsw 30.0 5 4 EN2B {0 SW2 1 VB2 2 SW2 3 VB2 4 SW2}
} {
    pmos $name $cx [expr {$ybp + $w / 2.0}] $w 0.13 $nf
    set xv [expr {[col $name 0] - 0.55}]
    gatebar $name top [expr {$xv - 0.16}] [expr {[finger $name [expr {$nf - 1}]] + 0.13}]
    gatebar $name bottom [expr {$xv - 0.16}] [expr {[finger $name [expr {$nf - 1}]] + 0.13}]
    rise $xv [gatetab $name top $xv] $mc($gate)
    foreach {i n} $cols {
        if {$n eq "VDD"} {
            drain $name $i [expr {$ybp - 1.0}]
        } else {
            drain $name $i $mc($n) 0.3
            via 2 [col $name $i] $mc($n)
        }
    }
}

foreach {name cx w gate d} {
    xmn1 5.5 1 MODE MODEB
    xmn2 12.5 0.5 MODEB EN2
    xmin 19.5 0.5 EN2 EN2B
    xmn3 26.5 2 MODEB CG2
    xmpd 33.5 1 MODEB VB2
} {
    nmos $name $cx [expr {$ybn + $w / 2.0}] $w 0.13 1
    set xv [expr {[col $name 0] - 0.55}]
    gatebar $name bottom [expr {$xv - 0.16}] [expr {[finger $name 0] + 0.13}]
    gatebar $name top [expr {$xv - 0.16}] [expr {[finger $name 0] + 0.13}]
    rise $xv [gatetab $name bottom $xv] $mc($gate)
    drain $name 0 [expr {$ybn + 3.15}]
    via 1 [col $name 0] [expr {$ybn + 3.15}]
    drain $name 1 $mc($d) 0.3
    via 2 [col $name 1] $mc($d)
}

hwire metal3 $mc(MODE) 0.9 5.0
hwire metal3 $mc(MODEB) 2.0 33.0
hwire metal3 $mc(EN2) 9.0 19.0
hwire metal3 $mc(EN2B) 15.9 29.7
hwire metal3 $mc(CG2) 22.9 63.75
hwire metal3 $mc(VB2) 29.2 62.75
hwire metal3 $mc(SW2) 28.7 60.75
lappend ys(SW2) $mc(SW2)

# SPINES
foreach {n x} $spines {spine $x $ys($n)}
spine 44.0 [list $rf(VB1) $chb(VB1)]
spine 62.5 [list $rf(VB2) $mc(VB2)]
spine 63.5 [list $rf(CG2) $mc(CG2)]

# Supplies: VDD strap on Metal2 down the left side, VSS spine on Metal1 beside it
rect metal2 -2.6 21.5 -2.0 68.7
via 2 -2.3 $rf(VDD)
rect metal1 -5.5 -7.6 -5.0 86.3

# PORTS
pin D metal2 20.0 17.8
pin G1 metal1 1.2 8.0
pin G2 metal1 34.8 6.75
pin S metal2 18.0 3.9
pin CG1 metal1 6.3 14.2
pin VB1 metal3 70.0 $chb(VB1)
pin VB2 metal3 50.0 $rf(VB2)
pin VBF metal3 50.0 $chb(VBF)
pin CG2 metal3 50.0 $rf(CG2)
pin IREF metal1 4.34 29.22
pin MODE metal3 3.0 $mc(MODE)
pin VDD metal2 -2.3 40.0
pin VSS metal1 -5.25 50.0

select top cell
puts "lna_core bbox [box values]"
writeall force
gds write lna_core
quit -noprompt

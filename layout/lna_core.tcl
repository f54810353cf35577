# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_core.tcl
# Coordinates are in um. Fingers are vertical everywhere, and wiring keeps to Metal1 and Metal2
# inside a block, Metal3 along the channels and Metal4 across them.

source layout/common.tcl
file mkdir build/layout
cd build/layout
load lna_core -force
units microns
box values 0 0 0 0

# INPUT PAIR, CASCODES AND REPLICAS
# M1 and M2 share the source bus below them. Drains rise to the A1 and A2 buses, where the
# cascodes' sources come down, and the cascodes' drains rise to the D bus. M1R and M3R stand at
# the left ends of their rows with X1 in one column, M2R and M4R at the right ends with X2.
# M3's row holds the twin of the steered slices next to its tie-off, then the steered slices and
# the kept slice, so the twin's drains reach VDD at the left and the slices' drains meet M4's on a
# short D bus.
row xm1 -0.24 8.0 4 45
row xm3 -0.24 14.5 4 40
row xm2 24.27 6.75 1.5 24
row xm4 24.27 13.7 3 24

rect metal2 1.65 2.4 35.08 5.4 ;# S
rect metal2 1.19 10.6 21.79 11.6 ;# A1
rect metal2 24.17 10.6 35.08 11.6 ;# A2
rect metal2 9.86 17.45 34.57 19.45 ;# D
rect metal2 1.70 17.45 9.04 22.0 ;# VDD over the twin
rect metal2 -3.66 4.4 1.39 5.0 ;# Q under M1R
rect metal2 35.39 4.4 39.56 5.0 ;# Q under M2R

# M1 row: Q Q X1 Q, then M1 from column 4 (S even, A1 odd) to 44, and S at 45
foreach i {0 1 3} {rfdrain xm1 $i 4.7}
rfdrain xm1 2 12.5
for {set i 4} {$i <= 45} {incr i} {
    if {$i % 2 == 0 || $i == 45} {rfdrain xm1 $i 5.0} else {rfdrain xm1 $i 11.0}
}

# M3 row: T1 T1 X1, then from column 3 A1 on odd columns, the twin's VDD on 4 to 18, D on 20 to
# 38, and A1 at 40
foreach i {0 1} {
    rfdrain xm3 $i 21.05
    via 2 [col xm3 $i] 20.9
}
rfdrain xm3 2 9.7
for {set i 3} {$i <= 40} {incr i} {
    if {$i % 2 == 1 || $i == 40} {rfdrain xm3 $i 11.0} else {rfdrain xm3 $i 18.4}
}

# M2 row: S at 0, M2 from column 1 (S odd, A2 even) to 21, then Q X2 X2
for {set i 0} {$i <= 21} {incr i} {
    if {$i % 2 == 1 || $i == 0} {rfdrain xm2 $i 5.0} else {rfdrain xm2 $i 11.0}
}
rfdrain xm2 22 4.7
foreach i {23 24} {rfdrain xm2 $i 9.65}

# M4 row: A2 at 0, M4 from column 1 (A2 odd, D even) to 21, then VB2 X2 X2
for {set i 0} {$i <= 21} {incr i} {
    if {$i % 2 == 1 || $i == 0} {rfdrain xm4 $i 11.0} else {rfdrain xm4 $i 18.4}
}
rfdrain xm4 22 22.85
foreach i {23 24} {rfdrain xm4 $i 9.35}
rect metal2 [expr {[col xm2 23] - 0.1}] 9.35 [expr {[col xm2 24] + 0.1}] 9.65 ;# X2

# Gates of the arrays are contacted at both ends and joined by a strap beyond the dummy at the
# far end from the replica.
foreach side {top bottom} {
    gatepads xm1 $side 4 43
    outerrow xm1 $side [finger xm1 43] 23.34
    gatepads xm3 $side 3 18
    gatepads xm3 $side 19 34
    gatepads xm3 $side 35 38
    outerrow xm3 $side [finger xm3 38] 20.79
    gatepads xm2 $side 1 20
    outerrow xm2 $side 23.54 [finger xm2 1]
    gatepads xm4 $side 1 20
    outerrow xm4 $side 23.54 [finger xm4 1]
}
rect metal1 23.04 5.30 23.34 10.70 ;# G1
set xcg1 20.64
rect metal1 [expr {$xcg1 - 0.15}] [expr {[bottom xm3] - 0.70}] [expr {$xcg1 + 0.15}] [expr {[top xm3] + 0.70}] ;# CG1
rect metal1 23.54 5.30 23.84 8.20 ;# G2
rect metal1 23.54 11.50 23.84 15.90 ;# CG2
foreach {name last} {xm1 44 xm3 39 xm2 23 xm4 23} {
    foreach side {top bottom} {
        dummytie $name 0 $side
        dummytie $name $last $side
    }
}

# Replica gates: M1R on VB1 from below, M3R and M4R on VDD from above, M2R on VB2 from below
gatepads xm1 bottom 1 2
outerrow xm1 bottom -1.15 [finger xm1 1]
via 1 -1.0 5.4
gatepads xm1 top 1 2
gatepads xm3 top 1 1
outerrow xm3 top -1.35 [finger xm3 1]
padfill xm3 bottom 1
gatepads xm4 top 22 22
outerrow xm4 top [finger xm4 22] 38.05
padfill xm4 bottom 22
gatepads xm2 bottom 22 22
outerrow xm2 bottom [finger xm2 22] 37.25
via 1 37.1 5.4
padfill xm2 top 22

# Tie-off gates to VSS. M1's and M2's go down to the tie under the pair, M4's comes down onto
# M2's, which stands in the same column, and M3's climbs to Metal3 and crosses to the VSS spine.
foreach {name j} {xm1 3 xm2 21} {
    set x [finger $name $j]
    rect metal1 [expr {$x - 0.13}] 1.4 [expr {$x + 0.13}] [expr {[bottom $name] - 0.14}]
}
padfill xm1 top 3
set x [finger xm4 21]
rect metal1 [expr {$x - 0.13}] [expr {[top xm2] + 0.14}] [expr {$x + 0.13}] [expr {[bottom xm4] - 0.14}]
padfill xm4 top 21
set x [finger xm3 2]
padfill xm3 bottom 2
rect metal1 [expr {$x - 0.13}] [expr {[top xm3] + 0.14}] [expr {$x + 0.13}] [expr {[top xm3] + 0.80}]
set y [expr {[top xm3] + 0.75}]
foreach xv [list $x -5.25] {
    via 1 $xv $y
    via 2 $xv $y
    rect metal2 [expr {$xv - 0.2}] [expr {$y - 0.2}] [expr {$xv + 0.2}] [expr {$y + 0.2}] ;# M2.d
}
hwire metal3 $y -5.4 [expr {$x + 0.15}] 0.3

# Gate groups of M3. The kept slice has the end strap. Each steered group's pads are joined on a
# Metal3 bar above and below the row, through vias set between the drain risers, and the
# group's Metal4 spine ties both bars to its driver.
set ycgt [expr {[top xm3] + 0.42}]
set ycgb [expr {[bottom xm3] - 0.42}]
foreach {group tops bottoms} {CGB {5 9 13 17} {6 10 14 18} CGA {21 25 29 33} {22 26 30 34}} {
    foreach {y cols} [list $ycgt $tops $ycgb $bottoms] {
        foreach i $cols {
            set x [col xm3 $i]
            via 1 $x $y
            via 2 $x $y
            rect metal2 [expr {$x - 0.18}] [expr {$y - 0.21}] [expr {$x + 0.18}] [expr {$y + 0.21}] ;# M2.d
        }
        hwire metal3 $y [expr {[col xm3 [lindex $cols 0]] - 0.15}] [expr {[col xm3 [lindex $cols end]] + 0.15}] 0.3
    }
}
set ycg1 [expr {[mid xm3] + 0.6}]
stack $xcg1 $ycg1 1 4

# INPUT SHUNT SWITCH
# The switch stands under the left end of the S bus with its sources rising straight into it.
# Its drains meet on the SHB bar below, and its gate takes SHUNT on Metal4 from the left.
nmos xmsh 4.0 -1.8 5 0.13 4
foreach i {0 2 4} {drain xmsh $i 3.0 0.3}
foreach i {1 3} {drain xmsh $i -5.75 0.3}
rect metal2 [expr {[col xmsh 1] - 0.15}] -6.0 [expr {[col xmsh 3] + 0.15}] -5.5 ;# SHB
set xv [expr {[col xmsh 0] - 0.55}]
foreach side {top bottom} {gatebar xmsh $side [expr {$xv - 0.16}] [expr {[finger xmsh 3] + 0.13}]}
set ysh [gatetab xmsh bottom $xv]
stack $xv $ysh 1 4
hwire metal4 $ysh -4.45 $xv 0.5

# Source resistors of the replicas, one under each end of the pair, joined on Metal3
set rq_l 6.6
set rq_y [expr {4.38 - $rq_l / 2.0}]
set rq_foot [expr {$rq_y - $rq_l / 2.0 - 0.12}]
rsil xrq1 -3.5 $rq_y 1 $rq_l
rsil xrq2 39.2 $rq_y 1 $rq_l
via 1 -3.5 4.58
via 1 39.2 4.58
via 2 -3.0 4.7
via 2 38.6 4.7
hwire metal3 4.7 -3.15 38.75 0.3
rect metal1 -3.7 -7.6 -3.3 $rq_foot
rect metal1 -5.5 -7.6 -1.5 -7.2
rect metal1 -1.9 -7.6 -1.5 1.7
rect metal1 39.0 -11.3 39.4 $rq_foot
rect metal1 37.6 -11.3 39.4 -10.9
rect metal1 37.6 -11.3 38.0 1.7
subtie -1.9 1.4 38.0 1.7

# RF CHANNEL
set rf(VB1) 20.0
set rf(T1) 20.9
set rf(VDD) 21.8
set rf(VB2) 22.7
set rf(CG2) 23.6
rise -1.0 5.4 $rf(VB1)
lift -1.2 [expr {[top xm3] + 0.70}] $rf(VDD)
lift 37.9 [expr {[top xm4] + 0.70}] $rf(VDD)
via 2 [col xm4 22] $rf(VB2)
rise 37.1 5.4 $rf(VB2)
lift 23.69 [expr {[top xm4] + 0.70}] $rf(CG2)
hwire metal3 $rf(VB1) -2.0 44.25
hwire metal3 $rf(T1) -0.5 45.25
hwire metal3 $rf(VDD) -2.6 38.15
hwire metal3 $rf(VB2) 35.2 62.75
hwire metal3 $rf(CG2) 23.4 63.75
foreach x {2.5 4.0 5.5 7.0 8.5} {via 2 $x $rf(VDD)} ;# twin's drains

# REFERENCE ROW
# The reference, turn-around and shift sinks share one gate row (IREF), with the two diodes'
# drains tabbed onto it. The turn-around's series switch MTS stands on MT's drain column.
nmos xmr1 4.34 28.0 2 8 1
nmos xmr2 14.02 28.0 2 8 1
nmos xmt 23.70 28.0 2 8 1
nmos xms 33.38 28.0 2 8 1
nmos xmts [expr {[col xmt 1] + 0.255}] 31.2 2 0.13 1
set xen [expr {[col xmts 0] - 0.55}]

set chb(VB1) 31.0
set chb(PG) 31.9
set chb(IBF) 32.8
set chb(T1) 33.7

gatebar xmr1 top 0.38 37.34
foreach d {xmr1 xmr2} {
    set x [col $d 1]
    drain $d 1 29.6
    gatetab $d top $x
}
foreach d {xmr1 xmr2 xmt xms} {
    drain $d 0 26.05
    via 1 [col $d 0] 26.05
}
subtie -0.5 25.9 43.3 26.2
rect metal1 -5.5 25.9 -0.5 26.2
drain xmt 1 [mid xmts]
drain xmts 1 [expr {[top xmts] - 0.1}]
via 2 [col xmts 1] $chb(PG)
drain xms 1 $chb(VB1) 0.3
via 2 [col xms 1] $chb(VB1)

# MTS takes EN from the spine on a Metal3 track above the row.
set chb(EN) 34.4
foreach side {top bottom} {gatebar xmts $side [expr {$xen - 0.16}] [expr {[finger xmts 0] + 0.13}]}
rise $xen [gatetab xmts top $xen] $chb(EN)
hwire metal3 $chb(EN) [expr {$xen - 0.3}] [expr {$xen + 0.3}] ;# M3.d

# LEVEL SHIFT
# 34 straight rsil pieces of 47.5 um in series (1615 um in all), joined alternately at the
# bottom and the top, so both ends come out at the top.
set rs_n 34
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
hwire metal3 $chb(IBF) 59.25 61.75
hwire metal3 $chb(T1) 44.75 46.25

# PMOS DISTRIBUTION
# Three rows in one n-well, each unit two 4 um fingers on its own drain column, the four
# groups spread along the rows by largest deficit. Each row ends in a dummy finger with
# every terminal on VDD.
set groups {PD 2 PA 22 PB 15 PF 21}
set net(PD) PG
set net(PA) T1
set net(PB) SW2
set net(PF) IBF
set order {}
array set placed {PD 0 PA 0 PB 0 PF 0}
for {set u 1} {$u <= 60} {incr u} {
    set best ""
    set deficit -1e9
    foreach {g n} $groups {
        set d [expr {$n * $u / 60.0 - $placed($g)}]
        if {$d > $deficit} {set deficit $d; set best $g}
    }
    incr placed($best)
    lappend order $best
}

set track(PG) 1.0
set track(T1) 1.9
set track(SW2) 2.8
set track(IBF) 3.7
set spines {PG 59.5 T1 45.0 SW2 60.5 IBF 61.5}
foreach {n x} $spines {set ys($n) {}}
lappend ys(PG) $chb(PG)
lappend ys(IBF) $chb(IBF)
lappend ys(T1) $rf(T1) $chb(T1)

set first 0
foreach {row units} {0 20 1 20 2 20} {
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

# MODE LOGIC, M2 LEG SWITCH AND CLAMPS
# PMOS in the distribution's well, NMOS above them, and between the rows a band of Metal3 tracks,
# one a net, packed from the left. A gate's PMOS and NMOS share a centre where they can, so that
# their common input and output rise in one column. The pin pull-downs sit above the NMOS tie.
set ybp 69.5

proc lcol {cx nf i} {return [expr {$cx + ($i - $nf / 2.0) * 0.51}]}
proc lfinger {cx nf j} {return [expr {$cx + ($j - ($nf - 1) / 2.0) * 0.51}]}
proc ltab {cx nf j side} {
    switch $side {
        left {return [expr {[lcol $cx $nf 0] - 0.55}]}
        right {return [expr {[lcol $cx $nf $nf] + 0.55}]}
        default {return [lfinger $cx $nf $j]}
    }
}

# kind name cx w nf {finger net tab ...} {column net ...}
# Finger "all" is a common gate. A tab stands left or right of the device or in the finger's own
# column, and "-" is an inner node of a series stack.
set cells {
    p xmp11 0.5 1 1 {all STEPOFF left} {0 VDD 1 SHUNT}
    n xmn11 0.5 0.5 1 {all STEPOFF left} {0 VSS 1 SHUNT}
    p xmp10 2.6 4 1 {all STEPOFF left} {0 CG1 1 CGB}
    n xmn10 2.6 2 1 {all STEPOFF left} {0 VSS 1 CGB}
    p xmp9 4.7 4 1 {all MAINOFF left} {0 CG1 1 CGA}
    n xmn9 4.7 2 1 {all MAINOFF left} {0 VSS 1 CGA}
    p xmp8 6.8 4 2 {all ENB left} {0 CGF 1 CG1 2 CGF}
    n xmn8 6.545 1 1 {all ENB left} {0 VSS 1 CG1}
    p xmp7 9.2 1 2 {0 EN left 1 STEP right} {0 VDD 1 STEPOFF 2 VDD}
    n xmn7 9.2 1 2 {0 EN left 1 STEP right} {0 STEPOFF 1 - 2 VSS}
    p xmp6 12.0 1 2 {0 EN left 1 STEPB right} {0 VDD 1 MAINOFF 2 VDD}
    n xmn6 12.0 1 2 {0 EN left 1 STEPB right} {0 MAINOFF 1 - 2 VSS}
    p xmp5 14.5 1 1 {all STEP left} {0 VDD 1 STEPB}
    n xmn5 14.5 0.5 1 {all STEP left} {0 VSS 1 STEPB}
    p xmp4 16.4 2 1 {all EN left} {0 VDD 1 ENB}
    n xmn4 16.4 1 1 {all EN left} {0 VSS 1 ENB}
    p xmp1a 17.88 1 1 {all MODE right} {0 M2OFF 1 VDD}
    n xmn1 20.0 1.5 3 {0 MODE left 1 STEPB self 2 EN right} {0 M2OFF 1 - 2 - 3 VSS}
    p xmp1c 22.12 1 1 {all EN left} {0 VDD 1 M2OFF}
    p xmp1b 24.24 1 1 {all STEPB left} {0 VDD 1 M2OFF}
    p xmp2 26.1 1 1 {all M2OFF left} {0 VDD 1 EN2}
    n xmn2 26.1 0.5 1 {all M2OFF left} {0 VSS 1 EN2}
    p xmip 28.2 1 1 {all EN2 left} {0 VDD 1 EN2B}
    n xmin 28.2 0.5 1 {all EN2 left} {0 VSS 1 EN2B}
    n xmcb1 43.5 1 1 {all ENB left} {0 VSS 1 VB1}
    n xmpd 46.0 1 1 {all M2OFF left} {0 VSS 1 VB2}
    n xmcbf 48.5 1 1 {all ENB left} {0 VSS 1 IBF}
    p xmsw 52.0 5 4 {all EN2B left} {0 SW2 1 VB2 2 SW2 3 VB2 4 SW2}
    p xmcp 55.5 1 1 {all EN left} {0 VDD 1 PG}
    p xmp3 58.0 4 1 {all M2OFF left} {0 VDD 1 CG2}
    n xmn3 58.0 2 1 {all M2OFF left} {0 VSS 1 CG2}
}

# Band exits: spines, pull-down drops and pins
set xstep 12.0
set exits [list SHUNT -4.2 CGB [col xm3 11] CGA [col xm3 27] CG1 $xcg1 EN $xen STEP $xstep \
    VB1 44.0 PG 59.5 SW2 60.5 IBF 61.5 VB2 62.5 CG2 63.5 MODE -0.8 CGF -0.8]

# Risers of two nets closer than one Metal2 pitch would short, so the script stops without a GDS.
set risers {}
foreach {kind name cx w nf gates cols} $cells {
    set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]
    foreach {j signal side} $gates {lappend risers [list [ltab $cx $nf $j $side] $signal $name]}
    foreach {i signal} $cols {
        if {$signal ne $supply && $signal ne "-"} {lappend risers [list [lcol $cx $nf $i] $signal $name]}
    }
}
set clashes 0
foreach a $risers {
    foreach b $risers {
        lassign $a xa na da
        lassign $b xb nb db
        if {$xa < $xb && $na ne $nb && $xb - $xa < 0.51 - 1e-6} {
            puts "riser clash: $na of $da at $xa, $nb of $db at $xb"
            incr clashes
        }
    }
}
if {$clashes} {quit -noprompt}

# Left-edge packing of the nets' spans onto tracks 0.8 um apart
foreach r $risers {lappend xs([lindex $r 1]) [lindex $r 0]}
foreach {signal x} $exits {lappend xs($signal) $x}
set spans {}
foreach signal [array names xs] {
    set sorted [lsort -real $xs($signal)]
    lappend spans [list [lindex $sorted 0] [lindex $sorted end] $signal]
}
set ends {}
foreach span [lsort -real -index 0 [lsort -index 2 $spans]] {
    lassign $span lo hi signal
    set k 0
    while {$k < [llength $ends] && [lindex $ends $k] > $lo - 0.9} {incr k}
    if {$k == [llength $ends]} {lappend ends $hi} else {lset ends $k $hi}
    set band($signal) [expr {$ybp + 6.0 + 0.8 * $k}]
    hwire metal3 $band($signal) [expr {$lo - 0.2}] [expr {$hi + 0.2}]
}
set ybn [expr {$ybp + 6.0 + 0.8 * ([llength $ends] - 1) + 1.0}]
puts "mode band: [llength $ends] tracks, NMOS row at $ybn"

foreach {kind name cx w nf gates cols} $cells {
    if {$kind eq "p"} {
        pmos $name $cx [expr {$ybp + $w / 2.0}] $w 0.13 $nf
        set near top
        set far bottom
    } else {
        nmos $name $cx [expr {$ybn + $w / 2.0}] $w 0.13 $nf
        set near bottom
        set far top
    }
    foreach {j signal side} $gates {
        set x [ltab $cx $nf $j $side]
        if {$j eq "all"} {set j1 0; set j2 [expr {$nf - 1}]} else {set j1 $j; set j2 $j}
        switch $side {
            left {foreach s {top bottom} {gatebar $name $s [expr {$x - 0.16}] [expr {[finger $name $j2] + 0.13}]}}
            right {foreach s {top bottom} {gatebar $name $s [expr {[finger $name $j1] - 0.13}] [expr {$x + 0.16}]}}
            default {padfill $name $far $j}
        }
        rise $x [gatetab $name $near $x] $band($signal)
    }
    foreach {i signal} $cols {
        set x [col $name $i]
        switch -- $signal {
            - {}
            VDD {drain $name $i [expr {$ybp - 1.0}]}
            VSS {
                drain $name $i [expr {$ybn + 3.15}]
                via 1 $x [expr {$ybn + 3.15}]
            }
            default {
                drain $name $i $band($signal) 0.3
                via 2 $x $band($signal)
            }
        }
    }
}

# VDD bus and well tie under the PMOS, substrate tie over the NMOS
rect metal2 -2.6 [expr {$ybp - 1.9}] 58.8 [expr {$ybp - 0.8}]
rect metal1 -0.6 [expr {$ybp - 1.9}] 58.8 [expr {$ybp - 0.85}]
welltie -0.5 [expr {$ybp - 1.15}] 58.7 [expr {$ybp - 0.9}]
rect via1 -0.5 [expr {$ybp - 1.8}] 58.7 [expr {$ybp - 1.6}]
subtie -0.5 [expr {$ybn + 3.0}] 59.0 [expr {$ybn + 3.3}]
rect metal1 -5.5 [expr {$ybn + 3.0}] -0.5 [expr {$ybn + 3.3}]

# PIN PULL-DOWNS
# The two long devices lie above the NMOS tie with their gates on one Metal1 row from the VDD
# strap. Each drain is stacked up to Metal4 and drops to its track, and the STEP and EN pins sit
# on the stacks at the top edge.
set ypd [expr {$ybn + 3.975}]
nmos xmks [expr {$xstep - 5.19}] $ypd 0.15 10 1 {polycov 90}
nmos xmke [expr {$xen - 5.19}] $ypd 0.15 10 1 {polycov 90}
foreach d {xmks xmke} {
    set cx [lindex $::dev($d) 0]
    foreach i {0 1} {
        set x [col $d $i]
        rect metal1 [expr {$x - 0.15}] [expr {$ypd - 0.2}] [expr {$x + 0.15}] [expr {$ypd + 0.2}] ;# M1.d
    }
    drain $d 0 [expr {$ybn + 3.15}]
    via 1 [col $d 0] [expr {$ybn + 3.15}]
    set x [col $d 1]
    rect metal2 [expr {$x - 0.2}] [expr {$ypd - 0.2}] [expr {$x + 0.2}] [expr {$ypd + 0.2}]
    stack $x $ypd 2 4
    rect metal1 [expr {$cx - 0.3}] [expr {[top $d] + 0.15}] [expr {$cx + 0.3}] [expr {[top $d] + 0.7}]
}
set ypdg [expr {[top xmke] + 0.6}]
hwire metal1 $ypdg -2.45 [expr {[lindex $::dev(xmke) 0] + 0.3}] 0.2
via 1 -2.3 $ypdg

# SPINES
lappend ys(PG) $band(PG)
lappend ys(SW2) $band(SW2)
lappend ys(IBF) $band(IBF)
foreach {n x} $spines {spine $x $ys($n)}
spine 44.0 [list $rf(VB1) $chb(VB1) $band(VB1)]
spine 62.5 [list $rf(VB2) $band(VB2)]
spine 63.5 [list $rf(CG2) $band(CG2)]
spine $xen [list $chb(EN) $band(EN) $ypd]
spine $xstep [list $band(STEP) $ypd]

# Cascode gates and the shunt switch's gate come down from the band to the pair.
spine [col xm3 11] [list $ycgb $ycgt $band(CGB)]
spine [col xm3 27] [list $ycgb $ycgt $band(CGA)]
spine $xcg1 [list $ycg1 $band(CG1)]
vwire metal4 -4.2 [expr {$ysh - 0.25}] [expr {$band(SHUNT) + 0.25}] 0.5
via 3 -4.2 $band(SHUNT)

# Supplies: VDD strap on Metal2 down the left side, VSS spine on Metal1 beside it
rect metal2 -2.6 21.5 -2.0 [expr {$ypdg + 0.25}]
via 2 -2.3 $rf(VDD)
rect metal1 -5.5 -7.6 -5.0 [expr {$ybn + 3.3}]

# PORTS
pin D metal2 20.0 18.4
pin G1 metal1 23.19 8.0
pin G2 metal1 23.69 6.75
pin S metal2 18.0 3.9
pin CG1 metal1 $xcg1 [expr {[mid xm3] - 0.6}]
pin CGA metal3 [col xm3 29] $ycgt
pin CGB metal3 [col xm3 9] $ycgt
pin CGF metal3 -0.6 $band(CGF)
pin SHB metal2 4.0 -5.75
pin VB1 metal3 70.0 $chb(VB1)
pin VB2 metal3 50.0 $rf(VB2)
pin IBF metal3 61.0 $chb(IBF)
pin CG2 metal3 50.0 $rf(CG2)
pin IREF metal1 4.34 29.22
pin MODE metal3 -0.6 $band(MODE)
pin STEP metal2 $xstep $ypd
pin EN metal2 $xen $ypd
pin VDD metal2 -2.3 40.0
pin VSS metal1 -5.25 50.0

select top cell
puts "lna_core bbox [box values]"
writeall force
gds write lna_core
quit -noprompt

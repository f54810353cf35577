# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_buffer.tcl
# Coordinates are in um. Each row's nets run on Metal3 tracks over the row, rows are joined by
# Metal4, and every pin comes out on Metal3 at the edge of the cell (VSS on Metal1).

source layout/common.tcl
file mkdir build/layout
cd build/layout
load lna_buffer -force
units microns
box values 0 0 0 0
set left -6.0 ;# cell edge, where the pins sit

# ROWS
# The footers and the sink are rows of 38 fingers and the follower a row of 34, each with its
# replica at the right end beside a tie-off finger and a dummy at both ends. Columns from the left:
# a dummy, the array, the tie-off, the replica, a dummy. The rows' right ends line up, so the
# footers and the sink reach further left than the follower.
# The sink and the follower take no Metal2 along their columns. Each column is lifted by one
# via at the end that faces its track, so OUT's Metal2 never runs beside VDD's or FOOT's over
# the channel.
proc orow {name x0 cy w l nf} {
    set cx [expr {$x0 + $nf * ($l + 0.38) / 2.0}]
    dev $name sg13_lv_nmos $cx $cy [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0]
    set ::dev($name) [list $cx $cy $w $l $nf]
    set ::stub($name) 1
}

nrow xmf 7.96 2.0 4 0.13 38
orow xm6 -3.52 9.4 6 0.5 38
orow xm5 6.0 17.365 5.33 0.13 34

# Tracks over each row, one a net
proc track {name y cols {width 0.4} {x1 {}} {x2 {}}} {
    set xs {}
    foreach i $cols {
        set x [col $name $i]
        if {[info exists ::stub($name)]} {rfdrain $name $i $y}
        via 2 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    if {$x1 eq ""} {set x1 [expr {[lindex $xs 0] - 0.15}]}
    if {$x2 eq ""} {set x2 [expr {[lindex $xs end] + 0.15}]}
    hwire metal3 $y $x1 $x2 $width
}

proc odd {from to} {set r {}; for {set i $from} {$i <= $to} {incr i 2} {lappend r $i}; return $r}

# Footer row: FOOT on odd columns to 29, VSS on even columns,
# FOOTS on 31 to 35, then the tie-off to VSS, MF6R and its dummy on F6R.
track xmf 0.65 [odd 2 36] 0.9 6.8 28.15
track xmf 1.75 [concat 0 [odd 1 29]] 0.6
track xmf 2.75 {31 33 35} 0.6
track xmf 3.55 {37 38} 0.4 {} 28.41

# Sink row: FOOT on odd columns to 29, OUT on even columns to 34, FOOTS on 31 to 35, the tie-off,
# M6R from F6R to R6 and its dummy on R6.
track xm6 6.85 [concat 0 [odd 1 29]] 0.6
track xm6 7.85 {31 33 35} 0.6
track xm6 8.85 {36} 0.4 27.91
track xm6 10.4 {37 38} 0.4
track xm6 11.4 [odd 2 34] 1.0

# Follower row: OUT on odd columns to 31, VDD on even columns, the tie-off, M5R from R6 to IBF
# and its dummy on IBF.
track xm5 15.2 [concat 0 [odd 1 31]] 0.8 $left
track xm5 16.2 {32} 0.4 {} 29.55
track xm5 17.2 {33 34} 0.4 {} 33.2
track xm5 19.3 [odd 2 30] 1.0 $left [expr {[finger xm5 32] + 0.15}]

# Metal4 between the rows
foreach x {11.0 14.0 17.0 20.0} {spine $x {1.75 6.85}} ;# FOOT
foreach x {24.5 25.5} {spine $x {2.75 7.85}} ;# FOOTS
spine [col xm6 36] {3.55 8.85} ;# F6R
foreach x {8.0 11.0 14.0 17.0 20.0} {spine $x {11.4 15.2}} ;# OUT
spine 29.3 {10.4 16.2} ;# R6

# GATES
# Every array's gates are contacted at both ends. The tie-offs drop to the substrate ties on
# Metal1, and each replica's gate takes a stack at the free end.
foreach side {top bottom} {
    gatepads xm5 $side 1 30
    gatepads xm6 $side 1 34
    gatepads xmf $side 1 29
    gatepads xmf $side 30 34
    dummytie xm5 0 $side
    dummytie xm5 33 $side
    foreach name {xm6 xmf} {
        dummytie $name 0 $side
        dummytie $name 37 $side
    }
}
padfill xm5 bottom 31
padfill xm5 bottom 32
padfill xm6 top 35
padfill xm6 top 36
padfill xmf top 35
padfill xmf bottom 36
gatepads xm5 top 31 31
gatepads xm5 top 32 32
gatepads xm6 bottom 35 35
gatepads xm6 bottom 36 36
gatepads xmf bottom 35 35
gatepads xmf top 36 36

# Tie-offs to VSS
set x [finger xm5 31]
rect metal1 [expr {$x - 0.13}] [expr {[top xm5] + 0.70}] [expr {$x + 0.13}] 21.05
set x [finger xm6 35]
rect metal1 [expr {$x - 0.13}] 5.35 [expr {$x + 0.13}] [expr {[bottom xm6] - 0.70}]
set x [finger xmf 35]
rect metal1 [expr {$x - 0.13}] -1.0 [expr {$x + 0.13}] [expr {[bottom xmf] - 0.70}]

# IN on the follower's lower gate row
set yin [expr {[bottom xm5] - 0.42}]
foreach j {5 15 25} {stack [finger xm5 $j] $yin 1 3}
hwire metal3 $yin $left [expr {[finger xm5 25] + 0.15}] 0.3

# M5R's gate on VDD
set x [finger xm5 32]
stack $x [expr {[top xm5] + 0.42}] 1 3
vwire metal3 $x 19.3 [expr {[top xm5] + 0.57}]

# Sink gate on the sink's upper gate row, out to Rf and Cf
set ysg [expr {[top xm6] + 0.42}]
foreach j {5 17 29} {stack [finger xm6 $j] $ysg 1 3}
hwire metal3 $ysg [expr {[finger xm6 5] - 0.15}] 54.75 0.3

# VBF to M6R from below
set yvbf [expr {[bottom xm6] - 0.42}]
stack [finger xm6 36] $yvbf 1 3
hwire metal3 $yvbf [expr {[finger xm6 36] - 0.15}] 39.45 0.3

# EN on the footers' upper gate row, SINKON on the lower
set yen [expr {[top xmf] + 0.42}]
foreach j {5 17 36} {stack [finger xmf $j] $yen 1 3}
hwire metal3 $yen $left [expr {[finger xmf 36] + 0.15}] 0.3
set ysk [expr {[bottom xmf] - 0.42}]
stack [finger xmf 32] $ysk 1 3
hwire metal3 $ysk $left [expr {[finger xmf 32] + 0.15}] 0.3

# SUBSTRATE TIES
# One tie under each row and one over the follower, joined on Metal1 at the left edge. The
# footers' VSS track comes down to the lowest tie at both ends of its row.
subtie 6.95 -1.3 28.6 -1.0
rect metal1 $left -1.3 [expr {76.0 - 19.0}] -1.0
subtie -4.0 5.05 30.5 5.35
rect metal1 $left 5.05 30.5 5.35
subtie -4.0 13.4 30.5 13.7
rect metal1 $left 13.4 30.5 13.7
subtie 5.0 21.05 24.5 21.35
rect metal1 $left 21.05 53.0 21.35
rect metal1 $left -1.3 [expr {$left + 0.5}] 21.35
foreach x {6.95 28.0} {
    stack $x 0.65 1 3
    rect metal1 [expr {$x - 0.15}] -1.0 [expr {$x + 0.15}] 0.65
}

# LEVEL SHIFT AND BIAS FILTER
# Fifteen straight rppd pieces of 20 um: RU from IBF down to VBF, RL from VBF to VSS, then Rf.
# RU and RL are joined alternately at the bottom and the top, so VBF lies at the bottom between
# the fifth and the sixth piece.
set rcy 10.0
set rtop [expr {$rcy + 10.2}]
set rbot [expr {$rcy - 10.2}]
for {set k 0} {$k < 15} {incr k} {
    set xr($k) [expr {33.0 + 1.4 * $k}]
    rppd xr$k $xr($k) $rcy 0.5 20
}
for {set k 0} {$k < 13} {incr k} {
    set x1 [expr {$xr($k) - 0.23}]
    set x2 [expr {$xr([expr {$k + 1}]) + 0.23}]
    if {$k % 2 == 0} {
        rect metal1 $x1 [expr {$rbot - 0.3}] $x2 [expr {$rbot + 0.04}]
    } else {
        rect metal1 $x1 [expr {$rtop - 0.04}] $x2 [expr {$rtop + 0.3}]
    }
}
set xvbf [expr {($xr(4) + $xr(5)) / 2.0}]

# IBF from the follower's track to the top of the first piece, and on to the top edge
stack $xr(0) [expr {$rtop + 0.1}] 1 3
vwire metal3 $xr(0) 17.0 29.75 0.4

# VBF: M6R's gate, the middle of the divider and the foot of Rf
stack $xvbf [expr {$rbot - 0.15}] 1 3
vwire metal3 39.3 [expr {$rbot - 0.15}] $yvbf 0.3
vwire metal3 39.3 -10.35 [expr {$rbot - 0.15}] 0.3
via 1 $xr(14) [expr {$rbot - 0.15}]
hwire metal2 [expr {$rbot - 0.15}] $xvbf $xr(14) 0.3

# RL's foot and Rf's top
set x $xr(13)
rect metal1 [expr {$x - 0.23}] [expr {$rtop - 0.04}] [expr {$x + 0.23}] 21.05
stack $xr(14) [expr {$rtop + 0.1}] 1 4
vwire metal4 $xr(14) $ysg [expr {$rtop + 0.35}] 0.5
via 3 $xr(14) $ysg

# CF
# Four units in two columns. Magic joins each column's plates, and the two columns are joined
# here. The top plate reaches Metal3 through a tab beside the cell's left edge.
dev xcf cap_cmim 76.0 10.0 {w 18.25 l 18.25 nx 2 ny 2}
select cell xcf
lassign [box values] cx1 cy1 cx2 cy2
select clear
set cxm [expr {($cx1 + $cx2) / 2.0}]
rect metal5 [expr {$cxm - 1.0}] [expr {$cy1 + 0.5}] [expr {$cxm + 1.0}] [expr {$cy2 - 0.5}]
rect metal6 [expr {$cxm - 2.5}] [expr {$cy1 + 0.5}] [expr {$cxm + 2.5}] [expr {$cy2 - 0.5}]

# Top plate on SINK_GATE
set ytab $ysg
rect metal6 53.6 [expr {$ytab - 0.9}] [expr {$cx1 + 2.0}] [expr {$ytab + 0.9}]
rect metal5 53.0 [expr {$ytab - 0.6}] 55.4 [expr {$ytab + 0.6}]
rect via5 54.3 [expr {$ytab - 0.31}] 54.92 [expr {$ytab + 0.31}]
stack 53.4 $ytab 3 5

# Bottom plate on VSS
stack [expr {$cx1 + 0.3}] -1.15 1 5

# PINS
pin IN metal3 [expr {$left + 0.2}] $yin
pin OUT metal3 [expr {$left + 0.2}] 15.2
pin VDD metal3 [expr {$left + 0.2}] 19.3
pin EN metal3 [expr {$left + 0.2}] $yen
pin SINKON metal3 [expr {$left + 0.2}] $ysk
pin VSS metal1 [expr {$left + 0.25}] 10.0
pin IBF metal3 $xr(0) 29.55
pin VBF metal3 39.3 -10.15

select top cell
puts "lna_buffer bbox [box values]"
writeall force
gds write lna_buffer
quit -noprompt

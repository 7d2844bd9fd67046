set out build/layout
file mkdir $out
drc off
load bunlo_core -silent
box 0 0 0 0

# DRAWING HELPERS
# Coordinates are in um and snapped to the 5 nm grid.

proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.38; square m3 $x $y 0.4; square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.4; square m4 $x $y 0.5; square via3 $x $y 0.32 }
proc mcon {x y} { square li $x $y 0.29; square m1 $x $y 0.29; square viali $x $y 0.17 }

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Places a kit device with the lower left of its guard ring at (x, y) and
# records its centre, width and length.
proc device {name type x y args} {
    global dev
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args nf 1
    set w [dict get $args w]
    set l [dict get $args l]
    if {[string match *pfet* $type]} { set pad 0.32; set ring 0.83 } else { set pad 0.275; set ring 0.785 }
    set halfw [expr {$l / 2.0 + 0.715}]
    set halfh [expr {$w / 2.0 + $ring}]
    set dev($name) [dict create cx [expr {$x + $halfw}] cy [expr {$y + $halfh}] \
        w $w l $l pad $pad halfw $halfw halfh $halfh]
}

proc at {name key} { global dev; return [dict get $dev($name) $key] }

# stripe x of the left (source) and right (drain) contacts, gate pad y
proc sx {name} { expr {[at $name cx] - [at $name l] / 2.0 - 0.145} }
proc dx {name} { expr {[at $name cx] + [at $name l] / 2.0 + 0.145} }
proc gy {name side} {
    expr {[at $name cy] + $side * ([at $name w] / 2.0 + [at $name pad])}
}

# Ties the left contact to the device's own guard ring in local interconnect.
proc tiering {name} {
    set y [at $name cy]
    rect li [expr {[at $name cx] - [at $name halfw] - 0.085}] [expr {$y - 0.1}] [sx $name] [expr {$y + 0.1}]
}
proc tieringright {name} {
    set y [at $name cy]
    rect li [dx $name] [expr {$y - 0.1}] [expr {[at $name cx] + [at $name halfw] + 0.085}] [expr {$y + 0.1}]
}

# Widens a gate pad that nothing else joins, to meet the metal1 minimum area
proc padup {name side} {
    set x [at $name cx]
    set y [gy $name $side]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

# A stub runs in metal2 from a via1 on a device contact to a via2 on a track.
proc stub {x y track} {
    global tracky
    via1 $x $y
    vwire m2 $x $y $tracky($track) 0.2
    via2 $x $tracky($track)
}

# Substrate tap ring of width 0.17 on the given outer box
proc ptapring {x1 y1 x2 y2} {
    set t 0.17
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $t}] $x1 [expr {$y2 - $t}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$x2 - $t}] $y1 $x2 $y2] {
        rect psubdiff $a $b $c $d
        rect li $a $b $c $d
    }
    set e 0.48
    rect psubdiffcont [expr {$x1 + $e}] $y1 [expr {$x2 - $e}] [expr {$y1 + $t}]
    rect psubdiffcont [expr {$x1 + $e}] [expr {$y2 - $t}] [expr {$x2 - $e}] $y2
    rect psubdiffcont $x1 [expr {$y1 + $e}] [expr {$x1 + $t}] [expr {$y2 - $e}]
    rect psubdiffcont [expr {$x2 - $t}] [expr {$y1 + $e}] $x2 [expr {$y2 - $e}]
}

# CHANNEL TRACKS
# One metal3 track a net, 0.8 um apart, between the NMOS row and the VIN well.
set order {SW DRV IBN VSS WE VBU WP VB NA ND ISNS G NW VIN}
set k 0
foreach net $order {
    set tracky($net) [expr {7.0 + 0.8 * $k}]
    incr k
}

# WELL THRESHOLD RESISTOR
# Eight 0.35/167.4 units sharing their rings, chained bottom and top in turn so
# that both ends (SW and VSS) come out at the bottom.
set rpitch 1.48
for {set i 1} {$i <= 8} {incr i} {
    set x [expr {($i - 1) * $rpitch}]
    box [um $x] [um 1.0] [um $x] [um 1.0]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xwellres$i w 0.35 l 167.4 nx 1
    set rx($i) [expr {$x + 0.74}]
}
set rbottom 2.6
set rtop 172.1
foreach {a b y} [list 2 3 $rbottom 4 5 $rbottom 6 7 $rbottom 1 2 $rtop 3 4 $rtop 5 6 $rtop 7 8 $rtop] {
    hwire m1 [expr {$rx($a) - 0.125}] [expr {$rx($b) + 0.125}] $y 0.5
}
stub $rx(1) $rbottom SW
stub $rx(8) $rbottom VSS

# NMOS ROW
# Every contact is taken up to its track. Sources on VSS are tied to their own
# ring, which ties the substrate to VSS.
set y0 1.0
set x 17.0
set gap 0.6
foreach {name w l} {xwellcopy 0.5 1 xpullref 0.42 4 xwellref 0.9 4 xwellexcess 1 2
                     xwelldown 2 2 xclampsink 0.42 8 xclampref 3 4 xclamp 30 4} {
    device $name sky130_fd_pr__nfet_01v8_lvt $x $y0 w $w l $l
    set x [expr {$x + 2 * [at $name halfw] + $gap}]
}
foreach {name s g d} {xwellcopy SW DRV WP xpullref VSS IBN VBU xwellref VSS IBN WE
                      xwellexcess VSS WE WE xwelldown VSS WE ND xclampsink VSS IBN NA
                      xclampref NA VB VB} {
    stub [sx $name] [at $name cy] $s
    stub [at $name cx] [gy $name 1] $g
    stub [dx $name] [at $name cy] $d
    if {$s eq "VSS"} { tiering $name }
}

# The clamp follower stands 31 um tall beside the row and is reached from its
# lower end, over its own body.
set ybottom [expr {[at xclamp cy] - 15.0 + 0.3}]
stub [sx xclamp] $ybottom NW
stub [at xclamp cx] [gy xclamp -1] VB
stub [dx xclamp] $ybottom VIN

# VIN WELL
# Drive replica: 20 units of 4.5/0.18 in series from G to VIN, each drain tied
# to the next source across the shared ring. The gates share the lower bar.
set ya 18.4
for {set i 1} {$i <= 20} {incr i} {
    device xreplica$i sky130_fd_pr__pfet_01v8 [expr {17.0 + 1.61 * ($i - 1)}] $ya w 4.5 l 0.18
}
proc chain {prefix count} {
    set cy [at ${prefix}1 cy]
    for {set i 1} {$i < $count} {incr i} {
        set j [expr {$i + 1}]
        hwire m1 [expr {[dx $prefix$i] - 0.115}] [expr {[sx $prefix$j] + 0.115}] $cy 0.3
    }
    set bar [gy ${prefix}1 -1]
    rect m1 [expr {[at ${prefix}1 cx] - 0.145}] [expr {$bar - 0.115}] \
        [expr {[at $prefix$count cx] + 0.145}] [expr {$bar + 0.115}]
    tieringright $prefix$count
    for {set i 1} {$i <= $count} {incr i} { padup $prefix$i 1 }
}
chain xreplica 20
set bar [gy xreplica1 -1]
set w1 [at xreplica1 w]
rect m1 [expr {[sx xreplica1] - 0.115}] [expr {$bar - 0.115}] [expr {[sx xreplica1] + 0.115}] \
    [expr {[at xreplica1 cy] - $w1 / 2.0 + 0.1}]
stub [at xreplica1 cx] $bar G
stub [dx xreplica20] [expr {[at xreplica20 cy] - $w1 / 2.0 + 0.3}] VIN

# Sense copy: 4 units of 3.5/0.18 in series from ISNS to VIN
set yb 25.16
for {set i 1} {$i <= 4} {incr i} {
    device xsense$i sky130_fd_pr__pfet_01v8 [expr {18.4 + 1.61 * ($i - 1)}] $yb w 3.5 l 0.18
}
chain xsense 4
stub [sx xsense1] [at xsense1 cy] ISNS
stub [at xsense3 cx] [gy xsense3 -1] G
stub [dx xsense4] [expr {[at xsense4 cy] - 1.75 + 0.3}] VIN

# Well pull-up, clamp feed and well pull-down mirror, reached from below
set x [expr {18.4 + 4 * 1.61 + 0.45}]
foreach {name type w l s g d} {
    xpulldiode sky130_fd_pr__pfet_01v8 4 4 VIN VBU VBU
    xpullup sky130_fd_pr__pfet_01v8 4 4 VIN VBU NW
    xclampfeed sky130_fd_pr__pfet_01v8 1 4 VIN VBU VB
    xwelldiode sky130_fd_pr__pfet_01v8_lvt 2 1 VIN WP WP
    xwellmirror sky130_fd_pr__pfet_01v8_lvt 2 1 VIN WP WE} {
    device $name $type $x $yb w $w l $l
    set x [expr {$x + 2 * [at $name halfw] + 0.45}]
    set y [expr {[at $name cy] - $w / 2.0 + 0.3}]
    stub [sx $name] $y $s
    stub [at $name cx] [gy $name -1] $g
    stub [dx $name] $y $d
}
rect nwell 16.73 18.13 49.47 31.09

# LEFT TRUNKS
# Metal2 risers from the channel up to the pass array's level
set trunkx(ND) 12.9
set trunkx(NA) 13.7
set trunkx(NW) 14.5
set trunkx(G) 15.3
set trunkx(VIN) 16.1
proc trunk {net ytop {top 1}} {
    global trunkx tracky
    vwire m2 $trunkx($net) $tracky($net) $ytop 0.3
    via2 $trunkx($net) $tracky($net)
    if {$top} { via2 $trunkx($net) $ytop }
}

# PASS ARRAY
# Two rows of nine 12/0.18 units in one NW well, sharing rings: seven pass units
# with a dummy at each end of a row. Both rows share one gate bar in the middle.
set ax 23.9
set ay 32.8
for {set r 0} {$r < 2} {incr r} {
    for {set c 0} {$c < 9} {incr c} {
        set name pass_${r}_$c
        device $name sky130_fd_pr__pfet_01v8 [expr {$ax + 1.61 * $c}] [expr {$ay + 13.66 * $r}] w 12 l 0.18
    }
}
for {set c 1} {$c <= 7} {incr c} {
    padup pass_0_$c -1
    padup pass_1_$c 1
}
set ymid [expr {$ay + 13.66}]
rect m1 [expr {[at pass_0_1 cx] - 0.145}] [expr {$ymid - 0.625}] [expr {[at pass_0_7 cx] + 0.145}] [expr {$ymid + 0.625}]

# dummies: drain, source and gate on the ring, so on NW
foreach name {pass_0_0 pass_0_8 pass_1_0 pass_1_8} {
    set cx [at $name cx]
    set cy [at $name cy]
    rect m1 [expr {$cx - 0.355}] [expr {$cy - 6.435}] [expr {$cx + 0.355}] [expr {$cy + 6.435}]
    rect li [expr {$cx - 0.165}] [expr {$cy + 6.235}] [expr {$cx + 0.165}] [expr {$cy + 6.915}]
    rect li [expr {$cx - 0.165}] [expr {$cy - 6.915}] [expr {$cx + 0.165}] [expr {$cy - 6.235}]
}

# VIN on the upper strap of each row, VOUT on the lower
set voutx 40.45
for {set r 0} {$r < 2} {incr r} {
    set cy [at pass_${r}_0 cy]
    set yin [expr {$cy + 3.0}]
    set yout [expr {$cy - 3.0}]
    hwire m2 [expr {$trunkx(VIN) - 0.15}] [expr {[sx pass_${r}_7] + 0.16}] $yin 1.0
    hwire m2 [expr {[dx pass_${r}_1] - 0.16}] [expr {$voutx + 0.3}] $yout 1.0
    for {set c 1} {$c <= 7} {incr c} {
        via1 [sx pass_${r}_$c] $yin
        via1 [dx pass_${r}_$c] $yout
    }
}
set yvin1 [expr {[at pass_1_0 cy] + 3.0}]
vwire m2 $voutx [expr {[at pass_0_0 cy] - 3.5}] [expr {[at pass_1_0 cy] - 2.5}] 0.6
pin VOUT m2 [expr {$voutx - 0.3}] [expr {[at pass_0_0 cy] - 3.5}] [expr {$voutx + 0.3}] [expr {[at pass_1_0 cy] - 2.5}]

# G leaves the middle bar in metal3
set gx [at pass_0_4 cx]
via1 $gx $ymid
hwire m2 [expr {$gx - 0.85}] [expr {$gx + 0.16}] $ymid 0.38
via2 [expr {$gx - 0.85}] $ymid
hwire m3 $trunkx(G) [expr {$gx - 0.65}] $ymid 0.4
trunk G $ymid

# NW leaves the left dummy of the lower row in metal3
set nwx [at pass_0_0 cx]
set nwy [expr {[at pass_0_0 cy] + 0.6}]
via1 $nwx [at pass_0_0 cy]
vwire m2 $nwx [at pass_0_0 cy] $nwy 0.38
via2 $nwx $nwy
hwire m3 $trunkx(NW) $nwx $nwy 0.4
trunk NW $nwy

# G-gated well pull-down: in the NW well, source and body on NW, gate on the
# metal3 G line that passes under its lower gate pad
set wgx 20.9
set wgy [expr {$ymid + 1.32 - 1.83}]
device xwellgate sky130_fd_pr__pfet_01v8_lvt $wgx $wgy w 2 l 1
tiering xwellgate
set gpx [at xwellgate cx]
via1 $gpx $ymid
hwire m2 [expr {$gpx - 0.5}] $gpx $ymid 0.38
via2 [expr {$gpx - 0.5}] $ymid
set ndy [expr {[at xwellgate cy] + 0.6}]
via1 [dx xwellgate] [at xwellgate cy]
vwire m2 [dx xwellgate] [at xwellgate cy] $ndy 0.38
via2 [dx xwellgate] $ndy
hwire m3 $trunkx(ND) [dx xwellgate] $ndy 0.4
trunk ND $ndy

# its ring joins the array's in local interconnect, so its source reaches NW in metal
rect li [expr {$wgx + 2.43 - 0.1}] [expr {[at xwellgate cy] - 0.18}] [expr {$ax + 0.1}] [expr {[at xwellgate cy] + 0.18}]
rect nwell 20.6 32.5 38.7 60.42

# CLAMP JUNCTION REPLICA
# One pass unit in its own well (NA), source and gate on the lower row's VIN
# strap and drain on its VOUT strap, so it copies both junctions of a unit
device xjunction sky130_fd_pr__pfet_01v8 17.3 $ay w 12 l 0.18
set jx [at xjunction cx]
set jy [at xjunction cy]
set jpad [gy xjunction 1]
rect m1 [expr {[sx xjunction] - 0.145}] [expr {$jy + 5.6}] [expr {[sx xjunction] + 0.145}] [expr {$jpad + 0.115}]
rect m1 [expr {[sx xjunction] - 0.145}] [expr {$jpad - 0.115}] [expr {$jx + 0.145}] [expr {$jpad + 0.115}]
padup xjunction -1
via1 [sx xjunction] [expr {$jy + 3.0}]
via1 [dx xjunction] [expr {$jy - 3.0}]
hwire m2 [expr {[dx xjunction] - 0.16}] [expr {[dx pass_0_1] + 0.16}] [expr {$jy - 3.0}] 1.0
set nay [expr {$jy + 1.5}]
set ringx [expr {$jx - 0.805}]
mcon $ringx $nay
hwire m1 16.6 [expr {$ringx + 0.145}] $nay 0.32
via1 16.76 $nay
vwire m2 16.76 $nay [expr {$nay + 0.5}] 0.38
via2 16.76 [expr {$nay + 0.5}]
hwire m3 $trunkx(NA) 16.76 [expr {$nay + 0.5}] 0.4
trunk NA [expr {$nay + 0.5}]
trunk VIN [expr {$yvin1 + 0.5}] 0

# substrate guard ring around the NW well
ptapring 19.775 31.72 39.47 61.19

# WELL CAPACITOR
# Four 30 by 30 um plates in a column right of the array. Their bottom plates
# (VIN) share one metal3 sheet and their top plates (NW) one metal4 bar, which
# drops over the clamp follower to the NW track.
set mx 41.5
set my 34.0
for {set i 1} {$i <= 4} {incr i} {
    box [um $mx] [um [expr {$my + 32.0 * ($i - 1)}]] [um $mx] [um [expr {$my + 32.0 * ($i - 1)}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcwell$i w 30 l 30
}
set capx [expr {$mx + 15.93}]
set capvin 66.5
rect m3 $mx $my [expr {$mx + 31.86}] [expr {$my + 32.0 * 3 + 30.4}]
rect m4 [expr {$capx - 3.0}] [expr {$tracky(NW) - 0.3}] [expr {$capx + 3.0}] [expr {$my + 32.0 * 3 + 15.0}]
via3 $capx $tracky(NW)
vwire m3 $capvin [expr {$tracky(VIN) - 0.2}] [expr {$my + 0.5}] 0.6

# TRACKS
# Each spans its stubs, trunks and port label.
foreach {net x1 x2} [list \
    SW $rx(1) [sx xwellcopy] \
    DRV [at xwellcopy cx] 20.0 \
    IBN [at xpullref cx] [at xclampsink cx] \
    VSS $rx(8) [sx xclampsink] \
    WE [dx xwellref] [dx xwellmirror] \
    VBU [dx xpullref] [at xclampfeed cx] \
    WP [dx xwellcopy] [at xwellmirror cx] \
    VB [dx xclampfeed] [at xclamp cx] \
    NA $trunkx(NA) [sx xclampref] \
    ND $trunkx(ND) [dx xwelldown] \
    ISNS [sx xsense1] 21.0 \
    G $trunkx(G) [at xsense3 cx] \
    NW $trunkx(NW) $capx \
    VIN $trunkx(VIN) $capvin] {
    hwire m3 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $tracky($net) 0.4
}

# PORTS AND WELL LABELS
foreach {net x1 x2} {DRV 19.0 20.0 IBN 23.5 24.5 VSS 12.0 13.0 ISNS 20.0 21.0 G 20.0 21.0 VIN 50.0 51.0} {
    pin $net m3 $x1 [expr {$tracky($net) - 0.2}] $x2 [expr {$tracky($net) + 0.2}]
}
box [um 40.0] [um [expr {$tracky(NW) - 0.2}]] [um 41.0] [um [expr {$tracky(NW) + 0.2}]]
label NW c m3
box [um 40.0] [um [expr {$tracky(NA) - 0.2}]] [um 41.0] [um [expr {$tracky(NA) + 0.2}]]
label NA c m3

# OUTPUT
select top cell
set bbox [box values]
puts [format "bunlo_core: %.2f x %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
gds write $out/bunlo_core.gds
quit -noprompt

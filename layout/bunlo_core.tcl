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

# Names from prefix$first to prefix$last, counting up or down
proc units {prefix first last} {
    set step [expr {$last >= $first ? 1 : -1}]
    set names {}
    for {set i $first} {$i != $last + $step} {incr i $step} { lappend names $prefix$i }
    return $names
}

# Joins the lower gate pads of a row of devices, given left to right
proc gatebar {names} {
    set first [lindex $names 0]
    set y [gy $first -1]
    rect m1 [expr {[at $first cx] - 0.145}] [expr {$y - 0.115}] \
        [expr {[at [lindex $names end] cx] + 0.145}] [expr {$y + 0.115}]
}

# Ties the contact at x to the device's lower gate pad
proc diode {name x} {
    set y [gy $name -1]
    set cx [at $name cx]
    rect m1 [expr {min($x, $cx) - 0.115}] [expr {$y - 0.115}] [expr {max($x, $cx) + 0.115}] [expr {$y + 0.115}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] \
        [expr {[at $name cy] - [at $name w] / 2.0 + 0.1}]
}

# Series units of a row, given left to right: each right contact joins the next
# unit's left contact across the shared ring, and the lower gate pads share a bar.
proc chain {names} {
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        hwire m1 [expr {[dx $a] - 0.115}] [expr {[sx $b] + 0.115}] [at $a cy] 0.3
    }
    gatebar $names
    foreach name $names { padup $name 1 }
}

# CHANNEL TRACKS
# One metal3 track a net, 0.8 um apart, between the NMOS row and the VIN well.
set order {FC SW DRV IBN VSS STEER WE NA WP FLOOR G NW ISNS VIN}
set k 0
foreach net $order {
    set tracky($net) [expr {7.0 + 0.8 * $k}]
    incr k
}

# RESISTOR BANK
# The well pull-up (twelve 0.35/167.4 units), the well threshold (eight) and the
# floor detector's degeneration (two of 0.35/202.89) share their rings in one row.
# Each chain turns at the top and the bottom in turn, so both its ends come out at
# the bottom. The long units have no contacts on their left side, where their ring
# would overlap the shorter ring's contacts.
set rpitch 1.48
set rbottom 2.6
set i 0
foreach {prefix count l options} {xpullup 12 167.4 {} xwellres 8 167.4 {} xfloorres 2 202.89 {glc 0}} {
    for {set k 1} {$k <= $count} {incr k} {
        set x [expr {$i * $rpitch}]
        box [um $x] [um 1.0] [um $x] [um 1.0]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $prefix$k w 0.35 l $l nx 1 {*}$options
        set rx($prefix$k) [expr {$x + 0.74}]
        incr i
    }
    set rtop [expr {$l + 4.7}]
    for {set k 1} {$k < $count} {incr k} {
        set y [expr {$k % 2 ? $rtop : $rbottom}]
        hwire m1 [expr {$rx($prefix$k) - 0.125}] [expr {$rx($prefix[expr {$k + 1}]) + 0.125}] $y 0.5
    }
}
foreach {name net} {xpullup1 NW xpullup12 VIN xwellres1 SW xwellres8 VSS xfloorres1 FC xfloorres2 VSS} {
    stub $rx($name) $rbottom $net
}

# NMOS ROW
# Every contact is taken up to its track. Sources on VSS are tied to their own
# ring, which ties the substrate to VSS. The steering units share their rings.
set y0 1.0
set x 37.7
foreach {name w l gap} {xwellcopy 0.5 1 0.6 xfloorcap 5 4 0.6 xfloordetect 1 4 0.6
                         xwellref 1.05 4 0.6 xwellexcess 1 2 0.6 xwelldown 2 2 0.6
                         xsteerclamp1 10 1 0 xsteerwell 10 1 0 xsteerclamp2 10 1 0.6
                         xclampsink 0.42 8 0} {
    device $name sky130_fd_pr__nfet_01v8_lvt $x $y0 w $w l $l
    set x [expr {$x + 2 * [at $name halfw] + $gap}]
}
foreach {name s g d} {xwellcopy SW DRV WP xfloorcap FC IBN FLOOR xfloordetect G IBN -
                      xwellref VSS IBN WE xwellexcess VSS WE WE xwelldown VSS WE STEER
                      xsteerclamp1 VIN NA STEER xsteerwell STEER NW NW xsteerclamp2 STEER NA VIN
                      xclampsink VSS IBN NA} {
    stub [sx $name] [at $name cy] $s
    stub [at $name cx] [gy $name 1] $g
    if {$d ne "-"} { stub [dx $name] [at $name cy] $d }
    if {$s eq "VSS"} { tiering $name }
}

# VIN WELL
# Drive replica: 20 units of 4.5/0.18 in series from G to VIN. The floor
# detector's replica copy, 40 more units, fills the two rows above it and turns
# at the right end. The gate bars of the three rows are all G.
set xa 37.7
set ya 18.4
set rowh 6.16
for {set i 1} {$i <= 20} {incr i} {
    set x [expr {$xa + 1.61 * ($i - 1)}]
    device xreplica$i sky130_fd_pr__pfet_01v8 $x $ya w 4.5 l 0.18
    device xfloorsense$i sky130_fd_pr__pfet_01v8 $x [expr {$ya + $rowh}] w 4.5 l 0.18
    device xfloorsense[expr {41 - $i}] sky130_fd_pr__pfet_01v8 $x [expr {$ya + 2 * $rowh}] w 4.5 l 0.18
}
chain [units xreplica 1 20]
chain [units xfloorsense 1 20]
chain [units xfloorsense 40 21]
diode xreplica1 [sx xreplica1]
tieringright xreplica20
tiering xfloorsense40
stub [dx xreplica20] [expr {[at xreplica20 cy] - 2.25 + 0.3}] VIN
via1 [dx xfloorsense20] [at xfloorsense20 cy]
via1 [dx xfloorsense21] [at xfloorsense21 cy]
vwire m2 [dx xfloorsense20] [at xfloorsense20 cy] [at xfloorsense21 cy] 0.2

# G riser over the ring between columns 6 and 7, in line with the detector's source
set column [sx xfloordetect]
via1 $column [gy xfloorsense1 -1]
via1 $column [gy xfloorsense40 -1]
vwire m2 $column [gy xreplica1 -1] [gy xfloorsense40 -1] 0.2
stub $column [gy xreplica1 -1] G

# Floor detector diode and its four assist units, on top of the copy. FLOOR
# comes down the left column and takes the copy's first unit on the way.
set ydetector [expr {$ya + 3 * $rowh}]
set x $xa
foreach name {xfloorassist1 xfloorassist2 xfloorassist3 xfloorassist4 xfloordiode} {
    device $name sky130_fd_pr__pfet_01v8 $x $ydetector w 1 l 4 gbc 0
    tieringright $name
    set x [expr {$x + 2 * [at $name halfw]}]
}
gatebar {xfloorassist1 xfloorassist2 xfloorassist3 xfloorassist4 xfloordiode}
diode xfloordiode [sx xfloordiode]
set yfloor [at xfloorassist1 cy]
foreach name {xfloorassist2 xfloorassist3 xfloorassist4} { via1 [sx $name] $yfloor }
hwire m2 [sx xfloorassist1] [sx xfloorassist4] $yfloor 0.2
via1 [sx xfloorsense1] [at xfloorsense1 cy]
stub [sx xfloorassist1] $yfloor FLOOR

# FD runs straight up from the detector's drain to the diode's gate bar
set column [dx xfloordetect]
via1 $column [at xfloordetect cy]
via1 $column [gy xfloordiode -1]
vwire m2 $column [at xfloordetect cy] [gy xfloordiode -1] 0.2

# Sense copy: 4 units of 3.5/0.18 in series from ISNS to VIN
set x [expr {$xa + 20 * 1.61 + 0.45}]
for {set i 1} {$i <= 4} {incr i} {
    device xsense$i sky130_fd_pr__pfet_01v8 [expr {$x + 1.61 * ($i - 1)}] $ya w 3.5 l 0.18
}
chain [units xsense 1 4]
tieringright xsense4
stub [sx xsense1] [at xsense1 cy] ISNS
stub [at xsense3 cx] [gy xsense3 -1] G
stub [dx xsense4] [expr {[at xsense4 cy] - 1.75 + 0.3}] VIN

# Well pull-down mirror and floor switch, sharing their rings, reached from
# below. The switch's drain joins the diode's across the ring.
set x [expr {$x + 4 * 1.61 + 0.45}]
device xwellmirror sky130_fd_pr__pfet_01v8_lvt $x $ya w 5 l 2
device xwelldiode sky130_fd_pr__pfet_01v8_lvt [expr {$x + 3.43}] $ya w 5 l 2
device xfloorswitch sky130_fd_pr__pfet_01v8 [expr {$x + 6.86}] $ya w 1 l 0.5 glc 0
tieringright xwellmirror
tiering xwelldiode
tieringright xfloorswitch
gatebar {xwellmirror xwelldiode}
diode xwelldiode [dx xwelldiode]
hwire m1 [expr {[dx xwelldiode] - 0.115}] [expr {[sx xfloorswitch] + 0.115}] [at xfloorswitch cy] 0.3
set y [expr {[at xwellmirror cy] - 2.5 + 0.3}]
stub [sx xwellmirror] $y WE
stub [at xwellmirror cx] [gy xwellmirror -1] WP
stub [sx xwelldiode] $y VIN
stub [at xfloorswitch cx] [gy xfloorswitch -1] FLOOR
rect nwell 37.43 18.13 86.3 39.81

# LEFT TRUNKS
# Metal2 risers from the channel up to the pass array's level
set trunkx(NA) 34.4
set trunkx(NW) 35.2
set trunkx(G) 36.0
set trunkx(VIN) 36.8
proc trunk {net ytop {top 1}} {
    global trunkx tracky
    vwire m2 $trunkx($net) $tracky($net) $ytop 0.3
    via2 $trunkx($net) $tracky($net)
    if {$top} { via2 $trunkx($net) $ytop }
}

# PASS ARRAY
# Two rows of nine 12/0.18 units in one NW well, sharing rings: seven pass units
# with a dummy at each end of a row. Both rows share one gate bar in the middle.
set ax 41.6
set ay 41.6
for {set r 0} {$r < 2} {incr r} {
    for {set c 0} {$c < 9} {incr c} {
        set name pass_${r}_$c
        device $name sky130_fd_pr__pfet_01v8 [expr {$ax + 1.61 * $c}] [expr {$ay + 13.66 * $r}] w 12 l 0.18
    }
}
rect nwell [expr {$ax - 0.3}] [expr {$ay - 0.3}] [expr {$ax + 14.8}] [expr {$ay + 27.62}]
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
set voutx [expr {$ax + 16.55}]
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

# CLAMP JUNCTION REPLICA
# One pass unit in its own well (NA), source and gate on the lower row's VIN
# strap and drain on its VOUT strap, so it copies both junctions of a unit
device xjunction sky130_fd_pr__pfet_01v8 38.0 $ay w 12 l 0.18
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
set nax [expr {$ringx - 0.54}]
mcon $ringx $nay
hwire m1 [expr {$ringx - 0.7}] [expr {$ringx + 0.145}] $nay 0.32
via1 $nax $nay
vwire m2 $nax $nay [expr {$nay + 0.5}] 0.38
via2 $nax [expr {$nay + 0.5}]
hwire m3 $trunkx(NA) $nax [expr {$nay + 0.5}] 0.4
trunk NA [expr {$nay + 0.5}]
trunk VIN [expr {$yvin1 + 0.5}] 0

# substrate guard ring around the NW well
ptapring [expr {$ax - 1.1}] [expr {$ay - 1.08}] [expr {$ax + 15.57}] [expr {$ay + 28.39}]

# WELL CAPACITOR
# Four 30 by 30 um plates in a column right of the array. Their bottom plates
# (VIN) share one metal3 sheet and their top plates (NWC) one metal4 bar.
set mx [expr {$ax + 17.6}]
set my [expr {$ay + 1.2}]
for {set i 1} {$i <= 4} {incr i} {
    box [um $mx] [um [expr {$my + 32.0 * ($i - 1)}]] [um $mx] [um [expr {$my + 32.0 * ($i - 1)}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcwell$i w 30 l 30
}
set capx [expr {$mx + 15.93}]
set capvin [expr {$mx + 25.0}]
rect m3 $mx $my [expr {$mx + 31.86}] [expr {$my + 32.0 * 3 + 30.4}]
rect m4 [expr {$capx - 3.0}] [expr {$my + 15.0}] [expr {$capx + 3.0}] [expr {$my + 32.0 * 3 + 15.0}]
vwire m3 $capvin [expr {$tracky(VIN) - 0.2}] [expr {$my + 0.5}] 0.6

# WELL ZERO
# One 0.35/49.3 unit stands above the pass array. Its lower end takes NW from the
# upper left dummy's ring in metal2; its upper end rises in metal2 to the gap
# between the third and fourth plates, where a metal4 wire joins the plates' bar.
set zx 44.0
set zy 72.0
set zl 49.3
box [um $zx] [um $zy] [um $zx] [um $zy]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xwellzero w 0.35 l $zl nx 1
set zcx [expr {$zx + 0.74}]
set zbottom [expr {$zy + 1.6}]
set ztop [expr {$zy + $zl + 3.7}]
set dummyx [at pass_1_0 cx]
set dummytop [expr {[at pass_1_0 cy] + 6.1}]
via1 $dummyx $dummytop
vwire m2 $dummyx $dummytop [expr {$zbottom + 0.1}] 0.3
hwire m2 [expr {$dummyx - 0.15}] $zcx $zbottom 0.3
via1 $zcx $zbottom
set gapy [expr {$my + 32.0 * 3 - 1.0}]
via1 $zcx $ztop
vwire m2 $zcx $ztop $gapy 0.3
via2 $zcx $gapy
square m3 $zcx $gapy 0.6
via3 $zcx $gapy
hwire m4 [expr {$zcx - 0.25}] $capx $gapy 0.5

# TRACKS
# Each spans its stubs, trunks and port label.
foreach {net x1 x2} [list \
    FC $rx(xfloorres1) [sx xfloorcap] \
    SW $rx(xwellres1) [sx xwellcopy] \
    DRV [at xwellcopy cx] 40.0 \
    IBN [at xfloorcap cx] [at xclampsink cx] \
    VSS $rx(xwellres8) [sx xclampsink] \
    STEER [dx xwelldown] [sx xsteerclamp2] \
    WE [dx xwellref] [sx xwellmirror] \
    NA $trunkx(NA) [dx xclampsink] \
    WP [dx xwellcopy] [at xwellmirror cx] \
    FLOOR [sx xfloorassist1] [at xfloorswitch cx] \
    G $trunkx(G) [at xsense3 cx] \
    NW $rx(xpullup1) [dx xsteerwell] \
    ISNS [sx xsense1] 72.0 \
    VIN $rx(xpullup12) $capvin] {
    hwire m3 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $tracky($net) 0.4
}

# PORTS AND WELL LABELS
foreach {net x1 x2} {DRV 39.0 40.0 IBN 44.0 45.0 VSS 30.0 31.0 ISNS 71.0 72.0 G 40.0 41.0 VIN 80.0 81.0} {
    pin $net m3 $x1 [expr {$tracky($net) - 0.2}] $x2 [expr {$tracky($net) + 0.2}]
}
box [um 60.0] [um [expr {$tracky(NW) - 0.2}]] [um 61.0] [um [expr {$tracky(NW) + 0.2}]]
label NW c m3
box [um 60.0] [um [expr {$tracky(NA) - 0.2}]] [um 61.0] [um [expr {$tracky(NA) + 0.2}]]
label NA c m3

# OUTPUT
select top cell
set bbox [box values]
puts [format "bunlo_core: %.2f x %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
gds write $out/bunlo_core.gds
quit -noprompt

# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/antil_core.tcl

# bank, bit 0 first: units, switch fingers, finger width and unit side in um.
# the lower bits have larger units because every bit node carries about the same
# fixed parasitic, which takes a larger share of a small bit
set bank_units        {1 2 4 8 16 32}
set bank_fingers      {1 1 2 4 8 16}
set bank_finger_width {5.5 11 11 11 11 11}
set bank_unit_side    {6.15 5.7 5.4 5.25 5.15 5.1}

# tail mirrors, units of the 4 um diode at L 0.5 um
set tail_fingers 30
set injection_tail_fingers 15

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

drc off
cellname create antil_core
load antil_core
units microns

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# one via with metal pads grown on both sides, on the 5 nm grid
proc via {level x y} {
    if {$level == 5} {
        rect m5 [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
        rect m6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
        rect via5 [expr {$x-0.45}] [expr {$y-0.45}] [expr {$x+0.45}] [expr {$y+0.45}]
        return
    }
    set upper [expr {$level + 1}]
    rect m$level [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m$upper [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via$level [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
}

proc label_port {name layer x y} {
    box $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# one cell per distinct generator call, placed by its origin
proc device {type args} {
    global device_cache
    set key "$type $args"
    if {[info exists device_cache($key)]} {return $device_cache($key)}
    box 0 0 0 0
    magic::gencell sg13g2::$type generated {*}$args
    select cell generated
    set name [lindex [lindex [what -list] 2] 0 1]
    delete
    set device_cache($key) $name
    return $name
}

proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

proc snap5 {v} {return [expr {round($v * 200.0) / 200.0}]}

# a row of nmos or pmos instances with straps on metal2: sources and drains below, gates above.
# each entry is {fingers width length gate even odd}, a dummy has all three nets equal.
# returns a dict from net to {y xleft xright} of its strap
proc mos_row {type x0 y0 entries below above {extend 0.8}} {
    set gap 1.0
    set x $x0
    set centres {}
    set wmax 0
    foreach entry $entries {
        lassign $entry nf w l gate even odd
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 0.3}]
        set cx [snap5 [expr {$x + $half}]]
        lappend centres $cx
        set x [expr {$cx + $half + $gap}]
        if {$w > $wmax} {set wmax $w}
    }
    set xend [expr {$x - $gap}]
    set straps [dict create]
    set ylo_row [expr {$y0 - $wmax / 2.0 - 0.095}]
    set yhi_row [expr {$y0 + $wmax / 2.0 - 0.095}]

    foreach entry $entries cx $centres {
        lassign $entry nf w l gate even odd
        set pitch [expr {$l + 0.38}]
        set cell [device $type w $w l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 \
                      viasrc 0 viadrn 0 viagate 0]
        place $cell $cx $y0
        set ylo [expr {$y0 - $w / 2.0 - 0.095}]
        set yhi [expr {$y0 + $w / 2.0 - 0.095}]
        set dummy [expr {$gate eq $even && $gate eq $odd}]

        # strips down to the straps
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [snap5 [expr {$cx + ($k - $nf / 2.0) * $pitch}]]
            set net [expr {$k % 2 ? $odd : $even}]
            set i [lsearch $below $net]
            if {$i >= 0} {
                set ys [expr {$ylo_row - 0.7 - 0.7 * $i}]
                rect m1 [expr {$sx-0.13}] [expr {$ys-0.2}] [expr {$sx+0.13}] [expr {$ylo+0.1}]
                rect via1 [expr {$sx-0.1}] [expr {$ys-0.1}] [expr {$sx+0.1}] [expr {$ys+0.1}]
            }
        }
        if {$dummy} {
            set x1 [expr {$cx - $nf * $pitch / 2.0 - 0.13}]
            rect m1 $x1 [expr {$yhi-0.1}] [expr {2 * $cx - $x1}] [expr {$yhi+0.3}]
        }

        # gate riser to its strap
        set j [lsearch $above $gate]
        if {$j >= 0} {
            set ys [expr {$yhi_row + 0.9 + 0.7 * $j}]
            rect m1 [expr {$cx-0.13}] [expr {$yhi+0.14}] [expr {$cx+0.13}] [expr {$ys+0.2}]
            rect via1 [expr {$cx-0.1}] [expr {$ys-0.1}] [expr {$cx+0.1}] [expr {$ys+0.1}]
        }
    }

    # straps, each one reaching further right so that its riser stands alone
    set ylo $ylo_row
    set yhi $yhi_row
    set i 0
    foreach net $below {
        set ys [expr {$ylo - 0.7 - 0.7 * $i}]
        set xr [expr {$xend + $extend + 0.8 * $i}]
        rect m2 [expr {$x0 - 0.2}] [expr {$ys-0.2}] [expr {$xr+0.2}] [expr {$ys+0.2}]
        dict set straps $net [list $ys $x0 $xr]
        incr i
    }
    set j 0
    foreach net $above {
        set ys [expr {$yhi + 0.9 + 0.7 * $j}]
        set xr [expr {$xend + $extend + 0.8 * ($i + $j)}]
        rect m2 [expr {$x0 - 0.2}] [expr {$ys-0.2}] [expr {$xr+0.2}] [expr {$ys+0.2}]
        if {[dict exists $straps $net]} {
            dict set straps "$net.gate" [list $ys $x0 $xr]
        } else {
            dict set straps $net [list $ys $x0 $xr]
        }
        incr j
    }
    dict set straps extent [list $x0 [expr {$ylo - 0.5 - 0.7 * [llength $below]}] $xend [expr {$yhi + 0.9 + 0.7 * [llength $above]}]]
    return $straps
}

# substrate or well tap strip with its metal1
proc tap {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1-0.07}] [expr {$y1-0.07}] [expr {$x2+0.07}] [expr {$y2+0.07}]
    rect m1 [expr {$x1-0.05}] [expr {$y1}] [expr {$x2+0.05}] [expr {$y2}]
}

# isolated p-well: deep n-well with a ring wide enough for NBL rules
proc isolated_well {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    sg13g2::deep_nwell_draw
    rect nwell $x1 $y1 [expr {$x1+0.8}] $y2
    rect nwell [expr {$x2-0.8}] $y1 $x2 $y2
    rect nwell $x1 $y1 $x2 [expr {$y1+0.8}]
    rect nwell $x1 [expr {$y2-0.8}] $x2 $y2
}

# rails of the upper region on metal4, one for each net
set rail_nets {vdd vss ibias nbias diode_src tail tail_src osc_en inj_tail inj_src inj_en
               inj_p inj_n rfin vinj vbank pwell pwell_inj tp tn}
set rail_y0 66.0
set rail_pitch 1.2
set i 0
foreach net $rail_nets {
    set rail($net) [expr {$rail_y0 + $i * $rail_pitch}]
    set rail_x($net) {}
    incr i
}

# a pin on metal2 rises on metal3 to its rail
proc tie {net x level} {
    global rail rail_x
    via $level $x $rail($net)
    lappend rail_x($net) $x
}

proc riser {net x y} {
    global rail
    via 2 $x $y
    rect m3 [expr {$x-0.15}] $y [expr {$x+0.15}] $rail($net)
    tie $net $x 3
}

proc strap_riser {straps net} {
    lassign [dict get $straps $net] ys xl xr
    set name [lindex [split $net .] 0]
    riser $name $xr $ys
}

# tank buses on TopMetal1 above the bank
set bus_y1 0.0
set bus_y2 4.0
rect m6 -62.0 $bus_y1 -1.5 $bus_y2
rect m6 1.5 $bus_y1 62.0 $bus_y2
label_port tp m6 -60.0 2.0
label_port tn m6 60.0 2.0

# tank buses up to their rails
foreach {net x} {tp -50.0 tn 22.0} {
    via 5 $x 2.0
    rect m5 [expr {$x-0.6}] 2.0 [expr {$x+0.6}] 6.0
    stack $x 6.0 3 5
    rect m3 [expr {$x-0.5}] 6.0 [expr {$x+0.5}] $rail($net)
    tie $net $x 3
}

# isolated p-well around a row, its tap along the bottom edge, tap strap out to a riser
proc well_around {straps net} {
    lassign [dict get $straps extent] ex1 ey1 ex2 ey2
    set well [list [expr {$ex1-4.0}] [expr {$ey1-3.0}] [expr {$ex2+6.5}] [expr {$ey2+2.5}]]
    isolated_well {*}$well
    tap [expr {$ex1-1.5}] [expr {$ey1-1.6}] [expr {$ex2}] [expr {$ey1-1.2}]
    rect m1 [expr {$ex2-0.4}] [expr {$ey1-1.6}] [expr {$ex2}] [expr {$ey1-0.6}]
    rect via1 [expr {$ex2-0.3}] [expr {$ey1-0.9}] [expr {$ex2-0.1}] [expr {$ey1-0.7}]
    rect m2 [expr {$ex2-0.4}] [expr {$ey1-1.0}] [expr {$ex2+5.0}] [expr {$ey1-0.6}]
    riser $net [expr {$ex2+4.8}] [expr {$ey1-0.8}]
    return $well
}

# cross-coupled pair, ABBA with dummies in its own well
set pair_y 16.0
set pair [list {2 5 0.13 tail tail tail} {6 5 0.13 tn tail tp} {6 5 0.13 tp tail tn} \
              {6 5 0.13 tp tail tn} {6 5 0.13 tn tail tp} {2 5 0.13 tail tail tail}]
set straps [mos_row sg13_lv_nmos -10.6 $pair_y $pair {tail tp tn} {tn tp}]
foreach net {tail tp tn tn.gate tp.gate} {strap_riser $straps $net}
set pair_well [well_around $straps pwell]

# injection pair, ABBA with dummies in its own well
set injection_y 38.0
set injection [list {2 5 0.13 inj_tail inj_tail inj_tail} {3 5 0.13 inj_p inj_tail tp} \
                   {3 5 0.13 inj_n inj_tail tn} {3 5 0.13 inj_n inj_tail tn} \
                   {3 5 0.13 inj_p inj_tail tp} {2 5 0.13 inj_tail inj_tail inj_tail}]
set straps [mos_row sg13_lv_nmos -40.0 $injection_y $injection {inj_tail tp tn} {inj_p inj_n}]
foreach net {inj_tail tp tn inj_p inj_n} {strap_riser $straps $net}
set injection_well [well_around $straps pwell_inj]

# deep n-well rings to vdd
foreach well [list $pair_well $injection_well] {
    lassign $well wx1 wy1 wx2 wy2
    rect m1 [expr {$wx2-0.2}] [expr {$wy2-3.0}] [expr {$wx2+1.0}] [expr {$wy2-2.0}]
    via 1 [expr {$wx2+0.6}] [expr {$wy2-2.5}]
    riser vdd [expr {$wx2+0.6}] [expr {$wy2-2.5}]
}

# tail, mirror diode and enables, in the substrate
set mirror [list {1 4 0.5 ibias diode_src ibias} {1 2 0.13 vdd vss diode_src}]
set straps [mos_row sg13_lv_nmos -170.0 16.0 $mirror {diode_src ibias vss} {ibias vdd}]
foreach net {diode_src ibias vss ibias.gate vdd} {strap_riser $straps $net}
set tail [list [list $tail_fingers 4 0.5 nbias tail_src tail]]
set straps [mos_row sg13_lv_nmos -160.0 20.0 $tail {tail_src tail} {nbias}]
foreach net {tail_src tail nbias} {strap_riser $straps $net}
set enable [list {6 10 0.13 osc_en vss tail_src}]
set straps [mos_row sg13_lv_nmos -128.0 40.0 $enable {vss tail_src} {osc_en}]
foreach net {vss tail_src osc_en} {strap_riser $straps $net}
set injection_tail [list [list $injection_tail_fingers 4 0.5 nbias inj_src inj_tail]]
set straps [mos_row sg13_lv_nmos -120.0 56.0 $injection_tail {inj_src inj_tail} {nbias}]
foreach net {inj_src inj_tail nbias} {strap_riser $straps $net}
set injection_enable [list {3 10 0.13 inj_en vss inj_src}]
set straps [mos_row sg13_lv_nmos -100.0 56.0 $injection_enable {vss inj_src} {inj_en}]
foreach net {vss inj_src inj_en} {strap_riser $straps $net}

# substrate taps of the left group
foreach y {9.0 29.0 46.8} {
    tap -171.0 $y -92.0 [expr {$y+0.4}]
    via 1 -92.3 [expr {$y+0.2}]
    riser vss -92.3 [expr {$y+0.2}]
}

# resistors of the upper region, first node at the top; rs2 and rs5 drawn straight at the bent length
set resistors {
    rf    19.2   ibias nbias
    rinp  19.2   inj_p vinj
    rinn  19.2   inj_n vinj
    rs1   14.4   vdd vinj
    rs2   33.93  vinj vbank
    rs3   10.9   vbank pwell
    rs4   10.6   pwell pwell_inj
    rs5   46.93  pwell_inj vss
}
set x 25.0
foreach {name length top bottom} $resistors {
    set cell [device rppd w 0.5 l $length bar 0 guard 0]
    set yc 33.0
    place $cell $x $yc
    set ytop [expr {$yc + $length / 2.0 + 0.28}]
    set ybottom [expr {$yc - $length / 2.0 - 0.28}]
    riser $top $x $ytop
    rect m2 [expr {$x-0.2}] [expr {$ybottom-0.2}] [expr {$x+1.4}] [expr {$ybottom+0.2}]
    riser $bottom [expr {$x+1.2}] $ybottom
    set x [expr {$x + 3.5}]
}
tap 24.0 6.0 [expr {$x-2.0}] 6.4
via 1 [expr {$x-2.3}] 6.2
rect m2 [expr {$x-2.5}] 6.0 [expr {$x-0.2}] 6.4
riser vss [expr {$x-0.4}] 6.2

# MIM capacitors over the rail channel, bottom plate tied down to its rail, top plate out on TopMetal1
set capacitors {
    cf    25.8  nbias vss
    cin   25.8  rfin inj_p
    cig   25.8  inj_n vss
    cvi   20.0  vinj vss
    cfix0 20.8  tp tn
    cfix1 20.8  tp tn
    cvb   20.0  vbank vss
    cvw   25.8  pwell vss
    cvwi  25.8  pwell_inj vss
}
set yc [expr {$rail_y0 + ([llength $rail_nets] - 1) * $rail_pitch / 2.0}]
set x -160.0
foreach {name size top bottom} $capacitors {
    set cell [device cap_cmim w $size l $size]
    set half [expr {$size / 2.0 + 0.6}]
    set cx [snap5 [expr {$x + $half}]]
    set cy [snap5 [expr {max($yc, $rail($bottom) + 1.0 - $half)}]]
    place $cell $cx $cy
    rect m6 [expr {$cx - $size/2.0}] [expr {$cy - $size/2.0}] [expr {$cx + $size/2.0}] [expr {$cy + $size/2.0}]
    tie $bottom [expr {$cx - $half + 1.0}] 4
    set island [expr {$cx + $half + 2.5}]
    rect m6 $cx [expr {$rail($top)-0.95}] $island [expr {$rail($top)+0.95}]
    via 5 $island $rail($top)
    tie $top $island 4
    set x [expr {$island + 2.5}]
}

# bank columns, p half left of the axis and n half mirrored, each bit in one column.
# every column's top plate strip is 5.1 um wide, so it lies inside the larger units too
set row_top -240.0
set row_pitch 16.0
foreach bit {0 1 2 3 4 5} units $bank_units side_length $bank_unit_side {
    set unit [device cap_cmim w $side_length l $side_length]
    set half [expr {$side_length / 2.0}]
    set xc [expr {6.0 + (5 - $bit) * 9.5}]
    set ybottom [expr {-8.5 - 7.0 * ($units - 1)}]
    set yrow [expr {$row_top - (5 - $bit) * $row_pitch}]
    foreach side {-1 1} {
        set x [expr {$side * $xc}]
        for {set i 0} {$i < $units} {incr i} {
            place $unit $x [expr {-8.5 - 7.0 * $i}]
        }
        rect m6 [expr {$x-2.55}] [expr {$ybottom-2.55}] [expr {$x+2.55}] $bus_y1
        set column_y($bit,$side) [list $x $ybottom $yrow $half]
    }
}

# switches, one row a bit, with their bias inverters to the right
foreach bit {0 1 2 3 4 5} fingers $bank_fingers finger_width $bank_finger_width {
    lassign $column_y($bit,-1) xp ybottom yrow half
    lassign $column_y($bit,1) xn
    set width [expr {$fingers * 0.51 + 0.6}]
    set x0 [snap5 [expr {-$width / 2.0}]]
    set straps [mos_row sg13_lv_nmos $x0 $yrow [list [list $fingers $finger_width 0.13 b$bit bank${bit}p bank${bit}n]] \
                    [list bank${bit}p bank${bit}n] [list b$bit]]
    lassign [dict get $straps bank${bit}p] yp
    lassign [dict get $straps bank${bit}n] yn
    lassign [dict get $straps b$bit] yg sx sxr

    # column bottom plates down to their straps
    set field_p [expr {-62.0 - 3.0 * $bit}]
    set field_n [expr {62.0 + 3.0 * $bit}]
    set plate [expr {$half + 0.6}]
    foreach x [list $xp $xn] ys [list $yp $yn] {
        rect m5 [expr {$x-$plate}] [expr {-8.5+$plate}] [expr {$x+$plate}] [expr {$ybottom-$plate}]
        rect m5 [expr {$x-0.6}] [expr {$ybottom-$plate}] [expr {$x+0.6}] $ys
    }
    rect m2 $field_p [expr {$yp-0.2}] $x0 [expr {$yp+0.2}]
    rect m2 $x0 [expr {$yn-0.2}] $field_n [expr {$yn+0.2}]
    stack $xp $yp 2 5
    stack $xn $yn 2 5

    # bias resistors hang below the switch rows
    set cell [device rppd w 0.5 l 96.73 bar 0 guard 0]
    set rtop [expr {-400.0 + 96.73 / 2.0 + 0.28}]
    set rbottom [expr {-400.0 - 96.73 / 2.0 - 0.28}]
    set ybias [expr {-451.0 - 1.0 * $bit}]
    foreach field [list $field_p $field_n] ys [list $yp $yn] {
        place $cell $field -400.0
        via 2 $field $ys
        rect m3 [expr {$field-0.15}] $rtop [expr {$field+0.15}] $ys
        via 2 $field $rtop
        rect m2 [expr {$field-0.2}] $ybias [expr {$field+0.2}] $rbottom
        via 2 $field $ybias
    }
    rect m3 $field_p [expr {$ybias-0.15}] [expr {88.0 + $bit}] [expr {$ybias+0.15}]

    # inverter, nmos at the row and pmos above it in its own n-well
    set straps_n [mos_row sg13_lv_nmos 104.0 $yrow {{1 0.5 0.13 gate vss bias}} {vss bias} {gate}]
    set straps_p [mos_row sg13_lv_pmos 104.0 [expr {$yrow + 5.0}] {{1 0.5 0.13 gate vbank bias}} {vbank bias} {gate}]
    rect nwell 102.5 [expr {$yrow + 2.7}] 107.5 [expr {$yrow + 8.0}]
    ntap 103.5 [expr {$yrow + 7.2}] 106.5 [expr {$yrow + 7.5}]

    # bias: strap ends joined, then down to the resistor bottoms
    set xb [expr {88.0 + $bit}]
    lassign [dict get $straps_n bias] y1 a1 r1
    lassign [dict get $straps_p bias] y2 a2 r2
    rect m2 $xb [expr {$y1-0.2}] 103.8 [expr {$y1+0.2}]
    rect m2 $r1 [expr {$y1-0.2}] 112.0 [expr {$y1+0.2}]
    rect m2 $r2 [expr {$y2-0.2}] 112.0 [expr {$y2+0.2}]
    via 2 112.0 $y1
    via 2 112.0 $y2
    rect m3 111.85 $y1 112.15 $y2
    via 2 $xb $y1
    rect m3 [expr {$xb-0.15}] $ybias [expr {$xb+0.15}] $y1
    via 2 $xb $ybias

    # gate: switch strap to both inverter gates
    lassign [dict get $straps_n gate] y3 a3 r3
    lassign [dict get $straps_p gate] y4 a4 r4
    rect m2 $sxr [expr {$yg-0.2}] 93.0 [expr {$yg+0.2}]
    rect m2 92.8 $y3 93.2 $yg
    rect m2 92.8 [expr {$y3-0.2}] 103.8 [expr {$y3+0.2}]
    rect m2 $r3 [expr {$y3-0.2}] 113.5 [expr {$y3+0.2}]
    rect m2 $r4 [expr {$y4-0.2}] 113.5 [expr {$y4+0.2}]
    via 2 113.5 $y3
    via 2 113.5 $y4
    rect m3 113.35 $y3 113.65 $y4
    label_port b$bit m2 [expr {$sxr + 2.0}] $yg

    # supplies from the verticals on metal5
    lassign [dict get $straps_n vss] y5 a5 r5
    lassign [dict get $straps_p vbank] y6 a6 r6
    rect m2 $r5 [expr {$y5-0.2}] 140.0 [expr {$y5+0.2}]
    stack 140.0 $y5 2 5
    rect m2 $r6 [expr {$y6-0.2}] 143.0 [expr {$y6+0.2}]
    stack 143.0 $y6 2 5
    via 1 105.0 [expr {$yrow + 7.35}]
    rect m2 105.0 [expr {$yrow + 7.15}] 146.0 [expr {$yrow + 7.55}]
    stack 146.0 [expr {$yrow + 7.35}] 2 5

    # substrate taps beside the switch and the inverter
    tap [expr {$x0 - 1.0}] [expr {$yrow - 8.5}] [expr {-$x0 + 1.0}] [expr {$yrow - 8.1}]
    stack [expr {-$x0 + 0.7}] [expr {$yrow - 8.3}] 1 4
    rect m4 [expr {-$x0 + 0.5}] [expr {$yrow - 8.5}] 140.0 [expr {$yrow - 8.1}]
    via 4 140.0 [expr {$yrow - 8.3}]
    tap 102.9 [expr {$yrow - 0.6}] 103.3 [expr {$yrow + 0.6}]
    rect m1 102.9 [expr {$yrow - 1.245}] 103.3 [expr {$yrow - 0.6}]
    via 1 103.1 [expr {$yrow - 1.045}]
    rect m2 102.9 [expr {$yrow - 1.245}] 104.0 [expr {$yrow - 0.845}]
}

# supplies of the lower region, down from the rails on metal5
foreach {net x} {vss 140.0 vbank 143.0 vdd 146.0} {
    tie $net $x 4
    rect m5 [expr {$x-0.6}] [expr {$row_top - 5 * $row_pitch - 10.0}] [expr {$x+0.6}] $rail($net)
}

# rails only as long as their ties
foreach net $rail_nets {
    set xs [lsort -real $rail_x($net)]
    set x1 [expr {[lindex $xs 0] - 0.5}]
    set x2 [expr {[lindex $xs end] + 0.5}]
    if {$net in {vdd vss ibias osc_en inj_en rfin}} {
        set x1 [expr {$x1 - 2.0}]
    }
    rect m4 $x1 [expr {$rail($net)-0.25}] $x2 [expr {$rail($net)+0.25}]
    if {$net in {vdd vss ibias osc_en inj_en rfin}} {
        label_port $net m4 [expr {$x1 + 0.5}] $rail($net)
    }
}

select top cell
writeall force
gds write antil_core.gds
quit -noprompt

set out build/layout
set devdir $out/cp_dev
file mkdir $devdir
units internal
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# Every coordinate below is in Magic internal units of 5 nm; U converts from um.
proc U {x} { return [expr {int(round($x * 200.0))}] }

# PAINT HELPERS
proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { set t $x0; set x0 $x1; set x1 $t }
    if {$y0 > $y1} { set t $y0; set y0 $y1; set y1 $t }
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    rect m2 [expr {$x-32}] [expr {$y-26}] [expr {$x+32}] [expr {$y+26}]
    rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}

proc via2 {x y} {
    rect m2 [expr {$x-38}] [expr {$y-38}] [expr {$x+38}] [expr {$y+38}]
    rect m3 [expr {$x-38}] [expr {$y-38}] [expr {$x+38}] [expr {$y+38}]
    rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}

proc via3 {x y} {
    rect m3 [expr {$x-38}] [expr {$y-38}] [expr {$x+38}] [expr {$y+38}]
    rect m4 [expr {$x-38}] [expr {$y-38}] [expr {$x+38}] [expr {$y+38}]
    rect via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
}

proc mcon {x y} {
    rect m1 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
    rect mcon [expr {$x-17}] [expr {$y-17}] [expr {$x+17}] [expr {$y+17}]
}

proc lmin {l} { return [tcl::mathfunc::min {*}$l] }
proc lmax {l} { return [tcl::mathfunc::max {*}$l] }

# DEVICE CELLS
# Each generated device is saved once and its contacts read back, so that the
# wiring follows the generator's own geometry.
proc readmag {file} {
    set f [open $file]; set text [read $f]; close $f
    set layer ""
    set geo [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend geo $layer [list $a $b $c $d]
        }
    }
    return $geo
}

proc extent {geo layers} {
    set xs {}; set ys {}
    foreach l $layers {
        if {[dict exists $geo $l]} {
            foreach r [dict get $geo $l] { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
        }
    }
    if {$xs eq ""} { return {} }
    return [list [lmin $xs] [lmin $ys] [lmax $xs] [lmax $ys]]
}

array set devcache {}
proc mkdev {type args} {
    global devcache devdir
    set key "$type $args"
    if {[info exists devcache($key)]} { return $devcache($key) }
    set c [magic::gencell_makecell sky130::$type {*}$args]
    cellname filepath $c $devdir
    load $c
    save
    load nahvel_cp
    set geo [readmag $devdir/$c.mag]
    set info [dict create cell $c geo $geo]
    # stripes: diffusion contact columns, left to right
    set stripes {}
    foreach l {pdiffc ndiffc} {
        if {[dict exists $geo $l]} {
            foreach r [dict get $geo $l] {
                lassign $r a b c d
                lappend stripes [list [expr {($a+$c)/2}] $b $d]
            }
        }
    }
    dict set info stripes [lsort -integer -index 0 $stripes]
    if {[dict exists $geo polycont]} { dict set info gates [dict get $geo polycont] }
    lassign [extent $geo {pdiff ndiff pdiffc ndiffc poly polycont xpolycontact ppolyres metal3}] x0 y0 x1 y1
    dict set info x0 $x0
    dict set info y0 $y0
    dict set info x1 $x1
    dict set info y1 $y1
    dict set info diff [extent $geo {pdiff ndiff}]
    dict set info nwell [extent $geo {nwell}]
    set devcache($key) $info
    return $info
}

proc place {info x y} {
    getcell [dict get $info cell] child 0 0 parent $x $y
}

# A device is {type W L nf gate source drain}, W its whole width. Its gates face the
# gate side: up in a plain row, down in a flipped one.
proc devinfo {d flip} {
    lassign $d type w l nf g s dr
    if {$l < 0.3 && $nf > 1} { error "$d: short gates alternate their contacts, use nf 1" }
    set fw [expr {double($w)/$nf}]
    if {$flip} { return [mkdev $type w $fw l $l nf $nf guard 0 topc 0 botc 1] }
    return [mkdev $type w $fw l $l nf $nf guard 0 topc 1 botc 0]
}

# Gate centre of a device from its left edge.
proc gateoffset {d flip} {
    set info [devinfo $d $flip]
    set xs {}
    foreach r [dict get $info gates] { lassign $r a b c d; lappend xs $a $c }
    return [expr {([lmin $xs] + [lmax $xs])/2 - [dict get $info x0]}]
}

# ROWS
# Devices side by side from x with their gates toward yg: a plain row hangs below yg, a
# flipped one stands above it. Each entry of gnets is a track of metal2 straps beyond the
# gates, and each entry of sdnets one beyond the sources and drains, nearest first; nets
# that share a track lie apart along it. Every contact drops to its strap on metal1. A gate
# whose net has no strap ends in a via stack at yg. "tap" leaves a well tap column tied to
# the supply strap; "gap N" leaves N units. Straps are kept as strap(row,net) {y x0 x1},
# gate straps as strap(row,gate,net).
proc trackof {tracks net} {
    set k 0
    foreach t $tracks {
        if {[lsearch -exact $t $net] >= 0} { return $k }
        incr k
    }
    return -1
}

# Inner nets are named once each, on a strap, so that the extracted netlist
# keeps the schematic's names.
set named {}
proc netlabel {net x y} {
    if {$net in $::named || $net in $::portnames} return
    lappend ::named $net
    box values $x [expr {$y-32}] [expr {$x+76}] [expr {$y+32}]
    label $net c m2
}

set gatedrops {}
proc packtracks {order spans} {
    set tracks {}
    set used {}
    foreach n $order {
        if {![dict exists $spans $n]} continue
        set xs [dict get $spans $n]
        set lo [expr {[lmin $xs] - 38}]; set hi [expr {[lmax $xs] + 38}]
        set k 0
        foreach t $used {
            if {$n in {vdd vss} && [llength $t] > 0} { incr k; continue }
            set free 1
            foreach seg $t { lassign $seg a b m; if {$m in {vdd vss} || ($lo < $b + 150 && $hi > $a - 150)} { set free 0; break } }
            if {$free} break
            incr k
        }
        if {$k == [llength $used]} { lappend used {}; lappend tracks {} }
        lset used $k [concat [lindex $used $k] [list [list $lo $hi $n]]]
        lset tracks $k [concat [lindex $tracks $k] [list $n]]
    }
    return $tracks
}

proc rowplace {x yg flip devs gnets} {
    set cursor $x
    set placed {}
    foreach d $devs {
        switch -- [lindex $d 0] {
            tap { lappend placed [list tap [expr {$cursor + 40}]]; incr cursor 282; continue }
            gap { incr cursor [lindex $d 1]; continue }
        }
        lassign $d type w l nf g s dr
        set info [devinfo $d $flip]
        set gys {}
        foreach r [dict get $info gates] { lassign $r a b c e; lappend gys $b $e }
        # A gate's drop across a shared track band keeps clear of the other row's drops.
        set k [trackof $gnets $g]
        if {$k >= 0} {
            set gs [expr {$yg + ($flip ? -1 : 1)*(110 + $k*150)}]
            set lo [expr {min($yg, $gs) - 32}]; set hi [expr {max($yg, $gs) + 32}]
            set off [expr {[gateoffset $d $flip]}]
            set clear 0
            while {!$clear} {
                set clear 1
                foreach o $::gatedrops {
                    lassign $o ox olo ohi on
                    if {$on ne $g && abs($ox - $cursor - $off) < 80 && $lo < $ohi && $hi > $olo} { set clear 0; incr cursor 20; break }
                }
            }
        }
        set cx [expr {$cursor - [dict get $info x0]}]
        if {$flip} { set cy [expr {$yg - [lmin $gys] + 80}] } else { set cy [expr {$yg - [lmax $gys] - 80}] }
        lappend placed [list dev $info $cx $cy $g $s $dr]
        set cursor [expr {$cx + [dict get $info x1] + 120}]
    }
    return [list $placed $cursor]
}

proc devrow {name x yg flip devs gnets sdnets {supply ""}} {
    lassign [rowplace $x $yg $flip $devs $gnets] placed cursor
    foreach p $placed {
        if {[lindex $p 0] eq "dev"} { lassign $p kind info cx cy; place $info $cx $cy }
    }

    # far side and well extent
    set ref [expr {$flip ? -1000000 : 1000000}]
    set ys {}
    set wells {}
    foreach p $placed {
        if {[lindex $p 0] ne "dev"} continue
        lassign $p kind info cx cy
        foreach st [dict get $info stripes] {
            if {$flip} { set ref [expr {max($ref, $cy + [lindex $st 2])}] } else { set ref [expr {min($ref, $cy + [lindex $st 1])}] }
        }
        lassign [dict get $info diff] a b c e
        lappend ys [expr {$cy + $b}] [expr {$cy + $e}]
        set nw [dict get $info nwell]
        if {$nw ne ""} {
            lassign $nw a b c e
            lappend wells [list [expr {$cx + $a}] [expr {$cy + $b}] [expr {$cx + $c}] [expr {$cy + $e}]]
            lappend ::rowwells($name) [lindex $wells end]
        }
    }
    set ref [expr {int($ref)}]
    set s [expr {$flip ? 1 : -1}]

    # drops to the straps
    array set xs {}
    array set gxs {}
    foreach p $placed {
        if {[lindex $p 0] ne "dev"} continue
        lassign $p kind info cx cy g src dr
        set i 0
        foreach st [dict get $info stripes] {
            set n [expr {$i % 2 ? $dr : $src}]
            incr i
            set k [trackof $sdnets $n]
            if {$k < 0} { error "row $name: no strap for $n" }
            set by [expr {$ref + $s*(110 + $k*150)}]
            set xc [expr {$cx + [lindex $st 0]}]
            if {$flip} {
                rect m1 [expr {$xc-23}] [expr {$cy + [lindex $st 2] - 10}] [expr {$xc+23}] $by
            } else {
                rect m1 [expr {$xc-23}] $by [expr {$xc+23}] [expr {$cy + [lindex $st 1] + 10}]
            }
            via1 $xc $by
            lappend xs($n) $xc
        }
        set gx [list]; set gy [list]
        foreach r [dict get $info gates] { lassign $r a b c e; lappend gx $a $c; lappend gy $b $e }
        set gx0 [expr {int($cx + [lmin $gx] - 12)}]; set gx1 [expr {int($cx + [lmax $gx] + 12)}]
        set gc [expr {($gx0 + $gx1)/2}]
        if {$flip} {
            rect m1 $gx0 $yg $gx1 [expr {int($cy + [lmax $gy] + 6)}]
        } else {
            rect m1 $gx0 [expr {int($cy + [lmin $gy] - 6)}] $gx1 $yg
        }
        set k [trackof $gnets $g]
        if {$k >= 0} {
            set gs [expr {$yg - $s*(110 + $k*150)}]
            set lo [expr {min($yg, $gs) - 32}]; set hi [expr {max($yg, $gs) + 32}]
            foreach o $::gatedrops {
                lassign $o ox olo ohi on
                if {$on ne $g && abs($ox - $gc) < 80 && $lo < $ohi && $hi > $olo} { error "row $name: the drop of $g at $gc meets another at $ox" }
            }
            lappend ::gatedrops [list $gc $lo $hi $g]
            rect m1 [expr {$gc-23}] [expr {min($yg, $gs)}] [expr {$gc+23}] [expr {max($yg, $gs)}]
            via1 $gc $gs
            lappend gxs($g) $gc
            set gyof($g) $gs
        } else {
            set gp [expr {$yg + $s*38}]
            via1 $gc $gp
            via2 $gc $gp
            lappend ::pads($name,$g) [list $gc $gp]
        }
    }

    # taps
    foreach p $placed {
        if {[lindex $p 0] ne "tap"} continue
        set tx [lindex $p 1]
        if {$supply eq ""} { error "row $name: a tap needs a supply strap" }
        set k [trackof $sdnets $supply]
        set by [expr {$ref + $s*(110 + $k*150)}]
        set y0 [lmin $ys]; set y1 [lmax $ys]
        if {$y1 - $y0 < 160} { set y0 [expr {($y0 + $y1)/2 - 80}]; set y1 [expr {$y0 + 160}] }
        if {$supply eq "vdd"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
        rect $diff $tx $y0 [expr {$tx + 82}] $y1
        rect $cont [expr {$tx + 24}] [expr {$y0 + 40}] [expr {$tx + 58}] [expr {$y1 - 40}]
        rect li [expr {$tx + 14}] [expr {min($y0, $by - 40)}] [expr {$tx + 68}] [expr {max($y1, $by + 40)}]
        mcon [expr {$tx + 41}] $by
        via1 [expr {$tx + 41}] $by
        lappend xs($supply) [expr {$tx + 41}]
        lappend wells [list [expr {$tx - 40}] [expr {$y0 - 40}] [expr {$tx + 122}] [expr {$y1 + 40}]]
    }
    if {$supply eq "vdd" && $wells ne ""} {
        set a {}; set b {}; set c {}; set e {}
        foreach w $wells { lassign $w p q r t; lappend a $p; lappend b $q; lappend c $r; lappend e $t }
        rect nwell [lmin $a] [lmin $b] [lmax $c] [lmax $e]
    }

    # straps
    foreach n [array names xs] {
        set y [expr {$ref + $s*(110 + [trackof $sdnets $n]*150)}]
        set x0 [expr {[lmin $xs($n)] - 38}]; set x1 [expr {[lmax $xs($n)] + 38}]
        rect m2 $x0 [expr {$y-32}] $x1 [expr {$y+32}]
        set ::strap($name,$n) [list $y $x0 $x1]
        netlabel $n $x0 $y
    }
    foreach n [array names gxs] {
        set y $gyof($n)
        set x0 [expr {[lmin $gxs($n)] - 38}]; set x1 [expr {[lmax $gxs($n)] + 38}]
        rect m2 $x0 [expr {$y-32}] $x1 [expr {$y+32}]
        set ::strap($name,gate,$n) [list $y $x0 $x1]
        netlabel $n $x0 $y
    }
    set ::rowx($name) [list $x $cursor]
    set ::rowfar($name) [expr {$ref + $s*(110 + ([llength $sdnets] - 1)*150 + 32)}]
    set ::rowgate($name) [expr {$yg - $s*(110 + ([llength $gnets] - 1)*150 + 32)}]
    if {[llength $gnets] == 0} { set ::rowgate($name) $yg }
    return $cursor
}

# STRAIGHT WIRES
# Whether a strap can run on to x without meeting another strap on its track.
proc strapfree {row net x} {
    lassign $::strap($row,$net) y x0 x1
    set a [expr {min($x0, $x - 38)}]; set b [expr {max($x1, $x + 38)}]
    foreach key [array names ::strap $row,*] {
        if {$key eq "$row,$net"} continue
        if {[llength [split [string range $key [string length $row,] end] ,]] != [llength [split $net ,]]} continue
        lassign $::strap($key) oy o0 o1
        if {$oy == $y && $a < $o1 + 100 && $b > $o0 - 100} { return 0 }
    }
    return 1
}

# A strap runs on to x along its own metal2 track; returns its height.
proc reach {row net x} {
    if {![strapfree $row $net $x]} { error "strap $net of $row cannot reach $x" }
    lassign $::strap($row,$net) y x0 x1
    if {$x - 38 < $x0} { rect m2 [expr {$x-38}] [expr {$y-32}] $x0 [expr {$y+32}]; set x0 [expr {$x-38}] }
    if {$x + 38 > $x1} { rect m2 $x1 [expr {$y-32}] [expr {$x+38}] [expr {$y+32}]; set x1 [expr {$x+38}] }
    set ::strap($row,$net) [list $y $x0 $x1]
    return $y
}

# Vertical metal3 between two heights, a via2 at each end.
proc drop3 {x y0 y1} {
    via2 $x $y0
    via2 $x $y1
    rect m3 [expr {$x-38}] [expr {min($y0,$y1)}] [expr {$x+38}] [expr {max($y0,$y1)}]
}

# Vertical metal4 between two heights, a via2 and via3 stack at each end.
proc drop4 {x y0 y1} {
    foreach y [list $y0 $y1] {
        via2 $x $y
        via3 $x $y
        rect m3 [expr {$x-50}] [expr {$y-50}] [expr {$x+50}] [expr {$y+50}]
    }
    rect m4 [expr {$x-38}] [expr {min($y0,$y1)}] [expr {$x+38}] [expr {max($y0,$y1)}]
}

# A net from one row's strap to another's at x, on metal4.
proc link {net x rowa rowb} {
    drop4 $x [reach $rowa $net $x] [reach $rowb $net $x]
}

# Horizontal metal4 at y from x0 to x1.
proc hwire4 {y x0 x1} { rect m4 [expr {min($x0,$x1)-38}] [expr {$y-38}] [expr {max($x0,$x1)+38}] [expr {$y+38}] }

# A net's column: one metal3 line at x through its straps in the rows given.
proc column {net x rows} {
    set ys {}
    foreach r $rows {
        set y [reach $r $net $x]
        via2 $x $y
        lappend ys $y
    }
    rect m3 [expr {$x-38}] [lmin $ys] [expr {$x+38}] [lmax $ys]
    lappend ::columns [list $x [expr {[lmin $ys] - 50}] [expr {[lmax $ys] + 50}]]
}

# A column for a net through the rows given, at the free x nearest the middle of its
# straps; columns keep 150 apart where their heights overlap.
set columns {}
proc autocolumn {net rows {lo ""} {hi ""}} {
    set xs {}; set ys {}
    foreach r $rows {
        lassign $::strap($r,$net) y x0 x1
        lappend xs [expr {$x0 + 38}] [expr {$x1 - 38}]
        lappend ys $y
    }
    set y0 [expr {[lmin $ys] - 50}]; set y1 [expr {[lmax $ys] + 50}]
    set mid [expr {([lmin $xs] + [lmax $xs])/2}]
    if {$lo eq ""} { set lo -1000000 }
    if {$hi eq ""} { set hi 1000000 }
    for {set d 0} {$d < 20000} {incr d 10} {
        foreach x [list [expr {$mid + $d}] [expr {$mid - $d}]] {
            if {$x < $lo || $x > $hi} continue
            set ok 1
            foreach r $rows { if {![strapfree $r $net $x]} { set ok 0 } }
            foreach c $::columns {
                lassign $c cx cy0 cy1
                if {abs($cx - $x) < 150 && $y0 < $cy1 && $y1 > $cy0} { set ok 0; break }
            }
            if {$ok} {
                column $net $x $rows
                return $x
            }
        }
    }
    set info {}
    foreach r $rows { lappend info "$r $::strap($r,$net)" }
    error "no room for a column of $net: $info"
}

# A net through several rows, one column between each pair of neighbouring rows.
proc chain {net rows} {
    set byy {}
    foreach r $rows { lappend byy [list [lindex $::strap($r,$net) 0] $r] }
    set byy [lsort -integer -index 0 $byy]
    for {set i 0} {$i < [llength $byy] - 1} {incr i} {
        autocolumn $net [list [lindex $byy $i 1] [lindex $byy [expr {$i+1}] 1]]
    }
}

# RESISTORS
# res_high_po W1 in series segments joined on metal1; both ends of an even string
# come out on one side. Bodies sit on the substrate (vss).
proc resistor {x yend side l nx na nb {w 1}} {
    if {$w < 0.69} { set kind sky130_fd_pr__res_high_po_0p35 } else { set kind sky130_fd_pr__res_high_po_0p69 }
    set info [mkdev $kind w $w wmax $w l $l nx $nx guard 0]
    set heads [lsort -integer -index 0 [dict get $info geo xpolycontact]]
    set cx [expr {$x - [dict get $info x0]}]
    if {$side eq "top"} { set cy [expr {$yend - [dict get $info y1]}] } else { set cy [expr {$yend - [dict get $info y0]}] }
    place $info $cx $cy
    set tops {}; set bots {}
    foreach h $heads {
        lassign $h a b c d
        set r [list [expr {$cx+$a}] [expr {$cy+$b}] [expr {$cx+$c}] [expr {$cy+$d}]]
        if {$b > 0} { lappend tops $r } else { lappend bots $r }
    }
    if {$side eq "top"} { set ends $tops; set joins [list $bots $tops] } else { set ends $bots; set joins [list $tops $bots] }
    for {set i 0} {$i < $nx - 1} {incr i} {
        set hs [lindex $joins [expr {$i % 2}]]
        lassign [lindex $hs $i] a b c d
        lassign [lindex $hs [expr {$i+1}]] a2 b2 c2 d2
        rect m1 $a [expr {$b + 20}] $c2 [expr {$d - 20}]
    }
    foreach h [list [lindex $ends 0] [lindex $ends end]] n [list $na $nb] {
        lassign $h hx0 hy0 hx1 hy1
        set hx [expr {($hx0 + $hx1)/2}]
        if {$side eq "top"} { set hy [expr {$hy1 - 80}]; set s bot } else { set hy [expr {$hy0 + 80}]; set s top }
        via1 $hx $hy
        lappend ::pads(res,$n) [list $hx $hy]
    }
    return [expr {$cx + [dict get $info x1]}]
}

# STEERING DRIVERS
# Three inverters from the detector's line to one switch gate, pmos on the vdd rail below,
# nmos under the vss rail above. The last stage is split in two columns. Every driver
# has the same output wire: from the foot of its last pmos drain straight down to the gate.
set drvsize {
    p {2 1 4 1.1 6 3}
    n {2 1 2 2 1.5 0.75}
}
proc driver {xo yd kind in mid1 mid2 out} {
    lassign [dict get $::drvsize $kind] pa na pb nb pc nc
    set cols [list [list $pa $na] [list $pb $nb] [list $pc $nc] [list $pc $nc]]
    set pitch 240
    set ynt [expr {$yd + 2260}]
    set ylink [expr {$yd + 1500}]
    set yvss [expr {$yd + 2438}]
    set ypv [expr {$yd + 170}]
    set ynv [expr {$ynt - 40}]
    set xc2 [expr {$xo - 44}]
    set i 0
    foreach c $cols {
        lassign $c wp wn
        set x [expr {$xc2 - (3 - $i)*$pitch}]
        set p [mkdev sky130_fd_pr__pfet_01v8 w $wp l 0.15 nf 1 guard 0 topc 1 botc 0]
        set n [mkdev sky130_fd_pr__nfet_01v8 w $wn l 0.15 nf 1 guard 0 topc 0 botc 1]
        set py [expr {$yd + 130 - [lindex [dict get $p diff] 1]}]
        set ny [expr {$ynt - [lindex [dict get $n diff] 3]}]
        place $p $x $py
        place $n $x $ny
        lassign [dict get $p stripes] ps pd
        lassign [dict get $n stripes] ns nd
        set xs [expr {$x + [lindex $ps 0]}]
        rect m1 [expr {$xs-23}] $yd [expr {$xs+23}] [expr {$py + [lindex $ps 1] + 10}]
        set xs [expr {$x + [lindex $ns 0]}]
        rect m1 [expr {$xs-23}] [expr {$ny + [lindex $ns 2] - 10}] [expr {$xs+23}] $yvss
        set xd [expr {$x + [lindex $pd 0]}]
        via1 $xd $ypv
        via1 $xd $ynv
        rect m2 [expr {$xd-32}] $ypv [expr {$xd+32}] $ynv
        lassign [lindex [dict get $p gates] 0] a b c d
        set g0 [expr {$py + $b - 6}]
        lassign [lindex [dict get $n gates] 0] a b c d
        set g1 [expr {$ny + $d + 6}]
        rect m1 [expr {$x-29}] $g0 [expr {$x+29}] $g1
        lappend xsl $x
        incr i
    }
    lassign $xsl xa xb xc1 xc2
    # input from the detector's track above
    set xi [expr {$xa - 124}]
    via1 $xi $ylink
    via2 $xi $ylink
    rect m1 [expr {$xi-26}] [expr {$ylink-29}] [expr {$xa+29}] [expr {$ylink+29}]
    lappend ::pads(drv,$in) [list $xi $ylink]
    # stage to stage
    foreach from [list $xa $xb] to [list $xb $xc2] {
        set xd [expr {$from + 44}]
        rect m2 [expr {$xd-32}] [expr {$ylink-26}] [expr {$from+156}] [expr {$ylink+26}]
        via1 [expr {$from+124}] $ylink
        rect m1 [expr {$from+98}] [expr {$ylink-29}] [expr {$to+29}] [expr {$ylink+29}]
    }
    rect m2 [expr {$xc1+44-32}] [expr {$ypv-26}] [expr {$xc2+44+32}] [expr {$ypv+26}]
    via2 $xo $ypv
    foreach n [list $mid1 $mid2 $out] x [list [expr {$xa+44}] [expr {$xb+44}] [expr {$xc1+44}]] {
        box values [expr {$x-32}] [expr {$ypv-26}] [expr {$x+32}] [expr {$ypv+26}]
        label $n c m2
    }
    return [list [expr {$xi - 38}] [expr {$xo + 120}]]
}

# SUPPLY RAILS
# metal1 rail over a tap strip from x0 to x1
proc rail {net y x0 x1} {
    if {$net eq "vdd"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    rect m1 $x0 [expr {$y - 48}] $x1 [expr {$y + 48}]
    rect $diff $x0 [expr {$y - 41}] $x1 [expr {$y + 41}]
    rect li $x0 [expr {$y - 30}] $x1 [expr {$y + 30}]
    rect $cont [expr {$x0 + 40}] [expr {$y - 17}] [expr {$x1 - 40}] [expr {$y + 17}]
    rect mcon [expr {$x0 + 40}] [expr {$y - 17}] [expr {$x1 - 40}] [expr {$y + 17}]
}

# CELL
cellname create nahvel_cp
load nahvel_cp

set portnames {vdd vss up upb dn dnb vctrl icp_in ibias trim0 trim1 trim2 trim3 en preset vmid}
set P sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt

set x0 [U 1.2]
set ycur 0

# UP SOURCES
# W48 L2 units as one finger each, mirrored about the row's centre. The gates face the
# core below; the drains' strap runs along the top.
set devs {}
foreach {g d u} {tap - - ug3 up_mid 4 ug2 up_mid 2 tap - - vbp up_mid 4 vbp pref 2 tap - - ug1 up_mid 1 ug0 up_mid 1
                 vbr vbr 1 ug1 up_mid 1 tap - - vbp pref 2 vbp up_mid 4 tap - - ug2 up_mid 2 ug3 up_mid 4 tap - -} {
    if {$g eq "tap"} { lappend devs tap; continue }
    lappend devs [list $P [expr {48*$u}] 2 $u $g vdd $d]
}
set upright [devrow up $x0 $ycur 1 $devs {vbr ug3 ug2 ug1 ug0 vbp} {vdd pref vbr up_mid} vdd]
set ycur $rowgate(up)

# STEERING CORE
# One switch half a slot, each with its driver straight above its gate. The up and down
# halves read alike from the left: switch halves of the cascode's own type, the cascode,
# then the other type. The detector's lines run above the drivers, mirrored about a vss
# track between the up and down pairs.
set k 0
foreach n {up upb vss dnb dn} {
    lappend lineys [expr {$ycur - 250 - $k*150}]
    if {![info exists liney($n)]} { set liney($n) [lindex $lineys end] }
    incr k
}
set yd [expr {[lindex $lineys end] - 135 - 2486}]
set yg [expr {$yd - 300}]
set band {
    uop {PL 16 0.35 2 uo_p vctrl up_common} p
    uip {PL 16 0.35 2 ui_p idle up_common} p
    upc {PL 48 0.5 6 vcp_g up_mid up_common} p
    uon {NL 5 0.15 1 uo_n vctrl up_common} n
    uin {NL 5 0.15 1 ui_n idle up_common} n
    don {NL 5 0.15 1 do_n vctrl dn_common} n
    din {NL 5 0.15 1 di_n idle dn_common} n
    dnc {N 24 0.5 3 vcn_g dn_mid dn_common} n
    dop {PL 16 0.35 2 do_p vctrl dn_common} p
    dip {PL 16 0.35 2 di_p idle dn_common} p
}
set drivers {
    uop {p up uo_p1 uo_p2} uip {p upb ui_p1 ui_p2} uon {n upb uo_n1 uo_n2} uin {n up ui_n1 ui_n2}
    don {n dnb do_n1 do_n2} din {n dn di_n1 di_n2} dop {p dn do_p1 do_p2} dip {p dnb di_p1 di_p2}
}
set xcore [expr {$x0 + 800}]
set cursor $xcore
set lastdrv [expr {$xcore - 200}]
set lastwell n
set devs {}
set drvat {}
foreach {key spec well} $band {
    lassign $spec t w l nf g s d
    set dev [list [set $t] $w $l $nf $g $s $d]
    set gateof($key) $g
    set from $cursor
    if {$well ne $lastwell} { incr cursor 200 }
    set sx $cursor
    set gx [expr {$sx + [gateoffset $dev 0]}]
    if {[dict exists $drivers $key]} {
        set want [expr {$lastdrv + 60 + 950}]
        if {$gx < $want} { set sx [expr {$sx + $want - $gx}]; set gx $want }
        set lastdrv [expr {$gx + 120}]
        lappend drvat $key $gx
    }
    lappend devs [list gap [expr {$sx - $from}]] $dev
    set info [devinfo $dev 0]
    set cursor [expr {$sx + [dict get $info x1] - [dict get $info x0] + 120}]
    if {$well eq "n"} { lappend devs tap; incr cursor 282 }
    set lastwell $well
}
set coreright [devrow core $xcore $yg 0 $devs {{vcp_g vcn_g}} {{up_common dn_common} vctrl vss idle {up_mid dn_mid}} vss]
set coreright [expr {max($coreright, $lastdrv) + 100}]
# vss runs the core's whole width between vctrl and idle
reach core vss $xcore
reach core vss [expr {$coreright - 100}]
foreach {key gx} $drvat {
    set g $gateof($key)
    lassign [dict get $drivers $key] kind in mid1 mid2
    driver $gx $yd $kind $in $mid1 $mid2 $g
    lassign [lindex $pads(core,$g) 0] px py
    rect m3 [expr {$px-38}] $py [expr {$px+38}] [expr {$yd + 170}]
}
rail vdd $yd $xcore $coreright
rail vss [expr {$yd + 2438}] $xcore $coreright
rect nwell [expr {$xcore - 200}] [expr {$yg - 70}] [expr {$coreright + 200}] [expr {$yd + 1560}]
foreach b $rowwells(core) {
    lassign $b a c e f
    rect nwell [expr {$a - 60}] [expr {$c - 60}] [expr {$e + 60}] [expr {$yg - 70}]
}

# detector lines, entering at the left edge
foreach n {up upb vss dnb dn} y $lineys {
    rect m2 0 [expr {$y - 32}] $coreright [expr {$y + 32}]
}
foreach n {up upb vss dnb dn} { set strap(lines,$n) [list $liney($n) 0 $coreright] }
foreach key [array names pads drv,*] {
    set n [lindex [split $key ,] 1]
    foreach p $pads($key) {
        lassign $p px py
        drop3 $px $py $liney($n)
    }
}
foreach n {up upb dn dnb} {
    box values 0 [expr {$liney($n)-32}] 120 [expr {$liney($n)+32}]
    label $n c m2
    port make
}
set ycur $rowfar(core)

# SOURCE SELECT
# The trim bits pick each unit group's gate: vbp or off (vdd) for the up sources, icp_in
# or off (vss) for the down sinks. The pmos row stands over the nmos one, and the two
# share the trim bits' gate tracks between them.
set trims {trim0 trimb0 trim1 trimb1 trim2 trimb2 trim3 trimb3}
set xsel [expr {$coreright + 300 + 5*150}]
set ygp [expr {$rowgate(up) - 300 - 1250 - 1500}]
set ygn [expr {$ygp - 220 - ([llength $trims] - 1)*150}]
set devs {}
foreach k {0 1 2 3} { lappend devs [list $P 0.42 0.15 1 trimb$k vbp ug$k] [list $P 0.42 0.15 1 trim$k ug$k vdd] }
lappend devs tap
foreach k {0 1 2 3} { lappend devs [list $P 0.42 0.15 1 trimb$k icp_in dg$k] }
set r1 [devrow psel $xsel $ygp 1 $devs $trims {{ug0 dg0} {ug1 dg1} {ug2 dg2} {ug3 dg3} {vbp icp_in} vdd} vdd]
set devs {}
foreach k {0 1 2 3} { lappend devs [list $N 0.42 0.15 1 trim$k vbp ug$k] }
lappend devs tap
foreach k {0 1 2 3} { lappend devs [list $N 0.42 0.15 1 trim$k icp_in dg$k] [list $N 0.42 0.15 1 trimb$k dg$k vss] }
set r2 [devrow nsel [expr {$xsel + 133}] $ygn 0 $devs [lreverse $trims] {{ug0 dg0} {ug1 dg1} {ug2 dg2} {ug3 dg3} {vbp icp_in} vss} vss]
set selright [expr {max($r1, $r2)}]

# DOWN SINKS
# W8 L2 units, mirrored as the sources; gates face the core above, drains below.
set devs {tap}
foreach {g d u} {dg3 dn_mid 4 dg2 dn_mid 2 tap - - icp_in dn_mid 4 icp_in conv 2 tap - - dg1 dn_mid 1 icp_in ref_drain 1
                 dg0 dn_mid 1 icp_in vbr 1 dg1 dn_mid 1 tap - - icp_in conv 2 icp_in dn_mid 4 tap - - dg2 dn_mid 2 dg3 dn_mid 4} {
    if {$g eq "tap"} { lappend devs tap; continue }
    lappend devs [list $N [expr {8*$u}] 2 $u $g vss $d]
}
lappend devs tap
set dngates {dg3 dg2 dg1 dg0 icp_in}
set ygd [expr {min($rowfar(core), $rowfar(nsel)) - 300 - 110 - ([llength $dngates] - 1)*150 - 32}]
set dnright [devrow dn $x0 $ygd 0 $devs $dngates {vss conv ref_drain vbr dn_mid} vss]

# LINKS
# The cascodes meet their unit arrays on metal4, straight over the drivers and the sinks.
set upc [expr {[lindex $strap(core,up_mid) 1] + 38}]
set dnc [expr {([lindex $strap(core,dn_mid) 1] + [lindex $strap(core,dn_mid) 2])/2}]
link up_mid $upc core up
link dn_mid $dnc core dn

# Each selected gate rises to its array's strap beside the select rows.
set i 0
foreach n {ug0 ug1 ug2 ug3 vbp} {
    column $n [expr {$coreright + 250 + $i*150}] {nsel psel up,gate}
    incr i
}
set i 0
foreach n {icp_in dg0 dg1 dg2 dg3} {
    column $n [expr {$selright + 100 + $i*150}] {psel nsel dn,gate}
    incr i
}
set selright [expr {$selright + 100 + 5*150}]

# CASCODE LEVELS AND REFERENCE
# The replica units copy the trimmed current into the cascode level diodes Mdp and Mdn;
# each trim bit steers its units into the diode or past it. The pass gates hand the
# levels to the cascodes in run. The rows share the trim bits' tracks with the select rows.
set xb [expr {max($upright, $selright, $dnright) + 400 + 9*150}]
set bgates [concat $trims {{vbr run} {icp_in runb} {vcp_d en} {vcn_d enb} vcn_en}]
set devs {tap}
lappend devs [list $P 24 2 4 vbr vdd vcn_d]
foreach k {0 1 2 3} u {1 2 4 8} {
    lappend devs [list $P [expr {3*$u}] 2 [expr {max(1, $u/2)}] vbr vdd rn$k]
    if {$k == 1} { lappend devs tap }
}
lappend devs tap
foreach k {0 1 2 3} { lappend devs [list $PL 1 0.35 1 trimb$k vcp_d rp$k] [list $PL 1 0.35 1 trim$k rp$k rsp] }
lappend devs [list $PL 3 0.5 1 vcp_d rsp vcp_d] [list $PL 24 0.5 4 vcp_d pref vbp] tap
lappend devs [list $P 0.42 0.15 1 runb vcp_d vcp_g] [list $P 0.42 0.15 1 run vcp_g vdd] \
    [list $P 0.42 0.15 1 runb vcn_d vcn_g] [list $P 0.42 0.15 1 enb vcn_d vcn_en]
set r1 [devrow pbias $xb $ygp 1 $devs $bgates {vdd {rn0 rp0} {rn1 rp1} {rn2 rp2} {rn3 rp3} vcn_d vcn_en vcp_d {pref vcp_g} {vbp vcn_g} rsp} vdd]
set ygb [expr {$ygp - 220 - ([llength $bgates] - 1)*150}]
set devs {tap}
foreach k {0 1 2 3} { lappend devs [list $NL 1 0.15 1 trim$k vcn_d rn$k] [list $NL 1 0.15 1 trimb$k rn$k rsn] }
lappend devs [list $N 1.5 0.5 1 vcn_d rsn vcn_d] [list $N 3 0.5 1 vcn_d ref_drain icp_in] [list $N 12 0.5 2 vcn_en conv vbp] tap
lappend devs [list $N 4 2 1 icp_in vss vcp_d]
foreach k {0 1 2 3} u {1 2 4 8} { lappend devs [list $N [expr {0.5*$u}] 2 1 icp_in vss rp$k] }
lappend devs tap
lappend devs [list $N 0.42 0.15 1 run vcp_d vcp_g] [list $N 0.42 0.15 1 run vcn_d vcn_g] [list $N 0.42 0.15 1 runb vcn_g vss] \
    [list $N 0.42 0.15 1 en vcn_d vcn_en] [list $N 0.42 0.15 1 enb vcn_en vss]
set r2 [devrow nbias $xb $ygb 0 $devs [lreverse $bgates] {vss {rn0 rp0} {rn1 rp1} {rn2 rp2} {rn3 rp3} vcn_d vcn_en vcp_d {ref_drain vcp_g} {conv vcn_g} {icp_in vbp} rsn} vss]
set biasright [expr {max($r1, $r2)}]

# CONTROL LOGIC
# Kit gates in one row under the level rows, each after a well tap and a fill_4 whose
# width takes the via stacks of its pins. Outputs rise to the trim bits' tracks and the
# buffer; the inputs and the gates' own links run on a short bus below the row.
set pinpos {
    nor2b_1 {A {1.14 1.195} B_N {0.21 1.0} Y {1.935 2.05}}
    inv_1   {A {0.485 1.195} Y {0.885 1.9}}
    nand2_1 {A {1.1 1.2} B {0.26 1.19} Y {0.7 1.9}}
}
set cellw {nor2b_1 2.3 inv_1 1.38 nand2_1 1.38}
# cell, then pin net side: L for a stack in the gap before, R in the gap after
set gates {
    {inv_1 A trim0 L Y trimb0 R}
    {inv_1 A trim1 L Y trimb1 R}
    {inv_1 A trim2 L Y trimb2 R}
    {inv_1 A trim3 L Y trimb3 R}
    {inv_1 A en L Y enb R}
    {nand2_1 B en L Y holdb L A preset R}
    {inv_1 A holdb L Y hold R}
    {nor2b_1 B_N en L A preset R Y run R}
    {inv_1 A run L Y runb R}
}
# A pin leaves on metal1 at its own height to a via stack at sx.
proc pinstack {n px py sx} {
    rect mcon [expr {$px-17}] [expr {$py-17}] [expr {$px+17}] [expr {$py+17}]
    rect m1 [expr {min($px,$sx)-32}] [expr {$py-29}] [expr {max($px,$sx)+32}] [expr {$py+29}]
    via1 $sx $py
    via2 $sx $py
    set name lg[llength [array names ::strap lg*]]
    set ::strap($name,$n) [list $py [expr {$sx-38}] [expr {$sx+38}]]
    lappend ::columns [list $sx [expr {$py-50}] [expr {$py+50}]]
    lappend ::pinstacks($n) $name
}

set gapw 460
set width [expr {[llength $gates]*$gapw + 92}]
foreach g $gates { incr width [U [dict get $cellw [lindex $g 0]]] }
set xl [expr {$biasright - $width}]
set yl [expr {$rowfar(nbias) - 400 - 544}]
set x $xl
set gi 0
foreach g $gates {
    set c [lindex $g 0]
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent $x $yl
    getcell sky130_fd_sc_hd__fill_4 child 0 0 parent [expr {$x + 92}] $yl
    set gapx($gi) $x
    set cx [expr {$x + $gapw}]
    getcell sky130_fd_sc_hd__$c child 0 0 parent $cx $yl
    set nl 0
    foreach {p n side} [lrange $g 1 end] {
        lassign [dict get $pinpos $c $p] px py
        set px [expr {$cx + [U $px]}]
        set py [expr {$yl + [U $py]}]
        if {$side eq "L"} {
            set sx [expr {$gapx($gi) + 350 - $nl*140}]; incr nl
        } else {
            lappend rightpins([expr {$gi+1}]) [list $px $py $n]
            continue
        }
        pinstack $n $px $py $sx
    }
    set x [expr {$cx + [U [dict get $cellw $c]]}]
    incr gi
}
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent $x $yl
set gapx($gi) $x
set logicright [expr {$x + 92}]
foreach key [array names rightpins] {
    set r 0
    foreach p $rightpins($key) {
        lassign $p px py n
        set sx [expr {$gapx($key) + 70 + $r*140}]; incr r
        pinstack $n $px $py $sx
    }
}
# the row's supply rails, tied to the right-hand spines below
set logicvss $yl
set logicvdd [expr {$yl + 544}]

# local bus below the row
set k 0
foreach n {en preset holdb run} {
    set y [expr {$yl - 250 - $k*150}]
    set xs {}
    foreach s $pinstacks($n) { lappend xs [lindex $strap($s,$n) 1] }
    set strap(lbus,$n) [list $y [expr {[lmin $xs]}] [expr {[lmax $xs] + 76}]]
    rect m2 [lmin $xs] [expr {$y-32}] [expr {[lmax $xs] + 76}] [expr {$y+32}]
    foreach s $pinstacks($n) {
        lassign $strap($s,$n) py sx0
        drop3 [expr {$sx0 + 38}] $py $y
        lappend columns [list [expr {$sx0 + 38}] [expr {$y-50}] [expr {$py+50}]]
    }
    incr k
}
set logicbottom [expr {$yl - 250 - 3*150 - 32}]

# outputs and inputs to the trim bits' tracks
proc stackx {n {i 0}} { return [expr {[lindex $::strap([lindex $::pinstacks($n) $i],$n) 1] + 38}] }
foreach k {0 1 2 3} {
    column trim$k [stackx trim$k] [list [lindex $pinstacks(trim$k) 0] nbias,gate]
    column trimb$k [stackx trimb$k] [list [lindex $pinstacks(trimb$k) 0] nbias,gate]
}
column run [stackx run] [list [lindex $pinstacks(run) 0] nbias,gate]
column runb [stackx runb] [list [lindex $pinstacks(runb) 0] nbias,gate]
column en [stackx en] [list [lindex $pinstacks(en) 0] nbias,gate]
column enb [stackx enb] [list [lindex $pinstacks(enb) 0] nbias,gate]

# The columns from the logic up to the buffer are kept free from here on.
foreach n {en enb hold holdb} { lappend columns [list [stackx $n] $yl 1000000] }

# LEVEL ROWS' OWN LINKS
foreach n {rn0 rn1 rn2 rn3 rp0 rp1 rp2 rp3} { autocolumn $n {pbias nbias} }
chain vcp_d {pbias pbias,gate nbias}
chain vcn_d {pbias nbias nbias,gate}
chain vcn_en {pbias nbias nbias,gate}
foreach n {vcp_g vcn_g} { set gatecol($n) [autocolumn $n {pbias nbias}] }
autocolumn vbp {pbias nbias up,gate}

# Gate tracks that both level rows use are one strap.
foreach key [array names strap pbias,gate,*] {
    set n [lindex [split $key ,] 2]
    if {![info exists strap(nbias,gate,$n)]} continue
    lassign $strap(nbias,gate,$n) y a b
    reach pbias,gate $n [expr {$a + 38}]
    reach pbias,gate $n [expr {$b - 38}]
}

# The select rows' trim bit tracks run on into the level rows' tracks.
foreach n $trims {
    set x [lindex $strap(pbias,gate,$n) 1]
    reach psel,gate $n $x
}

# The diode-connected unit of the up sources.
autocolumn vbr {up up,gate}

# CASCODE LEVEL RESISTORS
# res_high_po W1, four segments each, beside the level rows.
set xr [expr {$biasright + 300}]
set xr [expr {[resistor $xr [expr {$rowfar(pbias) - 200}] top 18.75 4 rsp vdd] + 300}]
set xr [expr {[resistor $xr [expr {$rowfar(nbias) + 200}] bot 18.75 4 rsn vss] + 300}]
set resright $xr
foreach {n row} {rsp pbias vdd pbias rsn nbias vss nbias} {
    lassign [lindex $pads(res,$n) 0] px py
    via2 $px $py
    set strap(r$n,$n) [list $py [expr {$px-38}] [expr {$px+38}]]
    column $n $px [list r$n $row]
}

# IDLE BUFFER
# Rows stand on their gate tracks above the level rows, beside the up sources: the
# preset switches and small nmos, the nmos pair and mirror, the pmos pair and tail, then
# the pmos sources, cascodes and output load. Each net shared by rows has one metal3
# column, chosen first, and the tracks of every row are packed around those columns.
proc netspans {x devs supply} {
    lassign [rowplace $x 0 1 $devs {}] placed
    set g [dict create]; set sd [dict create]
    foreach p $placed {
        if {[lindex $p 0] eq "tap"} { dict lappend sd $supply [expr {[lindex $p 1] + 41}]; continue }
        lassign $p kind info cx cy gn src dr
        set i 0
        foreach st [dict get $info stripes] {
            dict lappend sd [expr {$i % 2 ? $dr : $src}] [expr {$cx + [lindex $st 0]}]
            incr i
        }
        set gx {}
        foreach r [dict get $info gates] { lassign $r a b c e; lappend gx $a $c }
        dict lappend g $gn [expr {$cx + ([lmin $gx] + [lmax $gx])/2}]
    }
    return [list $g $sd]
}

proc block {rows x bottom {fixed {}}} {
    # spans of every row
    set names {}
    foreach {name devs supply} $rows {
        lappend names $name
        set devsof($name) $devs
        lassign [netspans $x $devs $supply] g sd
        set span($name,g) $g
        set span($name,sd) $sd
        set sup($name) $supply
    }
    # one column for each net in more than one place
    set nets {}
    foreach name $names {
        foreach side {g sd} { foreach n [dict keys $span($name,$side)] { if {[lsearch $nets $n] < 0} { lappend nets $n } } }
    }
    set cols {}
    set colx [dict create]
    foreach n $nets {
        set at {}; set centres {}
        set i 0
        foreach name $names {
            foreach side {g sd} {
                if {[dict exists $span($name,$side) $n]} {
                    lappend at $i
                    set xs [dict get $span($name,$side) $n]
                    lappend centres [expr {([lmin $xs] + [lmax $xs])/2}]
                }
            }
            incr i
        }
        if {[dict exists $fixed $n]} {
            # a column from outside the block keeps its x through every row
            set found [dict get $fixed $n]
            lappend cols [list $found 0 [llength $names]]
        } else {
            if {[llength $centres] < 2 || $n in {vdd vss}} continue
            set lo [lmin $at]; set hi [lmax $at]
            set mid [expr {int([::tcl::mathop::+ {*}$centres] / [llength $centres])}]
            for {set d 0} {1} {incr d 10} {
                set found ""
                foreach cx [list [expr {$mid + $d}] [expr {$mid - $d}]] {
                    set ok 1
                    foreach c $cols { lassign $c ox olo ohi; if {abs($ox - $cx) < 150 && $lo <= $ohi && $hi >= $olo} { set ok 0 } }
                    if {$ok} { set found $cx; break }
                }
                if {$found ne ""} break
            }
            lappend cols [list $found $lo $hi]
        }
        dict set colx $n $found
        foreach name $names {
            foreach side {g sd} {
                if {[dict exists $span($name,$side) $n]} { dict lappend span($name,$side) $n $found }
            }
        }
    }
    # rows, bottom up
    foreach name $names {
        set devs $devsof($name)
        set supply $sup($name)
        set order [concat [list $supply] [lsearch -all -inline -not [dict keys $span($name,sd)] $supply]]
        set sdt [packtracks $order $span($name,sd)]
        set gt [packtracks [dict keys $span($name,g)] $span($name,g)]
        set yg [expr {$bottom + 110 + ([llength $gt] - 1)*150 + 32 + 100}]
        devrow $name $x $yg 1 $devs $gt $sdt $supply
        set bottom [expr {$::rowfar($name) + 200}]
    }
    # columns
    dict for {n cx} $colx {
        set rs {}
        foreach name $names {
            if {[info exists ::strap($name,gate,$n)]} { lappend rs $name,gate }
            if {[info exists ::strap($name,$n)]} { lappend rs $name }
        }
        if {[llength $rs] > 1} { column $n $cx $rs }
    }
    return $bottom
}

set rows {}
set devs {tap}
lappend devs [list $NL 1 0.15 1 holdb vctrl inp] [list $NL 1 0.15 1 hold inp vmid] \
    [list $NL 1 0.15 1 holdb idle inn] [list $NL 1 0.15 1 hold inn vctrl] \
    [list $NL 5 0.15 1 hold idle vctrl] [list $NL 5 0.15 1 hold vctrl idle] \
    [list $N 0.42 0.15 1 en ibias nbias] [list $N 0.42 0.15 1 enb nbias vss] [list $N 0.42 0.15 1 enb vss stage1] tap \
    [list $N 20 1 2 stage1 vss idle] [list $N 4 0.5 1 casc_n bottom_a mirror] [list $N 4 0.5 1 casc_n stage1 bottom_b] tap \
    [list $N 4 4 1 nbias vss pbias] [list $N 1 6 1 casc_n vss casc_n] [list $N 4 4 1 nbias vss casc_p] tap \
    [list $N 4 4 1 nbias vss load_d] [list $N 20 4 2 ibias vss ibias] tap
lappend rows nbufb $devs vss
set devs {tap}
lappend devs [list $N 16 4 2 mirror vss bottom_a] [list $NL 25 2 5 inn tail_n top_a] tap \
    [list $N 16 4 2 nbias vss tail_n] tap [list $NL 25 2 5 inp tail_n top_b] [list $N 16 4 2 mirror vss bottom_b] tap
lappend rows nbufa $devs vss
set devs {tap}
lappend devs [list $PL 50 2 5 inn tail_p bottom_a] tap [list $P 48 4 4 pbias vdd tail_p] tap [list $PL 50 2 5 inp tail_p bottom_b] tap
lappend rows pbufa $devs vdd
set devs {tap}
lappend devs [list $P 36 4 3 pbias vdd top_a] [list $PL 10 0.5 1 casc_p top_a mirror] tap \
    [list $PL 10 0.5 1 casc_p stage1 top_b] [list $P 36 4 3 pbias vdd top_b] tap \
    [list $P 12 4 1 pbias vdd pbias] [list $P 12 4 1 pbias vdd casc_n] [list $PL 5 4 1 casc_p vdd casc_p] tap \
    [list $P 40 0.5 4 load_g vdd idle] [list $P 4 0.5 1 load_d vdd load_d] [list $P 0.42 0.15 1 en vdd load_d] \
    [list $P 0.42 0.15 1 en vdd pbias] [list $P 0.42 0.15 1 enb ibias nbias] tap \
    [list $PL 2 0.35 1 hold vctrl inp] [list $PL 2 0.35 1 holdb inp vmid] [list $PL 2 0.35 1 hold idle inn] \
    [list $PL 2 0.35 1 holdb inn vctrl] [list $PL 20 0.35 4 holdb idle vctrl] tap
lappend rows pbufb $devs vdd
set lane [expr {max($upright, $dnright, $selright) + 150}]
# vctrl keeps bias lines between itself and the buffer's inner nets.
foreach n {vctrl vbr pref idle load_d load_g stage1} i {0 1 2 3 4 5 6} { set lanex($n) [expr {$lane + $i*150}] }
foreach n {conv icp_in ref_drain} i {0 2 3} { set lanex($n) [expr {$lane + $i*150}] }
set fixed [dict create]
foreach n {idle vctrl stage1 load_g load_d} { dict set fixed $n $lanex($n) }
foreach n {en enb hold holdb} { dict set fixed $n [stackx $n] }
set buftop [block $rows $xb [expr {$rowfar(pbias) + 400}] $fixed]

# LANE
# Nets between the left-hand blocks and the level rows and buffer drop in the lane
# beside the up sources, one metal3 column each.
column vbr $lanex(vbr) {up up,gate pbias,gate dn}
column pref $lanex(pref) {up pbias}
column icp_in $lanex(icp_in) {dn,gate nbias,gate nbias}
column conv $lanex(conv) {dn nbias}
column ref_drain $lanex(ref_drain) {dn nbias}
column idle $lanex(idle) {core nbufb}
column vctrl $lanex(vctrl) {core nbufb}
foreach n {en enb hold holdb} {
    set r {}
    foreach name {nbufb nbufa pbufa pbufb} { if {[info exists strap($name,gate,$n)]} { lappend r $name,gate; break } }
    column $n [stackx $n] [concat [list [lindex $pinstacks($n) 0]] $r]
}

# CASCODE GATES
# The pass gates' outputs reach the cascode gates on metal4 across the select rows.
set y [reach core,gate vcn_g [expr {[lindex $strap(core,gate,vcn_g) 2] + 62}]]
set xt [expr {[lindex $strap(core,gate,vcn_g) 2] - 38}]
via2 $xt $y; via3 $xt $y; via3 $gatecol(vcn_g) $y
rect m3 [expr {$xt-50}] [expr {$y-50}] [expr {$xt+50}] [expr {$y+50}]
hwire4 $y $xt $gatecol(vcn_g)
set y4 [expr {$y - 300}]
set xt [expr {[lindex $strap(core,gate,vcp_g) 2] - 38}]
via2 $xt $y; via3 $xt $y4; via3 $gatecol(vcp_g) $y4
rect m3 [expr {$xt-38}] $y4 [expr {$xt+38}] $y
hwire4 $y4 $xt $gatecol(vcp_g)
set shieldx [expr {$xt + 200}]

# BUFFER CAPACITORS AND RESISTORS
# Above the up sources. Each plate comes up on metal4 past the capacitor's top edge and
# turns down to metal3 there; a short metal2 bus above takes them to the lane.
set capbottom [expr {$rowfar(up) + 400}]
set x [expr {$x0 + [U 3]}]
set terms {}
set captop $capbottom
foreach {w top bot} {29 comp idle 22 idle vss 10 stage1 load_g} {
    set info [mkdev sky130_fd_pr__cap_mim_m3_1 w $w l $w wmax 31 lmax 31]
    set geo [dict get $info geo]
    lassign [extent $geo metal3] mx0 my0 mx1 my1
    set cx [expr {$x - $mx0}]
    set cy [expr {$capbottom - $my0}]
    place $info $cx $cy
    lassign [lindex [dict get $geo mimcapcontact] 0] a b c d
    lappend terms $top [expr {$cx + ($a + $c)/2}] [expr {$cy + $d - 100}]
    lassign [lindex [dict get $geo via3] 0] a b c d
    lappend terms $bot [expr {$cx + ($a + $c)/2}] [expr {$cy + $d - 60}]
    set captop [expr {max($captop, $cy + $my1)}]
    set x [expr {$cx + $mx1 + [U 3]}]
}
set rx $x
set rx [expr {[resistor $rx [expr {$captop}] top 6 2 comp stage1] + [U 2]}]
set rx [resistor $rx [expr {$captop}] top 12.5 4 load_g load_d 0.35]
set k 0
foreach n {comp idle stage1 load_g load_d vss} { set busy($n) [expr {$captop + 600 + $k*150}]; incr k }
set capbustop [expr {$captop + 600 + 5*150 + 32}]
foreach {n tx ty} $terms {
    set yt [expr {$captop + 400}]
    rect m4 [expr {$tx-38}] $ty [expr {$tx+38}] $yt
    via3 $tx $yt
    rect m3 [expr {$tx-50}] [expr {$yt-50}] [expr {$tx+50}] [expr {$yt+50}]
    rect m3 [expr {$tx-38}] $yt [expr {$tx+38}] $busy($n)
    via2 $tx $busy($n)
    lappend busx($n) $tx
}
foreach n {comp stage1 load_g load_d} {
    foreach p $pads(res,$n) {
        lassign $p px py
        via2 $px $py
        rect m3 [expr {$px-38}] $py [expr {$px+38}] $busy($n)
        via2 $px $busy($n)
        lappend busx($n) $px
    }
}
foreach n {comp idle stage1 load_g load_d vss} {
    set strap(capbus,$n) [list $busy($n) [expr {[lmin $busx($n)] - 38}] [expr {[lmax $busx($n)] + 38}]]
    rect m2 [expr {[lmin $busx($n)] - 38}] [expr {$busy($n)-32}] [expr {[lmax $busx($n)] + 38}] [expr {$busy($n)+32}]
    netlabel $n [expr {[lmin $busx($n)] - 38}] $busy($n)
}
foreach n {idle stage1 load_g load_d} {
    foreach r {pbufb pbufb,gate pbufa nbufa nbufb nbufb,gate} { if {[info exists strap($r,$n)]} { set at $r } }
    column $n $lanex($n) [list $at capbus]
}

# SUPPLIES
# Spines of wide metal3 at both edges, joined by metal4 along the top and bottom edges.
set ytop [expr {max($capbustop, $buftop) + 300}]
set ybot [expr {min($rowfar(dn), $logicbottom) - 300}]
set xr0 [expr {max($resright, $logicright, [lindex $rowx(pbufb) 1], [lindex $rowx(pbufa) 1], [lindex $rowx(nbufa) 1], [lindex $rowx(nbufb) 1]) + 300}]
set spine [dict create vdd 160 vss 480]
set spiner [dict create vdd $xr0 vss [expr {$xr0 + 320}]]
foreach {n y} [list vdd [expr {$ytop + 150}] vss [expr {$ytop + 450}] vss [expr {$ybot - 150}] vdd [expr {$ybot - 450}]] {
    foreach x [list [dict get $spine $n] [dict get $spiner $n]] { via3 $x $y }
    rect m4 [expr {[dict get $spine $n] - 80}] [expr {$y - 80}] [expr {[dict get $spiner $n] + 80}] [expr {$y + 80}]
}
foreach n {vdd vss} {
    foreach x [list [dict get $spine $n] [dict get $spiner $n]] {
        rect m3 [expr {$x - 80}] [expr {$ybot - 530}] [expr {$x + 80}] [expr {$ytop + 530}]
    }
}
proc tospine {row net {side left}} {
    if {$side eq "left"} { set x [dict get $::spine $net] } else { set x [dict get $::spiner $net] }
    set y [reach $row $net $x]
    via2 $x $y
}
foreach {row net} {up vdd lines vss core vss dn vss capbus vss} { tospine $row $net }
# a vss line on metal4 between the two cascode gates' lines
set ysh [expr {$strap(core,gate,vcn_g) eq "" ? 0 : [lindex $strap(core,gate,vcn_g) 0] - 150}]
rect m4 $shieldx [expr {$ysh - 38}] [expr {[dict get $spiner vss] + 38}] [expr {$ysh + 38}]
via3 [dict get $spiner vss] $ysh
foreach {row net} {pbias vdd nbias vss nbufb vss nbufa vss pbufa vdd pbufb vdd} { tospine $row $net right }
autocolumn vdd {psel up} [expr {$coreright + 100}]
autocolumn vss {nsel core} [expr {$coreright + 100}]
foreach {n y} [list vdd $yd vss [expr {$yd + 2438}]] {
    set x [dict get $spine $n]
    rect m1 [expr {$x - 38}] [expr {$y - 48}] $xcore [expr {$y + 48}]
    via1 $x $y
    via2 $x $y
}
foreach {n y} [list vss $logicvss vdd $logicvdd] {
    set x [dict get $spiner $n]
    rect m1 $logicright [expr {$y - 24}] [expr {$x + 38}] [expr {$y + 24}]
    via1 $x $y
    via2 $x $y
}

# PORTS
proc pin {net x y} {
    box values [expr {$x-38}] [expr {$y-38}] [expr {$x+38}] [expr {$y+38}]
    label $net c m3
    port make
}
# A port rises from a strap to the top edge, or falls to the bottom edge, at the free
# x nearest the strap's middle.
proc portedge {net row edge} {
    lassign $::strap($row,$net) y x0 x1
    set ye [expr {$edge eq "top" ? $::ytop + 600 : $::ybot - 600}]
    set lo [expr {min($y, $ye)}]; set hi [expr {max($y, $ye)}]
    set mid [expr {($x0 + $x1)/2}]
    set x ""
    for {set d 0} {$d < 4000 && $x eq ""} {incr d 10} {
        foreach cand [list [expr {$mid + $d}] [expr {$mid - $d}]] {
            if {![strapfree $row $net $cand]} continue
            set ok 1
            foreach c $::columns {
                lassign $c cx cy0 cy1
                if {abs($cx - $cand) < 150 && $lo < $cy1 && $hi > $cy0} { set ok 0; break }
            }
            if {$ok} { set x $cand; break }
        }
    }
    if {$x eq ""} { error "no way out for the port $net" }
    set y [reach $row $net $x]
    via2 $x $y
    rect m3 [expr {$x-38}] $lo [expr {$x+38}] $hi
    lappend ::columns [list $x $lo $hi]
    pin $net $x [expr {$edge eq "top" ? $ye - 38 : $ye + 38}]
}
foreach n {vctrl vmid ibias} { portedge $n pbufb top }
portedge icp_in dn,gate bottom
foreach k {0 1 2 3} { portedge trim$k [lindex $pinstacks(trim$k) 0] bottom }
foreach n {en preset} { portedge $n lbus bottom }
foreach n {vdd vss} { pin $n [dict get $spine $n] [expr {$ytop + 530 - 38}] }

select top cell
puts "cell bbox [box values]"
gds write $out/nahvel_cp.gds
cellname filepath nahvel_cp $out
save
quit -noprompt

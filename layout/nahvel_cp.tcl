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

# vertical metal3 wire, the width of a via pad
proc vwire {x y0 y1} { rect m3 [expr {$x-38}] $y0 [expr {$x+38}] $y1 }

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

# Slot devices are {type W L nf gate source drain}; W is the whole width. Gates face
# the gate side: up in a plain row, down in a flipped one.
proc devinfo {d flip} {
    lassign $d type w l nf g s dr
    if {$l < 0.3 && $nf > 1} { error "$d: short gates alternate their contacts, use nf 1" }
    set fw [expr {double($w)/$nf}]
    if {$flip} { return [mkdev $type w $fw l $l nf $nf guard 0 topc 0 botc 1] }
    return [mkdev $type w $fw l $l nf $nf guard 0 topc 1 botc 0]
}

proc slotnets {slot} {
    set nets {}
    foreach d $slot {
        lassign $d type w l nf g s dr
        foreach n [list $s $dr] { if {[lsearch $nets $n] < 0} { lappend nets $n } }
    }
    return $nets
}

# Gate centre of a slot's first device, from the slot's left edge.
proc slotgatex {slot flip} {
    set info [devinfo [lindex $slot 0] $flip]
    set xs {}
    foreach r [dict get $info gates] { lassign $r a b c d; lappend xs $a $c }
    return [expr {([lmin $xs] + [lmax $xs])/2 - [dict get $info x0]}]
}

# Places one slot with its left edge at sx0 and its gate side at yg. Each source
# and drain net gets a bar beside the devices on the far side from the gates.
# Returns a dict: x1, far (outer bar edge), gates {x y net}, bars {x y net}, boxes.
proc slotwidth {slot flip order} {
    set w -120
    foreach d $slot {
        set info [devinfo $d $flip]
        set w [expr {$w + [dict get $info x1] - [dict get $info x0] + 120}]
    }
    return [expr {max($w, 60 + [llength $order]*150)}]
}

# Slots side by side from xstart: {x order slot}, order giving each net's drop.
proc rowplan {slots flip} {
    set x $::xstart
    set plan {}
    foreach slot $slots {
        if {$slot eq "tap"} {
            lappend plan [list $x {} tap]
            set x [expr {$x + 300}]
            continue
        }
        set order [slotnets $slot]
        lappend plan [list $x $order $slot]
        set x [expr {$x + [slotwidth $slot $flip $order] + 100}]
    }
    return $plan
}

# A plain row over a flipped one, in columns, so that a net dropping from both sides of
# their shared channel drops at one x in each column and no two nets' drops meet.
proc pairplan {cols} {
    set x $::xstart
    set top {}; set bot {}
    foreach c $cols {
        lassign $c ps ns
        set order [slotnets $ps]
        foreach n [slotnets $ns] { if {[lsearch $order $n] < 0} { lappend order $n } }
        lappend top [list $x $order $ps]
        lappend bot [list $x $order $ns]
        set x [expr {$x + max([slotwidth $ps 0 $order], [slotwidth $ns 1 $order]) + 100}]
    }
    return [list $top $bot]
}

proc slotplace {sx0 yg flip slot {order {}}} {
    set dx $sx0
    set devs {}
    set boxes {}
    foreach d $slot {
        lassign $d type w l nf g s dr
        set info [devinfo $d $flip]
        set gys {}
        foreach r [dict get $info gates] { lassign $r a b c e; lappend gys $b $e }
        set cx [expr {$dx - [dict get $info x0]}]
        if {$flip} { set cy [expr {$yg - [lmin $gys] + 80}] } else { set cy [expr {$yg - [lmax $gys] - 80}] }
        place $info $cx $cy
        lappend devs [list $info $cx $cy $g $s $dr]
        lassign [dict get $info diff] a b c e
        set nw [dict get $info nwell]
        if {$nw ne ""} { lassign $nw a b c e }
        lappend boxes [list [expr {$cx+$a}] [expr {$cy+$b}] [expr {$cx+$c}] [expr {$cy+$e}]]
        set dx [expr {$cx + [dict get $info x1] + 120}]
    }
    set nets [slotnets $slot]
    if {$order eq ""} { set order $nets }
    set ref [expr {$flip ? -1e9 : 1e9}]
    foreach dv $devs {
        lassign $dv info cx cy
        foreach st [dict get $info stripes] {
            if {$flip} { set ref [expr {max($ref, $cy + [lindex $st 2])}] } else { set ref [expr {min($ref, $cy + [lindex $st 1])}] }
        }
    }
    set ref [expr {int($ref)}]
    set need [expr {60 + [llength $order]*150}]
    set sx1 [expr {max($dx - 120, $sx0 + $need)}]
    set bars {}
    set k 0
    foreach n $nets {
        if {$flip} { set by [expr {$ref + 110 + $k*150}] } else { set by [expr {$ref - 110 - $k*150}] }
        set sx [expr {$sx0 + 60 + [lsearch $order $n]*150}]
        set xs [list $sx]
        foreach dv $devs {
            lassign $dv info cx cy g s dr
            set i 0
            foreach st [dict get $info stripes] {
                set sn [expr {$i % 2 ? $dr : $s}]
                if {$sn eq $n} {
                    set xc [expr {$cx + [lindex $st 0]}]
                    if {$flip} {
                        rect m1 [expr {$xc-23}] [expr {$cy + [lindex $st 2] - 10}] [expr {$xc+23}] $by
                    } else {
                        rect m1 [expr {$xc-23}] $by [expr {$xc+23}] [expr {$cy + [lindex $st 1] + 10}]
                    }
                    via1 $xc $by
                    lappend xs $xc
                }
                incr i
            }
        }
        rect m2 [expr {[lmin $xs]-38}] [expr {$by-32}] [expr {[lmax $xs]+38}] [expr {$by+32}]
        via2 $sx $by
        lappend bars [list $sx $by $n]
        set far $by
        incr k
    }
    set far [expr {$flip ? $far + 32 : $far - 32}]
    set gates {}
    foreach dv $devs {
        lassign $dv info cx cy g s dr
        set xs {}; set ys {}
        foreach r [dict get $info gates] { lassign $r a b c e; lappend xs $a $c; lappend ys $b $e }
        set gx0 [expr {int($cx + [lmin $xs] - 12)}]; set gx1 [expr {int($cx + [lmax $xs] + 12)}]
        set gx [expr {($gx0 + $gx1)/2}]
        if {$flip} {
            rect m1 $gx0 $yg $gx1 [expr {int($cy + [lmax $ys] + 6)}]
            set gy [expr {$yg + 38}]
        } else {
            rect m1 $gx0 [expr {int($cy + [lmin $ys] - 6)}] $gx1 $yg
            set gy [expr {$yg - 38}]
        }
        via1 $gx $gy
        via2 $gx $gy
        lappend gates [list $gx $gy $g]
    }
    return [dict create x1 $sx1 far $far gates $gates bars $bars boxes $boxes]
}

# ROUTING RECORDS
# stubs($ch): {x y net kind side}, side "top" for a drop from above the channel
array set chantop {}
array set stubs {}
array set extend {}
set channels {}
proc stub {ch x y net side {kind ""}} {
    if {[lsearch $::channels $ch] < 0} { lappend ::channels $ch }
    lappend ::stubs($ch) [list $x $y $net $kind $side]
}

# A row of slots. Gates go to channel gch, sources and drains to channel sch.
# The gate side is yg; flipped rows have their gates below and bars above.
proc mosrow {name well yg gch sch plan flip} {
    set far $yg
    set taps {}
    foreach p $plan {
        lassign $p x order slot
        if {$slot eq "tap"} { lappend taps $x; set x [expr {$x + 300}]; continue }
        set r [slotplace $x $yg $flip $slot $order]
        foreach g [dict get $r gates] { stub $gch {*}$g [expr {$flip ? "top" : "bot"}] }
        foreach b [dict get $r bars] { stub $sch {*}$b [expr {$flip ? "bot" : "top"}] }
        set far [expr {$flip ? max($far, [dict get $r far]) : min($far, [dict get $r far])}]
        set x [expr {[dict get $r x1] + 100}]
    }
    set ::rowext($name) [expr {abs($far - $yg)}]
    set ::rowx1($name) $x
    # well tap strip beyond the gates
    if {$flip} { set ty [expr {$yg - 142}] } else { set ty [expr {$yg + 60}] }
    if {$well eq "p"} {
        set w0 [expr {$flip ? $ty - 78 : $far + 100}]
        set w1 [expr {$flip ? $far - 100 : $ty + 160}]
        rect nwell [expr {$::trunkx0 - 200}] $w0 [expr {$x + 100}] $w1
        tapstrip nsd nsc $ty $x vdd
        set kinds {nsd nsc}
    } else {
        tapstrip psd psc $ty $x vss
        set kinds {psd psc}
    }
    # Tap columns between slots of tall devices keep every diffusion near a tap (LU.2, LU.3).
    foreach tx $taps {
        if {$flip} { set c0 $ty; set c1 [expr {$far - 140}] } else { set c0 [expr {$far + 140}]; set c1 [expr {$ty + 82}] }
        tapcolumn {*}$kinds [expr {$tx + 59}] $c0 $c1
    }
    return $far
}

proc tapcolumn {diff cont x y0 y1} {
    rect $diff $x $y0 [expr {$x + 82}] $y1
    rect li [expr {$x + 14}] $y0 [expr {$x + 68}] $y1
    rect $cont [expr {$x + 24}] [expr {$y0 + 40}] [expr {$x + 58}] [expr {$y1 - 40}]
}

proc tapstrip {diff cont ty x1 net} {
    set x0 [trunkx $net]
    rect $diff [expr {$x0 - 60}] $ty $x1 [expr {$ty + 82}]
    rect li [expr {$x0 - 40}] [expr {$ty + 14}] $x1 [expr {$ty + 68}]
    rect $cont [expr {$x0 + 40}] [expr {$ty + 24}] [expr {$x1 - 40}] [expr {$ty + 58}]
    set yc [expr {$ty + 41}]
    rect li [expr {$x0 - 40}] [expr {$yc - 40}] [expr {$x0 + 40}] [expr {$yc + 40}]
    mcon $x0 $yc
    via1 $x0 $yc
    via2 $x0 $yc
    lappend ::trunkpts($net) $yc
}

# Supply rail on metal1 from the trunk to x1, with its tap strip under it.
proc rail {net y x0 x1} {
    set tx [trunkx $net]
    if {$net eq "vdd"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    rect m1 [expr {$tx - 38}] [expr {$y - 48}] $x1 [expr {$y + 48}]
    rect $diff $x0 [expr {$y - 41}] $x1 [expr {$y + 41}]
    rect li $x0 [expr {$y - 30}] $x1 [expr {$y + 30}]
    rect $cont [expr {$x0 + 40}] [expr {$y - 17}] [expr {$x1 - 40}] [expr {$y + 17}]
    rect mcon [expr {$x0 + 40}] [expr {$y - 17}] [expr {$x1 - 40}] [expr {$y + 17}]
    via1 $tx $y
    via2 $tx $y
    lappend ::trunkpts($net) $y
}

# Trunk columns at the left edge, one for each net that leaves its channel.
# vctrl and idle run on wide metal, alike.
set wide {vctrl 160 idle 160}
proc wideof {net} {
    if {[dict exists $::wide $net]} { return [dict get $::wide $net] }
    return 0
}
proc trunkx {net} {
    if {[info exists ::colof] && [dict exists $::colof $net]} {
        set c [dict get $::colof $net]
        set x $::trunkx0
        for {set i 0} {$i < $c} {incr i} { set x [expr {$x + [lindex $::colw $i]}] }
        return [expr {$x + [lindex $::colw $c]/2}]
    }
    set x $::trunkx0
    foreach n $::trunklist {
        set p [expr {140 + 2*[wideof $n]}]
        if {$n eq $net} { return [expr {$x + $p/2}] }
        set x [expr {$x + $p}]
    }
    error "no trunk for $net"
}

# TRACK ASSIGNMENT
# Nets share a track where their spans are apart. A drop from above must not meet a
# drop of another net from below, so the net dropping from above takes the higher track.
set first {up_common dn_common vdd up upb vss dnb dn}
proc spans {ch} {
    set sp [dict create]
    foreach s $::stubs($ch) {
        lassign $s x y n
        dict lappend sp $n $x
    }
    foreach key [array names ::extend $ch,*] {
        set n [lindex [split $key ,] 1]
        if {![dict exists $sp $n]} { dict set sp $n {} }
    }
    foreach n [dict keys $sp] {
        set xs [dict get $sp $n]
        if {[info exists ::extend($ch,$n)]} { lappend xs {*}$::extend($ch,$n) }
        if {[lsearch $::trunknets $n] >= 0} { lappend xs [trunkx $n] }
        dict set sp $n [list [expr {[lmin $xs] - 38 - [wideof $n]}] [expr {[lmax $xs] + 38 + [wideof $n]}]]
    }
    return $sp
}

proc assign {ch} {
    set sp [spans $ch]
    set nets [dict keys $sp]
    set above [dict create]
    foreach n $nets { dict set above $n {} }
    foreach a $::stubs($ch) {
        lassign $a ax ay an ak aside
        if {$aside ne "top"} continue
        foreach b $::stubs($ch) {
            lassign $b bx by bn bk bside
            if {$bside ne "bot" || $an eq $bn} continue
            if {abs($ax - $bx) < 150} {
                if {[lsearch [dict get $above $bn] $an] < 0} { dict lappend above $bn $an }
            }
        }
    }
    # Nets that come up from a capacitor on metal4 take the lowest tracks, so that
    # their metal4 drops cross no other track.
    set capnets {}
    foreach s $::stubs($ch) {
        if {[lindex $s 3] eq "m4" && [lsearch $capnets [lindex $s 2]] < 0} { lappend capnets [lindex $s 2] }
    }
    set placed [dict create]
    set tracks {}
    set layer [dict create]
    foreach n $nets { dict set layer $n m2 }
    while {[dict size $placed] < [llength $nets]} {
        set cands {}
        foreach n $nets {
            if {[dict exists $placed $n]} continue
            set ok 1
            foreach a [dict get $above $n] { if {![dict exists $placed $a]} { set ok 0 } }
            if {$ok} {
                set rank [lsearch $::first $n]
                if {$rank < 0} { set rank 99 }
                if {[lsearch $capnets $n] >= 0} { set rank 100 }
                lappend cands [list $rank [lindex [dict get $sp $n] 0] $n]
            }
        }
        if {$cands eq ""} { error "channel $ch: drops cross in a cycle among [dict keys $above]" }
        set cands [lsort -integer -index 1 $cands]
        set cands [lsort -integer -index 0 $cands]
        set track {}
        set segs {}
        foreach c $cands {
            set n [lindex $c 2]
            lassign [dict get $sp $n] lo hi
            if {[wideof $n] > 0 && $track ne ""} continue
            set free 1
            foreach sg $segs {
                lassign $sg slo shi sn
                if {[wideof $sn] > 0 || !($lo > $shi + 60 || $hi < $slo - 60)} { set free 0; break }
            }
            if {$free} { lappend track $n; lappend segs [list $lo $hi $n] }
        }
        # A metal4 track at the same height takes further nets whose pads clear the
        # metal2 track's pads.
        set upper {}
        if {[lsearch $::twolayer $ch] >= 0 && [m4ok $ch $track "" $placed]} {
            set usegs {}
            foreach c $cands {
                set n [lindex $c 2]
                if {[lsearch $track $n] >= 0 || ![m4ok $ch $track $n $placed]} continue
                lassign [dict get $sp $n] lo hi
                set free 1
                foreach sg $usegs {
                    lassign $sg slo shi
                    if {!($lo > $shi + 60 || $hi < $slo - 60)} { set free 0; break }
                }
                if {$free} { lappend upper $n; lappend usegs [list $lo $hi] }
            }
        }
        foreach n $track { dict set placed $n [llength $tracks] }
        foreach n $upper { dict set placed $n [llength $tracks]; dict set layer $n m4 }
        lappend tracks [concat $track $upper]
    }
    set ::tracklayer($ch) $layer
    set h 0
    set ys {}
    foreach t $tracks {
        set w 0
        foreach n $t { set w [expr {max($w, [wideof $n])}] }
        set h [expr {$h + 75 + $w/2}]
        lappend ys $h
        set h [expr {$h + 75 + $w/2}]
    }
    set off [dict create]
    foreach n $nets { dict set off $n [lindex $ys [dict get $placed $n]] }
    set ::chanh($ch) $h
    set ::trackoff($ch) $off
}

# Below the core, each track height can carry a metal4 track over the metal2 one.
# up_common and dn_common keep their height to themselves, and no metal4 track
# crosses a capacitor's drop to a track at or above it.
set twolayer {C0 C1 C2 C3 C4 C5 C6 C7}
set alone {up_common dn_common}
proc m4ok {ch track n placed} {
    if {$n eq ""} {
        foreach m $track {
            if {[wideof $m] > 0 || [lsearch $::alone $m] >= 0} { return 0 }
        }
        return 1
    }
    if {[wideof $n] > 0 || [lsearch $::edgeports $n] >= 0 || [lsearch $::alone $n] >= 0} { return 0 }
    set xs {}; set xt {}; set x4 {}
    foreach s $::stubs($ch) {
        lassign $s x y m kind
        if {$m eq $n} {
            if {$kind eq "m4"} { return 0 }
            lappend xs $x
        } elseif {$kind eq "m4" && ([dict exists $placed $m] || [lsearch $track $m] >= 0)} {
            lappend x4 $x
        }
        if {[lsearch $track $m] >= 0} { lappend xt $x }
    }
    lassign [dict get [spans $ch] $n] lo hi
    foreach x $x4 { if {$x > $lo - 100 && $x < $hi + 100} { return 0 } }
    foreach a $xs {
        foreach b $xt { if {abs($a - $b) < 150} { return 0 } }
    }
    return 1
}

# The detector's four lines enter at the left edge; their tracks are drawn to one length.
set edgeports {up upb dn dnb}
proc channelm4 {ch} {
    set off $::trackoff($ch)
    set sp [spans $ch]
    foreach n [lsort [dict keys $off]] {
        set tl [dict get $::tracklayer($ch) $n]
        set hw [expr {32 + [wideof $n]/2}]
        set ty [expr {$::chantop($ch) - [dict get $off $n]}]
        lassign [dict get $sp $n] lo hi
        set xs {}
        foreach s $::stubs($ch) {
            lassign $s sx sy sn kind
            if {$sn ne $n} continue
            if {$kind eq "m4"} {
                rect m4 [expr {$sx-38}] $sy [expr {$sx+38}] $ty
                via3 $sx $ty
                rect m3 [expr {$sx-50}] [expr {$ty-50}] [expr {$sx+50}] [expr {$ty+50}]
            } else {
                vwire $sx $sy $ty
            }
            if {$tl eq "m4"} { via3 $sx $ty } else { via2 $sx $ty }
            lappend xs $sx
        }
        if {[lsearch $::edgeports $n] >= 0} {
            box values 0 [expr {$ty-32}] 120 [expr {$ty+32}]
            label $n c m2
            port make
        }
        if {[lsearch $::trunknets $n] >= 0} {
            set tx [trunkx $n]
            if {$tl eq "m4"} { via3 $tx $ty } else { via2 $tx $ty }
            lappend ::trunkpts($n) $ty
        }
        rect $tl [expr {$lo + [wideof $n]}] [expr {$ty-$hw}] [expr {$hi - [wideof $n]}] [expr {$ty+$hw}]
        # Named tracks give the extracted netlist the schematic's names for inner nets.
        if {[lsearch $::ports $n] < 0 && [lsearch $::edgeports $n] < 0} {
            set lx [lindex $xs 0]
            box values [expr {$lx-38}] [expr {$ty-32}] [expr {$lx+38}] [expr {$ty+32}]
            label $n c $tl
        }
    }
}

# STACKING
# A channel takes the height its tracks need; the first pass finds it.
proc chan {ch} {
    global ycur
    if {[lsearch $::channels $ch] < 0} { lappend ::channels $ch }
    set ::chantop($ch) $ycur
    if {[info exists ::chanh($ch)]} { set h $::chanh($ch) } else { set h 3000 }
    set ycur [expr {$ycur - $h}]
}

# A plain row hangs below its gate channel; a flipped one below its bar channel.
proc row {name well flip gch sch plan} {
    global ycur
    if {$flip} {
        if {[info exists ::rowext($name)]} { set e $::rowext($name) } else { set e 3000 }
        set yg [expr {$ycur - 100 - $e}]
        mosrow $name $well $yg $gch $sch $plan 1
        set ycur [expr {$yg - 300}]
    } else {
        set yg [expr {$ycur - 300}]
        set far [mosrow $name $well $yg $gch $sch $plan 0]
        set ycur [expr {$far - 100}]
    }
}

# RESISTORS
# res_high_po W1 in series segments joined on metal1; both ends of an even string
# come out on one side. Bodies sit on the substrate (vss).
proc resistor {x yend side l nx na nb ch {w 1}} {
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
        via2 $hx $hy
        stub $ch $hx $hy $n $s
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
    stub core_d $xi $ylink $in bot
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

# CELL
cellname create nahvel_cp
load nahvel_cp
set trunkx0 [U 1]

set P sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt

set ports {vdd vss vctrl icp_in ibias trim0 trim1 trim2 trim3 en preset vmid}

foreach pass {1 2} {
    if {$pass == 2} {
        load nahvel_cp
        box values -100000 -400000 400000 100000
        select area
        delete
        set trunklist $finaltrunks
    } else {
        set trunklist {vdd vss vctrl idle icp_in ibias trim0 trim1 trim2 trim3 en preset vmid}
    }
    set trunknets $trunklist
    set xstart [expr {$trunkx0 + 220}]
    if {$pass == 2} {
        foreach w $colw { set xstart [expr {$xstart + $w}] }
    } else {
        foreach n $trunklist { set xstart [expr {$xstart + 160 + 2*[wideof $n]}] }
    }
    # The first pass does not know every trunk yet; it leaves room for them all.
    if {$pass == 1} { set xstart [expr {$xstart + 100*160}] }
    array unset stubs
    array unset extend
    array unset trunkpts
    array unset chantop
    set channels {}
    set ycur 0

    # STEERING CORE
    # One slot a switch half, each with its driver straight above its gate. The up and
    # down blocks read alike from the left: switch halves of the cascode's own type, the
    # cascode, then the other type. Every switch sees the same wire to its gate.
    chan core_d
    set yd [expr {$ycur - 60 - 2486}]
    set ycur [expr {$yd - 100}]
    chan core_g
    set yg [expr {$ycur - 40}]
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
    set cursor $xstart
    set lastdrv [expr {$xstart - 200}]
    set lastwell n
    set far $yg
    set wellboxes {}
    foreach {key spec well} $band {
        lassign $spec t w l nf g s d
        set slot [list [list [set $t] $w $l $nf $g $s $d]]
        if {$well ne $lastwell} { incr cursor 200 }
        set sx $cursor
        if {[dict exists $drivers $key]} {
            set gx [expr {$sx + [slotgatex $slot 0]}]
            set want [expr {$lastdrv + 60 + 950}]
            if {$gx < $want} { set sx [expr {$sx + $want - $gx}] }
        }
        set r [slotplace $sx $yg 0 $slot]
        lassign [lindex [dict get $r gates] 0] gx gy gn
        if {[dict exists $drivers $key]} {
            lassign [dict get $drivers $key] kind in mid1 mid2
            lassign [driver $gx $yd $kind $in $mid1 $mid2 $g] dx0 dx1
            set lastdrv $dx1
            vwire $gx $gy [expr {$yd + 170}]
        } else {
            stub core_g $gx $gy $g bot
        }
        foreach b [dict get $r bars] { stub C0 {*}$b top }
        if {$well eq "p"} { lappend wellboxes {*}[dict get $r boxes] }
        if {$well eq "n"} {
            set ys {}
            foreach b [dict get $r boxes] { lappend ys [lindex $b 1] [lindex $b 3] }
            tapcolumn psd psc [expr {[dict get $r x1] + 60}] [lmin $ys] [lmax $ys]
            dict set r x1 [expr {[dict get $r x1] + 200}]
        }
        set far [expr {min($far, [dict get $r far])}]
        set cursor [expr {[dict get $r x1] + 100}]
        set lastwell $well
    }
    set coreright [expr {max($cursor, $lastdrv) + 100}]
    foreach n {vcp_g vcn_g} { set extend(core_g,$n) [list $xstart $coreright] }
    # Supply tracks either side give each detector line the same neighbours.
    foreach n [concat $edgeports vdd vss] { set extend(core_d,$n) [list 38 $coreright] }
    rail vdd $yd $xstart $coreright
    rail vss [expr {$yd + 2438}] $xstart $coreright
    rect nwell [expr {$xstart - 200}] [expr {$yg - 70}] [expr {$coreright + 200}] [expr {$yd + 1560}]
    foreach b $wellboxes {
        lassign $b a c e f
        rect nwell [expr {$a - 60}] [expr {$c - 60}] [expr {$e + 60}] [expr {$yg - 70}]
    }
    set ycur [expr {$far - 100}]

    # CASCODE LEVEL RESISTORS
    set rx [expr {$coreright + [U 3]}]
    set rx [expr {[resistor $rx [expr {$ycur + 150}] bot 18.75 4 rsp vdd C0] + [U 2]}]
    set rx [expr {[resistor $rx [expr {$ycur + 150}] bot 18.75 4 vss rsn C0] + [U 2]}]

    # BUFFER RESISTORS
    set rx [expr {[resistor $rx [expr {$ycur + 150}] bot 6 2 comp stage1 C0] + [U 2]}]
    set rx [resistor $rx [expr {$ycur + 150}] bot 12.5 4 load_g load_d C0 0.35]
    set cellright [expr {$rx + [U 1]}]

    # UP SOURCES
    # W48 L2 units as one finger each, mirrored about the row's centre.
    chan C0
    set slots {}
    foreach {g d u} {tap - - ug3 up_mid 4 ug2 up_mid 2 tap - - vbp up_mid 4 vbp pref 2 tap - - ug1 up_mid 1 ug0 up_mid 1
                     vbr vbr 1 ug1 up_mid 1 tap - - vbp pref 2 vbp up_mid 4 tap - - ug2 up_mid 2 ug3 up_mid 4 tap - -} {
        if {$g eq "tap"} { lappend slots tap; continue }
        lappend slots [list [list $P [expr {48*$u}] 2 $u $g vdd $d]]
    }
    set upgate [expr {$ycur - 300}]
    row upsrc p 0 C0 C1 [rowplan $slots 0]

    # BUFFER CAPACITORS
    # The capacitors lie over the source fingers, which carry no metal3, and each plate
    # comes up on metal4 to the channel above. A capacitor moves right until its drops
    # clear every other drop in that channel.
    set ptop [expr {$upgate - 76 - [U 1.5]}]
    set x [expr {$xstart + [U 4]}]
    foreach {w top bot} {29 comp idle 22 idle vss 10 stage1 load_g} {
        set info [mkdev sky130_fd_pr__cap_mim_m3_1 w $w l $w wmax 31 lmax 31]
        set geo [dict get $info geo]
        lassign [extent $geo metal3] mx0 my0 mx1 my1
        lassign [lindex [dict get $geo mimcapcontact] 0] a b c d
        set tx [expr {($a + $c)/2 - $mx0}]
        set ty [expr {$d - 100 - $my1}]
        lassign [lindex [dict get $geo via3] 0] a b c d
        set bx [expr {($a + $c)/2 - $mx0}]
        set by [expr {$d - 60 - $my1}]
        set clear 0
        while {!$clear} {
            set clear 1
            foreach s $stubs(C0) {
                set sx [lindex $s 0]
                if {abs($sx - $x - $tx) < 200 || abs($sx - $x - $bx) < 200} { set clear 0; incr x 40; break }
            }
        }
        place $info [expr {$x - $mx0}] [expr {$ptop - $my1}]
        stub C0 [expr {$x + $tx}] [expr {$ptop + $ty}] $top bot m4
        stub C0 [expr {$x + $bx}] [expr {$ptop + $by}] $bot bot m4
        set x [expr {$x + $mx1 - $mx0 + [U 3]}]
    }

    # DOWN SINKS
    # W8 L2 units, mirrored as the sources.
    chan C1
    set slots {}
    foreach {g d u} {dg3 dn_mid 4 dg2 dn_mid 2 icp_in dn_mid 4 icp_in conv 2 dg1 dn_mid 1 icp_in ref_drain 1
                     dg0 dn_mid 1 icp_in vbr 1 dg1 dn_mid 1 icp_in conv 2 icp_in dn_mid 4 dg2 dn_mid 2 dg3 dn_mid 4} {
        lappend slots [list [list $N [expr {8*$u}] 2 $u $g vss $d]]
    }
    row dnsnk n 1 C2 C1 [rowplan $slots 1]

    # REFERENCE, CASCODE LEVELS AND SWITCHES
    # Each pmos slot stands over its nmos counterpart.
    chan C2
    set cols {}
    lappend cols [list [list [list $P 24 2 4 vbr vdd vcn_d]] [list [list $N 4 2 1 icp_in vss vcp_d]]]
    foreach k {0 1 2 3} u {1 2 4 8} {
        lappend cols [list [list [list $P [expr {3*$u}] 2 [expr {max(1, $u/2)}] vbr vdd rn$k]] \
            [list [list $N [expr {0.5*$u}] 2 1 icp_in vss rp$k]]]
    }
    lappend cols [list [list [list $PL 24 0.5 4 vcp_d pref vbp]] \
        [list [list $N 3 0.5 1 vcn_d ref_drain icp_in] [list $N 12 0.5 2 vcn_en conv vbp]]]
    lappend cols [list [list [list $PL 3 0.5 1 vcp_d rsp vcp_d]] [list [list $N 1.5 0.5 1 vcn_d rsn vcn_d]]]
    foreach k {0 1 2 3} {
        lappend cols [list [list [list $PL 1 0.35 1 trimb$k vcp_d rp$k] [list $PL 1 0.35 1 trim$k rsp rp$k]] \
            [list [list $NL 1 0.15 1 trim$k vcn_d rn$k] [list $NL 1 0.15 1 trimb$k rsn rn$k]]]
    }
    foreach k {0 1 2 3} {
        lappend cols [list [list [list $P 0.42 0.15 1 trimb$k vbp ug$k] [list $P 0.42 0.15 1 trim$k vdd ug$k] \
                [list $P 0.42 0.15 1 trimb$k icp_in dg$k]] \
            [list [list $N 0.42 0.15 1 trim$k vbp ug$k] [list $N 0.42 0.15 1 trim$k icp_in dg$k] \
                [list $N 0.42 0.15 1 trimb$k vss dg$k]]]
    }
    lappend cols [list [list [list $P 0.42 0.15 1 runb vcp_d vcp_g] [list $P 0.42 0.15 1 run vdd vcp_g]] \
        [list [list $N 0.42 0.15 1 run vcp_d vcp_g]]]
    lappend cols [list [list [list $P 0.42 0.15 1 runb vcn_d vcn_g]] \
        [list [list $N 0.42 0.15 1 run vcn_d vcn_g] [list $N 0.42 0.15 1 runb vss vcn_g]]]
    lappend cols [list [list [list $P 0.42 0.15 1 enb vcn_d vcn_en]] \
        [list [list $N 0.42 0.15 1 en vcn_d vcn_en] [list $N 0.42 0.15 1 enb vss vcn_en]]]
    lappend cols [list [list [list $PL 2 0.35 1 hold vctrl inp] [list $PL 2 0.35 1 holdb vmid inp]] \
        [list [list $NL 1 0.15 1 holdb vctrl inp] [list $NL 1 0.15 1 hold vmid inp]]]
    lappend cols [list [list [list $PL 2 0.35 1 hold idle inn] [list $PL 2 0.35 1 holdb vctrl inn]] \
        [list [list $NL 1 0.15 1 holdb idle inn] [list $NL 1 0.15 1 hold vctrl inn]]]
    lappend cols [list [list [list $PL 20 0.35 4 holdb idle vctrl]] \
        [list [list $NL 5 0.15 1 hold idle vctrl] [list $NL 5 0.15 1 hold idle vctrl]]]
    lassign [pairplan $cols] ptop nbot
    row pmisc p 0 C2 C3 $ptop
    chan C3
    row nmisc n 1 C4 C3 $nbot

    # CONTROL LOGIC
    # Each gate sits between a well tap and a fill_8, whose width takes the pin
    # jogs. A pin leaves on metal1 at its own height to a via stack in the gap.
    set pinpos {
        nor2b_1 {A {1.14 1.195 R} B_N {0.21 1.0 L} Y {1.935 2.05 R}}
        inv_1   {A {0.485 1.195 L} Y {0.885 1.9 R}}
        nand2_1 {A {1.1 1.2 R} B {0.26 1.19 L} Y {0.7 1.9 L}}
    }
    set cellw {nor2b_1 2.3 inv_1 1.38 nand2_1 1.38}
    set gates {
        {nor2b_1 A preset B_N en Y run}
        {inv_1 A run Y runb}
        {nand2_1 A preset B en Y holdb}
        {inv_1 A holdb Y hold}
        {inv_1 A en Y enb}
        {inv_1 A trim0 Y trimb0}
        {inv_1 A trim1 Y trimb1}
        {inv_1 A trim2 Y trimb2}
        {inv_1 A trim3 Y trimb3}
    }
    chan C4
    set y0 [expr {$ycur - 300 - [U 2.96]}]
    set x $xstart
    set gapw [U 4.14]
    foreach g $gates {
        set c [lindex $g 0]
        getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent $x $y0
        getcell sky130_fd_sc_hd__fill_8 child 0 0 parent [expr {$x + [U 0.46]}] $y0
        set cx [expr {$x + $gapw}]
        getcell sky130_fd_sc_hd__$c child 0 0 parent $cx $y0
        set left 4; set right 0
        foreach {p n} [lrange $g 1 end] {
            lassign [dict get $pinpos $c $p] px py dir
            set px [expr {$cx + [U $px]}]
            set py [expr {$y0 + [U $py]}]
            if {$dir eq "L"} {
                set sx [expr {$x + [U 0.5] + $left*150}]; incr left -1
            } else {
                set sx [expr {$cx + [U [dict get $cellw $c]] + [U 0.5] + $right*150}]; incr right
            }
            rect mcon [expr {$px-17}] [expr {$py-17}] [expr {$px+17}] [expr {$py+17}]
            rect m1 [expr {min($px,$sx)-32}] [expr {$py-29}] [expr {max($px,$sx)+32}] [expr {$py+29}]
            via1 $sx $py
            via2 $sx $py
            stub C4 $sx $py $n bot
        }
        set x [expr {$cx + [U [dict get $cellw $c]]}]
    }
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent $x $y0
    getcell sky130_fd_sc_hd__fill_8 child 0 0 parent [expr {$x + [U 0.46]}] $y0
    foreach net {vss vdd} yc [list $y0 [expr {$y0 + [U 2.72]}]] {
        set tx [trunkx $net]
        rect m1 [expr {$tx - 38}] [expr {$yc - 24}] [expr {$xstart}] [expr {$yc + 24}]
        via1 $tx $yc
        via2 $tx $yc
        lappend trunkpts($net) $yc
    }
    set ycur [expr {$y0 - [U 0.24] - 300}]

    # IDLE BUFFER
    # Each pmos slot stands over its nmos counterpart, as in the reference rows.
    chan C5
    set cols {}
    lappend cols [list [list [list $P 12 4 1 pbias vdd pbias] [list $P 0.42 0.15 1 en vdd pbias] [list $P 12 4 1 pbias vdd casc_n]] \
        [list [list $N 4 4 1 nbias vss pbias] [list $N 1 6 1 casc_n vss casc_n]]]
    lappend cols [list [list [list $PL 5 4 1 casc_p vdd casc_p]] [list [list $N 4 4 1 nbias vss casc_p]]]
    lappend cols [list [list [list $P 48 4 4 pbias vdd tail_p]] [list [list $N 16 4 2 nbias vss tail_n] [list $N 20 4 2 ibias vss ibias]]]
    foreach in {inn inp} top {top_a top_b} bottom {bottom_a bottom_b} drain {mirror stage1} {
        lappend cols [list [list [list $PL 50 2 5 $in tail_p $bottom]] [list [list $NL 25 2 5 $in tail_n $top]]]
        lappend cols [list [list [list $P 36 4 3 pbias vdd $top] [list $PL 10 0.5 1 casc_p $top $drain]] \
            [list [list $N 16 4 2 mirror vss $bottom] [list $N 4 0.5 1 casc_n $bottom $drain]]]
    }
    lappend cols [list [list [list $P 40 0.5 4 load_g vdd idle]] \
        [list [list $N 20 1 2 stage1 vss idle] [list $N 0.42 0.15 1 enb vss stage1]]]
    lappend cols [list [list [list $P 4 0.5 1 load_d vdd load_d] [list $P 0.42 0.15 1 en vdd load_d]] \
        [list [list $N 4 4 1 nbias vss load_d]]]
    lappend cols [list [list [list $P 0.42 0.15 1 enb ibias nbias]] \
        [list [list $N 0.42 0.15 1 en ibias nbias] [list $N 0.42 0.15 1 enb vss nbias]]]
    lassign [pairplan $cols] ptop nbot
    set buftop $ycur
    row pbuf p 0 C5 C6 $ptop
    chan C6
    row nbuf n 1 C7 C6 $nbot
    chan C7

    # CHANNELS AND TRUNKS
    if {$pass == 1} {
        array set nch {}
        array unset nch
        foreach ch $channels {
            set seen {}
            foreach s $stubs($ch) {
                set n [lindex $s 2]
                if {[lsearch $seen $n] < 0} { lappend seen $n; incr nch($n) }
            }
        }
        set finaltrunks $trunklist
        foreach n [lsort [array names nch]] {
            if {$nch($n) > 1 && [lsearch $finaltrunks $n] < 0} { lappend finaltrunks $n }
        }
        set trunklist $finaltrunks
        set trunknets $finaltrunks
        foreach ch $channels { assign $ch }

        # Trunks whose channels lie apart share a column.
        set span [dict create]
        foreach ch $channels {
            set i [lsearch $channels $ch]
            foreach n [dict keys $trackoff($ch)] {
                if {[lsearch $finaltrunks $n] < 0} continue
                if {[dict exists $span $n]} {
                    lassign [dict get $span $n] a b
                    dict set span $n [list [expr {min($a, $i)}] [expr {max($b, $i)}]]
                } else {
                    dict set span $n [list $i $i]
                }
            }
        }
        set colof [dict create]
        set colw {}
        set cols {}
        foreach n $finaltrunks {
            set alone [expr {[lsearch {vdd vss} $n] >= 0 || [wideof $n] > 0 || ![dict exists $span $n]}]
            if {!$alone} { lassign [dict get $span $n] a b }
            set found -1
            if {!$alone} {
                set c 0
                foreach members $cols {
                    set ok 1
                    foreach m $members {
                        if {[lsearch {vdd vss} $m] >= 0 || [wideof $m] > 0 || ![dict exists $span $m]} { set ok 0; break }
                        lassign [dict get $span $m] ma mb
                        if {!($b < $ma || $a > $mb)} { set ok 0; break }
                    }
                    if {$ok} { set found $c; break }
                    incr c
                }
            }
            if {$found < 0} {
                set found [llength $cols]
                lappend cols {}
                lappend colw [expr {140 + 2*[wideof $n]}]
            }
            lset cols $found [concat [lindex $cols $found] $n]
            dict set colof $n $found
        }
    }
}

foreach ch $channels { channelm4 $ch }

foreach n $trunknets {
    if {![info exists trunkpts($n)]} continue
    set tx [trunkx $n]
    set ys $trunkpts($n)
    set y1 [expr {[lmax $ys] + 38}]
    set y0 [expr {min([lmin $ys] - 38, $y1 - 200)}]
    set hw [expr {38 + [wideof $n]}]
    rect m3 [expr {$tx-$hw}] $y0 [expr {$tx+$hw}] $y1
}

# PORTS
foreach n $ports {
    set tx [trunkx $n]
    set y1 [expr {[lmax $trunkpts($n)] + 38}]
    box values [expr {$tx-38}] [expr {$y1-76}] [expr {$tx+38}] $y1
    label $n c m3
    port make
}

select top cell
puts "cell bbox [box values]"
puts "trunks [llength $trunklist] in [llength $colw] columns"
gds write $out/nahvel_cp.gds
cellname filepath nahvel_cp $out
save
quit -noprompt

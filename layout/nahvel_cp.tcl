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
    set xs {}; set ys {}
    foreach l {pdiff ndiff pdiffc ndiffc poly polycont xpolycontact ppolyres metal3} {
        if {[dict exists $geo $l]} {
            foreach r [dict get $geo $l] { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
        }
    }
    dict set info x0 [tcl::mathfunc::min {*}$xs]
    dict set info x1 [tcl::mathfunc::max {*}$xs]
    dict set info y0 [tcl::mathfunc::min {*}$ys]
    dict set info y1 [tcl::mathfunc::max {*}$ys]
    set devcache($key) $info
    return $info
}

proc place {info x y} {
    getcell [dict get $info cell] child 0 0 parent $x $y
}

# ROUTING RECORDS
# points($channel,$net): x of every drop onto that net's track in that channel
# chantop($channel): top edge of the channel
array set points {}
array set chantop {}
set channels {}
proc drop {ch net x} {
    global points
    lappend points($ch,$net) $x
}

# A row of MOSFET slots. Each slot holds one or more devices side by side:
# {type W L nf gate source drain}. Gates connect up to channel gch, sources and
# drains down to channel sch through bars below the devices.
set rowy {}
proc mosrow {name well ytop gch sch slots} {
    global rowy
    set x $::xstart
    set low $ytop
    set gates {}
    foreach slot $slots {
        set sx0 $x
        set dx $x
        set devs {}
        foreach d $slot {
            lassign $d type w l nf g s dr
            set fw [expr {double($w)/$nf}]
            set info [mkdev $type w $fw l $l nf $nf guard 0 topc 1 botc 0]
            set top 0
            foreach r [dict get $info gates] { set top [expr {max($top, [lindex $r 3])}] }
            set cx [expr {$dx - [dict get $info x0]}]
            set cy [expr {$ytop - $top - 80}]
            place $info $cx $cy
            lappend devs [list $info $cx $cy $g $s $dr]
            set dx [expr {$cx + [dict get $info x1] + 120}]
        }
        # nets on the bars, in order of appearance
        set nets {}
        set bot 1e9
        foreach dv $devs {
            lassign $dv info cx cy g s dr
            set i 0
            foreach st [dict get $info stripes] {
                set n [expr {$i % 2 ? $dr : $s}]
                if {[lsearch $nets $n] < 0} { lappend nets $n }
                set bot [expr {min($bot, $cy + [lindex $st 1])}]
                incr i
            }
        }
        set bot [expr {int($bot)}]
        set need [expr {60 + [llength $nets]*150}]
        set sx1 [expr {max($dx - 120, $sx0 + $need)}]
        # stripes down to their bars
        set k 0
        foreach n $nets {
            set by [expr {$bot - 110 - $k*150}]
            set sx [expr {$sx0 + 60 + $k*150}]
            set xs [list $sx]
            foreach dv $devs {
                lassign $dv info cx cy g s dr
                set i 0
                foreach st [dict get $info stripes] {
                    set sn [expr {$i % 2 ? $dr : $s}]
                    if {$sn eq $n} {
                        set xc [expr {$cx + [lindex $st 0]}]
                        rect m1 [expr {$xc-23}] [expr {$by}] [expr {$xc+23}] [expr {$cy + [lindex $st 1] + 10}]
                        via1 $xc $by
                        lappend xs $xc
                    }
                    incr i
                }
            }
            rect m2 [expr {[tcl::mathfunc::min {*}$xs]-38}] [expr {$by-32}] [expr {[tcl::mathfunc::max {*}$xs]+38}] [expr {$by+32}]
            via2 $sx $by
            lappend ::stubs($sch) [list $sx $by $n]
            set low [expr {min($low, $by)}]
            incr k
        }
        # gates up to the gate channel
        foreach dv $devs {
            lassign $dv info cx cy g s dr
            set gx0 1e9; set gx1 -1e9; set gy0 1e9; set gy1 -1e9
            foreach r [dict get $info gates] {
                lassign $r a b c d
                set gx0 [expr {min($gx0, $a)}]; set gx1 [expr {max($gx1, $c)}]
                set gy0 [expr {min($gy0, $b)}]; set gy1 [expr {max($gy1, $d)}]
            }
            set gx0 [expr {int($cx + $gx0 - 12)}]; set gx1 [expr {int($cx + $gx1 + 12)}]
            set gy0 [expr {int($cy + $gy0 - 6)}]; set gtop [expr {$cy + $gy1 + 80}]
            rect m1 $gx0 $gy0 $gx1 $gtop
            set gx [expr {($gx0 + $gx1)/2}]
            set gy [expr {$gtop - 38}]
            via1 $gx $gy
            via2 $gx $gy
            lappend ::stubs($gch) [list $gx $gy $g]
        }
        set x [expr {$sx1 + 160}]
    }
    set ::rowx1($name) $x
    set ::rowlow($name) $low
    # well tap strip above the gates
    set ty [expr {$ytop + 60}]
    if {$well eq "p"} {
        rect nwell [expr {$::trunkx0 - 200}] [expr {$low + 100}] [expr {$x + 100}] [expr {$ty + 160}]
        tapstrip nsd nsc $ty $x vdd
    } else {
        tapstrip psd psc $ty $x vss
    }
    return $low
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

# Trunk columns at the left edge, one for each net that leaves its channel.
set trunklist {}
# vctrl and idle run on wide metal, alike, from the steering drains outwards.
set wide {vctrl 160 idle 160}
proc wideof {net} {
    if {[dict exists $::wide $net]} { return [dict get $::wide $net] }
    return 0
}
proc trunkx {net} {
    global trunklist
    if {[dict exists $::local $net]} { return [dict get $::local $net] }
    if {[lsearch $trunklist $net] < 0} { lappend trunklist $net }
    set x $::trunkx0
    foreach n $trunklist {
        set p [expr {160 + 2*[wideof $n]}]
        if {$n eq $net} { return [expr {$x + $p/2}] }
        set x [expr {$x + $p}]
    }
}

proc chanheight {ch} {
    set nets {}
    foreach s $::stubs($ch) { set n [lindex $s 2]; if {[lsearch $nets $n] < 0} { lappend nets $n } }
    set h 0
    foreach n $nets { incr h [expr {150 + [wideof $n]}] }
    return $h
}

proc slotgates {slots} {
    set nets {}
    foreach slot $slots { foreach d $slot { set g [lindex $d 4]; if {[lsearch $nets $g] < 0} { lappend nets $g } } }
    return [llength $nets]
}

# Rows are stacked from the top: gate channel, tap strip, devices, bars, source
# and drain channel.
proc stackrow {name well slots} {
    global ycur
    set gch ${name}_g
    set sch ${name}_s
    set ::stubs($gch) {}
    set ::stubs($sch) {}
    set ::chantop($gch) $ycur
    set ytop [expr {$ycur - [slotgates $slots]*150 - 360}]
    set low [mosrow $name $well $ytop $gch $sch $slots]
    set ::chantop($sch) [expr {$low - 100}]
    set ycur [expr {$low - 100 - [chanheight $sch] - 200}]
    lappend ::channels $gch $sch
}

# CELL
cellname create nahvel_cp
load nahvel_cp
set trunkx0 [U 1]
set xstart [U 74]

# Port trunks come first, so that they lie in this order from the left edge.
set trunklist {vdd vss vctrl idle icp_in ibias trim0 trim1 trim2 trim3 en preset vmid}
# The steering nets climb on metal4 just left of the devices, not from the trunk columns, which
# keeps their tracks short; their x is set once all trunks are known.
set local [dict create]
set localnets {up_common suo_gate sdo_gate sui_gate sdi_gate dn_common}
set ports {vdd vss vctrl icp_in ibias trim0 trim1 trim2 trim3 en preset vmid}
set ycur 0

set P sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt

# UP SOURCES
# W48 L2 units as four W12 fingers, each with its cascode beside it. The two
# rows are point-symmetric about the array's centre; X is a dummy with every
# terminal on vdd.
proc upslot {u} {
    global P PL
    switch -- $u {
        R { return [list [list $P 48 2 4 vbp vdd pref] [list $PL 12 0.5 1 vcp pref vbp]] }
        X { return [list [list $P 48 2 4 vdd vdd vdd] [list $PL 12 0.5 1 vdd vdd vdd]] }
        default { return [list [list $P 48 2 4 up_gate$u vdd up_mid$u] [list $PL 12 0.5 1 vcp up_mid$u up_common]] }
    }
}
foreach {row order} {
    upa {X 0 4 3 R 0 4 2 1 4 0 R 3 4 0 X}
    upb {X 0 4 3 R 0 4 X 2 4 0 R 3 4 0 X}
} {
    set slots {}
    foreach u $order { lappend slots [upslot $u] }
    stackrow $row p $slots
}

# BUFFER PMOS
set slots {}
set tp [list $PL 15 0.5 3 vbuf_p vdd tail_p]
lappend slots [list [list $PL 15 0.5 3 vbuf_p vdd vbuf_p] $tp $tp]
set ia [list $PL 10 1 2 inn tail_p bottom_a]
set ib [list $PL 10 1 2 inp tail_p bottom_b]
set id [list $PL 10 1 2 vdd vdd vdd]
lappend slots [list $id $ia $ib $ib $ia $id]
foreach side {a b a b a b} {
    if {$side eq "a"} { set d mirror } else { set d stage1 }
    lappend slots [list [list $PL 15 0.5 3 mirror vdd top_$side] [list $PL 15 0.35 3 vcp top_$side $d]]
}
set ou [list $PL 15 0.5 3 stage1 vdd idle]
lappend slots [list $ou $ou $ou $ou $ou $ou $ou $ou $ou $ou]
stackrow pbuf p $slots

# STEERING, PRESET, TRIM AND BIAS PMOS
# Dummies have every terminal on vdd so that LVS drops them.
set dp [list $P 5 0.15 1 vdd vdd vdd]
set so [list $P 5 0.15 1 suo_gate up_common vctrl]
set si [list $P 5 0.15 1 sui_gate up_common idle]
set slots [list [list $dp $so $si $si $so $dp]]
set o2 [list $P 5 0.15 1 holdb idle vctrl]
lappend slots [list $o2 $o2 $o2 $o2]
lappend slots [list [list $P 2 0.15 1 hold vctrl inp] [list $P 2 0.15 1 holdb vmid inp] \
    [list $P 2 0.15 1 hold idle inn] [list $P 2 0.15 1 holdb vctrl inn]]
lappend slots [list [list $P 0.42 0.15 1 en vdd stage1]]
foreach k {0 1 2 3 4} g {run on0 on1 on2 on3} gb {runb on0b on1b on2b on3b} {
    lappend slots [list [list $P 0.42 0.15 1 $gb vcn dn_gate$k] [list $P 0.42 0.15 1 $gb vbp up_gate$k] \
        [list $P 0.42 0.15 1 $g vdd up_gate$k]]
}
lappend slots [list [list $P 0.42 0.15 1 enb vcn vcn_en] [list $P 0.42 0.15 1 enb ibias vbuf]]
lappend slots [list [list $PL 12 0.5 1 vcp vcp_res vcp] [list $PL 12 0.5 1 vcp vcn_top vcn]]
stackrow pmisc p $slots

# CONTROL LOGIC
# Each gate sits between a well tap and a fill_8, whose width takes the pin
# jogs. A pin leaves on metal1 at its own height to a via stack in the gap.
set pinpos {
    nor2b_1 {A {1.14 1.195 R} B_N {0.21 1.0 L} Y {1.935 2.05 R}}
    inv_1   {A {0.485 1.195 L} Y {0.885 1.9 R}}
    inv_2   {A {0.27 1.2 L} Y {0.69 1.9 R}}
    nor2_4  {A {0.5 1.16 L} B {2.8 1.16 L} Y {2.8 1.62 R}}
    nand2_4 {A {3.3 1.2 L} B {0.9 1.2 L} Y {1.52 2.0 R}}
    nand2_1 {A {1.1 1.2 R} B {0.26 1.19 L} Y {0.7 1.9 L}}
}
set cellw {nor2b_1 2.3 inv_1 1.38 nand2_1 1.38 inv_2 1.38 nor2_4 4.14 nand2_4 4.14}
# Steering drivers first, next to the edge, so that the detector's lines stay short. Each
# driver's two inputs are tied: the NOR pulls the up pair's gates down strongly and up weakly,
# the NAND does the opposite for the down pair.
set gates {
    {inv_2 A up Y up_n}
    {inv_2 A upb Y upb_n}
    {inv_2 A dn Y dn_n}
    {inv_2 A dnb Y dnb_n}
    {nor2_4 A upb_n B upb_n Y suo_gate}
    {nor2_4 A up_n B up_n Y sui_gate}
    {nand2_4 A dn_n B dn_n Y sdo_gate}
    {nand2_4 A dnb_n B dnb_n Y sdi_gate}
    {nor2b_1 A preset B_N en Y run}
    {inv_1 A run Y runb}
    {nand2_1 A trim0 B run Y on0b}
    {inv_1 A on0b Y on0}
    {nand2_1 A trim1 B run Y on1b}
    {inv_1 A on1b Y on1}
    {nand2_1 A trim2 B run Y on2b}
    {inv_1 A on2b Y on2}
    {nand2_1 A trim3 B run Y on3b}
    {inv_1 A on3b Y on3}
    {nand2_1 A preset B en Y holdb}
    {inv_1 A holdb Y hold}
    {inv_1 A en Y enb}
}
set ch logic_g
set stubs($ch) {}
set nets {}
foreach g $gates { foreach {p n} [lrange $g 1 end] { if {[lsearch $nets $n] < 0} { lappend nets $n } } }
set chantop($ch) $ycur
lappend channels $ch
set y0 [expr {$ycur - [llength $nets]*150 - 300 - [U 2.96]}]
set x $xstart
set gapw [U 4.14]
set gi 0
foreach g $gates {
    set c [lindex $g 0]
    set gx($gi) $x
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
        lappend stubs($ch) [list $sx $py $n]
    }
    set x [expr {$cx + [U [dict get $cellw $c]]}]
    incr gi
}
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent $x $y0
getcell sky130_fd_sc_hd__fill_8 child 0 0 parent [expr {$x + [U 0.46]}] $y0
set x [expr {$x + $gapw}]
# rails to the supply trunks
foreach net {vss vdd} yc [list $y0 [expr {$y0 + [U 2.72]}]] {
    set tx [trunkx $net]
    rect m1 [expr {$tx - 38}] [expr {$yc - 24}] [expr {$xstart}] [expr {$yc + 24}]
    via1 $tx $yc
    via2 $tx $yc
    lappend trunkpts($net) $yc
}
set ycur [expr {$y0 - [U 0.24] - 600}]

# STEERING, PRESET, TRIM AND BIAS NMOS
set dn_ [list $N 1.5 0.15 1 vss vss vss]
set so [list $N 1.5 0.15 1 sdo_gate dn_common vctrl]
set si [list $N 1.5 0.15 1 sdi_gate dn_common idle]
set slots [list [list $dn_ $so $si $si $so $dn_]]
set o1 [list $N 5 0.15 1 hold idle vctrl]
lappend slots [list $o1 $o1]
lappend slots [list [list $N 1 0.15 1 holdb vctrl inp] [list $N 1 0.15 1 hold vmid inp] \
    [list $N 1 0.15 1 holdb idle inn] [list $N 1 0.15 1 hold vctrl inn]]
foreach k {0 1 2 3 4} g {run on0 on1 on2 on3} gb {runb on0b on1b on2b on3b} {
    lappend slots [list [list $N 0.42 0.15 1 $g vcn dn_gate$k] [list $N 0.42 0.15 1 $gb vss dn_gate$k] \
        [list $N 0.42 0.15 1 $g vbp up_gate$k]]
}
lappend slots [list [list $N 0.42 0.15 1 en vcn vcn_en] [list $N 0.42 0.15 1 enb vss vcn_en]]
lappend slots [list [list $N 0.42 0.15 1 en ibias vbuf] [list $N 0.42 0.15 1 enb vss vbuf]]
lappend slots [list [list $N 4 0.5 1 vcn vcn_res vcn]]
set na [list $NL 5 1 1 inn tail_n top_a]
set nb [list $NL 5 1 1 inp tail_n top_b]
set nd [list $NL 5 1 1 vss vss vss]
lappend slots [list $nd $na $nb $nb $na $nd]
stackrow nmisc n $slots

# BUFFER NMOS
set slots {}
set ibd [list $N 10 2 2 ibias vss ibias]
lappend slots [list $ibd $ibd $ibd $ibd $ibd]
set tn [list $N 10 2 2 vbuf vss tail_n]
lappend slots [list [list $N 10 2 2 vbuf vss vbuf_p] $tn $tn]
foreach side {a b a b a b} {
    if {$side eq "a"} { set d mirror } else { set d stage1 }
    lappend slots [list [list $N 10 2 2 vbuf vss bottom_$side] [list $N 5 0.5 1 vcn bottom_$side $d]]
}
set sk [list $N 10 2 2 vbuf vss idle]
lappend slots [list $sk $sk $sk $sk $sk $sk $sk $sk $sk $sk]
stackrow nbuf n $slots

# DOWN SOURCES
# W8 L2 units as two W4 fingers with their cascodes; X is a dummy on vss.
proc dnslot {u} {
    global N
    switch -- $u {
        ref { return [list [list $N 8 2 2 icp_in vss ref_drain] [list $N 4 0.5 1 vcn ref_drain icp_in]] }
        bcp { return [list [list $N 8 2 2 icp_in vss vcp] [list $N 4 0.5 1 vss vss vss]] }
        cv  { return [list [list $N 8 2 2 icp_in vss conv] [list $N 4 0.5 1 vcn_en conv vbp]] }
        X   { return [list [list $N 8 2 2 vss vss vss] [list $N 4 0.5 1 vss vss vss]] }
        default { return [list [list $N 8 2 2 icp_in vss dn_mid$u] [list $N 4 0.5 1 dn_gate$u dn_mid$u dn_common]] }
    }
}
foreach {row order} {
    dna {X 0 4 3 cv 0 4 ref 2 1 4 0 cv 3 4 0 X}
    dnb {X 0 4 3 cv 0 4 X 2 bcp 4 0 cv 3 4 0 X}
} {
    set slots {}
    foreach u $order { lappend slots [dnslot $u] }
    stackrow $row n $slots
}

# RESISTORS AND MIM CAPACITORS
# res_high_po W1 in series segments joined on metal1; both ends of an even
# string come out at the top. Bodies sit on the substrate (vss).
set ch passive_g
set stubs($ch) {}
set chantop($ch) $ycur
lappend channels $ch
set ptop [expr {$ycur - 8*150 - 400}]
set x $xstart
foreach {l nx na nb} {20 4 vcp_res vdd 20 4 vcn_top vdd 16 4 vcn_res vss 3 2 comp stage1} {
    set info [mkdev sky130_fd_pr__res_high_po_0p69 w 1 wmax 1 l $l nx $nx guard 0]
    set heads [lsort -integer -index 0 [dict get $info geo xpolycontact]]
    set cx [expr {$x - [dict get $info x0]}]
    set cy [expr {$ptop - [dict get $info y1]}]
    place $info $cx $cy
    set tops {}; set bots {}
    foreach h $heads {
        lassign $h a b c d
        if {$b > 0} { lappend tops [list [expr {$cx+$a}] [expr {$cy+$b}] [expr {$cx+$c}] [expr {$cy+$d}]] } \
        else { lappend bots [list [expr {$cx+$a}] [expr {$cy+$b}] [expr {$cx+$c}] [expr {$cy+$d}]] }
    }
    for {set i 0} {$i < $nx - 1} {incr i} {
        if {$i % 2 == 0} { set hs $bots } else { set hs $tops }
        lassign [lindex $hs $i] a b c d
        lassign [lindex $hs [expr {$i+1}]] a2 b2 c2 d2
        rect m1 $a [expr {$b + 20}] $c2 [expr {$d - 20}]
    }
    foreach h [list [lindex $tops 0] [lindex $tops end]] n [list $na $nb] {
        lassign $h hx0 hy0 hx1 hy1
        set hx [expr {($hx0 + $hx1)/2}]
        set hy [expr {$hy1 - 80}]
        via1 $hx $hy
        via2 $hx $hy
        lappend stubs($ch) [list $hx $hy $n]
    }
    set x [expr {$cx + [dict get $info x1] + [U 3]}]
}
# Capacitors: top plate and the bottom plate's strip both come up on metal4.
foreach {w top bot} {31 comp idle 22 idle vss} {
    set info [mkdev sky130_fd_pr__cap_mim_m3_1 w $w l $w wmax 31 lmax 31]
    set geo [dict get $info geo]
    set m3 [dict get $geo metal3]
    set xs {}; set ys {}
    foreach r $m3 { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
    set mx0 [tcl::mathfunc::min {*}$xs]; set my1 [tcl::mathfunc::max {*}$ys]
    set cx [expr {$x + [U 1] - $mx0}]
    set cy [expr {$ptop - $my1}]
    place $info $cx $cy
    lassign [lindex [dict get $geo mimcapcontact] 0] a b c d
    set tx [expr {$cx + ($a + $c)/2}]
    lappend m4stubs [list $tx [expr {$cy + $d - 100}] $top]
    lassign [lindex [dict get $geo via3] 0] a b c d
    set bx [expr {$cx + ($a + $c)/2}]
    lappend m4stubs [list $bx [expr {$cy + $d - 60}] $bot]
    set x [expr {$cx + [tcl::mathfunc::max {*}$xs] + [U 3]}]
}
set ycur [expr {$ptop - [U 40]}]

# CHANNELS AND TRUNKS
foreach s $m4stubs { lappend stubs(passive_g) [linsert $s end m4] }
array set nch {}
foreach ch $channels {
    set seen {}
    foreach s $stubs($ch) {
        set n [lindex $s 2]
        if {[lsearch $seen $n] < 0} { lappend seen $n; incr nch($n) }
    }
}
set trunknets [concat $ports idle]
foreach n [lsort [array names nch]] {
    if {$nch($n) > 1 && [lsearch $trunknets $n] < 0} { lappend trunknets $n }
}
foreach n $trunknets { if {[lsearch $localnets $n] < 0} { trunkx $n } }
set lx [expr {$xstart - 220}]
foreach n [lreverse $localnets] { dict set local $n $lx; incr lx -320 }
if {[trunkx [lindex $trunklist end]] + 200 > $lx + 320} { error "trunks overrun the devices" }

# The detector's four lines enter at the left edge. Each pair's tracks are
# drawn to the same length, so that both lines of a pair see the same wire.
set edgeports {up upb dn dnb}
set partner {up upb upb up dn dnb dnb dn}
proc channelm4 {ch} {
    global stubs
    set ytop $::chantop($ch)
    set nets {}
    foreach s $stubs($ch) { set n [lindex $s 2]; if {[lsearch $nets $n] < 0} { lappend nets $n } }
    set nets [lsort $nets]
    set ty $ytop
    foreach n $nets {
        set hw [expr {32 + [wideof $n]/2}]
        set ty [expr {$ty - 75 - [wideof $n]/2}]
        set xs {}
        foreach s $stubs($ch) {
            lassign $s sx sy sn kind
            if {$sn ne $n} continue
            if {$kind eq "m4"} {
                rect m4 [expr {$sx-38}] $sy [expr {$sx+38}] $ty
                via3 $sx $ty
                rect m3 [expr {$sx-50}] [expr {$ty-50}] [expr {$sx+50}] [expr {$ty+50}]
            } else {
                vwire $sx $sy $ty
            }
            via2 $sx $ty
            lappend xs $sx
        }
        if {[lsearch $::edgeports $n] >= 0} {
            set mate [dict get $::partner $n]
            foreach s $stubs($ch) { if {[lindex $s 2] eq $mate} { lappend xs [lindex $s 0] } }
            lappend xs 38
            box values 0 [expr {$ty-32}] 120 [expr {$ty+32}]
            label $n c m2
            port make
        }
        if {[lsearch $::trunknets $n] >= 0} {
            set tx [trunkx $n]
            lappend xs $tx
            via2 $tx $ty
            if {[dict exists $::local $n]} {
                via3 $tx $ty
                rect m3 [expr {$tx-50}] [expr {$ty-50}] [expr {$tx+50}] [expr {$ty+50}]
            }
            lappend ::trunkpts($n) $ty
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs]-38}] [expr {$ty-$hw}] [expr {[tcl::mathfunc::max {*}$xs]+38}] [expr {$ty+$hw}]
        # Named tracks give the extracted netlist the schematic's names for inner nets.
        if {[lsearch $::ports $n] < 0} {
            set lx [lindex $xs 0]
            box values [expr {$lx-38}] [expr {$ty-32}] [expr {$lx+38}] [expr {$ty+32}]
            label $n c m2
        }
        set ty [expr {$ty - 75 - [wideof $n]/2}]
    }
}
foreach ch $channels { channelm4 $ch }

foreach n $trunknets {
    if {![info exists trunkpts($n)]} continue
    set tx [trunkx $n]
    set ys $trunkpts($n)
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 38}]
    set y0 [expr {min([tcl::mathfunc::min {*}$ys] - 38, $y1 - 200)}]
    set hw [expr {38 + [wideof $n]}]
    if {[dict exists $local $n]} { set layer m4 } else { set layer m3 }
    rect $layer [expr {$tx-$hw}] $y0 [expr {$tx+$hw}] $y1
}

# PORTS
set top 0
foreach n $ports {
    set tx [trunkx $n]
    set y1 [expr {[tcl::mathfunc::max {*}$trunkpts($n)] + 38}]
    box values [expr {$tx-38}] [expr {$y1-76}] [expr {$tx+38}] $y1
    label $n c m3
    port make
}

select top cell
puts "cell bbox [box values]"
gds write $out/nahvel_cp.gds
cellname filepath nahvel_cp $out
save
quit -noprompt

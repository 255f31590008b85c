drc off
load nahvel_pfd -silent

# DRAWING HELPERS
proc um {v} { return "[format %.4f $v]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc cbox {x y w h} {
    box [um [expr {$x-$w/2.0}]] [um [expr {$y-$h/2.0}]] \
        [um [expr {$x+$w/2.0}]] [um [expr {$y+$h/2.0}]]
}

proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w/2.0}]
    rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] \
        [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
}

proc path {layer w points} {
    set n [expr {[llength $points]/2}]
    for {set i 0} {$i < $n-1} {incr i} {
        lassign [lrange $points [expr {2*$i}] [expr {2*$i+3}]] x1 y1 x2 y2
        wire $layer $w $x1 $y1 $x2 $y2
    }
}

# li to metal1, pad long along dir
proc mcon {x y {dir v}} {
    cbox $x $y 0.17 0.17
    paint mcon
    if {$dir eq "v"} { cbox $x $y 0.26 0.34 } else { cbox $x $y 0.34 0.26 }
    paint metal1
}

# bare contact under a rail
proc tie {x y} {
    cbox $x $y 0.17 0.17
    paint mcon
}

# metal1 to metal2, each metal widened along its own dir
proc via1 {x y {d1 h} {d2 v}} {
    cbox $x $y 0.26 0.26
    paint via1
    if {$d1 eq "h"} { cbox $x $y 0.36 0.26 } else { cbox $x $y 0.26 0.36 }
    paint metal1
    if {$d2 eq "h"} { cbox $x $y 0.36 0.26 } else { cbox $x $y 0.26 0.36 }
    paint metal2
}

proc via2 {x y} {
    cbox $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    cbox $x $y 0.32 0.32
    sky130::via3_draw
}

# metal2 from one via1 up or down to a metal3 track, across, and back down to the other
proc hop {x1 y1 x2 y2 y} {
    wire metal2 0.2 $x1 $y1 $x1 $y
    via2 $x1 $y
    wire metal3 0.3 $x1 $y $x2 $y
    via2 $x2 $y
    wire metal2 0.2 $x2 $y $x2 $y2
}

# Inner net named on its own wire, so that the extracted netlist keeps the schematic's name
proc net_label {name layer x y} {
    cbox $x $y 0.1 0.1
    label $name FreeSans 0.1 0 0 0 c $layer
}

proc port_label {name layer x1 y1 x2 y2 index class} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
    port class $class
    port use [expr {$name in {vdd vss} ? ($name eq "vdd" ? "power" : "ground") : "signal"}]
}

# STANDARD CELL ROWS
# Rows abut and alternate; odd rows are flipped so that neighbours share rails.
set row_h 2.72
set cell_w [dict create \
    tapvpwrvgnd_1 0.46 fill_1 0.46 fill_4 1.84 dfrtp_1 9.20 inv_1 1.38 \
    a21oi_1 1.84 dlygate4sd3_1 3.68 or2_1 2.30]
set place [dict create]

proc std {cell inst x row {mirror 0}} {
    global row_h cell_w place
    set y [expr {$row*$row_h}]
    set orient [expr {$row % 2 ? ($mirror ? "180" : "v") : ($mirror ? "h" : "0")}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell sky130_fd_sc_hd__$cell $orient
    identify $inst
    dict set place $inst [list $x $y [dict get $cell_w $cell] [expr {$row % 2}] $mirror]
}

# local pin point to layout point
proc at {inst lx ly} {
    global place row_h
    lassign [dict get $place $inst] x y w flip mirror
    set gx [expr {$mirror ? $x + $w - $lx : $x + $lx}]
    set gy [expr {$flip ? $y + $row_h - $ly : $y + $ly}]
    return [list $gx $gy]
}

# pin points inside each cell's li1 pin, clear of its own metal1
set pin [dict create \
    dfrtp_CLK {0.245 1.30} dfrtp_D {1.645 0.725} dfrtp_Q {9.005 1.12} \
    inv_A {0.485 1.195} inv_Y {0.935 1.185} \
    a21oi_A1 {1.10 1.16} a21oi_A2 {1.59 1.16} a21oi_B1 {0.215 1.15} a21oi_Y {0.2325 2.10} \
    dly_A {0.43 1.335} dly_X {3.435 1.16} \
    or2_A {1.1425 1.045} or2_B {0.3225 1.045} or2_X {2.0225 1.335}]

proc p {inst name} {
    global pin
    return [at $inst {*}[dict get $pin $name]]
}

set ends 16.56
foreach row {0 1 2 3 4} {
    std tapvpwrvgnd_1 tap_l$row 0 $row
    std tapvpwrvgnd_1 tap_r$row $ends $row
}

# row 0: divider delay chain
foreach k {0 1 2} { std fill_1 fill_0$k [expr {0.46+0.46*$k}] 0 }
std dlygate4sd3_1 x30 1.84 0
std dlygate4sd3_1 x31 5.52 0
std dlygate4sd3_1 x32 9.20 0
std dlygate4sd3_1 x33 12.88 0

# row 1: late flop of the divider
std fill_4 fill_1a 0.46 1
std fill_4 fill_1b 2.30 1
std fill_4 fill_1c 4.14 1
std fill_1 fill_1d 5.98 1
std fill_1 fill_1e 6.44 1
std fill_1 fill_1f 6.90 1
std dfrtp_1 x15 7.36 1 1

# row 2: second late flop, hold delay, enable inverter, hold gate
std dfrtp_1 x16 0.46 2
std dlygate4sd3_1 x8 9.66 2
std inv_1 x9 13.34 2
std a21oi_1 x4 14.72 2

# row 3: late flag gate and the late flop of the reference
std or2_1 x17 0.46 3
std fill_4 fill_3a 2.76 3
std fill_1 fill_3b 4.60 3
std fill_1 fill_3c 5.06 3
std fill_1 fill_3d 5.52 3
std fill_1 fill_3e 5.98 3
std fill_1 fill_3f 6.44 3
std fill_1 fill_3g 6.90 3
std dfrtp_1 x14 7.36 3 1

# row 4: reference delay chain
foreach k {0 1 2} { std fill_1 fill_4$k [expr {0.46+0.46*$k}] 4 }
std dlygate4sd3_1 x20 1.84 4
std dlygate4sd3_1 x21 5.52 4
std dlygate4sd3_1 x22 9.20 4
std dlygate4sd3_1 x23 12.88 4

# SUPPLY RAILS
# The full rails are drawn last, once the width is known. Beside the rows they stand
# clear of the device rows, whose tallest strips reach past the rows' own rails.
set x_left -1.5
set y_vdd 16.0
set y_top 17.5
set y_bottom -3.6
set y_vss -2.05
rect metal1 $x_left 13.36 [expr {$ends+0.46}] $y_vdd
rect metal1 $x_left $y_vss [expr {$ends+0.46}] 0.15

# inner row rails reach two metal2 straps left of the rows
foreach y {5.44 10.88} {
    rect metal1 -0.75 [expr {$y-0.24}] 0 [expr {$y+0.24}]
    via1 -0.5 $y h v
}
foreach y {2.72 8.16} {
    rect metal1 -1.35 [expr {$y-0.24}] 0 [expr {$y+0.24}]
    via1 -1.1 $y h v
}
wire metal2 0.4 -0.5 -0.75 -0.5 10.88
via1 -0.5 -0.75 h v
wire metal2 0.4 -1.1 2.72 -1.1 15.6
via1 -1.1 15.6 h v

# TRACKS
# Metal3 levels of the core and of the long runs, bottom to top. ref and div keep
# the height of the chain inputs.
set y_qd_in 2.0
set y_nn 4.715
set y_arm 6.015
set y_out 6.665
set y_rst 7.315
set y_far 10.155
set y_qu_in 12.0
set y_hold 16.75

# STANDARD CELL WIRING
# delay chain links on metal1
foreach {a b} {x20 x21 x21 x22 x22 x23 x30 x31 x31 x32 x32 x33} {
    lassign [p $a dly_X] xa ya
    lassign [p $b dly_A] xb yb
    mcon $xa $ya
    mcon $xb $yb
    rect metal1 [expr {$xa-0.13}] [expr {$ya-0.13}] [expr {$xb+0.13}] [expr {$ya+0.13}]
    rect metal1 [expr {$xb-0.13}] [expr {min($ya,$yb)-0.13}] [expr {$xb+0.13}] [expr {max($ya,$yb)+0.13}]
}

# ref and div: ports and chain inputs, from where both run on to the core
lassign [p x20 dly_A] x_refa y_ref
mcon $x_refa $y_ref; via1 $x_refa $y_ref v v; via2 $x_refa $y_ref
port_label ref metal3 $x_left [expr {$y_ref-0.15}] $x_refa [expr {$y_ref+0.15}] 3 input
lassign [p x30 dly_A] x_diva y_div
mcon $x_diva $y_div; via1 $x_diva $y_div v v; via2 $x_diva $y_div
port_label div metal3 $x_left [expr {$y_div-0.15}] $x_diva [expr {$y_div+0.15}] 4 input

# ref_d: x23.X, x14.CLK, and across on metal3 to x16.CLK
set y_refd 8.2
lassign [p x23 dly_X] xa ya
lassign [p x14 dfrtp_CLK] xb yb
lassign [p x16 dfrtp_CLK] xc yc
foreach {x y} [list $xa $ya $xb $yb $xc $yc] { mcon $x $y; via1 $x $y v v }
hop $xa $ya $xc $yc $y_refd

# div_d: x33.X, x15.CLK
lassign [p x33 dly_X] xa ya
lassign [p x15 dfrtp_CLK] xc yc
foreach {x y} [list $xa $ya $xc $yc] { mcon $x $y; via1 $x $y v v }
wire metal2 0.2 $xa $ya $xc $yc

# en: port, x9.A and the late flops' resets (pins on metal1, widened downwards for the via)
set y_en 5.8
foreach inst {x14 x15 x16} {
    lassign [at $inst 4.07 0.70] xr yr
    lassign [at $inst 4.07 0.45] xe ye
    lassign [at $inst 4.07 0.965] xf yf
    rect metal1 [expr {$xr-0.13}] [expr {min($ye,$yf)}] [expr {$xr+0.13}] [expr {max($ye,$yf)}]
    via1 $xr $yr v v
    set rb($inst) [list $xr $yr]
}
lassign $rb(x14) xe y4
lassign $rb(x15) xe y1
wire metal2 0.2 $xe $y1 $xe $y4
via2 $xe $y_en
lassign $rb(x16) xr yr
wire metal2 0.2 $xr $y_en $xr $yr
via2 $xr $y_en
lassign [p x9 inv_A] xa ya
mcon $xa $ya; via1 $xa $ya v v
wire metal2 0.2 $xa $y_en $xa $ya
via2 $xa $y_en
wire metal3 0.3 [expr {$x_left+0.15}] $y_en $xa $y_en
port_label en metal3 $x_left [expr {$y_en-0.15}] [expr {$x_left+0.5}] [expr {$y_en+0.15}] 5 input

# en_n: x9.Y to x4.B1 on metal1
lassign [p x9 inv_Y] xa ya
lassign [p x4 a21oi_B1] xb yb
mcon $xa $ya; mcon $xb $yb
rect metal1 [expr {$xa-0.13}] [expr {min($ya,$yb)-0.13}] [expr {$xb+0.13}] [expr {max($ya,$yb)+0.13}]
net_label en_n metal1 [expr {($xa+$xb)/2}] $ya

# hold_n_late: x8.X, low in its pin, to x4.A2 on metal1 under the row's pins
lassign [at x8 3.40 0.55] xa ya
lassign [p x4 a21oi_A2] xb yb
mcon $xa $ya; mcon $xb $yb
path metal1 0.17 [list $xa $ya $xb $ya $xb $yb]
net_label hold_n_late metal1 [expr {($xa+$xb)/2}] $ya

# hold_n: x4.Y and x8.A, under rst and up to its track right of the rows
set y_holdn 6.5
set x_holdn 17.4
lassign [p x4 a21oi_Y] xa ya
lassign [p x8 dly_A] xb yb
foreach {x y} [list $xa $ya $xb $yb] {
    mcon $x $y; via1 $x $y v v
    wire metal2 0.2 $x $y $x $y_holdn
    via2 $x $y_holdn
}
wire metal3 0.3 $xb $y_holdn $x_holdn $y_holdn
via2 $x_holdn $y_holdn
wire metal2 0.2 $x_holdn $y_holdn $x_holdn $y_hold
via2 $x_holdn $y_hold

# rst: x4.A1 to its track
lassign [p x4 a21oi_A1] x_rsta y
mcon $x_rsta $y; via1 $x_rsta $y v v
wire metal2 0.2 $x_rsta $y $x_rsta $y_rst
via2 $x_rsta $y_rst

# late_div: x15.Q to x16.D on metal2
lassign [p x15 dfrtp_Q] xq yq
lassign [p x16 dfrtp_D] xd yd
mcon $xq $yq; via1 $xq $yq v v
mcon $xd $yd; via1 $xd $yd v v
path metal2 0.2 [list $xq $yq $xq 5.2 $xd 5.2 $xd $yd]

# late_dn: x16.Q to x17.B across on metal3
set y_latedn 8.85
lassign [p x16 dfrtp_Q] xq yq
lassign [p x17 or2_B] xb yb
mcon $xq $yq; via1 $xq $yq v v
mcon $xb $yb; via1 $xb $yb v v
hop $xq $yq $xb $yb $y_latedn

# late_up: x14.Q to x17.A over x17's output
lassign [p x14 dfrtp_Q] xq yq
lassign [p x17 or2_A] xa ya
mcon $xq $yq; via1 $xq $yq v v
mcon $xa $ya; via1 $xa $ya v v
path metal2 0.26 [list $xq $yq $xq 10.1 $xa 10.1 $xa $ya]

# late: x17.X to the port
lassign [p x17 or2_X] xx y_late
mcon $xx $y_late; via1 $xx $y_late v v; via2 $xx $y_late
wire metal3 0.3 [expr {$x_left+0.15}] $y_late $xx $y_late
port_label late metal3 $x_left [expr {$y_late-0.15}] [expr {$x_left+0.5}] [expr {$y_late+0.15}] 10 output

# qu and qd: the late flops' D pins, where the outputs' tracks begin. Right of the rows
# qu goes down to y_out and qd up to y_far.
set x_qu 18.1
set x_qd 18.8
lassign [p x14 dfrtp_D] xa ya
lassign [p x15 dfrtp_D] xb yb
foreach {x0 y0 x1 y1} [list $xa $ya $x_qu $y_out $xb $yb $x_qd $y_far] {
    mcon $x0 $y0; via1 $x0 $y0 v v; via2 $x0 $y0
    wire metal3 0.3 $x0 $y0 $x1 $y0
    via2 $x1 $y0
    wire metal2 0.2 $x1 $y0 $x1 $y1
    via2 $x1 $y1
}

# DEVICE ROWS
# The core and the driver pairs are kit devices, one column a stage:
# NMOS on the bottom row against vss, PMOS on the top row against vdd. The
# devices line up on the channel between the rows (NMOS diffusion tops at
# y_n, PMOS bottoms at y_p), which keeps the gate and drain wires short.
# Every device keeps its own guard ring; Magic refuses rings shared between subcells.
set y_n 4.2
set y_p 7.8
set col 2.1
set y_up_h 5.0
set y_qn 5.6
set y_stub_in 6.2
set y_qin 6.2
set y_xa 7.6
set y_xb 8.4

# device widths, as in the schematic; the output stages per finger of two
array set w {inv_n 3 inv_p 3.2 pass_n 1.6 pass_p 7.2 out_n 3.45 out_p 6 lat_n 3.2 lat_p 4.5}

# ring: the ring side facing the channel; far: the ring side facing the rail
proc nfet {name w cx {l 0.15}} {
    global y_n
    set fb [expr {$y_n-$w-0.475}]
    set x0 [expr {$cx-0.715-$l/2.0}]
    box [um $x0] [um $fb] [um $x0] [um $fb]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 1 topc 1 botc 0
    return [dict create cx $cx l $l nf 1 bot [expr {$y_n-$w}] top $y_n gate [expr {$y_n+0.275}] \
        ring [expr {$y_n+0.785}] far $fb]
}

proc pfet {name w cx {l 0.15}} {
    global y_p
    set fb [expr {$y_p-0.835}]
    set x0 [expr {$cx-0.715-$l/2.0}]
    box [um $x0] [um $fb] [um $x0] [um $fb]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf 1 guard 1 topc 0 botc 1
    return [dict create cx $cx l $l nf 1 bot $y_p top [expr {$y_p+$w}] gate [expr {$y_p-0.32}] \
        ring $fb far [expr {$y_p+$w+0.475}]]
}

# TWO-FINGER DEVICES
# At L 0.15 the kit alternates the gate contacts of the fingers, one on the channel side
# and one on the far side. A poly bar on the channel side joins the uncontacted finger,
# and the cell is flipped so that the channel contact sits on side q (-1 left, +1 right).
# The far contact blocks the strips on side -q, so only the strip on side q leaves on
# metal1 towards the rail; the other outer strip joins it on metal2. The far contact is
# widened to the least metal1 area.
set finger 0.48
set ring2 1.05

proc nfet2 {name w cx q} {
    global y_n finger ring2
    set fb [expr {$y_n-$w-0.785}]
    box [um [expr {$cx-$ring2}]] [um $fb] [um [expr {$cx-$ring2}]] [um $fb]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf 2 guard 1 topc 1 botc 0
    if {$q < 0} { select cell $name; sideways; select clear }
    rect poly [expr {$cx-0.405}] [expr {$y_n+0.11}] [expr {$cx+0.405}] [expr {$y_n+0.44}]
    rect metal1 [expr {$cx-$q*0.385}] [expr {$y_n-$w-0.55}] [expr {$cx-$q*0.095}] [expr {$y_n-$w-0.16}]
    return [dict create cx $cx l 0.15 nf 2 q $q bot [expr {$y_n-$w}] top $y_n \
        gate [expr {$y_n+0.275}] gx [expr {$cx+$q*$finger/2.0}] ring [expr {$y_n+0.785}] far $fb]
}

proc pfet2 {name w cx q} {
    global y_p finger ring2
    set fb [expr {$y_p-0.83}]
    box [um [expr {$cx-$ring2}]] [um $fb] [um [expr {$cx-$ring2}]] [um $fb]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 2 guard 1 topc 0 botc 1
    if {$q > 0} { select cell $name; sideways; select clear }
    rect poly [expr {$cx-0.405}] [expr {$y_p-0.485}] [expr {$cx+0.405}] [expr {$y_p-0.13}]
    rect metal1 [expr {$cx-$q*0.385}] [expr {$y_p+$w+0.205}] [expr {$cx-$q*0.095}] [expr {$y_p+$w+0.6}]
    return [dict create cx $cx l 0.15 nf 2 q $q bot $y_p top [expr {$y_p+$w}] \
        gate [expr {$y_p-0.32}] gx [expr {$cx+$q*$finger/2.0}] ring $fb far [expr {$y_p+$w+0.83}]]
}

# outer strips to the rail: the free one on metal1, the other through a metal2 bar at the far end
proc src_rail2 {dev kind} {
    global y_vdd y_vss finger
    set cx [dict get $dev cx]
    set xr [expr {$cx+[dict get $dev q]*$finger}]
    if {$kind eq "n"} {
        rect metal1 [expr {$xr-0.115}] $y_vss [expr {$xr+0.115}] [expr {[dict get $dev bot]+0.2}]
        set yb [expr {[dict get $dev bot]+0.13}]
    } else {
        rect metal1 [expr {$xr-0.115}] [expr {[dict get $dev top]-0.2}] [expr {$xr+0.115}] $y_vdd
        set yb [expr {[dict get $dev top]-0.13}]
    }
    tie $xr [dict get $dev far]
    via1 [expr {$cx-$finger}] $yb h h
    via1 [expr {$cx+$finger}] $yb h h
    wire metal2 0.2 [expr {$cx-$finger}] $yb [expr {$cx+$finger}] $yb
}

# middle strips (drains) joined on metal2 through the channel
proc drains2 {ndev pdev} {
    set cx [dict get $ndev cx]
    set y1 [expr {[dict get $ndev top]-0.15}]
    set y2 [expr {[dict get $pdev bot]+0.15}]
    via1 $cx $y1 h h
    via1 $cx $y2 h h
    wire metal2 0.2 $cx $y1 $cx $y2
    return $cx
}

# channel contacts joined straight on metal1, with a stub to a via on side q
proc gates2 {ndev pdev y_stub {reach 0.5}} {
    set gx [dict get $ndev gx]
    wire metal1 0.2 $gx [dict get $ndev gate] $gx [dict get $pdev gate]
    set xs [expr {[dict get $ndev cx]+[dict get $ndev q]*$reach}]
    rect metal1 $gx [expr {$y_stub-0.13}] $xs [expr {$y_stub+0.13}]
    via1 $xs $y_stub h v
    return $xs
}

# source strip to its rail, with the guard ring contacted where the strip
# crosses it; s is the side of the drain (-1 left, +1 right)
proc src_rail {dev s kind} {
    global y_vdd y_vss
    set cx [dict get $dev cx]
    set h [expr {[dict get $dev l]/2.0}]
    set xa [expr {$cx-$s*($h+0.26)}]
    set xb [expr {$cx-$s*($h+0.03)}]
    if {$kind eq "n"} {
        rect metal1 $xa $y_vss $xb [expr {[dict get $dev bot]+0.2}]
    } else {
        rect metal1 $xa [expr {[dict get $dev top]-0.2}] $xb $y_vdd
    }
    tie [expr {$cx-$s*($h+0.145)}] [dict get $dev far]
}

# both strips to the rail (load devices)
proc both_rail {dev kind} {
    src_rail $dev 1 $kind
    src_rail $dev -1 $kind
}

# drain of an N and P pair joined on metal2 beside the strips
proc drains {ndev pdev s} {
    set cx [dict get $ndev cx]
    set xd [expr {$cx+$s*([dict get $ndev l]/2.0+0.215)}]
    set y1 [expr {[dict get $ndev top]-0.2}]
    set y2 [expr {[dict get $pdev bot]+0.2}]
    via1 $xd $y1 h v
    via1 $xd $y2 h v
    wire metal2 0.2 $xd $y1 $xd $y2
    return $xd
}

# gates joined on metal1 with a stub to a via on the source side
proc gates {ndev pdev s y_stub {reach 0.5}} {
    set cx [dict get $ndev cx]
    set y2 [expr {$pdev eq "" ? $y_stub : [dict get $pdev gate]}]
    wire metal1 0.2 $cx [dict get $ndev gate] $cx $y2
    set xs [expr {$cx-$s*$reach}]
    rect metal1 $cx [expr {$y_stub-0.13}] $xs [expr {$y_stub+0.13}]
    via1 $xs $y_stub h v
    return $xs
}

# OUTPUT DRIVERS
# Each pair is drawn as two mirrored halves about its axis.

# one driver pair, with an NMOS gate load on each output
proc pair {x0 names y_stub_a y_stub_b in_y out_a out_b label_index} {
    global col y_up_h y_qn y_qin y_xa y_xb y_top w pair_pitch
    lassign $names inv_p inv_n pass_n pass_p out_pa out_na out_pb out_nb lat_pb lat_nb lat_pa lat_na load_a load_b

    # column centres, the two-finger output stages a wider pitch
    set c0 [expr {$x0+$col/2.0}]
    set x [expr {$c0}]
    foreach k {1 2 3 4 5 6 7} {
        set x [expr {$x+[lindex $pair_pitch [expr {$k-1}]]}]
        set c($k) $x
    }
    set c7 $c(7)

    # devices, half A (s=-1) left of the axis, half B (s=+1) right
    set n1 [nfet $lat_na $w(lat_n) $c(1)];  set p1 [pfet $lat_pa $w(lat_p) $c(1)]
    set n2 [nfet2 $out_na $w(out_n) $c(2) 1];  set p2 [pfet2 $out_pa $w(out_p) $c(2) 1]
    set n3 [nfet $inv_n $w(inv_n) $c(3)];   set p3 [pfet $inv_p $w(inv_p) $c(3)]
    set n4 [nfet $pass_n $w(pass_n) $c(4)]; set p4 [pfet $pass_p $w(pass_p) $c(4)]
    set n5 [nfet2 $out_nb $w(out_n) $c(5) -1];  set p5 [pfet2 $out_pb $w(out_p) $c(5) -1]
    set n6 [nfet $lat_nb $w(lat_n) $c(6)];  set p6 [pfet $lat_pb $w(lat_p) $c(6)]

    # stages: sources to rails, drains joined, gates joined
    foreach k {1 3 6} s {-1 -1 1} {
        src_rail [set n$k] $s n
        src_rail [set p$k] $s p
        set xd($k) [drains [set n$k] [set p$k] $s]
    }
    foreach k {2 5} {
        src_rail2 [set n$k] n
        src_rail2 [set p$k] p
        set xd($k) [drains2 [set n$k] [set p$k]]
    }
    set xg(1) [gates $n1 $p1 -1 $y_stub_b]
    set xg(2) [gates2 $n2 $p2 $y_qn]
    set xg(3) [gates $n3 $p3 -1 $y_qin]
    set xg(5) [gates2 $n5 $p5 $y_qn]
    set xg(6) [gates $n6 $p6 1 $y_stub_a]

    # pass gate: source and drain strips joined on metal2, gates tied across
    # the rows (NMOS gate to the PMOS ring, PMOS gate to the NMOS ring)
    set cx $c(4)
    set xs [expr {$cx-0.29}]
    set xq [drains $n4 $p4 1]
    set y1 [expr {[dict get $n4 top]-0.2}]
    set y2 [expr {[dict get $p4 bot]+0.2}]
    via1 $xs $y1 h v
    via1 $xs $y2 h v
    wire metal2 0.2 $xs [expr {min($y1,$in_y)}] $xs [expr {max($y2,$in_y)}]
    set gn [dict get $n4 gate]
    set gp [dict get $p4 gate]
    rect metal1 [expr {$cx-0.32}] [expr {$gn-0.115}] [expr {$cx+0.145}] [expr {$gn+0.115}]
    wire metal1 0.14 [expr {$cx-0.25}] $gn [expr {$cx-0.25}] [dict get $p4 ring]
    mcon [expr {$cx-0.25}] [dict get $p4 ring]
    rect metal1 [expr {$cx-0.145}] [expr {$gp-0.115}] [expr {$cx+0.32}] [expr {$gp+0.115}]
    wire metal1 0.14 [expr {$cx+0.25}] $gp [expr {$cx+0.25}] [dict get $n4 ring]
    mcon [expr {$cx+0.25}] [dict get $n4 ring]

    # input: pass gate sources and the inverter gates
    wire metal2 0.2 $xs $y_qin $xg(3) $y_qin
    via2 $xs $in_y

    # inner nets: inverter to output stage A, pass gate to output stage B
    wire metal2 0.2 $xd(3) $y_qn $xg(2) $y_qn
    wire metal2 0.2 $xq $y_qn $xg(5) $y_qn

    # loads at the outer columns
    set na [nfet $load_a 3 $c0]
    set nb [nfet $load_b 3 $c7]
    both_rail $na n
    both_rail $nb n
    set xa [gates $na "" -1 $y_up_h]
    set xb [gates $nb "" 1 $y_up_h]

    # output nets: both drains and the load gate on metal2 at y_up_h
    wire metal2 0.2 $xa $y_up_h $xd(2) $y_up_h
    wire metal2 0.2 $xb $y_up_h $xd(5) $y_up_h
    wire metal2 0.2 $xa $y_up_h $xa $y_xa
    wire metal2 0.2 $xb $y_up_h $xb $y_xb

    # cross-coupling: A's output to B's latch on metal3 at y_xa, B's to A's at y_xb;
    # the two stubs differ by the rise difference, so both wires have equal length
    via2 $xa $y_xa; via3 $xa $y_xa
    wire metal3 0.3 $xa $y_xa $xg(6) $y_xa
    via2 $xg(6) $y_xa
    wire metal2 0.2 $xg(6) $y_xa $xg(6) $y_stub_a
    via2 $xb $y_xb; via3 $xb $y_xb
    wire metal3 0.3 $xb $y_xb $xg(1) $y_xb
    via2 $xg(1) $y_xb
    wire metal2 0.2 $xg(1) $y_xb $xg(1) $y_stub_b

    # outputs to the top edge on metal4
    wire metal4 0.4 $xa $y_xa $xa [expr {$y_top-0.2}]
    wire metal4 0.4 $xb $y_xb $xb [expr {$y_top-0.2}]
    port_label $out_a metal4 [expr {$xa-0.2}] [expr {$y_top-0.4}] [expr {$xa+0.2}] $y_top $label_index output
    port_label $out_b metal4 [expr {$xb-0.2}] [expr {$y_top-0.4}] [expr {$xb+0.2}] $y_top [expr {$label_index+1}] output

    return [list $xs $c7]
}

# DETECTOR CORE
# The two flops stand mirrored about the reset gate, so that each up net and its dn
# twin are drawn alike. Columns run outwards from the gate: reset, input, arm,
# arm keeper, state keeper and output inverter.

# ring contacted at its far side and strapped to the rail, for a device without a rail source
proc ring_rail {dev kind} {
    global y_vdd y_vss
    set cx [dict get $dev cx]
    set far [dict get $dev far]
    tie $cx $far
    if {$kind eq "n"} {
        rect metal1 [expr {$cx-0.13}] $y_vss [expr {$cx+0.13}] [expr {$far+0.2}]
    } else {
        rect metal1 [expr {$cx-0.13}] [expr {$far-0.2}] [expr {$cx+0.13}] $y_vdd
    }
}

# strip of a device to metal2 at y, s the side of the strip
proc strip_via {dev s y} {
    set x [expr {[dict get $dev cx]+$s*([dict get $dev l]/2.0+0.215)}]
    via1 $x $y h v
    return $x
}

# one flop, inner edge at e, drawn outwards in direction o
proc flop {e o names half y_in} {
    global col y_arm y_nn y_out y_rst
    lassign $names m1 m2 m3 m4 m5 m6 m7 m8 m9 ma mb
    set i [expr {-$o}]
    foreach k {1 2 3 4 5 6} d {1.05 3.15 5.25 7.775 10.725 13.25} {
        set c($k) [expr {$e+$o*$d}]
    }

    # devices
    set p1 [pfet $m2 2 $c(1)];          set n1 [nfet $m3 4 $c(1)]
    set p2 [pfet $m1 2 $c(2)];          set n2 [nfet $m4 6 $c(2)]
    set p3 [pfet $m6 6 $c(3)];          set n3 [nfet $m5 6 $c(3)]
    set p4 [pfet $mb 0.42 $c(4) 1]
    set p5 [pfet $m9 0.42 $c(5) 1];     set n5 [nfet $ma 0.42 $c(5) 1]
    set p6 [pfet $m7 8 $c(6)];          set n6 [nfet $m8 4 $c(6)]

    # rails and rings
    src_rail $n1 $i n;  ring_rail $p1 p
    src_rail $p2 $i p;  ring_rail $n2 n
    src_rail $p3 $i p;  src_rail $n3 $i n
    src_rail $p4 $i p
    src_rail $p5 $i p;  src_rail $n5 $i n
    src_rail $p6 $o p;  src_rail $n6 $o n

    # pre and eval: strips facing across the ring gap, bridged on metal1
    set ya [expr {[dict get $p1 bot]+0.35}]
    rect metal1 [expr {$c(2)+$i*0.105}] $ya [expr {$c(1)+$o*0.105}] [expr {$ya+0.3}]
    net_label ${half}_pre metal1 [expr {($c(1)+$c(2))/2}] [expr {$ya+0.15}]
    set ya [expr {[dict get $n2 top]-1.9}]
    rect metal1 [expr {$c(2)+$o*0.105}] $ya [expr {$c(3)+$i*0.105}] [expr {$ya+0.3}]
    net_label ${half}_eval metal1 [expr {($c(2)+$c(3))/2}] [expr {$ya+0.15}]

    # arm: reset drains, arm gates, arm keeper drain
    set xd1 [drains $n1 $p1 $i]
    set xg1 [gates $n1 $p1 $i $y_rst]
    via2 $xg1 $y_rst
    set xg3 [gates $n3 $p3 $i $y_arm]
    via2 $xg3 $y_arm
    set xd4 [strip_via $p4 $i [expr {[dict get $p4 bot]+0.2}]]
    wire metal2 0.2 $xd4 [expr {[dict get $p4 bot]+0.2}] $xd4 $y_arm
    via2 $xd4 $y_arm
    via2 $xd1 $y_arm
    wire metal3 0.3 $xd4 $y_arm $xd1 $y_arm
    net_label ${half}_arm metal3 [expr {($xd4+$xg3)/2}] $y_arm

    # state: input drain, arm pull-up drain, keeper drains, output and arm keeper gates
    set xn2 [strip_via $n2 $i [expr {[dict get $n2 top]-0.2}]]
    wire metal2 0.2 $xn2 [expr {[dict get $n2 top]-0.2}] $xn2 $y_nn
    via2 $xn2 $y_nn
    set xp3 [strip_via $p3 $i [expr {[dict get $p3 bot]+0.2}]]
    wire metal2 0.2 $xp3 [expr {[dict get $p3 bot]+0.2}] $xp3 $y_nn
    via2 $xp3 $y_nn
    set g4 [dict get $p4 gate]
    wire metal1 0.2 $c(4) $g4 $c(4) $y_nn
    set xg4 [expr {$c(4)+$o*0.5}]
    rect metal1 $c(4) [expr {$y_nn-0.13}] $xg4 [expr {$y_nn+0.13}]
    via1 $xg4 $y_nn h v
    via2 $xg4 $y_nn
    set xd5 [drains $n5 $p5 $i]
    via2 $xd5 $y_nn
    set xg6 [gates $n6 $p6 $o $y_nn]
    via2 $xg6 $y_nn

    # output: inverter drains and keeper gates to the output's track
    set xd6 [drains $n6 $p6 $o]
    via2 $xd6 $y_out
    set xg5 [gates $n5 $p5 $i $y_out]
    via2 $xg5 $y_out

    # input gates, stub to the ring gap on the source side, clear of the strips
    set xg2 [gates $n2 $p2 $i $y_in [expr {$col/2.0}]]
    return [dict create in $xg2 rst $xg1 state $xg6]
}

# RESET GATE
# Three columns about x_axis: up_n gates on the up side, hold_n in the middle, dn_n
# gates on the dn side. rst_p joins the two series PMOS over the middle column and
# rst_x the three NMOS under it.
proc reset_gate {x_axis} {
    global col y_nn y_rst y_hold
    set r1 [expr {$x_axis-$col}]
    set r3 [expr {$x_axis+$col}]
    set pa [pfet XMR1 6 $r1];       set na [nfet XMR4 0.42 $r1]
    set pb [pfet XMR3 2 $x_axis];   set nb [nfet XMR6 0.42 $x_axis]
    set pc [pfet XMR2 6 $r3];       set nc [nfet XMR5 0.42 $r3]

    src_rail $pa 1 p;   ring_rail $na n
    src_rail $pb -1 p;  src_rail $nb -1 n
    ring_rail $pc p;    ring_rail $nc n

    # rst: up side NMOS, middle PMOS, dn side pair
    set y_nd [expr {[dict get $na top]-0.2}]
    set y_pd [expr {[dict get $pb bot]+0.2}]
    set xa [strip_via $na -1 $y_nd]
    wire metal2 0.2 $xa $y_nd $xa $y_rst
    via2 $xa $y_rst
    set xb [strip_via $pb -1 $y_pd]
    wire metal2 0.2 $xb $y_pd $xb $y_rst
    via2 $xb $y_rst
    set xc [drains $nc $pc 1]
    via2 $xc $y_rst

    # rst_p and rst_x
    set y_pp [expr {[dict get $pa top]-0.2}]
    set x1 [strip_via $pa 1 $y_pp]
    set x2 [strip_via $pc -1 $y_pp]
    wire metal2 0.2 $x1 $y_pp $x2 $y_pp
    net_label rst_p metal2 $x_axis $y_pp
    set x1 [strip_via $na 1 $y_nd]
    strip_via $nb -1 $y_nd
    set x2 [strip_via $nc -1 $y_nd]
    wire metal2 0.2 $x1 $y_nd $x2 $y_nd
    net_label rst_x metal2 [expr {$x_axis+0.5*$col}] $y_nd

    # gates: up_n and dn_n stubs face the axis, hold_n's faces the dn side
    set xu [gates $na $pa -1 $y_nn]
    via2 $xu $y_nn
    set xv [gates $nc $pc 1 $y_nn]
    via2 $xv $y_nn
    set xh [gates $nb $pb -1 $y_nn]
    via2 $xh $y_nn
    via3 $xh $y_nn
    rect metal3 [expr {$xh-0.4}] [expr {$y_nn-0.15}] [expr {$xh+0.4}] [expr {$y_nn+0.15}]
    wire metal4 0.3 $xh $y_nn $xh $y_hold
    via3 $xh $y_hold
    return [list $xu $xv $xh]
}

set up_core {XMAu1 XMAu2 XMAu3 XMAu4 XMAu5 XMAu6 XMAu7 XMAu8 XMAu9 XMAuA XMAuB}
set dn_core {XMAd1 XMAd2 XMAd3 XMAd4 XMAd5 XMAd6 XMAd7 XMAd8 XMAd9 XMAdA XMAdB}
set flop_w 14.3
set x_core 19.2
set x_axis [expr {$x_core+$flop_w+1.5*$col}]

# ref and div reach their flops' gates from their tracks through equal drops
set y_in_up 7.0
set y_in_dn [expr {$y_ref+$y_div-$y_in_up}]
set up [flop [expr {$x_axis-1.5*$col}] -1 $up_core up $y_in_up]
set dn [flop [expr {$x_axis+1.5*$col}] 1 $dn_core dn $y_in_dn]
lassign [reset_gate $x_axis] x_upn x_dnn x_holdr
set x_core_end [expr {$x_axis+1.5*$col+$flop_w}]

# state tracks from the output inverter's gate to the reset gate
wire metal3 0.3 [dict get $up state] $y_nn $x_upn $y_nn
net_label up_n metal3 [expr {[dict get $up state]+1.0}] $y_nn
wire metal3 0.3 [dict get $dn state] $y_nn $x_dnn $y_nn
net_label dn_n metal3 [expr {[dict get $dn state]-1.0}] $y_nn

# rst: both flops and the hold gate's A1
wire metal3 0.3 $x_rsta $y_rst [dict get $dn rst] $y_rst
net_label rst metal3 [expr {$x_axis+0.5*$col}] $y_rst

# hold_n: the reset gate, x4.Y and x8.A. It runs over the vdd rail, because a track
# across the up flop alone would load up nets that their dn twins lack.
wire metal3 0.3 $x_holdn $y_hold $x_holdr $y_hold
net_label hold_n metal3 [expr {$x_core-1.0}] $y_hold

# ref and div run to the dn flop's input column, ref on as an open stub, so that both
# tracks have the same length, and drop to their gates
set x_in_end [dict get $dn in]
wire metal3 0.3 $x_refa $y_ref $x_in_end $y_ref
wire metal3 0.3 $x_diva $y_div $x_in_end $y_div
foreach half {up dn} y_track [list $y_ref $y_div] y_in [list $y_in_up $y_in_dn] {
    set x [dict get [set $half] in]
    wire metal2 0.2 $x $y_in $x $y_track
    via2 $x $y_track
}

# OUTPUT TRACKS
# Each output runs over its own flop at y_out and over the other flop at y_far, so that
# each flop's channel carries its own output alike. They cross in the reset gate,
# qd down on metal2 and qu up and over on metal4.
set x_cross [expr {$x_axis-0.95}]
set x_qu1 [expr {$x_axis-$col-0.3}]
set x_qu2 [expr {$x_axis-0.25}]
wire metal3 0.3 $x_qu $y_out $x_qu1 $y_out
net_label qu metal3 [expr {$x_core+3.0}] $y_out
via3 $x_qu1 $y_out
path metal4 0.3 [list $x_qu1 $y_out $x_qu1 $y_far $x_qu2 $y_far]
via3 $x_qu2 $y_far
wire metal3 0.3 $x_qd $y_far $x_cross $y_far
via2 $x_cross $y_far
wire metal2 0.2 $x_cross $y_far $x_cross $y_out
via2 $x_cross $y_out

# past the core, qu up and qd down to their pairs' input levels, well apart
set x_qu_up [expr {$x_core_end+0.5}]
set x_qd_up [expr {$x_core_end+1.1}]
wire metal3 0.3 $x_cross $y_out $x_qd_up $y_out
net_label qd metal3 [expr {$x_core_end-3.0}] $y_out
via2 $x_qd_up $y_out
wire metal2 0.2 $x_qd_up $y_out $x_qd_up $y_qd_in
via2 $x_qd_up $y_qd_in
wire metal3 0.3 $x_qu2 $y_far $x_qu_up $y_far
via2 $x_qu_up $y_far
wire metal2 0.2 $x_qu_up $y_far $x_qu_up $y_qu_in
via2 $x_qu_up $y_qu_in
# DRIVER PAIRS
set up_names {XMu1 XMu2 XMu3 XMu4 XMu5 XMu6 XMu7 XMu8 XMu9 XMuA XMuB XMuC XMX0 XMX1}
set dn_names {XMd1 XMd2 XMd3 XMd4 XMd5 XMd6 XMd7 XMd8 XMd9 XMdA XMdB XMdC XMY0 XMY1}
set x_pairs [expr {$x_core_end+1.4}]
set pair_wide [expr {$col+2*($ring2-0.79)}]
set pair_pitch [list $col [expr {($col+$pair_wide)/2}] [expr {($col+$pair_wide)/2}] $col \
    [expr {($col+$pair_wide)/2}] [expr {($col+$pair_wide)/2}] $col]
set pair_w [expr {8*$col+4*($ring2-0.79)}]
lassign [pair $x_pairs $up_names $y_stub_in [expr {$y_stub_in+0.8}] $y_qu_in up upb 6] x_upin x_upend
lassign [pair [expr {$x_pairs+$pair_w}] $dn_names $y_stub_in [expr {$y_stub_in+0.8}] $y_qd_in dn dnb 8] x_dnin x_dnend

# outputs to the driver inputs
# qd crosses the up pair to reach its own, so qu runs on past its input as an open
# stub. Each fF between them skews up against dn by a few ps.
set qu_stub [expr {9.7+0.48*($pair_w-8*$col)}]
wire metal3 0.3 $x_qu_up $y_qu_in [expr {$x_upin+$qu_stub}] $y_qu_in
wire metal3 0.3 $x_qd_up $y_qd_in $x_dnin $y_qd_in

# dnb has no pair to its right, so it gets an open stub down its metal4 output
set dnb_stub 2.3
wire metal4 0.4 [expr {$x_dnend-0.5}] $y_xb [expr {$x_dnend-0.5}] [expr {$y_xb-$dnb_stub}]

# P row well over the core and both pairs, and the full rails
set x_right [expr {$x_dnend+$col/2.0+1.6}]
rect nwell [expr {$x_core-0.1}] 6.7 [expr {$x_dnend+$col/2.0+1.15}] 16.7
rect metal1 $x_left $y_bottom $x_right $y_vss
rect metal1 $x_left $y_vdd $x_right $y_top

# SUPPLY PORTS
port_label vdd metal1 $x_left [expr {$y_top-0.6}] [expr {$x_left+1.0}] $y_top 1 inout
port_label vss metal1 $x_left $y_bottom [expr {$x_left+1.0}] [expr {$y_bottom+0.6}] 2 inout

# WRITE
select top cell
file mkdir build/layout
cd build/layout
save nahvel_pfd
writeall force
gds write nahvel_pfd.gds
cd ../..
quit -noprompt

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
    tapvpwrvgnd_1 0.46 fill_1 0.46 fill_4 1.84 fill_8 3.68 \
    dfrtp_4 10.58 dfrtp_1 9.20 conb_1 1.38 inv_1 1.38 a21oi_2 3.22 \
    dlygate4sd3_1 3.68 or2_1 2.30 buf_2 1.84 o21ai_1 1.84]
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
    dfrtp_CLK {0.265 1.30} dfrtp_D {1.645 0.725} dfrtp_RB {4.07 0.70} \
    dfrtp1_Q {9.005 1.12} state_Q {9.005 1.20} buf_X {1.23 1.20} conb_HI {0.345 1.0} \
    inv_A {0.485 1.195} inv_Y {0.935 1.185} \
    o21ai_A1 {0.28 1.16} o21ai_A2 {0.78 1.16} o21ai_B1 {1.63 1.475} o21ai_Y {1.14 1.645} \
    a21oi_A1 {1.12 1.16} a21oi_A2 {0.395 1.265} a21oi_B1 {2.9375 1.31} a21oi_Y {2.465 1.60} \
    dly_A {0.43 1.335} dly_X {3.455 1.16} \
    or2_A {1.1425 1.045} or2_B {0.3225 1.045} or2_X {2.0225 1.335}]

proc p {inst name} {
    global pin
    return [at $inst {*}[dict get $pin $name]]
}

set ends 24.38
foreach row {0 1 2 3 4} {
    std tapvpwrvgnd_1 tap_l$row 0 $row
    std tapvpwrvgnd_1 tap_r$row $ends $row
}

# row 0: divider delay chain
std dlygate4sd3_1 x30 0.46 0
std dlygate4sd3_1 x31 4.14 0
std dlygate4sd3_1 x32 7.82 0
std dlygate4sd3_1 x33 11.50 0
std fill_8 fill_0a 15.18 0
std fill_8 fill_0b 18.86 0
std fill_4 fill_0c 22.54 0

# row 1: divider flop, its buffer and its late flag flop
std dfrtp_1 x3 0.46 1
std buf_2 x7 9.66 1
std fill_8 fill_1a 11.50 1
std dfrtp_1 x15 15.18 1

# row 2: reset gate, its hold gate and delay, tie cell, late flag gate
std conb_1 x1 0.46 2
std fill_1 fill_2a 1.84 2
std a21oi_2 x5 2.30 2
std o21ai_1 x4 5.52 2
std dlygate4sd3_1 x8 7.36 2
std fill_8 fill_2b 11.04 2
std fill_8 fill_2c 14.72 2
std fill_4 fill_2d 18.40 2
std fill_4 fill_2f 20.24 2
std or2_1 x17 22.08 2 1

# row 3: reference flop, its buffer and the second late flop
std dfrtp_1 x2 0.46 3
std buf_2 x6 9.66 3
std fill_8 fill_3a 11.50 3
std dfrtp_1 x16 15.18 3

# row 4: reference delay chain and the first late flop
std dlygate4sd3_1 x20 0.46 4
std dlygate4sd3_1 x21 4.14 4
std dlygate4sd3_1 x22 7.82 4
std dlygate4sd3_1 x23 11.50 4
std dfrtp_1 x14 15.18 4

# SUPPLY RAILS
set x_left -1.5
set x_right 62.2
set y_vdd 14.85
set y_top 16.35
rect metal1 $x_left -1.5 $x_right 0.15
rect metal1 $x_left $y_vdd $x_right $y_top
rect metal1 $x_left 13.36 24.84 $y_vdd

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

# ref: port, x2.CLK, x20.A
lassign [p x2 dfrtp_CLK] xc yc
lassign [p x20 dly_A] xa ya
mcon $xc $yc; via1 $xc $yc v v
mcon $xa $ya; via1 $xa $ya v v
rect metal2 [expr {$xc-0.13}] $yc [expr {$xa+0.13}] $ya
via2 $xa $ya
port_label ref metal3 $x_left [expr {$ya-0.15}] $xa [expr {$ya+0.15}] 3 input

# div: port, x3.CLK, x30.A
lassign [p x3 dfrtp_CLK] xc yc
lassign [p x30 dly_A] xa ya
mcon $xc $yc; via1 $xc $yc v v
mcon $xa $ya; via1 $xa $ya v v
rect metal2 [expr {$xc-0.13}] $ya [expr {$xa+0.13}] $yc
via2 $xa $ya
port_label div metal3 $x_left [expr {$ya-0.15}] $xa [expr {$ya+0.15}] 4 input

# ref_d: x23.X, x14.CLK, x16.CLK
lassign [p x23 dly_X] xa ya
lassign [p x14 dfrtp_CLK] xb yb
lassign [p x16 dfrtp_CLK] xc yc
mcon $xa $ya; mcon $xb $yb; mcon $xc $yc
rect metal1 [expr {$xa-0.13}] [expr {$ya-0.06}] [expr {$xb+0.13}] [expr {$yb+0.06}]
via1 $xb $yb v v; via1 $xc $yc v v
wire metal2 0.2 $xb $yb $xc $yc

# div_d: x33.X, x15.CLK
lassign [p x33 dly_X] xa ya
lassign [p x15 dfrtp_CLK] xc yc
mcon $xa $ya; mcon $xc $yc
rect metal1 [expr {$xa-0.13}] [expr {$ya-0.13}] [expr {$xc+0.18}] [expr {$ya+0.13}]
via1 $xc $ya h v; via1 $xc $yc v v
wire metal2 0.2 $xc $ya $xc $yc

# one: x1.HI, x2.D, x3.D
lassign [p x1 conb_HI] xh yh
lassign [p x2 dfrtp_D] xu yu
lassign [p x3 dfrtp_D] xd yd
foreach {x y} [list $xh $yh $xu $yu $xd $yd] { mcon $x $y; via1 $x $y v v }
wire metal2 0.2 $xd $yd $xu $yu
wire metal2 0.26 $xh $yh $xd $yh

# rb: x5.Y, x2.RESET_B, x3.RESET_B (pins on metal1, widened downwards for the via)
lassign [p x5 a21oi_Y] xy yy
mcon $xy $yy; via1 $xy $yy v v
foreach inst {x2 x3 x14 x15 x16} {
    lassign [at $inst 4.07 0.70] xr yr
    lassign [at $inst 4.07 0.45] xe ye
    lassign [at $inst 4.07 0.965] xf yf
    rect metal1 [expr {$xr-0.13}] $ye [expr {$xr+0.13}] $yf
    via1 $xr $yr v v
    set rb($inst) [list $xr $yr]
}
lassign $rb(x2) xu yu
lassign $rb(x3) xd yd
wire metal2 0.26 $xd $yd $xu $yu
wire metal2 0.26 $xd $yy $xy $yy

# hold: x4.Y to x5.B1 on metal1 above x4's A1 and A2, and under the row's pins on metal2 to x8.A
lassign [p x4 o21ai_Y] xa ya
lassign [p x5 a21oi_B1] xb yb
lassign [p x8 dly_A] xda yda
set y_hold_low 5.95
mcon $xa $ya h; via1 $xa $ya h v
mcon $xb $yb
path metal1 0.26 [list $xb $yb $xb $ya $xa $ya]
net_label hold metal1 [expr {($xa+$xb)/2}] $ya
mcon $xda $yda; via1 $xda $yda v v
path metal2 0.2 [list $xa $ya $xa $y_hold_low $xda $y_hold_low $xda $yda]

# rb on to x4.A1: the one load it gains, to keep its falling edge fast
lassign [p x4 o21ai_A1] xa1 ya1
mcon $xa1 $ya1; via1 $xa1 $ya1 v v
path metal2 0.2 [list $xy $yy $xa1 $yy $xa1 $ya1]
net_label rb metal2 [expr {($xy+$xa1)/2}] $yy

# hold_late: x8.X, low in its pin, to x4.A2 on metal1 under the row's pins
lassign [at x8 3.40 0.55] xa ya
lassign [p x4 o21ai_A2] xb yb
set y_late_low 5.99
mcon $xa $ya; mcon $xb $yb
path metal1 0.17 [list $xa $ya $xa $y_late_low $xb $y_late_low $xb $yb]
net_label hold_late metal1 [expr {($xa+$xb)/2}] $y_late_low

# en: port, x4.B1, late flop resets
set y_en 7.5
lassign [p x4 o21ai_B1] xa ya
mcon $xa $ya; via1 $xa $ya v v
wire metal2 0.2 $xa $ya $xa $y_en
via2 $xa $y_en
lassign $rb(x15) xe y1
lassign $rb(x14) xe y4
wire metal2 0.26 $xe $y1 $xe $y4
via2 $xe $y_en
wire metal3 0.3 [expr {$x_left+0.15}] $y_en $xe $y_en
port_label en metal3 $x_left [expr {$y_en-0.15}] [expr {$x_left+0.5}] [expr {$y_en+0.15}] 5 input

# flop Q to its buffer's A on li1 across the cell edge
proc q_to_buffer {flop} {
    lassign [at $flop 8.95 1.05] x1 y1
    lassign [at $flop 9.50 1.35] x2 y2
    rect li1 $x1 $y1 $x2 $y2
}

# A flop's Q to its buffer and to the reset gate's input
proc state_route {flop gate_pin} {
    q_to_buffer $flop
    lassign [p $flop state_Q] xq yq
    lassign [p x5 $gate_pin] xa ya
    mcon $xq $yq; via1 $xq $yq v v; via2 $xq $yq
    mcon $xa $ya; via1 $xa $ya v v
    wire metal2 0.2 $xa $ya $xa $yq
    via2 $xa $yq
    wire metal3 0.3 $xa $yq $xq $yq
}

# up_state: x2.Q, x6.A, x5.A1
state_route x2 a21oi_A1

# qu: x6.X, x14.D, and on to the up driver
lassign [p x6 buf_X] x_qu y_qu
mcon $x_qu $y_qu; via1 $x_qu $y_qu v v; via2 $x_qu $y_qu
lassign [p x14 dfrtp_D] xd yd
mcon $xd $yd; via1 $xd $yd h h
set xj 17.3
via2 $xj $y_qu
path metal2 0.2 [list $xj $y_qu $xj $yd $xd $yd]

# dn_state: x3.Q, x7.A, x5.A2
state_route x3 a21oi_A2

# qd: x7.X, x15.D, and on to the dn driver
lassign [p x7 buf_X] x_qd y_qd
mcon $x_qd $y_qd; via1 $x_qd $y_qd v v; via2 $x_qd $y_qd
lassign [p x15 dfrtp_D] xd yd
mcon $xd $yd; via1 $xd $yd v v
via2 $xd $y_qd
wire metal2 0.28 $xd $y_qd $xd $yd

# late_div: x15.Q to x16.D, across on metal3
lassign [p x15 dfrtp1_Q] xq yq
lassign [p x16 dfrtp_D] xd yd
set xv 21.6
set yh 10.4
mcon $xq $yq; via1 $xq $yq v h
path metal2 0.2 [list $xq $yq $xv $yq $xv $yh]
via2 $xv $yh
wire metal3 0.3 $xv $yh $xd $yh
via2 $xd $yh
mcon $xd $yd; via1 $xd $yd v v
wire metal2 0.2 $xd $yd $xd $yh

# late_dn: x16.Q to x17.B, late_up: x14.Q to x17.A, both down the channel right of the rows
lassign [p x16 dfrtp1_Q] xq yq
lassign [p x17 or2_B] xb yb
mcon $xq $yq; via1 $xq $yq v h
mcon $xb $yb; via1 $xb $yb v v
path metal2 0.2 [list $xq $yq 25.3 $yq 25.3 $yb $xb $yb]
lassign [p x14 dfrtp1_Q] xq yq
lassign [p x17 or2_A] xa ya
mcon $xq $yq; via1 $xq $yq v h
mcon $xa $ya; via1 $xa $ya v v
path metal2 0.2 [list $xq $yq 25.8 $yq 25.8 6.0 $xa 6.0 $xa $ya]

# late: x17.X to the port
lassign [p x17 or2_X] xx y_late
mcon $xx $y_late; via1 $xx $y_late v v; via2 $xx $y_late
wire metal3 0.3 [expr {$x_left+0.15}] $y_late $xx $y_late
port_label late metal3 $x_left [expr {$y_late-0.15}] [expr {$x_left+0.5}] [expr {$y_late+0.15}] 10 output

# OUTPUT DRIVERS
# Each pair is drawn as two mirrored halves about its axis, one column a stage:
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

# device widths, as in the schematic
array set w {inv_n 1.5 inv_p 1.6 pass_n 0.8 pass_p 3.6 out_n 3.45 out_p 6 lat_n 1.6 lat_p 2.25}

# ring: the ring side facing the channel; far: the ring side facing the rail
proc nfet {name w cx} {
    global y_n
    set fb [expr {$y_n-$w-0.475}]
    box [um [expr {$cx-0.79}]] [um $fb] [um [expr {$cx-0.79}]] [um $fb]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf 1 guard 1 topc 1 botc 0
    return [dict create cx $cx bot [expr {$y_n-$w}] top $y_n gate [expr {$y_n+0.275}] \
        ring [expr {$y_n+0.785}] far $fb]
}

proc pfet {name w cx} {
    global y_p
    set fb [expr {$y_p-0.835}]
    box [um [expr {$cx-0.79}]] [um $fb] [um [expr {$cx-0.79}]] [um $fb]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 1 guard 1 topc 0 botc 1
    return [dict create cx $cx bot $y_p top [expr {$y_p+$w}] gate [expr {$y_p-0.32}] \
        ring $fb far [expr {$y_p+$w+0.475}]]
}

# source strip to its rail, with the guard ring contacted where the strip
# crosses it; s is the side of the drain (-1 left, +1 right)
proc src_rail {dev s kind} {
    global y_vdd
    set cx [dict get $dev cx]
    set xa [expr {$cx-$s*0.335}]
    set xb [expr {$cx-$s*0.105}]
    if {$kind eq "n"} {
        rect metal1 $xa 0.15 $xb [expr {[dict get $dev bot]+0.2}]
    } else {
        rect metal1 $xa [expr {[dict get $dev top]-0.2}] $xb $y_vdd
    }
    tie [expr {$cx-$s*0.22}] [dict get $dev far]
}

# both strips to the rail (load devices)
proc both_rail {dev kind} {
    src_rail $dev 1 $kind
    src_rail $dev -1 $kind
}

# drain of an N and P pair joined on metal2 beside the strips
proc drains {ndev pdev s} {
    set cx [dict get $ndev cx]
    set xd [expr {$cx+$s*0.29}]
    set y1 [expr {[dict get $ndev top]-0.2}]
    set y2 [expr {[dict get $pdev bot]+0.2}]
    via1 $xd $y1 h v
    via1 $xd $y2 h v
    wire metal2 0.2 $xd $y1 $xd $y2
    return $xd
}

# gates joined on metal1 with a stub to a via on the source side
proc gates {ndev pdev s y_stub} {
    set cx [dict get $ndev cx]
    set y2 [expr {$pdev eq "" ? $y_stub : [dict get $pdev gate]}]
    wire metal1 0.2 $cx [dict get $ndev gate] $cx $y2
    set xs [expr {$cx-$s*0.5}]
    rect metal1 $cx [expr {$y_stub-0.13}] $xs [expr {$y_stub+0.13}]
    via1 $xs $y_stub h v
    return $xs
}

# one driver pair, with an NMOS gate load on each output
proc pair {x0 names y_stub_a y_stub_b in_y out_a out_b label_index} {
    global col y_up_h y_qn y_qin y_xa y_xb y_top w
    lassign $names inv_p inv_n pass_n pass_p out_pa out_na out_pb out_nb lat_pb lat_nb lat_pa lat_na load_a load_b

    set wl $col
    set c0 [expr {$x0+$wl/2.0}]
    for {set k 1} {$k <= 6} {incr k} { set c($k) [expr {$x0+$wl+($k-1)*$col+$col/2.0}] }
    set c7 [expr {$x0+$wl+6*$col+$wl/2.0}]

    # devices, half A (s=-1) left of the axis, half B (s=+1) right
    set n1 [nfet $lat_na $w(lat_n) $c(1)];  set p1 [pfet $lat_pa $w(lat_p) $c(1)]
    set n2 [nfet $out_na $w(out_n) $c(2)];  set p2 [pfet $out_pa $w(out_p) $c(2)]
    set n3 [nfet $inv_n $w(inv_n) $c(3)];   set p3 [pfet $inv_p $w(inv_p) $c(3)]
    set n4 [nfet $pass_n $w(pass_n) $c(4)]; set p4 [pfet $pass_p $w(pass_p) $c(4)]
    set n5 [nfet $out_nb $w(out_n) $c(5)];  set p5 [pfet $out_pb $w(out_p) $c(5)]
    set n6 [nfet $lat_nb $w(lat_n) $c(6)];  set p6 [pfet $lat_pb $w(lat_p) $c(6)]

    # stages: sources to rails, drains joined, gates joined
    foreach k {1 2 3 5 6} s {-1 -1 -1 1 1} {
        src_rail [set n$k] $s n
        src_rail [set p$k] $s p
        set xd($k) [drains [set n$k] [set p$k] $s]
    }
    set xg(1) [gates $n1 $p1 -1 $y_stub_b]
    set xg(2) [gates $n2 $p2 -1 $y_qn]
    set xg(3) [gates $n3 $p3 -1 $y_qin]
    set xg(5) [gates $n5 $p5 1 $y_qn]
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

# P row well, one piece over both pairs
rect nwell 26.9 6.7 61.75 15.265

set up_names {XMu1 XMu2 XMu3 XMu4 XMu5 XMu6 XMu7 XMu8 XMu9 XMuA XMuB XMuC XMX0 XMX1}
set dn_names {XMd1 XMd2 XMd3 XMd4 XMd5 XMd6 XMd7 XMd8 XMd9 XMdA XMdB XMdC XMY0 XMY1}
lassign [pair 27.0 $up_names $y_stub_in [expr {$y_stub_in+0.8}] $y_qu up upb 6] x_upin x_upend
lassign [pair 43.8 $dn_names $y_stub_in [expr {$y_stub_in+0.8}] $y_qd dn dnb 8] x_dnin x_dnend

# detector outputs to the driver inputs
# qu runs on past its input as an open stub, so that qu and qd load their buffers
# alike. The stub runs over the denser up pair, so about half of qd's extra run
# matches qd's capacitance (each fF between them skews up and dn by about 4 ps).
set qu_stub [expr {($x_dnin - $x_upin)*0.48}]
wire metal3 0.3 $x_qu $y_qu [expr {$x_upin + $qu_stub}] $y_qu
wire metal3 0.3 $x_qd $y_qd $x_dnin $y_qd

# SUPPLY PORTS
port_label vdd metal1 $x_left [expr {$y_top-0.6}] [expr {$x_left+1.0}] $y_top 1 inout
port_label vss metal1 $x_left -1.5 [expr {$x_left+1.0}] -0.9 2 inout

# WRITE
select top cell
file mkdir build/layout
cd build/layout
save nahvel_pfd
writeall force
gds write nahvel_pfd.gds
cd ../..
quit -noprompt

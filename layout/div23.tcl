# -----------------------------------------------------------------------------
# div23.tcl   Layout of the CML divide-by-2/3 prescaler
# -----------------------------------------------------------------------------
# Coordinates are Magic internal units of 5 nm. Devices come from the kit's
# generators, one cell per size; the script wires them with met2 risers and
# met3 tracks in the channels between device rows.

set root [pwd]
file delete -force build/mag
file mkdir build/mag build/gds
file delete -force build/gds/div23.gds
cd build/mag
snap internal

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
               [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# metal grows along y only, so two vias 88 apart keep met1 spacing
proc via1 {x y} {
    rect m1 [expr {$x-26}] [expr {$y-36}] [expr {$x+26}] [expr {$y+36}]
    rect m2 [expr {$x-26}] [expr {$y-36}] [expr {$x+26}] [expr {$y+36}]
    rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}

proc via2 {x y} {
    rect m2 [expr {$x-28}] [expr {$y-38}] [expr {$x+28}] [expr {$y+38}]
    rect m3 [expr {$x-38}] [expr {$y-33}] [expr {$x+38}] [expr {$y+33}]
    rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}

proc via3 {x y} {
    rect m3 [expr {$x-44}] [expr {$y-44}] [expr {$x+44}] [expr {$y+44}]
    rect m4 [expr {$x-45}] [expr {$y-45}] [expr {$x+45}] [expr {$y+45}]
    rect via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
}

proc riser {x y1 y2} {
    rect m2 [expr {$x-28}] $y1 [expr {$x+28}] $y2
}

proc ptap {x1 x2 yc} {
    box values $x1 [expr {$yc-17}] $x2 [expr {$yc+17}]
    sky130::subconn_draw
    rect li [expr {$x1-16}] [expr {$yc-33}] [expr {$x2+16}] [expr {$yc+33}]
    rect mcon $x1 [expr {$yc-17}] $x2 [expr {$yc+17}]
}

proc ntap {x y1 y2} {
    rect nsd [expr {$x-41}] [expr {$y1-24}] [expr {$x+41}] [expr {$y2+24}]
    rect nsc [expr {$x-17}] $y1 [expr {$x+17}] $y2
    rect li [expr {$x-17}] [expr {$y1-16}] [expr {$x+17}] [expr {$y2+16}]
    rect mcon [expr {$x-17}] $y1 [expr {$x+17}] $y2
    rect m1 [expr {$x-23}] [expr {$y1-30}] [expr {$x+23}] [expr {$y2+30}]
}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------
# Each size is drawn once by the kit's generator and saved, and its contact
# rectangles are read back from the saved file to find the terminals.
proc magrects {cell layer} {
    set rects {}
    set current ""
    set file [open $cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set current $name
        } elseif {$current eq $layer && [lindex $line 0] eq "rect"} {
            lappend rects [lrange $line 1 4]
        }
    }
    close $file
    return $rects
}

proc devcell {cell gen params} {
    global stripes pads
    load $cell -silent
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    save $cell
    set stripes($cell) {}
    set pads($cell) {}
    foreach r [magrects $cell viali] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > 60 && $y2 - $y1 > $x2 - $x1} {
            lappend stripes($cell) $r
        } else {
            lappend pads($cell) $r
        }
    }
    set stripes($cell) [lsort -integer -index 0 [lsort -integer -index 1 $stripes($cell)]]
    set pads($cell) [lsort -integer -index 0 $pads($cell)]
}

proc nmos {cell w l nf contact {lvt 0}} {
    set gen [expr {$lvt ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__nfet_01v8"}]
    set top [expr {$contact eq "top"}]
    devcell $cell $gen [list w $w l $l nf $nf guard 0 topc $top botc [expr {1-$top}] min_allc 0]
}

proc pmos {cell w l contact} {
    set top [expr {$contact eq "top"}]
    devcell $cell sky130_fd_pr__pfet_01v8 [list w $w l $l nf 1 guard 0 topc $top botc [expr {1-$top}] min_allc 0]
}

# signal pairs, one finger per half device
nmos nl3t   3    0.15 1 top 1
nmos nl4t   4    0.15 1 top 1
nmos nl45t  4.5  0.15 1 top 1
nmos nl2t   2    0.15 1 top 1
nmos nl45b  4.5  0.15 1 bot 1
nmos nl6t   6    0.15 1 top 1

# tails, 19 fingers in two rows
foreach {cell w l} {tail 4 0.5 tail_short 4 0.35 tail_narrow 3.4 0.5} {
    nmos n${cell}10 $w $l 10 top
    nmos n${cell}9  $w $l 9  bot
}

# buffer tail, 32 fingers in two rows of 16
nmos ntail16t 4 0.5 16 top
nmos ntail16b 4 0.5 16 bot

# bias, enable and modulus control
nmos nb4l1  4    1    1 top
nmos nb1    1    0.15 1 top
nmos nb4    4    0.15 1 top
pmos pb2    2    0.15 top
pmos pb8    8    0.15 top
pmos pb3    3    0.15 top

# passives
devcell rload    sky130_fd_pr__res_high_po_1p41 {w 1.41 l 3.13 guard 0}
devcell rbuffer  sky130_fd_pr__res_high_po_1p41 {w 1.41 l 5.3 guard 0}
devcell rbc      sky130_fd_pr__res_high_po_0p35 {w 0.35 l 30 guard 0}
devcell rcpl     sky130_fd_pr__res_high_po_0p35 {w 0.35 l 20 guard 0}
devcell rdivider sky130_fd_pr__res_high_po_0p35 {w 0.35 l 28 guard 0}
devcell cbc      sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}
devcell ccpl     sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}
devcell cinput   sky130_fd_pr__cap_mim_m3_1 {w 5 l 5}
devcell cshunt   sky130_fd_pr__cap_mim_m3_1 {w 3.5 l 3.5}

load div23 -silent
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Placement and terminals
# -----------------------------------------------------------------------------
# place CELL with its origin at (x, y)
proc place {name cell x y} {
    global inst
    box values $x $y $x $y
    getcell $cell child 0 0
    set inst($name) [list $cell $x $y]
}

# place with the contact stripes' top (top) or bottom (bot) at y
proc place_row {name cell xc y edge} {
    global stripes
    set s [lindex $stripes($cell) 0]
    if {$edge eq "top"} {
        place $name $cell $xc [expr {$y - [lindex $s 3]}]
    } else {
        place $name $cell $xc [expr {$y - [lindex $s 1]}]
    }
}

proc stripe {name i} {
    global inst stripes
    lassign $inst($name) cell ox oy
    lassign [lindex $stripes($cell) $i] x1 y1 x2 y2
    return [list [expr {$x1+$ox}] [expr {$y1+$oy}] [expr {$x2+$ox}] [expr {$y2+$oy}]]
}

proc pad {name i} {
    global inst pads
    lassign $inst($name) cell ox oy
    lassign [lindex $pads($cell) $i] x1 y1 x2 y2
    return [list [expr {$x1+$ox}] [expr {$y1+$oy}] [expr {$x2+$ox}] [expr {$y2+$oy}]]
}

proc stripe_x {name i} {
    lassign [stripe $name $i] x1 y1 x2 y2
    return [expr {($x1+$x2)/2}]
}

# bounding box of a MIM cell's shapes on one layer
proc mim_box {cell layer} {
    set xs {}; set ys {}
    foreach r [magrects $cell $layer] {
        lassign $r x1 y1 x2 y2
        lappend xs $x1 $x2; lappend ys $y1 $y2
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------
proc track_y {chan net} {
    global tracks
    if {![dict exists $tracks($chan) $net]} {
        error "no track for $net in channel $chan"
    }
    return [dict get $tracks($chan) $net]
}

proc hook {chan net x} {
    global hooks
    lappend hooks($chan,$net) $x
}

proc to_track {chan net x y} {
    set yt [track_y $chan $net]
    if {$yt > $y} {
        riser $x $y [expr {$yt+38}]
    } else {
        riser $x [expr {$yt-38}] $y
    }
    via2 $x $yt
    hook $chan $net $x
}

# source or drain stripe to a track, leaving from the stripe's end
proc sd {name i dir chan net} {
    lassign [stripe $name $i] x1 y1 x2 y2
    set x [expr {($x1+$x2)/2}]
    set y [expr {$dir eq "up" ? $y2-24 : $y1+24}]
    via1 $x $y
    to_track $chan $net $x $y
}

# stripe to a met1 rail at y
proc sd_rail {name i dir y} {
    lassign [stripe $name $i] x1 y1 x2 y2
    set x [expr {($x1+$x2)/2}]
    set ys [expr {$dir eq "up" ? $y2-24 : $y1+24}]
    via1 $x $ys
    riser $x $ys $y
    via1 $x $y
}

# gate pad to a via at x, then to a track
proc gate {name x chan net} {
    lassign [pad $name 0] x1 y1 x2 y2
    set px [expr {($x1+$x2)/2}]
    set py [expr {($y1+$y2)/2}]
    rect m1 [expr {min($x,$px)-26}] [expr {$y1-6}] [expr {max($x,$px)+26}] [expr {$y2+6}]
    lassign [stripe $name 0] sx1 sy1 sx2 sy2
    set y [expr {$py > $sy2 ? $py+10 : $py-10}]
    via1 $x $y
    to_track $chan $net $x $y
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# rails
set y_rail0   50
set y_rail1   2370
set y_rail2   8550
# tail rows: contact stripes of the lower row end at y_tail_a (top),
# those of the upper row start at y_tail_b (bottom)
set y_tail_a  1076
set y_tail_b  1332
set y_bias1   1120
set y_bias2   1288
set y_bias    1204
# clock row (stripe bottoms) and data row (stripe tops)
set y_clock   3192
set y_data    5280
set y_load    6980

# the quiet vbc track parts the clocks
set tracks(tk) [dict create t1 2530 t2 2530 t3 2530 t4 2530 clkp 2660 vbc 2860 clkn 3030]
set tracks(kd) [dict create s1t 3920 s2t 3920 s3t 3920 s4t 3920 ib 3920 \
    s1h 4120 s2h 4120 s3h 4120 s4h 4120 en 4120 x1 4320 x4 4320 enb 4320]
# Nets with spans that never overlap share a track (mcb, mcd and mc sit
# right of the latches). The true nets take the lower three tracks and the
# complements the upper three, so no pair runs side by side.
set tracks(dr) [dict create \
    outp 5480 mcb 5480 q2p 5740 m1p 6000 m2p 6000 \
    outn 6260 mcd 6260 q2n 6520 m1n 6780 m2n 6780 mc 6780]

# The buffer's gate and output tracks are mirrored about y 5830, midway
# between the clock MIMs' top plates, with the outputs on the inner pair.
set tracks(buffer) [dict create sb 4500 gbp 5430 bufp 5630 bufn 6030 gbn 6230]

# column origins: bias devices, the input buffer, then the clock MIMs and
# resistors next to the first latch, so the clock tracks carry no stub
set x_left    1100
set x_buffer  3000
set x_caps    7000
set x_res     9700
set x_latch   11000
set widths    {2500 2000 2000 2500}
# tail cell of each latch
set tail_cells {ntail ntail_short ntail ntail_narrow}

# -----------------------------------------------------------------------------
# Latches
# -----------------------------------------------------------------------------
# Data row of each latch, left half: device, cell, drain, gate, source. The
# right half mirrors it, so each pair is common-centroid.
set data(1) {
    h1p nl3t  m1p m1n s1h
    a1  nl3t  m1p outn s1t
    c1  nl45t m1n outp x1
    d1  nl45t x1  q2n s1t
    b1  nl3t  m1p q2p s1t
    h1n nl3t  m1n m1p s1h
}
set data(2) {
    h2p nl2t  outn outp s2h
    a2  nl4t  outp m1p  s2t
    b2  nl4t  outn m1n  s2t
    h2n nl2t  outp outn s2h
}
set data(3) {
    h3p nl3t  m2p m2n  s3h
    a3  nl4t  m2n outn s3t
    b3  nl4t  m2p outp s3t
    h3n nl3t  m2n m2p  s3h
}
set data(4) {
    h4p nl3t  q2p q2n s4h
    a4  nl4t  q2n m2p x4
    b4  nl4t  q2p m2n s4t
    h4n nl3t  q2n q2p s4h
}
# the modulus switches follow, unmirrored, next to the mc inverters
set extra(4) {
    m4  nl3t  x4  mcd s4t
    m4  nl3t  x4  mcd s4t
    n4  nl2t  q2p mcb s4t
    n4  nl2t  q2p mcb s4t
}
set extra(1) {}
set extra(2) {}
set extra(3) {}
# clock pair: data-row slot it sits under, tail-side device, clock
set clock(1) {1 t clkn  5 h clkp}
set clock(2) {1 t clkp  3 h clkn}
set clock(3) {1 t clkn  3 h clkp}
set clock(4) {2 t clkp  3 h clkn}
# load resistors: data-row slot whose drain they sit over, net
set loads(1) {1 m1p  9 m1n}
set loads(2) {2 outn 6 outp}
set loads(3) {1 m2n  5 m2p}
set loads(4) {0 q2p  6 q2n}

# the drain that x1 and x4 leave through goes down, with its source
set down_drain {d1 m4}

set xcol $x_latch
for {set k 1} {$k <= 4} {incr k} {
    set width [lindex $widths [expr {$k-1}]]
    set xmid [expr {$xcol + $width/2}]
    set n [expr {[llength $data($k)] / 5}]
    set rows [concat $data($k) $extra($k)]
    set total [expr {[llength $rows] / 5 + $n}]
    set x0 [expr {$xmid - $total*100 + 100}]

    # data row, slot s from the left
    set slots {}
    for {set i 0} {$i < $n} {incr i} { lappend slots $i 0 }
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} { lappend slots $i 1 }
    for {set i $n} {$i < $total - $n} {incr i} { lappend slots $i 0 }
    set s 0
    foreach {i right} $slots {
        lassign [lrange $rows [expr {$i*5}] [expr {$i*5+4}]] dev cell drain gnet source
        set name ${dev}_[expr {$right ? "r" : "l"}]
        if {$i >= $n} { set name ${dev}_$s }
        set xc [expr {$x0 + 200*$s}]
        place_row $name $cell $xc $y_data top
        # left half: source on stripe 0; right half: source on stripe 1
        set is [expr {$right ? 1 : 0}]
        set id [expr {1 - $is}]
        set slot_source($k,$s) [list $name $is $source]
        set slot_drain($k,$s) [list $name $id $drain]
        sd $name $is down kd $source
        if {[lsearch $down_drain $dev] >= 0} {
            sd $name $id down kd $drain
        } else {
            sd $name $id up dr $drain
        }
        gate $name [stripe_x $name $is] dr $gnet
        incr s
    }

    # clock pair under its slots, mirrored for common centroid
    set pairs {}
    foreach {slot side clk} $clock($k) {
        lappend pairs $slot $side $clk
        lappend pairs [expr {2*$n - 1 - $slot}] $side $clk
    }
    foreach {slot side clk} $pairs {
        lassign $slot_source($k,$slot) dname is snet
        set xs [stripe_x $dname $is]
        set name k${k}${side}_$slot
        # clock half's drain stripe sits under the data source stripe
        if {$is == 0} {
            place_row $name nl45b [expr {$xs + 44}] $y_clock bot
            set kd 0
        } else {
            place_row $name nl45b [expr {$xs - 44}] $y_clock bot
            set kd 1
        }
        set ks [expr {1 - $kd}]
        sd $name $kd up kd s${k}${side}
        sd $name $ks down tk t$k
        gate $name [stripe_x $name $kd] tk $clk
    }

    # tail: ten fingers below, nine above half a pitch left, gate pads joined
    # by the bias bar
    set cell [lindex $tail_cells [expr {$k-1}]]
    lassign $stripes(${cell}10) s0 s1
    set pitch [expr {[lindex $s1 0] - [lindex $s0 0]}]
    place_row tail${k}a ${cell}10 [expr {$xmid}] $y_tail_a top
    place_row tail${k}b ${cell}9 [expr {$xmid - $pitch/2}] $y_tail_b bot
    set shift [expr {[stripe_x tail${k}a 0] - [stripe_x tail${k}b 0]}]
    if {$shift != 0} { error "tail rows of latch $k do not line up" }
    for {set i 0} {$i <= 10} {incr i} {
        lassign [stripe tail${k}a $i] x1 y1 x2 y2
        set x [expr {($x1+$x2)/2}]
        if {$i % 2 == 0} {
            rect m1 [expr {$x-23}] $y_rail0 [expr {$x+23}] $y2
        } else {
            via1 $x [expr {$y2-24}]
            lassign [stripe tail${k}b $i] bx1 by1 bx2 by2
            via1 $x [expr {($by1+$by2)/2}]
            to_track tk t$k $x [expr {$y2-24}]
        }
    }
    for {set i 0} {$i <= 8} {incr i 2} {
        lassign [stripe tail${k}b $i] x1 y1 x2 y2
        set x [expr {($x1+$x2)/2}]
        rect m1 [expr {$x-23}] $y1 [expr {$x+23}] $y_rail1
    }
    set tail_x($k) [list [lindex [stripe tail${k}a 0] 0] [lindex [stripe tail${k}a 10] 2]]

    # load resistors over a drain of their net
    foreach {slot net} $loads($k) {
        lassign $slot_drain($k,$slot) dname id dnet
        if {$dnet ne $net} { error "load $net of latch $k over a $dnet drain" }
        set x [stripe_x $dname $id]
        set name r${k}_$net
        place_row $name rload $x $y_load bot
        lassign [stripe $name 0] x1 y1 x2 y2
        via1 $x [expr {($y1+$y2)/2}]
        to_track dr $net $x [expr {($y1+$y2)/2}]
        lassign [stripe $name 1] x1 y1 x2 y2
        rect m1 [expr {$x1-6}] $y2 [expr {$x2+6}] $y_rail2
    }

    set xcol [expr {$xcol + $width}]
}
set x_right $xcol

# -----------------------------------------------------------------------------
# Bias and enable, left of the latches
# -----------------------------------------------------------------------------
# xsink in the lower tail row, its gate on the bias bar
place_row xsink nb4l1 [expr {$x_left + 300}] $y_tail_a top
set x [stripe_x xsink 0]
lassign [stripe xsink 0] x1 y1 x2 y2
rect m1 [expr {$x-23}] $y_rail0 [expr {$x+23}] $y2
sd xsink 1 up tk vbc

# clock-row devices: diode, pass switch, bias clamp, enable inverter
place_row xdiode nb4l1 [expr {$x_left + 300}] $y_clock bot
sd_rail xdiode 0 down $y_rail1
sd xdiode 1 up kd ib
gate xdiode [stripe_x xdiode 0] kd ib

place_row xpass nb1 [expr {$x_left + 760}] $y_clock bot
sd_rail xpass 0 down $y_bias
sd xpass 1 up kd ib
gate xpass [stripe_x xpass 0] kd en

place_row xoff nb1 [expr {$x_left + 1060}] $y_clock bot
sd_rail xoff 0 down $y_bias
sd_rail xoff 1 down $y_rail1
gate xoff [expr {[stripe_x xoff 1] + 106}] kd enb

place_row xenn nb1 [expr {$x_left + 1460}] $y_clock bot
sd_rail xenn 0 down $y_rail1
sd xenn 1 up kd enb
gate xenn [stripe_x xenn 0] kd en

# enable inverter's pmos in its own well, source to the vdd rail
set x [expr {$x_left - 300}]
place_row xenp pb2 $x $y_data top
sd_rail xenp 0 up $y_rail2
sd xenp 1 down kd enb
gate xenp [expr {[stripe_x xenp 1] + 106}] kd en
lassign [stripe xenp 0] x1 y1 x2 y2
rect nwell [expr {$x - 560}] [expr {$y1 - 250}] [expr {$x + 400}] [expr {$y2 + 300}]
ntap [expr {$x - 300}] $y1 $y2
via1 [expr {$x - 300}] [expr {$y2 - 30}]
riser [expr {$x - 300}] [expr {$y2 - 30}] $y_rail2
via1 [expr {$x - 300}] $y_rail2

# -----------------------------------------------------------------------------
# Input buffer, between the bias devices and the clock MIMs
# -----------------------------------------------------------------------------
# Resistor strip, lower contacts below the bias bar: the vbi divider, then the
# gate resistors. The divider's 56 um leg is two 28 um halves in series, since
# the block is not tall enough for one; LVS merges them.
foreach {name cell dx} {xrbb_a rdivider 200 xrbb_b rdivider 400 xrbt rbc 600 \
                        xrbp rcpl 800 xrbn rcpl 1000} {
    place_row $name $cell [expr {$x_buffer + $dx}] 400 bot
}
lassign [stripe xrbb_a 1] x1 y1 x2 y2
lassign [stripe xrbb_b 1] bx1 by1 bx2 by2
rect m1 [expr {$x1-6}] [expr {$y1+150}] [expr {$bx2+6}] [expr {$y2-150}]
lassign [stripe xrbt 1] x1 y1 x2 y2
rect m1 [expr {$x1-6}] $y2 [expr {$x2+6}] $y_rail2

# vbi strap over the lower contacts
lassign [stripe xrbb_b 0] x1 y1 x2 y2
set y_vbi [expr {($y1+$y2)/2}]
lassign [stripe xrbn 0] nx1 ny1 nx2 ny2
rect m1 [expr {$x1-6}] [expr {$y_vbi-50}] [expr {$nx2+6}] [expr {$y_vbi+50}]

foreach {name net} {xrbp gbp xrbn gbn} {
    lassign [stripe $name 1] x1 y1 x2 y2
    set x [expr {($x1+$x2)/2}]
    via1 $x [expr {$y2 - 40}]
    to_track buffer $net $x [expr {$y2 - 40}]
}

# standby switch left of the divider's lower contact
lassign [stripe xrbb_a 0] rx1 ry1 rx2 ry2
place_row xmbi nb1 [expr {$x_buffer - 100}] $ry2 top
lassign [stripe xmbi 0] x1 y1 x2 y2
set x [expr {($x1+$x2)/2}]
rect m1 [expr {$x-23}] $y_rail0 [expr {$x+23}] $y2
lassign [stripe xmbi 1] x1 y1 x2 y2
set y [expr {($y1+$y2)/2}]
rect m1 [expr {$x1-6}] [expr {$y-50}] [expr {$rx2+6}] [expr {$y+50}]
gate xmbi $x kd en

# Gate divider MIMs in one column, mirrored about the buffer's middle. The
# 50 fF pair carries the input pins and the gbp and gbn tracks run through
# its bottom plates. Each 25 fF MIM sits under the bottom-plate strip of its
# 50 fF one and joins it in metal 4.
lassign [mim_box cinput metal3] bx1 by1 bx2 by2
lassign [mim_box cinput mimcapcontact] tx1 ty1 tx2 ty2
lassign [mim_box cinput via3] sx1 sy1 sx2 sy2
lassign [mim_box cshunt metal3] hx1 hy1 hx2 hy2
lassign [mim_box cshunt mimcapcontact] ux1 uy1 ux2 uy2
set cx [expr {$x_buffer + 1900}]
set strip1 [expr {$cx + $sx1 - 16}]
set strip2 [expr {$cx + $sx2 + 16}]
set xh [expr {$strip2 + 20 - $ux2}]
set x_vss [expr {$x_buffer + 1130}]
set y_shunt {}
foreach {name shunt port net side} {xcsp xchp inp gbp -1 xcsn xchn inn gbn 1} {
    set yt [track_y buffer $net]
    if {$side < 0} {
        set cy [expr {$yt + 70 - $by2}]
        set yh [expr {$cy + $by1 - 260 - $hy2}]
        set ys1 [expr {$yh + $uy2 - 100}]
        set ys2 [expr {$cy + $by1 + 100}]
    } else {
        set cy [expr {$yt - 70 - $by1}]
        set yh [expr {$cy + $by2 + 260 - $hy1}]
        set ys1 [expr {$cy + $by2 - 100}]
        set ys2 [expr {$yh + $uy1 + 100}]
    }
    place $name cinput $cx $cy
    place $shunt cshunt $xh $yh
    rect m4 $strip1 $ys1 $strip2 $ys2
    hook buffer $net $cx
    set port_box($port) [list [expr {$cx+$tx1+100}] [expr {$cy+$ty1+100}] \
                              [expr {$cx+$tx2-100}] [expr {$cy+$ty2-100}]]
    # 25 fF bottom plate to the vss riser
    rect m3 [expr {$x_vss - 38}] [expr {$yh - 40}] [expr {$xh + $hx1 + 10}] [expr {$yh + 40}]
    via2 $x_vss $yh
    lappend y_shunt $yh
}
riser $x_vss $y_rail1 [tcl::mathfunc::max {*}$y_shunt]
via1 $x_vss $y_rail1

# pair halves ABBA at a 250 pitch, which leaves room for the loads over two
# of the drains
set x_pair [expr {$x_buffer + 3100}]
set x $x_pair
foreach {name drain gnet right} {xbp_l bufn gbp 0 xbn_l bufp gbn 0 \
                                 xbn_r bufp gbn 1 xbp_r bufn gbp 1} {
    place_row $name nl2t $x $y_data top
    set is $right
    set id [expr {1 - $is}]
    sd $name $is down buffer sb
    sd $name $id up buffer $drain
    gate $name [stripe_x $name $is] buffer $gnet
    incr x 250
}

# Loads over the outer bufn drain and an inner bufp drain. rlp sits higher by
# the output tracks' spacing, so bufp and bufn carry the same length of riser.
set y_load_n 6150
set y_load_p [expr {$y_load_n + [track_y buffer bufn] - [track_y buffer bufp]}]
foreach {name net dname id y} [list xrln bufn xbp_l 1 $y_load_n xrlp bufp xbn_r 0 $y_load_p] {
    set x [stripe_x $dname $id]
    place_row $name rbuffer $x $y bot
    lassign [stripe $name 0] x1 y1 x2 y2
    via1 $x [expr {($y1+$y2)/2}]
    to_track buffer $net $x [expr {($y1+$y2)/2}]
    lassign [stripe $name 1] x1 y1 x2 y2
    rect m1 [expr {$x1-6}] $y2 [expr {$x2+6}] $y_rail2
}

# Tail in the latches' two rows, gates on the bias bar. The drains join in
# metal 2 between the rows and leave by one riser under the pair's middle,
# which keeps vias off the MIMs above.
set xt [expr {$x_buffer + 2486}]
place_row xtb_a ntail16t $xt $y_tail_a top
place_row xtb_b ntail16b $xt $y_tail_b bot
lassign [stripe xtb_b 1] x1 y1 x2 y2
set y_sb [expr {($y1+$y2)/2}]
for {set i 0} {$i <= 16} {incr i} {
    lassign [stripe xtb_a $i] x1 y1 x2 y2
    set x [expr {($x1+$x2)/2}]
    if {$i % 2 == 0} {
        rect m1 [expr {$x-23}] $y_rail0 [expr {$x+23}] $y2
    } else {
        via1 $x [expr {$y2-24}]
        via1 $x $y_sb
        riser $x [expr {$y2-24}] $y_sb
    }
}
for {set i 0} {$i <= 16} {incr i 2} {
    lassign [stripe xtb_b $i] x1 y1 x2 y2
    set x [expr {($x1+$x2)/2}]
    rect m1 [expr {$x-23}] $y1 [expr {$x+23}] $y_rail1
}
set x_sb [expr {$x_pair + 375}]
set x_drain [expr {max($x_sb, [stripe_x xtb_a 15])}]
rect m2 [expr {[stripe_x xtb_a 1] - 28}] [expr {$y_sb-28}] [expr {$x_drain+28}] [expr {$y_sb+28}]
to_track buffer sb $x_sb $y_sb

# vbi filter MIM over the tail. Its bottom plate is vss, so the sb wiring
# under it couples only into ground.
lassign [mim_box cbc metal3] bx1 by1 bx2 by2
lassign [mim_box cbc mimcapcontact] tx1 ty1 tx2 ty2
set cx [expr {$xt - ($bx1+$bx2)/2}]
set cy [expr {300 - $by1}]
place xcbi cbc $cx $cy
set x [expr {$cx + $bx1 + 100}]
set y [expr {$cy + $by1 - 100}]
rect m3 [expr {$x-100}] [expr {$y-40}] [expr {$x+100}] [expr {$cy + $by1 + 10}]
via2 $x $y
riser $x $y_rail0 $y
via1 $x $y_rail0
# top plate out to the left in metal 4, down to the vbi strap
set xv [expr {$x_buffer + 700}]
via1 $xv $y_vbi
via2 $xv $y_vbi
via3 $xv $y_vbi
rect m3 [expr {$xv-60}] [expr {$y_vbi-44}] [expr {$xv+60}] [expr {$y_vbi+44}]
rect m4 [expr {$xv-45}] [expr {$y_vbi-45}] [expr {$cx + $tx1 + 100}] [expr {$y_vbi+45}]

# -----------------------------------------------------------------------------
# Modulus control, right of the latches
# -----------------------------------------------------------------------------
# mcb = not mc (wide lvt pull-down, two halves), mcd = not mcb (wide
# pull-up, three parts)
set x [expr {$x_right + 150}]
foreach name {xmcn_a xmcn_b} {
    place_row $name nl6t $x $y_data top
    sd_rail $name 0 down $y_rail1
    sd $name 1 up dr mcb
    gate $name [stripe_x $name 0] dr mc
    incr x 200
}

place_row xmdn nb1 $x $y_data top
sd_rail xmdn 0 down $y_rail1
sd xmdn 1 up dr mcd
gate xmdn [stripe_x xmdn 0] dr mcb
set x_rail1 [expr {$x + 100}]

# pmos sources join a strap under the well's devices, so no vdd riser runs
# beside the mcd risers
set xw [expr {$x + 560}]
lassign [lindex $stripes(pb8) 0] x1 y1 x2 y2
set y_strap [expr {$y_data - ($y2 - $y1) - 200}]
place_row xmcp pb3 $xw $y_data top
lassign [stripe xmcp 0] x1 y1 x2 y2
rect m1 [expr {$x1-6}] [expr {$y_strap-50}] [expr {$x2+6}] $y1
sd xmcp 1 up dr mcb
gate xmcp [expr {[stripe_x xmcp 1] + 106}] dr mc

set x $xw
foreach name {xmdp_a xmdp_b xmdp_c} {
    incr x 360
    place_row $name pb8 $x $y_data top
    lassign [stripe $name 0] x1 y1 x2 y2
    rect m1 [expr {$x1-6}] [expr {$y_strap-50}] [expr {$x2+6}] $y1
    sd $name 1 up dr mcd
    gate $name [expr {[stripe_x $name 1] + 106}] dr mcb
}

lassign [stripe xmdp_a 0] x1 y1 x2 y2
incr x 300
rect nwell [expr {$xw - 300}] [expr {$y_strap - 250}] [expr {$x + 300}] [expr {$y_data + 300}]
ntap $x $y1 $y2
rect m1 [expr {$xw - 100}] [expr {$y_strap-50}] [expr {$x + 23}] [expr {$y_strap+50}]
rect m1 [expr {$x - 23}] [expr {$y_strap-50}] [expr {$x + 23}] $y1
via1 $x [expr {$y2 - 30}]
riser $x [expr {$y2 - 30}] $y_rail2
via1 $x $y_rail2
set x_end [expr {$x + 400}]

# -----------------------------------------------------------------------------
# Clock coupling and bias of the clock common mode
# -----------------------------------------------------------------------------
# resistors stand upright, bottom contacts just above the bias bar or the
# clock tracks
set x [expr {$x_res}]
place_row xrbc rbc $x 400 bot
lassign [stripe xrbc 0] x1 y1 x2 y2
via1 $x [expr {$y2 - 40}]
to_track tk vbc $x [expr {$y2 - 40}]
lassign [stripe xrbc 1] x1 y1 x2 y2
rect m1 [expr {$x1-6}] $y2 [expr {$x2+6}] $y_rail2

foreach {name net dx} {xrcp clkp 400 xrcn clkn 800} {
    set x [expr {$x_res + $dx}]
    place_row $name rcpl $x 3100 bot
    lassign [stripe $name 0] x1 y1 x2 y2
    via1 $x [expr {$y1 + 40}]
    to_track tk $net $x [expr {$y1 + 40}]
    lassign [stripe $name 1] x1 y1 x2 y2
    via1 $x [expr {$y2 - 40}]
    set xj [expr {$x + 120}]
    rect m2 [expr {$x-28}] [expr {$y2-76}] $xj [expr {$y2-4}]
    to_track tk vbc $xj [expr {$y2 - 40}]
}

# MIMs: bias filter at the bottom, coupling pair above the clock tracks
lassign [mim_box cbc metal3] bx1 by1 bx2 by2
set cx [expr {$x_caps - $bx1}]
set cy [expr {300 - $by1}]
place xcbc cbc $cx $cy
lassign [mim_box cbc mimcapcontact] tx1 ty1 tx2 ty2
# bottom plates reach out below the cap, clear of the top plate
set x [expr {$cx + $bx1 + 100}]
set y [expr {$cy + $by1 - 100}]
rect m3 [expr {$x-100}] [expr {$y-40}] [expr {$x+100}] [expr {$cy + $by1 + 10}]
via2 $x $y
riser $x $y_rail0 $y
via1 $x $y_rail0
# top plate up to the vbc track
set xv [expr {$cx + ($tx1 + $tx2)/2}]
rect m4 [expr {$xv-150}] [expr {$cy + $ty2 - 100}] [expr {$xv+150}] [track_y tk vbc]
via3 $xv [track_y tk vbc]
hook tk vbc $xv

lassign [mim_box ccpl metal3] bx1 by1 bx2 by2
lassign [mim_box ccpl mimcapcontact] tx1 ty1 tx2 ty2
# clkn MIM above the clkp one, its plate stub clear of capm.11
set y_ccn [expr {3400 + $by2 - $by1 + 700}]
# The buffer's outputs enter the top plates at the corners that face each
# other, from tracks kept clear of capm.11.
foreach {name net output y} [list xccp clkp bufp 3400 xccn clkn bufn $y_ccn] {
    set cx [expr {$x_caps - $bx1 + 400}]
    set cy [expr {$y - $by1}]
    place $name ccpl $cx $cy
    set x [expr {$cx + $bx1 + 100 + ($net eq "clkn" ? 300 : 0)}]
    set y [expr {$cy + $by1 - 100}]
    rect m3 [expr {$x-100}] [expr {$y-40}] [expr {$x+100}] [expr {$cy + $by1 + 10}]
    via2 $x $y
    to_track tk $net $x $y
    set xv [expr {$x_caps + 100}]
    set yv [track_y buffer $output]
    set ye [expr {$net eq "clkp" ? $cy + $ty2 - 50 : $cy + $ty1 + 50}]
    via3 $xv $yv
    rect m4 [expr {$xv-45}] $yv [expr {$xv+45}] $ye
    rect m4 [expr {$xv-45}] [expr {$ye-50}] [expr {$cx + $tx1 + 100}] [expr {$ye+50}]
    hook buffer $output $xv
}

# -----------------------------------------------------------------------------
# Tracks, rails and taps
# -----------------------------------------------------------------------------
# differential tracks are drawn to the same span
set pairs {outp outn m1p m1n m2p m2n q2p q2n}
foreach {p n} $pairs {
    set xs [concat $hooks(dr,$p) $hooks(dr,$n)]
    set hooks(dr,$p) $xs
    set hooks(dr,$n) $xs
}
foreach {chan p n} {tk clkp clkn buffer bufp bufn buffer gbp gbn} {
    set xs [concat $hooks($chan,$p) $hooks($chan,$n)]
    set hooks($chan,$p) $xs
    set hooks($chan,$n) $xs
}

foreach key [array names hooks] {
    lassign [split $key ,] chan net
    set y [track_y $chan $net]
    set xs $hooks($key)
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 38}] [expr {$y-33}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 38}] [expr {$y+33}]
}

# bias bar over every tail gate and xsink's gate
lassign [pad xsink 0] x1 y1 x2 y2
rect m1 [expr {$x1 - 6}] $y_bias1 [lindex $tail_x(4) 1] $y_bias2
rect m1 [expr {$x1 - 6}] [expr {$y1 - 6}] [expr {$x2 + 6}] $y_bias1

# vss rails with substrate taps, vdd rail; the upper tap stops short of the
# poly resistors, which cross the rail
rect m1 100 [expr {$y_rail0-50}] $x_end [expr {$y_rail0+50}]
ptap 200 [expr {$x_end - 100}] $y_rail0
rect m1 [expr {$x_left - 100}] [expr {$y_rail1-50}] $x_rail1 [expr {$y_rail1+50}]
ptap $x_left [expr {$x_buffer - 200}] $y_rail1
ptap [expr {$x_buffer + 1400}] [expr {$x_res - 400}] $y_rail1
ptap [expr {$x_latch + 100}] [expr {$x_right + 500}] $y_rail1
rect m1 100 [expr {$y_rail2-50}] $x_end [expr {$y_rail2+50}]

# the two vss rails meet in metal at every column edge
set x $x_latch
foreach width [concat 0 $widths] {
    set x [expr {$x + $width}]
    via1 $x $y_rail0
    riser $x $y_rail0 $y_rail1
    via1 $x $y_rail1
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
proc port_label {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc track_label {name index chan} {
    global hooks
    set y [track_y $chan $name]
    set x [tcl::mathfunc::min {*}$hooks($chan,$name)]
    port_label $name $index m3 [expr {$x-30}] [expr {$y-25}] [expr {$x+30}] [expr {$y+25}]
}

port_label vdd 1 m1 [expr {$x_end-300}] [expr {$y_rail2-40}] [expr {$x_end-100}] [expr {$y_rail2+40}]
port_label vss 2 m1 [expr {$x_end-300}] [expr {$y_rail0-40}] [expr {$x_end-100}] [expr {$y_rail0+40}]
port_label inp 3 m4 {*}$port_box(inp)
port_label inn 4 m4 {*}$port_box(inn)
track_label mc   5 dr
track_label outp 6 dr
track_label outn 7 dr
track_label ib   8 kd
track_label en   9 kd

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "div23: [box width] x [box height] internal units, DRC errors $errors"
set file [open $root/build/gds/div23.drc w]
foreach {why boxes} [drc listall why] {
    foreach b $boxes { puts $file "$why | $b" }
}
close $file
save div23
gds write $root/build/gds/div23.gds
cd $root
quit -noprompt

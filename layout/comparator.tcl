# device sizes, as in cells/comparator.sch (um)
set pair_w 2.0
set pair_l 1.0
set tail_w 0.3
set tail_l 0.13
set limiter_w 0.15
set limiter_l 7.0
set precharge_w 0.3
set precharge_l 0.13
set clock_n_w 0.3
set clock_p_w 0.6
set clock_l 0.13
set latch_bias_w 0.3
set latch_bias_l 2.0
set latch_switch_w 0.3
set latch_switch_l 0.13
set latch_w 0.3
set latch_l 1.0
set feed_w 0.5
set feed_l 0.5
set logic_n_w 0.3
set logic_p_w 0.6
set logic_l 0.13
set driver_n_w 0.5
set driver_p_w 1.0
set driver_l 0.13
set unit_w 0.3
set unit_l 0.48

if {![info exists gds_file]} {set gds_file build/layout/comparator.gds}

load comparator -force
drc off
box 0um 0um 0um 0um

# drawing helpers

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# metal around a cut: h and v are 0.29 long in that direction; s, t and w
# (square, tall, wide) also meet the minimum area of an isolated pad
proc pad {layer x y shape} {
    set across [expr {$layer eq "m1" ? 0.105 : 0.1}]
    switch $shape {
        h {rect $layer [expr {$x - 0.145}] [expr {$y - $across}] [expr {$x + 0.145}] [expr {$y + $across}]}
        v {rect $layer [expr {$x - $across}] [expr {$y - 0.145}] [expr {$x + $across}] [expr {$y + 0.145}]}
        s {rect $layer [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]}
        t {rect $layer [expr {$x - $across}] [expr {$y - 0.36}] [expr {$x + $across}] [expr {$y + 0.36}]}
        w {rect $layer [expr {$x - 0.36}] [expr {$y - $across}] [expr {$x + 0.36}] [expr {$y + $across}]}
    }
}

proc via {cut x y lower upper} {
    set metals [dict create via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}]
    lassign [dict get $metals $cut] bottom top
    pad $bottom $x $y $lower
    pad $top $x $y $upper
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# one kit device with its origin at x y
proc device {name type x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    set x [snap $x]
    set y [snap $y]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# a device placed so that one of its terminals lands at height y
proc place {name type x anchor y args} {
    device $name $type $x 0 {*}$args
    set shift [snap [expr {$y - [lindex [pin $name $anchor] 1]}]]
    select cell $name
    if {$shift > 0} {
        move n ${shift}um
    } elseif {$shift < 0} {
        move s [expr {-$shift}]um
    }
    select clear
}

# a terminal of a placed device, from the generator's own label
proc pin {name label} {
    findlabel $name/$label
    lassign [box values] x1 y1
    return [list [snap $x1] [snap $y1]]
}

# metal1 widened outward from a small device contact, for the minimum area
proc widen {name terminal direction} {
    lassign [pin $name $terminal] x y
    if {$direction < 0} {
        rect m1 [expr {$x - 0.37}] [expr {$y - 0.105}] [expr {$x + 0.13}] [expr {$y + 0.105}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.105}] [expr {$x + 0.37}] [expr {$y + 0.105}]
    }
}

proc portlabel {name layer x y} {
    set x [snap $x]
    set y [snap $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

proc netlabel {name layer x y} {
    set x [snap $x]
    set y [snap $y]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc tie {type x1 y1 x2 y2} {
    # type psd (substrate) or nsd (well); a contact bar 0.16 wide runs
    # along the longer side, with metal1 over the whole strip
    set contact [dict get {psd psc nsd nsc} $type]
    rect $type $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {min($x1,$x2) + 0.07}] [expr {$y - 0.08}] [expr {max($x1,$x2) - 0.07}] [expr {$y + 0.08}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.08}] [expr {min($y1,$y2) + 0.07}] [expr {$x + 0.08}] [expr {max($y1,$y2) - 0.07}]
    }
    rect m1 $x1 $y1 $x2 $y2
}

set plain {viasrc 0 viadrn 0 viagate 0}

# input pair: a cross-coupled quad, inp fingers at top left and bottom
# right, each finger on its own diffusion, a grounded dummy at each row end

set pair_top [list w $pair_w l $pair_l nf 1 topc 0 botc 1 viagate 0]
set pair_bottom [list w $pair_w l $pair_l nf 1 topc 1 botc 0 viagate 0]
set quad_x 1.0
set dummy_x 3.0
set row_y 1.78

device xinp_top sg13_lv_nmos -$quad_x $row_y {*}$pair_top
device xinn_top sg13_lv_nmos $quad_x $row_y {*}$pair_top
device xinn_bottom sg13_lv_nmos -$quad_x -$row_y {*}$pair_bottom
device xinp_bottom sg13_lv_nmos $quad_x -$row_y {*}$pair_bottom
device xdummy_1 sg13_lv_nmos -$dummy_x $row_y {*}$pair_top
device xdummy_2 sg13_lv_nmos $dummy_x $row_y {*}$pair_top
device xdummy_3 sg13_lv_nmos -$dummy_x -$row_y {*}$pair_bottom
device xdummy_4 sg13_lv_nmos $dummy_x -$row_y {*}$pair_bottom

# tail: the inner contacts of each row joined, the rows joined at the axis
foreach side {1 -1} {
    set y [lindex [pin xinp_top S] 1]
    rect m1 -0.44 [expr {$side * ($y - 0.93)}] 0.44 [expr {$side * ($y + 0.93)}]
    rect m2 -0.41 [expr {$side * ($y + 0.43)}] 0.41 [expr {$side * ($y + 0.93)}]
}
vwire m1 0 -1.0 1.0

# inp on metal2 and inn on metal3 cross between the rows
set gate_y [lindex [pin xinp_top G] 1]
set cross_y 0.3
set outer [expr {$quad_x + 0.25}]
set inner [expr {$quad_x - 0.25}]
via via1 -$outer $gate_y h v
vwire m2 -$outer $gate_y $cross_y
hwire m2 $cross_y [expr {-$outer - 0.1}] [expr {$inner + 0.1}]
vwire m2 $inner $cross_y -$gate_y
via via1 $inner -$gate_y h v
via via1 $outer $gate_y h t
via via2 $outer $gate_y t v
vwire m3 $outer $gate_y -$cross_y
hwire m3 -$cross_y [expr {-$inner - 0.1}] [expr {$outer + 0.1}]
vwire m3 -$inner -$cross_y -$gate_y
via via2 -$inner -$gate_y t v
via via1 -$inner -$gate_y h t

# dummies: gate, both diffusions and the ring on vss
set ring_inner 4.24
set ring_outer 4.64
set ring_y 3.3
foreach name {xdummy_1 xdummy_2 xdummy_3 xdummy_4} {
    lassign [pin $name D] dx dy
    lassign [pin $name S] sx sy
    lassign [pin $name G] gx gy
    set side [expr {$dx > 0 ? 1 : -1}]
    set up [expr {$dy > 0 ? 1 : -1}]
    set outer_x [expr {abs($dx) > abs($sx) ? $dx : $sx}]
    rect m1 $outer_x [expr {$dy - 0.8}] [expr {$side * $ring_inner}] [expr {$dy + 0.8}]
    rect m1 [expr {$dx - 0.13}] [expr {$dy + $up * 0.73}] [expr {$sx + 0.13}] [expr {$dy + $up * 0.93}]
    rect m1 [expr {$gx + $side * 0.3}] [expr {$gy - $up * 0.08}] [expr {$outer_x + $side * 0.13}] [expr {$dy - $up * 0.9}]
}
tie psd -$ring_outer -[expr {$ring_y + 0.4}] -$ring_inner [expr {$ring_y + 0.4}]
tie psd $ring_inner -[expr {$ring_y + 0.4}] $ring_outer [expr {$ring_y + 0.4}]
tie psd -$ring_inner $ring_y $ring_inner [expr {$ring_y + 0.4}]
tie psd -$ring_inner -[expr {$ring_y + 0.4}] $ring_inner -$ring_y

# first-stage outputs: dip leaves the quad at top left and bottom right,
# din at top right and bottom left; the tracks that cross below the quad
# are equal in length, so both nodes see the same wiring
set track_top 4.1
set track_low {-4.1 -4.55}
set spine_x 5.0
foreach {name terminal net side} {xinp_top D dip -1 xinn_top S din 1 xinp_bottom S dip 1 xinn_bottom D din -1} {
    lassign [pin $name $terminal] x y
    set array_x [expr {($net eq "dip" ? -1 : 1) * $spine_x}]
    if {$y > 0} {
        set track $track_top
    } else {
        set track [lindex $track_low [expr {$net eq "dip" ? 0 : 1}]]
    }
    vwire m2 $x $y $track
    via via2 $x $track v h
    hwire m3 $track [expr {$x - $side * 0.145}] [expr {$array_x + ($net eq "dip" ? -0.145 : 0.145)}]
}
foreach side {-1 1} {
    set x [expr {$side * $spine_x}]
    vwire m2 $x [lindex $track_low 1] $track_top
    via via2 $x $track_top v h
    via via2 $x [lindex $track_low [expr {$side < 0 ? 0 : 1}]] v h
}

# trim banks: two mirrored 8 x 8 arrays of units at one pitch, dip on the
# left and din on the right. Each column is one generator call of eight
# units that share their gate poly, tied to the first-stage output by a
# bar through the bottom poly contacts. Sources and drains go up to metal2
# strips, which keep the trim lines away from the gate's metal1; bridging
# each unit in metal1 over its gate put twice the estimated wiring on dip.
# Bits sit at columns 0 2 5 7 (32), 1 6 (16) and 3 (8), counted from the
# inside. Column 4 holds, from the bottom, two units of bit 1, one of bit 0,
# the cal unit (or its twin, at the array's centre) and four of bit 2; the
# lower segments leave on metal3 over the strips of the upper one.

# the generator puts each source and drain contact 0.19 um beyond the gate;
# the columns are spaced so that the widened contact metal of neighbours
# stays 0.27 um apart
set unit_contact [expr {$unit_l / 2.0 + 0.19}]
set unit_gate_half [expr {$unit_l / 2.0 - 0.02}]
set column_pitch [snap [expr {2 * ($unit_contact + 0.285) + 0.27}]]
set column_first 6.0
set join_y 3.35
set mixed_join_y 3.005
set riser_y 3.5
set track_first 4.0
set track_pitch 0.45
set bus_first 19.7

proc trim_array {side nets {targets {}}} {
    global unit_w unit_l plain column_pitch column_first unit_contact unit_gate_half
    global join_y mixed_join_y riser_y track_first track_pitch bus_first spine_x
    # nets: bit 0 to 5 and the cal unit's line
    set bit_columns {0 5 1 4 2 5 3 3 4 mixed 5 5 6 4 7 5}
    set exits {}
    for {set k 0} {$k < 8} {incr k} {
        set xc [expr {$side * ($column_first + $k * $column_pitch)}]
        set name xunit_[expr {$side < 0 ? "dip" : "din"}]_$k
        device $name sg13_lv_nmos $xc 0 w $unit_w l $unit_l nf 1 m 8 poverlap 1 {*}$plain
        set units {}
        for {set j 0} {$j < 8} {incr j} {
            lappend units [lindex [pin $name D$j] 1]
        }
        if {abs(abs([lindex [pin $name D0] 0] - $xc) - $unit_contact) > 0.001} {
            error "the generator no longer puts the unit contacts $unit_contact um from the gate centre"
        }
        set pitch [expr {[lindex $units 1] - [lindex $units 0]}]
        set outer [expr {$xc + $side * $unit_contact}]
        set inner [expr {$xc - $side * $unit_contact}]
        set strip_half [expr {$unit_contact + 0.1}]
        foreach y $units {
            foreach x [list $outer $inner] {
                via via1 $x $y h v
                set edge [expr {$x + ($x > $xc ? 0.285 : -0.285)}]
                rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] $edge [expr {$y + 0.105}]
            }
            # the poly contact's own metal is under the minimum area
            set yp [expr {$y + $pitch / 2.0}]
            rect m1 [expr {$xc + $side * $unit_gate_half}] [expr {$yp - 0.08}] [expr {$xc - $side * (0.57 - $unit_gate_half)}] [expr {$yp + 0.08}]
        }
        set bit [dict get $bit_columns $k]
        if {$bit ne "mixed"} {
            foreach x [list $outer $inner] {
                vwire m2 $x [expr {[lindex $units 0] - 0.145}] $join_y
            }
            hwire m2 $join_y [expr {$xc - $strip_half}] [expr {$xc + $strip_half}]
            lappend exits [lindex $nets $bit] $outer $join_y
            continue
        }
        foreach x [list $outer $inner] {
            vwire m2 $x [expr {[lindex $units 0] - 0.145}] [expr {[lindex $units 1] + 0.145}]
            vwire m2 $x [expr {[lindex $units 4] - 0.145}] [expr {$mixed_join_y + 0.1}]
        }
        hwire m2 $mixed_join_y [expr {$xc - $side * $strip_half}] [expr {$xc + $side * ($unit_contact + 0.52)}]
        set escape_x [expr {$xc + $side * ($unit_contact + 0.42)}]
        lappend exits [lindex $nets 2] $escape_x $mixed_join_y
        foreach j {1 2 3} net [list [lindex $nets 1] [lindex $nets 0] [lindex $nets 6]] x [list $outer $xc $inner] {
            set y [lindex $units $j]
            hwire m2 $y [expr {$xc - $strip_half}] [expr {$xc + $strip_half}]
            via via2 $x $y h v
            vwire m3 $x $y $riser_y
            via via2 $x $riser_y v v
            lappend exits $net $x $riser_y
        }
    }

    # gates: the bottom poly contacts of every column on one bar, to the spine
    set bar_y [expr {[lindex $units 0] - $pitch / 2.0}]
    set outer_gate [expr {$side * ($column_first + 7 * $column_pitch + $unit_gate_half)}]
    hwire m1 $bar_y [expr {$side * ($spine_x - 0.145)}] $outer_gate 0.16
    via via1 [expr {$side * $spine_x}] $bar_y h v

    # exits up to one metal3 track per line, each track out to its own
    # vertical, or to the x that the caller gives
    set order [list [lindex $nets 5] [lindex $nets 4] [lindex $nets 3] [lindex $nets 2] [lindex $nets 1] [lindex $nets 0] [lindex $nets 6]]
    set ends {}
    set index 0
    foreach net $order {
        set y [expr {$track_first + $index * $track_pitch}]
        if {[dict exists $targets $net]} {
            set bus_x [dict get $targets $net]
        } else {
            set bus_x [expr {$side * ($bus_first + $index * $track_pitch)}]
        }
        set low $bus_x
        set high $bus_x
        foreach {exit_net x y0} $exits {
            if {$exit_net ne $net} continue
            vwire m2 $x [expr {$y0 - 0.1}] [expr {$y + 0.145}]
            via via2 $x $y v h
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
        }
        hwire m3 $y [expr {$low - 0.145}] [expr {$high + 0.145}]
        via via2 $bus_x $y v h
        dict set ends $net [list $bus_x $y]
        incr index
    }

    # substrate ties on the outer side
    set tie_x [expr {$side * ($column_first + 7 * $column_pitch + 0.95)}]
    tie psd $tie_x -3.9 [expr {$tie_x + $side * 0.4}] 3.2
    return $ends
}

# the trim lines drive the array on one side (-1, dip's) and their
# complements, from drivers above it, the array on the other; the drivers
# are placed so that no line comes down beside another line's exit
set trim_side -1
set driver_side [expr {-$trim_side}]
set trim_lines [trim_array $trim_side {trim0 trim1 trim2 trim3 trim4 trim5 calb}]
set driver_first 9.1
set driver_pitch 1.6
set driver_inputs {trim5 trim4 cal trim3 trim2 trim1 trim0}
set driver_outputs {trimb5 trimb4 calb trimb3 trimb2 trimb1 trimb0}
set twin_x [expr {$driver_side * 20.5}]
set targets [dict create vdda $twin_x]
foreach net $driver_outputs index {0 1 2 3 4 5 6} {
    dict set targets $net [expr {$driver_side * ($driver_first + $index * $driver_pitch + 0.255)}]
}
set complement_lines [trim_array $driver_side {trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vdda} $targets]

# substrate ties along the array bottoms, joined to the quad's ring
foreach side {-1 1} {
    tie psd [expr {$side * $ring_outer}] -3.9 [expr {$side * ($column_first + 7 * $column_pitch + 1.35)}] -3.5
}

# limiter: always on, its gate taken to vdda on metal3
set nmos_top [list nf 1 topc 1 botc 0 {*}$plain]
set pmos_bottom [list nf 1 topc 0 botc 1 {*}$plain]
place xlimiter sg13_lv_nmos 0 D 4.5 w $limiter_w l $limiter_l nf 1 topc 0 botc 1 polycov 45 {*}$plain
set limiter_gate [lindex [pin xlimiter G] 1]
lassign [pin xlimiter D] limiter_vss limiter_y
lassign [pin xlimiter S] limiter_feed
set rail_1 {4.95 5.25}
tie psd -$ring_outer [lindex $rail_1 0] [expr {$spine_x + 0.75}] [lindex $rail_1 1]
rect m1 [expr {$limiter_vss - 0.13}] [expr {$limiter_y - 0.1}] [expr {$limiter_vss + 0.13}] [lindex $rail_1 0]
foreach side {-1 1} {
    rect m1 [expr {$side * $ring_inner}] 3.5 [expr {$side * $ring_outer}] [lindex $rail_1 0]
}
via via1 -1.0 $limiter_gate h t
via via2 -1.0 $limiter_gate t v

# tail switch and clock inverter below, precharge above, clock between
set switch_gate_n 6.17
set switch_gate_p 6.93
set clock_y 6.55
place xtail sg13_lv_nmos 0 G $switch_gate_n w $tail_w l $tail_l {*}$nmos_top
place xclock_n sg13_lv_nmos -3.2 G $switch_gate_n w $clock_n_w l $clock_l {*}$nmos_top
place xprecharge_dip sg13_lv_pmos -1.6 G $switch_gate_p w $precharge_w l $precharge_l {*}$pmos_bottom
place xreset sg13_lv_pmos 0 G $switch_gate_p w $precharge_w l $precharge_l {*}$pmos_bottom
place xprecharge_din sg13_lv_pmos 1.6 G $switch_gate_p w $precharge_w l $precharge_l {*}$pmos_bottom
place xclock_p sg13_lv_pmos -3.2 G $switch_gate_p w $clock_p_w l $clock_l {*}$pmos_bottom
foreach name {xtail xclock_n xprecharge_dip xreset xprecharge_din xclock_p} {
    set x [lindex [pin $name G] 0]
    set y [lindex [pin $name G] 1]
    rect m1 [expr {$x - 0.13}] [expr {min($y, $clock_y)}] [expr {$x + 0.13}] [expr {max($y, $clock_y)}]
}
hwire m1 $clock_y -3.33 2.645
via via1 2.5 $clock_y h t
via via2 2.5 $clock_y t v
vwire m3 2.5 $clock_y 7.3
set clock_port_y 7.2

# tail from the quad up to the switch and the reset device
lassign [pin xtail D] tail_x switch_y
lassign [pin xreset D] - reset_y
vwire m2 $tail_x 2.3 [expr {$reset_y + 0.145}]
via via1 $tail_x $switch_y h v
via via1 $tail_x $reset_y h v

# tail feed on metal3 from the switch to the limiter
lassign [pin xtail S] feed_x
via via1 $feed_x $switch_y h t
via via2 $feed_x $switch_y t h
set feed_turn 5.15
via via1 $limiter_feed $limiter_y h v
rect m1 [expr {$limiter_feed - 0.145}] [expr {$limiter_y - 0.2}] [expr {$limiter_feed + 0.145}] [expr {$limiter_y + 0.2}]
vwire m2 $limiter_feed $limiter_y $feed_turn
via via2 $limiter_feed $feed_turn v v
vwire m3 $limiter_feed $feed_turn $switch_y
hwire m3 $switch_y [expr {$feed_x - 0.145}] [expr {$limiter_feed + 0.1}]

# clock inverter: vss and vdda to the rails, clkb up to the latch
lassign [pin xclock_n D] clkb_x
lassign [pin xclock_n S] clock_vss_x
rect m1 [expr {$clock_vss_x - 0.13}] [lindex $rail_1 1] [expr {$clock_vss_x + 0.13}] $switch_y
set rail_2 {8.1 8.4}
tie nsd -6.35 [lindex $rail_2 0] 4.9 [lindex $rail_2 1]
rect nwell -6.6 6.6 5.2 9.6
foreach {name terminal} {xclock_p S xprecharge_dip S xreset S xprecharge_din D} {
    lassign [pin $name $terminal] x y
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {[lindex $rail_2 0] + 0.05}]
}
lassign [pin xclock_p D] - clock_p_y
via via1 $clkb_x $switch_y h v
via via1 $clkb_x $clock_p_y h v

# limiter gate: metal3 up beside the precharge devices, down onto a vdda stub
lassign [pin xprecharge_dip S] stub_x stub_y
set stub_y 7.7
vwire m3 -1.0 $limiter_gate $stub_y
hwire m3 $stub_y $stub_x -0.9
via via2 $stub_x $stub_y t h
via via1 $stub_x $stub_y v t

# dip and din from the quad's top tracks up to the precharge devices and
# on to the latch inputs
set latch_gate_p 9.27
set latch_gate_n 10.97
foreach {name terminal side} {xprecharge_dip D -1 xprecharge_din S 1} {
    lassign [pin $name $terminal] x y
    via via2 $x $track_top v h
    hwire m3 $track_top [expr {$side * 1.69}] $x
    vwire m2 $x [expr {$track_top - 0.145}] [expr {$latch_gate_n + 0.145}]
    via via1 $x $y h v
}
widen xprecharge_dip D -1
widen xreset D -1
widen xprecharge_din S 1
widen xclock_n D -1
widen xtail D -1

# latch: pmos cross pair with its tail switch and bias device below the
# gates, nmos cross pair and the first-stage followers above them
place xlatch_p_p sg13_lv_pmos -3.6 G $latch_gate_p w $latch_w l $latch_l {*}$nmos_top
place xlatch_switch sg13_lv_pmos -0.8 G $latch_gate_p w $latch_switch_w l $latch_switch_l {*}$nmos_top
place xlatch_bias sg13_lv_pmos 1.2 G $latch_gate_p w $latch_bias_w l $latch_bias_l {*}$nmos_top
place xlatch_p_n sg13_lv_pmos 3.6 G $latch_gate_p w $latch_w l $latch_l {*}$nmos_top
place xlatch_n_p sg13_lv_nmos -3.6 G $latch_gate_n w $latch_w l $latch_l {*}$pmos_bottom
place xfeed_p sg13_lv_nmos -1.9 G $latch_gate_n w $feed_w l $feed_l {*}$pmos_bottom
place xfeed_n sg13_lv_nmos 1.9 G $latch_gate_n w $feed_w l $feed_l {*}$pmos_bottom
place xlatch_n_n sg13_lv_nmos 3.6 G $latch_gate_n w $latch_w l $latch_l {*}$pmos_bottom

# latch tail on metal3 over the pmos row, feed node and bias in metal1
lassign [pin xlatch_p_p S] - latch_p_y
foreach {name terminal} {xlatch_p_p S xlatch_switch D xlatch_p_n D} {
    set x [lindex [pin $name $terminal] 0]
    via via1 $x $latch_p_y h t
    via via2 $x $latch_p_y t h
}
hwire m3 $latch_p_y [expr {[lindex [pin xlatch_p_p S] 0] - 0.145}] [expr {[lindex [pin xlatch_p_n D] 0] + 0.145}]
set feed_left [lindex [pin xlatch_switch S] 0]
set feed_right [lindex [pin xlatch_bias D] 0]
rect m1 [expr {$feed_left - 0.13}] [expr {$latch_p_y - 0.08}] [expr {$feed_right + 0.13}] [expr {$latch_p_y + 0.08}]
set bias_vdda [lindex [pin xlatch_bias S] 0]
rect m1 [expr {$bias_vdda - 0.13}] [expr {[lindex $rail_2 1] - 0.05}] [expr {$bias_vdda + 0.13}] $latch_p_y
set rail_3 {12.05 12.35}
via via1 1.2 $latch_gate_p h v
vwire m2 1.2 $latch_gate_p [expr {[lindex $rail_3 0] + 0.15}]
via via1 1.2 [expr {[lindex $rail_3 0] + 0.15}] h v

# cross coupling: each side's gates joined in metal1, the drains of one
# side taken across on metal3 to the other side's gates, on the channel's
# outer tracks so that the two latch nodes couple little
set cross_p 9.67
set cross_n 10.57
set clkb_y 10.12
foreach {side pname nname gate_net} {-1 xlatch_p_p xlatch_n_p latchn 1 xlatch_p_n xlatch_n_n latchp} {
    set x [expr {$side * 3.6}]
    vwire m1 $x $latch_gate_p $latch_gate_n 0.21
    set stack_x [expr {$side * 3.87}]
    set y [expr {$side < 0 ? $cross_n : $cross_p}]
    rect m1 $stack_x [expr {$y - 0.105}] $x [expr {$y + 0.105}]
    via via1 $stack_x $y h t
    via via2 $stack_x $y t h
}
set drain_p [lindex [pin xlatch_p_p D] 0]
set drain_n [lindex [pin xlatch_p_n S] 0]
lassign [pin xlatch_n_p D] - latch_n_y
vwire m2 $drain_p $latch_p_y $latch_n_y
vwire m2 $drain_n $latch_p_y $latch_n_y
foreach {x name terminal} [list $drain_p xlatch_p_p D $drain_n xlatch_p_n S] {
    via via1 $x $latch_p_y h v
}
via via2 $drain_p $cross_p v h
hwire m3 $cross_p [expr {$drain_p - 0.145}] 4.015
via via2 $drain_n $cross_n v h
hwire m3 $cross_n -4.015 [expr {$drain_n + 0.145}]

# clkb to the latch tail switch
vwire m2 $clkb_x $switch_y [expr {$clkb_y + 0.145}]
via via2 $clkb_x $clkb_y v h
lassign [pin xlatch_switch G] switch_gate_x
hwire m3 $clkb_y [expr {$clkb_x - 0.145}] [expr {$switch_gate_x + 0.145}]
via via2 $switch_gate_x $clkb_y t h
via via1 $switch_gate_x $clkb_y h t
vwire m1 $switch_gate_x $latch_gate_p $clkb_y 0.21

# nmos drains: the outer latch drain and the follower drain on metal2
foreach {side lname fname} {-1 xlatch_n_p xfeed_p 1 xlatch_n_n xfeed_n} {
    set outer [lindex [pin $lname [expr {$side < 0 ? "D" : "S"}]] 0]
    set inner_vss [lindex [pin $lname [expr {$side < 0 ? "S" : "D"}]] 0]
    lassign [pin $fname [expr {$side < 0 ? "D" : "S"}]] feed_x feed_y
    set feed_vss [lindex [pin $fname [expr {$side < 0 ? "S" : "D"}]] 0]
    via via1 $outer $latch_n_y h v
    via via1 $feed_x $feed_y h v
    widen $lname [expr {$side < 0 ? "D" : "S"}] $side
    hwire m2 $latch_n_y [expr {$outer + $side * 0.1}] [expr {$feed_x - $side * 0.1}]
    vwire m2 $feed_x $latch_n_y $feed_y
    foreach x [list $inner_vss $feed_vss] {
        rect m1 [expr {$x - 0.13}] $latch_n_y [expr {$x + 0.13}] [expr {[lindex $rail_3 0] + 0.05}]
    }
    # first-stage output onto the follower's gate
    lassign [pin $fname G] gx gy
    rect m1 [expr {$gx - 0.3}] [expr {$gy - 0.08}] [expr {$gx + 0.3}] [expr {$gy + 0.08}]
    via via1 [expr {$side * 1.855}] $gy h v
}
tie psd [expr {min(-7.8, $driver_side * 19.5)}] [lindex $rail_3 0] [expr {max(7.8, $driver_side * 19.5)}] [lindex $rail_3 1]

# vss between the first rail and this one on the right
set strap_vss 5.6
vwire m2 $strap_vss [lindex $rail_1 0] [lindex $rail_3 1]
via via1 $strap_vss 5.1 h v
via via1 $strap_vss 12.2 h v
foreach {name terminal direction} {xlatch_p_p D -1 xlatch_p_p S -1 xlatch_p_n D 1 xlatch_p_n S 1 xlatch_switch D -1 xtail S 1} {
    widen $name $terminal $direction
}

# buffers and the nor latch, mirrored about the axis: columns of one nmos
# and one pmos on a common gate, inputs on metal3 tracks between the rows
set logic_gate_n 13.2
set logic_gate_p 14.9
set track_1 13.6
set track_2 14.05
set track_3 14.5
set rail_4 {16.5 16.8}
set logic_columns {
    -1 -7.0 xbuffer_p1 latchp        -1 -5.0 xbuffer_p2 latchp_inv
    -1 -3.0 xnor_p_set set           -1 -1.0 xnor_p_cross out
     1  7.0 xbuffer_n1 latchn         1  5.0 xbuffer_n2 latchn_inv
     1  3.0 xnor_n_reset reset        1  1.0 xnor_n_cross outb
}
foreach {side x name input} $logic_columns {
    place ${name}_n sg13_lv_nmos $x G $logic_gate_n w $logic_n_w l $logic_l {*}$nmos_top
    place ${name}_p sg13_lv_pmos $x G $logic_gate_p w $logic_p_w l $logic_l {*}$pmos_bottom
    vwire m1 $x $logic_gate_n $logic_gate_p 0.21
}
lassign [pin xbuffer_p1_n D] - logic_n_y
lassign [pin xbuffer_p1_p D] - logic_p_y

# supplies: the outer contact of the buffers and the set and reset columns,
# the inner contact of the cross columns
foreach {side x name input} $logic_columns {
    set outer [expr {$side < 0 ? "D" : "S"}]
    set inner [expr {$side < 0 ? "S" : "D"}]
    set vss_terminal [expr {[string match *cross $name] ? $inner : $outer}]
    lassign [pin ${name}_n $vss_terminal] vx
    rect m1 [expr {$vx - 0.13}] [expr {[lindex $rail_3 1] - 0.05}] [expr {$vx + 0.13}] $logic_n_y
    if {![string match *cross $name]} {
        lassign [pin ${name}_p $outer] px
        rect m1 [expr {$px - 0.13}] $logic_p_y [expr {$px + 0.13}] [expr {[lindex $rail_4 0] + 0.05}]
    }
}

# buffer outputs: the inner contacts of both devices on metal2
foreach {side x name input} $logic_columns {
    if {![string match xbuffer* $name]} continue
    set inner [expr {$side < 0 ? "S" : "D"}]
    lassign [pin ${name}_n $inner] ox
    vwire m2 $ox $logic_n_y $logic_p_y
    via via1 $ox $logic_n_y h v
    via via1 $ox $logic_p_y h v
    widen ${name}_n $inner [expr {-$side}]
    widen ${name}_p $inner [expr {-$side}]
}

# nor: nmos drains and the pmos stack node joined in metal1 between the
# columns; the output runs up on metal2 and over to the cross pmos
foreach {side set cross} {-1 xnor_p_set xnor_p_cross 1 xnor_n_reset xnor_n_cross} {
    set near [expr {$side < 0 ? "S" : "D"}]
    set far [expr {$side < 0 ? "D" : "S"}]
    set a [lindex [pin ${set}_n $near] 0]
    set b [lindex [pin ${cross}_n $far] 0]
    rect m1 [expr {min($a,$b) - 0.13}] [expr {$logic_n_y - 0.08}] [expr {max($a,$b) + 0.13}] [expr {$logic_n_y + 0.08}]
    rect m1 [expr {min($a,$b) - 0.13}] [expr {$logic_p_y - 0.15}] [expr {max($a,$b) + 0.13}] [expr {$logic_p_y + 0.15}]
    set out_x [expr {$side * 2.1}]
    lassign [pin ${cross}_p $near] cross_x
    via via1 $out_x $logic_n_y h v
    vwire m2 $out_x $logic_n_y $logic_p_y
    hwire m2 $logic_p_y [expr {$out_x + $side * 0.1}] [expr {$cross_x - $side * 0.1}]
    via via1 $cross_x $logic_p_y h v
}

# inputs: a stack onto a metal1 stub beside each column's gate
proc logic_input {x gate_x y} {
    via via1 $x $y h t
    via via2 $x $y t h
    rect m1 [expr {min($x, $gate_x)}] [expr {$y - 0.105}] [expr {max($x, $gate_x)}] [expr {$y + 0.105}]
}
foreach side {-1 1} {
    set s $side
    # latch output on track 1 to the first buffer
    logic_input [expr {$s * 7.6}] [expr {$s * 7.0}] $track_1
    via via2 [expr {$s * 4.29}] $track_1 v h
    hwire m3 $track_1 [expr {$s * 4.145}] [expr {$s * 7.745}]
    # buffer to buffer, buffer to nor, on track 2
    logic_input [expr {$s * 5.6}] [expr {$s * 5.0}] $track_2
    via via2 [expr {$s * 6.745}] $track_2 v h
    hwire m3 $track_2 [expr {$s * 5.455}] [expr {$s * 6.89}]
    logic_input [expr {$s * 3.6}] [expr {$s * 3.0}] $track_2
    via via2 [expr {$s * 4.745}] $track_2 v h
    hwire m3 $track_2 [expr {$s * 3.455}] [expr {$s * 4.89}]
}
# the nor outputs cross: out (right) on track 2, outb (left) on track 3
logic_input -0.4 -1.0 $track_2
via via2 2.1 $track_2 v h
hwire m3 $track_2 -0.545 2.245
logic_input 0.4 1.0 $track_3
via via2 -2.1 $track_3 v h
hwire m3 $track_3 -2.245 0.545
vwire m2 [expr {-4.29}] $latch_n_y [expr {$track_1 + 0.145}]
vwire m2 4.29 $latch_n_y [expr {$track_1 + 0.145}]

tie nsd [expr {min(-7.8, $driver_side * 20.7)}] [lindex $rail_4 0] [expr {max(7.8, $driver_side * 20.7)}] [lindex $rail_4 1]
rect nwell [expr {min(-8.05, $driver_side * 20.95)}] 14.3 [expr {max(8.05, $driver_side * 20.95)}] 17.05

# vdda between the two nwell rails on the left
set strap_vdda -6.2
vwire m2 $strap_vdda 8.25 16.65
via via1 $strap_vdda 8.25 h v
via via1 $strap_vdda 16.65 h v

# trim line drivers, in the logic rows above the complements' array
set driver_gate_n 13.45
set bus_first_y 17.45
set bus_nets {calb cal trim0 trim1 trim2 trim3 trim4 trim5}
proc bus_y {net} {
    global bus_first_y bus_nets track_pitch
    return [expr {$bus_first_y + [lsearch $bus_nets $net] * $track_pitch}]
}
set out_terminal [expr {$driver_side > 0 ? "S" : "D"}]
set supply_terminal [expr {$driver_side > 0 ? "D" : "S"}]
foreach input $driver_inputs output $driver_outputs index {0 1 2 3 4 5 6} {
    set x [expr {$driver_side * ($driver_first + $index * $driver_pitch)}]
    set name xdriver_$input
    place ${name}_n sg13_lv_nmos $x G $driver_gate_n w $driver_n_w l $driver_l {*}$nmos_top
    place ${name}_p sg13_lv_pmos $x G $logic_gate_p w $driver_p_w l $driver_l {*}$pmos_bottom
    vwire m1 $x $driver_gate_n $logic_gate_p 0.21
    lassign [pin ${name}_n $supply_terminal] vss_x n_y
    lassign [pin ${name}_p $supply_terminal] vdda_x p_y
    rect m1 [expr {$vss_x - 0.13}] [expr {[lindex $rail_3 1] - 0.05}] [expr {$vss_x + 0.13}] $n_y
    rect m1 [expr {$vdda_x - 0.13}] $p_y [expr {$vdda_x + 0.13}] [expr {[lindex $rail_4 0] + 0.05}]
    set out_x [lindex [pin ${name}_n $out_terminal] 0]
    via via1 $out_x $n_y h v
    via via1 $out_x $p_y h v
    if {$output eq "calb"} {
        vwire m2 $out_x $n_y [expr {[bus_y calb] + 0.145}]
        via via2 $out_x [bus_y calb] v h
    } else {
        set track [lindex [dict get $complement_lines $output] 1]
        vwire m2 $out_x [expr {$track - 0.145}] $p_y
    }
    set in_x [expr {$x - $driver_side * 0.6}]
    set input_y 14.2
    via via1 $in_x $input_y h v
    rect m1 $in_x [expr {$input_y - 0.105}] $x [expr {$input_y + 0.105}]
    vwire m2 $in_x $input_y [expr {[bus_y $input] + 0.145}]
    via via2 $in_x [bus_y $input] v h
    dict set bus_ends $input $in_x
}
dict set bus_ends calb [lindex [pin xdriver_cal_n $out_terminal] 0]

# the twin's line to vdda
vwire m2 $twin_x [expr {[lindex [dict get $complement_lines vdda] 1] - 0.145}] 16.65
via via1 $twin_x 16.65 h v

# top bus: each trim line rises on the outer side of its array and runs
# across to its driver
foreach net {trim0 trim1 trim2 trim3 trim4 trim5 calb} {
    lassign [dict get $trim_lines $net] x y
    set end [dict get $bus_ends $net]
    vwire m2 $x [expr {$y - 0.145}] [expr {[bus_y $net] + 0.145}]
    via via2 $x [bus_y $net] v h
    hwire m3 [bus_y $net] [expr {min($x, $end) - 0.145}] [expr {max($x, $end) + 0.145}]
}
set end [dict get $bus_ends cal]
hwire m3 [bus_y cal] [expr {min(-1.2, $end - 0.145)}] [expr {max(-0.8, $end + 0.145)}]

# clock in from the right edge, output up to the top edge
set right_edge 21.2
set top_edge 21.0
set bottom_edge -5.2
hwire m3 $clock_port_y 2.4 $right_edge
vwire m2 2.1 $logic_p_y $top_edge

# inp and inn down to the bottom edge on metal4
via via2 -0.5 $cross_y h s
via via3 -0.5 $cross_y s v
vwire m4 -0.5 $bottom_edge $cross_y
via via3 0.5 -$cross_y h v
vwire m4 0.5 $bottom_edge -$cross_y

# ports
portlabel INP m4 -0.5 [expr {$bottom_edge + 0.1}]
portlabel INN m4 0.5 [expr {$bottom_edge + 0.1}]
portlabel CLK m3 [expr {$right_edge - 0.1}] $clock_port_y
portlabel OUT m2 2.1 [expr {$top_edge - 0.1}]
foreach net {trim5 trim4 trim3 trim2 trim1 trim0 cal} {
    portlabel [string toupper $net] m3 -1.0 [bus_y $net]
}
portlabel VDDA m2 $strap_vdda 12.0
portlabel VSS m2 $strap_vss 9.0

# inner nets named as in the schematic, for the extracted netlist
netlabel DIP m2 -$spine_x 0
netlabel DIN m2 $spine_x 0
netlabel TAIL m2 $tail_x 3.5
netlabel TAIL_FEED m3 2.0 $switch_y
netlabel CLKB m2 $clkb_x 8.0
netlabel LATCHP m2 $drain_p 10.3
netlabel LATCHN m2 $drain_n 10.3
netlabel LATCH_TAIL m3 0.5 $latch_p_y
netlabel LATCH_FEED m1 -0.3 $latch_p_y
netlabel LATCHP_INV m2 -6.745 14.5
netlabel LATCHN_INV m2 6.745 14.5
netlabel SET m2 -4.745 14.5
netlabel RESET m2 4.745 14.5
netlabel OUTB m2 -2.1 14.0
netlabel OUTB_STACK m1 -2.0 $logic_p_y
netlabel OUT_STACK m1 2.0 $logic_p_y
foreach output $driver_outputs index {0 1 2 3 4 5 6} {
    set x [expr {$driver_side * ($driver_first + $index * $driver_pitch + 0.255)}]
    netlabel [string toupper $output] m2 $x 14.0
}

select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file

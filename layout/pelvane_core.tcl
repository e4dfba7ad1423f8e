# Pelvane core layout

# wiring, in um
array set p {
    bar 0.5 bus 1.0 bus_gap 0.3 frame 0.4 frame_gap 0.15 track 1.2 track_gap 0.4
    gap 5.0 stub 0.6 column 2.0 column_gap 0.6 ring 0.6 ring_clear 0.6 rail 1.0 strap 3.0 join 1.2
}

# stubs in the axis gap, from the axis out, and track heights by kind and net
array set stub {drain_high 0.8 gate_high 1.8 drain_low 2.8 gate_low 3.8 cn 4.35}
array set track {drain_N 0 gate_P 1 gate_N 2 drain_P 3 source_P 0 source_N 1}

# Round to the manufacturing grid
proc g {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# Stack contacts from one layer to another over a rectangle, each grown to its minimum
proc via {from to x1 y1 x2 y2} {
    set levels {locali mcon metal1 via1 metal2 via2 metal3 via3 metal4}
    array set minimum {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    for {set k [expr {[lsearch $levels $from] + 1}]} {$k < [lsearch $levels $to]} {incr k 2} {
        set hx [expr {max(abs($x2 - $x1), $minimum([lindex $levels $k])) / 2.0}]
        set hy [expr {max(abs($y2 - $y1), $minimum([lindex $levels $k])) / 2.0}]
        foreach layer [lrange $levels [expr {$k - 1}] [expr {$k + 1}]] grow {0.065 0 0.065} {
            rect $layer [expr {$cx - $hx - $grow}] [expr {$cy - $hy - $grow}] [expr {$cx + $hx + $grow}] [expr {$cy + $hy + $grow}]
        }
    }
}

# Mirror about the axis: u is the distance from it on the side being drawn
set side 1
set tag ""
proc hrect {layer u1 y1 u2 y2} {
    rect $layer [expr {$::side * $u1}] $y1 [expr {$::side * $u2}] $y2
}

proc hvia {from to u1 y1 u2 y2} {
    via $from $to [expr {$::side * $u1}] $y1 [expr {$::side * $u2}] $y2
}

# Generate a kit device apart from the drawing, place it over u to u + width from y up,
# flipped on the left, and return its width and height
# Each cell starts at a fresh spot, since Magic refuses to drop a cell on a copy of itself.
proc device {name model u y args} {
    append name $::tag
    incr ::spot
    box values [expr {2000 + 100 * $::spot}]um -1000um [expr {2000 + 100 * $::spot}]um -1000um
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$::side < 0} {
        sideways
        set u [expr {-$u - ($x2 - $x1)}]
    }
    move to [g $u]um [g $y]um
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
set spot 0

# Draw a p-tap ring on VSS inside the given outline
proc ring {x1 y1 x2 y2} {
    set w $::p(ring)
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        foreach layer {psd locali metal1} {
            rect $layer $a $b $c $d
        }
        foreach layer {psc mcon} {
            rect $layer [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
        }
    }
}

# Place an nfet at u, y and strap it: gate bars above and below joined by frames, one set of
# stripes through metal 2 fingers to a bus below, the other to a bus above. The block's
# bottom is the lower bus; down names the stripes that go to it.
proc mos {name model w nf l u y down} {
    global p
    set bar0 [expr {$y + $p(bus) + $p(bus_gap)}]
    set yd [expr {$bar0 + $p(bar) - 0.28}]
    lassign [device $name $model $u $yd w $w l $l nf $nf guard 0] width height
    set bar1 [expr {$yd + $height - 0.28}]
    set top [expr {$bar1 + $p(bar) + $p(bus_gap) + $p(bus)}]
    set f0 [expr {$u - $p(frame_gap) - $p(frame)}]
    set f1 [expr {$u + $width + $p(frame_gap) + $p(frame)}]
    foreach {a b c d} [list $f0 $bar0 $f1 [expr {$bar0 + $p(bar)}] $f0 $bar1 $f1 [expr {$bar1 + $p(bar)}] \
            $f0 $bar0 [expr {$f0 + $p(frame)}] [expr {$bar1 + $p(bar)}] [expr {$f1 - $p(frame)}] $bar0 $f1 [expr {$bar1 + $p(bar)}]] {
        hrect metal1 $a $b $c $d
    }

    # poly bars across both ends of the fingers, so that each finger is fed from both ends
    set yc [expr {$yd + $height / 2.0}]
    foreach sign {1 -1} {
        hrect poly [expr {$u + 0.26}] [expr {$yc + $sign * ($w / 2.0 + 0.10)}] \
            [expr {$u + $width - 0.26}] [expr {$yc + $sign * ($w / 2.0 + 0.44)}]
    }

    # stripes to the buses, each via on the half of the stripe nearer its bus
    set reach [expr {0.45 * $w}]
    set pitch [expr {($width - 0.29) / $nf}]
    for {set k 0} {$k <= $nf} {incr k} {
        set us [expr {$u + 0.145 + $k * $pitch}]
        if {($k % 2 == 0) == ($down eq "even")} {
            set va [expr {$yd + 0.49}]
            hrect metal2 [expr {$us - 0.13}] $y [expr {$us + 0.13}] [expr {$va + $reach + 0.05}]
        } else {
            set va [expr {$yd + $height - 0.49 - $reach}]
            hrect metal2 [expr {$us - 0.13}] [expr {$va - 0.05}] [expr {$us + 0.13}] $top
        }
        hrect metal1 [expr {$us - 0.13}] [expr {$va - 0.05}] [expr {$us + 0.13}] [expr {$va + $reach + 0.05}]
        hrect via1 [expr {$us - 0.13}] $va [expr {$us + 0.13}] [expr {$va + $reach}]
    }
    hrect metal2 $u $y [expr {$u + $width}] [expr {$y + $p(bus)}]
    hrect metal2 $u [expr {$top - $p(bus)}] [expr {$u + $width}] $top
    return [dict create u0 $u u1 [expr {$u + $width}] f0 $f0 f1 $f1 bar0 $bar0 bar1 $bar1 bottom $y top $top]
}

# Tie a dummy's terminals to VSS with metal 1 over it, reaching from y1 to y2
proc dummy {name model w l nf u y1 y2} {
    set height [expr {$w + 0.88}]
    lassign [device $name $model $u [expr {($y1 + $y2 - $height) / 2.0}] w $w l $l nf $nf guard 0] width
    hrect metal1 $u $y1 [expr {$u + $width}] $y2
    return [expr {$u + $width}]
}

# Place a poly resistor standing, and return its centre line, the centres of its lower and
# upper heads, and its size
proc resistor {name w l u y} {
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    lassign [device $name $model $u $y w $w l $l guard 0] width height
    return [list [expr {$u + $width / 2.0}] [expr {$y + 1.08}] [expr {$y + $height - 1.08}] $width $height]
}

# Place a MIM with its bottom-plate contact outward, fill blocked over it; returns the
# plate's span across and up, and the contact's span across
proc mim {name w l u y} {
    device $name sky130_fd_pr__cap_mim_m3_1 $u $y w $w l $l
    hrect fillblock [expr {$u - 0.5}] [expr {$y - 0.5}] [expr {$u + $w + 2.4}] [expr {$y + $l + 0.9}]
    return [list [expr {$u + 0.2}] [expr {$u + 0.2 + $w}] [expr {$y + 0.2}] [expr {$y + 0.2 + $l}] \
        [expr {$u + $w + 1.36}] [expr {$u + $w + 1.84}]]
}

# Draw one half of a cross-coupled quad from y up: the half's own device in the lower row,
# the other half's device in the upper row, each row ended by dummies and a slot that holds
# the replica in the P half's lower row. Gates and drains cross the axis in a channel between
# the rows and sources over the top, each net on metal 3 at its own height, so that every
# track and stub has its mirror twin on the other net.
proc quad {name model w nf l y slot} {
    global p stub track
    set own [expr {$::side < 0 ? "P" : "N"}]
    set other [expr {$::side < 0 ? "N" : "P"}]
    set low [mos ${name}_low $model $w $nf $l $p(gap) [expr {$y + $p(ring) + $p(ring_clear)}] even]
    set y2 [expr {[dict get $low top] + 4 * ($p(track) + $p(track_gap)) + $p(track_gap)}]
    set high [mos ${name}_high $model $w $nf $l $p(gap) $y2 odd]
    set ring_top [expr {[dict get $high top] + $p(ring_clear)}]
    set frame [expr {$p(frame_gap) + $p(frame)}]
    lassign [concat $slot {"" "" 0 0 0}] slot_name slot_model slot_w slot_nf slot_l
    foreach row {low high} y1 [list [expr {$y + $p(ring)}] [dict get $high bottom]] \
            y2 [list [dict get $low top] $ring_top] {
        set u [dummy ${name}_${row}_inner $model $w $l 1 [expr {[dict get [set $row] f1] + 0.3}] $y1 $y2]
        if {$slot_name ne "" && $row eq "low" && $::side < 0} {
            set replica [mos {*}$slot [expr {$u + 0.6 + $frame}] [dict get $low bottom] even]
            set u [dict get $replica f1]
        } elseif {$slot_name ne ""} {
            set u [expr {[dummy ${name}_${row}_slot $slot_model $slot_w $slot_l $slot_nf [expr {$u + 0.6 + $frame}] $y1 $y2] + $frame}]
        }
        set edge [dummy ${name}_${row}_outer $model $w $l 1 [expr {$u + 0.6}] $y1 $y2]
    }
    set ring_u [expr {$edge + $p(ring_clear) + $p(ring)}]

    # columns outside the ring: drain rising, source and gate falling
    set column(drain) [expr {$ring_u + $p(column_gap)}]
    set column(source) [expr {$column(drain) + $p(column) + $p(column_gap)}]
    set column(gate) [expr {$column(source) + $p(column) + $p(column_gap)}]

    # tracks, the own net's out to its column
    set pitch [expr {$p(track) + $p(track_gap)}]
    set base(gate) [expr {[dict get $low top] + $p(track_gap)}]
    set base(drain) $base(gate)
    set base(source) [expr {$ring_top + $p(ring) + $p(track_gap)}]
    foreach kind {gate drain source} {
        foreach net [list $own $other] {
            set t [expr {$base($kind) + $track(${kind}_$net) * $pitch}]
            set ty($kind,$net) [list $t [expr {$t + $p(track)}]]
        }
        lassign $ty($kind,$own) t0 t1
        hrect metal3 0 $t0 [expr {$column($kind) + $p(column)}] $t1
        hvia metal2 metal3 $column($kind) $t0 [expr {$column($kind) + $p(column)}] $t1
    }

    # stubs from the rows to the tracks: gate bars in metal 1, buses in metal 2
    foreach {kind place net layer from to} [list \
            gate gate_low $own metal1 [dict get $low bar1] [expr {[dict get $low bar1] + $p(bar)}] \
            gate gate_high $other metal1 [dict get $high bar0] [expr {[dict get $high bar0] + $p(bar)}] \
            drain drain_low $own metal2 [expr {[dict get $low top] - $p(bus)}] [dict get $low top] \
            drain drain_high $other metal2 [dict get $high bottom] [expr {[dict get $high bottom] + $p(bus)}] \
            source drain_high $other metal2 [expr {[dict get $high top] - $p(bus)}] [dict get $high top]] {
        set s0 [expr {$stub($place) - $p(stub) / 2}]
        set s1 [expr {$s0 + $p(stub)}]
        lassign $ty($kind,$net) t0 t1
        hrect $layer $s0 $from [expr {$layer eq "metal1" ? [dict get $low f0] : [dict get $low u0]}] $to
        hrect $layer $s0 [expr {min($from, $t0)}] $s1 [expr {max($to, $t1)}]
        hvia $layer metal3 $s0 $t0 $s1 $t1
        if {$net eq $other} {
            hrect metal3 0 $t0 $s1 $t1
        }
    }

    hrect fillblock 0 $y $ring_u [expr {$ring_top + $p(ring)}]
    return [dict create low $low high $high ring_u $ring_u ring_top [expr {$ring_top + $p(ring)}] \
        ud $column(drain) us $column(source) ug $column(gate) top [expr {$base(source) + 2 * $p(track) + $p(track_gap)}] \
        drain_track $ty(drain,$own) gate_track $ty(gate,$own) source_track $ty(source,$own) \
        replica [expr {[info exists replica] ? $replica : ""}]]
}

# Join the lower row's source bus through a strap down to y, and the source column to it at join
proc source_strap {q y join} {
    global p
    set low [dict get $q low]
    set c [expr {([dict get $low u0] + [dict get $low u1]) / 2.0}]
    hrect metal2 [expr {$c - $p(strap) / 2}] $y [expr {$c + $p(strap) / 2}] [expr {[dict get $low bottom] + $p(bus)}]
    set us [dict get $q us]
    hrect metal2 $us $join [expr {$us + $p(column)}] [lindex [dict get $q source_track] 1]
    hrect metal2 $c $join [expr {$us + $p(column)}] [expr {$join + $p(join)}]
    return $c
}

# Run a quad's gate column down to y, or its drain column up to y
proc column {q kind y} {
    set u [dict get $q [expr {$kind eq "gate" ? "ug" : "ud"}]]
    lassign [dict get $q ${kind}_track] t0 t1
    hrect metal2 $u $y [expr {$u + $::p(column)}] [expr {$kind eq "gate" ? $t1 : $t0}]
}

# Draw a neutralization plate above a quad: top plate to the upper row's gate, bottom plate
# to the drain column
proc neutralization {q name w l y} {
    global p stub
    set high [dict get $q high]
    set u [expr {([dict get $high u0] + [dict get $high u1]) / 2.0 - 0.2 - $w / 2.0}]
    lassign [mim $name $w $l $u $y] c0 c1 m0 m1 b0 b1
    set s0 [expr {$stub(cn) - $p(stub) / 2}]
    set bar [dict get $high bar1]
    set mid [expr {($m0 + $m1) / 2.0}]
    hrect metal1 $s0 $bar [dict get $high f0] [expr {$bar + $p(bar)}]
    hvia metal1 metal4 $s0 [expr {$bar - 0.05}] [expr {$s0 + $p(stub)}] [expr {$bar + $p(bar) + 0.05}]
    hrect metal4 $s0 $bar [expr {$s0 + $p(stub)}] [expr {$mid + 0.5}]
    hrect metal4 $s0 [expr {$mid - 0.5}] [expr {$c0 + 1.0}] [expr {$mid + 0.5}]
    set ud [dict get $q ud]
    hrect metal4 $b0 [expr {$mid - 0.6}] [expr {$ud + $p(column)}] [expr {$mid + 0.6}]
    hvia metal2 metal4 $ud [expr {$mid - 0.6}] [expr {$ud + $p(column)}] [expr {$mid + 0.6}]
}

# Draw loads in P N N P order from y up, fed by a bar for each net below them, the own net's
# out to the drain column and the other's to the outer strip, and a VDD bar over their heads
proc loads {name w l y drain} {
    global p
    set bar(P) [list $y [expr {$y + $p(bus)}]]
    set bar(N) [list [expr {$y + $p(bus) + 0.4}] [expr {$y + 2 * $p(bus) + 0.4}]]
    set ry [expr {$y + 2 * $p(bus) + 1.0}]
    set u 0.5
    foreach place {inner outer} net {N P} {
        lassign [resistor ${name}_$place $w $l $u $ry] c low high width height
        set head [expr {$width / 2.0 - 0.15}]
        lassign $bar($net) b0 b1
        hrect metal1 [expr {$c - $head}] $b0 [expr {$c + $head}] $low
        hvia metal1 metal2 [expr {$c - $head}] [expr {$b0 + 0.1}] [expr {$c + $head}] [expr {$b1 - 0.1}]
        set u [expr {$u + $width + 0.6}]
    }
    set own [expr {$::side < 0 ? "P" : "N"}]
    set other [expr {$::side < 0 ? "N" : "P"}]
    hrect metal2 0 [lindex $bar($own) 0] [expr {$drain + $p(column)}] [lindex $bar($own) 1]
    hrect metal2 0 [lindex $bar($other) 0] [expr {$c + 1.0}] [lindex $bar($other) 1]
    set vdd [list [expr {$ry + $height - 2.1}] [expr {$ry + $height - 0.06}]]
    hrect metal1 0 [lindex $vdd 0] [expr {$u - 0.6}] [lindex $vdd 1]
    return [concat $vdd [expr {$y + 2 * $p(bus) + 0.4}]]
}

# Draw one half of the core, from stage 1 at the bottom to the stage-2 loads at the top, and
# return the quads and the heights that the core's shared parts line up with
proc half {} {
    global p
    set level(vss) 0
    set level(g1r) 1.4
    set level(join1) 2.4

    puts "core: side [expr {$::side < 0 ? "P" : "N"}], stage 1"
    set q1 [quad m1 sky130_fd_pr__nfet_01v8 4 22 0.15 4.0 {m1r sky130_fd_pr__nfet_01v8 4 2 0.15}]
    set strap [expr {[source_strap $q1 $level(vss) $level(join1)] - 1.0}]
    column $q1 gate $level(vss)
    neutralization $q1 cn1 4 4.4 [expr {[dict get $q1 top] + 1.6}]

    # gate bias resistor in four pieces, from the gate column to the G1R line
    set u [expr {[dict get $q1 ug] + $p(column) + 0.8}]
    for {set k 0} {$k < 4} {incr k} {
        set head($k) [resistor rb$k 0.35 10 $u $level(join1)]
        set u [expr {$u + 1.0}]
    }
    foreach k {0 1 2} {
        set y [lindex $head($k) [expr {$k % 2 ? 1 : 2}]]
        hrect metal1 [expr {[lindex $head($k) 0] - 0.15}] [expr {$y - 0.4}] [expr {[lindex $head([expr {$k + 1}]) 0] + 0.15}] [expr {$y + 0.4}]
    }
    lassign $head(0) c low
    set ug [dict get $q1 ug]
    hrect metal1 $ug [expr {$low - 0.4}] [expr {$c + 0.15}] [expr {$low + 0.4}]
    hvia metal1 metal2 $ug [expr {$low - 0.4}] [expr {$ug + $p(column)}] [expr {$low + 0.4}]
    lassign $head(3) c low
    hvia metal1 metal3 [expr {$c - 0.13}] [expr {$low - 0.4}] [expr {$c + 0.13}] [expr {$low + 0.4}]
    hrect metal3 [expr {$c - 0.3}] $level(g1r) [expr {$c + 0.3}] [expr {$low + 0.4}]
    set level(edge) [expr {$c + 4.5}]

    puts "core: stage 1 loads"
    set level(r1) [expr {[dict get $q1 top] + 1.6 + 4.8 + 1.0}]
    set ud1 [dict get $q1 ud]
    lassign [loads r1 5.73 5.8 $level(r1) $ud1] level(vdd0) level(vdd1) bars
    column $q1 drain $bars
    set level(tap) [expr {$level(vdd1) + 1.1}]
    set level(rts) [expr {$level(tap) + 1.8}]
    set level(b2) [expr {$level(rts) + 6.0}]
    set level(join2) [expr {$level(b2) + 1.0}]

    puts "core: stage 2 tails"
    set qt [quad mt sky130_fd_pr__nfet_01v8 4 15 0.5 [expr {$level(join2) + 1.6}] {m2r sky130_fd_pr__nfet_01v8 4 1 0.5}]
    set c [source_strap $qt $level(rts) $level(join2)]
    lassign [resistor rts 5.73 1.72 [expr {$c - 5.73 / 2}] $level(rts)] c low high
    hvia metal1 metal2 [expr {$c - 1.2}] [expr {$high - 0.5}] [expr {$c + 1.2}] [expr {$high + 0.5}]
    hrect metal1 [expr {$c - 2.5}] $level(tap) [expr {$c + 2.5}] $low
    column $qt gate $level(b2)
    hvia metal2 metal3 [dict get $qt ug] $level(b2) [expr {[dict get $qt ug] + $p(column)}] [expr {$level(b2) + 0.6}]

    puts "core: stage 2 pair"
    set level(s2) [expr {[dict get $qt top] + 0.8}]
    set level(rdeg) [expr {$level(s2) + 0.6}]
    set q2 [quad m2 sky130_fd_pr__nfet_01v8_lvt 4 18 0.15 [expr {$level(s2) + 4.1}] ""]
    source_strap $q2 $level(s2) $level(s2)
    column $qt drain [expr {$level(s2) + $p(join)}]
    hrect metal2 1.5 $level(s2) [expr {[dict get $qt ud] + $p(column)}] [expr {$level(s2) + $p(join)}]
    hvia metal1 metal2 1.6 [expr {$level(s2) + 0.1}] 2.7 [expr {$level(s2) + $p(join) - 0.1}]

    # stage 1 drain in metal 4 over the tails to the stage 2 gate column
    set ug [dict get $q2 ug]
    set y [expr {$level(s2) + $p(join) + 0.8}]
    column $q2 gate $y
    hvia metal2 metal4 $ud1 [expr {$level(r1) + 0.2}] [expr {$ud1 + $p(column)}] [expr {$bars - 0.2}]
    hrect metal4 $ud1 [expr {$level(r1) + 0.2}] [expr {$ud1 + $p(column)}] [expr {$y + 1.2}]
    hrect metal4 $ug [expr {$y - 0.1}] [expr {$ud1 + $p(column)}] [expr {$y + 1.3}]
    hvia metal2 metal4 $ug $y [expr {$ug + $p(column)}] [expr {$y + 1.2}]
    neutralization $q2 cn2 4 4 [expr {[dict get $q2 top] + 1.6}]

    puts "core: stage 2 loads"
    set level(rq) [expr {[dict get $q2 top] + 1.6 + 4.4 + 1.0}]
    lassign [loads rq 1.41 1.4 $level(rq) [dict get $q2 ud]] level(rq0) level(rq1)
    set level(top) [expr {$level(rq1) + 2.1}]
    column $q2 drain $level(top)
    return [dict create q1 $q1 qt $qt q2 $q2 strap $strap level [array get level]]
}

# Label a net on metal in the top cell, as a port
proc pin {name layer x1 y1 x2 y2 {kind port}} {
    puts [format "core: %-5s %-4s %s x %.3f to %.3f, y %.3f to %.3f" $kind $name $layer $x1 $x2 $y1 $y2]
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4 0 0 0 c $layer
    if {$kind eq "port"} {
        rect $layer $x1 $y1 $x2 $y2
        port make
    }
}

# Draw the replicas' wiring and the bias parts, left of the core from its edge e
proc bias {m1r m2r e} {
    global p level
    set ::side -1
    set far [expr {$e + 53.0}]

    # M1r: source to the ring, gate down to the G1R line, drain out along the IB1 line
    dict with m1r {
        set c [expr {($u0 + $u1) / 2.0}]
        hrect metal2 [expr {$c - 0.3}] 4.0 [expr {$c + 0.3}] [expr {$bottom + $p(bus)}]
        hvia metal1 metal2 [expr {$c - 0.3}] 4.1 [expr {$c + 0.3}] [expr {4.0 + $p(ring) - 0.1}]
        hvia metal1 metal3 [expr {$f1 - 0.33}] $bar0 [expr {$f1 - 0.07}] [expr {$bar0 + $p(bar)}]
        hrect metal3 [expr {$f1 - 0.35}] $level(g1r) [expr {$f1 + 0.05}] [expr {$bar0 + $p(bar)}]
        set ib1 [list [expr {$top - 0.9}] [expr {$top - 0.1}]]
        hvia metal2 metal3 $u0 [lindex $ib1 0] $u1 [lindex $ib1 1]
        hrect metal3 $u0 [lindex $ib1 0] $far [lindex $ib1 1]
    }

    # M2r: gate and drain out along the IB2 line, source out along the T2R line
    dict with m2r {
        set ib2 [list [expr {$top - 0.9}] [expr {$top - 0.1}]]
        set t2r [list [expr {$bottom + 0.1}] [expr {$bottom + 0.9}]]
        hvia metal1 metal3 [expr {$f1 - 0.33}] $bar1 [expr {$f1 - 0.07}] [expr {$bar1 + $p(bar)}]
        hrect metal3 $u0 $bar1 $f1 $top
        foreach line [list $ib2 $t2r] end [list $far [expr {$e + 8.0}]] {
            hvia metal2 metal3 $u0 [lindex $line 0] $u1 [lindex $line 1]
            hrect metal3 $u0 [lindex $line 0] $end [lindex $line 1]
        }
    }

    # follower and its load on the G1R line, in a ring of their own
    set ::side 1
    set sink [mos m1s sky130_fd_pr__nfet_01v8 2 2 0.15 [expr {-$e - 12.0}] $level(join1) even]
    set follower [mos m1f sky130_fd_pr__nfet_01v8_lvt 2 4 0.15 [expr {-$e - 8.5}] $level(join1) even]
    dict with sink {
        ring [expr {-$e - 13.5}] 1.2 [expr {-$e - 4.6}] [expr {$top + 0.6}]
        rect metal1 [expr {-$e - 13.5}] 0 [expr {-$e - 12.9}] 1.8
        hvia metal1 metal3 $f0 $bar1 [expr {$f0 + 0.4}] [expr {$bar1 + $p(bar)}]
        hvia metal2 metal3 $u0 [expr {$top - 0.9}] $u1 [expr {$top - 0.1}]
        hrect metal3 $f0 $bar1 $u1 $top
        hrect metal3 $f0 $level(g1r) [expr {$f0 + 0.4}] $top
        hrect metal2 $u0 0 $u1 [expr {$bottom + $p(bus)}]
        hvia metal1 metal2 $u0 0.1 $u1 0.9
    }
    dict with follower {
        hvia metal2 metal3 $u0 [expr {$bottom + 0.1}] [expr {$u0 + 0.6}] [expr {$bottom + 0.9}]
        hrect metal3 $u0 $level(g1r) [expr {$u0 + 0.6}] [expr {$bottom + 0.9}]
        hvia metal1 metal3 [expr {$f1 - 0.13}] $bar1 [expr {$f1 + 0.13}] [expr {$bar1 + $p(bar)}]
        hrect metal3 [expr {$f1 - 0.1}] $bar1 [expr {$f1 + 0.3}] [lindex $ib1 1]
        hvia metal2 metal4 $u0 [expr {$top - 0.9}] $u1 [expr {$top - 0.1}]
        rect metal4 $u0 [expr {$top - 0.9}] $u1 $level(vdd1)
        rect metal4 $u0 $level(vdd0) [expr {-$e + 4.0}] $level(vdd1)
    }
    rect metal3 [expr {-$e - 18.0}] $level(g1r) [expr {$e - 4.0}] [expr {$level(g1r) + 0.6}]
    rect metal3 [expr {-$e - 29.0}] $level(b2) [expr {$e - 5.0}] [expr {$level(b2) + 0.6}]

    # tail mirror's source resistor and gate filter, the filter and loop capacitors
    set ::side -1
    lassign [resistor rtr 1.41 20.4 [expr {$e + 5.6}] [expr {[lindex $t2r 1] - 23.06}]] c low
    hvia metal1 metal3 [expr {$c - 0.4}] [lindex $t2r 0] [expr {$c + 0.4}] [lindex $t2r 1]
    hrect metal1 [expr {$c - 0.5}] [expr {$low - 0.5}] $e [expr {$low + 0.5}]
    lassign [resistor rt 0.35 10 [expr {$e + 3.8}] [expr {$level(b2) - 0.78}]] c low
    foreach y [list [expr {$low - 0.4}] [lindex $ib2 0]] {
        hvia metal1 metal3 [expr {$c - 0.13}] $y [expr {$c + 0.13}] [expr {$y + 0.8}]
    }
    set column [expr {$e + 55.0}]
    hrect metal1 $column 0 [expr {$column + 1.0}] 95.0
    hrect metal1 [expr {$column + 1.0}] 0 [expr {$e + 1.0}] $p(rail)
    foreach name {cb1 ct} w {30 20} u [list [expr {$e + 21.0}] [expr {$e + 7.14}]] \
            line [list $ib1 [list $level(b2) [expr {$level(b2) + 0.6}]]] y [list [lindex $ib1 1] [lindex $ib2 1]] {
        lassign [mim $name $w $w $u [expr {$y + 3.0}]] c0 c1 m0 m1 b0
        hrect metal4 [expr {$c0 + 2.0}] [lindex $line 0] [expr {$c0 + 4.0}] [expr {$m0 + 2.0}]
        hvia metal3 metal4 [expr {$c0 + 2.0}] [lindex $line 0] [expr {$c0 + 4.0}] [lindex $line 1]
        hrect metal4 $b0 [expr {$m0 + 1.0}] [expr {$column + 1.0}] [expr {$m0 + 3.0}]
        hvia metal1 metal4 $column [expr {$m0 + 1.0}] [expr {$column + 1.0}] [expr {$m0 + 3.0}]
    }
    set ::side 1
    return [list $ib1 $ib2 [expr {-$far}] [expr {-$column - 1.0}]]
}

# Draw the supply decoupling right of the core's edge e: damped plates from VDD to VSS
proc decoupling {e vdd_u} {
    global p
    for {set k 0} {$k < 4} {incr k} {
        set y [expr {0.5 + 21.6 * $k}]
        lassign [mim cd[expr {$k + 1}] 20 20 [expr {$e + 3.0}] $y] c0 c1 m0 m1 b0 b1
        rect metal4 $vdd_u [expr {$m0 + 8.0}] [expr {$c0 + 1.0}] [expr {$m0 + 12.0}]
        lassign [resistor rd[expr {$k + 1}] 5.73 1 [expr {$b1 + 1.5}] [expr {$m0 + 7.4}]] c low high
        via metal1 metal4 [expr {$c - 2.0}] [expr {$low - 0.5}] [expr {$c + 2.0}] [expr {$low + 0.5}]
        rect metal4 $b0 [expr {$low - 0.5}] [expr {$c + 2.0}] [expr {$low + 0.5}]
        rect metal1 [expr {$c - 2.0}] [expr {$high - 0.5}] [expr {$b1 + 10.0}] [expr {$high + 0.5}]
    }
    rect metal4 $b0 0.5 $b1 $m1
    rect metal1 [expr {$b1 + 9.0}] 0 [expr {$b1 + 10.0}] $m1
    rect metal1 $e 0 [expr {$b1 + 10.0}] $p(rail)
    return [expr {$b1 + 10.0}]
}

# Draw the core: both halves, then what they share on the axis and at the sides
proc core {} {
    global p level
    foreach s {-1 1} {
        set ::side $s
        set ::tag [expr {$s < 0 ? "_p" : "_n"}]
        set h($s) [half]
    }
    set ::side 1
    set ::tag ""
    array set level [dict get $h(1) level]
    set e $level(edge)
    set vdd_u [expr {$e - 4.0}]
    set top $level(top)

    puts "core: rings, taps and rails"
    set q1 [dict get $h(1) q1]
    set qt [dict get $h(1) qt]
    set q2 [dict get $h(1) q2]
    foreach q [list $q1 $qt $q2] below [list 0 $level(tap) [dict get $qt ring_top]] {
        set u [dict get $q ring_u]
        set base [expr {[dict get $q low bottom] - $p(ring) - $p(ring_clear)}]
        ring -$u $base $u [dict get $q ring_top]
        foreach x [list [expr {-$u}] [expr {$u - $p(ring)}]] {
            rect metal1 $x $below [expr {$x + $p(ring)}] [expr {$base + $p(ring)}]
        }
    }
    rect metal1 [expr {-$e - 1.0}] 0 [expr {$e + 1.0}] $p(rail)
    ring [expr {-$e - 1.0}] $level(tap) [expr {$e + 1.0}] [expr {$level(tap) + 2 * $p(ring)}]
    foreach x [list [expr {-$e - 1.0}] $e] {
        rect metal1 $x 0 [expr {$x + 1.0}] [expr {$level(tap) + 1.0}]
    }

    puts "core: Rdeg on the axis"
    lassign [device rdeg sky130_fd_pr__res_high_po_5p73 -2000 -2000 w 5.73 l 2.3 guard 0] width height
    select cell rdeg
    clockwise 90
    move to [g [expr {-$height / 2.0}]]um [g [expr {$level(rdeg) - $width / 2.0}]]um
    select clear

    puts "core: VDD"
    foreach s {-1 1} {
        rect metal1 [expr {$s * 12.0}] $level(vdd0) [expr {$s * ($vdd_u + 2.0)}] $level(vdd1)
        via metal1 metal4 [expr {$s * $vdd_u}] $level(vdd0) [expr {$s * ($vdd_u + 2.0)}] $level(vdd1)
        rect metal4 [expr {$s * $vdd_u}] [expr {$s > 0 ? 0.5 : $level(vdd0)}] [expr {$s * ($vdd_u + 2.0)}] $top
        via metal1 metal4 [expr {$s * $vdd_u}] [expr {$top - 1.5}] [expr {$s * ($vdd_u + 2.0)}] $top
    }
    rect metal1 [expr {-$vdd_u - 2.0}] [expr {$top - 1.5}] [expr {$vdd_u + 2.0}] $top
    rect metal1 -4.0 $level(rq0) 4.0 [expr {$top - 1.5}]

    puts "core: bias and decoupling"
    lassign [bias [dict get $h(-1) q1 replica] [dict get $h(-1) qt replica] $e] ib1 ib2 left vss_left
    set right [decoupling $e $vdd_u]

    puts "core: ports"
    foreach {net s column y kind} [list GP -1 {q1 ug} 0 port GN 1 {q1 ug} 0 port S1P -1 strap 0 port \
            S1N 1 strap 0 port D2P -1 {q2 ud} [expr {$top - 0.5}] port D2N 1 {q2 ud} [expr {$top - 0.5}] port \
            D1P -1 {q1 ud} [expr {$level(r1) - 1.0}] label D1N 1 {q1 ud} [expr {$level(r1) - 1.0}] label] {
        set u [expr {$column eq "strap" ? [dict get $h($s) strap] : [dict get $h($s) {*}$column]}]
        set pins($net) [list metal2 [expr {$s * $u}] $y [expr {$s * ($u + $p(column))}] [expr {$y + 0.5}] $kind]
    }
    foreach net {GP GN S1P S1N D2P D2N} {
        pin $net {*}$pins($net)
    }
    pin IB1 metal3 $left [lindex $ib1 0] [expr {$left + 0.5}] [lindex $ib1 1]
    pin IB2 metal3 $left [lindex $ib2 0] [expr {$left + 0.5}] [lindex $ib2 1]
    pin VDD metal1 [expr {-$vdd_u - 2.0}] [expr {$top - 1.5}] [expr {$vdd_u + 2.0}] $top
    pin VSS metal1 $vss_left 0 $right $p(rail)
    pin D1P {*}$pins(D1P)
    pin D1N {*}$pins(D1N)
    return [list $vss_left 0 $right $top]
}

# Draw the core into build/layout, from the project root
if {[catch {
    file mkdir build/layout
    cd build/layout
    file delete {*}[glob -nocomplain *.mag *.gds]
    load pelvane_core -quiet
    cellname delete (UNNAMED)
    units microns
    snap internal
    lassign [core] x1 y1 x2 y2
    puts [format "core: outline x %.3f to %.3f, y %.3f to %.3f, %.2f x %.2f um" \
        $x1 $x2 $y1 $y2 [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    select top cell
    writeall force
    gds write pelvane_core.gds
    puts "core: wrote build/layout/pelvane_core.mag and pelvane_core.gds"
} message]} {
    puts "core: error: $message"
    puts $::errorInfo
    exit 1
}
quit -noprompt

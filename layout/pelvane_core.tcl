# Pelvane core layout

# wiring, in um
array set p {
    bar 0.5 bus 1.0 bus_gap 0.3 frame 0.4 frame_gap 0.15 reach 1.8 finger_gap 0.3
    gap 5.0 stub 0.6 track 0.8 track_gap 0.4 column 1.2 column_gap 0.6
    ring 0.6 ring_clear 0.6 rail 1.0 strap 3.0 mim_clear 1.6
}

# stub positions in the axis gap, from the axis out
array set stub {drain_high 0.8 gate_high 1.8 drain_low 2.8 gate_low 3.8 cn 4.35}

# track heights by kind and net, from the bottom of each channel
array set track {gate_P 0 gate_N 1 drain_P 2 drain_N 3 source_P 0 source_N 1}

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
        set cut [lindex $levels $k]
        set hx [expr {max(abs($x2 - $x1), $minimum($cut)) / 2.0}]
        set hy [expr {max(abs($y2 - $y1), $minimum($cut)) / 2.0}]
        foreach metal [list [lindex $levels [expr {$k - 1}]] [lindex $levels [expr {$k + 1}]]] {
            rect $metal [expr {$cx - $hx - 0.065}] [expr {$cy - $hy - 0.065}] [expr {$cx + $hx + 0.065}] [expr {$cy + $hy + 0.065}]
        }
        rect $cut [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]
    }
}

# Mirror about the axis: u is the distance from it, on the side being drawn
set side 1
proc x {u} {
    return [expr {$::side * $u}]
}

proc hrect {layer u1 y1 u2 y2} {
    rect $layer [x $u1] $y1 [x $u2] $y2
}

proc hvia {from to u1 y1 u2 y2} {
    via $from $to [x $u1] $y1 [x $u2] $y2
}

# Generate a kit device apart from the drawing and return its width and height
# Each cell starts at a fresh spot, since Magic refuses to drop a cell on a copy of itself.
proc device {name model args} {
    append name $::tag
    incr ::spot
    box values [expr {2000 + 100 * $::spot}]um -1000um [expr {2000 + 100 * $::spot}]um -1000um
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
set spot 0
set tag ""

# Place a device over u to u + width and y up, flipped on the left
proc put {name u y} {
    select cell $name$::tag
    lassign [box values] x1 y1 x2 y2
    if {$::side < 0} {
        sideways
        set u [expr {-$u - ($x2 - $x1)}]
    }
    move to [g $u]um [g $y]um
    select clear
}

# Draw a p-tap ring on VSS inside the given outline
proc ring {x1 y1 x2 y2} {
    set w $::p(ring)
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        foreach layer {psd locali metal1} {
            rect $layer $a $b $c $d
        }
        rect psc [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
        rect mcon [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
    }
}

# Place an nfet of 4 um fingers at u, y and strap it: gate bars above and below joined by
# frames, one set of stripes through metal 2 fingers to a bus below, the other to a bus above.
# The block's bottom is the lower bus; down names the stripes that go to it.
proc mos {name model nf l u y down} {
    global p
    lassign [device $name $model w 4 l $l nf $nf guard 0] width height
    set bar0 [expr {$y + $p(bus) + $p(bus_gap)}]
    set yd [expr {$bar0 + $p(bar) - 0.28}]
    put $name $u $yd
    set bar1 [expr {$yd + $height - 0.28}]
    set top [expr {$bar1 + $p(bar) + $p(bus_gap) + $p(bus)}]
    set f0 [expr {$u - $p(frame_gap) - $p(frame)}]
    set f1 [expr {$u + $width + $p(frame_gap) + $p(frame)}]
    hrect metal1 $f0 $bar0 $f1 [expr {$bar0 + $p(bar)}]
    hrect metal1 $f0 $bar1 $f1 [expr {$bar1 + $p(bar)}]
    hrect metal1 $f0 $bar0 [expr {$f0 + $p(frame)}] [expr {$bar1 + $p(bar)}]
    hrect metal1 [expr {$f1 - $p(frame)}] $bar0 $f1 [expr {$bar1 + $p(bar)}]

    # stripes to the buses
    set pitch [expr {($width - 0.29) / $nf}]
    for {set k 0} {$k <= $nf} {incr k} {
        set us [expr {$u + 0.145 + $k * $pitch}]
        if {($k % 2 == 0) == ($down eq "even")} {
            set va [expr {$yd + 0.49}]
            hrect metal2 [expr {$us - 0.13}] $y [expr {$us + 0.13}] [expr {$va + $p(reach) + 0.05}]
        } else {
            set va [expr {$yd + $height - 0.49 - $p(reach)}]
            hrect metal2 [expr {$us - 0.13}] [expr {$va - 0.05}] [expr {$us + 0.13}] $top
        }
        hrect metal1 [expr {$us - 0.13}] [expr {$va - 0.05}] [expr {$us + 0.13}] [expr {$va + $p(reach) + 0.05}]
        hrect via1 [expr {$us - 0.13}] $va [expr {$us + 0.13}] [expr {$va + $p(reach)}]
    }
    set b0 $u
    set b1 [expr {$u + $width}]
    hrect metal2 $b0 $y $b1 [expr {$y + $p(bus)}]
    hrect metal2 $b0 [expr {$top - $p(bus)}] $b1 $top
    return [dict create u0 $u u1 [expr {$u + $width}] f0 $f0 f1 $f1 bar0 $bar0 bar1 $bar1 \
        bottom $y top $top yd $yd height $height]
}

# Tie a dummy's terminals to VSS with metal 1 over it, reaching from y1 to y2
proc dummy {name model l nf u y1 y2} {
    lassign [device $name $model w 4 l $l nf $nf guard 0] width height
    put $name $u [expr {($y1 + $y2 - $height) / 2.0}]
    hrect metal1 $u $y1 [expr {$u + $width}] $y2
    return [expr {$u + $width}]
}

# Place a poly resistor standing, and return the centres of its lower and upper heads
proc resistor {name w l u y} {
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    lassign [device $name $model w $w l $l guard 0] width height
    put $name $u $y
    set c [expr {$u + $width / 2.0}]
    return [list $c [expr {$y + 1.08}] [expr {$y + $height - 1.08}] $width $height]
}

# Place a MIM with its bottom-plate contact outward; returns the plate and contact columns
proc mim {name w l u y} {
    device $name sky130_fd_pr__cap_mim_m3_1 w $w l $l
    put $name $u $y
    rect fillblock [x [expr {$u - 0.5}]] [expr {$y - 0.5}] [x [expr {$u + $w + 2.4}]] [expr {$y + $l + 0.9}]
    return [list [expr {$u + 0.2}] [expr {$u + 0.2 + $w}] [expr {$u + $w + 1.36}] [expr {$u + $w + 1.84}] \
        [expr {$y + 0.2}] [expr {$y + 0.2 + $l}]]
}

# Draw one half of a cross-coupled quad from y up: the half's own device in the lower row,
# the other half's device in the upper row. Gates and drains cross the axis in a channel
# between the rows, sources over the top, each net on metal 3 at its own height, so that
# every track and stub has its mirror twin on the other net.
proc quad {name model nf l y slot} {
    global p stub track
    set own [expr {$::side < 0 ? "P" : "N"}]
    set other [expr {$::side < 0 ? "N" : "P"}]
    set low [mos ${name}_low $model $nf $l $p(gap) [expr {$y + $p(ring) + $p(ring_clear)}] even]
    set y2 [expr {[dict get $low top] + 4 * ($p(track) + $p(track_gap)) + $p(track_gap)}]
    set high [mos ${name}_high $model $nf $l $p(gap) $y2 odd]
    set top [dict get $high top]

    # dummies and the slot beside each row, inside the ring
    set ring_top [expr {$top + $p(ring_clear)}]
    set slot_name [lindex $slot 0]
    foreach row {low high} y1 [list [expr {$y + $p(ring)}] [dict get $high bottom]] \
            y2 [list [dict get $low top] $ring_top] {
        set u [expr {[dict get [set $row] f1] + 0.3}]
        set u [expr {[dummy ${name}_${row}_inner $model $l 1 $u $y1 $y2] + 0.6}]
        if {$slot_name ne "" && $row eq "low" && $::side < 0} {
            set replica [mos {*}$slot [expr {$u + $p(frame_gap) + $p(frame)}] [dict get $low bottom] even]
            set u [expr {[dict get $replica f1] + 0.6}]
        } elseif {$slot_name ne ""} {
            lassign $slot slot_name slot_model slot_nf slot_l
            set frame [expr {$p(frame_gap) + $p(frame)}]
            set u [dummy ${name}_${row}_slot $slot_model $slot_l $slot_nf [expr {$u + $frame}] $y1 $y2]
            set u [expr {$u + $frame + 0.6}]
        }
        set edge [dummy ${name}_${row}_outer $model $l 1 $u $y1 $y2]
    }
    set ring_u [expr {$edge + $p(ring_clear) + $p(ring)}]

    # columns outside the ring: drain rising, source and gate falling
    set ud [expr {$ring_u + $p(column_gap)}]
    set us [expr {$ud + $p(column) + $p(column_gap)}]
    set ug [expr {$us + $p(column) + $p(column_gap)}]

    # channel tracks
    foreach kind {gate drain} {
        foreach net [list $own $other] {
            set t [expr {[dict get $low top] + $p(track_gap) + $track(${kind}_$net) * ($p(track) + $p(track_gap))}]
            set ty($kind,$net) [list $t [expr {$t + $p(track)}]]
        }
    }
    set c0 [expr {[dict get $high top] + $p(ring_clear) + $p(ring) + $p(track_gap)}]
    foreach net [list $own $other] {
        set t [expr {$c0 + $track(source_$net) * ($p(track) + $p(track_gap))}]
        set ty(source,$net) [list $t [expr {$t + $p(track)}]]
    }
    foreach kind {gate drain source} column [list $ug $ud $us] {
        lassign $ty($kind,$own) t0 t1
        hrect metal3 0 $t0 [expr {$column + $p(column)}] $t1
        hvia metal2 metal3 $column $t0 [expr {$column + $p(column)}] $t1
    }

    # gate stubs: the lower row's up to its own track, the upper row's down to the other
    set s0 [expr {$stub(gate_low) - $p(stub) / 2}]
    lassign $ty(gate,$own) t0 t1
    hrect metal1 $s0 [dict get $low bar1] [dict get $low f0] [expr {[dict get $low bar1] + $p(bar)}]
    hrect metal1 $s0 [dict get $low bar1] [expr {$s0 + $p(stub)}] $t1
    hvia metal1 metal3 $s0 $t0 [expr {$s0 + $p(stub)}] $t1
    set s0 [expr {$stub(gate_high) - $p(stub) / 2}]
    lassign $ty(gate,$other) t0 t1
    hrect metal1 $s0 [dict get $high bar0] [dict get $high f0] [expr {[dict get $high bar0] + $p(bar)}]
    hrect metal1 $s0 $t0 [expr {$s0 + $p(stub)}] [expr {[dict get $high bar0] + $p(bar)}]
    hvia metal1 metal3 $s0 $t0 [expr {$s0 + $p(stub)}] $t1
    hrect metal3 0 $t0 [expr {$s0 + $p(stub)}] $t1

    # drain stubs: lower row's bus up, upper row's bus down
    set s0 [expr {$stub(drain_low) - $p(stub) / 2}]
    lassign $ty(drain,$own) t0 t1
    set bus [expr {[dict get $low top] - $p(bus)}]
    hrect metal2 $s0 $bus [dict get $low u0] [dict get $low top]
    hrect metal2 $s0 $bus [expr {$s0 + $p(stub)}] $t1
    hvia metal2 metal3 $s0 $t0 [expr {$s0 + $p(stub)}] $t1
    set s0 [expr {$stub(drain_high) - $p(stub) / 2}]
    lassign $ty(drain,$other) t0 t1
    set bus [dict get $high bottom]
    hrect metal2 $s0 $bus [dict get $high u0] [expr {$bus + $p(bus)}]
    hrect metal2 $s0 $t0 [expr {$s0 + $p(stub)}] [expr {$bus + $p(bus)}]
    hvia metal2 metal3 $s0 $t0 [expr {$s0 + $p(stub)}] $t1
    hrect metal3 0 $t0 [expr {$s0 + $p(stub)}] $t1

    # upper row's source over the ring to the other track
    set s0 [expr {$stub(drain_high) - $p(stub) / 2}]
    lassign $ty(source,$other) t0 t1
    set bus [expr {[dict get $high top] - $p(bus)}]
    hrect metal2 $s0 $bus [dict get $high u0] [dict get $high top]
    hrect metal2 $s0 $bus [expr {$s0 + $p(stub)}] $t1
    hvia metal2 metal3 $s0 $t0 [expr {$s0 + $p(stub)}] $t1
    hrect metal3 0 $t0 [expr {$s0 + $p(stub)}] $t1

    # fill blocked over the rows
    hrect fillblock 0 $y $ring_u [expr {$top + $p(ring_clear) + $p(ring)}]
    return [dict create low $low high $high ring_u $ring_u ring_top [expr {$ring_top + $p(ring)}] \
        ud $ud us $us ug $ug column $p(column) drain_track $ty(drain,$own) gate_track $ty(gate,$own) \
        source_track $ty(source,$own) top [expr {$c0 + 2 * $p(track) + $p(track_gap)}] replica [expr {[info exists replica] ? $replica : ""}]]
}

# Join a row's source bus through a strap down to y, with the source column beside it
proc source_strap {q y join} {
    global p
    set low [dict get $q low]
    set c [expr {([dict get $low u0] + [dict get $low u1]) / 2.0}]
    hrect metal2 [expr {$c - $p(strap) / 2}] $y [expr {$c + $p(strap) / 2}] [expr {[dict get $low bottom] + $p(bus)}]
    set us [dict get $q us]
    lassign [dict get $q source_track] t0 t1
    hrect metal2 $us $join [expr {$us + $p(column)}] $t1
    hrect metal2 $c $join [expr {$us + $p(column)}] [expr {$join + $p(column)}]
    return $c
}

# Bring a quad's gate column down to y
proc gate_column {q y} {
    lassign [dict get $q gate_track] t0 t1
    hrect metal2 [dict get $q ug] $y [expr {[dict get $q ug] + $::p(column)}] $t1
}

# Draw a neutralization plate above a quad: top plate to the upper row's gate, bottom plate
# to the drain column
proc neutralization {q name w l y} {
    global p stub
    set high [dict get $q high]
    set u [expr {([dict get $high u0] + [dict get $high u1]) / 2.0 - 0.2 - $w / 2.0}]
    lassign [mim $name $w $l $u $y] c0 c1 b0 b1 m0 m1
    set s0 [expr {$stub(cn) - $p(stub) / 2}]
    set bar [dict get $high bar1]
    hrect metal1 $s0 $bar [dict get $high f0] [expr {$bar + $p(bar)}]
    hvia metal1 metal4 $s0 [expr {$bar - 0.05}] [expr {$s0 + $p(stub)}] [expr {$bar + $p(bar) + 0.05}]
    set mid [expr {($m0 + $m1) / 2.0}]
    hrect metal4 $s0 $bar [expr {$s0 + $p(stub)}] [expr {$mid + 0.5}]
    hrect metal4 $s0 [expr {$mid - 0.5}] [expr {$c0 + 1.0}] [expr {$mid + 0.5}]
    set ud [dict get $q ud]
    hrect metal4 $b0 [expr {$mid - 0.6}] [expr {$ud + $p(column)}] [expr {$mid + 0.6}]
    hvia metal2 metal4 $ud [expr {$mid - 0.6}] [expr {$ud + $p(column)}] [expr {$mid + 0.6}]
}

# Draw a row of loads in P N N P order from y up, the outer strip on P and the inner on N,
# fed by a bar for each net below them and a VDD bar over their upper heads
proc loads {name w l y drain} {
    global p
    set net(outer) P
    set net(inner) N
    set bar(P) [list $y [expr {$y + $p(bus)}]]
    set bar(N) [list [expr {$y + $p(bus) + 0.4}] [expr {$y + 2 * $p(bus) + 0.4}]]
    set ry [expr {$y + 2 * $p(bus) + 1.0}]
    set u 0.5
    foreach place {inner outer} {
        lassign [resistor ${name}_$place $w $l $u $ry] c low high width height
        set head [expr {$width / 2.0 - 0.15}]
        lassign $bar($net($place)) b0 b1
        hrect metal1 [expr {$c - $head}] $b0 [expr {$c + $head}] $low
        hvia metal1 metal2 [expr {$c - $head}] [expr {$b0 + 0.1}] [expr {$c + $head}] [expr {$b1 - 0.1}]
        set centre($place) $c
        set u [expr {$u + $width + 0.6}]
    }
    set own [expr {$::side < 0 ? "P" : "N"}]
    set other [expr {$::side < 0 ? "N" : "P"}]
    hrect metal2 0 [lindex $bar($own) 0] [expr {$drain + $p(column)}] [lindex $bar($own) 1]
    hrect metal2 0 [lindex $bar($other) 0] [expr {$centre(outer) + 1.0}] [lindex $bar($other) 1]
    set top [expr {$ry + $height - 0.06}]
    hrect metal1 0 [expr {$ry + $height - 2.1}] [expr {$u - 0.6}] $top
    return [list [expr {$ry + $height - 2.1}] $top [expr {$u - 0.6}]]
}

# heights of the rows of the core, bottom up
array set level {
    vss 0 g1r 1.4 join1 2.4 stage1 4.0 cn1 31.5 r1 37.0 tap 51.0 rts 52.8 b2 58.8 join2 59.8
    tails 61.4 s2 88.4 rdeg 89.0 stage2 92.5 cn2 120.4 rq 125.5
}

# Draw one half of the core, from stage 1 at the bottom to the stage-2 loads at the top
proc half {} {
    global p level

    puts "core: side [expr {$::side < 0 ? "P" : "N"}], stage 1"
    set q1 [quad m1 sky130_fd_pr__nfet_01v8 22 0.15 $level(stage1) \
        {m1r sky130_fd_pr__nfet_01v8 2 0.15}]
    source_strap $q1 $level(vss) $level(join1)
    gate_column $q1 $level(vss)
    neutralization $q1 cn1 4 4.4 $level(cn1)
    set ud1 [dict get $q1 ud]

    # gate bias resistor in four equal pieces, from the gate column to the G1R line
    set u [expr {[dict get $q1 ug] + $p(column) + 0.8}]
    for {set k 0} {$k < 4} {incr k} {
        lassign [resistor rb$k 0.35 10 $u $level(join1)] c low high
        set head($k) [list $c $low $high]
        set u [expr {$u + 1.0}]
    }
    foreach k {0 1 2} {
        set y [lindex $head($k) [expr {$k % 2 ? 1 : 2}]]
        hrect metal1 [expr {[lindex $head($k) 0] - 0.15}] [expr {$y - 0.4}] [expr {[lindex $head([expr {$k + 1}]) 0] + 0.15}] [expr {$y + 0.4}]
    }
    lassign $head(0) c low
    hrect metal1 [dict get $q1 ug] [expr {$low - 0.4}] [expr {$c + 0.15}] [expr {$low + 0.4}]
    hvia metal1 metal2 [dict get $q1 ug] [expr {$low - 0.4}] [expr {[dict get $q1 ug] + $p(column)}] [expr {$low + 0.4}]
    lassign $head(3) c low
    hvia metal1 metal3 [expr {$c - 0.13}] [expr {$low - 0.4}] [expr {$c + 0.13}] [expr {$low + 0.4}]
    hrect metal3 [expr {$c - 0.3}] $level(g1r) [expr {$c + 0.3}] [expr {$low + 0.4}]

    puts "core: stage 1 loads"
    lassign [loads r1 5.73 5.8 $level(r1) $ud1] vdd0 vdd1 vdd_u
    lassign [dict get $q1 drain_track] t0
    hrect metal2 $ud1 $t0 [expr {$ud1 + $p(column)}] [expr {$level(r1) + 2 * $p(bus) + 0.4}]

    puts "core: stage 2 tails"
    set qt [quad mt sky130_fd_pr__nfet_01v8 15 0.5 $level(tails) \
        {m2r sky130_fd_pr__nfet_01v8 1 0.5}]
    set c [source_strap $qt $level(rts) $level(join2)]
    lassign [resistor rts 5.73 1.72 [expr {$c - 5.73 / 2}] $level(rts)] c low high
    hvia metal1 metal2 [expr {$c - 1.2}] [expr {$high - 0.5}] [expr {$c + 1.2}] [expr {$high + 0.5}]
    hrect metal1 [expr {$c - 2.5}] $level(tap) [expr {$c + 2.5}] $low
    gate_column $qt $level(b2)
    hvia metal2 metal3 [dict get $qt ug] $level(b2) [expr {[dict get $qt ug] + $p(column)}] [expr {$level(b2) + 0.6}]

    puts "core: stage 2 pair"
    set q2 [quad m2 sky130_fd_pr__nfet_01v8_lvt 18 0.15 $level(stage2) ""]
    set c [source_strap $q2 $level(s2) $level(s2)]
    set ud [dict get $qt ud]
    lassign [dict get $qt drain_track] t0
    hrect metal2 $ud $t0 [expr {$ud + $p(column)}] [expr {$level(s2) + $p(column)}]
    hrect metal2 1.5 $level(s2) [expr {$ud + $p(column)}] [expr {$level(s2) + $p(column)}]
    hvia metal1 metal2 1.6 [expr {$level(s2) + 0.1}] 2.7 [expr {$level(s2) + $p(column) - 0.1}]

    # stage 1 drain up over the tails to the stage 2 gate column
    set ug [dict get $q2 ug]
    set y [expr {$level(s2) + $p(column) + 0.8}]
    gate_column $q2 $y
    hvia metal2 metal4 $ud1 [expr {$level(r1) + 0.2}] [expr {$ud1 + $p(column)}] [expr {$level(r1) + 2 * $p(bus) + 0.2}]
    hrect metal4 $ud1 [expr {$level(r1) + 0.2}] [expr {$ud1 + $p(column)}] [expr {$y + 1.2}]
    hrect metal4 $ug [expr {$y - 0.1}] [expr {$ud1 + $p(column)}] [expr {$y + 1.3}]
    hvia metal2 metal4 $ug $y [expr {$ug + $p(column)}] [expr {$y + 1.2}]
    neutralization $q2 cn2 4 4 $level(cn2)

    puts "core: stage 2 loads"
    set ud2 [dict get $q2 ud]
    lassign [loads rq 1.41 1.4 $level(rq) $ud2] rq0 rq1
    lassign [dict get $q2 drain_track] t0
    hrect metal2 $ud2 $t0 [expr {$ud2 + $p(column)}] $::top
    return [dict create q1 $q1 qt $qt q2 $q2 vdd [list $vdd0 $vdd1 $vdd_u] rq [list $rq0 $rq1]]
}

# Draw the replicas' wiring and the bias parts left of the core, in core coordinates
proc bias {m1r m2r} {
    global p level
    set ::side -1

    # M1r: source to the ring, gate down to the G1R line, drain out along the IB1 line
    set c [expr {([dict get $m1r u0] + [dict get $m1r u1]) / 2.0}]
    set bottom [dict get $m1r bottom]
    hrect metal2 [expr {$c - 0.3}] $level(stage1) [expr {$c + 0.3}] [expr {$bottom + $p(bus)}]
    hvia metal1 metal2 [expr {$c - 0.3}] [expr {$level(stage1) + 0.1}] [expr {$c + 0.3}] [expr {$level(stage1) + $p(ring) - 0.1}]
    set f [dict get $m1r f1]
    set bar [dict get $m1r bar0]
    hvia metal1 metal3 [expr {$f - 0.33}] $bar [expr {$f - 0.07}] [expr {$bar + $p(bar)}]
    hrect metal3 [expr {$f - 0.35}] $level(g1r) [expr {$f + 0.05}] [expr {$bar + $p(bar)}]
    set ib1 [list [expr {[dict get $m1r top] - 0.9}] [expr {[dict get $m1r top] - 0.1}]]
    hvia metal2 metal3 [dict get $m1r u0] {*}[lindex $ib1 0] [dict get $m1r u1] [lindex $ib1 1]
    hrect metal3 [dict get $m1r u0] [lindex $ib1 0] 90.0 [lindex $ib1 1]

    # M2r: gate and drain out along the IB2 line, source out along the T2R line
    set f [dict get $m2r f1]
    set bar [dict get $m2r bar1]
    set top [dict get $m2r top]
    hvia metal1 metal3 [expr {$f - 0.33}] $bar [expr {$f - 0.07}] [expr {$bar + $p(bar)}]
    hvia metal2 metal3 [dict get $m2r u0] [expr {$top - 0.9}] [dict get $m2r u1] [expr {$top - 0.1}]
    hrect metal3 [dict get $m2r u0] [expr {$bar}] $f $top
    set ib2 [list [expr {$top - 0.9}] [expr {$top - 0.1}]]
    hrect metal3 [dict get $m2r u0] {*}[lindex $ib2 0] 90.0 [lindex $ib2 1]
    set bottom [dict get $m2r bottom]
    set t2r [list [expr {$bottom + 0.1}] [expr {$bottom + 0.9}]]
    hvia metal2 metal3 [dict get $m2r u0] [lindex $t2r 0] [dict get $m2r u1] [lindex $t2r 1]
    hrect metal3 [dict get $m2r u0] [lindex $t2r 0] 45.0 [lindex $t2r 1]

    # follower and its load, on the G1R line
    set y $level(join1)
    set ::side 1
    set sink [mos m1s sky130_fd_pr__nfet_01v8 1 0.15 -49.0 $y even]
    set follower [mos m1f sky130_fd_pr__nfet_01v8_lvt 2 0.15 -45.5 $y even]
    ring -50.5 1.2 -42.6 [expr {[dict get $sink top] + 0.6}]
    rect metal1 -50.5 0 -49.9 1.8
    set u0 [dict get $follower u0]
    hvia metal2 metal3 $u0 [expr {$y + 0.1}] [expr {$u0 + 0.6}] [expr {$y + 0.9}]
    hrect metal3 $u0 $level(g1r) [expr {$u0 + 0.6}] [expr {$y + 0.9}]
    set f [dict get $sink f0]
    hvia metal1 metal3 $f [dict get $sink bar1] [expr {$f + 0.4}] [expr {[dict get $sink bar1] + $p(bar)}]
    hvia metal2 metal3 [dict get $sink u0] [expr {[dict get $sink top] - 0.9}] [dict get $sink u1] [expr {[dict get $sink top] - 0.1}]
    hrect metal3 $f [dict get $sink bar1] [dict get $sink u1] [dict get $sink top]
    hrect metal3 $f $level(g1r) [expr {$f + 0.4}] [dict get $sink top]
    hrect metal2 [dict get $sink u0] $level(vss) [dict get $sink u1] [expr {$y + $p(bus)}]
    hvia metal1 metal2 [dict get $sink u0] 0.1 [dict get $sink u1] 0.9
    set f [dict get $follower f1]
    hvia metal1 metal3 [expr {$f - 0.13}] [dict get $follower bar1] [expr {$f + 0.13}] [expr {[dict get $follower bar1] + $p(bar)}]
    hrect metal3 [expr {$f - 0.1}] [dict get $follower bar1] [expr {$f + 0.3}] [lindex $ib1 1]
    set top [dict get $follower top]
    hvia metal2 metal4 [dict get $follower u0] [expr {$top - 0.9}] [dict get $follower u1] [expr {$top - 0.1}]
    return [list $ib1 $ib2 $t2r [dict get $follower u0] [dict get $follower u1] $top]
}

# Label a net on metal in the top cell, as a port
proc pin {name layer x1 y1 x2 y2} {
    puts [format "core: port %-4s %s x %.3f to %.3f, y %.3f to %.3f" $name $layer $x1 $x2 $y1 $y2]
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4 0 0 0 c $layer
    rect $layer $x1 $y1 $x2 $y2
    port make
}

# Draw the core: both halves, then what they share on the axis and at the sides
proc core {} {
    global p level
    set ::top 136.1
    foreach s {-1 1} {
        set ::side $s
        set ::tag [expr {$s < 0 ? "_p" : "_n"}]
        set h($s) [half]
    }
    set ::side 1
    set ::tag ""
    set q1 [dict get $h(1) q1]
    set qt [dict get $h(1) qt]
    set q2 [dict get $h(1) q2]

    puts "core: rings, taps and rails"
    foreach q [list $q1 $qt $q2] base [list $level(stage1) $level(tails) $level(stage2)] \
            below [list $level(vss) $level(tap) [dict get $qt ring_top]] {
        set u [dict get $q ring_u]
        ring -$u $base $u [dict get $q ring_top]
        foreach x [list [expr {-$u}] [expr {$u - $p(ring)}]] {
            rect metal1 $x $below [expr {$x + $p(ring)}] [expr {$base + $p(ring)}]
        }
    }
    set edge 37.0
    rect metal1 [expr {-$edge - 1.0}] 0 [expr {$edge + 1.0}] $p(rail)
    ring [expr {-$edge - 1.0}] $level(tap) [expr {$edge + 1.0}] [expr {$level(tap) + 2 * $p(ring)}]
    foreach x [list [expr {-$edge - 1.0}] $edge] {
        rect metal1 $x 0 [expr {$x + 1.0}] [expr {$level(tap) + 1.0}]
    }

    puts "core: Rdeg on the axis"
    lassign [device rdeg sky130_fd_pr__res_high_po_5p73 w 5.73 l 2.3 guard 0] width height
    select cell rdeg
    clockwise 90
    move to [g [expr {-$height / 2.0}]]um [g [expr {$level(rdeg) - $width / 2.0}]]um
    select clear

    # VDD: the stage 1 load bar out to a metal 4 column each side, a rail along the top
    lassign [dict get $h(1) vdd] v0 v1
    set vdd_u 33.0
    foreach s {-1 1} {
        rect metal1 [expr {$s * 12.0}] $v0 [expr {$s * ($vdd_u + 2.0)}] $v1
        via metal1 metal4 [expr {$s * $vdd_u}] $v0 [expr {$s * ($vdd_u + 2.0)}] $v1
        rect metal4 [expr {$s * $vdd_u}] [expr {$s > 0 ? 0.5 : $v0}] [expr {$s * ($vdd_u + 2.0)}] $::top
        via metal1 metal4 [expr {$s * $vdd_u}] [expr {$::top - 1.5}] [expr {$s * ($vdd_u + 2.0)}] $::top
    }
    rect metal1 [expr {-$vdd_u - 2.0}] [expr {$::top - 1.5}] [expr {$vdd_u + 2.0}] $::top
    lassign [dict get $h(1) rq] r0 r1
    rect metal1 -4.0 $r0 4.0 [expr {$::top - 1.5}]

    puts "core: bias parts"
    lassign [bias [dict get $h(-1) q1 replica] [dict get $h(-1) qt replica]] ib1 ib2 t2r f0 f1 ftop
    rect metal3 -55.0 $level(g1r) [expr {$edge - 5.0}] [expr {$level(g1r) + 0.6}]
    rect metal3 -66.0 $level(b2) [expr {$edge - 5.0}] [expr {$level(b2) + 0.6}]
    rect metal4 $f0 [expr {$ftop - 0.9}] $f1 $v1
    rect metal4 $f0 $v0 [expr {-$vdd_u}] $v1
    set ::side -1
    lassign [resistor rtr 1.41 20.4 42.6 [expr {[lindex $t2r 1] - 24.56 + 1.5}]] c low high
    hvia metal1 metal3 [expr {$c - 0.4}] [lindex $t2r 0] [expr {$c + 0.4}] [lindex $t2r 1]
    hrect metal1 [expr {$c - 0.5}] [expr {$low - 0.5}] $edge [expr {$low + 0.5}]
    lassign [resistor rt 0.35 10 40.8 [expr {$level(b2) + 0.3 - 1.08}]] c low high
    hvia metal1 metal3 [expr {$c - 0.13}] [expr {$low - 0.4}] [expr {$c + 0.13}] [expr {$low + 0.4}]
    hvia metal1 metal3 [expr {$c - 0.13}] [lindex $ib2 0] [expr {$c + 0.13}] [lindex $ib2 1]
    rect metal1 -93.0 0 -92.0 95.0
    rect metal1 -93.0 0 [expr {-$edge - 1.0}] $p(rail)
    foreach name {cb1 ct} w {30 20} u {58.0 44.14} y [list [expr {[lindex $ib1 1] + 3.0}] [expr {[lindex $ib2 1] + 3.0}]] \
            line [list $ib1 [list $level(b2) [expr {$level(b2) + 0.6}]]] {
        lassign [mim $name $w $w $u $y] c0 c1 b0 b1 m0 m1
        hrect metal4 [expr {$c0 + 2.0}] [lindex $line 0] [expr {$c0 + 4.0}] [expr {$m0 + 2.0}]
        hvia metal3 metal4 [expr {$c0 + 2.0}] [lindex $line 0] [expr {$c0 + 4.0}] [lindex $line 1]
        hrect metal4 $b0 [expr {$m0 + 1.0}] 93.0 [expr {$m0 + 3.0}]
        hvia metal1 metal4 92.0 [expr {$m0 + 1.0}] 93.0 [expr {$m0 + 3.0}]
    }
    set ::side 1

    puts "core: supply decoupling"
    set cd_u [expr {$edge + 3.0}]
    for {set k 0} {$k < 4} {incr k} {
        set y [expr {0.5 + 21.6 * $k}]
        lassign [mim cd[expr {$k + 1}] 20 20 $cd_u $y] c0 c1 b0 b1 m0 m1
        rect metal4 $vdd_u [expr {$m0 + 8.0}] [expr {$c0 + 1.0}] [expr {$m0 + 12.0}]
        lassign [resistor rd[expr {$k + 1}] 5.73 1 [expr {$b1 + 1.5}] [expr {$m0 + 7.4}]] c low high
        via metal1 metal4 [expr {$c - 2.0}] [expr {$low - 0.5}] [expr {$c + 2.0}] [expr {$low + 0.5}]
        rect metal4 $b0 [expr {$low - 0.5}] [expr {$c + 2.0}] [expr {$low + 0.5}]
        rect metal1 [expr {$c - 2.0}] [expr {$high - 0.5}] [expr {$b1 + 10.0}] [expr {$high + 0.5}]
    }
    rect metal4 $b0 0.5 $b1 [expr {0.5 + 21.6 * 3 + 20.4}]
    rect metal1 [expr {$b1 + 9.0}] 0 [expr {$b1 + 10.0}] [expr {0.5 + 21.6 * 3 + 20.4}]
    rect metal1 $edge 0 [expr {$b1 + 10.0}] $p(rail)

    puts "core: ports"
    foreach net {GP GN} s {-1 1} {
        set u [dict get $h($s) q1 ug]
        pin $net metal2 [expr {$s * $u}] 0 [expr {$s * ($u + $p(column))}] 0.5
    }
    foreach net {S1P S1N} s {-1 1} {
        set low [dict get $h($s) q1 low]
        set c [expr {([dict get $low u0] + [dict get $low u1]) / 2.0}]
        pin $net metal2 [expr {$s * ($c - 1.0)}] 0 [expr {$s * ($c + 1.0)}] 0.5
    }
    foreach net {D2P D2N} s {-1 1} {
        set u [dict get $h($s) q2 ud]
        pin $net metal2 [expr {$s * $u}] [expr {$::top - 0.5}] [expr {$s * ($u + $p(column))}] $::top
    }
    pin IB1 metal3 -90.0 [lindex $ib1 0] -89.5 [lindex $ib1 1]
    pin IB2 metal3 -90.0 [lindex $ib2 0] -89.5 [lindex $ib2 1]
    pin VDD metal1 [expr {-$vdd_u - 2.0}] [expr {$::top - 1.5}] [expr {$vdd_u + 2.0}] $::top
    pin VSS metal1 -93.0 0 [expr {$b1 + 10.0}] $p(rail)
    return [list -93.0 0 [expr {$b1 + 10.0}] $::top]
}

# Draw the core into build/layout
if {![file exists layout/pelvane_core.tcl]} {
    puts "core: error: run from the project root"
    exit 1
}
set root [pwd]
if {[catch {
    file mkdir build/layout
    cd build/layout
    foreach stale [glob -nocomplain *.mag *.gds] {
        file delete $stale
    }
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
cd $root
quit -noprompt

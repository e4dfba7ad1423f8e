# Pelvane core layout

# Shared helpers

# Round to the manufacturing grid
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc set_box {x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

proc paint_rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Paint one via level with its metal surrounds, grown to the minimum size
proc via_at {level x1 y1 x2 y2} {
    set spec {
        mcon {locali metal1 0.17}
        via1 {metal1 metal2 0.26}
        via2 {metal2 metal3 0.28}
        via3 {metal3 metal4 0.32}
    }
    lassign [dict get $spec $level] lower upper minimum
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    if {$xb - $xa < $minimum} {
        set cx [expr {($xa + $xb) / 2.0}]
        set xa [expr {$cx - $minimum / 2.0}]
        set xb [expr {$cx + $minimum / 2.0}]
    }
    if {$yb - $ya < $minimum} {
        set cy [expr {($ya + $yb) / 2.0}]
        set ya [expr {$cy - $minimum / 2.0}]
        set yb [expr {$cy + $minimum / 2.0}]
    }
    set grow 0.065
    paint_rect $lower [expr {$xa - $grow}] [expr {$ya - $grow}] [expr {$xb + $grow}] [expr {$yb + $grow}]
    paint_rect $upper [expr {$xa - $grow}] [expr {$ya - $grow}] [expr {$xb + $grow}] [expr {$yb + $grow}]
    paint_rect $level $xa $ya $xb $yb
}

# Stack vias from one metal up to another over the same rectangle
proc via_stack {from to x1 y1 x2 y2} {
    set levels {locali mcon metal1 via1 metal2 via2 metal3 via3 metal4}
    set start [lsearch $levels $from]
    set stop [lsearch $levels $to]
    for {set index [expr {$start + 1}]} {$index < $stop} {incr index 2} {
        via_at [lindex $levels $index] $x1 $y1 $x2 $y2
    }
}

# Generate a kit device at a fresh spot
# Each new cell starts apart from the others and from the core, since Magic
# refuses to drop a cell on an identical copy of itself.
proc generate_device {name device args} {
    incr ::device_spot
    set x [expr {1000 + 100 * $::device_spot}]
    box values ${x}um -500um ${x}um -500um
    magic::gencell sky130::$device $name {*}$args
}
set device_spot 0

# Move an instance so that its lower left corner lands at x, y
proc place_cell {name x y} {
    select cell $name
    move to [on_grid $x]um [on_grid $y]um
}

# Note a part's terminal for the core to label
proc terminal {part name layer x1 y1 x2 y2} {
    dict set ::terminals $part $name [list $layer \
        [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
set terminals [dict create]

# Label a net on metal in the top cell, as a port when asked
proc label_net {name layer x1 y1 x2 y2 {port 1}} {
    set kind [expr {$port ? "port" : "label"}]
    puts [format "core: %-5s %-4s %s x %.3f to %.3f, y %.3f to %.3f" $kind $name $layer $x1 $x2 $y1 $y2]
    set_box $x1 $y1 $x2 $y2
    label $name FreeSans 0.4 0 0 0 c $layer
    if {$port} {
        set_box $x1 $y1 $x2 $y2
        port make
    }
}


# Stage 1

namespace eval stage1 {
    # input pair, per side
    variable pair_finger_width 4.0
    variable pair_length 0.15
    variable pair_fingers 44
    variable dummy_fingers 2

    # drain loads, two strips per side
    variable load_width 5.73
    variable load_length 5.8

    # neutralization plates
    variable cn_width 4.0
    variable cn_length 4.4

    # gate bias
    variable bias_finger_width 4.0
    variable bias_length 0.15
    variable replica_fingers 2
    variable follower_fingers 2
    variable sink_fingers 1
    variable rb_width 0.35
    variable rb_length 40.0
    variable rb_pieces 3
    variable cb_width 30.0
    variable cb_length 30.0

    # wiring
    variable strap_width 0.5
    variable inner_frame_width 0.4
    variable outer_frame_width 1.0
    variable frame_gap 0.15
    variable bus_width 1.5
    variable bus_gap 0.3
    variable via_share 0.45
    variable row_gap 0.4
    variable pair_gap 1.0
    variable dummy_gap 0.3
    variable drain_trunk_width 1.5
    variable source_trunk_width 2.0
    variable column_gap 0.5
    variable ring_width 0.6
    variable vss_height 1.0
    variable g1r_width 0.6
    variable source_cross_width 1.5
    variable source_exit_width 3.0
    variable drain_cross_width 1.2
    variable gate_cross_width 0.5
    variable cn_wire_width 1.5
    variable cn_gap 1.4
    variable capm_clearance 1.44
    variable load_gap 0.5
    variable rb_gap 0.6
    variable rb_clearance 0.7
    variable bias_gap 1.0
    variable cb_gap 2.5
    variable vdd_height 2.5
}

# drawing state
namespace eval stage1 {
    variable ox 0
    variable oy 0
}

# Set the box from coordinates relative to the origin
proc stage1::setbox {x1 y1 x2 y2} {
    variable ox
    variable oy
    set_box [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
}

proc stage1::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a rectangle given in right-half coordinates, mirrored when side is -1
proc stage1::mrect {side layer x1 y1 x2 y2} {
    rect $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

proc stage1::via {level x1 y1 x2 y2} {
    variable ox
    variable oy
    via_at $level [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
}

proc stage1::stack {from to x1 y1 x2 y2} {
    variable ox
    variable oy
    via_stack $from $to [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
}

proc stage1::mstack {side from to x1 y1 x2 y2} {
    stack $from $to [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

# Generate a kit device and return its size
proc stage1::generate {name device args} {
    generate_device $name $device {*}$args
    select cell $name
    lassign [box values] xa ya xb yb
    return [list [expr {$xb - $xa}] [expr {$yb - $ya}]]
}

# Move an instance so that its lower left corner lands at x, y, flipped if asked
proc stage1::place {name x y {flip 0}} {
    variable ox
    variable oy
    if {$flip} {
        select cell $name
        sideways
    }
    place_cell $name [expr {$ox + $x}] [expr {$oy + $y}]
    select clear
}

# Note a terminal for the core to label
proc stage1::pin {name layer x1 y1 x2 y2} {
    variable ox
    variable oy
    terminal stage1 $name $layer [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
}

# Draw a p-tap ring, with contacts and metal 1, given its outer edges
proc stage1::ring {x1 y1 x2 y2 width} {
    set inset [expr {($width - 0.17) / 2.0}]
    foreach side [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]] {
        lassign $side xa ya xb yb
        rect psd $xa $ya $xb $yb
        rect locali $xa $ya $xb $yb
        rect metal1 $xa $ya $xb $yb
        if {$xb - $xa > $yb - $ya} {
            set ca [expr {$xa + $inset}]
            set cb [expr {$xb - $inset}]
            rect psc $ca [expr {$ya + $inset}] $cb [expr {$yb - $inset}]
            rect mcon $ca [expr {$ya + $inset}] $cb [expr {$yb - $inset}]
        } else {
            set ca [expr {$ya + $inset}]
            set cb [expr {$yb - $inset}]
            rect psc [expr {$xa + $inset}] $ca [expr {$xb - $inset}] $cb
            rect mcon [expr {$xa + $inset}] $ca [expr {$xb - $inset}] $cb
        }
    }
}

# Offsets inside a generated MOS cell, from the kit's rules
proc stage1::mos_offsets {} {
    set rules $sky130::ruleset
    set contact [dict get $rules contact_size]
    set stripe_offset [expr {[dict get $rules diff_surround] + $contact / 2.0}]
    set pad_offset [expr {[dict get $rules poly_surround] + $contact / 2.0}]
    set pad_half [expr {$contact / 2.0 + 0.03}]
    return [list $stripe_offset $pad_offset $pad_half]
}

# Height of a wired MOS block, bottom bus to top bus
proc stage1::mos_height {device_height} {
    lassign [mos_offsets] stripe_offset pad_offset pad_half
    return [expr {$device_height - 2.0 * ($pad_offset + $pad_half) \
        + 2.0 * ($::stage1::strap_width + $::stage1::bus_gap + $::stage1::bus_width)}]
}

# Place a generated MOS and wire it: gate straps joined by frame verticals in
# metal 1, even diffusion stripes to a bus below and odd ones to a bus above in
# metal 2.  The block's lower left corner (frame edge, bottom bus) is x, y.
proc stage1::mos {name left_frame right_frame x y {flip 0}} {
    lassign [mos_offsets] stripe_offset pad_offset pad_half
    select cell $name
    lassign [box values] xa ya xb yb
    set width [expr {$xb - $xa}]
    set height [expr {$yb - $ya}]
    set nf [dict get [mos_parameters $name] nf]
    set w [dict get [mos_parameters $name] w]

    # place the device inside its frame and buses
    set x1 [expr {$x + $left_frame + $::stage1::frame_gap}]
    set y1 [expr {$y + $::stage1::bus_width + $::stage1::bus_gap + $::stage1::strap_width - $pad_offset - $pad_half}]
    place $name $x1 $y1 $flip
    set x2 [expr {$x1 + $width}]
    set y2 [expr {$y1 + $height}]
    set yc [expr {($y1 + $y2) / 2.0}]

    # gate straps and frame
    set top_strap_bottom [expr {$y2 - $pad_offset - $pad_half}]
    set top_strap_top [expr {$top_strap_bottom + $::stage1::strap_width}]
    set bottom_strap_top [expr {$y1 + $pad_offset + $pad_half}]
    set bottom_strap_bottom [expr {$bottom_strap_top - $::stage1::strap_width}]
    set frame_left [expr {$x1 - $::stage1::frame_gap - $left_frame}]
    set frame_right [expr {$x2 + $::stage1::frame_gap + $right_frame}]
    rect metal1 $frame_left $top_strap_bottom $frame_right $top_strap_top
    rect metal1 $frame_left $bottom_strap_bottom $frame_right $bottom_strap_top
    rect metal1 $frame_left $bottom_strap_bottom [expr {$x1 - $::stage1::frame_gap}] $top_strap_top
    rect metal1 [expr {$x2 + $::stage1::frame_gap}] $bottom_strap_bottom $frame_right $top_strap_top

    # stripes, vias and combs
    set pitch [expr {($width - 2.0 * $stripe_offset) / $nf}]
    set half 0.13
    set bottom_bus [list [expr {$x1 + $stripe_offset - $half}] \
        [expr {$bottom_strap_bottom - $::stage1::bus_gap - $::stage1::bus_width}] \
        [expr {$x2 - $stripe_offset + $half}] [expr {$bottom_strap_bottom - $::stage1::bus_gap}]]
    set top_bus [list [lindex $bottom_bus 0] [expr {$top_strap_top + $::stage1::bus_gap}] \
        [lindex $bottom_bus 2] [expr {$top_strap_top + $::stage1::bus_gap + $::stage1::bus_width}]]
    # Even stripes take their vias on the lower part only and odd stripes on
    # the upper part, so that the metal 2 fingers of the two nets do not run
    # side by side.
    set reach [expr {$::stage1::via_share * $w}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x1 + $stripe_offset + $k * $pitch}]
        if {$k % 2 == 0} {
            set va [expr {$yc - $w / 2.0 + 0.05}]
            set vb [expr {$yc - $w / 2.0 + $reach}]
            rect metal2 [expr {$xs - $half}] [lindex $bottom_bus 1] [expr {$xs + $half}] [expr {$vb + 0.05}]
        } else {
            set va [expr {$yc + $w / 2.0 - $reach}]
            set vb [expr {$yc + $w / 2.0 - 0.05}]
            rect metal2 [expr {$xs - $half}] [expr {$va - 0.05}] [expr {$xs + $half}] [lindex $top_bus 3]
        }
        rect metal1 [expr {$xs - $half}] [expr {$va - 0.05}] [expr {$xs + $half}] [expr {$vb + 0.05}]
        rect via1 [expr {$xs - $half}] $va [expr {$xs + $half}] $vb
    }
    rect metal2 {*}$bottom_bus
    rect metal2 {*}$top_bus

    return [dict create x1 $x1 x2 $x2 y1 $y1 y2 $y2 yc $yc \
        frame_left $frame_left frame_right $frame_right \
        left_inner [expr {$x1 - $::stage1::frame_gap}] right_inner [expr {$x2 + $::stage1::frame_gap}] \
        strap_bottom $bottom_strap_bottom strap_top $top_strap_top \
        bottom_bus $bottom_bus top_bus $top_bus \
        top [lindex $top_bus 3]]
}

proc stage1::mos_parameters {name} {
    variable parameters
    return [dict get $parameters $name]
}

proc stage1::mos_generate {name device nf w l} {
    variable parameters
    set size [generate $name $device w $w l $l nf $nf guard 0]
    dict set parameters $name [dict create nf $nf w $w]
    return $size
}

# Tie a dummy to VSS: metal 1 over all of it, run to a VSS edge at y_to
proc stage1::dummy {name x y y_to flip} {
    place $name $x $y $flip
    select cell $name
    variable ox
    variable oy
    lassign [box values] xa ya xb yb
    select clear
    set xa [expr {$xa - $ox}]
    set xb [expr {$xb - $ox}]
    set ya [expr {$ya - $oy}]
    set yb [expr {$yb - $oy}]
    rect metal1 $xa $ya $xb $yb
    rect metal1 $xa [expr {min($ya, $y_to)}] $xb [expr {max($yb, $y_to)}]
}


# Draw stage 1 into the edit cell, axis at ax and bottom edge at by
proc stage1::draw {ax by} {
    variable ox $ax
    variable oy $by
    variable parameters [dict create]
    units microns

    puts "core: stage 1 generating devices"
    set group_fingers [expr {$::stage1::pair_fingers / 2}]
    foreach name {m1a_low m1b_low m1a_high m1b_high} {
        lassign [mos_generate $name sky130_fd_pr__nfet_01v8 $group_fingers \
            $::stage1::pair_finger_width $::stage1::pair_length] group_w device_h
    }
    foreach name {dummy_low_p dummy_low_n dummy_high_p dummy_high_n} {
        lassign [mos_generate $name sky130_fd_pr__nfet_01v8 $::stage1::dummy_fingers \
            $::stage1::pair_finger_width $::stage1::pair_length] dummy_w dummy_h
    }
    foreach name {cn1a cn1b} {
        lassign [generate $name sky130_fd_pr__cap_mim_m3_1 w $::stage1::cn_width l $::stage1::cn_length] cn_w cn_h
    }
    foreach name {r1a1 r1a2 r1b1 r1b2} {
        lassign [generate $name sky130_fd_pr__res_high_po_5p73 w $::stage1::load_width l $::stage1::load_length guard 0] load_w load_h
    }
    set piece_length [on_grid [expr {$::stage1::rb_length / $::stage1::rb_pieces}]]
    for {set i 0} {$i < $::stage1::rb_pieces} {incr i} {
        foreach tag {a b} {
            lassign [generate rb${tag}$i sky130_fd_pr__res_high_po_0p35 w $::stage1::rb_width l $piece_length guard 0] rb_w rb_h
        }
    }
    lassign [mos_generate m1r sky130_fd_pr__nfet_01v8 $::stage1::replica_fingers $::stage1::bias_finger_width $::stage1::bias_length] replica_w bias_h
    lassign [mos_generate m1s sky130_fd_pr__nfet_01v8 $::stage1::sink_fingers $::stage1::bias_finger_width $::stage1::bias_length] sink_w
    lassign [mos_generate m1f sky130_fd_pr__nfet_01v8_lvt $::stage1::follower_fingers $::stage1::bias_finger_width $::stage1::bias_length] follower_w
    lassign [generate cb1 sky130_fd_pr__cap_mim_m3_1 w $::stage1::cb_width l $::stage1::cb_length] cb_w cb_h

    # columns of the right half; the left half mirrors them
    set group_x [expr {$::stage1::pair_gap / 2.0}]
    set block_w [expr {$::stage1::inner_frame_width + 2.0 * $::stage1::frame_gap + $group_w + $::stage1::outer_frame_width}]
    set dummy_x [expr {$group_x + $block_w + $::stage1::dummy_gap}]
    set drain_col_x1 [expr {$dummy_x + $dummy_w + $::stage1::column_gap}]
    set drain_col_x2 [expr {$drain_col_x1 + $::stage1::drain_trunk_width}]
    set source_col_x1 [expr {$drain_col_x2 + $::stage1::column_gap}]
    set source_col_x2 [expr {$source_col_x1 + $::stage1::source_trunk_width}]
    set ring_x1 [expr {$source_col_x2 + $::stage1::column_gap}]
    set ring_x2 [expr {$ring_x1 + $::stage1::ring_width}]
    set rb_x [expr {$ring_x2 + $::stage1::rb_clearance}]
    set rb_pitch [expr {$rb_w + $::stage1::rb_gap}]
    set right_edge [expr {$rb_x + ($::stage1::rb_pieces - 1) * $rb_pitch + $rb_w}]
    set load_pitch [expr {$load_w + $::stage1::load_gap}]
    set inner_load_x [expr {$::stage1::load_gap / 2.0}]
    set outer_load_x [expr {$inner_load_x + $load_pitch}]

    # rows, bottom up
    set g1r_y1 [expr {($::stage1::vss_height - $::stage1::g1r_width) / 2.0}]
    set g1r_y2 [expr {$g1r_y1 + $::stage1::g1r_width}]
    set cross_y(1) [expr {$::stage1::vss_height + 0.5}]
    set cross_y(-1) [expr {$cross_y(1) + $::stage1::source_cross_width + $::stage1::row_gap}]
    set row1_y [expr {$cross_y(-1) + $::stage1::source_cross_width + $::stage1::row_gap}]
    set block_h [mos_height $device_h]
    set row2_y [expr {$row1_y + $block_h + $::stage1::row_gap}]
    set ring_y2 [expr {$row2_y + $block_h + $::stage1::row_gap + $::stage1::ring_width}]
    set drain_y(-1) [expr {$ring_y2 + 0.5}]
    set drain_y(1) [expr {$drain_y(-1) + $::stage1::drain_cross_width + $::stage1::row_gap}]
    set cn_y [expr {$drain_y(1) + $::stage1::drain_cross_width + $::stage1::capm_clearance}]
    set rbus_y(-1) [expr {$cn_y + $cn_h + $::stage1::capm_clearance}]
    set rbus_y(1) [expr {$rbus_y(-1) + $::stage1::drain_cross_width + $::stage1::row_gap}]
    set load_y [expr {$rbus_y(1) + $::stage1::drain_cross_width + $::stage1::row_gap}]
    set top_y [expr {$load_y + $load_h + 0.5}]
    set vdd_y [expr {$top_y - $::stage1::vdd_height}]

    puts "core: stage 1 placing the pair, ABBA in two rows"
    # Row 1 holds each half's own device and row 2 the other one: M1a at
    # bottom left and top right, M1b at bottom right and top left.
    set rows [dict create]
    foreach side {-1 1} own {m1a m1b} other {m1b m1a} {
        set flip [expr {$side < 0}]
        if {$side > 0} {
            set left $::stage1::inner_frame_width
            set right $::stage1::outer_frame_width
            set x $group_x
        } else {
            set left $::stage1::outer_frame_width
            set right $::stage1::inner_frame_width
            set x [expr {-$group_x - $block_w}]
        }
        dict set rows $side 1 [mos ${own}_low $left $right $x $row1_y $flip]
        dict set rows $side 2 [mos ${other}_high $left $right $x $row2_y $flip]
    }
    set r1 [dict get $rows 1 1]
    set r2 [dict get $rows 1 2]

    # dummies at both ends of each row, on VSS
    foreach side {-1 1} tag {p n} {
        set flip [expr {$side < 0}]
        set xd [expr {$side > 0 ? $dummy_x : -$dummy_x - $dummy_w}]
        dummy dummy_low_$tag $xd [dict get $r1 y1] 0 $flip
        dummy dummy_high_$tag $xd [dict get $r2 y1] [expr {$ring_y2 - $::stage1::ring_width / 2.0}] $flip
    }

    puts "core: stage 1 guard ring, VSS and tap"
    ring [expr {-$ring_x2}] $g1r_y1 $ring_x2 $ring_y2 $::stage1::ring_width

    puts "core: stage 1 pair gates"
    # Cross on the axis between the rows: GP in metal 1, GN in metal 2.
    set t1 [dict get $r1 strap_top]
    set b2 [dict get $r2 strap_bottom]
    set fi1 $group_x
    set fi2 [expr {$group_x + $::stage1::inner_frame_width}]
    set gp1 [expr {$t1 + 0.3}]
    set gp2 [expr {$gp1 + $::stage1::gate_cross_width}]
    rect metal1 [expr {-$fi2}] [expr {$t1 - 0.1}] [expr {-$fi1}] $gp2
    rect metal1 [expr {-$fi2}] $gp1 $fi2 $gp2
    rect metal1 $fi1 $gp1 $fi2 [expr {$b2 + 0.1}]
    set gn2 [expr {$b2 - 0.3}]
    set gn1 [expr {$gn2 - $::stage1::gate_cross_width}]
    via via1 [expr {$fi1 + 0.07}] [expr {$t1 - 0.6}] [expr {$fi2 - 0.07}] [expr {$t1 - 0.1}]
    rect metal2 [expr {$fi1 + 0.005}] [expr {$t1 - 0.6}] [expr {$fi2 - 0.005}] $gn2
    rect metal2 [expr {-$fi2 + 0.005}] $gn1 [expr {$fi2 - 0.005}] $gn2
    rect metal2 [expr {-$fi2 + 0.005}] $gn1 [expr {-$fi1 - 0.005}] [expr {$b2 + 0.6}]
    via via1 [expr {-$fi2 + 0.07}] [expr {$b2 + 0.1}] [expr {-$fi1 - 0.07}] [expr {$b2 + 0.6}]

    # exits at the bottom from row 1's outer frame
    set fo1 [dict get $r1 right_inner]
    set fo2 [dict get $r1 frame_right]
    foreach side {-1 1} {
        mrect $side metal1 $fo1 [expr {$::stage1::vss_height + 0.3}] $fo2 [dict get $r1 strap_bottom]
        mstack $side metal1 metal2 $fo1 [expr {$::stage1::vss_height + 0.3}] $fo2 [expr {$::stage1::vss_height + 0.8}]
        mrect $side metal2 $fo1 0 $fo2 [expr {$::stage1::vss_height + 0.8}]
    }

    puts "core: stage 1 pair sources"
    # Each half's own source leaves through a wide strap under its row 1
    # group; the other source comes down the outer column and crosses over.
    set exit_x1 [expr {([dict get $r1 x1] + [dict get $r1 x2] - $::stage1::source_exit_width) / 2.0}]
    set exit_x2 [expr {$exit_x1 + $::stage1::source_exit_width}]
    foreach side {-1 1} {
        set bus [dict get $r1 bottom_bus]
        mrect $side metal2 $exit_x1 0 $exit_x2 [lindex $bus 3]
        set bus2 [dict get $r2 bottom_bus]
        mrect $side metal2 [lindex $bus2 0] [lindex $bus2 1] $source_col_x2 [lindex $bus2 3]
        mstack $side metal2 metal3 [expr {$source_col_x1 + 0.1}] [expr {[lindex $bus2 1] + 0.1}] \
            [expr {$source_col_x2 - 0.1}] [expr {[lindex $bus2 3] - 0.1}]
        set cy1 $cross_y($side)
        set cy2 [expr {$cy1 + $::stage1::source_cross_width}]
        mrect $side metal3 $source_col_x1 $cy1 $source_col_x2 [lindex $bus2 3]
        mrect $side metal3 $source_col_x2 $cy1 [expr {-$exit_x2}] $cy2
        mstack $side metal2 metal3 [expr {-$exit_x1 - 0.1}] [expr {$cy1 + 0.1}] \
            [expr {-$exit_x2 + 0.1}] [expr {$cy2 - 0.1}]
    }

    puts "core: stage 1 pair drains"
    # The row 2 drain rises at the outer end of its bus, clear of the
    # capacitor's bottom-plate stub.
    set cn_x [expr {$::stage1::cn_gap / 2.0}]
    set tab_x1 [expr {$cn_x + $cn_w - 0.1}]
    set tab_x2 [expr {$tab_x1 + 1.4}]
    set stub_x1 [expr {max([lindex [dict get $r2 top_bus] 2] - 1.0, $tab_x2 + 0.5)}]
    set stub_x2 [expr {$stub_x1 + 1.0}]
    foreach side {-1 1} {
        # own drain of row 1 up the inner column to the top edge
        set bus [dict get $r1 top_bus]
        mrect $side metal2 [lindex $bus 0] [lindex $bus 1] $drain_col_x2 [lindex $bus 3]
        mstack $side metal2 metal3 [expr {$drain_col_x1 + 0.1}] [expr {[lindex $bus 1] + 0.1}] \
            [expr {$drain_col_x2 - 0.1}] [expr {[lindex $bus 3] - 0.1}]
        mrect $side metal3 $drain_col_x1 [lindex $bus 1] $drain_col_x2 $top_y

        # other drain of row 2 across to the far inner column
        set bus2 [dict get $r2 top_bus]
        mrect $side metal2 [lindex $bus2 0] [lindex $bus2 1] $stub_x2 [lindex $bus2 3]
        set dy1 $drain_y([expr {-$side}])
        set dy2 [expr {$dy1 + $::stage1::drain_cross_width}]
        mrect $side metal2 $stub_x1 [lindex $bus2 1] $stub_x2 $dy2
        mstack $side metal2 metal3 $stub_x1 [expr {$dy1 + 0.1}] $stub_x2 [expr {$dy2 - 0.1}]
        mrect $side metal3 $stub_x2 $dy1 [expr {-$drain_col_x2}] $dy2
    }

    puts "core: stage 1 neutralization capacitors"
    # Top plate to the other device's gate at row 2's inner frame, in metal 4;
    # bottom plate through a metal 2 stub to its own drain crossing. The bottom
    # plate leaves on its outer side, where the plate reaches furthest past the
    # MIM layer, because metal 3 of the plate's own net still counts as
    # unrelated within 1.34 um of that layer (capm.11).
    place cn1b $cn_x $cn_y
    place cn1a [expr {-$cn_x - $cn_w}] $cn_y 1
    set inset [expr {($cn_h - $::stage1::cn_length) / 2.0}]
    set capm_mid [expr {$cn_y + $cn_h / 2.0}]
    set yc2 [dict get $r2 yc]
    set tab_y1 [expr {$cn_y + 0.4}]
    set tab_y2 [expr {$tab_y1 + 1.2}]
    foreach side {-1 1} {
        mstack $side metal1 metal4 [expr {$fi1 + 0.07}] [expr {$yc2 - 0.3}] [expr {$fi2 - 0.07}] [expr {$yc2 + 0.3}]
        mrect $side metal4 $fi1 [expr {$yc2 - 0.3}] [expr {$fi1 + $::stage1::cn_wire_width}] $capm_mid
        mrect $side metal3 $tab_x1 $tab_y1 $tab_x2 $tab_y2
        set via_x1 [expr {$tab_x1 + 0.4}]
        set via_x2 [expr {$tab_x2 - 0.1}]
        mstack $side metal2 metal3 $via_x1 [expr {$tab_y1 + 0.1}] $via_x2 [expr {$tab_y2 - 0.1}]
        set dy1 $drain_y($side)
        mrect $side metal2 $via_x1 [expr {$dy1 + 0.1}] $via_x2 [expr {$tab_y2 - 0.1}]
        mstack $side metal2 metal3 $via_x1 [expr {$dy1 + 0.1}] $via_x2 [expr {$dy1 + $::stage1::drain_cross_width - 0.1}]
    }

    puts "core: stage 1 loads"
    # P N P N from the left: each half's outer strip is its own drain, the
    # inner strip the other drain.
    place r1b2 $outer_load_x $load_y
    place r1a2 $inner_load_x $load_y
    place r1b1 [expr {-$inner_load_x - $load_w}] $load_y 1
    place r1a1 [expr {-$outer_load_x - $load_w}] $load_y 1
    foreach side {-1 1} {
        foreach x [list $outer_load_x $inner_load_x] net [list $side [expr {-$side}]] {
            set cx [expr {$x + $load_w / 2.0}]
            set by1 $rbus_y($net)
            mstack $side metal1 metal2 [expr {$cx - 0.5}] [expr {$load_y + 0.3}] [expr {$cx + 0.5}] [expr {$load_y + 1.8}]
            mrect $side metal2 [expr {$cx - 0.5}] [expr {$by1 + 0.1}] [expr {$cx + 0.5}] [expr {$load_y + 1.8}]
            mstack $side metal2 metal3 [expr {$cx - 0.5}] [expr {$by1 + 0.1}] [expr {$cx + 0.5}] [expr {$by1 + $::stage1::drain_cross_width - 0.1}]
        }
        mrect $side metal3 [expr {-($inner_load_x + $load_w / 2.0 + 0.6)}] $rbus_y($side) \
            $drain_col_x2 [expr {$rbus_y($side) + $::stage1::drain_cross_width}]
    }

    puts "core: stage 1 gate bias resistors"
    # Equal series pieces; LVS merges them into one resistor.
    set rb_y [expr {$::stage1::vss_height + 0.4}]
    set rb_top [expr {$rb_y + $rb_h}]
    set g1r_x2 0
    foreach side {-1 1} tag {b a} {
        for {set i 0} {$i < $::stage1::rb_pieces} {incr i} {
            set x [expr {$rb_x + $i * $rb_pitch}]
            if {$side > 0} {
                place rb${tag}$i $x $rb_y
            } else {
                place rb${tag}$i [expr {-$x - $rb_w}] $rb_y 1
            }
        }
        for {set i 0} {$i < $::stage1::rb_pieces - 1} {incr i} {
            set ca [expr {$rb_x + $i * $rb_pitch + $rb_w / 2.0}]
            set cb [expr {$ca + $rb_pitch}]
            if {$i % 2 == 0} {
                mrect $side metal1 [expr {$ca - 0.2}] [expr {$rb_y + 0.15}] [expr {$cb + 0.2}] [expr {$rb_y + 2.0}]
            } else {
                mrect $side metal1 [expr {$ca - 0.2}] [expr {$rb_top - 2.0}] [expr {$cb + 0.2}] [expr {$rb_top - 0.15}]
            }
        }

        # first piece's top to the row 2 gate of this half, level with row 2
        set c0 [expr {$rb_x + $rb_w / 2.0}]
        set pad_mid [expr {$rb_top - 1.0}]
        set land [dict get $r2 yc]
        mstack $side metal1 metal2 [expr {$c0 - 0.2}] [expr {$pad_mid - 0.4}] [expr {$c0 + 0.2}] [expr {$pad_mid + 0.4}]
        mrect $side metal2 [expr {$c0 - 0.3}] [expr {min($land, $pad_mid) - 0.3}] [expr {$c0 + 0.3}] [expr {max($land, $pad_mid) + 0.3}]
        set f1 [dict get $r2 right_inner]
        set f2 [dict get $r2 frame_right]
        mrect $side metal2 $f1 [expr {$land - 0.3}] [expr {$c0 + 0.3}] [expr {$land + 0.3}]
        mstack $side metal1 metal2 [expr {$f1 + 0.07}] [expr {$land - 0.3}] [expr {$f2 - 0.07}] [expr {$land + 0.3}]

        # last piece's free end down to the G1R line
        set last [expr {$::stage1::rb_pieces - 1}]
        set cl [expr {$rb_x + $last * $rb_pitch + $rb_w / 2.0}]
        if {$last % 2 == 0} {
            set end_y [expr {$rb_y + 1.0}]
        } else {
            set end_y [expr {$rb_top - 1.0}]
        }
        mstack $side metal1 metal3 [expr {$cl - 0.2}] [expr {$end_y - 0.4}] [expr {$cl + 0.2}] [expr {$end_y + 0.4}]
        mrect $side metal3 [expr {$cl - 0.3}] $g1r_y1 [expr {$cl + 0.3}] [expr {$end_y + 0.4}]
        set g1r_x2 [expr {$cl + 0.3}]
    }

    puts "core: stage 1 bias devices"
    set bias_right [expr {-($right_edge + $::stage1::cb_gap + $::stage1::bias_gap)}]
    set bias_y [expr {$::stage1::vss_height + 1.0}]
    set frame [expr {2.0 * ($::stage1::inner_frame_width + $::stage1::frame_gap)}]
    set x [expr {$bias_right - $frame - $replica_w}]
    set mr [mos m1r $::stage1::inner_frame_width $::stage1::inner_frame_width $x $bias_y]
    set x [expr {$x - $::stage1::bias_gap - $frame - $sink_w}]
    set ms [mos m1s $::stage1::inner_frame_width $::stage1::inner_frame_width $x $bias_y]
    set x [expr {$x - $::stage1::bias_gap - $frame - $follower_w}]
    set mf [mos m1f $::stage1::inner_frame_width $::stage1::inner_frame_width $x $bias_y]
    set bias_top [dict get $mr top]

    # G1R: replica gate, sink gate and drain, follower source
    set yc [dict get $mr yc]
    rect metal1 [dict get $ms frame_right] [expr {$yc - 0.3}] [dict get $mr frame_left] [expr {$yc + 0.3}]
    set fl [dict get $ms frame_left]
    set fr [dict get $ms left_inner]
    set top_bus [dict get $ms top_bus]
    rect metal1 $fl [dict get $ms strap_top] $fr [lindex $top_bus 3]
    rect metal2 $fl [lindex $top_bus 1] [lindex $top_bus 0] [lindex $top_bus 3]
    via via1 [expr {$fl + 0.07}] [lindex $top_bus 1] [expr {$fr - 0.07}] [lindex $top_bus 3]
    set bottom_bus [dict get $mf bottom_bus]
    rect metal1 $fl [lindex $bottom_bus 1] $fr [dict get $ms strap_bottom]
    rect metal2 [lindex $bottom_bus 2] [lindex $bottom_bus 1] [expr {$fr - 0.005}] [lindex $bottom_bus 3]
    via via1 [expr {$fl + 0.07}] [lindex $bottom_bus 1] [expr {$fr - 0.07}] [lindex $bottom_bus 3]
    set g1r_x1 [lindex $bottom_bus 0]
    stack metal2 metal3 [expr {$g1r_x1 + 0.1}] [expr {[lindex $bottom_bus 1] + 0.1}] \
        [expr {$g1r_x1 + 0.7}] [expr {[lindex $bottom_bus 3] - 0.1}]
    rect metal3 $g1r_x1 $g1r_y1 [expr {$g1r_x1 + 0.8}] [lindex $bottom_bus 3]
    rect metal3 $g1r_x1 $g1r_y1 $g1r_x2 $g1r_y2

    # VSS: replica and sink sources
    foreach device [list $mr $ms] {
        set bus [dict get $device bottom_bus]
        set cx [expr {([lindex $bus 0] + [lindex $bus 2]) / 2.0}]
        rect metal2 [expr {$cx - 0.3}] 0.2 [expr {$cx + 0.3}] [lindex $bus 3]
        via via1 [expr {$cx - 0.3}] 0.2 [expr {$cx + 0.3}] [expr {$::stage1::vss_height - 0.2}]
    }

    # IB1: replica drain, follower gate, Cb1 top plate, port at the left edge
    set ib_y1 [expr {$bias_top + 0.5}]
    set ib_y2 [expr {$ib_y1 + $::stage1::g1r_width}]
    set bus [dict get $mr top_bus]
    stack metal2 metal3 [expr {[lindex $bus 0] + 0.1}] [expr {[lindex $bus 1] + 0.1}] \
        [expr {[lindex $bus 0] + 0.7}] [expr {[lindex $bus 3] - 0.1}]
    rect metal3 [lindex $bus 0] [lindex $bus 1] [expr {[lindex $bus 0] + 0.8}] $ib_y2
    set fl [dict get $mf right_inner]
    set fr [dict get $mf frame_right]
    rect metal1 $fl [dict get $mf strap_top] $fr $ib_y2
    stack metal1 metal3 [expr {$fl + 0.07}] $ib_y1 [expr {$fr - 0.07}] $ib_y2
    set cb_x [expr {[dict get $mf frame_left] - 2.0}]
    set cb_x [expr {min($cb_x, -$right_edge - $::stage1::cb_gap - $cb_w)}]
    set left_edge $cb_x
    rect metal3 $left_edge $ib_y1 [expr {[lindex $bus 0] + 0.8}] $ib_y2

    # VDD: follower drain up to the strap
    set bus [dict get $mf top_bus]
    rect metal2 [lindex $bus 0] [lindex $bus 1] [expr {[lindex $bus 0] + 1.0}] [expr {$top_y - 0.2}]
    via via1 [lindex $bus 0] [expr {$vdd_y + 0.2}] [expr {[lindex $bus 0] + 1.0}] [expr {$top_y - 0.2}]

    puts "core: stage 1 Cb1"
    set cb_y [expr {$ib_y2 + $::stage1::capm_clearance}]
    place cb1 $cb_x $cb_y
    set cb_mid [expr {$cb_y + $cb_h / 2.0}]
    rect metal4 [expr {$cb_x + 3.0}] $ib_y1 [expr {$cb_x + 5.0}] $cb_mid
    via via3 [expr {$cb_x + 3.0}] $ib_y1 [expr {$cb_x + 5.0}] $ib_y2
    # bottom plate out of its right side, as for Cn, and down to VSS
    set cb_x2 [expr {$cb_x + $cb_w}]
    rect metal3 [expr {$cb_x2 - 0.1}] [expr {$cb_y + 0.4}] [expr {$cb_x2 + 1.3}] [expr {$cb_y + 1.6}]
    via via2 [expr {$cb_x2 + 0.3}] [expr {$cb_y + 0.5}] [expr {$cb_x2 + 1.2}] [expr {$cb_y + 1.5}]
    rect metal2 [expr {$cb_x2 + 0.3}] 0.2 [expr {$cb_x2 + 1.2}] [expr {$cb_y + 1.5}]
    via via1 [expr {$cb_x2 + 0.3}] 0.2 [expr {$cb_x2 + 1.2}] [expr {$::stage1::vss_height - 0.2}]

    puts "core: stage 1 supply straps"
    # VSS along the bottom over a p-tap, VDD along the top over the load strips
    rect metal1 $left_edge 0 $right_edge $::stage1::vss_height
    set tap_y1 [expr {($::stage1::vss_height - $::stage1::ring_width) / 2.0}]
    set tap_y2 [expr {$tap_y1 + $::stage1::ring_width}]
    set inset [expr {($::stage1::ring_width - 0.17) / 2.0}]
    rect psd [expr {$left_edge + 0.1}] $tap_y1 [expr {-$rb_x + 0.2}] $tap_y2
    rect locali [expr {$left_edge + 0.1}] $tap_y1 [expr {-$rb_x + 0.2}] $tap_y2
    rect psc [expr {$left_edge + 0.1 + $inset}] [expr {$tap_y1 + $inset}] [expr {-$rb_x + 0.2 - $inset}] [expr {$tap_y2 - $inset}]
    rect mcon [expr {$left_edge + 0.1 + $inset}] [expr {$tap_y1 + $inset}] [expr {-$rb_x + 0.2 - $inset}] [expr {$tap_y2 - $inset}]
    rect metal1 [lindex $bus 0] $vdd_y [expr {$outer_load_x + $load_w}] $top_y

        set p [expr {$::stage1::vss_height / 2.0}]
    pin GP metal2 [expr {-$fo2}] 0 [expr {-$fo1}] $p
    pin GN metal2 $fo1 0 $fo2 $p
    pin S1P metal2 [expr {-$exit_x2}] 0 [expr {-$exit_x1}] $p
    pin S1N metal2 $exit_x1 0 $exit_x2 $p
    pin D1P metal3 [expr {-$drain_col_x2}] [expr {$top_y - 0.5}] [expr {-$drain_col_x1}] $top_y
    pin D1N metal3 $drain_col_x1 [expr {$top_y - 0.5}] $drain_col_x2 $top_y
    pin IB1 metal3 $left_edge $ib_y1 [expr {$left_edge + 0.5}] $ib_y2
    pin VDD metal1 [lindex $bus 0] $vdd_y [expr {$outer_load_x + $load_w}] $top_y
    pin VSS metal1 $left_edge 0 $right_edge $::stage1::vss_height

    return [list $left_edge 0 $right_edge $top_y]
}


# Stage 2

# device sizes
set s2(pair_w) 4
set s2(pair_device) sky130_fd_pr__nfet_01v8_lvt
set s2(pair_l) 0.15
set s2(pair_nf) 36
set s2(pair_pattern) {A B B A}
set s2(dummy_nf) 1
set s2(tail_w) 4
set s2(tail_l) 0.5
set s2(tail_nf) 30
set s2(mirror_w) 4
set s2(mirror_l) 0.5
set s2(rdeg_w) 5.73
set s2(rdeg_l) 2.3
set s2(rts_w) 5.73
set s2(rts_l) 1.72
set s2(rtr_w) 1.41
set s2(rtr_l) 20.4
set s2(rt_w) 0.35
set s2(rt_l) 10
set s2(ct_w) 20
set s2(ct_l) 20
set s2(cn_w) 4
set s2(cn_l) 4.0
set s2(rq_w) 2.85
set s2(rq_l) 1.4

# wiring
set s2(rail) 1.0
set s2(track_gap) 0.2
set s2(bus) 0.6
set s2(exit) 0.8
set s2(ring) 0.5
set s2(ring_clear) 0.4
set s2(channel) 2.0

# Offsets inside the generated devices: source and drain strip centre from the
# device edge, gate pad band from the device top or bottom, MIM plate margins.
set s2(strip_edge) 0.145
set s2(pad_in) 0.28
set s2(pad_out) 0.04
set s2(side_in) 0.17
set s2(side) 0.26
set s2(mim_margin) 0.2

# Paint a via with its two metals grown around the cut.
proc s2_via {via x1 y1 x2 y2} {
    array set metals {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}}
    array set grow {mcon 0.06 via1 0.03 via2 0.05 via3 0.03}
    set g $grow($via)
    foreach metal $metals($via) {
        paint_rect $metal [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }
    paint_rect $via $x1 $y1 $x2 $y2
}

proc s2_bbox {name} {
    select cell $name
    set scale [expr {double($::s2_scale)}]
    set result {}
    foreach value [box values] {
        lappend result [expr {$value / $scale}]
    }
    return $result
}

proc s2_device {name device args} {
    generate_device $name $device {*}$args
    return $name
}

proc s2_resistor {name w l} {
    set code [string map {. p} [format %.2f $w]]
    return [s2_device $name sky130_fd_pr__res_high_po_$code w $w l $l guard 0]
}

proc s2_nfet {name w l nf {device sky130_fd_pr__nfet_01v8}} {
    return [s2_device $name $device w $w l $l nf $nf guard 0]
}

proc s2_width {name} {
    lassign [s2_bbox $name] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc s2_height {name} {
    lassign [s2_bbox $name] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}


# Join every gate pad of a transistor with bars across its top and bottom.
proc s2_gate_bars {name {left 0} {right 0}} {
    global s2
    lassign [s2_bbox $name] x1 y1 x2 y2
    paint_rect m1 [expr {$x1 - $left}] [expr {$y2 - $s2(pad_in)}] [expr {$x2 + $right}] [expr {$y2 + $s2(pad_out)}]
    paint_rect m1 [expr {$x1 - $left}] [expr {$y1 - $s2(pad_out)}] [expr {$x2 + $right}] [expr {$y1 + $s2(pad_in)}]
}

# Centres of the source and drain strips of a transistor, left to right.
proc s2_strips {name nf} {
    global s2
    lassign [s2_bbox $name] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 2 * $s2(strip_edge)) / $nf}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$x1 + $s2(strip_edge) + $k * $pitch}]
    }
    return $result
}

# Widen a strip and put a via1 on it between y1 and y2.
proc s2_strip_via {x y1 y2} {
    paint_rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    s2_via via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
}

# Draw stage 2 into the edit cell, mirrored about x0, from the bottom y0.
# Returns the box of the drawing.
proc stage2_draw {x0 y0} {
    global s2

    box values 0 0 1um 1um
    set ::s2_scale [lindex [box values] 2]

    # generate the devices
    puts "core: stage 2 generating devices"
    set pattern $s2(pair_pattern)
    set a_count [llength [lsearch -all $pattern A]]
    set group_nf [expr {$s2(pair_nf) / $a_count}]
    set items [concat D $pattern D]
    set item_names {}
    set index 0
    foreach letter $items {
        set name s2_pair$index
        if {$letter eq "D"} {
            s2_nfet $name $s2(pair_w) $s2(pair_l) $s2(dummy_nf) $s2(pair_device)
        } else {
            s2_nfet $name $s2(pair_w) $s2(pair_l) $group_nf $s2(pair_device)
        }
        lappend item_names $name
        incr index
    }
    s2_nfet s2_m2ta $s2(tail_w) $s2(tail_l) $s2(tail_nf)
    s2_nfet s2_m2tb $s2(tail_w) $s2(tail_l) $s2(tail_nf)
    s2_nfet s2_m2r $s2(mirror_w) $s2(mirror_l) 1
    s2_resistor s2_rdeg $s2(rdeg_w) $s2(rdeg_l)
    select cell s2_rdeg
    clockwise 90
    s2_resistor s2_rtsa $s2(rts_w) $s2(rts_l)
    s2_resistor s2_rtsb $s2(rts_w) $s2(rts_l)
    s2_resistor s2_rtr $s2(rtr_w) $s2(rtr_l)
    select cell s2_rtr
    clockwise 90
    s2_resistor s2_rt $s2(rt_w) $s2(rt_l)
    s2_resistor s2_rqa $s2(rq_w) $s2(rq_l)
    s2_resistor s2_rqb $s2(rq_w) $s2(rq_l)
    s2_device s2_ct sky130_fd_pr__cap_mim_m3_1 w $s2(ct_w) l $s2(ct_l)
    select cell s2_ct
    sideways
    s2_device s2_cn2a sky130_fd_pr__cap_mim_m3_1 w $s2(cn_w) l $s2(cn_l)
    s2_device s2_cn2b sky130_fd_pr__cap_mim_m3_1 w $s2(cn_w) l $s2(cn_l)
    select cell s2_cn2b
    sideways

    # measure them
    set pair_h [s2_height [lindex $item_names 1]]
    set tail_h [s2_height s2_m2ta]
    set tail_wd [s2_width s2_m2ta]
    set mirror_wd [s2_width s2_m2r]
    set rdeg_wd [s2_width s2_rdeg]
    set rdeg_ht [s2_height s2_rdeg]
    set rts_h [s2_height s2_rtsa]
    set rts_wd [s2_width s2_rtsa]
    set rts_head [expr {($rts_h - $s2(rts_l)) / 2.0}]
    set rtr_h [s2_height s2_rtr]
    set rtr_wd [s2_width s2_rtr]
    set rtr_head [expr {($rtr_wd - $s2(rtr_l)) / 2.0}]
    set rt_h [s2_height s2_rt]
    set rt_wd [s2_width s2_rt]
    set rt_head [expr {($rt_h - $s2(rt_l)) / 2.0}]
    set rq_h [s2_height s2_rqa]
    set rq_wd [s2_width s2_rqa]
    set rq_head [expr {($rq_h - $s2(rq_l)) / 2.0}]
    set ct_wd [s2_width s2_ct]
    set cn_wd [s2_width s2_cn2a]
    set cn_h [s2_height s2_cn2a]
    set bar_h [expr {$s2(pad_in) + $s2(pad_out)}]

    # rows, bottom up
    set rail_top [expr {$y0 + $s2(rail)}]
    set row_bottom [expr {$rail_top + 0.5}]
    set row_top [expr {$row_bottom + max($rts_h, $rtr_h)}]
    set tail_bottom [expr {$row_top + 0.8}]
    set yt [expr {$tail_bottom + $tail_h / 2.0}]
    set tail_top [expr {$tail_bottom + $tail_h}]
    set d1p_bus [list [expr {$tail_top + 0.8}] [expr {$tail_top + 0.8 + $s2(bus)}]]
    set d1n_bus [list [expr {[lindex $d1p_bus 1] + 0.4}] [expr {[lindex $d1p_bus 1] + 0.4 + $s2(bus)}]]
    # Keep the plate landings on the gate buses 1.34 um or more below the MIMs.
    set capm_above_ring [expr {$s2(ring) + $s2(ring_clear) + $s2(pad_out) + ($pair_h - $s2(cn_l)) / 2.0}]
    set ring_bottom [expr {[lindex $d1n_bus 1] + max(0.5, 1.5 - $capm_above_ring)}]
    set pair_bottom [expr {$ring_bottom + $s2(ring) + $s2(ring_clear) + $s2(pad_out)}]
    set yp [expr {$pair_bottom + $pair_h / 2.0}]
    set pair_top [expr {$pair_bottom + $pair_h}]
    set ring_top [expr {$pair_top + $s2(pad_out) + $s2(ring_clear) + $s2(ring)}]
    set rq_bottom [expr {$ring_top + 0.8}]
    set rq_top [expr {$rq_bottom + $rq_h}]
    set ct_bottom [expr {$row_top + 0.6}]
    set ct_top [expr {$ct_bottom + [s2_height s2_ct]}]

    # pair, dummies at both ends
    puts "core: stage 2 placing the pair"
    set widths {}
    foreach name $item_names {
        lappend widths [s2_width $name]
    }
    set gap [expr {2 * ($s2(side_in) + $s2(side)) + 0.2}]
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $widths] - 1)}]
    set x [expr {$x0 - $total / 2.0}]
    foreach name $item_names width $widths {
        place_cell $name $x $pair_bottom
        set x [expr {$x + $width + $gap}]
    }
    set first [s2_bbox [lindex $item_names 0]]
    set last [s2_bbox [lindex $item_names end]]
    set ring_left [expr {[lindex $first 0] - $s2(ring_clear) - $s2(ring)}]
    set ring_right [expr {[lindex $last 2] + $s2(ring_clear) + $s2(ring)}]

    # tails either side of Rdeg on the axis
    place_cell s2_rdeg [expr {$x0 - $rdeg_wd / 2.0}] [expr {$yt - $rdeg_ht / 2.0}]
    set tail_inner [expr {$rdeg_wd / 2.0 + $s2(channel)}]
    place_cell s2_m2ta [expr {$x0 - $tail_inner - $tail_wd}] $tail_bottom
    place_cell s2_m2tb [expr {$x0 + $tail_inner}] $tail_bottom
    set ta [s2_bbox s2_m2ta]
    set tb [s2_bbox s2_m2tb]
    set ta_centre [expr {([lindex $ta 0] + [lindex $ta 2]) / 2.0}]
    set tb_centre [expr {([lindex $tb 0] + [lindex $tb 2]) / 2.0}]
    place_cell s2_rtsa [expr {$ta_centre - $rts_wd / 2.0}] $row_bottom
    place_cell s2_rtsb [expr {$tb_centre - $rts_wd / 2.0}] $row_bottom

    # vertical exits either side, clear of the ring and the tails
    set exit_left [expr {min($ring_left, [lindex $ta 0]) - 1.0 - $s2(exit) / 2.0}]
    set exit_right [expr {2 * $x0 - $exit_left}]
    set half_exit [expr {$s2(exit) / 2.0}]

    # mirror and bias network on the left
    puts "core: stage 2 placing the bias network"
    set b2_via [expr {$exit_left - $half_exit - 0.3 - 0.16}]
    place_cell s2_m2r [expr {$b2_via - 0.16 - 0.5 - $mirror_wd}] $tail_bottom
    set mr [s2_bbox s2_m2r]
    lassign [s2_strips s2_m2r 1] mr_source mr_drain
    place_cell s2_rtr [expr {$mr_source + $rtr_head / 2.0 - $rtr_wd}] $row_bottom
    set rt_x [expr {[lindex $mr 0] - 1.2 - $rt_wd / 2.0}]
    set bottom_bar [expr {$tail_bottom - $s2(pad_out) + $bar_h / 2.0}]
    set top_bar [expr {$tail_top + $s2(pad_out) - $bar_h / 2.0}]
    place_cell s2_rt [expr {$rt_x - $rt_wd / 2.0}] [expr {$bottom_bar - $rt_head / 2.0}]
    set ct_capm_right [expr {$rt_x - 0.3 - 1.6}]
    place_cell s2_ct [expr {$ct_capm_right + $s2(mim_margin) - $ct_wd}] $ct_bottom
    set ct [s2_bbox s2_ct]
    set rtr [s2_bbox s2_rtr]
    set rt [s2_bbox s2_rt]

    # Q-spoiling strips side by side on the axis
    place_cell s2_rqa [expr {$x0 - 0.6 - $rq_wd}] $rq_bottom
    place_cell s2_rqb [expr {$x0 + 0.6}] $rq_bottom

    # outline
    set left [expr {min([lindex $ct 0], [lindex $rtr 0]) - 1.0}]
    set right [expr {$exit_right + $half_exit + 1.0}]
    set vdd_bottom [expr {max($rq_top, $ct_top, [lindex $rt 3]) + 0.6}]
    set top [expr {$vdd_bottom + $s2(rail)}]

    # supply rails
    paint_rect m1 $left $y0 $right $rail_top
    paint_rect m1 $left $vdd_bottom $right $top

    # guard ring around the pair
    puts "core: stage 2 drawing the pair wiring"
    set inner [list [expr {$ring_left + $s2(ring)}] [expr {$ring_bottom + $s2(ring)}] \
        [expr {$ring_right - $s2(ring)}] [expr {$ring_top - $s2(ring)}]]
    lassign $inner ix1 iy1 ix2 iy2
    set sides [list \
        [list $ring_left $ring_bottom $ring_right $iy1] \
        [list $ring_left $iy2 $ring_right $ring_top] \
        [list $ring_left $ring_bottom $ix1 $ring_top] \
        [list $ix2 $ring_bottom $ring_right $ring_top]]
    foreach side $sides {
        paint_rect psd {*}$side
        paint_rect li {*}$side
        paint_rect m1 {*}$side
    }
    set half_cut 0.085
    set mid [expr {$s2(ring) / 2.0}]
    foreach {x1 y1 x2 y2} [list \
        [expr {$ring_left + $mid - $half_cut}] [expr {$ring_bottom + $mid - $half_cut}] [expr {$ring_right - $mid + $half_cut}] [expr {$ring_bottom + $mid + $half_cut}] \
        [expr {$ring_left + $mid - $half_cut}] [expr {$ring_top - $mid - $half_cut}] [expr {$ring_right - $mid + $half_cut}] [expr {$ring_top - $mid + $half_cut}] \
        [expr {$ring_left + $mid - $half_cut}] [expr {$ring_bottom + $mid - $half_cut}] [expr {$ring_left + $mid + $half_cut}] [expr {$ring_top - $mid + $half_cut}] \
        [expr {$ring_right - $mid - $half_cut}] [expr {$ring_bottom + $mid - $half_cut}] [expr {$ring_right - $mid + $half_cut}] [expr {$ring_top - $mid + $half_cut}]] {
        paint_rect psc $x1 $y1 $x2 $y2
        paint_rect mcon $x1 $y1 $x2 $y2
    }

    # Four tracks over the pair, top down: D2P, D2N, S2N, S2P.
    set track_h [expr {($s2(pair_w) - 0.1 - 3 * $s2(track_gap)) / 4.0}]
    set bands {}
    set y [expr {$yp + $s2(pair_w) / 2.0 - 0.05}]
    foreach net {D2P D2N S2N S2P} {
        set band($net) [list [expr {$y - $track_h}] $y]
        set y [expr {$y - $track_h - $s2(track_gap)}]
    }

    # dummies tied to the ring, groups strapped and tapped
    set a_span {}
    set b_span {}
    set b_left_near {}
    foreach letter $items name $item_names {
        lassign [s2_bbox $name] x1 y1 x2 y2
        if {$letter eq "D"} {
            if {$x1 < $x0} {
                paint_rect m1 $ix1 [expr {$y1 - $s2(pad_out)}] $x2 [expr {$y2 + $s2(pad_out)}]
            } else {
                paint_rect m1 $x1 [expr {$y1 - $s2(pad_out)}] $ix2 [expr {$y2 + $s2(pad_out)}]
            }
            continue
        }
        set reach [expr {$s2(side_in) + $s2(side)}]
        s2_gate_bars $name $reach $reach
        paint_rect m1 [expr {$x1 - $reach}] [expr {$y1 - $s2(pad_out)}] [expr {$x1 - $s2(side_in)}] [expr {$y2 + $s2(pad_out)}]
        paint_rect m1 [expr {$x2 + $s2(side_in)}] [expr {$y1 - $s2(pad_out)}] [expr {$x2 + $reach}] [expr {$y2 + $s2(pad_out)}]
        if {$letter eq "A"} {
            set drain D2P
            set source S2P
        } else {
            set drain D2N
            set source S2N
        }
        set k 0
        foreach x [s2_strips $name $group_nf] {
            if {$k % 2} {
                s2_strip_via $x {*}$band($drain)
            } else {
                s2_strip_via $x {*}$band($source)
            }
            incr k
        }
        set centre [expr {($x1 + $x2) / 2.0}]
        s2_via via1 [expr {$centre - 0.13}] [expr {$y1 - 0.01}] [expr {$centre + 0.13}] [expr {$y1 + 0.25}]
        if {$letter eq "A"} {
            paint_rect m2 [expr {$centre - 0.25}] [lindex $d1p_bus 0] [expr {$centre + 0.25}] [expr {$y1 + 0.28}]
            lappend a_span $x1 $x2
        } else {
            paint_rect m2 [expr {$centre - 0.25}] [lindex $d1n_bus 0] [expr {$centre + 0.25}] [expr {$y1 + 0.28}]
            lappend b_span $x1 $x2
            if {$x2 < $x0} {
                set b_left_near $name
            }
        }
    }
    set a_left [tcl::mathfunc::min {*}$a_span]
    set a_right [tcl::mathfunc::max {*}$a_span]
    set b_left [tcl::mathfunc::min {*}$b_span]
    set b_right [tcl::mathfunc::max {*}$b_span]
    foreach {x1 x2} $a_span {
        if {$x2 > $b_left && $x1 < $b_right} {
            error "stage 2: the pair pattern must hold its B groups inside its A groups"
        }
    }

    # tracks and their exits
    paint_rect m2 [expr {$exit_left - $half_exit}] [lindex $band(D2P) 0] $a_right [lindex $band(D2P) 1]
    paint_rect m2 [expr {$exit_left - $half_exit}] [lindex $band(S2P) 0] $a_right [lindex $band(S2P) 1]
    paint_rect m2 $b_left [lindex $band(D2N) 0] [expr {$exit_right + $half_exit}] [lindex $band(D2N) 1]
    paint_rect m2 $b_left [lindex $band(S2N) 0] [expr {$exit_right + $half_exit}] [lindex $band(S2N) 1]
    foreach x [list $exit_left $exit_right] net {P N} {
        paint_rect m2 [expr {$x - $half_exit}] [lindex $band(D2$net) 0] [expr {$x + $half_exit}] $top
        paint_rect m2 [expr {$x - $half_exit}] [expr {$yt + 0.1}] [expr {$x + $half_exit}] [lindex $band(S2$net) 1]
    }

    # neutralization plates over the inner groups, crossing through the gate buses
    puts "core: stage 2 drawing the neutralization"
    lassign [s2_bbox $b_left_near] bx1 by1 bx2 by2
    set b_centre [expr {($bx1 + $bx2) / 2.0}]
    place_cell s2_cn2a [expr {$b_centre - $cn_wd / 2.0}] [expr {$yp - $cn_h / 2.0}]
    place_cell s2_cn2b [expr {2 * $x0 - $b_centre - $cn_wd / 2.0}] [expr {$yp - $cn_h / 2.0}]
    lassign [s2_bbox s2_cn2a] cx1 cy1 cx2 cy2
    set capm_left [expr {$cx1 + $s2(mim_margin)}]
    set capm_right [expr {$capm_left + $s2(cn_w)}]
    set capm_bottom [expr {$cy1 + $s2(mim_margin)}]
    set plate_centre [expr {($capm_left + $capm_right) / 2.0}]
    set d2p_via [list [expr {$capm_right + 0.15}] [expr {[lindex $band(D2P) 0] + 0.1}] [expr {$capm_right + 0.7}] [expr {[lindex $band(D2P) 1] - 0.1}]]
    paint_rect via2 {*}$d2p_via
    set mirror_x [expr {2 * $x0}]
    paint_rect via2 [expr {$mirror_x - $capm_right - 0.7}] [expr {[lindex $band(D2N) 0] + 0.1}] [expr {$mirror_x - $capm_right - 0.15}] [expr {[lindex $band(D2N) 1] - 0.1}]
    foreach x [list $plate_centre [expr {$mirror_x - $plate_centre}]] bus [list $d1n_bus $d1p_bus] {
        lassign $bus b1 b2
        paint_rect m4 [expr {$x - 0.5}] $b1 [expr {$x + 0.5}] [expr {$capm_bottom + 1.0}]
        paint_rect m3 [expr {$x - 0.5}] $b1 [expr {$x + 0.5}] $b2
        paint_rect via2 [expr {$x - 0.2}] [expr {$b1 + 0.1}] [expr {$x + 0.2}] [expr {$b2 - 0.1}]
        paint_rect via3 [expr {$x - 0.2}] [expr {$b1 + 0.09}] [expr {$x + 0.2}] [expr {$b2 - 0.09}]
    }

    # gate buses and the feeds from the bottom edge
    set feed [expr {$rdeg_wd / 2.0 + $s2(channel) / 2.0}]
    set d1p_x [expr {$x0 - $feed}]
    set d1n_x [expr {$x0 + $feed}]
    set d1p_span [list [expr {$a_left}] [expr {$a_right}]]
    set d1n_span [list [expr {min($b_left, $d1n_x - 0.5, $plate_centre - 0.6)}] [expr {max($b_right, $d1n_x + 0.5)}]]
    paint_rect m2 [lindex $d1p_span 0] [lindex $d1p_bus 0] [lindex $d1p_span 1] [lindex $d1p_bus 1]
    paint_rect m2 [lindex $d1n_span 0] [lindex $d1n_bus 0] [lindex $d1n_span 1] [lindex $d1n_bus 1]
    foreach x [list $d1p_x $d1n_x] bus [list $d1p_bus $d1n_bus] {
        lassign $bus b1 b2
        paint_rect m3 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $b2
        paint_rect via2 [expr {$x - 0.15}] [expr {$b1 + 0.1}] [expr {$x + 0.15}] [expr {$b2 - 0.1}]
    }

    # ring to the VSS rail under the feeds, beside Rdeg
    foreach x [list $d1p_x $d1n_x] {
        paint_rect m1 [expr {$x - 0.3}] [expr {$rail_top - 0.1}] [expr {$x + 0.3}] [expr {$ring_bottom + 0.2}]
    }

    # tails
    puts "core: stage 2 drawing the tails"
    set tail_drain [list [expr {$yt + 0.1}] [expr {$yt + $s2(tail_w) / 2.0 - 0.05}]]
    set tail_source [list [expr {$yt - $s2(tail_w) / 2.0 + 0.05}] [expr {$yt - 0.1}]]
    lassign [s2_bbox s2_rdeg] rx1 ry1 rx2 ry2
    set rdeg_head [expr {($rdeg_wd - $s2(rdeg_l)) / 2.0}]
    set head_via [list [expr {max($ry1 + 0.2, [lindex $tail_drain 0])}] [expr {min($ry2 - 0.2, [lindex $tail_drain 1])}]]
    foreach name {s2_m2ta s2_m2tb} side {-1 1} {
        lassign [s2_bbox $name] x1 y1 x2 y2
        if {$side < 0} {
            s2_gate_bars $name [expr {$x1 - $b2_via + 0.16}] 0.1
        } else {
            s2_gate_bars $name 0.1 0.1
        }
        set k 0
        foreach x [s2_strips $name $s2(tail_nf)] {
            if {$k % 2} {
                s2_strip_via $x {*}$tail_drain
            } else {
                s2_strip_via $x {*}$tail_source
            }
            incr k
        }
        if {$side < 0} {
            paint_rect m2 [expr {$exit_left - $half_exit}] [lindex $tail_drain 0] [expr {$rx1 + $rdeg_head - 0.2}] [lindex $tail_drain 1]
            s2_via via1 [expr {$rx1 + 0.3}] [lindex $head_via 0] [expr {$rx1 + $rdeg_head - 0.3}] [lindex $head_via 1]
            paint_rect m2 $x1 [lindex $tail_source 0] $x2 [lindex $tail_source 1]
            s2_via via1 [expr {$x2 - 0.43}] [expr {$y1 - 0.01}] [expr {$x2 - 0.17}] [expr {$y1 + 0.25}]
        } else {
            paint_rect m2 [expr {$rx2 - $rdeg_head + 0.2}] [lindex $tail_drain 0] [expr {$exit_right + $half_exit}] [lindex $tail_drain 1]
            s2_via via1 [expr {$rx2 - $rdeg_head + 0.3}] [lindex $head_via 0] [expr {$rx2 - 0.3}] [lindex $head_via 1]
            paint_rect m2 $x1 [lindex $tail_source 0] $x2 [lindex $tail_source 1]
            s2_via via1 [expr {$x1 + 0.17}] [expr {$y1 - 0.01}] [expr {$x1 + 0.43}] [expr {$y1 + 0.25}]
        }
    }
    paint_rect m2 [expr {[lindex $ta 2] - 0.46}] [expr {$bottom_bar - 0.16}] [expr {[lindex $tb 0] + 0.46}] [expr {$bottom_bar + 0.16}]

    # tail resistors: source track down to the top head, bottom head to the rail
    foreach name {s2_rtsa s2_rtsb} {
        lassign [s2_bbox $name] x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2.0}]
        set stub [expr {min($rts_wd - 1.0, 3.0) / 2.0}]
        s2_via via1 [expr {$centre - $stub + 0.05}] [expr {$y2 - $rts_head + 0.3}] [expr {$centre + $stub - 0.05}] [expr {$y2 - 0.3}]
        paint_rect m2 [expr {$centre - $stub}] [expr {$y2 - $rts_head + 0.3}] [expr {$centre + $stub}] [lindex $tail_source 1]
        paint_rect m1 [expr {$x1 + 0.1}] [expr {$rail_top - 0.1}] [expr {$x2 - 0.1}] [expr {$y1 + $rts_head / 2.0}]
    }

    # mirror: drain to its gate, source to Rtr
    puts "core: stage 2 drawing the bias network"
    lassign $mr mx1 my1 mx2 my2
    s2_gate_bars s2_m2r 0.1 0.1
    paint_rect m1 [expr {$mr_drain - 0.13}] [expr {$bottom_bar}] [expr {$mr_drain + 0.13}] [expr {$yt}]
    s2_strip_via $mr_source [expr {$yt - $s2(mirror_w) / 2.0 + 0.1}] [expr {$yt - $s2(mirror_w) / 2.0 + 0.8}]
    lassign $rtr tx1 ty1 tx2 ty2
    set rtr_mid [expr {($ty1 + $ty2) / 2.0}]
    s2_via via1 [expr {$mr_source - 0.13}] [expr {$rtr_mid - 0.3}] [expr {$mr_source + 0.13}] [expr {$rtr_mid + 0.3}]
    paint_rect m2 [expr {$mr_source - 0.16}] [expr {$rtr_mid}] [expr {$mr_source + 0.16}] [expr {$yt - $s2(mirror_w) / 2.0 + 0.5}]
    paint_rect m1 [expr {$tx1 + 0.1}] [expr {$rail_top - 0.1}] [expr {$tx1 + $rtr_head - 0.2}] [expr {$rtr_mid}]

    # IB2 from the left edge to the mirror gate and Rt
    paint_rect m1 $left [expr {$bottom_bar - 0.16}] $mx1 [expr {$bottom_bar + 0.16}]

    # B2 from the tail gates over the mirror to Rt and Ct
    s2_via via1 [expr {$b2_via - 0.13}] [expr {$top_bar - 0.13}] [expr {$b2_via + 0.13}] [expr {$top_bar + 0.13}]
    paint_rect m2 [expr {$rt_x - 0.25}] [expr {$top_bar - 0.16}] [expr {$b2_via + 0.16}] [expr {$top_bar + 0.16}]
    lassign $rt rtx1 rty1 rtx2 rty2
    set rt_top_head [expr {$rty2 - $rt_head / 2.0}]
    paint_rect m2 [expr {$rt_x - 0.25}] [expr {$top_bar - 0.16}] [expr {$rt_x + 0.25}] [expr {$rt_top_head + 0.3}]
    s2_via via1 [expr {$rt_x - 0.13}] [expr {$rt_top_head - 0.3}] [expr {$rt_x + 0.13}] [expr {$rt_top_head + 0.3}]
    lassign $ct ctx1 cty1 ctx2 cty2
    set ct_capm_left [expr {$ct_capm_right - $s2(ct_w)}]
    set ct_capm_bottom [expr {$cty1 + $s2(mim_margin)}]
    set land [expr {max($ct_capm_bottom + 1.0, $top_bar + 1.0)}]
    paint_rect m4 [expr {$ct_capm_right - 1.0}] [expr {$land - 0.3}] [expr {$rt_x + 0.3}] [expr {$land + 0.3}]
    paint_rect m3 [expr {$rt_x - 0.3}] [expr {$land - 0.3}] [expr {$rt_x + 0.3}] [expr {$land + 0.3}]
    paint_rect via3 [expr {$rt_x - 0.2}] [expr {$land - 0.2}] [expr {$rt_x + 0.2}] [expr {$land + 0.2}]
    paint_rect via2 [expr {$rt_x - 0.2}] [expr {$land - 0.2}] [expr {$rt_x + 0.2}] [expr {$land + 0.2}]

    # Ct bottom plate to the VSS rail
    set vss_x1 [expr {$ct_capm_left - 0.75}]
    set vss_x2 [expr {$ct_capm_left - 0.15}]
    paint_rect via2 $vss_x1 [expr {$ct_capm_bottom + 0.3}] $vss_x2 [expr {$ct_capm_bottom + 3.0}]
    paint_rect m2 $vss_x1 [expr {$y0 + 0.1}] $vss_x2 [expr {$ct_capm_bottom + 3.05}]
    paint_rect via1 [expr {$vss_x1 + 0.03}] [expr {$y0 + 0.2}] [expr {$vss_x2 - 0.03}] [expr {$rail_top - 0.2}]

    # Q-spoiling strips: top heads to VDD, bottom heads out to the drain exits
    foreach name {s2_rqa s2_rqb} x [list $exit_left $exit_right] {
        lassign [s2_bbox $name] x1 y1 x2 y2
        set head [expr {$y1 + $rq_head / 2.0}]
        paint_rect m1 [expr {$x1 + 0.1}] [expr {$y2 - $rq_head / 2.0}] [expr {$x2 - 0.1}] [expr {$vdd_bottom + 0.1}]
        if {$x < $x0} {
            paint_rect m1 [expr {$x - $half_exit}] [expr {$head - 0.3}] [expr {$x1 + 0.5}] [expr {$head + 0.3}]
        } else {
            paint_rect m1 [expr {$x2 - 0.5}] [expr {$head - 0.3}] [expr {$x + $half_exit}] [expr {$head + 0.3}]
        }
        s2_via via1 [expr {$x - $half_exit + 0.03}] [expr {$head - 0.27}] [expr {$x + $half_exit - 0.03}] [expr {$head + 0.27}]
    }

    # terminals for the core
    terminal stage2 D1P m3 [expr {$d1p_x - 0.25}] $y0 [expr {$d1p_x + 0.25}] [expr {$y0 + 0.5}]
    terminal stage2 D1N m3 [expr {$d1n_x - 0.25}] $y0 [expr {$d1n_x + 0.25}] [expr {$y0 + 0.5}]
    terminal stage2 D2P m2 [expr {$exit_left - $half_exit}] [expr {$top - 0.5}] [expr {$exit_left + $half_exit}] $top
    terminal stage2 D2N m2 [expr {$exit_right - $half_exit}] [expr {$top - 0.5}] [expr {$exit_right + $half_exit}] $top
    terminal stage2 IB2 m1 $left [expr {$bottom_bar - 0.16}] [expr {$left + 0.5}] [expr {$bottom_bar + 0.16}]
    terminal stage2 VDD m1 $left $vdd_bottom $right $top
    terminal stage2 VSS m1 $left $y0 $right $rail_top

    return [list $left $y0 $right $top]
}


# Core

# join
set core(gap) 7.0
set core(jog_width) 1.5
set core(vss_strap_width) 2.4
set core(vss_strap_clearance) 0.8
set core(vdd_pad_width) 1.8
set core(vdd_pad_height) 2.5
set core(vdd_column_inset) 1.0

# decoupling plates
set core(cd_count) 4
set core(cd_size) 20
set core(cd_gap) 1.6
set core(cd_bottom) 0.5
set core(cd_clearance) 3.5
set core(mim_margin) 0.2
set core(mim_contact_reach) 1.66

# damping resistors, one beside each decoupling plate
set core(rd_width) 5.73
set core(rd_length) 1.0
set core(rd_clearance) 1.0
set core(rd_lift) 2.0
set core(vss_column_width) 1.4

# Draw the core: stage 1 at the bottom, stage 2 above it, both on the axis
# x = 0, and a column of decoupling plates on the right. Returns the outline.
proc core_draw {} {
    global core

    # stages
    lassign [stage1::draw 0 0] s1_left s1_bottom s1_right s1_top
    set y0 [expr {$s1_top + $core(gap)}]
    lassign [stage2_draw 0 $y0] s2_left s2_bottom s2_right s2_top
    set left [expr {min($s1_left - $core(vss_strap_width) - $core(vss_strap_clearance), $s2_left)}]
    puts [format "core: stage 1 x %.3f to %.3f, y %.3f to %.3f" $s1_left $s1_right $s1_bottom $s1_top]
    puts [format "core: stage 2 x %.3f to %.3f, y %.3f to %.3f" $s2_left $s2_right $s2_bottom $s2_top]

    puts "core: D1 routes"
    # Route each trunk up, across and into its feed in metal 3; the two
    # routes are mirror images, which the check below holds them to.
    set jog_y1 [expr {$s1_top + ($core(gap) - $core(jog_width)) / 2.0}]
    set jog_y2 [expr {$jog_y1 + $core(jog_width)}]
    foreach net {D1P D1N} {
        lassign [dict get $::terminals stage1 $net] layer tx1 ty1 tx2 ty2
        lassign [dict get $::terminals stage2 $net] layer fx1 fy1 fx2 fy2
        set x1 [expr {min($tx1, $fx1)}]
        set x2 [expr {max($tx2, $fx2)}]
        paint_rect metal3 $tx1 $ty2 $tx2 $jog_y2
        paint_rect metal3 $x1 $jog_y1 $x2 $jog_y2
        paint_rect metal3 $fx1 $jog_y1 $fx2 $fy1
        set length [expr {($jog_y2 - $ty2) + ($x2 - $x1) + ($fy1 - $jog_y1)}]
        set route($net) [list $tx1 $tx2 $fx1 $fx2]
        set jog($net) [list $x1 $x2]
        puts [format "core: route %s trunk %.3f to %.3f, feed %.3f to %.3f, length %.3f um" \
            $net $tx1 $tx2 $fx1 $fx2 $length]
    }
    lassign $route(D1N) tx1 tx2 fx1 fx2
    foreach p $route(D1P) n [list $tx2 $tx1 $fx2 $fx1] {
        if {abs($p + $n) > 0.001} {
            error "core: the D1 routes are not mirror images ($route(D1P) against $route(D1N))"
        }
    }

    puts "core: VSS strap on the left"
    set vss1 [lrange [dict get $::terminals stage1 VSS] 1 end]
    set vss2 [lrange [dict get $::terminals stage2 VSS] 1 end]
    set strap_x2 [expr {$left + $core(vss_strap_width)}]
    if {$strap_x2 > $s1_left - $core(vss_strap_clearance)} {
        error "core: no room for the VSS strap left of stage 1"
    }
    paint_rect metal1 $left 0 $strap_x2 [lindex $vss2 3]
    paint_rect metal1 $left 0 $s1_left [lindex $vss1 3]

    # Carry IB1 over the strap to the left edge.
    lassign [dict get $::terminals stage1 IB1] layer ix1 iy1 ix2 iy2
    paint_rect metal3 $left $iy1 $ix1 $iy2

    puts "core: decoupling plates"
    # The kit's MIM cell reaches past its bounding box on the right, where its
    # bottom plate is contacted, so the column is placed by the MIM layer.
    set cd_left [expr {$s2_right + $core(cd_clearance)}]
    set cd_right [expr {$cd_left + $core(cd_size)}]
    set right [expr {$cd_right + $core(mim_contact_reach)}]
    set pitch [expr {$core(cd_size) + $core(cd_gap)}]
    for {set k 0} {$k < $core(cd_count)} {incr k} {
        set name cd[expr {$k + 1}]
        set bottom [expr {$core(cd_bottom) + $k * $pitch}]
        generate_device $name sky130_fd_pr__cap_mim_m3_1 w $core(cd_size) l $core(cd_size)
        place_cell $name [expr {$cd_left - $core(mim_margin)}] [expr {$bottom - $core(mim_margin)}]
        select clear
        lappend cd_bottoms $bottom
    }
    set cd_top [expr {[lindex $cd_bottoms end] + $core(cd_size)}]
    if {$cd_top + $core(mim_margin) > $s2_top} {
        error "core: the decoupling column is taller than the core; widen the gap"
    }

    # bottom plates joined by a strap in metal 2
    set strap_x1 [expr {$cd_right - 1.0}]
    paint_rect metal2 $strap_x1 0 $right [expr {$cd_top - 1.0}]
    foreach bottom $cd_bottoms {
        via_at via2 [expr {$cd_right + 0.2}] [expr {$bottom + 1.0}] [expr {$cd_right + 1.0}] [expr {$bottom + $core(cd_size) - 1.0}]
    }

    # Damp the plates against the bond wires with a resistor from the strap to VSS
    # beside each plate: bottom head to the strap, top head to a VSS column.
    set rd_left [expr {$right + $core(rd_clearance)}]
    foreach bottom $cd_bottoms k {1 2 3 4} {
        set name rd$k
        generate_device $name sky130_fd_pr__res_high_po_5p73 w $core(rd_width) l $core(rd_length) guard 0
        place_cell $name $rd_left [expr {$bottom + $core(rd_lift)}]
        lassign [s2_bbox $name] x1 y1 x2 y2
        set head [expr {($y2 - $y1 - $core(rd_length)) / 2.0}]
        set low [expr {$y1 + $head / 2.0}]
        set high [expr {$y2 - $head / 2.0}]
        paint_rect metal2 $strap_x1 [expr {$low - 0.3}] [expr {$x1 + 1.0}] [expr {$low + 0.3}]
        via_at via1 [expr {$x1 + 0.3}] [expr {$low - 0.2}] [expr {$x2 - 0.3}] [expr {$low + 0.2}]
        lappend rd_highs $high
        set rd_right $x2
    }
    set column_left [expr {$rd_right + $core(rd_clearance)}]
    set right [expr {$column_left + $core(vss_column_width)}]
    foreach high $rd_highs {
        paint_rect metal1 [expr {$rd_left + 0.3}] [expr {$high - 0.3}] $right [expr {$high + 0.3}]
    }

    # VSS column on the right, tied to both VSS rails
    set vss_top [expr {max([lindex $vss2 3], [lindex $rd_highs end] + 0.3)}]
    paint_rect metal1 $column_left 0 $right $vss_top
    foreach rail [list $vss1 $vss2] x1 [list $s1_right $s2_right] {
        lassign $rail rx1 ry1 rx2 ry2
        paint_rect metal1 $x1 $ry1 $right $ry2
    }

    puts "core: VDD straps"
    # top plates joined by a metal 4 column
    set column_x1 [expr {$cd_left + $core(vdd_column_inset)}]
    set column_x2 [expr {$cd_right - $core(vdd_column_inset)}]
    paint_rect metal4 $column_x1 [expr {[lindex $cd_bottoms 0] + 1.0}] $column_x2 $s2_top

    # stage 2's VDD rail to the column through a pad beside stage 2
    lassign [dict get $::terminals stage2 VDD] layer vx1 vy1 vx2 vy2
    set pad_x2 [expr {$s2_right + $core(vdd_pad_width)}]
    set pad_y1 [expr {$s2_top - $core(vdd_pad_height)}]
    paint_rect metal1 $vx2 $pad_y1 $pad_x2 $s2_top
    via_stack metal1 metal4 [expr {$s2_right + 0.3}] [expr {$pad_y1 + 0.3}] [expr {$pad_x2 - 0.3}] [expr {$s2_top - 0.3}]
    paint_rect metal4 [expr {$s2_right + 0.2}] $pad_y1 $column_x2 $s2_top

    # Stage 1's VDD strap to the column in metal 4, level with the strap.
    # The metal 4 runs over both D1 trunks, so that each crosses it alike.
    lassign [dict get $::terminals stage1 VDD] layer vx1 vy1 vx2 vy2
    set trunk_x1 [lindex $route(D1P) 0]
    via_stack metal1 metal4 [expr {$vx2 - 6.0}] [expr {$vy1 + 0.3}] [expr {$vx2 - 1.0}] [expr {$vy2 - 0.3}]
    paint_rect metal4 [expr {$trunk_x1 - 1.0}] $vy1 $column_x2 $vy2

    puts "core: ports"
    foreach name {GP GN S1P S1N} {
        label_net $name {*}[dict get $::terminals stage1 $name]
    }
    foreach name {D2P D2N} {
        label_net $name {*}[dict get $::terminals stage2 $name]
    }
    label_net IB1 metal3 $left $iy1 [expr {$left + 0.5}] $iy2
    lassign [dict get $::terminals stage2 IB2] layer bx1 by1 bx2 by2
    if {$bx1 > $left} {
        paint_rect $layer $left $by1 $bx1 $by2
    }
    label_net IB2 $layer $left $by1 [expr {$left + 0.5}] $by2
    label_net VDD {*}[dict get $::terminals stage2 VDD]
    label_net VSS {*}[dict get $::terminals stage1 VSS]
    foreach net {D1P D1N} {
        lassign $jog($net) x1 x2
        label_net $net metal3 $x1 $jog_y1 $x2 $jog_y2 0
    }

    return [list $left 0 $right $s2_top]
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
    lassign [core_draw] x1 y1 x2 y2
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

# ==============================================================================
# iqdiv.tcl  Layout of the CML divide-by-2 and phase buffers
# ==============================================================================

# The generator names its cells from Magic's random numbers
random seed 4051
drc off
load iqdiv -silent
snap internal

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Each half is drawn in its own coordinates: u runs outwards from the centre
# line, y is the cell's. side is -1 for the I half (left), +1 for the Q half.
set side 1

proc fmt {value} { return [format %.3f $value] }

proc rect {layer u1 y1 u2 y2} {
    set x1 [expr {$::side * $u1}]
    set x2 [expr {$::side * $u2}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc square {layer u y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

proc hwire {layer u1 u2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $u1 [expr {$y - $half}] $u2 [expr {$y + $half}]
}

proc vwire {layer u y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$u - $half}] $y1 [expr {$u + $half}] $y2
}

# Contacts and their pads
proc mcon {u y} {
    square li $u $y 0.17
    square mcon $u $y 0.17
    square m1 $u $y 0.29
}
proc via1 {u y} {
    square via1 $u $y 0.26
    square m1 $u $y 0.32
    square m2 $u $y 0.32
}
proc via2 {u y {top 0.50}} {
    square m2 $u $y 0.40
    square via2 $u $y 0.28
    square m3 $u $y $top
}
proc via3 {u y} {
    square m3 $u $y 0.50
    square via3 $u $y 0.32
    square m4 $u $y 0.50
}
proc via4 {u y} {
    square m4 $u $y 1.20
    square via4 $u $y 1.18
    square m5 $u $y 1.60
}

# Via stack from one metal level to another, and a row of them
proc stack {u y from to} {
    for {set level $from} {$level < $to} {incr level} { via$level $u $y }
}
proc stacks {u y from to count} {
    for {set n 0} {$n < $count} {incr n} { stack [expr {$u + 0.6 * $n}] $y $from $to }
    for {set level [expr {$from + 1}]} {$level < $to + ($to < 5)} {incr level} {
        hwire m$level [expr {$u - 0.25}] [expr {$u + 0.6 * ($count - 1) + 0.25}] $y 0.5
    }
}

# Two vias on one stripe, with their pads joined
proc via1_pair {u y1 y2} {
    via1 $u $y1
    via1 $u $y2
    rect m1 [expr {$u - 0.16}] [expr {min($y1, $y2) - 0.16}] [expr {$u + 0.16}] [expr {max($y1, $y2) + 0.16}]
    rect m2 [expr {$u - 0.16}] [expr {min($y1, $y2) - 0.16}] [expr {$u + 0.16}] [expr {max($y1, $y2) + 0.16}]
}

proc label_at {text layer u y} {
    square $layer $u $y 0.30
    set x [expr {$::side * $u}]
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $text c $layer
}

# Generated device centred at (u, y), flipped in the I half
proc device {kind name u y args} {
    box 0 0 0 0
    magic::gencell sky130::$kind $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    set x [expr {$::side * $u}]
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    if {$::side < 0} {
        set placed [getcell $def h child 0 0]
    } else {
        set placed [getcell $def child 0 0]
    }
    select cell $placed
    identify $name
    select clear
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The latch pairs and input pairs sit on one row at y = 0, between load rows A
# and B, and share their guard ring lines with the load rows.
set pitch        0.48
set load_y       8.81
set load_u       26.165
set unit_pitch   6.21

set dh_u         5.41
set ck_u         16.01
set conv_u       {29.8 49.0}

# Tracks above the core row, mirrored below it
set ring1_y      3.11
set ring2_y      3.61
set near_y       4.10
set far_y        5.80
set track_w      0.32

# Straps inside the core devices
set strap_hi     1.05
set strap_mid    0.35
set strap_lo    -0.75

# Tail grid below load row B, in the diode's 12 um fingers
set tail_w       12
set tail_pitch_y 13.57
set tail_top     -21.12
set tail_u       {11.46 30.66 49.86}
set tail_pad     [expr {$tail_w / 2.0 + 0.16}]

# ------------------------------------------------------------------------------
# Fingers of the core devices
# ------------------------------------------------------------------------------

# Odd gates are contacted at the bottom, even ones at the top
proc stripe_u {u0 nf k} { return [expr {$u0 + ($k - $nf / 2.0) * $::pitch}] }
proc gate_u   {u0 nf j} { return [expr {$u0 + ($j - ($nf + 1) / 2.0) * $::pitch}] }

# Gate stubs are listed, so that the load head contacts keep clear of them
set stubs {}
proc gate_to {u0 nf j y} {
    set u [gate_u $u0 $nf $j]
    set pad [expr {$j % 2 ? -2.66 : 2.66}]
    vwire m1 $u $pad $y 0.32
    via1 $u $y
    lappend ::stubs [list $::side $u $y 0.16]
}

# Stripe to strap
proc stripe_to_m2 {u0 nf k y} { via1 [stripe_u $u0 $nf $k] $y }

proc stripe_to_m3 {u0 nf k y} {
    set u [stripe_u $u0 $nf $k]
    via1 $u $y
    via2 $u $y 0.40
}

# Strap over all stripes, on to u_end
proc strap {layer u0 nf y width u_end} {
    set left  [expr {min([stripe_u $u0 $nf 0], $u_end) - 0.2}]
    set right [expr {max([stripe_u $u0 $nf $nf], $u_end) + 0.2}]
    hwire $layer $left $right $y $width
}

# ------------------------------------------------------------------------------
# Latch pairs
# ------------------------------------------------------------------------------

# Data and hold pairs share one 16 finger row, stripes T N H P repeating, so
# each drain stripe serves a data finger and a hold finger. That puts datap
# (XN) and holdn (N) gates at the bottom, holdp (P) and datan (XP) at the top.
proc data_hold {name xp_y xn_y} {
    global dh_u strap_hi strap_mid near_y
    device sky130_fd_pr__nfet_01v8 $name $dh_u 0 w 5 l 0.15 nf 16
    for {set k 0} {$k <= 16} {incr k} {
        switch [expr {$k % 4}] {
            0 { stripe_to_m3 $dh_u 16 $k $strap_mid }
            1 { stripe_to_m2 $dh_u 16 $k -$strap_hi }
            2 { stripe_to_m3 $dh_u 16 $k -$strap_mid }
            3 { stripe_to_m2 $dh_u 16 $k $strap_hi }
        }
    }

    # Output straps
    strap m2 $dh_u 16 $strap_hi 0.6 [p_link_u]
    strap m2 $dh_u 16 -$strap_hi 0.6 [n_link_u]

    # Gates
    for {set j 1} {$j <= 16} {incr j} {
        switch [expr {$j % 4}] {
            1 { gate_to $dh_u 16 $j $xn_y }
            2 { gate_to $dh_u 16 $j $near_y }
            3 { gate_to $dh_u 16 $j -$near_y }
            0 { gate_to $dh_u 16 $j $xp_y }
        }
    }
    hwire m2 [gate_u $dh_u 16 1] [gate_u $dh_u 16 13] $xn_y $::track_w
    hwire m2 [gate_u $dh_u 16 4] [gate_u $dh_u 16 16] $xp_y $::track_w
}

proc p_link_u {} { return 0.5 }
proc n_link_u {} { return [expr {$::dh_u + 8 * $::pitch + 0.57 + 0.6}] }

# Output links to the tracks
proc output_links {} {
    global near_y far_y strap_hi
    set u [p_link_u]
    vwire m1 $u -$far_y $near_y 0.5
    foreach y [list $near_y $strap_hi -$far_y] { via1 $u $y }
    set u [n_link_u]
    vwire m1 $u -$near_y $far_y 0.5
    lappend ::stubs [list $::side $u $far_y 0.25] [list $::side $u -$near_y 0.25]
    foreach y [list $far_y -$strap_hi -$near_y] { via1 $u $y }
}

# Clock pair, drain stripes A B B A A B B A (A track, B hold)
proc clock_pair {name} {
    global ck_u strap_hi strap_mid ring1_y ring2_y
    device sky130_fd_pr__nfet_01v8 $name $ck_u 0 w 5 l 0.15 nf 16
    set order {A B B A A B B A}
    for {set k 0} {$k <= 16} {incr k} {
        if {$k % 2 == 0} {
            stripe_to_m2 $ck_u 16 $k $strap_hi
            stripe_to_m2 $ck_u 16 $k -$strap_hi
        } elseif {[lindex $order [expr {$k / 2}]] eq "A"} {
            stripe_to_m3 $ck_u 16 $k $strap_mid
        } else {
            stripe_to_m3 $ck_u 16 $k -$strap_mid
        }
    }
    strap m2 $ck_u 16 $strap_hi 0.6 [expr {[tail_link_u] + 1.2}]
    strap m2 $ck_u 16 -$strap_hi 0.6 [expr {[tail_link_u] + 1.2}]
    foreach y [list $strap_hi -$strap_hi] { stacks [tail_link_u] $y 2 4 3 }

    # Gates
    for {set j 1} {$j <= 16} {incr j} {
        set kind [lindex $order [expr {($j - 1) / 2}]]
        set y [expr {$kind eq "A" ? $ring1_y : $ring2_y}]
        if {$j % 2} { set y -$y }
        gate_to $ck_u 16 $j $y
    }
    foreach y [list $ring1_y $ring2_y -$ring1_y -$ring2_y] {
        hwire m2 [expr {[gate_u $ck_u 16 1] - 0.16}] [expr {[gate_u $ck_u 16 16] + 0.16}] $y $::track_w
    }
}

proc tail_link_u {} { return 20.9 }
proc clock_feed_u {kind} { return [expr {$::ck_u + ($kind eq "A" ? -2.4 : 2.4)}] }

# Track and hold drains to the data and hold sources
proc latch_straps {} {
    global dh_u ck_u strap_mid
    set left  [expr {[stripe_u $dh_u 16 0] - 0.2}]
    set right [expr {[stripe_u $ck_u 16 16] + 0.2}]
    hwire m3 $left $right $strap_mid 0.4
    hwire m3 $left $right -$strap_mid 0.4
}

# ------------------------------------------------------------------------------
# Converter input pairs
# ------------------------------------------------------------------------------

# Input pair, drain stripes A B B A A B (A diode side, B output side)
proc input_pair {name u0 dio out} {
    global strap_hi strap_mid strap_lo
    device sky130_fd_pr__nfet_01v8 $name $u0 0 w 5 l 0.15 nf 12
    set order {A B B A A B}
    for {set k 0} {$k <= 12} {incr k} {
        if {$k % 2 == 0} {
            stripe_to_m3 $u0 12 $k $strap_lo
            via1_pair [stripe_u $u0 12 $k] $strap_lo [expr {$strap_lo - 0.4}]
        } elseif {[lindex $order [expr {$k / 2}]] eq "A"} {
            via1_pair [stripe_u $u0 12 $k] [expr {$strap_hi - 0.1}] [expr {$strap_hi + 0.3}]
        } else {
            via1_pair [stripe_u $u0 12 $k] $strap_mid [expr {$strap_mid - 0.4}]
        }
    }
    strap m2 $u0 12 [expr {$strap_hi + 0.1}] 0.72 [expr {$u0 - 4.6}]
    strap m2 $u0 12 [expr {$strap_mid - 0.2}] 0.72 $u0
    strap m3 $u0 12 $strap_lo 0.4 $u0

    # Links to the chain and the tail
    stacks [expr {$u0 - 4.6}] $strap_hi 2 4 3
    stacks [expr {$u0 + 0.6}] $strap_mid 2 4 3
    for {set n -2} {$n <= 2} {incr n} { via3 [expr {$u0 + 0.6 * $n}] $strap_lo }
    hwire m3 [expr {$u0 - 1.45}] [expr {$u0 + 1.45}] $strap_lo 0.5
    hwire m4 [expr {$u0 - 1.45}] [expr {$u0 + 1.45}] $strap_lo 0.5

    # Gates
    for {set j 1} {$j <= 12} {incr j} {
        set kind [lindex $order [expr {($j - 1) / 2}]]
        set track [expr {$kind eq "A" ? $dio : $out}]
        gate_to $u0 12 $j [track_y $track [expr {$j % 2 ? "lower" : "upper"}]]
    }
}

# Output tracks: upper near P, upper far N, lower near N, lower far P
proc track_y {net half} {
    global near_y far_y
    if {$half eq "upper"} {
        return [expr {$net eq "P" ? $near_y : $far_y}]
    }
    return [expr {$net eq "N" ? -$near_y : -$far_y}]
}

# ------------------------------------------------------------------------------
# Loads and output tracks
# ------------------------------------------------------------------------------

# Head contact, two contact and via pairs clear of the stubs
proc head_tap {u y} {
    set near {}
    foreach stub $::stubs {
        lassign $stub side at end half
        if {$side == $::side && $end * $y > 0 && abs($end) > abs($y) - 0.5} { lappend near $at $half }
    }
    set sites {}
    for {set step 0} {$step <= 120 && [llength $sites] < 2} {incr step} {
        set offset [expr {($step % 2 ? 1 : -1) * ($step / 2) * 0.02}]
        set at [expr {$u + $offset}]
        set clear 1
        foreach {other half} $near {
            if {abs($at - $other) < $half + 0.305} { set clear 0 }
        }
        foreach site $sites {
            if {abs($at - $site) < 0.6} { set clear 0 }
        }
        if {$clear} { lappend sites $at }
    }
    if {[llength $sites] < 2} { error "no room for the head contacts at $u $y: [lsort -real $near]" }
    set inward [expr {abs($y) < $::far_y - 0.01 ? 0.3 : -0.3}]
    if {$y < 0} { set inward [expr {-$inward}] }
    foreach at $sites {
        via1 $at $y
        square mcon $at [expr {$y + $inward}] 0.17
        rect m1 [expr {$at - 0.16}] [expr {$y - 0.16 * ($inward > 0 ? 1 : -1)}] [expr {$at + 0.16}] [expr {$y + $inward + 0.145 * ($inward > 0 ? 1 : -1)}]
    }
}

# Two rows of eight units, P N P N in row A and N P N P in row B. The ring
# sides facing the core row and the tails carry no contacts of their own,
# since the rings drawn there share those lines.
proc loads {name} {
    global load_u load_y unit_pitch
    device sky130_fd_pr__res_xhigh_po_5p73 ${name}_a $load_u $load_y w 5.73 l 5.76 nx 8 vias 0 gbc 0
    device sky130_fd_pr__res_xhigh_po_5p73 ${name}_b $load_u -$load_y w 5.73 l 5.76 nx 8 vias 0 gtc 0 gbc 0
    for {set k 0} {$k < 8} {incr k} {
        set u [expr {$load_u + ($k - 3.5) * $unit_pitch}]
        set even [expr {$k % 2 == 0}]
        set y [track_y [expr {$even ? "P" : "N"}] upper]
        head_tap $u $y
        set y [track_y [expr {$even ? "N" : "P"}] lower]
        head_tap $u $y

        # Supply heads
        foreach row {1 -1} {
            set y [expr {$row * ($load_y + 3.88)}]
            foreach offset {-2.2 -1.1 0 1.1 2.2} {
                mcon [expr {$u + $offset}] $y
            }
        }
    }
    set left  [expr {$load_u - 3.5 * $unit_pitch - 2.865}]
    set right [expr {$load_u + 3.5 * $unit_pitch + 2.865}]
    hwire m1 $left $right [expr {$load_y + 3.88}] 0.8
    hwire m1 $left $right [expr {-$load_y - 3.88}] 0.8
}

proc output_tracks {} {
    global near_y far_y
    set end 52.3
    hwire m2 [p_link_u] $end $near_y 0.3
    hwire m2 1.1 $end $far_y 0.3
    hwire m2 1.1 $end -$near_y 0.3
    hwire m2 [p_link_u] $end -$far_y 0.3
}

# ------------------------------------------------------------------------------
# Tails
# ------------------------------------------------------------------------------

# Blocks of 14 or 7 of the diode's fingers, two rows of them. Neighbouring
# blocks share a ring line, which takes the contacts of one block only. A
# converter tail is a block of 14 over a block of 7, which sits at the inner
# end of its column.
proc tail_y {row} { return [expr {$::tail_top - ($row - 1) * $::tail_pitch_y}] }

proc tail_block {name column row nf link} {
    global tail_u tail_w tail_pad tail_pitch_y
    set u0 [expr {[lindex $tail_u [expr {$column - 1}]] - (14 - $nf) * 0.645}]
    set y0 [tail_y $row]
    set half [expr {$nf * 0.645}]
    set outer [expr {$column == 3 || $nf < 14}]
    device sky130_fd_pr__nfet_01v8 $name $u0 $y0 w $tail_w l 1 nf $nf \
        gtc [expr {$row == 1}] gbc 1 glc 1 grc $outer
    for {set k 0} {$k <= $nf} {incr k} {
        set u [expr {$u0 + $k * 1.29 - $half}]
        set sign [expr {$k % 2 ? 1 : -1}]
        via1 $u [expr {$y0 + $sign * 1.2}]
        via1 $u [expr {$y0 + $sign * 2.0}]
    }
    rect m2 [expr {$u0 - $half - 0.27}] [expr {$y0 + 1.0}] [expr {$u0 + $half + 0.27}] [expr {$y0 + 2.2}]
    rect m2 [expr {$u0 - $half - 0.57}] [expr {$y0 - 2.2}] [expr {$u0 + $half + 0.57}] [expr {$y0 - 1.0}]

    # One stack pair for each 7 fingers, 0.7 mA
    set count [expr {$nf / 7}]
    tail_stacks [expr {$link - 0.6 * ($count - 1)}] [expr {$y0 + 1.2}] $count
    tail_stacks [expr {[tail_vss_u $column] - 0.3 * ($count - 1)}] [expr {$y0 - 2.0}] $count

    # Ring ties on the source strap
    foreach sign {-1 1} {
        mcon [expr {$u0 + $sign * ($half + 0.57)}] [expr {$y0 - 1.2}]
        via1 [expr {$u0 + $sign * ($half + 0.57)}] [expr {$y0 - 1.2}]
    }

    # Gate straps, the lower one on to the next row's pads
    set top [expr {$row == 1 ? $y0 + $tail_pad + 0.23 : $y0 + $tail_pad}]
    set bottom [expr {$row == 2 ? $y0 - $tail_pad - 0.23 : $y0 - $tail_pitch_y + $tail_pad}]
    rect m1 [expr {$u0 - $half}] [expr {$y0 + $tail_pad}] [expr {$u0 + $half}] $top
    rect m1 [expr {$u0 - $half}] $bottom [expr {$u0 + $half}] [expr {$y0 - $tail_pad}]
}

# Stacks from a strap to a metal4 column, two rows of count
proc tail_stacks {u y count} {
    for {set n 0} {$n < $count} {incr n} {
        stack [expr {$u + 0.6 * $n}] $y 2 4
        stack [expr {$u + 0.6 * $n}] [expr {$y + 0.8}] 2 4
    }
    set right [expr {$u + 0.6 * ($count - 1) + 0.25}]
    foreach layer {m3 m4} {
        rect $layer [expr {$u - 0.25}] [expr {$y - 0.25}] $right [expr {$y + 1.05}]
    }
}

proc tail_vss_u {column} { return [expr {[lindex $::tail_u [expr {$column - 1}]] - 3.5}] }

proc tails {tag} {
    global conv_u
    for {set row 1} {$row <= 2} {incr row} {
        set nf [expr {$row == 1 ? 14 : 7}]
        tail_block xmtail_${tag}$row 1 $row 14 [tail_link_u]
        tail_block xmctail_${tag}0$row 2 $row $nf [lindex $conv_u 0]
        tail_block xmctail_${tag}1$row 3 $row $nf [lindex $conv_u 1]
    }

    # Drain links and source columns
    set bottom [expr {[tail_y 2] - 1.5}]
    vwire m4 [tail_link_u] $bottom -1.05 0.8
    rect m4 [expr {[tail_link_u] - 0.4}] -1.5 [expr {[tail_link_u] + 1.8}] 1.5
    foreach u $conv_u {
        rect m4 [expr {$u - 1.5}] [expr {[tail_y 2] - 2.5}] [expr {$u + 1.5}] $::strap_lo
    }
    foreach column {1 2 3} {
        vwire m4 [tail_vss_u $column] [expr {$bottom - 3.0}] [expr {[tail_y 1] - 0.8}] 1.0
    }

    # Core row ring ties, down to the first tail row's sources
    foreach u [list [expr {$::dh_u + 4.41}] [expr {[lindex $conv_u 0] + 3.45}] [expr {[lindex $conv_u 1] + 3.45}]] {
        mcon $u -2.0
        stack $u -2.0 1 4
        vwire m4 $u [expr {[tail_y 1] - 1.6}] -2.0 0.8
        stack $u [expr {[tail_y 1] - 1.6}] 2 4
    }
}

# ------------------------------------------------------------------------------
# Phase chains
# ------------------------------------------------------------------------------

# Buffer device: gate pads joined by a metal1 C on the side gate_side,
# drains and sources strapped at dy_d and dy_s. Returns the C's column.
proc small {kind name u y w nf gate_side dy_d dy_s} {
    device $kind $name $u $y w $w l 0.15 nf $nf
    set pmos [string match *pfet* $kind]
    set pad [expr {$w / 2.0 + ($pmos ? 0.205 : 0.16)}]
    set reach [expr {$nf * 0.24 + 0.47}]
    set first [expr {$u - ($nf - 1) * 0.24 - 0.145}]
    set last  [expr {$u + ($nf - 1) * 0.24 + 0.145}]
    set side_u [expr {$u + $gate_side * $reach}]
    foreach sign {1 -1} {
        set y1 [expr {$y + $sign * $pad}]
        set y2 [expr {$y + $sign * ($pad + 0.23)}]
        rect m1 [expr {min($first, $side_u - 0.16)}] $y1 [expr {max($last, $side_u + 0.16)}] $y2
    }
    rect m1 [expr {$side_u - 0.16}] [expr {$y - $pad - 0.23}] [expr {$side_u + 0.16}] [expr {$y + $pad + 0.23}]

    # Drains and sources
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set at [expr {$u + ($k - $nf / 2.0) * $::pitch}]
        if {$k % 2} { lappend drains $at } else { lappend sources $at }
    }
    foreach at $drains { via1 $at [expr {$y + $dy_d}] }
    foreach at $sources { via1 $at [expr {$y + $dy_s}] }
    if {[llength $drains] > 1} {
        hwire m2 [expr {[lindex $drains 0] - 0.16}] [expr {[lindex $drains end] + 0.16}] [expr {$y + $dy_d}] 0.32
    }
    hwire m2 [expr {[lindex $sources 0] - 0.16}] [expr {[lindex $sources end] + 0.16}] [expr {$y + $dy_s}] 0.32

    # Ring tie
    set tie [expr {$u - $gate_side * ($nf * 0.24 + 0.57)}]
    mcon $tie [expr {$y + $dy_s}]
    via1 $tie [expr {$y + $dy_s}]
    hwire m2 [expr {min($tie, [lindex $sources 0])}] [expr {max($tie, [lindex $sources end])}] [expr {$y + $dy_s}] 0.32
    return $side_u
}

# Chain rows
set row1_y 19.65
set row2_y 29.04
set row3_y 39.43
set chain_top 45.2

# Converter mirror, drain stripes A B B A (A diode side)
proc mirror_pair {name u} {
    global row1_y
    device sky130_fd_pr__pfet_01v8 $name $u $row1_y w 6 l 0.15 nf 8
    set order {A B B A}
    for {set k 0} {$k <= 8} {incr k} {
        set at [expr {$u + ($k - 4) * $::pitch}]
        if {$k % 2 == 0} {
            set dy -1.6
        } elseif {[lindex $order [expr {$k / 2}]] eq "A"} {
            set dy 1.6
        } else {
            set dy 0.3
        }
        via1_pair $at [expr {$row1_y + $dy - 0.2}] [expr {$row1_y + $dy + 0.2}]
    }
    hwire m2 [expr {$u - 2.56}] [expr {$u + 2.0}] [expr {$row1_y + 1.6}] 0.72
    hwire m2 [expr {$u - 2.85}] [expr {$u + 2.6}] [expr {$row1_y - 1.6}] 0.8

    # Gates
    foreach sign {1 -1} {
        set y1 [expr {$row1_y + $sign * 3.205}]
        set y2 [expr {$row1_y + $sign * 3.435}]
        rect m1 [expr {$u - 2.56}] $y1 [expr {$u + 1.825}] $y2
    }
    rect m1 [expr {$u - 2.56}] [expr {$row1_y - 3.435}] [expr {$u - 2.24}] [expr {$row1_y + 3.435}]
    via1 [expr {$u - 2.4}] [expr {$row1_y + 1.6}]

    # Ring tie
    set tie [expr {$u + 2.49}]
    mcon $tie [expr {$row1_y - 1.6}]
    via1 $tie [expr {$row1_y - 1.6}]
}

# Phase chain above its input pair. Its last device is the first ckpre
# inverter in the ck0 chain, and a copy of it in the other three.
proc chain {tag u} {
    global row1_y row2_y row3_y chain_top
    set mirror_u [expr {$u - 4.0}]
    set conv_u   [expr {$u + 1.2}]
    set mp_u     [expr {$u - 5.2}]
    set sq_u     [expr {$u + 0.3}]
    set pd_u     [expr {$u + 3.0}]
    set dr_u     [expr {$u + 7.2}]
    set slot_u   [expr {$u + 10.2}]

    # Converter mirror
    mirror_pair xmmirror_$tag $mp_u
    stacks [expr {$mirror_u - 0.6}] [expr {$row1_y + 1.6}] 2 4 3
    vwire m4 $mirror_u $::strap_hi [expr {$row1_y + 1.85}] 1.7
    set side_p [small sky130_fd_pr__pfet_01v8 xmsquarep_$tag $sq_u $row1_y 4 8 -1 1.3 -1.6]
    hwire m2 [expr {$mp_u - 0.7}] [expr {$conv_u + 0.8}] [expr {$row1_y + 0.3}] 0.72
    via1 $side_p [expr {$row1_y + 0.3}]
    stacks [expr {$conv_u - 0.6}] [expr {$row1_y + 0.3}] 2 4 3
    set side_n [small sky130_fd_pr__nfet_01v8 xmsquaren_$tag $sq_u $row2_y 3 2 1 0.8 -0.8]
    rect m1 [expr {min($side_n, $conv_u) - 0.16}] [expr {$row2_y - 0.16}] [expr {max($side_n, $conv_u) + 0.16}] [expr {$row2_y + 0.16}]
    stack $conv_u $row2_y 1 4
    vwire m4 $conv_u 0 [expr {$row1_y + 0.55}] 1.7
    vwire m4 $conv_u [expr {$row1_y + 0.55}] $row2_y 0.8

    # Predrive inverter
    set side_pn [small sky130_fd_pr__nfet_01v8 xmpredriven_$tag $pd_u $row2_y 6 2 -1 1.6 -0.8]
    set side_pp [small sky130_fd_pr__pfet_01v8 xmpredrivep_$tag $pd_u $row3_y 8 2 -1 1.6 -0.8]
    set square_u $side_pn
    hwire m2 [expr {$sq_u - 1.6}] $square_u [expr {$row1_y + 1.3}] 0.32
    hwire m2 $sq_u $square_u [expr {$row2_y + 0.8}] 0.32
    stack $square_u [expr {$row1_y + 1.3}] 2 3
    stack $square_u [expr {$row2_y + 0.8}] 2 3
    stack $square_u $row2_y 1 3
    stack $side_pp $row3_y 1 3
    vwire m3 $square_u [expr {$row1_y + 1.3}] $row3_y 0.4

    # Drive inverter
    set side_dn [small sky130_fd_pr__nfet_01v8 xmdriven_$tag $dr_u $row2_y 4 4 -1 1.2 -0.8]
    set side_dp [small sky130_fd_pr__pfet_01v8 xmdrivep_$tag $dr_u $row3_y 6 8 -1 1.6 -0.8]
    set predrive_u [expr {$pd_u + 1.45}]
    hwire m2 $pd_u $predrive_u [expr {$row2_y + 1.6}] 0.32
    hwire m2 $pd_u $predrive_u [expr {$row3_y + 1.6}] 0.32
    stack $predrive_u [expr {$row2_y + 1.6}] 2 3
    stack $predrive_u [expr {$row3_y + 1.6}] 2 3
    rect m1 $predrive_u [expr {$row2_y + 0.24}] $side_dn [expr {$row2_y + 0.56}]
    stack $predrive_u [expr {$row2_y + 0.4}] 1 3
    rect m1 $predrive_u [expr {$row3_y + 0.24}] $side_dp [expr {$row3_y + 0.56}]
    stack $predrive_u [expr {$row3_y + 0.4}] 1 3
    vwire m3 $predrive_u [expr {$row2_y + 0.4}] [expr {$row3_y + 1.6}] 0.4

    # Phase output
    stack $dr_u [expr {$row2_y + 1.2}] 2 4
    stack $dr_u [expr {$row3_y + 1.6}] 2 4
    vwire m4 $dr_u [expr {$row2_y + 1.2}] $chain_top 0.8

    # First ckpre inverter or its copy
    set side_sn [small sky130_fd_pr__nfet_01v8 xmslotn_$tag $slot_u $row2_y 1 1 -1 0.25 -0.25]
    set side_sp [small sky130_fd_pr__pfet_01v8 xmslotp_$tag $slot_u $row1_y 2 1 -1 0.4 -0.4]
    hwire m2 $dr_u $side_sn [expr {$row2_y + 1.2}] 0.32
    rect m1 [expr {$side_sn - 0.16}] $row2_y [expr {$side_sn + 0.16}] [expr {$row2_y + 1.36}]
    stack $side_sn [expr {$row2_y + 1.2}] 1 3
    stack $side_sp [expr {$row1_y + 0.6}] 1 3
    vwire m3 $side_sn [expr {$row1_y + 0.6}] [expr {$row2_y + 1.2}] 0.4
    set out_u [expr {$slot_u + 0.24}]
    stack $out_u [expr {$row2_y + 0.25}] 2 3
    stack $out_u [expr {$row1_y + 0.4}] 2 3
    vwire m3 $out_u [expr {$row1_y + 0.4}] [expr {$row2_y + 0.25}] 0.4

    # Supplies
    hwire m2 $mp_u $sq_u [expr {$row1_y - 1.6}] 0.32
    stacks [expr {$mp_u - 2.6}] [expr {$row1_y - 1.6}] 2 4 5
    via4 [expr {$mp_u - 0.6}] [expr {$row1_y - 1.6}]
    hwire m2 [expr {$slot_u + 0.8}] [expr {$slot_u + 1.26}] [expr {$row1_y - 0.4}] 0.32
    stack [expr {$slot_u + 1.1}] [expr {$row1_y - 0.4}] 2 5
    hwire m2 [expr {$sq_u - 1.05}] [expr {$slot_u + 0.97}] [expr {$row2_y - 0.8}] 0.32
    rect m2 [expr {$slot_u + 0.65}] [expr {$row2_y - 0.96}] [expr {$slot_u + 0.97}] [expr {$row2_y - 0.25}]
    stacks [expr {$u + 5.2}] [expr {$row2_y - 0.8}] 2 4 2
    via4 [expr {$u + 5.5}] [expr {$row2_y - 0.8}]
    hwire m2 [expr {$pd_u - 0.64}] [expr {$dr_u + 2.49}] [expr {$row3_y - 0.8}] 0.32
    stacks [expr {$u + 8.6}] [expr {$row3_y - 0.8}] 2 4 2
    via4 [expr {$u + 8.9}] [expr {$row3_y - 0.8}]

    # Wells
    rect nwell [expr {$mp_u - 2.755}] [expr {$row1_y - 4.095}] [expr {$slot_u + 1.075}] [expr {$row1_y + 4.095}]
    rect nwell [expr {$pd_u - 1.315}] [expr {$row3_y - 5.095}] [expr {$dr_u + 2.755}] [expr {$row3_y + 5.095}]
}

# ------------------------------------------------------------------------------
# Clock coupling
# ------------------------------------------------------------------------------

# The bottom plate strip of each cap lies on the feed of the nearer clock pair
set mim_u 7.3
set mim_y 23.2
set res_u 3.0
set res_y 32.5
set inbound_u 6.0

proc coupling {cap res} {
    global mim_u mim_y res_u res_y inbound_u chain_top
    device sky130_fd_pr__cap_mim_m3_1 $cap $mim_u $mim_y w 11.3 l 11.3
    device sky130_fd_pr__res_xhigh_po_0p69 $res $res_u $res_y w 0.69 l 1.6

    # Top plate
    vwire m4 $inbound_u $mim_y $chain_top 1.2

    # Rebias resistor
    stack $res_u [expr {$res_y - 1.8}] 1 3
    vwire m3 $res_u [expr {$mim_y + 5.7}] [expr {$res_y - 1.8}] 0.5
    stack $res_u [expr {$res_y + 1.8}] 1 2
    vwire m2 $res_u [expr {$res_y + 1.8}] 36.5 0.4
}

# ------------------------------------------------------------------------------
# One latch half
# ------------------------------------------------------------------------------

proc latch_half {tag xp_y xn_y} {
    global conv_u
    data_hold xmdh_$tag $xp_y $xn_y
    clock_pair xmck_$tag
    latch_straps
    output_links
    input_pair xmin_${tag}0 [lindex $conv_u 0] N P
    input_pair xmin_${tag}1 [lindex $conv_u 1] P N
    loads xrload_$tag
    output_tracks
    tails $tag
    chain ${tag}0 [lindex $conv_u 0]
    chain ${tag}1 [lindex $conv_u 1]
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

set side -1
latch_half i $ring1_y -$ring2_y
set side 1
latch_half q $ring2_y -$ring1_y

# Tail mirror diode, its drain on the right
set side 1
set diode_y [tail_y 1]
device sky130_fd_pr__nfet_01v8 xmdiode 0 $diode_y w $tail_w l 1 nf 1 glc 0 grc 0
rect m1 0.53 [expr {$diode_y + $tail_w / 2.0}] 0.76 [expr {$diode_y + $tail_pad + 0.23}]
via1 -0.645 [expr {$diode_y - 1.2}]
hwire m2 -2.3 2.3 [expr {$diode_y - 1.2}] 0.8

# Bias straps, one at each ring line of the tail grid
set grid_end [expr {[lindex $tail_u 2] + 9.03}]
foreach {y1 y2 reach} [list \
        [expr {[tail_y 1] + $tail_pad}] [expr {[tail_y 1] + $tail_pad + 0.23}] $grid_end \
        [expr {[tail_y 1] - $tail_pad}] [expr {[tail_y 2] + $tail_pad}] $grid_end \
        [expr {[tail_y 2] - $tail_pad - 0.23}] [expr {[tail_y 2] - $tail_pad}] [lindex $tail_u 2]] {
    rect m1 -$reach $y1 $reach $y2
}

# Clock coupling
set side -1
coupling xcclkp xrclkp
set side 1
coupling xcclkn xrclkn

# Clock feeds, the far ones on metal3 lines under the caps
set clkp_y 14.3
set clkn_y 15.15
foreach {sign near_top} {-1 28.99 1 28.99} {
    set side $sign
    foreach kind {A B} y_top [list $near_top $clkn_y] {
        set u [clock_feed_u $kind]
        vwire m4 $u -$ring2_y $y_top 0.8
        set level [expr {$kind eq "A" ? $ring1_y : $ring2_y}]
        stack $u $level 2 4
        stack $u -$level 2 4
    }
}

# The two lines swap heights on the centre line, so that each runs half its
# length next to the vdd rail of row A. clkp bridges over on metal4.
set side 1
hwire m3 -[clock_feed_u A] -0.6 $clkp_y 0.4
via3 -0.6 $clkp_y
vwire m4 -0.6 [expr {$clkp_y - 0.25}] [expr {$clkn_y + 0.25}] 0.5
hwire m4 -0.85 1.4 $clkn_y 0.5
via3 1.4 $clkn_y
hwire m3 1.4 [clock_feed_u B] $clkn_y 0.4
via3 -[clock_feed_u A] $clkp_y
via3 [clock_feed_u B] $clkn_y
hwire m3 -[clock_feed_u B] 0.6 $clkn_y 0.4
vwire m3 0.4 [expr {$clkp_y - 0.2}] [expr {$clkn_y + 0.2}] 0.4
hwire m3 0.2 [clock_feed_u A] $clkp_y 0.4
via3 [clock_feed_u A] $clkp_y
via3 -[clock_feed_u B] $clkn_y

# clkbias decap and divider
set decap_y 40.5
device sky130_fd_pr__nfet_01v8 xmclkdecap 0 $decap_y w 5 l 2 nf 4
rect m1 -4.0 [expr {$decap_y - 2.89}] 4.0 [expr {$decap_y - 2.66}]
via1 -1.145 [expr {$decap_y - 2.775}]
vwire m2 -1.145 36.5 [expr {$decap_y - 2.775}] 0.32
foreach k {0 1 2 3 4} {
    via1 [expr {($k - 2) * 2.29}] [expr {$decap_y - 1.0}]
}
hwire m2 -5.15 5.15 [expr {$decap_y - 1.0}] 0.5
mcon -5.15 [expr {$decap_y - 1.0}]
via1 -5.15 [expr {$decap_y - 1.0}]
stack 0 [expr {$decap_y - 1.0}] 2 4
vwire m4 0 29.8 [expr {$decap_y - 1.0}] 0.8
square via4 0 29.8 1.18
square m4 0 29.8 1.2
square m5 0 29.8 1.6

set bias_u 16.5
device sky130_fd_pr__res_xhigh_po_0p69 xrclktop -$bias_u 36.0 w 0.69 l 8.6
device sky130_fd_pr__res_xhigh_po_0p69 xrclkbot $bias_u 31.3 w 0.69 l 20
hwire m2 -$bias_u $bias_u 36.5 0.4
stack -$bias_u 30.7 1 2
vwire m2 -$bias_u 30.7 36.5 0.4
stack $bias_u 42.3 1 2
vwire m2 $bias_u 36.5 42.3 0.4
stack -$bias_u 41.3 1 4
vwire m4 -$bias_u [expr {$row3_y - 0.8}] 41.3 0.8
square via4 -$bias_u [expr {$row3_y - 0.8}] 1.18
square m4 -$bias_u [expr {$row3_y - 0.8}] 1.2
square m5 -$bias_u [expr {$row3_y - 0.8}] 1.6
stack $bias_u 20.3 1 4
vwire m4 $bias_u 20.3 [expr {$row2_y - 0.8}] 0.8
square via4 $bias_u [expr {$row2_y - 0.8}] 1.18
square m4 $bias_u [expr {$row2_y - 0.8}] 1.2
square m5 $bias_u [expr {$row2_y - 0.8}] 1.6

# Second ckpre inverter, beside the ck0 chain
set side -1
set pre_u 43.0
set out_u [expr {[lindex $conv_u 0] + 10.44}]
set gate_n [small sky130_fd_pr__nfet_01v8 xmckpren2 $pre_u $row2_y 4 1 -1 0.8 -0.8]
set gate_p [small sky130_fd_pr__pfet_01v8 xmckprep2 $pre_u $row3_y 4 2 -1 1.2 -0.8]
hwire m2 $out_u $gate_n [expr {$row2_y + 0.25}] 0.32
stack $gate_n [expr {$row2_y + 0.25}] 1 3
stack $gate_p $row3_y 1 3
vwire m3 $gate_n [expr {$row2_y + 0.25}] $row3_y 0.4
set pre_out [expr {$pre_u + 0.24}]
stack $pre_out [expr {$row2_y + 0.8}] 2 4
stack $pre_out [expr {$row3_y + 1.2}] 2 4
vwire m4 $pre_out [expr {$row2_y + 0.8}] $chain_top 0.8
hwire m2 [expr {$out_u + 0.4}] [expr {$pre_u + 0.81}] [expr {$row2_y - 0.8}] 0.32
stack [expr {$pre_u + 1.6}] [expr {$row3_y - 0.8}] 2 5
hwire m2 [expr {$pre_u + 0.81}] [expr {$pre_u + 1.76}] [expr {$row3_y - 0.8}] 0.32

# Cross wires between the halves
set side 1
hwire m2 -[gate_u $dh_u 16 4] 0.5 $ring1_y $track_w
via1 0.5 $ring1_y
vwire m1 -1.1 $ring2_y $far_y 0.26
via1 -1.1 $far_y
via1 -1.1 $ring2_y
hwire m2 -1.1 [gate_u $dh_u 16 4] $ring2_y $track_w

hwire m2 -0.5 [gate_u $dh_u 16 1] -$ring1_y $track_w
via1 -0.5 -$ring1_y
vwire m1 1.1 -$near_y -$ring2_y 0.26
via1 1.1 -$near_y
via1 1.1 -$ring2_y
hwire m2 -[gate_u $dh_u 16 1] 1.1 -$ring2_y $track_w

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# The kit's limits at 90 C are 2.8 mA/um on metal1 and metal2, 6.8 mA/um on
# metal3 and metal4, 10.17 mA/um on metal5 and 2.49 mA for each via4. At the
# slow corner the latch loads draw 5.6 mA and the converter mirrors 8.4 mA,
# and the buffers about 3.5 mA more on average into their loads.
set edge_vdd  62.7
set edge_vss  66.0
set cell_edge 67.5
set vss_y     -45.06
set vdd_y     [expr {$row1_y - 1.6}]

# Load heads, 1.4 mA a row
foreach sign {-1 1} {
    set side $sign
    foreach y {12.69 -12.69} {
        foreach u [expr {$y > 0 ? {4.0 9.0 22.0 36.0 40.0 47.6} : {4.0 7.0 15.0 25.0 37.0 41.0 45.0}}] {
            stack $u $y 1 5
        }
    }

    # Tail sources, 2.8 mA at most on a 1 um column and two via4
    foreach column {1 2 3} {
        set u [tail_vss_u $column]
        vwire m4 $u [expr {$vss_y - 0.8}] [expr {[tail_y 1] - 0.8}] 1.0
        via4 $u [expr {$vss_y + 0.8}]
        via4 $u [expr {$vss_y - 0.8}]
    }
}
set side 1

# vss rail, 16 mA on 3.4 um
hwire m5 -$cell_edge $cell_edge $vss_y 3.4

# vdd rail of the mirrors and square inverters, 10 mA on 3.4 um
hwire m5 -$cell_edge $cell_edge $vdd_y 3.4

# Load rails, 2.8 mA each
hwire m5 -$cell_edge $cell_edge 12.69 1.6
hwire m5 -$cell_edge $cell_edge -12.69 1.6

# Buffer rails, 3 mA each
hwire m5 -$cell_edge $cell_edge [expr {$row2_y - 0.8}] 1.6
hwire m5 -$cell_edge $cell_edge [expr {$row3_y - 0.8}] 1.6

# Edge columns, 3 um, carry the 9 mA of the rails fed through them. The vdd
# ports feed the mirror rail through four via4, and the others through two.
foreach sign {-1 1} {
    set side $sign
    vwire m4 $edge_vdd -13.49 [expr {$row3_y - 0.8 + 0.8}] 3.0
    vwire m4 $edge_vss [expr {$vss_y - 1.7}] [expr {$row2_y - 0.8 + 0.8}] 3.0
    foreach offset {-0.8 0.8} {
        foreach y [list -12.69 12.69 [expr {$row3_y - 0.8}] [expr {$vdd_y - 0.8}] [expr {$vdd_y + 0.8}]] {
            via4 [expr {$edge_vdd + $offset}] $y
        }
        foreach y [list [expr {$vss_y - 0.8}] [expr {$vss_y + 0.8}] [expr {$row2_y - 0.8}]] {
            via4 [expr {$edge_vss + $offset}] $y
        }
    }
}
set side 1

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

# Ports
set top [expr {$chain_top - 0.3}]
foreach {sign near far input} {-1 ck0 ck180 inp 1 ck90 ck270 inn} {
    set side $sign
    label_at $near m4 [expr {[lindex $conv_u 0] + 7.2}] $top
    label_at $far m4 [expr {[lindex $conv_u 1] + 7.2}] $top
    label_at $input m4 $inbound_u $top
}
set side -1
label_at ckpre m4 [expr {$pre_u + 0.24}] $top
rect m1 $grid_end [expr {[tail_y 1] + $tail_pad}] $cell_edge [expr {[tail_y 1] + $tail_pad + 0.23}]
label_at ibias m1 [expr {$cell_edge - 0.3}] [expr {[tail_y 1] + $tail_pad + 0.115}]
label_at vdd m5 [expr {$cell_edge - 0.4}] $vdd_y
label_at vss m5 [expr {$cell_edge - 0.4}] $vss_y

# Probed nets
foreach {sign p n near far} {-1 i_p i_n conv0 conv180 1 q_p q_n conv90 conv270} {
    set side $sign
    label_at $p m1 [p_link_u] 0
    label_at $n m1 [n_link_u] 0
    label_at $near m4 [expr {[lindex $conv_u 0] + 1.2}] 10.0
    label_at $far m4 [expr {[lindex $conv_u 1] + 1.2}] 10.0
}

set side 1
select top cell
gds write iqdiv.gds
quit -noprompt

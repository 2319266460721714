# SIZES
set finger_w   2.0     ;# input, cascode and replica fingers
set gate_l     0.15
set m1_w       240     ;# M1, M2 and M3 of each side
set m1_pieces  4       ;# per side, a multiple of 4
set mb_w       120     ;# MB and MBC
set mb_pieces  2
set mcr_w      6
set dummy_nf   4
set unit_cap   3.97    ;# Cex unit, cap_mim_m3_1
set sw_finger  15
set sw_nf      {1 2 4 8}
set rsg_l      9
set rpu_l      84      ;# drawn as a snake of seven legs
set pu_w       0.42
set pu_l       0.5
set rsn_w      5.73
set rsn_l      0.84
set csn_w      14.8    ;# source damping MIM across
set csn_l      23.6    ;# and along the side, 0.70 pF, grown down beside the bias decap
set rb_l       9
set rcas_l     6.9
set cbias_side 30
set ccas_side  30
set res_w      0.35
set pd_w       0.42    ;# mode detector pull-down
set pd_l       4
set rsense_l   0.51    ;# the kit's 0.5 um body fails Magic's xhrpoly width rule
set det_pw     0.84
set det_nw     0.42
set line_w     0.42    ;# cascode line switches

# GEOMETRY
set pitch   0.48      ;# finger pitch of the kit's nfet at L 0.15
set gap     2.6       ;# stripe to stripe between pieces
set hw      [expr {$finger_w / 2.0}]
set yM1     0.0
set yM3     12.2      ;# sense cascodes on the x node, M2 above them
set yM2     [expr {$yM3 + 2 * $hw + 1.3}]
set yMB     -4.6      ;# MB directly below the pair, across the tap strip
set pair_bar 1.17     ;# pair gate bars reach this far past the fingers, over three contact rows
set yMBC    [expr {$yMB - 2 * ($hw + 0.39) - 0.6}]

drc off
load lna_core -silent
units internal
snap internal
box values 0 0 0 0

# HELPERS
proc i {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] \
        [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}

# Metals from low to high over the region, each via shrunk inside it.
proc stack {x1 y1 x2 y2 low high} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    for {set m $low} {$m <= $high} {incr m} { rect m$m $xa $ya $xb $yb }
    for {set m $low} {$m < $high} {incr m} {
        set s [expr {$m == 4 ? 0.15 : 0.1}]
        rect via$m [expr {$xa+$s}] [expr {$ya+$s}] [expr {$xb-$s}] [expr {$yb-$s}]
    }
}

proc device {gencell args} {
    box values 0 0 0 0
    magic::gencell sky130::$gencell scratch {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}

proc place {cell x y {orient 0}} {
    box values [i $x] [i $y] [i $x] [i $y]
    if {$orient eq "0"} {
        return [getcell $cell child 0 0]
    }
    return [getcell $cell $orient child 0 0]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] \
        [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    label $name c $layer
    port make
}

# Net name without a port, so that a plain extraction names the net as the schematic does.
proc tag {name layer x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
}

# PIECES
# A row of nfet pieces of 2 um fingers. Each element is {kind nf}; xc is filled in.
proc row_place {elements} {
    set total 0.0
    foreach e $elements { set total [expr {$total + [lindex $e 1] * $::pitch}] }
    set total [expr {$total + ([llength $elements] - 1) * $::gap}]
    set x [expr {-$total / 2.0}]
    set out {}
    foreach e $elements {
        set w [expr {[lindex $e 1] * $::pitch}]
        lappend out [list {*}$e [expr {$x + $w / 2.0}]]
        set x [expr {$x + $w + $::gap}]
    }
    return $out
}

# Stripe k of a piece, counted from its outer end so that the right half mirrors the left.
proc stripe_x {nf xc k} {
    set kk [expr {$xc > 0 ? $nf - $k : $k}]
    return [expr {$xc + ($kk - $nf / 2.0) * $::pitch}]
}

# Draw one piece: the kit's device, poly bars joining every finger at both ends, m1 bars
# over the gate heads, and via1 from each stripe to the lower or upper m2 strap.
# The kit alternates the gate heads at L 0.15, so the poly bars give each finger a
# contact at both ends.
proc piece {nf xc yc low_parity {bars {}} {split 0} {bar_out 0.39}} {
    global hw pitch finger_w
    set cover {}
    if {$split ne "0"} {
        # m1 only on the half of each stripe that its strap needs, so that source and drain
        # m1 do not face each other along the finger (kit sources are the odd stripes)
        set cover [expr {$low_parity ? {viasrc +45 viadrn -45} : {viasrc -45 viadrn +45}}]
        # the pair's sources take m1 over the whole stripe, so no current runs along the li
        if {$split eq "source"} { set cover {viasrc 100 viadrn -45} }
    }
    set cell [nfet_cell $finger_w $nf $cover]
    place $cell $xc $yc [expr {$xc > 0 ? "h" : "0"}]
    set x0 [expr {$xc - $nf * $pitch / 2.0}]
    set xn [expr {$xc + $nf * $pitch / 2.0}]
    set f0 [expr {$x0 + $pitch / 2.0 - 0.165}]
    set fn [expr {$xn - $pitch / 2.0 + 0.165}]
    set rows [expr {max(1, int(floor(($bar_out - 0.44) / 0.36 + 1e-6)) + 1)}]
    foreach side {1 -1} {
        rect poly $f0 [expr {$yc + $side * ($hw + 0.11)}] $fn [expr {$yc + $side * ($hw + 0.44 + 0.36 * ($rows - 1))}]
    }
    if {$bars eq {}} { set bars [list [expr {$x0 - 1.0}] [expr {$xn + 1.0}]] }
    foreach side {1 -1} {
        rect m1 [lindex $bars 0] [expr {$yc + $side * ($hw + 0.16)}] \
            [lindex $bars 1] [expr {$yc + $side * ($hw + $bar_out)}]
    }

    # The kit contacts each finger at one end only, alternating. Every finger gets a contact at
    # both ends, the pair three rows of them, under one li bar a side.
    foreach side {1 -1} {
        rect li [expr {$x0 + 0.07}] [expr {$yc + $side * ($hw + 0.19)}] \
            [expr {$xn - 0.07}] [expr {$yc + $side * ($hw + 0.44 + 0.36 * ($rows - 1))}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$x0 + ($k + 0.5) * $pitch}]
        foreach side {1 -1} {
            for {set r 0} {$r < $rows} {incr r} {
                set ya [expr {$yc + $side * ($hw + 0.19 + 0.36 * $r)}]
                set yb [expr {$yc + $side * ($hw + 0.36 + 0.36 * $r)}]
                rect pc [expr {$x - 0.085}] $ya [expr {$x + 0.085}] $yb
                rect mcon [expr {$x - 0.085}] $ya [expr {$x + 0.085}] $yb
            }
        }
    }
    if {$low_parity < 0} { return [list $x0 $xn] }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [stripe_x $nf $xc $k]
        if {$k % 2 == $low_parity} {
            rect m1 [expr {$x - 0.13}] [expr {$yc - $hw + 0.18}] [expr {$x + 0.13}] [expr {$yc - 0.18}]
            rect via1 [expr {$x - 0.13}] [expr {$yc - $hw + 0.21}] [expr {$x + 0.13}] [expr {$yc - 0.21}]
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$yc + 0.18}] [expr {$x + 0.13}] [expr {$yc + $hw - 0.18}]
            rect via1 [expr {$x - 0.13}] [expr {$yc + 0.21}] [expr {$x + 0.13}] [expr {$yc + $hw - 0.21}]
        }
    }
    rect m2 [expr {$x0 - 0.18}] [expr {$yc - $hw + 0.1}] [expr {$xn + 0.18}] [expr {$yc - 0.15}]
    rect m2 [expr {$x0 - 0.18}] [expr {$yc + 0.15}] [expr {$xn + 0.18}] [expr {$yc + $hw - 0.1}]
    return [list $x0 $xn]
}

# Side straps close the m1 bars into a ring around the piece.
proc gate_ring {x0 xn yc {bar_out 0.39}} {
    global hw
    rect m1 [expr {$x0 - 1.0}] [expr {$yc - $hw - $bar_out}] [expr {$x0 - 0.42}] [expr {$yc + $hw + $bar_out}]
    rect m1 [expr {$xn + 0.42}] [expr {$yc - $hw - $bar_out}] [expr {$xn + 1.0}] [expr {$yc + $hw + $bar_out}]
}

# Dummies have gate, source and drain in one m1 block.
proc dummy {nf xc yc} {
    global hw
    lassign [piece $nf $xc $yc -1] x0 xn
    rect m1 [expr {$x0 - 0.9}] [expr {$yc - $hw - 0.39}] [expr {$xn + 0.9}] [expr {$yc + $hw + 0.39}]
    return [list $x0 $xn]
}

set nfet_cells [dict create]
proc nfet_cell {w nf cover} {
    global nfet_cells gate_l
    set key [list $w $nf $cover]
    if {![dict exists $nfet_cells $key]} {
        dict set nfet_cells $key [device sky130_fd_pr__nfet_01v8 w $w l $gate_l nf $nf guard 0 {*}$cover]
    }
    return [dict get $nfet_cells $key]
}

# Split nf fingers into n pieces, the larger ones outermost and mirrored.
proc split_fingers {nf n} {
    set base [expr {$nf / $n}]
    set extra [expr {$nf - $base * $n}]
    set left {}
    for {set k 0} {$k < $n / 2} {incr k} {
        lappend left [expr {$base + ($k < $extra / 2 ? 1 : 0)}]
    }
    set right [lreverse $left]
    if {$n % 2} { return [concat $left [expr {$base + $extra % 2}] $right] }
    if {$extra % 2} { lset right end [expr {[lindex $right end] + 1}] }
    return [concat $left $right]
}

# ROWS
set m1_nf  [expr {int(round($m1_w / $finger_w))}]
set m1_piece_nf [expr {$m1_nf / $m1_pieces}]
if {$m1_piece_nf * $m1_pieces != $m1_nf || $m1_pieces % 4} {
    error "M1 of $m1_nf fingers does not split into $m1_pieces equal pieces in ABBA groups"
}
# ABBA on the left, its mirror with p and n exchanged on the right, so that both centroids
# sit on the axis and the n half is the mirror image of the p half.
set pattern {}
for {set k 0} {$k < $m1_pieces} {incr k} {
    lappend pattern [expr {($k % 4 == 0 || $k % 4 == 3) ? "p" : "n"}]
}
foreach side [lreverse $pattern] { lappend pattern [expr {$side eq "p" ? "n" : "p"}] }

set pair_row [list [list dummy $dummy_nf]]
foreach side $pattern { lappend pair_row [list $side $m1_piece_nf] }
lappend pair_row [list dummy $dummy_nf]

set mb_split [split_fingers [expr {int(round($mb_w / $finger_w))}] $mb_pieces]
set mcr_nf   [expr {int(round($mcr_w / $finger_w))}]
set replica_row [list [list dummy $dummy_nf]]
foreach nf [lrange $mb_split 0 [expr {$mb_pieces / 2 - 1}]] { lappend replica_row [list mb $nf] }
lappend replica_row [list mid $mcr_nf]
foreach nf [lrange $mb_split [expr {$mb_pieces / 2}] end] { lappend replica_row [list mb $nf] }
lappend replica_row [list dummy $dummy_nf]

set pair_row    [row_place $pair_row]
set replica_row [row_place $replica_row]

# CHANNELS
# Two tracks per channel: near is next to the row that feeds it. The pair's sources climb to m5
# in the strip between the pair and MB, cross the replica rows on m5, and a piece bound for the
# far track drops to m3 at the jump to pass under the near track.
set src_strip [list [expr {$yM1 - $hw - 1.4}] [expr {$yM1 - 0.3}]]
set vss_bus   [list [expr {$yMBC - $hw - 0.42}] [expr {$yM1 - $hw - 1.85}]]
set src_jump  [list [expr {$yMBC - $hw - 2.52}] [expr {$yMBC - $hw - 0.92}]]
set s_width 3.0
set s_near [list [expr {[lindex $src_jump 0] - 1.6 - $s_width}] [expr {[lindex $src_jump 0] - 1.6}]]
set s_far  [list [expr {[lindex $s_near 0] - 1.6 - $s_width}] [expr {[lindex $s_near 0] - 1.6}]]
set g_width 2.7
set g_space 1.6
set g_near [list [expr {$yM1 + $hw + 0.79}] [expr {$yM1 + $hw + 0.79 + $g_width}]]
set g_far  [list [expr {$yM1 + $hw + 0.79 + $g_width + $g_space}] [expr {$yM1 + $hw + 0.79 + 2 * $g_width + $g_space}]]
set d_width 2.5
# x_p and x_n tie the columns' cascode nodes into one net per side, low enough that the x
# stripes up to M2 clear the far track
set x_near [list [expr {$yM3 - 3.0}] [expr {$yM3 - 2.4}]]
set x_far  [list [expr {$yM3 - 1.8}] [expr {$yM3 - 1.2}]]
set sense_band [list [expr {$yM3 + 0.2}] [expr {$yM3 + $hw + 0.2}]]
set d_near [list [expr {$yM2 + $hw + 0.79}] [expr {$yM2 + $hw + 3.29}]]
set d_far  [list [expr {$yM2 + $hw + 5.29}] [expr {$yM2 + $hw + 7.79}]]
set ibias_bus  [list [expr {[lindex $s_far 0] - 3.1}] [expr {[lindex $s_far 0] - 1.6}]]
set icas_bus   [list [expr {[lindex $ibias_bus 0] - 2.0}] [expr {[lindex $ibias_bus 0] - 0.5}]]

proc mid {range} { return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}] }

# The p net takes the near track on the left and the far one on the right, the n net the
# reverse, so the halves mirror. They cross once on the axis, n on the bridge layer.
proc twist {layer bridge near far width space via p_left p_right n_left n_right} {
    set lo [expr {min([lindex $near 0], [lindex $far 0])}]
    set hi [expr {max([lindex $near 1], [lindex $far 1])}]
    set a [expr {$width / 2.0}]
    set b [expr {$a + $space}]
    set c [expr {$b + $via}]
    rect $layer $p_left [lindex $near 0] $a [lindex $near 1]
    rect $layer -$a $lo $a $hi
    rect $layer -$a [lindex $far 0] $p_right [lindex $far 1]
    rect $layer $n_left [lindex $far 0] -$b [lindex $far 1]
    rect $layer $b [lindex $near 0] $n_right [lindex $near 1]
    set l [string index $layer end]
    set m [string index $bridge end]
    set low [expr {min($l, $m)}]; set high [expr {max($l, $m)}]
    rect $bridge -$c $lo $c $hi
    stack -$c [lindex $far 0] -$b [lindex $far 1] $low $high
    stack $b [lindex $near 0] $c [lindex $near 1] $low $high
    return $c
}

# The same twist on two adjacent metals, joined by via arrays along every segment.
proc twist_pair {upper lower bridge near far width space via p_left p_right n_left n_right} {
    twist $upper $bridge $near $far $width $space $via $p_left $p_right $n_left $n_right
    twist $lower $bridge $near $far $width $space $via $p_left $p_right $n_left $n_right
    set a [expr {$width / 2.0}]
    set b [expr {$a + $space}]
    set l [string index $lower end]; set u [string index $upper end]
    set lo [expr {min([lindex $near 0], [lindex $far 0])}]
    set hi [expr {max([lindex $near 1], [lindex $far 1])}]
    stack $p_left [lindex $near 0] $a [lindex $near 1] $l $u
    stack -$a $lo $a $hi $l $u
    stack -$a [lindex $far 0] $p_right [lindex $far 1] $l $u
    stack $n_left [lindex $far 0] -$b [lindex $far 1] $l $u
    stack $b [lindex $near 0] $n_right [lindex $near 1] $l $u
}

# The gate tracks run on m5 alone, since m4 lies nearer the substrate. The n net crosses under
# the p net on m4, which lies under p only across the width of p's jog. Between the pin and the
# other net's first piece each track takes both tracks' width and the space between them.
proc gate_twist {near far width space via p_left p_right n_left n_right pin} {
    set a [expr {$width / 2.0}]
    set b [expr {$a + $space}]
    set c [expr {$b + $via}]
    lassign $near n0 n1
    lassign $far f0 f1
    rect m5 $p_left $n0 $a $n1
    rect m5 -$a $n0 $a $f1
    rect m5 -$a $f0 $p_right $f1
    rect m5 $n_left $f0 -$b $f1
    rect m5 $b $n0 $n_right $n1
    rect m5 -$pin $n0 [expr {$n_left - $space}] $f1
    rect m5 [expr {$p_right + $space}] $n0 $pin $f1
    rect m4 -$c $n1 -$a $f1
    rect m4 -$a $n1 $a $f0
    rect m4 $a $n0 $c $f0
    stack -$c $f0 -$b $f1 4 5
    stack $b $n0 $c $n1 4 5
}

# Span of a piece that keeps clear of the crossing on the axis.
proc clear_of {x0 xn keep} {
    if {$xn <= 0} { return [list $x0 [expr {min($xn, -$keep)}]] }
    return [list [expr {max($x0, $keep)}] $xn]
}

# Track that a piece of the pair row drops to.
proc track_of {side xc near far} {
    if {($side eq "p") == ($xc < 0)} { return $near }
    return $far
}

# Stacks spread over a piece, kept clear of the crossing on the axis.
proc spread {x0 xn width count keep} {
    set out {}
    set step [expr {($xn - $x0 - $width) / max(1, $count - 1)}]
    for {set k 0} {$k < $count} {incr k} {
        set xa [expr {$x0 + $k * $step}]
        set xb [expr {$xa + $width}]
        if {abs($xa) < $keep || abs($xb) < $keep || ($xa < 0 && $xb > 0)} { continue }
        lappend out [list $xa $xb]
    }
    return $out
}

# PAIR ROWS
set s_keep [expr {$s_width / 2.0 + 3.0 + 1.6 + 0.5}]
set src_axis [expr {$s_width / 2.0 + 1.6}]    ;# m5 clear of the crossing's jog and the vss pin
set g_keep [expr {$g_width / 2.0 + $g_space + 1.6 + 0.3}]
set d_keep [expr {$d_width / 2.0 + 2.0 + 1.6 + 0.3}]
set pair_ends {}
foreach e $pair_row {
    lassign $e kind nf xc
    if {$kind eq "dummy"} {
        dummy $nf $xc $yM1
        dummy $nf $xc $yM3
        lassign [dummy $nf $xc $yM2] x0 xn
        lappend pair_ends [list $x0 $xn]
        continue
    }
    lassign [piece $nf $xc $yM1 1 {} source $pair_bar] x0 xn
    gate_ring $x0 $xn $yM1 $pair_bar

    # x: M1 drain strap to M3 source strap, in stripes so the gate tracks above see little of it
    set track [track_of $kind $xc $x_near $x_far]
    set x_spans [spread $x0 $xn 1.2 5 0]
    foreach span $x_spans {
        rect m2 [lindex $span 0] [expr {$yM1 + $hw - 0.2}] [lindex $span 1] [expr {$yM3 - $hw + 0.2}]
        if {$track eq $x_near} {
            stack [lindex $span 0] [lindex $track 0] [lindex $span 1] [lindex $track 1] 2 3
        }
    }
    if {$track eq $x_far} {
        stack [expr {$x0 + 0.3}] [lindex $track 0] [expr {$xn - 0.3}] [lindex $track 1] 2 3
    }

    # s: source strap down into the strip, up to m5, m5 over the replica rows to the track; for
    # the far track, m3 under the other side's track in stripes only
    set track [track_of $kind $xc $s_near $s_far]
    rect m2 [expr {$x0 - 0.18}] [expr {$yM1 - 0.15}] [expr {$xn + 0.18}] [lindex $src_strip 0]
    lassign [clear_of [expr {$x0 + 0.12}] [expr {$xn - 0.12}] $src_axis] xa xb
    stack $xa [lindex $src_strip 0] $xb [lindex $src_strip 1] 2 5
    if {$track eq $s_near} {
        rect m5 $xa [lindex $track 1] $xb [lindex $src_strip 1]
        lassign [clear_of $xa $xb $s_keep] xa xb
        stack $xa [expr {[lindex $track 0] + 0.3}] $xb [expr {[lindex $track 1] - 0.3}] 4 5
    } else {
        rect m5 $xa [lindex $src_jump 0] $xb [lindex $src_strip 1]
        stack $xa [lindex $src_jump 0] $xb [lindex $src_jump 1] 3 5
        foreach span [spread $x0 $xn 1.5 4 $s_keep] {
            rect m3 [lindex $span 0] [lindex $track 0] [lindex $span 1] [lindex $src_jump 0]
        }
        lassign [clear_of $xa $xb $s_keep] xa xb
        stack $xa [expr {[lindex $track 0] + 0.3}] $xb [expr {[lindex $track 1] - 0.3}] 3 5
    }

    # g: risers between the x stripes, from the top gate bar up to the gate track
    set track [track_of $kind $xc $g_near $g_far]
    set bar [list [expr {$yM1 + $hw + 0.16}] [expr {$yM1 + $hw + $pair_bar}]]
    foreach left [lrange $x_spans 0 end-1] right [lrange $x_spans 1 end] {
        set xr [expr {([lindex $left 1] + [lindex $right 0]) / 2.0}]
        set xa [expr {$xr - 0.8}]; set xb [expr {$xr + 0.8}]
        if {min(abs($xa), abs($xb)) < $g_keep} { continue }
        stack $xa [lindex $bar 0] $xb [lindex $bar 1] 1 3
        rect m3 $xa [lindex $bar 0] $xb [expr {[lindex $track 1] - 0.2}]
        stack $xa [expr {[lindex $track 0] + 0.2}] $xb [expr {[lindex $track 1] - 0.2}] 3 5
    }
}
set pair_left  [lindex $pair_ends 0]

# CASCODE ROWS
# M3 sits on the x node under M2, with its drains on an m4 band over its own row. The x stripes
# climb on m3 past that band to M2's source strap, narrow where they pass between the drain
# strap and the band.
set real [lrange $pair_row 1 end-1]
set cas_x0 [expr {[lindex $real 0 2] - [lindex $real 0 1] * $pitch / 2.0}]
set cas_xn [expr {-$cas_x0}]
set cas_bars [list [expr {$cas_x0 - 0.9}] [expr {$cas_xn + 0.9}]]
foreach e $real {
    lassign $e kind nf xc
    lassign [piece $nf $xc $yM3 0 $cas_bars 1] x0 xn
    set x_spans [spread $x0 $xn 0.6 5 0]
    foreach span $x_spans {
        lassign $span xa xb
        rect m3 $xa [expr {$yM3 - 0.85}] $xb [expr {$yM2 - 0.2}]
        stack $xa [expr {$yM3 - 0.85}] $xb [expr {$yM3 - 0.2}] 2 3
        stack $xa [expr {$yM2 - $hw + 0.15}] $xb [expr {$yM2 - 0.2}] 2 3
    }
    foreach left [lrange $x_spans 0 end-1] right [lrange $x_spans 1 end] {
        set xr [expr {([lindex $left 1] + [lindex $right 0]) / 2.0}]
        stack [expr {$xr - 0.5}] [lindex $sense_band 0] [expr {$xr + 0.5}] [expr {$yM3 + 0.85}] 2 4
    }

    lassign [piece $nf $xc $yM2 0 $cas_bars 1] x0 xn
    set track [track_of $kind $xc $d_near $d_far]
    rect m2 [expr {$x0 - 0.18}] [expr {$yM2 + 0.15}] [expr {$xn + 0.18}] [lindex $track 1]
    foreach span [spread $x0 $xn 1.0 5 $d_keep] {
        stack [lindex $span 0] [expr {[lindex $track 0] + 0.3}] \
            [lindex $span 1] [expr {[lindex $track 1] - 0.3}] 2 4
    }
}
gate_ring $cas_x0 $cas_xn $yM2
gate_ring $cas_x0 $cas_xn $yM3

# REPLICA ROWS
# MB has the row of ibias gates, MBC and MCR the row of icas gates below.
set rep_real [lrange $replica_row 1 end-1]
set mid_index [expr {[llength $rep_real] / 2}]
set rep_x0 [expr {[lindex $rep_real 0 2] - [lindex $rep_real 0 1] * $pitch / 2.0}]
set rep_xn [expr {-$rep_x0}]
set mid_e [lindex $rep_real $mid_index]
set mid_x0 [expr {[lindex $mid_e 2] - [lindex $mid_e 1] * $pitch / 2.0}]
set mid_xn [expr {-$mid_x0}]
set mb_bars_left  [list [expr {$rep_x0 - 0.9}] [expr {$mid_x0 - $gap + 0.9}]]
set mb_bars_right [list [expr {$mid_xn + $gap - 0.9}] [expr {$rep_xn + 0.9}]]
set mbc_bars [list [expr {$rep_x0 - 0.9}] [expr {$rep_xn + 0.9}]]
set replica_ends {}
set mbd_line [list [expr {$yMBC + 0.22}] [expr {$yMBC + $hw - 0.22}]]
set mb_x {}
set vss_x {}
foreach e $replica_row {
    lassign $e kind nf xc
    if {$kind eq "dummy"} {
        dummy $nf $xc $yMB
        lassign [dummy $nf $xc $yMBC] x0 xn
        lappend replica_ends [list $x0 $xn]
        continue
    }
    if {$kind eq "mid"} {
        # inner dummy above MCR, tied up to the vss plate
        lassign [dummy $nf $xc $yMB] x0 xn
        rect via1 [expr {$x0 - 0.1}] [expr {$yMB + 0.2}] [expr {$xn + 0.1}] [expr {$yMB + $hw}]
        rect m2 [expr {$x0 - 0.18}] [expr {$yMB + 0.15}] [expr {$xn + 0.18}] [expr {$yMB + $hw + 1.04}]
        stack $x0 [expr {$yMB + 0.2}] $xn [lindex $vss_bus 1] 2 3
        lappend vss_x $x0 $xn

        # MCR: drain on the icas gate bar above, source down to rcas
        lassign [piece $nf $xc $yMBC 1 $mbc_bars] x0 xn
        rect m1 [expr {$x0 - 0.1}] [expr {$yMBC + $hw + 0.16}] [expr {$xn + 0.1}] [expr {$yMBC + $hw + 0.52}]
        rect m2 [expr {$x0 - 0.18}] [expr {$yMBC + 0.15}] [expr {$xn + 0.18}] [expr {$yMBC + $hw + 0.6}]
        rect via1 [expr {$x0 - 0.05}] [expr {$yMBC + $hw + 0.2}] [expr {$xn + 0.05}] [expr {$yMBC + $hw + 0.48}]
        set mcr_source [list [expr {$x0 - 0.18}] [expr {$xn + 0.18}]]
        rect m2 [lindex $mcr_source 0] [expr {$yMBC - 0.15}] [lindex $mcr_source 1] [expr {[lindex $icas_bus 0] - 1.0}]
        continue
    }
    set bars [expr {$xc < 0 ? $mb_bars_left : $mb_bars_right}]
    lassign [piece $nf $xc $yMB 1 $bars] x0 xn
    piece $nf $xc $yMBC 0 $mbc_bars

    # vss: MB up into the plate
    rect m2 [expr {$x0 - 0.18}] [expr {$yMB + 0.15}] [expr {$xn + 0.18}] [expr {$yMB + $hw + 1.04}]
    stack $x0 [expr {$yMB + 0.2}] $xn [lindex $vss_bus 1] 2 3
    lappend vss_x $x0 $xn

    # mbd: MB drain to MBC source, one line over the MBC sources
    rect m2 [expr {$x0 - 0.18}] [expr {$yMBC + 0.15}] [expr {$xn + 0.18}] [expr {$yMB - 0.15}]
    stack [expr {$x0 + 0.3}] [lindex $mbd_line 0] [expr {$xn - 0.3}] [lindex $mbd_line 1] 2 3
    lappend mb_x $x0 $xn

    # ibias from MBC, in stripes, since they cross the source tracks
    foreach span [spread $x0 $xn 1.0 [expr {max(2, $nf / 6)}] 0] {
        rect m2 [lindex $span 0] [lindex $ibias_bus 0] [lindex $span 1] [expr {$yMBC - 0.15}]
        stack [lindex $span 0] [expr {[lindex $ibias_bus 0] + 0.2}] \
            [lindex $span 1] [expr {[lindex $ibias_bus 1] - 0.2}] 2 4
    }
}
gate_ring $rep_x0 $rep_xn $yMB
rect m3 [tcl::mathfunc::min {*}$mb_x] [lindex $mbd_line 0] [tcl::mathfunc::max {*}$mb_x] [lindex $mbd_line 1]
tag mbd m3 [expr {[tcl::mathfunc::min {*}$mb_x] + 0.3}] [mid $mbd_line]
gate_ring $rep_x0 $rep_xn $yMBC

# VSS PLATE
# MB and the inner dummy return to the vss pin on the axis through an m3 plate over their row
# and an m4 plate joined to the band that ties the ring to the pin.
set vss_band [list [lindex $vss_bus 0] [expr {$yMB - 2.0}]]
set mid_plate [list [expr {[tcl::mathfunc::min {*}$vss_x] - 0.18}] [expr {[tcl::mathfunc::max {*}$vss_x] + 0.18}]]
rect m3 [lindex $mid_plate 0] [expr {$yMB + 0.2}] [lindex $mid_plate 1] [lindex $vss_bus 1]
stack [lindex $mid_plate 0] [expr {$yMB + 0.2}] [lindex $mid_plate 1] [lindex $vss_bus 1] 3 4
rect m4 [lindex $mid_plate 0] [lindex $vss_band 0] [lindex $mid_plate 1] [lindex $vss_bus 1]
set vss_pin [list [expr {[lindex $s_near 1] + 1.6}] [lindex $vss_bus 1]]
stack -1.5 [expr {[lindex $vss_band 1] + 0.4}] 1.5 [lindex $vss_bus 1] 4 5
stack -1.5 [lindex $vss_pin 0] 1.5 [lindex $vss_band 1] 4 5

# BIAS RISERS AND RING
# Per end, from the rows outward: the cas_sense riser (p end only) on m2, the ibias riser on m3,
# then on m2 icas at the p end and cas_use at the n end, then the ring. The cascode lines and
# the mode detector sit above the ring, under the vdd rail.
set row_end [expr {max(-[lindex $pair_left 0], -[lindex $replica_ends 0 0]) + 0.9}]
set cs_x    [list [expr {$row_end + 0.5}] [expr {$row_end + 1.1}]]
set rb_x    [list [expr {$row_end + 1.6}] [expr {$row_end + 2.2}]]
set rc_x    [list [expr {$row_end + 2.7}] [expr {$row_end + 3.3}]]
set sd_x    [list [expr {-$cas_x0 + 1.5}] [expr {-$cas_x0 + 3.5}]]   ;# sense_drain risers, over the dummies
set ring_x  [expr {$row_end + 4.1}]
set ring_lo [expr {[lindex $icas_bus 0] - 1.0}]
set ring_hi [expr {[lindex $d_far 1] + 1.0}]
set top_exit [expr {$ring_hi - 0.5}]

# mode detector rows over the ring: nfets with the pull-down, pfets, then the isense line on
# m4 and the m3 lines
set ring_top [expr {$ring_hi + 0.3}]
set yN   [expr {$ring_top + 1.8}]
set yP   [expr {$yN + 3.35}]
set isense_line [list [expr {$yP + 1.9}] [expr {$yP + 3.9}]]
set line_y {}
foreach k {0 1 2 3 4} { lappend line_y [expr {$yP + 4.5 + $k * 1.0}] }
lassign $line_y icas_y cas_sense_y cas_use_y use_mode_y sense_mode_y
set band_top [expr {$sense_mode_y + 0.5}]

# Substrate guard ring: the kit's tap ring, with m1 strapped over it.
proc tap_ring {xa ya xb yb} {
    set x1 [expr {min($xa,$xb)}]; set x2 [expr {max($xa,$xb)}]
    set y1 [expr {min($ya,$yb)}]; set y2 [expr {max($ya,$yb)}]
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    sky130::subconn_guard_draw
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect m1 [expr {$xa - 0.3}] [expr {$ya - 0.3}] [expr {$xb + 0.3}] [expr {$yb + 0.3}]
        rect mcon [expr {$xa + 0.4}] [expr {$ya - 0.085}] [expr {$xb - 0.4}] [expr {$yb + 0.085}]
    }
    foreach {xa ya xb yb} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect m1 [expr {$xa - 0.3}] [expr {$ya - 0.3}] [expr {$xb + 0.3}] [expr {$yb + 0.3}]
        rect mcon [expr {$xa - 0.085}] [expr {$ya + 0.4}] [expr {$xb + 0.085}] [expr {$yb - 0.4}]
    }
}
tap_ring -$ring_x $ring_lo $ring_x $ring_hi

# Tap strip above the MB row keeps every device of the pair within latch-up reach. It sits
# under the vss plate rather than next to the M1 gate bars.
set tap_y [expr {$yMB + $hw + 0.86}]
box values [i [expr {-$ring_x + 0.6}]] [i [expr {$tap_y - 0.085}]] [i [expr {$ring_x - 0.6}]] [i [expr {$tap_y + 0.085}]]
sky130::subconn_draw
rect li -$ring_x [expr {$tap_y - 0.085}] $ring_x [expr {$tap_y + 0.085}]
rect m1 -$ring_x [expr {$tap_y - 0.2}] $ring_x [expr {$tap_y + 0.2}]
rect mcon [expr {-$ring_x + 0.8}] [expr {$tap_y - 0.085}] [expr {$ring_x - 0.8}] [expr {$tap_y + 0.085}]

proc span_at {sign range} {
    return [lsort -real [list [expr {$sign * [lindex $range 0]}] [expr {$sign * [lindex $range 1]}]]]
}

foreach sign {-1 1} {
    set rb [span_at $sign $rb_x]
    set rc [span_at $sign $rc_x]
    set cs [span_at $sign $cs_x]
    rect m3 [lindex $rb 0] [lindex $ibias_bus 0] [lindex $rb 1] $top_exit
    stack [lindex $rb 0] [expr {[lindex $ibias_bus 0] + 0.2}] [lindex $rb 1] [expr {[lindex $ibias_bus 1] - 0.2}] 3 4
    set line_top [expr {$sign < 0 ? $icas_y : $cas_use_y}]
    rect m2 [lindex $rc 0] [lindex $icas_bus 0] [lindex $rc 1] [expr {$line_top + 0.5}]
    stack [lindex $rc 0] [expr {[lindex $icas_bus 0] + 0.2}] [lindex $rc 1] [expr {[lindex $icas_bus 1] - 0.2}] 2 4
    stack [lindex $rc 0] $line_top [lindex $rc 1] [expr {$line_top + 0.5}] 2 3
    set ring_edge [expr {$sign * ($ring_x - 0.3)}]

    # jumpers from the outer gate straps of the rows to the risers
    if {$sign < 0} {
        set jumpers [list $yM3 $cas_x0 $cs  $yMBC $rep_x0 $rc  $yMB $rep_x0 $rb]
        rect m2 [lindex $cs 0] [expr {$yM3 - 0.3}] [lindex $cs 1] [expr {$cas_sense_y + 0.5}]
        stack [lindex $cs 0] $cas_sense_y [lindex $cs 1] [expr {$cas_sense_y + 0.5}] 2 3
    } else {
        set jumpers [list $yM2 $cas_x0 $rc  $yMB $rep_x0 $rb]
    }
    foreach {y x0 riser} $jumpers {
        set xs [expr {$sign * (-$x0 + 0.72)}]
        stack [expr {$xs - $sign * 0.2}] [expr {$y - 0.3}] [expr {$xs + $sign * 0.4}] [expr {$y + 0.3}] 1 2
        set far_edge [expr {$sign < 0 ? [lindex $riser 0] : [lindex $riser 1]}]
        rect m2 $xs [expr {$y - 0.3}] $far_edge [expr {$y + 0.3}]
    }
    stack [lindex $rb 0] [expr {$yMB - 0.3}] [lindex $rb 1] [expr {$yMB + 0.3}] 2 3

    # dummies tied to the ring on m1
    foreach {y ends} [list $yM1 $pair_left $yM3 $pair_left $yM2 $pair_left \
                          $yMB [lindex $replica_ends 0] $yMBC [lindex $replica_ends 0]] {
        set inner [expr {$sign * (-[lindex $ends 0] + 0.9)}]
        rect m1 $inner [expr {$y - 0.3}] $ring_edge [expr {$y + 0.3}]
    }

    # vss bus onto the ring
    stack [expr {$sign * ($ring_x - 0.3)}] [expr {[lindex $vss_bus 0] + 0.1}] \
        [expr {$sign * ($ring_x + 0.3)}] [expr {[lindex $vss_band 1] - 0.1}] 1 4

    # sense_drain up over the dummies to its resistor above the ring
    set sd [span_at $sign $sd_x]
    rect m4 [lindex $sd 0] [lindex $sense_band 0] [lindex $sd 1] [expr {[lindex $isense_line 0] - 0.525}]
}
rect m4 -$ring_x [lindex $vss_band 0] $ring_x [lindex $vss_band 1]
rect m4 -[lindex $rc_x 1] [lindex $icas_bus 0] 10.0 [lindex $icas_bus 1]
rect m4 [lindex $rb_x 1] [lindex $ibias_bus 0] -[lindex $rb_x 1] [lindex $ibias_bus 1]
rect m4 -[lindex $sd_x 1] [lindex $sense_band 0] [lindex $sd_x 1] [lindex $sense_band 1]
tag sense_drain m4 0 [mid $sense_band]

# TRACKS
set p_x {}; set n_x {}
foreach e $real {
    lassign $e kind nf xc
    set x0 [expr {$xc - $nf * $pitch / 2.0 - 0.18}]
    set xn [expr {$xc + $nf * $pitch / 2.0 + 0.18}]
    if {$kind eq "p"} { lappend p_x $x0 $xn } else { lappend n_x $x0 $xn }
}
set p_min [tcl::mathfunc::min {*}$p_x]; set p_max [tcl::mathfunc::max {*}$p_x]
set n_min [tcl::mathfunc::min {*}$n_x]; set n_max [tcl::mathfunc::max {*}$n_x]
twist m3 m4 $x_near $x_far 0.6 0.9 0.52 $p_min $p_max $n_min $n_max
tag x_p m3 [expr {$p_min + 0.3}] [mid $x_near]
tag x_n m3 [expr {$n_max - 0.3}] [mid $x_near]
twist m4 m5 $d_near $d_far $d_width 2.0 1.6 [expr {$p_min - 1.0}] $p_max $n_min [expr {$n_max + 1.0}]

# SIDE GEOMETRY
# Distances d from the axis; the p side is drawn at x = -d, the n side at x = +d.
set sw_hw       [expr {$sw_finger / 2.0}]
set yc_sw       -4.8
set sw_ring_in  [expr {$ring_x + 2.8}]
set s_stack     [list [expr {$sw_ring_in + 0.6}] [expr {$sw_ring_in + 2.2}]]
set s_strap     [list [expr {$yM1 - $hw - 3.4}] [expr {$yM1 - $hw - 1.4}]]
set sw_order    {3 2 1 0}
set sw_d        {}
set d [expr {$sw_ring_in + 3.4}]
foreach bit $sw_order {
    set nf [lindex $sw_nf $bit]
    dict set sw_d $bit [list $d [expr {$d + $nf * $pitch}]]
    set d [expr {$d + $nf * $pitch + 2.0}]
}
set sw_ring_out [expr {$d - 2.0 + 1.5}]
set sw_ring_lo  [expr {$yc_sw - $sw_hw - 0.99}]
set sw_ring_hi  4.2

set cap_half_x  [expr {$unit_cap / 2.0 + 0.93}]     ;# bottom plate of the kit's unit
set cap_half_y  [expr {$unit_cap / 2.0 + 0.2}]
set cap_pitch_x [expr {2 * $cap_half_x + 1.17}]   ;# capm to another net's m3 1.34 um
set cap_pitch_y [expr {$unit_cap + 1.58}]
set col_d {}
for {set c 3} {$c >= 0} {incr c -1} {
    lappend col_d [expr {$sw_ring_out + 0.7 + $cap_half_x + (3 - $c) * $cap_pitch_x}]
}
set col_d [lreverse $col_d]                            ;# column 0 is outermost
set row_y {}
for {set r 0} {$r < 4} {incr r} {
    lappend row_y [expr {[lindex $g_near 0] - 0.3 - $unit_cap / 2.0 - 0.14 - $r * $cap_pitch_y}]
}
set array_out [expr {[lindex $col_d 0] + $cap_half_x}]
set g_end     [expr {[lindex $col_d 0] + $unit_cap / 2.0 + 0.535}]
set y0 [lindex $row_y 0]
set strap_y [dict create \
    1 [list [expr {$y0 + 0.15}] [expr {$y0 + 0.75}]] \
    0 [list [expr {$y0 - 0.75}] [expr {$y0 - 0.15}]] \
    2 [list [expr {[lindex $row_y 1] - 0.3}] [expr {[lindex $row_y 1] + 0.3}]] \
    3 [list [expr {[lindex $row_y 2] - 0.3}] [expr {[lindex $row_y 2] + 0.3}]]]
set strap_col [dict create 1 1 0 2 2 3 3 3]
set vert_order {1 0 2 3}                               ;# inner to outer, so no strap crosses
set vert_d [dict create]
foreach bit $vert_order k {0 1 2 3} {
    dict set vert_d $bit [expr {$array_out + 0.6 + $k * 0.9}]
}
set edge_d [expr {$array_out + 0.6 + 4 * 0.9 + 1.6}]

set rpu_segment [expr {round(($rpu_l + 3.38) / 0.07) * 0.01}]   ;# Magic extracts the seven-leg snake 3.38 um short
set rpu_y    [expr {$sw_ring_hi + 1.2 + $rpu_segment / 2.0}]
set rpu_half [expr {$rpu_segment / 2.0}]
set rpu_d    [dict create]
foreach bit {0 1 2 3} { dict set rpu_d $bit [expr {[lindex $col_d 3] + 0.45 + $bit * 5.93}] }
set jog_y    [dict create 0 5.5 1 6.3 2 7.1 3 7.9]
set pu_y     [expr {$rpu_y + $rpu_half + 2.9}]
set mc_y     {}
set mc_base  [expr {max($pu_y + 1.9, $band_top + 1.0)}]
for {set k 0} {$k < 4} {incr k} { lappend mc_y [expr {$mc_base + $k * 0.9}] }
set vdd_rail [list [expr {[lindex $mc_y 3] + 0.9}] [expr {[lindex $mc_y 3] + 2.4}]]
set rs_y     [expr {$sw_ring_hi + 1.2 + $rsg_l / 2.0 + 2.08}]
set rb_d     [expr {$sw_ring_in + 1.7}]

set rsn_y    [expr {$sw_ring_lo - 3.7}]
set rsn_d    [expr {$sw_ring_in + 3.4}]
set csn_d    [expr {$ring_x + 1.55 + $csn_w / 2.0}]    ;# bottom plate 0.62 um outside the ring
set csn_y    [expr {$rsn_y - 2.5 - 1.05 - $csn_l / 2.0 - 0.2}]
set bias_cap_side [expr {max($cbias_side, $ccas_side)}]
set bias_cap_d [expr {$csn_d + $csn_w / 2.0 + 0.93 + 1.45 + $bias_cap_side / 2.0 + 0.73}]
set bias_line  [list [expr {[lindex $ibias_bus 0] - 0.1}] [lindex $ibias_bus 1]]
set bias_cap_y [expr {[lindex $bias_line 0] - 0.43 - $bias_cap_side / 2.0 - 0.2}]
set bottom_y [expr {$bias_cap_y - $bias_cap_side / 2.0 - 0.6}]

# TRACKS TO THE SIDES
twist_pair m5 m4 m3 $s_near $s_far $s_width 3.0 1.6 -[lindex $s_stack 1] $p_max $n_min [lindex $s_stack 1]
gate_twist $g_near $g_far $g_width $g_space 1.6 -$g_end $p_max $n_min $g_end [expr {$sw_ring_in + 1.0}]

# SIDE ARRAYS
proc X {d} { return [expr {$::sgn * $d}] }
proc drect {layer d1 y1 d2 y2} { rect $layer [X $d1] $y1 [X $d2] $y2 }
proc dstack {d1 y1 d2 y2 low high} { stack [X $d1] $y1 [X $d2] $y2 $low $high }
proc dplace {cell d y {flip 0}} {
    set mirror [expr {($::sgn > 0) != $flip}]
    return [place $cell [X $d] $y [expr {$mirror ? "h" : "0"}]]
}
proc lo {r} { return [lindex $r 0] }
proc hi {r} { return [lindex $r 1] }

# Terminal of a snake or bare resistor contact: li to m1 over the poly contact.
proc res_terminal {dc y1 y2} {
    drect mcon [expr {$dc - 0.095}] [expr {$y1 + 0.09}] [expr {$dc + 0.095}] [expr {$y2 - 0.09}]
    drect m1 [expr {$dc - 0.125}] [expr {$y1 + 0.03}] [expr {$dc + 0.125}] [expr {$y2 - 0.03}]
}

# Switch with m1 only on the part of each stripe that reaches its strap, which keeps the
# drain-to-source wiring capacitance of an off bit low. Kit sources are the odd stripes,
# counted from the outer end on either side.
proc switch_cell {bit} {
    global sw_nf sw_finger sw_hw yc_sw strap_y s_strap
    set nf [lindex $sw_nf $bit]
    set dy [dict get $strap_y $bit]
    set span [expr {$sw_finger - 0.12}]
    if {[lindex $dy 1] < [lindex $s_strap 0]} {
        set dcov +[expr {int(ceil(100.0 * ([lindex $dy 1] - $yc_sw + $sw_hw - 0.1) / $span))}]
        set scov -[expr {int(ceil(100.0 * ($yc_sw + $sw_hw - 0.1 - [lindex $s_strap 0]) / $span))}]
    } else {
        set dcov -[expr {int(ceil(100.0 * ($yc_sw + $sw_hw - 0.1 - [lindex $dy 0]) / $span))}]
        set scov +[expr {int(ceil(100.0 * ([lindex $s_strap 1] - $yc_sw + $sw_hw - 0.1) / $span))}]
    }
    return [nfet_cell $sw_finger $nf [list viasrc $dcov viadrn $scov]]
}
set unit_cell [device sky130_fd_pr__cap_mim_m3_1 w $unit_cap l $unit_cap]
set csn_cell  [device sky130_fd_pr__cap_mim_m3_1 w $csn_w l $csn_l]
set cbias_cell [device sky130_fd_pr__cap_mim_m3_1 w $cbias_side l $cbias_side]
set ccas_cell [device sky130_fd_pr__cap_mim_m3_1 w $ccas_side l $ccas_side]
set rsg_cell  [device sky130_fd_pr__res_high_po_0p35 w $res_w l $rsg_l guard 0]
set rb_cell   [device sky130_fd_pr__res_high_po_0p35 w $res_w l $rb_l guard 0]
set rpu_cell  [device sky130_fd_pr__res_high_po_0p35 w $res_w l $rpu_segment nx 7 snake 1 guard 0]
set rsn_cell  [device sky130_fd_pr__res_high_po_5p73 w $rsn_w l $rsn_l guard 0]
set pu_cell   [device sky130_fd_pr__pfet_01v8 w $pu_w l $pu_l guard 1]

proc side {sign} {
    global sw_d sw_nf sw_hw yc_sw sw_ring_in sw_ring_out sw_ring_lo sw_ring_hi s_stack s_strap
    global col_d row_y cap_half_x cap_half_y unit_cap strap_y strap_col vert_d g_near g_end
    global rpu_d rpu_y rpu_half jog_y pu_y mc_y vdd_rail rs_y rb_d rsg_l rb_l edge_d
    global rsn_d rsn_y csn_d csn_y csn_w csn_l bias_cap_d bias_cap_y bottom_y pitch ring_x
    global unit_cell csn_cell cbias_cell ccas_cell rsg_cell rb_cell rpu_cell rsn_cell pu_cell
    global rb_x rc_x ibias_bus icas_bus top_exit bias_cap_side
    set ::sgn $sign

    # SWITCHES
    tap_ring [X $sw_ring_in] $sw_ring_lo [X $sw_ring_out] $sw_ring_hi
    drect m1 $ring_x -8.3 $sw_ring_in -7.7
    set sw_center [dict create]
    foreach bit {0 1 2 3} {
        lassign [dict get $sw_d $bit] d0 dn
        set nf [lindex $sw_nf $bit]
        set dc [expr {($d0 + $dn) / 2.0}]
        dict set sw_center $bit $dc
        set xc [X $dc]
        dplace [switch_cell $bit] $dc $yc_sw
        set x0 [expr {$xc - $nf * $pitch / 2.0}]
        set xn [expr {$xc + $nf * $pitch / 2.0}]
        foreach s {1 -1} {
            rect poly [expr {$x0 + $pitch / 2.0 - 0.165}] [expr {$yc_sw + $s * ($sw_hw + 0.11)}] \
                [expr {$xn - $pitch / 2.0 + 0.165}] [expr {$yc_sw + $s * ($sw_hw + 0.44)}]
            rect m1 [expr {$x0 - 0.9}] [expr {$yc_sw + $s * ($sw_hw + 0.16)}] \
                [expr {$xn + 0.9}] [expr {$yc_sw + $s * ($sw_hw + 0.39)}]
        }
        foreach xs [list [expr {$x0 - 0.9}] [expr {$xn + 0.54}]] {
            rect m1 $xs [expr {$yc_sw - $sw_hw - 0.39}] [expr {$xs + 0.36}] [expr {$yc_sw + $sw_hw + 0.39}]
        }

        # drain stripes to the bit's strap, sources to the s strap
        set dy [dict get $strap_y $bit]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [stripe_x $nf $xc $k]
            set r [expr {$k % 2 ? $dy : $s_strap}]
            rect m1 [expr {$x - 0.13}] [expr {[lo $r] + 0.07}] [expr {$x + 0.13}] [expr {[hi $r] - 0.07}]
            rect via1 [expr {$x - 0.13}] [expr {[lo $r] + 0.1}] [expr {$x + 0.13}] [expr {[hi $r] - 0.1}]
        }
        set col [dict get $strap_col $bit]
        set unit_d [lindex $col_d $col]
        drect m2 [expr {$d0 - 0.18}] [lo $dy] [expr {[dict get $vert_d $bit] + 0.5}] [hi $dy]
        dstack [expr {$unit_d - 2.2}] [lo $dy] [expr {$unit_d - 1.45}] [hi $dy] 2 3

        # gate pad, up to the gate resistor
        drect m1 [expr {$dc - 0.25}] [expr {$yc_sw + $sw_hw + 0.16}] [expr {$dc + 0.25}] [expr {$yc_sw + $sw_hw + 0.8}]
        dstack [expr {$dc - 0.25}] [expr {$yc_sw + $sw_hw + 0.2}] [expr {$dc + 0.25}] [expr {$yc_sw + $sw_hw + 0.8}] 1 2
        set rs_lo [expr {$rs_y - $rsg_l / 2.0 - 2.08}]
        drect m2 [expr {$dc - 0.2}] [expr {$yc_sw + $sw_hw + 0.5}] [expr {$dc + 0.2}] [expr {$rs_lo + 0.8}]
    }

    # s strap: switch sources and the stack up to the source track
    set c3 [lindex $col_d 3]
    drect m2 [lo $s_stack] [lo $s_strap] $sw_ring_out [hi $s_strap]
    dstack [lo $s_stack] [lo $s_strap] [hi $s_stack] [hi $s_strap] 2 5
    set y0 [lindex $row_y 0]

    # CEX UNITS
    # fifteen units, the inner corner of the top row left empty
    foreach r {0 1 2 3} {
        foreach c {0 1 2 3} {
            if {$r == 0 && $c == 3} { continue }
            dplace $unit_cell [lindex $col_d $c] [lindex $row_y $r]
        }
    }
    set outer [expr {[lindex $col_d 0] + $cap_half_x}]
    set y1 [lindex $row_y 1]; set y2 [lindex $row_y 2]; set y3 [lindex $row_y 3]
    drect m3 [expr {[lindex $col_d 1] - $cap_half_x}] [expr {$y0 - $cap_half_y}] $outer [expr {$y0 + $cap_half_y}]
    drect m3 [expr {$c3 - $cap_half_x}] [expr {$y1 - $cap_half_y}] $outer [expr {$y1 + $cap_half_y}]
    drect m3 [expr {$c3 - $cap_half_x}] [expr {$y3 - $cap_half_y}] $outer [expr {$y2 + $cap_half_y}]

    # top plates: a narrow m4 strap per column into the gate bar, so that little of g
    # lies over bottom plates outside the capm
    foreach c {0 1 2 3} {
        set du [expr {[lindex $col_d $c] + 0.73}]
        drect m4 [expr {$du - 0.4}] $y3 [expr {$du + 0.4}] [lo $g_near]
        dstack [expr {$du - 0.8}] [lo $g_near] [expr {$du + 0.8}] [hi $g_near] 4 5
    }

    # PULL-UPS
    foreach bit {0 1 2 3} {
        set dv [dict get $vert_d $bit]
        set dy [dict get $strap_y $bit]
        set jy [dict get $jog_y $bit]
        drect m2 $dv [lo $dy] [expr {$dv + 0.5}] [expr {$jy + 0.5}]
        dstack $dv $jy [expr {$dv + 0.5}] [expr {$jy + 0.5}] 2 3
        set dr [dict get $rpu_d $bit]
        dplace $rpu_cell $dr $rpu_y
        set dt [expr {$dr + 2.49}]
        set tb [expr {$rpu_y - $rpu_half}]
        res_terminal $dt $tb [expr {$tb + 2.16}]
        res_terminal [expr {$dr - 2.49}] [expr {$rpu_y + $rpu_half - 2.16}] [expr {$rpu_y + $rpu_half}]
        drect m1 [expr {$dt - 0.125}] [expr {$tb + 0.5}] [expr {$dt + 0.125}] [expr {$jy + 0.5}]
        drect m3 [expr {$dt - 0.25}] $jy $dv [expr {$jy + 0.5}]
        dstack [expr {$dt - 0.25}] $jy [expr {$dt + 0.25}] [expr {$jy + 0.5}] 1 3

        # pfet above the snake: drain down, source and well up to vdd, gate up to mc
        set dp [expr {$dr - 2.49 - 0.395}]
        dplace $pu_cell $dp $pu_y
        set dd [expr {$dp + 0.395}]
        set ds [expr {$dp - 0.395}]
        foreach dx [list $dd $ds] {
            drect m1 [expr {$dx - 0.13}] [expr {$pu_y - 0.21}] [expr {$dx + 0.13}] [expr {$pu_y + 0.21}]
            drect via1 [expr {$dx - 0.13}] [expr {$pu_y - 0.13}] [expr {$dx + 0.13}] [expr {$pu_y + 0.13}]
        }
        set rt [expr {$rpu_y + $rpu_half}]
        drect m2 [expr {$dd - 0.13}] [expr {$rt - 1.2}] [expr {$dd + 0.13}] [expr {$pu_y + 0.23}]
        dstack [expr {$dd - 0.25}] [expr {$rt - 1.2}] [expr {$dd + 0.25}] [expr {$rt - 0.6}] 1 2
        drect m2 [expr {$ds - 0.13}] [expr {$pu_y - 0.23}] [expr {$ds + 0.13}] [hi $vdd_rail]
        dstack [expr {$ds - 0.3}] [lo $vdd_rail] [expr {$ds + 0.3}] [hi $vdd_rail] 2 4
        drect m1 [expr {$dp - 1.08}] [expr {$pu_y - 0.21}] [expr {$ds + 0.13}] [expr {$pu_y + 0.21}]
        drect m1 [expr {$dp - 1.08}] [expr {$pu_y - 0.36}] [expr {$dp - 0.85}] [expr {$pu_y + 0.36}]
        drect mcon [expr {$dp - 1.05}] [expr {$pu_y - 0.3}] [expr {$dp - 0.88}] [expr {$pu_y + 0.3}]
        set my [lindex $mc_y $bit]
        drect m1 [expr {$dp - 0.1}] [expr {$pu_y + 0.45}] [expr {$dp + 0.4}] [expr {$my + 0.5}]
        dstack [expr {$dp - 0.05}] $my [expr {$dp + 0.55}] [expr {$my + 0.5}] 1 3

        # gate resistor of the switch, up to mc
        set dc [dict get $sw_center $bit]
        dplace $rsg_cell $dc $rs_y
        set rs_lo [expr {$rs_y - $rsg_l / 2.0 - 2.08}]
        set rs_hi [expr {$rs_y + $rsg_l / 2.0 + 2.08}]
        dstack [expr {$dc - 0.25}] [expr {$rs_lo + 0.2}] [expr {$dc + 0.25}] [expr {$rs_lo + 0.8}] 1 2
        dstack [expr {$dc - 0.25}] [expr {$rs_hi - 0.8}] [expr {$dc + 0.25}] [expr {$rs_hi - 0.2}] 1 2
        drect m2 [expr {$dc - 0.2}] [expr {$rs_hi - 0.8}] [expr {$dc + 0.2}] [expr {$my + 0.5}]
        dstack [expr {$dc - 0.25}] $my [expr {$dc + 0.25}] [expr {$my + 0.5}] 2 3
    }

    # GATE BIAS RESISTOR
    dplace $rb_cell $rb_d $rs_y
    set rb_lo [expr {$rs_y - $rb_l / 2.0 - 2.08}]
    set rb_hi [expr {$rs_y + $rb_l / 2.0 + 2.08}]
    dstack [expr {$rb_d - 0.3}] [expr {$rb_lo + 0.2}] [expr {$rb_d + 0.3}] [expr {$rb_lo + 0.8}] 1 4
    drect m4 [expr {$rb_d - 0.3}] [hi $g_near] [expr {$rb_d + 0.3}] [expr {$rb_lo + 0.8}]
    dstack [expr {$sw_ring_in - 1.0}] [lo $g_near] [expr {$rb_d + 0.3}] [hi $g_near] 4 5
    dstack [expr {$rb_d - 0.3}] [expr {$rb_hi - 0.8}] [expr {$rb_d + 0.3}] [expr {$rb_hi - 0.2}] 1 3
    drect m3 [expr {$rb_d - 0.3}] [expr {$rb_hi - 0.8}] [expr {$rb_d + 0.3}] $top_exit
    drect m3 [lo $rb_x] [expr {$top_exit - 0.6}] [expr {$rb_d + 0.3}] $top_exit

    # SOURCE DAMPING
    dplace $rsn_cell $rsn_d $rsn_y
    drect m5 [lo $s_stack] [expr {$rsn_y + 0.5}] [hi $s_stack] [hi $s_strap]
    dstack [lo $s_stack] [expr {$rsn_y + 0.5}] [hi $s_stack] [expr {$rsn_y + 2.3}] 1 5
    dstack [lo $s_stack] [expr {$rsn_y - 2.3}] [hi $s_stack] [expr {$rsn_y - 0.5}] 1 4
    dplace $csn_cell $csn_d $csn_y
    drect m4 [lo $s_stack] [expr {$csn_y + $csn_l / 2.0 - 0.5}] [hi $s_stack] [expr {$rsn_y - 0.5}]
    set csn_in [expr {$csn_d - $csn_w / 2.0 - 0.93}]
    set ring_lo $::ring_lo
    drect m3 [expr {$ring_x - 0.3}] [expr {$ring_lo + 0.3}] $csn_in [expr {$csn_y + $csn_l / 2.0 - 1.9}]
    dstack [expr {$ring_x - 0.3}] [expr {$ring_lo + 0.3}] [expr {$ring_x + 0.3}] [expr {$csn_y + $csn_l / 2.0 - 1.9}] 1 3

    # BIAS DECAP: cbias on the p side, ccas on the n side, kit contact strip outward
    set cell [expr {$sign < 0 ? $cbias_cell : $ccas_cell}]
    dplace $cell $bias_cap_d $bias_cap_y 1
    set side_cap [expr {$sign < 0 ? $::cbias_side : $::ccas_side}]
    set plate_in [expr {$bias_cap_d - $side_cap / 2.0 - 0.535}]
    set bus [expr {$sign < 0 ? $ibias_bus : $icas_bus}]
    set riser [expr {$sign < 0 ? [hi $rb_x] : [hi $rc_x]}]
    set line $::bias_line
    dstack [expr {$riser - 1.6}] [lo $bus] $riser [hi $bus] 4 5
    drect m5 [expr {$riser - 1.6}] [lo $bus] $riser [hi $line]
    drect m5 [expr {$riser - 1.6}] [lo $line] [expr {$plate_in + 2.6}] [hi $line]

    # The kit's plate contact takes no via4 above it, so land beside the cap.
    dstack [expr {$plate_in + 1.0}] [lo $line] [expr {$plate_in + 2.6}] [hi $line] 4 5
    drect m4 [expr {$plate_in + 1.0}] [expr {$bias_cap_y + $side_cap / 2.0 - 0.5}] [expr {$plate_in + 2.6}] [hi $line]
    if {$sign < 0} {
        # cbias returns to vss through the bottom plate of csnp
        set csn_out [expr {$csn_d + $csn_w / 2.0 + 0.93}]
        drect m3 [expr {$csn_out - 0.1}] [expr {$csn_y - $csn_l / 2.0}] \
            [expr {$bias_cap_d - $side_cap / 2.0 - 0.83}] [expr {$bias_cap_y + $side_cap / 2.0}]
    } else {
        # ccas returns to vdd down the outer edge
        set strip [expr {$bias_cap_d + $side_cap / 2.0 + 0.43}]
        drect m4 [expr {$edge_d - 1.2}] [expr {$bias_cap_y - 1.0}] [expr {$edge_d - 0.2}] [hi $vdd_rail]
        drect m4 $strip [expr {$bias_cap_y - 1.0}] [expr {$edge_d - 0.2}] [expr {$bias_cap_y + 1.0}]
    }
}

side -1
side 1

# TOP LINES
foreach k {0 1 2 3} {
    set y [lindex $mc_y $k]
    rect m3 [expr {-$edge_d + 0.2}] $y [expr {$edge_d - 0.2}] [expr {$y + 0.5}]
}
rect m4 -$edge_d [lindex $vdd_rail 0] $edge_d [lindex $vdd_rail 1]

# d pins up through the top lines
foreach x0 [list [expr {$p_min - 1.0}] [expr {$n_max - 0.6}]] {
    stack $x0 [lindex $d_near 0] [expr {$x0 + 1.6}] [lindex $d_near 1] 4 5
    rect m5 $x0 [lindex $d_near 0] [expr {$x0 + 1.6}] [lindex $vdd_rail 1]
}

# SENSE RESISTORS
set rsense_cell [device sky130_fd_pr__res_high_po_5p73 w $rsn_w l $rsense_l guard 0]
set rsense_y [expr {[lindex $isense_line 0] - 0.225}]
foreach sign {-1 1} {
    set xc [expr {$sign * [mid $sd_x]}]
    place $rsense_cell $xc $rsense_y
    stack [expr {$xc - 2.7}] [expr {$rsense_y - 2.2}] [expr {$xc + 2.7}] [expr {$rsense_y - 0.3}] 1 4
    stack [expr {$xc - 2.7}] [expr {$rsense_y + 0.3}] [expr {$xc + 2.7}] [expr {$rsense_y + 2.2}] 1 4
}
set isense_end [expr {[mid $sd_x] + 2.7}]
rect m4 -$isense_end [lindex $isense_line 0] $isense_end [lindex $isense_line 1]

# PULL-DOWN
# The long nfet heads the detector's nfet row. Its gate is carried on m3 to the p end's ibias
# riser, which continues up over the ring.
set pd_cell [device sky130_fd_pr__nfet_01v8 w $pd_w l $pd_l nf 1 guard 1]
set det_x0 [expr {$cas_x0 + 3.0}]
set pd_x [expr {$det_x0 - 1.3}]
set pd_end [expr {$pd_l / 2.0 + 0.145}]
place $pd_cell $pd_x $yN

# source and guard to the ring
set guard_x [expr {$pd_x - $pd_l / 2.0 - 0.715}]
rect mcon [expr {$guard_x - 0.085}] [expr {$yN - 0.3}] [expr {$guard_x + 0.085}] [expr {$yN + 0.3}]
rect m1 [expr {$guard_x - 0.6}] [expr {$yN - 0.36}] [expr {$guard_x + 0.115}] [expr {$yN + 0.36}]
rect m1 [expr {$guard_x - 0.115}] [expr {$yN - 0.21}] [expr {$pd_x - $pd_end + 0.115}] [expr {$yN + 0.21}]
rect m1 [expr {$guard_x - 0.6}] [expr {$ring_top - 0.3}] [expr {$guard_x - 0.2}] [expr {$yN + 0.3}]

# drain up to the isense line
set pd_drain [expr {$pd_x + $pd_end}]
rect m1 [expr {$pd_drain - 0.13}] [expr {$yN - 0.21}] [expr {$pd_drain + 0.13}] [expr {$yN + 0.21}]
rect via1 [expr {$pd_drain - 0.13}] [expr {$yN - 0.13}] [expr {$pd_drain + 0.13}] [expr {$yN + 0.13}]
rect m2 [expr {$pd_drain - 0.15}] [expr {$yN - 0.2}] [expr {$pd_drain + 0.15}] [lindex $isense_line 1]
stack [expr {$pd_drain - 0.3}] [expr {[lindex $isense_line 0] + 0.2}] [expr {$pd_drain + 0.3}] [expr {[lindex $isense_line 1] - 0.2}] 2 4

# gate to the ibias riser
set pd_gate [list [expr {$yN - 0.97}] [expr {$yN - 0.37}]]
stack [expr {$pd_x - 0.5}] [lindex $pd_gate 0] [expr {$pd_x + 0.5}] [lindex $pd_gate 1] 1 3
rect m3 -[lindex $rb_x 1] [lindex $pd_gate 0] [expr {$pd_x + 0.5}] [lindex $pd_gate 1]
rect m3 -[lindex $rb_x 1] $top_exit -[lindex $rb_x 0] [lindex $pd_gate 1]

# CASCODE LINES AND DETECTOR
# Each column is a pfet over an nfet with gates and drains joined, like an inverter. The pass
# pfets take icas at their sources, the detector's pfets vdd. The lines run on m3 above.
set det_p   [device sky130_fd_pr__pfet_01v8 w $det_pw l $gate_l nf 1 guard 1]
set det_n   [device sky130_fd_pr__nfet_01v8 w $det_nw l $gate_l nf 1 guard 1]
set pass_p  [device sky130_fd_pr__pfet_01v8 w $line_w l $gate_l nf 1 guard 1]
set off_n   [device sky130_fd_pr__nfet_01v8 w $line_w l $gate_l nf 1 guard 1]

proc via_up {x y top} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.21}] [expr {$x + 0.13}] [expr {$y + 0.21}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$top + 0.5}]
}

# {pfet nfet source gate_line out_line} per column, source "vdd" or "icas"
set columns [list \
    [list $pass_p $off_n icas $use_mode_y $cas_sense_y] \
    [list $pass_p $off_n icas $sense_mode_y $cas_use_y] \
    [list $det_p $det_n vdd [lindex $isense_line 0] $use_mode_y] \
    [list $det_p $det_n vdd $use_mode_y $sense_mode_y]]
set col_x {}
set k 0
foreach column $columns {
    lassign $column pcell ncell source gate_y out_y
    set cx [expr {$det_x0 + 5.0 + $k * 4.5}]
    lappend col_x $cx
    incr k
    place $ncell $cx $yN
    place $pcell $cx $yP
    set pw [expr {$pcell eq $det_p ? $det_pw : $line_w}]
    set p_gate [expr {$yP - $pw / 2.0 - 0.32}]

    # nfet source and guard to the ring
    rect mcon [expr {$cx - 0.875}] [expr {$yN - 0.3}] [expr {$cx - 0.705}] [expr {$yN + 0.3}]
    rect m1 [expr {$cx - 1.4}] [expr {$yN - 0.36}] [expr {$cx - 0.645}] [expr {$yN + 0.36}]
    rect m1 [expr {$cx - 0.905}] [expr {$yN - 0.21}] [expr {$cx - 0.105}] [expr {$yN + 0.21}]
    rect m1 [expr {$cx - 1.4}] [expr {$ring_top - 0.3}] [expr {$cx - 1.0}] [expr {$yN + 0.3}]

    # pfet guard to vdd, and its source too in the detector
    rect mcon [expr {$cx - 0.875}] [expr {$yP - 0.3}] [expr {$cx - 0.705}] [expr {$yP + 0.3}]
    rect m1 [expr {$cx - 1.6}] [expr {$yP - 0.36}] [expr {$cx - 0.645}] [expr {$yP + 0.36}]
    rect via1 [expr {$cx - 1.53}] [expr {$yP - 0.13}] [expr {$cx - 1.27}] [expr {$yP + 0.13}]
    rect m2 [expr {$cx - 1.55}] [expr {$yP - 0.2}] [expr {$cx - 1.25}] [lindex $vdd_rail 1]
    stack [expr {$cx - 1.7}] [lindex $vdd_rail 0] [expr {$cx - 1.1}] [lindex $vdd_rail 1] 2 4
    if {$source eq "vdd"} {
        rect m1 [expr {$cx - 0.905}] [expr {$yP - 0.21}] [expr {$cx - 0.105}] [expr {$yP + 0.21}]
    } else {
        via_up [expr {$cx - 0.22}] $yP $icas_y
        stack [expr {$cx - 0.7}] $icas_y [expr {$cx - 0.1}] [expr {$icas_y + 0.5}] 2 3
    }

    # drains up to the output line
    via_up [expr {$cx + 0.22}] $yN $out_y
    via_up [expr {$cx + 0.22}] $yP $out_y
    stack [expr {$cx + 0.07}] $out_y [expr {$cx + 0.67}] [expr {$out_y + 0.5}] 2 3

    # gates joined, out to the right and up to the gate line
    set yg [expr {$yN + 1.55}]
    rect m1 [expr {$cx - 0.145}] [expr {$yN + 0.37}] [expr {$cx + 0.145}] $p_gate
    rect m1 [expr {$cx - 0.145}] [expr {$yg - 0.15}] [expr {$cx + 1.6}] [expr {$yg + 0.15}]
    rect via1 [expr {$cx + 1.27}] [expr {$yg - 0.13}] [expr {$cx + 1.53}] [expr {$yg + 0.13}]
    rect m2 [expr {$cx + 1.25}] [expr {$yg - 0.2}] [expr {$cx + 1.55}] [expr {$gate_y + 0.5}]

    # the far gate heads alone are under m1's minimum area
    rect m1 [expr {$cx - 0.145}] [expr {$yN - 0.68}] [expr {$cx + 0.145}] [expr {$yN - 0.37}]
    set p_head [expr {$yP + $pw / 2.0 + 0.205}]
    rect m1 [expr {$cx - 0.145}] $p_head [expr {$cx + 0.145}] [expr {$p_head + 0.31}]
    if {$gate_y eq [lindex $isense_line 0]} {
        stack [expr {$cx + 1.1}] [expr {$gate_y + 0.2}] [expr {$cx + 1.7}] [expr {$gate_y + 1.8}] 2 4
    } else {
        stack [expr {$cx + 1.1}] $gate_y [expr {$cx + 1.7}] [expr {$gate_y + 0.5}] 2 3
    }
}
lassign $col_x col_sense col_use col_det1 col_det2
set rc_out [expr {[lindex $rc_x 1]}]
rect m3 -$rc_out $icas_y [expr {$col_use - 0.1}] [expr {$icas_y + 0.5}]
rect m3 -[lindex $cs_x 1] $cas_sense_y [expr {$col_sense + 0.67}] [expr {$cas_sense_y + 0.5}]
rect m3 [expr {$col_use + 0.07}] $cas_use_y $rc_out [expr {$cas_use_y + 0.5}]
rect m3 [expr {$col_sense + 1.1}] $use_mode_y [expr {$col_det2 + 1.7}] [expr {$use_mode_y + 0.5}]
rect m3 [expr {$col_use + 1.1}] $sense_mode_y [expr {$col_det2 + 0.67}] [expr {$sense_mode_y + 0.5}]
tag cas_use m3 [expr {$col_use + 3.0}] [expr {$cas_use_y + 0.25}]
tag cas_sense m3 [expr {$col_sense - 3.0}] [expr {$cas_sense_y + 0.25}]
tag use_mode m3 [expr {$col_det2 + 1.4}] [expr {$use_mode_y + 0.25}]
tag sense_mode m3 [expr {$col_det2}] [expr {$sense_mode_y + 0.25}]

# CASCODE REPLICA RESISTOR
set rcas_y [expr {$ring_lo - 0.8 - $rcas_l / 2.0 - 2.08}]
set rcas_cell [device sky130_fd_pr__res_high_po_0p35 w $res_w l $rcas_l guard 0]
place $rcas_cell 0 $rcas_y
set rcas_top [expr {$rcas_y + $rcas_l / 2.0 - 0.08}]
set rcas_bot [expr {$rcas_y - $rcas_l / 2.0 + 0.08}]
rect m2 [lindex $mcr_source 0] [expr {[lindex $icas_bus 0] - 1.0}] [lindex $mcr_source 1] [expr {$rcas_top + 0.8}]
stack -0.25 [expr {$rcas_top + 0.2}] 0.25 [expr {$rcas_top + 0.8}] 1 2
set vss_x {14.0 16.0}
rect m1 -0.125 [expr {$rcas_bot - 1.4}] [lindex $vss_x 1] [expr {$rcas_bot - 0.6}]
rect m1 [lindex $vss_x 0] [expr {$ring_lo - 0.3}] [lindex $vss_x 1] $bottom_y

# PINS
foreach {side sign} {p -1 n 1} {
    set ::sgn $sign
    pin g_$side m5 [X [expr {$sw_ring_in - 1.0}]] [lindex $g_near 0] [X [expr {$sw_ring_in + 1.0}]] [lindex $g_near 1]
    pin s_$side m5 [X [lindex $s_stack 0]] [lindex $s_strap 0] [X [lindex $s_stack 1]] [lindex $s_strap 1]
}
pin d_p m5 [expr {$p_min - 1.0}] [expr {[lindex $vdd_rail 1] - 1.6}] [expr {$p_min + 0.6}] [lindex $vdd_rail 1]
pin d_n m5 [expr {$n_max - 0.6}] [expr {[lindex $vdd_rail 1] - 1.6}] [expr {$n_max + 1.0}] [lindex $vdd_rail 1]
foreach k {0 1 2 3} {
    set y [lindex $mc_y $k]
    pin mc$k m3 [expr {-$edge_d + 0.2}] $y [expr {-$edge_d + 2.2}] [expr {$y + 0.5}]
}
pin vdd m4 -1.0 [lindex $vdd_rail 0] 1.0 [lindex $vdd_rail 1]
pin vss m5 -1.5 [lindex $vss_pin 0] 1.5 [lindex $vss_pin 1]
stack -1.1 [lindex $isense_line 0] 1.1 [lindex $isense_line 1] 4 5
pin isense m5 -1.1 [lindex $isense_line 0] 1.1 [lindex $isense_line 1]
foreach {name bus x} [list ibias $ibias_bus -13.2 icas $icas_bus 9.2] {
    stack [expr {$x - 0.8}] [lindex $bus 0] [expr {$x + 0.8}] [lindex $bus 1] 4 5
    rect m5 [expr {$x - 0.8}] $bottom_y [expr {$x + 0.8}] [lindex $bus 1]
    pin $name m5 [expr {$x - 0.8}] $bottom_y [expr {$x + 0.8}] [expr {$bottom_y + 1.6}]
}

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/lna_core.gds
quit -noprompt

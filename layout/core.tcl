# core layout

# Every shape is given in um, with x = 0 on the axis of symmetry. The left half carries the
# clkp phase, clk_selp and the output cascodes, and the right half is its mirror image.

set out build/layout
file mkdir $out

gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load core -silent

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

proc cut {layer x y {dx 0.25} {dy 0.25}} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc pin {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc npn {name x y} {
    box 0 0 0 0
    getcell npn13G2 child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# grid
set pitch_x 7.4
set pitch_y 11.0
set y0 [expr {$pitch_y - 0.4}]
proc column {c} { return [expr {($c - 3.5) * $::pitch_x}] }
proc row_y {r} { return [expr {$::y0 + $r * $::pitch_y}] }

# Line offsets from a device origin: two collector lines above it, two base lines below it
# The two base lines are 1.0 um apart, because in a quad row they carry opposite clock phases.
array set line {
    c1_lo 1.6  c1_hi 3.8  c2_lo 4.2  c2_hi 6.4
    b1_lo -2.2 b1_hi -1.4 b2_lo -4.0 b2_hi -3.2
}
proc line_mid {y which} {
    return [expr {$y + ($::line(${which}_lo) + $::line(${which}_hi)) / 2.0}]
}
proc hline {layer y which x1 x2} {
    rect $layer $x1 [expr {$y + $::line(${which}_lo)}] $x2 [expr {$y + $::line(${which}_hi)}]
}

# Collector stub from the device's top bar to the centre of a collector line
proc collector {x y which {width 0.8}} {
    set top [line_mid $y $which]
    rect m1 [expr {$x - $width / 2}] [expr {$y + 1.02}] [expr {$x + $width / 2}] [expr {$top + 0.3}]
    cut via1 $x $top [expr {$width / 2}] 0.3
}

# Base stub from the device's bottom bar to the centre of a base line
proc base {x y which} {
    set bottom [line_mid $y $which]
    rect m1 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$y - 1.01}]
    cut via1 $x $bottom 0.2 0.2
}

# Emitter pad up to metal3
proc emitter {x y} {
    cut via2 $x $y 0.6 0.5
}

# selector quad
# Rows carry one TAS side each, in the order below, so that every switch of eight units has its
# centroid at the centre of the array. In each row the units alternate between the clk_selp
# switch (A) and the clk_seln switch (B), starting with A in even rows.
set quad_rows {i1n i1p i2p i2n i2n i2p i1p i1n}
array set switch {
    i1p,A {Q1 cas_op} i1p,B {Q2 cas_dp}
    i1n,A {Q3 cas_on} i1n,B {Q4 cas_dn}
    i2p,A {Q6 cas_dp} i2p,B {Q5 cas_op}
    i2n,A {Q8 cas_dn} i2n,B {Q7 cas_on}
}
set units {A B C D E F G H}
array set used {}

for {set r 0} {$r < 8} {incr r} {
    set y [row_y $r]
    set net [lindex $quad_rows $r]

    # clk_selp on the near base line in even rows, on the far one in odd rows
    if {$r % 2 == 0} {
        set base_line(A) b1; set base_line(B) b2
        set cas_line(A) c1; set cas_line(B) c2
    } else {
        set base_line(A) b2; set base_line(B) b1
        set cas_line(A) c2; set cas_line(B) c1
    }

    for {set c 0} {$c < 8} {incr c} {
        set x [column $c]
        set kind [expr {($c + $r) % 2 == 0 ? "A" : "B"}]
        lassign $switch($net,$kind) device collector_net
        if {![info exists used($device)]} { set used($device) 0 }
        npn X${device}[lindex $units $used($device)] $x $y
        incr used($device)
        collector $x $y $cas_line($kind)
        base $x $y $base_line($kind)
        emitter $x $y
    }

    # row lines: the output-side collector line runs left, the dummy side runs right
    set left_kind [expr {[string match cas_o* [lindex $switch($net,A) 1]] ? "A" : "B"}]
    set right_kind [expr {$left_kind eq "A" ? "B" : "A"}]
    set quad_left($r) $cas_line($left_kind)
    set quad_right($r) $cas_line($right_kind)
    hline m2 $y $cas_line($left_kind) -45.8 [expr {[column 7] + 0.5}]
    hline m2 $y $cas_line($right_kind) [expr {[column 0] - 0.5}] 45.8
    hline m2 $y $base_line(A) [expr {[column 0] - 0.5}] [expr {[column 7] + 0.5}]
    hline m2 $y $base_line(B) [expr {[column 0] - 0.5}] [expr {[column 7] + 0.5}]
    set clk_line(selp,$r) $base_line(A)
    set clk_line(seln,$r) $base_line(B)

    # emitter strip over the row
    rect m3 [expr {[column 0] - 2.6}] [expr {$y - 1.0}] [expr {[column 7] + 2.6}] [expr {$y + 1.3}]
}

# TAS inputs: metal5 stripes over the columns, tied to the emitter strips of their rows
set stripe_nets {i1n i1p i2p i2n i2n i2p i1p i1n}
set stripe_top [expr {[row_y 7] + 1.3}]
for {set c 0} {$c < 8} {incr c} {
    set x [column $c]
    set left [expr {$x - 2.6}]
    set right [expr {$x + 2.6}]
    # keep the centre stripes off the clock trees
    if {$c == 3} { set left -7.4; set right -2.9 }
    if {$c == 4} { set left 2.9; set right 7.4 }
    rect m5 $left 0 $right $stripe_top
    for {set r 0} {$r < 8} {incr r} {
        if {[lindex $quad_rows $r] ne [lindex $stripe_nets $c]} continue
        set y [row_y $r]
        rect m4 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
        cut via3 $x $y 0.5 0.5
        cut via4 $x $y 0.5 0.5
    }
}

# clock taps
# Each phase reaches the base lines of all eight rows through a three-level binary tree on
# metal4 in the centre of the array, so every base line is the same distance from its tap
# resistor. The clk_seln tree is the mirror image of the clk_selp tree.
set leaf_offset [expr {([line_mid 0 b1] - [line_mid 0 b2]) / 2.0}]
set leaf0 [expr {[row_y 0] + ([line_mid 0 b1] + [line_mid 0 b2]) / 2.0}]
set root [expr {$leaf0 + 3.5 * $pitch_y}]
foreach {phase sign} {selp -1 seln 1} {
    set x1 [expr {$sign * 0.6}]
    set x2 [expr {$sign * 1.5}]
    set x3 [expr {$sign * 2.4}]
    rect m4 [expr {$x1 - 0.3}] [expr {$root - 2 * $pitch_y - 0.3}] [expr {$x1 + 0.3}] [expr {$root + 2 * $pitch_y + 0.3}]
    foreach level1 {-2 2} {
        set y1 [expr {$root + $level1 * $pitch_y}]
        rect m4 $x1 [expr {$y1 - 0.3}] $x2 [expr {$y1 + 0.3}]
        rect m4 [expr {$x2 - 0.3}] [expr {$y1 - $pitch_y - 0.3}] [expr {$x2 + 0.3}] [expr {$y1 + $pitch_y + 0.3}]
        foreach level2 {-1 1} {
            set y2 [expr {$y1 + $level2 * $pitch_y}]
            rect m4 $x2 [expr {$y2 - 0.3}] $x3 [expr {$y2 + 0.3}]
            rect m4 [expr {$x3 - 0.3}] [expr {$y2 - 0.5 * $pitch_y - $leaf_offset}] [expr {$x3 + 0.3}] [expr {$y2 + 0.5 * $pitch_y + $leaf_offset}]
        }
    }
    for {set r 0} {$r < 8} {incr r} {
        set y [line_mid [row_y $r] $clk_line($phase,$r)]
        cut via3 $x3 $y 0.3 0.25
        cut via2 $x3 $y 0.3 0.25
    }
}

# tap resistors
box 0 0 0 0
magic::gencell sg13g2::rsil tap_template w 4 l 1 bar 0 guard 0
select cell tap_template
set rsil_cell [instance list celldef]
delete
set tap_y [expr {[row_y 7] + 9.0}]
foreach {name sign} {XRKP -1 XRKN 1} {
    set x [expr {$sign * 6.0}]
    box 0 0 0 0
    getcell $rsil_cell child 0 0 parent [format %.3fum $x] [format %.3fum $tap_y]
    identify $name
}

# Tap feeds: from the lower resistor terminal on metal5 down to the root of each tree
foreach {phase sign} {clk_selp -1 clk_seln 1} {
    set x [expr {$sign * 0.6}]
    set y [expr {$tap_y - 0.7}]
    rect m2 [expr {$sign * 5.0}] [expr {$y - 0.2}] [expr {$sign * 0.3}] [expr {$y + 0.2}]
    cut via2 $x $y 0.3 0.25
    cut via3 $x $y 0.3 0.25
    cut via4 $x $y 0.3 0.25
    rect m5 [expr {$x - 0.3}] $root [expr {$x + 0.3}] $y
    cut via4 $x $root 0.25 0.25
    pin $phase m5 $x [expr {$y - 1.0}]
}

# output and dummy cascodes
# Two units sit beside each quad row, on the same side as the row's collector line that they
# take, so the emitter current of a row stays local. Their collector line uses the free slot.
set cascode_columns {-37.5 -44.9}
array set cascode_unit {op 0 on 0 dp 0 dn 0}
array set cascode_name {cas_op {QOP outp} cas_on {QON outn} cas_dp {QDP dump_p} cas_dn {QDN dump_n}}
for {set r 0} {$r < 8} {incr r} {
    set y [row_y $r]
    set net [lindex $quad_rows $r]
    foreach sign {-1 1} side {left right} {
        set which [expr {$side eq "left" ? $quad_left($r) : $quad_right($r)}]
        set pattern [expr {$side eq "left" ? "cas_o*" : "cas_d*"}]
        foreach kind {A B} {
            set candidate [lindex $switch($net,$kind) 1]
            if {[string match $pattern $candidate]} { set cas_net $candidate }
        }
        lassign $cascode_name($cas_net) prefix out_net
        set free [expr {$which eq "c1" ? "c2" : "c1"}]
        foreach column $cascode_columns {
            set x [expr {$sign < 0 ? $column : -$column}]
            set key [string range $cas_net 4 end]
            npn X${prefix}[lindex $units $cascode_unit($key)] $x $y
            incr cascode_unit($key)
            collector $x $y $free 1.6
            base $x $y b1
            emitter $x $y
            rect m3 [expr {$x - 0.6}] [expr {$y - 0.5}] [expr {$x + 0.6}] [line_mid $y $which]
            cut via2 $x [line_mid $y $which] 0.6 0.3
        }

        # output line out to its bar, vcasc line over both units
        set out_x [expr {$sign * ([string match *p $out_net] ? 65.0 : 53.5)}]
        hline m2 $y $free [expr {$sign * 36.9}] [expr {$out_x - $sign * 0.5}]
        if {[string match *p $out_net]} {
            cut via2 $out_x [line_mid $y $free] 0.5 0.3
        } else {
            cut via2 $out_x [line_mid $y $free] 0.5 0.3
            cut via3 $out_x [line_mid $y $free] 0.5 0.3
        }
        hline m2 $y b1 [expr {$sign * 34.2}] [expr {$sign * 48.5}]
        set vx [expr {$sign * 41.2}]
        cut via2 $vx [line_mid $y b1] 0.4 0.3
        cut via3 $vx [line_mid $y b1] 0.4 0.3
        cut via4 $vx [line_mid $y b1] 0.4 0.3

        # collector line onto its metal4 trunk
        set trunk_x [expr {$sign * ([string match *p $cas_net] ? 31.0 : 33.0)}]
        cut via2 $trunk_x [line_mid $y $which] 0.4 0.3
        cut via3 $trunk_x [line_mid $y $which] 0.4 0.3
        lappend trunk_ys($cas_net) [line_mid $y $which]
    }
}

# Dummy cas_on line under the bottom row
# The far base line of every row but the bottom one lies beside a collector line of the row
# below. This line gives clk_seln in the bottom row the neighbour that clk_selp has in the top
# row, so that both phases carry the same coupling.
set y [expr {[row_y 0] - $pitch_y}]
hline m2 $y c2 -45.8 [expr {[column 7] + 0.5}]
cut via2 -33.0 [line_mid $y c2] 0.4 0.3
cut via3 -33.0 [line_mid $y c2] 0.4 0.3
lappend trunk_ys(cas_on) [line_mid $y c2]

# Trunks tie the rows of each collector net; they carry only the difference between rows
foreach {cas_net x} {cas_op -31.0 cas_on -33.0 cas_dp 31.0 cas_dn 33.0} {
    set ys [lsort -real $trunk_ys($cas_net)]
    rect m4 [expr {$x - 0.5}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.5}] [expr {[lindex $ys end] + 0.5}]
}

# output bars: outp and dump_p on metal3, outn and dump_n on metal4
set bar_top [expr {[row_y 7] + 7.0}]
foreach sign {-1 1} p_net {outp dump_p} n_net {outn dump_n} {
    rect m3 [expr {$sign * 60.5}] 0 [expr {$sign * 69.5}] $bar_top
    rect m4 [expr {$sign * 49.0}] 0 [expr {$sign * 58.0}] $bar_top
    pin $p_net m3 [expr {$sign * 65.0}] 0.5
    pin $n_net m4 [expr {$sign * 53.5}] 0.5
}

# vcasc: metal5 bars between the cascode columns, joined by a metal2 line at the bottom
set join_y [expr {[row_y 0] - $pitch_y + 2.9}]
rect m2 -41.6 [expr {$join_y - 0.5}] 41.6 [expr {$join_y + 0.5}]
foreach sign {-1 1} {
    set vx [expr {$sign * 41.2}]
    rect m5 [expr {$vx - 0.8}] [expr {$join_y - 0.5}] [expr {$vx + 0.8}] [expr {[line_mid [row_y 7] b1] + 0.5}]
    cut via2 $vx $join_y 0.4 0.3
    cut via3 $vx $join_y 0.4 0.3
    cut via4 $vx $join_y 0.4 0.3
}
pin vcasc m2 0 $join_y

# TAS input pins at the bottom of the stripes
foreach c {0 1 2 3} {
    pin [lindex $stripe_nets $c] m5 [expr {[column $c] - 1.0}] 0.5
}

# substrate tap
rect psc -1.0 1.0 1.0 2.5
pin gnd m1 0 1.75

# final emitter followers
# Four rows of six units per side. Both collector lines carry vcc across the full width.
set follower_y0 [expr {$tap_y + 5.5}]
set follower_rows 4
proc follower_column {c} { return [expr {($c - 5.5) * $::pitch_x}] }
array set follower_unit {P 0 N 0}
for {set k 0} {$k < $follower_rows} {incr k} {
    set y [expr {$follower_y0 + $k * $pitch_y}]
    for {set c 0} {$c < 12} {incr c} {
        set x [follower_column $c]
        set side [expr {$c < 6 ? "P" : "N"}]
        incr follower_unit($side)
        npn [format XQE%s%02d $side $follower_unit($side)] $x $y
        collector $x $y c2 1.6
        cut via1 $x [line_mid $y c1] 0.8 0.3
        base $x $y b1
        emitter $x $y
        cut via3 $x $y 0.6 0.5
    }
    hline m2 $y c1 -60.0 60.0
    hline m2 $y c2 -60.0 60.0
    foreach sign {-1 1} {
        hline m2 $y b1 [expr {$sign * 41.7}] [expr {$sign * 0.6}]
        cut via2 [expr {$sign * 1.0}] [line_mid $y b1] 0.4 0.3
        rect m3 [expr {$sign * 43.3}] [expr {$y - 1.0}] [expr {$sign * 2.0}] [expr {$y + 1.3}]
    }
}
set top [expr {$follower_y0 + ($follower_rows - 1) * $pitch_y + 7.0}]

# Follower bars and plates: vcc on metal2 at both sides, clkp and clkn on metal3 at the
# centre, and the follower emitters on one metal4 plate per side down to the tap resistor.
# Each plate is a comb of row strips on an 18 um spine, because metal4 wider than 30 um
# needs slits.
foreach sign {-1 1} clock {clkp clkn} sink {ef_sinkp ef_sinkn} {
    rect m2 [expr {$sign * 45.0}] [expr {$follower_y0 + 1.6}] [expr {$sign * 60.0}] $top
    rect m3 [expr {$sign * 0.6}] [line_mid $follower_y0 b1] [expr {$sign * 1.4}] $top
    rect m4 [expr {$sign * 2.0}] [expr {$tap_y + 0.3}] [expr {$sign * 20.0}] $top
    for {set k 0} {$k < $follower_rows} {incr k} {
        set y [expr {$follower_y0 + $k * $pitch_y}]
        rect m4 [expr {$sign * 20.0}] [expr {$y - 4.0}] [expr {$sign * 44.0}] [expr {$y + 5.0}]
    }
    foreach dx {-1.2 0 1.2} {
        set x [expr {$sign * 6.0 + $dx}]
        cut via2 $x [expr {$tap_y + 0.7}] 0.3 0.25
        cut via3 $x [expr {$tap_y + 0.7}] 0.3 0.25
    }
    pin $clock m3 [expr {$sign * 1.0}] [expr {$top - 0.5}]
    pin $sink m4 [expr {$sign * 11.0}] [expr {$top - 0.5}]
}
pin vcc m2 -52.5 [expr {$top - 0.5}]

# write
select top cell
gds write $out/core.gds
puts "core: [llength [cellname list children core]] cell kinds, size [box width] x [box height]"
quit -noprompt

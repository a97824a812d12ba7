# ===========================================================================
# lsdown.tcl  Level-down shifter layout generator
# ===========================================================================

source $::env(ROOT)/layout/common.tcl

set cell lsdown

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

proc size {key} {
    return [layout::size lsdown $key]
}

# A literal number, the name of a size, or a size over a finger count
proc value {item} {
    if {[string is double -strict $item]} {
        return $item
    }
    if {[regexp {^(\w+)/(\d+)$} $item -> key count]} {
        return [layout::grid [expr {[size $key] / double($count)}]]
    }
    return [size $item]
}

# Transistors outside the amplifier block by row, left to right: name,
# drain, gate, source, w, l
set row_n {
    mtc    VSS    tgt    VSS    tgtc_w tgtc_l
}

set row_p {
    mrh    rh     VSS    VDD    reph_w 0.35
}

# ---------------------------------------------------------------------------
# Amplifier and bias block
# ---------------------------------------------------------------------------

# Islands of shared diffusion by row, left to right: kit device, finger w,
# l, nets of the diffusion strips, and gates. A gate ~NET is a dummy tied
# off to the rail NET, which one of its strips carries too.
#   ma1 tgt, ma2 rs      input pair, ABBA
#   mk1-8, mb1, mt1      bias mirror, mk in halves about mb1 and mt1
#   mo5, mo6             output mirror, ABBA in half fingers
#   mb3, mb4             bias PMOS pair, ABBA
#   mo1-4, mp1, mp2      load mirrors in half fingers, mo3+mo4 (B), mo1+mo2
#                        (A), mp1 (C) and mp2 (D) as BBAA CDDC AABB
#   mbc                  decoupling of vb, beside the amplifier output
set amp_row_n {
    sky130_fd_pr__nfet_01v8_lvt unit_w  unit_l
        {VSS br vbp br vbp br VSS vbn VSS ta VSS br vbp br vbp br VSS}
        {~VSS vbn vbn vbn vbn ~VSS ~VSS vbn vbn ~VSS ~VSS vbn vbn vbn vbn ~VSS}
    sky130_fd_pr__nfet_01v8_lvt amp_w/2 amp_l
        {VSS d1 ta d2 ta d1 VSS}
        {~VSS tgt rs rs tgt ~VSS}
    sky130_fd_pr__nfet_01v8_lvt out_w/2 out_l
        {VSS dn VSS vb VSS dn VSS}
        {~VSS dn dn dn dn ~VSS}
    sky130_fd_pr__nfet_01v8_lvt 0.42    0.35
        {vbp VSS vb}
        {sense sense}
    sky130_fd_pr__nfet_01v8_lvt 1.0     0.35
        {VSS sense}
        {vbn}
}

set amp_row_p {
    sky130_fd_pr__pfet_01v8_lvt vbc_w/7 vbc_l
        {VDD VDD VDD VDD VDD VDD VDD VDD}
        {vb vb vb vb vb vb vb}
    sky130_fd_pr__pfet_01v8_lvt bias_wp/2 bias_lp
        {VDD vbn VDD vbp VDD vbn VDD}
        {~VDD vbp vbp vbp vbp ~VDD}
    sky130_fd_pr__pfet_01v8_lvt load_w/2 load_l
        {VDD VDD dn VDD vb VDD d1 VDD d2 VDD d1 VDD vb VDD dn VDD VDD}
        {~VDD d2 d2 d1 d1 ~VDD d1 d2 d2 d1 ~VDD d1 d1 d2 d2 ~VDD}
    sky130_fd_pr__pfet_01v8_lvt 0.42    start_l
        {VDD sense}
        {VSS}
}

# Nets that leave the block upwards through the P row, by the island they
# follow. The N row starts under the island after the first exits.
set amp_exits {
    0   {br tgt}
    3   {vbn rs vb}
}

# ---------------------------------------------------------------------------
# Drive block
# ---------------------------------------------------------------------------

# Logic strip, stages left to right in signal order. Each row is its
# diffusion read left to right (net, gate, net, ...), then the size of each
# device and the fingers it is split into. A gate of both rows at the same
# place is one poly line.
set stages {
    nor   {VDD in n1 g17 nor1}       nor_wp   1   {nor1 in VSS g17 nor1}                 nor_wn   1
    buf   {VDD nor1 g16 nor1 VDD}    buf_wp   2   {VSS nor1 g16 nor1 VSS}                buf_wn   2
    nand  {nand1 g16 VDD in nand1}   nand_wp  1   {VSS g16 na1 in nand1}                 nand_wn  1
    drv   {VDD nand1 g17}            drv_wp   1   {VSS nand1 g17}                        drv_wn   1
    out   {VDD g16 hd g16 VDD}       m16_w    2   {VSS g17 out g17 VSS g17 out g17 VSS}  m17_w    4
}

# Gate nets that run along the strip in metal1, tracks from the pad row down
set strip_tracks {g16 in g17}

# Matched banks, islands of shared diffusion left to right: kit device, w,
# l, nets of the diffusion strips, and gates. A gate =NET is a dummy, tied
# to the net it abuts.
set follower_row {
    sky130_fd_pr__nfet_03v3_nvt fol_w  fol_l  {out out hd out hd out hd out hd out} {=out vb vb vb vb vb vb vb vb}
    sky130_fd_pr__nfet_03v3_nvt fol_w  fol_l  {rh rh rs rs}                         {=rh vb =rs}
    sky130_fd_pr__nfet_03v3_nvt fol_w  fol_l  {out hd out hd out hd out hd out out} {vb vb vb vb vb vb vb vb =out}
}
set sink_row {
    sky130_fd_pr__nfet_01v8_lvt sink_w unit_l {VSS VSS out VSS out VSS out VSS out VSS} {=VSS vbn vbn vbn vbn vbn vbn vbn vbn}
    sky130_fd_pr__nfet_01v8_lvt sink_w unit_l {VSS VSS rs rs}                         {=VSS vbn =rs}
    sky130_fd_pr__nfet_01v8_lvt sink_w unit_l {VSS out VSS out VSS out VSS out VSS VSS} {vbn vbn vbn vbn vbn vbn vbn vbn =VSS}
}

# Nets that leave the drive block to the amplifier and bias, by lane
set lanes {vb vbn rs rh}

# Resistor chains, each resistor a kit device: name, upper node, lower node, l.
# The target divider (rt, rb) is res_xhigh_po, the bias resistor res_high_po.
set resistors {
    rt1     VDD    dt1    div_top_l
    rt2     dt2    dt1    div_top_l
    rt3     dt2    dt3    div_top_l
    rt4     dt4    dt3    div_top_l
    rt5     dt4    dt5    div_top_l
    rt6     dt6    dt5    div_top_l
    rt7     dt6    dt7    div_top_l
    rt8     dt8    dt7    div_top_l
    rt9     dt8    dt9    div_top_l
    rt10    dt10   dt9    div_top_l
    rt11    dt10   dt11   div_top_l
    rt12    dt12   dt11   div_top_l
    rt13    dt12   dt13   div_top_l
    rt14    dt14   dt13   div_top_l
    rt15    dt14   dt15   div_top_l
    rt16    dt16   dt15   div_top_l
    rt17    dt16   dt17   div_top_l
    rt18    dt18   dt17   div_top_l
    rt19    dt18   dt19   div_top_l
    rt20    dt20   dt19   div_top_l
    rt21    dt20   dt21   div_top_l
    rt22    dt22   dt21   div_top_l
    rt23    dt22   dt23   div_top_l
    rt24    tgt    dt23   div_top_l
    rb1     tgt    db1    div_bot_l
    rb2     db2    db1    div_bot_l
    rb3     db2    db3    div_bot_l
    rb4     db4    db3    div_bot_l
    rb5     db4    db5    div_bot_l
    rb6     db6    db5    div_bot_l
    rb7     db6    db7    div_bot_l
    rb8     db8    db7    div_bot_l
    rb9     db8    db9    div_bot_l
    rb10    db10   db9    div_bot_l
    rb11    db10   db11   div_bot_l
    rb12    db12   db11   div_bot_l
    rb13    db12   db13   div_bot_l
    rb14    db14   db13   div_bot_l
    rb15    db14   db15   div_bot_l
    rb16    db16   db15   div_bot_l
    rb17    db16   db17   div_bot_l
    rb18    db18   db17   div_bot_l
    rb19    db18   db19   div_bot_l
    rb20    db20   db19   div_bot_l
    rb21    db20   db21   div_bot_l
    rb22    db22   db21   div_bot_l
    rb23    db22   db23   div_bot_l
    rb24    VSS    db23   div_bot_l
    rr1     br     rr1    bias_r_l
    rr2     rr2    rr1    bias_r_l
    rr3     rr2    rr3    bias_r_l
    rr4     rr4    rr3    bias_r_l
    rr5     rr4    rr5    bias_r_l
    rr6     rr6    rr5    bias_r_l
    rr7     rr6    rr7    bias_r_l
    rr8     VSS    rr7    bias_r_l
}

# ---------------------------------------------------------------------------
# Rules of the floor plan, in um
# ---------------------------------------------------------------------------

set finger_max   3.0
set device_gap   0.7
set block_gap    3.0
set res_gap      0.5
set tap_gap      0.6
set tap_reach    1.0
set track_w      0.38
set track_space  0.34
set channel_edge 0.4
set rail_w       1.5
set out_w        1.0
set column_width 0.3
set column_space 0.5
set out_column_w 2.0
set via1_size    0.26
set via2_size    0.28

layout::begin $cell

# ---------------------------------------------------------------------------
# Device placement along x, every box bottom at y = 0
# ---------------------------------------------------------------------------

proc fingers {w} {
    return [expr {max(1, int(ceil($w / $::finger_max - 1e-6)))}]
}

# Record of a transistor: name, bbox, strips {net x y0 y1}, gate {net x0 x1 y0 y1}
proc transistor {device name drain gate source w l x y gates} {
    set nf [fingers $w]
    set wf [layout::grid [expr {double($w) / $nf}]]
    if {$gates eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set bbox [layout::device_at $device $name $x $y w $wf l $l nf $nf guard 0 {*}$contacts]
    lassign $bbox x0 y0 x1 y1

    # Source and drain strips, evenly spaced across the metal
    set metal [layout::probe m1 $x0 $y0 $x1 $y1]
    set m0 [expr {[lindex $metal 0] + 0.115}]
    set m1 [expr {[lindex $metal 2] - 0.115}]
    set pitch [expr {($m1 - $m0) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [layout::grid [expr {$m0 + $i * $pitch}]]
        set strip [layout::probe m1 [expr {$cx - 0.05}] $y0 [expr {$cx + 0.05}] $y1]
        if {$strip eq ""} {
            error "no strip metal at $cx in $name"
        }
        set net [expr {$i % 2 ? $drain : $source}]
        lappend strips [list $net $cx [lindex $strip 1] [lindex $strip 3]]
    }

    # Gate pads, joined later by one bar
    set first [layout::grid [expr {$m0 + $pitch / 2.0}]]
    set last  [layout::grid [expr {$m1 - $pitch / 2.0}]]
    set pad [layout::probe m1 [expr {$first - 0.05}] $y0 [expr {$first + 0.05}] $y1]
    if {$pad eq ""} {
        error "no gate pad metal in $name"
    }
    set bar [list $gate [expr {$first - 0.13}] [expr {$last + 0.13}] [lindex $pad 1] [lindex $pad 3]]
    return [list $name $bbox $strips $bar]
}

proc place_row {table device x y gates} {
    set records {}
    foreach {name drain gate source w l} $table {
        set record [transistor $device $name $drain $gate $source [value $w] [value $l] $x $y $gates]
        lappend records $record
        set x [expr {[lindex $record 1 2] + $::device_gap}]
    }
    return $records
}

# Record of a resistor: name, bbox, upper pin {net x y0 y1}, lower pin
proc resistor {name upper lower l x} {
    set kind sky130_fd_pr__res_high_po_0p35
    if {[string match {r[tb]*} $name]} {
        set kind sky130_fd_pr__res_xhigh_po_0p35
    }
    set bbox [layout::device_at $kind $name $x 0 l $l guard 0]
    lassign $bbox x0 y0 x1 y1
    set metal [layout::probe m1 $x0 $y0 $x1 $y1]
    set cx [layout::grid [expr {([lindex $metal 0] + [lindex $metal 2]) / 2.0}]]
    set mid [expr {($y0 + $y1) / 2.0}]
    set top [layout::probe m1 [lindex $metal 0] $mid [lindex $metal 2] $y1]
    set bottom [layout::probe m1 [lindex $metal 0] $y0 [lindex $metal 2] $mid]
    if {$top eq "" || $bottom eq ""} {
        error "no contact metal in $name"
    }
    return [list $name $bbox \
                [list $upper $cx [lindex $top 1] [lindex $top 3]] \
                [list $lower $cx [lindex $bottom 1] [lindex $bottom 3]]]
}

set x [expr {$tap_reach + 0.5}]
set records_r {}
foreach {name upper lower l} $resistors {
    set record [resistor $name $upper $lower [value $l] $x]
    lappend records_r $record
    set x [expr {[lindex $record 1 2] + $res_gap}]
}
set res_x1 [lindex $records_r end 1 2]

set x_block [expr {$res_x1 + $block_gap}]
# The P row waits well below the N row, so that probes see one device only
set records_p [place_row $row_p sky130_fd_pr__pfet_01v8_lvt $x_block -200 bottom]

set records_n [place_row $row_n sky130_fd_pr__nfet_01v8_lvt $x_block 0 top]

proc span {records} {
    set x0 1e9
    set x1 -1e9
    set h 0
    foreach record $records {
        lassign [lindex $record 1] bx0 by0 bx1 by1
        set x0 [expr {min($x0, $bx0)}]
        set x1 [expr {max($x1, $bx1)}]
        set h [expr {max($h, $by1 - $by0)}]
    }
    return [list $x0 $x1 $h]
}

lassign [span $records_r] r_x0 r_x1 r_h
lassign [span $records_n] n_x0 n_x1 n_h
lassign [span $records_p] p_x0 p_x1 p_h
set row_h $n_h

# ---------------------------------------------------------------------------
# Amplifier block geometry, x in the cell, y from the N row
# ---------------------------------------------------------------------------

set amp_gap      1.0
set amp_exit     0.8
set amp_track    0.45
set amp_track_w  0.23
set amp_clear    0.42
set amp_nb       0.2
set amp_long     4.0
set amp_riser_in 0.3

proc amp_pitch {l} {
    return [expr {$l + 0.29}]
}

proc amp_width {nf l} {
    return [expr {0.29 + $nf * [amp_pitch $l]}]
}

# Islands: device w l strips gates x, with room for exits after some
proc amp_islands {row x {rooms {}}} {
    set islands {}
    set index 0
    foreach {device w l strips gates} $row {
        set w [value $w]
        set l [value $l]
        set nf [llength $gates]
        if {[llength $strips] != $nf + 1} {
            error "amplifier island with $nf gates needs [expr {$nf + 1}] strips"
        }
        lappend islands [list $device $w $l $strips $gates $x]
        set x [expr {$x + [amp_width $nf $l] + $::amp_gap}]
        if {[dict exists $rooms $index]} {
            set x [expr {$x + [dict get $rooms $index]}]
        }
        incr index
    }
    return $islands
}

proc amp_end {islands} {
    lassign [lindex $islands end] device w l strips gates x
    return [expr {$x + [amp_width [llength $gates] $l]}]
}

set amp_x0 [layout::grid [expr {max($n_x1, $p_x1) + $block_gap}]]
set rooms {}
foreach {after nets} $amp_exits {
    dict set rooms $after [expr {[llength $nets] * $amp_exit + 0.2}]
}
set amp_p [amp_islands $amp_row_p $amp_x0 $rooms]
set amp_n [amp_islands $amp_row_n [lindex $amp_p [expr {[lindex $amp_exits 0] + 1}] 5]]
set amp_x1 [expr {max([amp_end $amp_n], [amp_end $amp_p] + [dict get $rooms [expr {[llength $amp_p] - 1}]])}]
set amp_centre [expr {($amp_x0 + $amp_x1) / 2.0}]

# Gate runs of an island: net, first gate, last gate, riser x. Gates of one
# net in a row, dummies aside, share one li1 bar. Where the gate is too
# short for a metal1 riser between the strips, the bar runs past the
# island's end to a riser there.
proc amp_runs {island} {
    lassign $island device w l strips gates x
    set pitch [amp_pitch $l]
    set runs {}
    set current {}
    set k 0
    foreach gate $gates {
        if {[string index $gate 0] ne "~"} {
            if {$current ne "" && [lindex $current 0] eq $gate} {
                lset current 2 $k
            } else {
                if {$current ne ""} {
                    lappend runs $current
                }
                set current [list $gate $k $k]
            }
        }
        incr k
    }
    if {$current ne ""} {
        lappend runs $current
    }
    set result {}
    foreach run $runs {
        lassign $run net first last
        if {$l >= $::amp_long} {
            # A long gate takes its riser at the end nearest the centre, so
            # that its track does not run half a gate further
            set r0 [expr {$x + 0.29 + $first * $pitch + $::amp_riser_in}]
            set r1 [expr {$x + 0.29 + $last * $pitch + $l - $::amp_riser_in}]
            set rx [expr {abs($r0 - $::amp_centre) <= abs($r1 - $::amp_centre) ? $r0 : $r1}]
        } elseif {$l >= 0.8} {
            set r0 [expr {$x + 0.29 + $first * $pitch + $l / 2.0}]
            set r1 [expr {$x + 0.29 + $last * $pitch + $l / 2.0}]
            set rx [expr {abs($r0 - $::amp_centre) <= abs($r1 - $::amp_centre) ? $r0 : $r1}]
        } else {
            if {$run ne [lindex $runs end]} {
                error "short gates of $net end inside an island"
            }
            set rx [expr {$x + [amp_width [llength $gates] $l] + 0.3}]
        }
        lappend result [list $net $first $last [layout::grid $rx]]
    }
    return $result
}

# Vertical metal1 of the block: net, x, side. N verticals rise from the N
# row to their track, P verticals fall from the P row or leave upwards.
set amp_verticals {}
set amp_rail_strips {}
foreach {side islands rail_net} [list n $amp_n VSS p $amp_p VDD] {
    foreach island $islands {
        lassign $island device w l strips gates x
        set k 0
        foreach net $strips {
            set sx [layout::grid [expr {$x + 0.145 + $k * [amp_pitch $l]}]]
            if {$net eq $rail_net} {
                lappend amp_rail_strips [list $side $sx]
            } else {
                lappend amp_verticals [list $net $sx $side strip]
            }
            incr k
        }
        foreach run [amp_runs $island] {
            lassign $run net first last rx
            lappend amp_verticals [list $net $rx $side riser]
        }
    }
}

# A P gate on VSS reaches down through the nearest VSS strip of the N row
foreach vertical $amp_verticals {
    lassign $vertical net vx side
    if {$net ne "VSS"} {
        continue
    }
    set best ""
    foreach rail_strip $amp_rail_strips {
        lassign $rail_strip rside sx
        if {$rside eq "n" && ($best eq "" || abs($sx - $vx) < abs($best - $vx))} {
            set best $sx
        }
    }
    lappend amp_verticals [list VSS $best n strip]
}

foreach {after nets} $amp_exits {
    set exit_x [amp_end [lrange $amp_p 0 $after]]
    set k 0
    foreach net $nets {
        lappend amp_verticals [list $net [layout::grid [expr {$exit_x + 0.4 + $k * $amp_exit}]] p exit]
        incr k
    }
}

# Track order: an N vertical must end below the track of any P vertical of
# another net that it would meet
set amp_nets {}
foreach vertical $amp_verticals {
    set net [lindex $vertical 0]
    if {$net ni $amp_nets} {
        lappend amp_nets $net
    }
}
set amp_below {}
foreach net $amp_nets {
    dict set amp_below $net {}
}
foreach lower $amp_verticals {
    lassign $lower net_a xa side_a
    if {$side_a ne "n"} {
        continue
    }
    foreach upper $amp_verticals {
        lassign $upper net_b xb side_b
        if {$side_b ne "p" || $net_a eq $net_b || abs($xa - $xb) >= $amp_clear} {
            continue
        }
        if {$net_a ni [dict get $amp_below $net_b]} {
            dict lappend amp_below $net_b $net_a
        }
    }
}
set amp_order {}
set left $amp_nets
while {[llength $left] > 0} {
    set ready ""
    foreach net $left {
        set free 1
        foreach other [dict get $amp_below $net] {
            if {$other ni $amp_order} {
                set free 0
            }
        }
        if {$free} {
            set ready $net
            break
        }
    }
    if {$ready eq ""} {
        error "amplifier tracks of $left block each other"
    }
    lappend amp_order $ready
    set left [lsearch -all -inline -not -exact $left $ready]
}

# Heights from the N row
set amp_n_top 0
foreach island $amp_n {
    set amp_n_top [expr {max($amp_n_top, $amp_nb + [lindex $island 1])}]
}
set amp_p_w 0
foreach island $amp_p {
    set amp_p_w [expr {max($amp_p_w, [lindex $island 1])}]
}
set amp_t0 [expr {$amp_n_top + 0.44 + 0.35 + $amp_track_w / 2.0}]
array set amp_track_y {}
set k 0
foreach net $amp_order {
    set amp_track_y($net) [layout::grid [expr {$amp_t0 + $k * $amp_track}]]
    incr k
}
set amp_pt [layout::grid [expr {$amp_t0 + ($k - 1) * $amp_track + $amp_track_w / 2.0 + 0.35 + 0.49 + $amp_p_w}]]
set amp_tap_y [expr {$amp_pt + 0.75}]
set amp_h [expr {$amp_tap_y + 0.17 + 0.45}]

# Track spans
array set amp_span {}
foreach vertical $amp_verticals {
    lassign $vertical net vx
    if {[info exists amp_span($net)]} {
        lassign $amp_span($net) s0 s1
        set amp_span($net) [list [expr {min($s0, $vx)}] [expr {max($s1, $vx)}]]
    } else {
        set amp_span($net) [list $vx $vx]
    }
}

# Tap strips, contact boxes relative to the row they serve
set tap_r [list p   [expr {$r_x0 - $tap_reach}] [expr {$r_x1 + $tap_reach}]]
set tap_n [list p   [expr {$n_x0 - $tap_reach}] [expr {$amp_x1 + $tap_reach}]]
set tap_p [list n   [expr {$p_x0 - $tap_reach}] [expr {$p_x1 + $tap_reach}]]

set devices_x1 [expr {$amp_x1 + $tap_reach}]

# ---------------------------------------------------------------------------
# Drive block geometry, in um from the block's lower left
# ---------------------------------------------------------------------------

# Rules of the hand-drawn strip
set contact       0.17
set gate_contact  0.1
set column_pitch  [expr {0.35 + $contact + 2 * $gate_contact}]
set diff_end      0.33
set stage_gap     0.3
set pad_space     0.24
set pad_rows      0.6
set tap_space     0.3
set track_pitch   0.6

# Rules of the banks
set island_gap_s  0.6
set island_gap_f  1.0
set lane_pitch    0.7
set lane_w        0.3

set drive_x [layout::grid [expr {$devices_x1 + 2.0}]]

proc finger_pitch {l} {
    return [expr {$l + 0.29}]
}

proc island_width {nf l} {
    return [expr {0.29 + $nf * [finger_pitch $l]}]
}

# Islands of a bank row: device w l strips gates x, islands spaced by gap
proc bank_islands {row x gap} {
    set islands {}
    foreach {device w l strips gates} $row {
        set nf [llength $gates]
        if {[llength $strips] != $nf + 1} {
            error "bank island with [llength $gates] gates needs [expr {$nf + 1}] strips"
        }
        lappend islands [list $device [value $w] [value $l] $strips $gates $x]
        set x [expr {$x + [island_width $nf [value $l]] + $gap}]
    }
    return $islands
}

proc island_centre {island} {
    lassign $island device w l strips gates x
    return [expr {$x + [island_width [llength $gates] $l] / 2.0}]
}

proc island_end {island} {
    lassign $island device w l strips gates x
    return [expr {$x + [island_width [llength $gates] $l]}]
}

set sink_x0   0.6
set islands_s [bank_islands $sink_row $sink_x0 $island_gap_s]
set islands_f [bank_islands $follower_row 0 $island_gap_f]

# The replica units stand one above the other at the centre of both banks
set middle [expr {[llength $islands_f] / 2}]
set shift [layout::grid [expr {[island_centre [lindex $islands_s $middle]] - [island_centre [lindex $islands_f $middle]]}]]
set islands_f [bank_islands $follower_row $shift $island_gap_f]
set sink_x1   [island_end [lindex $islands_s end]]
set follow_x0 [lindex $islands_f 0 5]
set follow_x1 [island_end [lindex $islands_f end]]
set block_x1  [layout::grid [expr {$sink_x1 + 0.4}]]

# Heights
set sink_y0   0.95
set sink_y1   [expr {$sink_y0 + [size sink_w]}]
set out_bus   [list [expr {$sink_y1 + 0.6}] [expr {$sink_y1 + 1.6}]]
set rs_bus    [list [expr {$sink_y1 + 1.8}] [expr {$sink_y1 + 2.1}]]
set tap_y     [expr {$sink_y1 + 1.85}]
set follow_y0 [expr {$tap_y + 1.0}]
set follow_y1 [expr {$follow_y0 + [size fol_w]}]
set rh_bus    [list [expr {$follow_y1 + 0.7}] [expr {$follow_y1 + 1.0}]]
set hd_bus    [list [expr {$follow_y1 + 1.3}] [expr {$follow_y1 + 2.1}]]

# Stages of the strip: name, x, P row and N row as {nets gates w}
proc row_parse {sequence w fingers} {
    set nets {}
    set gates {}
    foreach {net gate} $sequence {
        lappend nets $net
        if {$gate ne ""} {
            lappend gates $gate
        }
    }
    set finger [layout::grid [expr {[value $w] / double($fingers)}]]
    # The kit's lvt models are binned from 0.42 um, and a narrower finger
    # would only fail later in ngspice
    if {$finger < 0.42} {
        error "a finger of $w is $finger um wide, under the least width of 0.42 um"
    }
    return [list $nets $gates $finger]
}

set strip_x0 [expr {$sink_x0 + 0.5}]
set x $strip_x0
set strip_stages {}
set wp_max 0
set wn_max 0
foreach {name p wp fp n wn fn} $stages {
    set row_p_stage [row_parse $p $wp $fp]
    set row_n_stage [row_parse $n $wn $fn]
    set columns [expr {max([llength [lindex $row_p_stage 1]], [llength [lindex $row_n_stage 1]])}]
    lappend strip_stages [list $name $x $row_p_stage $row_n_stage]
    set wp_max [expr {max($wp_max, [lindex $row_p_stage 2])}]
    set wn_max [expr {max($wn_max, [lindex $row_n_stage 2])}]
    set x [expr {$x + 0.29 + $columns * $column_pitch + $stage_gap}]
}
set strip_x1 [expr {$x - $stage_gap}]

set strip_nb  [expr {$tap_y + 0.17 + $tap_space}]
set strip_gap [expr {max(1.3, 0.46 + ([llength $strip_tracks] - 1) * $track_pitch)}]
set strip_nt  [expr {$strip_nb + $wn_max}]
set strip_pb  [expr {$strip_nt + $strip_gap}]
set strip_pt  [expr {$strip_pb + $wp_max}]
set tapv_y    [expr {$strip_pt + $tap_space}]
set pad_upper [expr {$strip_pb - $pad_space - $contact}]
set pad_lower [expr {$pad_upper - $pad_rows}]
set block_h   [layout::grid [expr {max([lindex $hd_bus 1] + 0.5, $tapv_y + 0.62)}]]

if {$follow_x0 < $strip_x1 + 3.0} {
    error "follower bank overlaps the logic strip"
}
set hd_y [expr {([lindex $hd_bus 0] + [lindex $hd_bus 1]) / 2.0}]
if {$hd_y < $strip_pb + 0.4 || $hd_y > $strip_pt - 0.4} {
    error "header drain bus misses the header"
}

# Lanes of the nets that leave the block, then the output column. The
# follower gate leaves just past the follower bank, so that vb stays short
# and clear of the output bus and column.
set lane_x [dict create vb [layout::grid [expr {$follow_x1 + 1.0}]]]
set k 0
foreach net $lanes {
    if {$net eq "vb"} {
        continue
    }
    dict set lane_x $net [layout::grid [expr {$block_x1 + 0.6 + $k * $lane_pitch}]]
    incr k
}
set out_x0 [layout::grid [expr {$block_x1 + 0.6 + $k * $lane_pitch + 0.4}]]
set out_x [expr {$drive_x + $out_x0 + $out_column_w / 2.0}]
set cell_w [layout::grid [expr {$drive_x + $out_x0 + $out_column_w}]]

# ---------------------------------------------------------------------------
# Pins, as y offsets from the row they sit in
# ---------------------------------------------------------------------------

# Pin: net, channel, x, row, y offset of the stub end, stub width, tap flag
set pins {}
proc pin {net channel x row y width {tap 0}} {
    lappend ::pins [list $net $channel [layout::grid $x] $row $y $width $tap]
}

foreach record $records_n {
    foreach strip [lindex $record 2] {
        lassign $strip net sx sy0 sy1
        pin $net bottom $sx n $sy0 0.23
    }
    lassign [lindex $record 3] net gx0 gx1 gy0 gy1
    pin $net ngate [expr {($gx0 + $gx1) / 2.0}] n $gy1 0.26
}

# P devices are top aligned, so their offsets are taken from the row top
foreach record $records_p {
    set top [lindex $record 1 3]
    foreach strip [lindex $record 2] {
        lassign $strip net sx sy0 sy1
        pin $net top $sx p [expr {$sy1 - $top}] 0.23
    }
    lassign [lindex $record 3] net gx0 gx1 gy0 gy1
    pin $net pgate [expr {($gx0 + $gx1) / 2.0}] p [expr {$gy0 - $top}] 0.26
}

# Inner nodes of a resistor chain join their neighbours in metal1 at the
# heads, so only the chain ends reach a channel
proc chain_node {net} {
    return [regexp {^(dt|db|rr)[0-9]+$} $net]
}

foreach record $records_r {
    lassign [lindex $record 2] net rx ry0 ry1
    if {![chain_node $net]} {
        pin $net top $rx n $ry1 0.25
    }
    lassign [lindex $record 3] net rx ry0 ry1
    if {![chain_node $net]} {
        pin $net bottom $rx n $ry0 0.25
    }
}

# Amplifier block: rail strips and the nets that leave it
foreach rail_strip $amp_rail_strips {
    lassign $rail_strip side sx
    if {$side eq "n"} {
        pin VSS bottom $sx n $amp_nb 0.23
    } else {
        pin VDD top $sx n $amp_pt 0.23
    }
}
foreach vertical $amp_verticals {
    lassign $vertical net vx side kind
    if {$kind eq "exit"} {
        pin $net top $vx n $amp_track_y($net) 0.23
    }
}

# Lanes of the drive block reach the top channel from the block's top edge,
# which lies just under the channel
set block_top 0.67
foreach net $lanes {
    pin $net top [expr {$drive_x + [dict get $lane_x $net]}] p $block_top $lane_w
}

# Tap ties to the rail at most tap_pitch apart, each clear of the stubs of
# its channel
set tap_pitch 8.0
proc tap_ties {net channel row x0 x1 {offset 0}} {
    set taken {}
    foreach p $::pins {
        if {[lindex $p 1] eq $channel} {
            lappend taken [lindex $p 2]
        }
    }
    set count [expr {int(ceil(($x1 - $x0) / $::tap_pitch))}]
    for {set k 0} {$k <= $count} {incr k} {
        set want [expr {$x0 + ($x1 - $x0) * $k / double($count)}]
        set found ""
        for {set step 0} {$step < 80 && $found eq ""} {incr step} {
            foreach candidate [list [expr {$want + $step * 0.05}] [expr {$want - $step * 0.05}]] {
                if {$candidate < $x0 || $candidate > $x1} {
                    continue
                }
                set free 1
                foreach other $taken {
                    if {abs($other - $candidate) < 0.6} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set found $candidate
                    break
                }
            }
        }
        if {$found eq ""} {
            error "no room for a tap tie near $want"
        }
        pin $net $channel $found $row $offset 0.23 1
        lappend taken [layout::grid $found]
    }
}

foreach strip [list $tap_r $tap_n] {
    lassign $strip kind sx0 sx1
    tap_ties VSS bottom tapn [expr {$sx0 + 0.2}] [expr {$sx1 - 0.2}]
}
lassign $tap_p kind sx0 sx1
tap_ties VDD top tapp [expr {$sx0 + 0.2}] [expr {$sx1 - 0.2}]
tap_ties VDD top n [expr {[lindex $amp_p 0 5] + 0.2}] [expr {[amp_end $amp_p] - 0.2}] $amp_tap_y

# ---------------------------------------------------------------------------
# Channel routing
# ---------------------------------------------------------------------------

# Channel: x range, and whether its pins arrive from above
array set channel_x0 [list bottom 0.0 top 0.0 ngate $x_block pgate $x_block]
array set channel_from_above {bottom 1 ngate 0 pgate 1 top 0}
array set rail {bottom VSS top VDD ngate {} pgate {}}

proc net_width {net channel} {
    if {$net eq "out" && $channel in {bottom top}} {
        return $::out_w
    }
    return $::track_w
}

# Nets and the channels they reach
array set net_channels {}
array set net_xs {}
foreach p $pins {
    lassign $p net channel x
    if {![info exists net_channels($net)] || $channel ni $net_channels($net)} {
        lappend net_channels($net) $channel
    }
    lappend net_xs($net,$channel) $x
}

# Vertical columns on met3 join a net across its channels
array set column_x {}
array set column_w {}
foreach net [lsort [array names net_channels]] {
    set reached $net_channels($net)
    if {[llength $reached] < 2} {
        continue
    }
    set lo 0.5
    foreach channel $reached {
        set lo [expr {max($lo, $channel_x0($channel) + 0.5)}]
    }
    set hi [expr {$devices_x1 - 0.5}]
    set xs {}
    foreach channel $reached {
        set xs [concat $xs $net_xs($net,$channel)]
    }
    set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set want [expr {min(max($want, $lo), $hi)}]
    set found ""
    for {set k 0} {$k < 4000} {incr k} {
        foreach candidate [list [expr {$want + $k * 0.05}] [expr {$want - $k * 0.05}]] {
            if {$candidate < $lo || $candidate > $hi} {
                continue
            }
            set free 1
            foreach other [array names column_x] {
                set need [expr {($column_w($other) + $column_width) / 2.0 + $column_space + 0.1}]
                if {abs($column_x($other) - $candidate) < $need} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set found [layout::grid $candidate]
                break
            }
        }
        if {$found ne ""} {
            break
        }
    }
    if {$found eq ""} {
        error "no room for the column of $net"
    }
    set column_x($net) $found
    set column_w($net) $column_width
}

# Intervals per channel, rails excepted, then left-edge track assignment
array set tracks {}
array set track_of {}
foreach channel {bottom ngate pgate top} {
    set intervals {}
    foreach net [lsort [array names net_channels]] {
        if {$channel ni $net_channels($net) || $net eq $rail($channel)} {
            continue
        }
        set xs $net_xs($net,$channel)
        set half 0.2
        if {[info exists column_x($net)]} {
            lappend xs $column_x($net)
            set half [expr {max($half, $column_w($net) / 2.0)}]
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
        lappend intervals [list $net $x0 $x1]
    }
    set ends {}
    set heights {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x0 x1
        set w [net_width $net $channel]
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + $track_space + 0.1 > $x0} {
            incr t
        }
        if {$t == [llength $ends]} {
            lappend ends $x1
            lappend heights $w
        } else {
            lset ends $t $x1
            lset heights $t [expr {max([lindex $heights $t], $w)}]
        }
        set track_of($channel,$net) [list $t $x0 $x1 $w]
    }
    set tracks($channel) $heights
}

# Offsets of track centres from the channel edge at the row
proc channel_offsets {channel} {
    set offsets {}
    set d $::channel_edge
    foreach h $::tracks($channel) {
        lappend offsets [expr {$d + $h / 2.0}]
        set d [expr {$d + $h + $::track_space}]
    }
    return [list $offsets [expr {$d - $::track_space + $::channel_edge}]]
}

lassign [channel_offsets bottom] offsets_bottom depth_bottom
lassign [channel_offsets ngate]  offsets_ngate  depth_ngate
lassign [channel_offsets pgate]  offsets_pgate  depth_pgate
lassign [channel_offsets top]    offsets_top    depth_top

# ---------------------------------------------------------------------------
# Floor plan along y
# ---------------------------------------------------------------------------

set bottom_edge [layout::grid [expr {$rail_w + $track_space + $depth_bottom}]]
set tapn_y      [layout::grid [expr {$bottom_edge + 0.2}]]
set row_n_y     [layout::grid [expr {$tapn_y + 0.17 + $tap_gap}]]
set ngate_edge  [layout::grid [expr {$row_n_y + $row_h}]]
set pgate_low   [expr {$ngate_edge + $depth_ngate + $depth_pgate}]
set row_p_top   [layout::grid [expr {max($row_n_y + $r_h, $row_n_y + $amp_h, $pgate_low + $p_h, $tapn_y + $block_h - $block_top)}]]
set pgate_edge  [layout::grid [expr {$row_p_top - $p_h}]]
set tapp_y      [layout::grid [expr {$row_p_top + $tap_gap}]]
set top_edge    [layout::grid [expr {$tapp_y + 0.17 + 0.2}]]
set cell_h      [layout::grid [expr {$top_edge + $depth_top + $track_space + $rail_w}]]

array set row_y [list n $row_n_y p $row_p_top tapn $tapn_y tapp $tapp_y]
set drive_y [layout::grid [expr {$row_p_top + $block_top - $block_h}]]

proc track_y {channel t} {
    set offset [lindex [set ::offsets_$channel] $t]
    switch $channel {
        bottom {return [layout::grid [expr {$::bottom_edge - $offset}]]}
        ngate  {return [layout::grid [expr {$::ngate_edge + $offset}]]}
        pgate  {return [layout::grid [expr {$::pgate_edge - $offset}]]}
        top    {return [layout::grid [expr {$::top_edge + $offset}]]}
    }
}

proc rail_y {channel} {
    if {$channel eq "bottom"} {
        return [expr {$::rail_w / 2.0}]
    }
    return [expr {$::cell_h - $::rail_w / 2.0}]
}

# ---------------------------------------------------------------------------
# Devices to their rows
# ---------------------------------------------------------------------------

foreach record [concat $records_r $records_n] {
    lassign [lindex $record 1] bx0 by0
    layout::place [lindex $record 0] $bx0 $row_n_y
}
foreach record $records_p {
    lassign [lindex $record 1] bx0 by0 bx1 by1
    layout::place [lindex $record 0] $bx0 [expr {$row_p_top - ($by1 - $by0)}]
}

# Resistor chain links
foreach first [lrange $records_r 0 end-1] second [lrange $records_r 1 end] {
    foreach end {2 3} {
        lassign [lindex $first $end] net x0 y0 y1
        lassign [lindex $second $end] net_b x1
        if {$net ne $net_b} {
            continue
        }
        set ym [expr {$row_n_y + ($y0 + $y1) / 2.0}]
        layout::rect m1 [expr {$x0 - 0.1}] [expr {$ym - 0.115}] [expr {$x1 + 0.1}] [expr {$ym + 0.115}]
    }
}
foreach record $records_r {
    foreach end {2 3} {
        set net [lindex $record $end 0]
        if {![chain_node $net]} {
            continue
        }
        set ends 0
        foreach other $records_r {
            foreach e {2 3} {
                if {[lindex $other $e 0] eq $net} {
                    incr ends
                }
            }
        }
        if {$ends != 2} {
            error "chain node $net has $ends ends"
        }
    }
}

# Gate bars
foreach record $records_n {
    lassign [lindex $record 3] net gx0 gx1 gy0 gy1
    layout::rect m1 $gx0 [expr {$row_n_y + $gy0}] $gx1 [expr {$row_n_y + $gy1}]
}
foreach record $records_p {
    lassign [lindex $record 1] bx0 by0 bx1 by1
    set dy [expr {$row_p_top - $by1}]
    lassign [lindex $record 3] net gx0 gx1 gy0 gy1
    layout::rect m1 $gx0 [expr {$dy + $gy0}] $gx1 [expr {$dy + $gy1}]
}

# ---------------------------------------------------------------------------
# Amplifier block drawing
# ---------------------------------------------------------------------------

proc ay {y} {
    return [expr {$::row_n_y + $y}]
}

proc amp_mcon {x y} {
    layout::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Poly pad of a gate x0..x1 beyond the diffusion edge y on side, li1 over
# its contact; returns the contact's y span. A poly contact keeps 0.235 um
# from P diffusion, against 0.19 um from N diffusion.
proc amp_pad {side x0 x1 y {space 0.19}} {
    set reach [expr {$space + 0.25}]
    if {$side eq "top"} {
        set p0 [expr {$y + $space}]
        layout::rect poly $x0 $y $x1 [expr {$y + $reach}]
    } else {
        set p0 [expr {$y - $space - 0.17}]
        layout::rect poly $x0 [expr {$y - $reach}] $x1 $y
    }
    set p1 [expr {$p0 + 0.17}]
    layout::rect pc [expr {$x0 + 0.08}] $p0 [expr {$x1 - 0.08}] $p1
    layout::rect li $x0 $p0 $x1 $p1
    return [list $p0 $p1]
}

# An island: the kit device with its diffusion at x, y0, gate pads on the
# track side, dummies tied to their rail strip on the far side. Returns the
# pad row and the y of the diffusion edge that faces the tracks.
proc amp_island {island name side y0} {
    lassign $island device w l strips gates x
    set nf [llength $gates]
    set pitch [amp_pitch $l]
    set bbox [layout::device_at $device $name $x -400 w $w l $l nf $nf guard 0 topc 0 botc 0]
    set diff [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    lassign [layout::extent $name $diff] dx0 dy0 dx1 dy1
    if {abs($dx1 - $dx0 - [amp_width $nf $l]) > 0.006 || abs($dy1 - $dy0 - $w) > 0.006} {
        error "island $name diffusion is [expr {$dx1 - $dx0}] x [expr {$dy1 - $dy0}] um"
    }
    layout::place $name [expr {[lindex $bbox 0] + $x - $dx0}] [expr {[lindex $bbox 1] + $y0 - $dy0}]
    set y1 [expr {$y0 + $w}]
    if {$side eq "n"} {
        lassign {top bottom} near far
        set edge_near $y1
        set edge_far $y0
        set space 0.19
    } else {
        lassign {bottom top} near far
        set edge_near $y0
        set edge_far $y1
        set space 0.24
    }
    set pad_row ""
    for {set k 0} {$k < $nf} {incr k} {
        set gx0 [expr {$x + 0.29 + $k * $pitch}]
        set gx1 [expr {$gx0 + $l}]
        set gate [lindex $gates $k]
        if {[string index $gate 0] ne "~"} {
            set pad_row [amp_pad $near $gx0 $gx1 $edge_near $space]
            continue
        }

        # Dummy, tied to the strips beside it that carry its rail
        set rail [string range $gate 1 end]
        set left [lindex $strips $k]
        set right [lindex $strips [expr {$k + 1}]]
        if {$left ne $rail && $right ne $rail} {
            error "dummy $k of $name abuts $left and $right, not $rail"
        }
        lassign [amp_pad $far $gx0 $gx1 $edge_far $space] p0 p1
        layout::rect mcon [expr {$gx0 + 0.08}] $p0 [expr {$gx1 - 0.08}] $p1
        set m0 [expr {$left eq $rail ? $gx0 - 0.26 : $gx0 + 0.12}]
        set m1 [expr {$right eq $rail ? $gx1 + 0.26 : $gx1 - 0.12}]
        if {$far eq "bottom"} {
            layout::rect m1 $m0 [expr {$p0 - 0.06}] $m1 [expr {$y0 + 0.1}]
        } else {
            layout::rect m1 $m0 [expr {$y1 - 0.1}] $m1 [expr {$p1 + 0.06}]
        }
    }

    # Strip metal, checked against the record
    set k 0
    foreach net $strips {
        set sx [layout::grid [expr {$x + 0.145 + $k * $pitch}]]
        if {[layout::probe m1 [expr {$sx - 0.05}] [expr {$y0 + 0.1}] [expr {$sx + 0.05}] [expr {$y1 - 0.1}]] eq ""} {
            error "no strip metal at $sx in $name"
        }
        incr k
    }

    # One li1 bar per gate run, out to its riser where that lies past the end
    lassign $pad_row p0 p1
    foreach run [amp_runs $island] {
        lassign $run net first last rx
        set b0 [expr {$x + 0.29 + $first * $pitch}]
        set b1 [expr {max($x + 0.29 + $last * $pitch + $l, $rx + 0.115)}]
        layout::rect li $b0 $p0 $b1 $p1
    }
    return [list $pad_row $edge_near]
}

# Islands and their pads
array set amp_pad_row {}
set index 0
foreach island $amp_n {
    set amp_island_info(n,$index) [amp_island $island xan$index n [ay $amp_nb]]
    incr index
}
set index 0
foreach island $amp_p {
    set y0 [expr {[ay $amp_pt] - [lindex $island 1]}]
    set amp_island_info(p,$index) [amp_island $island xap$index p $y0]
    incr index
}

# Verticals to the tracks. Two verticals of one net that nearly meet share
# the first one's contact and a metal1 bridge.
array set amp_landed {}
proc amp_land {net vx ty} {
    if {[info exists ::amp_landed($net)]} {
        foreach other $::amp_landed($net) {
            if {abs($other - $vx) < $::amp_clear} {
                layout::rect m1 [expr {min($other, $vx) - 0.115}] [expr {$ty - 0.145}] \
                    [expr {max($other, $vx) + 0.115}] [expr {$ty + 0.145}]
                return
            }
        }
    }
    amp_mcon $vx $ty
    lappend ::amp_landed($net) $vx
}

proc amp_vertical {net vx side kind y_from} {
    set ty [ay $::amp_track_y($net)]
    set hw 0.115
    amp_land $net $vx $ty
    if {$side eq "n"} {
        layout::rect m1 [expr {$vx - $hw}] $y_from [expr {$vx + $hw}] [expr {$ty + 0.145}]
    } else {
        layout::rect m1 [expr {$vx - $hw}] [expr {$ty - 0.145}] [expr {$vx + $hw}] $y_from
    }
}

foreach side {n p} {
    set islands [set amp_$side]
    set index 0
    foreach island $islands {
        lassign $island device w l strips gates x
        lassign $amp_island_info($side,$index) pad_row edge
        lassign $pad_row p0 p1
        set k 0
        foreach net $strips {
            set sx [layout::grid [expr {$x + 0.145 + $k * [amp_pitch $l]}]]
            incr k
            if {$net eq [expr {$side eq "n" ? "VSS" : "VDD"}]} {
                continue
            }
            set from [expr {$side eq "n" ? $edge - 0.1 : $edge + 0.1}]
            amp_vertical $net $sx $side strip $from
        }
        foreach run [amp_runs $island] {
            lassign $run net first last rx
            amp_mcon $rx [expr {($p0 + $p1) / 2.0}]
            set from [expr {$side eq "n" ? $p0 - 0.06 : $p1 + 0.06}]
            amp_vertical $net $rx $side riser $from
        }
        incr index
    }
}

# The VSS strip that feeds a P gate, and the landings of the exits
foreach vertical $amp_verticals {
    lassign $vertical net vx side kind
    if {$net eq "VSS" && $side eq "n"} {
        amp_vertical VSS $vx n strip [ay [expr {$amp_nb + 0.1}]]
    }
    if {$kind eq "exit"} {
        set ty [ay $amp_track_y($net)]
        amp_land $net $vx $ty
        layout::rect m1 [expr {$vx - 0.115}] [expr {$ty - 0.145}] [expr {$vx + 0.115}] [expr {$ty + 0.2}]
    }
}

# Tracks in li1
foreach net $amp_order {
    lassign $amp_span($net) s0 s1
    set ty [ay $amp_track_y($net)]
    layout::rect li [expr {$s0 - 0.115}] [expr {$ty - $amp_track_w / 2.0}] [expr {$s1 + 0.115}] [expr {$ty + $amp_track_w / 2.0}]
}

# Body ties: the N row sits on the cell's tap strip, the P row gets its own
# n tap, each tied at every rail strip that crosses it
set amp_p_x0 [lindex $amp_p 0 5]
set amp_p_x1 [amp_end $amp_p]
layout::tap n $amp_p_x0 [ay $amp_tap_y] $amp_p_x1 [ay [expr {$amp_tap_y + 0.17}]]
foreach rail_strip $amp_rail_strips {
    lassign $rail_strip side sx
    if {$side eq "n"} {
        amp_mcon $sx [expr {$tapn_y + 0.085}]
    } else {
        amp_mcon $sx [ay [expr {$amp_tap_y + 0.085}]]
    }
}
set amp_p_y0 [ay $amp_pt]
foreach island $amp_p {
    set amp_p_y0 [expr {min($amp_p_y0, [ay $amp_pt] - [lindex $island 1])}]
}
layout::rect nwell [expr {$amp_p_x0 - 0.5}] [expr {$amp_p_y0 - 0.4}] [expr {$amp_p_x1 + 0.5}] [ay [expr {$amp_tap_y + 0.6}]]

# ---------------------------------------------------------------------------
# Taps and well
# ---------------------------------------------------------------------------

foreach strip [list $tap_r $tap_n] {
    lassign $strip kind sx0 sx1
    layout::tap $kind $sx0 $tapn_y $sx1 [expr {$tapn_y + 0.17}]
}
lassign $tap_p kind sx0 sx1
layout::tap $kind $sx0 $tapp_y $sx1 [expr {$tapp_y + 0.17}]

set well_y0 $row_p_top
foreach record $records_p {
    lassign [lindex $record 1] bx0 by0 bx1 by1
    set well_y0 [expr {min($well_y0, $row_p_top - ($by1 - $by0))}]
}
layout::rect nwell [expr {$sx0 - 0.4}] $well_y0 [expr {$sx1 + 0.4}] [expr {$tapp_y + 0.6}]

# ---------------------------------------------------------------------------
# Stubs, tracks, rails and columns
# ---------------------------------------------------------------------------

proc via1_at {x y} {
    set h [expr {$::via1_size / 2.0}]
    layout::contact via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

foreach p $pins {
    lassign $p net channel x row offset width tap
    set y [expr {$row_y($row) + $offset}]
    if {$net eq $rail($channel)} {
        set ty [rail_y $channel]
    } else {
        set ty [track_y $channel [lindex $track_of($channel,$net) 0]]
    }
    if {$tap} {
        layout::contact mcon [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
        set y [expr {$y + 0.085}]
    }
    set inward [expr {$channel_from_above($channel) ? 0.05 : -0.05}]
    set hw [expr {$width / 2.0}]
    layout::rect m1 [expr {$x - $hw}] [expr {min($y + $inward, $ty)}] \
        [expr {$x + $hw}] [expr {max($y + $inward, $ty)}]
    via1_at $x $ty
}

foreach key [array names track_of] {
    lassign [split $key ,] channel net
    lassign $track_of($key) t x0 x1 w
    set ty [track_y $channel $t]
    layout::rect m2 $x0 [expr {$ty - $w / 2.0}] $x1 [expr {$ty + $w / 2.0}]
}

layout::rect m2 0 0 $cell_w $rail_w
layout::rect m2 0 [expr {$cell_h - $rail_w}] $cell_w $cell_h

foreach net [array names column_x] {
    set xc $column_x($net)
    set cw $column_w($net)
    set ys {}
    foreach channel $net_channels($net) {
        if {$net eq $rail($channel)} {
            set ty [rail_y $channel]
            set th $rail_w
        } else {
            set ty [track_y $channel [lindex $track_of($channel,$net) 0]]
            set th [lindex $track_of($channel,$net) 3]
        }
        lappend ys $ty
        set vw [expr {max($via2_size, $cw - 0.1) / 2.0}]
        set vh [expr {max($via2_size, $th - 0.1) / 2.0}]
        layout::contact via2 [expr {$xc - $vw}] [expr {$ty - $vh}] [expr {$xc + $vw}] [expr {$ty + $vh}]
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    layout::rect m3 [expr {$xc - $cw / 2.0}] $y0 [expr {$xc + $cw / 2.0}] $y1
}

# ---------------------------------------------------------------------------
# Drive block drawing
# ---------------------------------------------------------------------------

# Block coordinates to cell coordinates
proc bx {x} {return [expr {$::drive_x + $x}]}
proc by {y} {return [expr {$::drive_y + $y}]}

proc r {layer x0 y0 x1 y1} {
    layout::rect $layer [bx $x0] [by $y0] [bx $x1] [by $y1]
}

proc c {kind x0 y0 x1 y1} {
    layout::contact $kind [bx $x0] [by $y0] [bx $x1] [by $y1]
}

proc via1_block {x y} {
    c via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon_block {x y} {
    c mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Poly contact pad of a gate x0..x1, beyond the diffusion edge y on side
proc gate_pad {side x0 x1 y} {
    if {$side eq "top"} {
        set p0 [expr {$y + 0.19}]
        r poly $x0 $y $x1 [expr {$y + 0.44}]
    } else {
        set p0 [expr {$y - 0.36}]
        r poly $x0 [expr {$y - 0.44}] $x1 $y
    }
    set p1 [expr {$p0 + 0.17}]
    r pc [expr {$x0 + 0.08}] $p0 [expr {$x1 - 0.08}] $p1
    r li $x0 $p0 $x1 $p1
    return [list $p0 $p1]
}

# ---------------------------------------------------------------------------
# Banks
# ---------------------------------------------------------------------------

# A bank row: islands as kit devices with their own gate pads. Strips go
# to the via height of their net, or down to a rail; unit gates get pads on
# the pad side and one li1 bar per net, dummies a pad on the far side tied
# to their own strips.
proc bank_row {islands name y0 pad_side via_y rail_top bar_end} {
    global drive_x drive_y
    set strips {}
    set pads {}
    set index 0
    foreach island $islands {
        lassign $island device w l nets gates x
        set nf [llength $gates]
        set pitch [finger_pitch $l]
        set bbox [layout::device_at $device ${name}$index [bx $x] [by [expr {$y0 - 0.13}]] \
                      w $w l $l nf $nf guard 0 topc 0 botc 0]
        set want [island_width $nf $l]
        if {abs([lindex $bbox 2] - [lindex $bbox 0] - $want) > 0.006} {
            error "island ${name}$index is [expr {[lindex $bbox 2] - [lindex $bbox 0]}] um wide, not $want"
        }
        set y1 [expr {$y0 + $w}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [list [lindex $nets $k] [expr {$x + 0.145 + $k * $pitch}]]
        }
        for {set k 0} {$k < $nf} {incr k} {
            set gx0 [expr {$x + 0.29 + $k * $pitch}]
            set gx1 [expr {$gx0 + $l}]
            set gate [lindex $gates $k]
            if {[string index $gate 0] eq "="} {
                set far [expr {$pad_side eq "top" ? "bottom" : "top"}]
                set edge [expr {$far eq "top" ? $y1 : $y0}]
                lassign [gate_pad $far $gx0 $gx1 $edge] p0 p1
                r mcon [expr {$gx0 + 0.08}] $p0 [expr {$gx1 - 0.08}] $p1
                if {$far eq "top"} {
                    r m1 [expr {$gx0 - 0.26}] [expr {$y1 - 0.05}] [expr {$gx1 + 0.26}] [expr {$p1 + 0.06}]
                } else {
                    r m1 [expr {$gx0 - 0.26}] [expr {$p0 - 0.06}] [expr {$gx1 + 0.26}] [expr {$y0 + 0.05}]
                }
                set left [lindex $nets $k]
                set right [lindex $nets [expr {$k + 1}]]
                if {"=$left" ne $gate || "=$right" ne $gate} {
                    error "dummy $gate of ${name}$index abuts $left and $right"
                }
            } else {
                set edge [expr {$pad_side eq "top" ? $y1 : $y0}]
                lassign [gate_pad $pad_side $gx0 $gx1 $edge] p0 p1
                lappend pads [list $gate $gx0 $gx1 $p0 $p1]
            }
        }
        incr index
    }

    # Strips to their buses
    foreach strip $strips {
        lassign $strip net sx
        if {$net eq "VSS" && $rail_top ne ""} {
            r m1 [expr {$sx - 0.115}] [expr {$rail_top - 0.2}] [expr {$sx + 0.115}] $y0
            continue
        }
        if {![dict exists $via_y $net]} {
            error "no bus for net $net of bank $name"
        }
        set vy [dict get $via_y $net]
        if {$vy > $y1} {
            r m1 [expr {$sx - 0.115}] $y1 [expr {$sx + 0.115}] [expr {$vy + 0.1}]
        } else {
            r m1 [expr {$sx - 0.115}] [expr {$vy - 0.1}] [expr {$sx + 0.115}] $y0
        }
        via1_block $sx $vy
    }

    # Gate bars
    set bars {}
    foreach pad $pads {
        lassign $pad net gx0 gx1 p0 p1
        if {![dict exists $bars $net]} {
            dict set bars $net [list $gx0 $gx1 $p0 $p1]
        }
        lassign [dict get $bars $net] b0 b1
        dict set bars $net [list [expr {min($b0, $gx0)}] [expr {max($b1, $gx1)}] $p0 $p1]
    }
    if {[dict size $bars] != 1} {
        error "bank $name has gates of [dict keys $bars], one net expected"
    }
    dict for {net bar} $bars {
        lassign $bar b0 b1 p0 p1
        r li $b0 $p0 [expr {max($b1, $bar_end + 0.085)}] $p1
    }
    return [list $strips $bars]
}

set sink_vias [dict create out [expr {[lindex $out_bus 0] + 0.2}] rs [expr {([lindex $rs_bus 0] + [lindex $rs_bus 1]) / 2.0}]]
set follow_vias [dict create \
    out [expr {[lindex $out_bus 1] - 0.2}] \
    rs  [expr {([lindex $rs_bus 0] + [lindex $rs_bus 1]) / 2.0}] \
    rh  [expr {([lindex $rh_bus 0] + [lindex $rh_bus 1]) / 2.0}] \
    hd  $hd_y]

lassign [bank_row $islands_s xs $sink_y0 bottom $sink_vias 0.48 [dict get $lane_x vbn]] strips_s bars_s
lassign [bank_row $islands_f xf $follow_y0 bottom $follow_vias "" [dict get $lane_x vb]] strips_f bars_f

# Crossings of the strips of the two rows between them
foreach upper $strips_f {
    lassign $upper net_f xf
    if {$net_f ni {out rs}} {
        continue
    }
    foreach lower $strips_s {
        lassign $lower net_s xs
        if {$net_s eq "rs" && abs($xs - $xf) < 0.45 && $net_f ne "rs"} {
            error "replica sink strip at $xs meets a follower strip of $net_f"
        }
    }
}

# Sink rail and its tap
r m1 [expr {$sink_x0 - 0.1}] 0 $block_x1 0.48
layout::tap p [bx [expr {$sink_x0 + 0.2}]] [by 0.155] [bx [expr {$block_x1 - 0.3}]] [by 0.325]
c mcon [expr {$sink_x0 + 0.2}] 0.155 [expr {$block_x1 - 0.3}] 0.325

# Buses
proc bus {layer x0 x1 span} {
    lassign $span y0 y1
    r $layer $x0 $y0 $x1 $y1
}

set out_xs {}
foreach strip [concat $strips_s $strips_f] {
    lassign $strip net sx
    if {$net eq "out"} {
        lappend out_xs $sx
    }
}
set rs_xs {}
foreach strip [concat $strips_s $strips_f] {
    lassign $strip net sx
    if {$net eq "rs"} {
        lappend rs_xs $sx
    }
}
set hd_xs {}
set rh_xs {}
foreach strip $strips_f {
    lassign $strip net sx
    if {$net eq "hd"} {lappend hd_xs $sx}
    if {$net eq "rh"} {lappend rh_xs $sx}
}
bus m2 [expr {[tcl::mathfunc::min {*}$rs_xs] - 0.2}] [expr {[dict get $lane_x rs] + 0.2}] $rs_bus
bus m2 [expr {[tcl::mathfunc::min {*}$rh_xs] - 0.2}] [expr {[dict get $lane_x rh] + 0.2}] $rh_bus

# ---------------------------------------------------------------------------
# Logic strip
# ---------------------------------------------------------------------------

# Nets of the strip that need a contact: rails, nets used twice or more,
# and the outputs of the strip
set used {}
foreach stage $strip_stages {
    lassign $stage name sx strip_p strip_n
    foreach net [concat [lindex $strip_p 0] [lindex $strip_p 1] [lindex $strip_n 0] [lindex $strip_n 1]] {
        dict incr used $net
    }
}
proc contacted {net} {
    return [expr {$net in {VDD VSS hd out} || [dict get $::used $net] > 1}]
}

proc column_x {stage_x k} {
    return [expr {$stage_x + 0.145 + $k * $::column_pitch}]
}
proc gate_x {stage_x k} {
    return [expr {$stage_x + $::diff_end + $k * $::column_pitch}]
}

set straps {}
set pads {}
set exits {}
foreach stage $strip_stages {
    lassign $stage name sx strip_p strip_n
    set contacts {}
    foreach side {p n} {
        lassign [set strip_$side] nets gates w
        set ng [llength $gates]
        if {$side eq "p"} {
            set y0 $strip_pb
            set y1 [expr {$strip_pb + $w}]
            lassign {pdiff pdiffc pfetlvt} diff cont fet
        } else {
            set y0 [expr {$strip_nt - $w}]
            set y1 $strip_nt
            lassign {ndiff ndiffc nfetlvt} diff cont fet
        }
        set edge_$side [list $y0 $y1]
        r $diff $sx $y0 [expr {$sx + 0.29 + $ng * $column_pitch}] $y1
        for {set k 0} {$k < $ng} {incr k} {
            set gx [gate_x $sx $k]
            r poly $gx $y0 [expr {$gx + 0.35}] $y1
            r $fet $gx $y0 [expr {$gx + 0.35}] $y1
        }
        for {set k 0} {$k <= $ng} {incr k} {
            set net [lindex $nets $k]
            if {![contacted $net]} {
                continue
            }
            set cx [column_x $sx $k]
            r $cont [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y1 - 0.06}]
            r li [expr {$cx - 0.085}] [expr {$y0 - 0.02}] [expr {$cx + 0.085}] [expr {$y1 + 0.02}]
            if {$net eq "VDD"} {
                r li [expr {$cx - 0.085}] $y0 [expr {$cx + 0.085}] [expr {$tapv_y + 0.17}]
            } elseif {$net eq "VSS"} {
                r li [expr {$cx - 0.085}] $tap_y [expr {$cx + 0.085}] $y1
            } else {
                dict lappend contacts $net [list $side $k $cx $y0 $y1]
            }
        }
    }

    # Gates: one poly line where both rows share the gate, else a pad row each
    lassign $strip_p nets_p gates_p
    lassign $strip_n nets_n gates_n
    set ng [expr {max([llength $gates_p], [llength $gates_n])}]
    set runs {}
    for {set k 0} {$k < $ng} {incr k} {
        set gp [lindex $gates_p $k]
        set gn [lindex $gates_n $k]
        set gx [gate_x $sx $k]
        set poly_top [expr {[lindex $edge_p 1] + 0.13}]
        set poly_bottom [expr {[lindex $edge_n 0] - 0.13}]
        if {$gp ne "" && $gp eq $gn} {
            r poly $gx $poly_bottom [expr {$gx + 0.35}] $poly_top
            lappend runs [list upper $gp $k]
        } else {
            if {$gp ne ""} {
                r poly $gx [expr {$pad_upper - 0.08}] [expr {$gx + 0.35}] $poly_top
                lappend runs [list upper $gp $k]
            }
            if {$gn ne ""} {
                r poly $gx $poly_bottom [expr {$gx + 0.35}] [expr {$pad_lower + 0.25}]
                lappend runs [list lower $gn $k]
            }
        }
    }

    # Gates of one net side by side share a poly bar and one pad
    set done {}
    foreach run $runs {
        lassign $run row net k
        if {[dict exists $done $row,$net]} {
            lassign [dict get $done $row,$net] first last
            if {$k != $last + 1} {
                error "stage $name has gates of $net apart"
            }
            dict set done $row,$net [list $first $k]
        } else {
            dict set done $row,$net [list $k $k]
        }
    }
    dict for {key span} $done {
        lassign [split $key ,] row net
        lassign $span first last
        set p0 [expr {$row eq "upper" ? $pad_upper : $pad_lower}]
        set gx0 [gate_x $sx $first]
        set gx1 [expr {[gate_x $sx $last] + 0.35}]
        r poly $gx0 [expr {$p0 - 0.08}] $gx1 [expr {$p0 + 0.25}]
        set gc [expr {$gx0 + 0.175}]
        r pc [expr {$gc - 0.085}] $p0 [expr {$gc + 0.085}] [expr {$p0 + 0.17}]
        r li [expr {$gc - 0.085}] [expr {$p0 - 0.08}] [expr {$gc + 0.085}] [expr {$p0 + 0.25}]
        lappend pads [list $name $net $row $gc]
    }

    # Outputs: a li1 strap where both rows meet in one column, a metal1
    # jumper between contacts of one row
    dict for {net list} $contacts {
        set columns_p {}
        set columns_n {}
        foreach item $list {
            lassign $item side k cx y0 y1
            lappend columns_$side $k
        }
        set common {}
        foreach k $columns_p {
            if {$k in $columns_n} {
                lappend common $k
            }
        }
        if {$common ne ""} {
            set k [lindex $common end]
            set cx [column_x $sx $k]
            r li [expr {$cx - 0.085}] [expr {$strip_nt - 0.2}] [expr {$cx + 0.085}] [expr {$strip_pb + 0.2}]
            lappend straps [list $name $net $cx]
        } elseif {$columns_p ne "" && $columns_n ne ""} {
            error "stage $name: $net has no column in both rows"
        }
        foreach side {p n} {
            set items {}
            foreach item $list {
                if {[lindex $item 0] eq $side} {
                    lappend items $item
                }
            }
            if {[llength $items] == 0 || ([llength $items] < 2 && $net ni {hd out})} {
                continue
            }
            set xs {}
            foreach item $items {
                lassign $item s k cx y0 y1
                set trim [expr {min(0.24, ($y1 - $y0 - 0.12 - 0.17) / 2.0)}]
                set m0 [expr {$y0 + 0.06 + $trim}]
                set m1 [expr {$y1 - 0.06 - $trim}]
                r mcon [expr {$cx - 0.085}] $m0 [expr {$cx + 0.085}] $m1
                r m1 [expr {$cx - 0.115}] [expr {$m0 - 0.06}] [expr {$cx + 0.115}] [expr {$m1 + 0.06}]
                lappend xs $cx
            }
            set ym [expr {($m0 + $m1) / 2.0}]
            # The header drain leaves at the height of its bus, which a
            # narrow header may not reach
            if {$net eq "hd"} {
                set ym $hd_y
                foreach cx $xs {
                    r m1 [expr {$cx - 0.115}] [expr {min($m0 - 0.06, $ym - 0.145)}] \
                        [expr {$cx + 0.115}] [expr {max($m1 + 0.06, $ym + 0.145)}]
                }
            }
            if {[llength $xs] > 1} {
                r m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {$ym - 0.145}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] [expr {$ym + 0.145}]
            }
            dict set exits $net [list $xs $ym]
        }
    }
}

# Links: a gate pad takes the strap of the stage before it in li1 at its row
set linked {}
set link_ends {}
set names {}
foreach stage $strip_stages {
    lappend names [lindex $stage 0]
}
foreach pad $pads {
    lassign $pad stage net row gc
    set before [lindex $names [expr {[lsearch $names $stage] - 1}]]
    foreach strap $straps {
        lassign $strap name snet cx
        if {$name eq $before && $snet eq $net} {
            set p0 [expr {$row eq "upper" ? $pad_upper : $pad_lower}]
            foreach other $pads {
                lassign $other ostage onet orow ogc
                if {$orow eq $row && $ogc > $cx && $ogc < $gc} {
                    error "link of $net to stage $stage crosses the pad of $onet"
                }
            }
            r li [expr {$cx - 0.085}] $p0 [expr {$gc + 0.085}] [expr {$p0 + 0.17}]
            lappend linked $stage,$net,$row
            dict set link_ends $name,$net,$row $gc
        }
    }
}

# Tracks: metal1 along the strip for the gate nets that links do not join
set track_top [expr {$pad_upper + 0.085}]
set track_points {}
set t 0
foreach net $strip_tracks {
    set ty [expr {$track_top - $t * $track_pitch}]
    set points {}
    foreach strap $straps {
        lassign $strap name snet cx
        if {$snet ne $net} {
            continue
        }
        # A track on the upper pad row lies over the li1 link of the strap,
        # so it starts at the far end of that link
        if {$ty == $track_top && [dict exists $link_ends $name,$net,upper]} {
            set cx [dict get $link_ends $name,$net,upper]
        }
        lappend points $cx
    }
    foreach pad $pads {
        lassign $pad stage pnet row gc
        if {$pnet ne $net || "$stage,$net,$row" in $linked} {
            continue
        }
        if {$row ne "upper"} {
            error "track of $net cannot reach the lower pad row"
        }
        if {$ty < $track_top} {
            r li [expr {$gc - 0.085}] [expr {$ty - 0.085}] [expr {$gc + 0.085}] $pad_upper
        }
        lappend points $gc
    }
    if {[llength $points] < 2} {
        error "track of $net joins [llength $points] point"
    }
    foreach px $points {
        mcon_block $px $ty
    }
    r m1 [expr {[tcl::mathfunc::min {*}$points] - 0.145}] [expr {$ty - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$points] + 0.145}] [expr {$ty + 0.115}]
    dict set track_points $net [list [lsort -real $points] $ty]
    incr t
}

# Strip taps, rails and well
layout::tap n [bx [expr {$strip_x0 - 0.1}]] [by $tapv_y] [bx [expr {$strip_x1 + 0.1}]] [by [expr {$tapv_y + 0.17}]]
c mcon [expr {$strip_x0 - 0.1}] $tapv_y [expr {$strip_x1 + 0.1}] [expr {$tapv_y + 0.17}]
r m1 [expr {$strip_x0 - 0.3}] [expr {$tapv_y + 0.085 - 0.24}] [expr {$strip_x1 + 0.3}] [expr {$tapv_y + 0.085 + 0.24}]
r nwell [expr {$strip_x0 - 0.5}] [expr {$strip_pb - 0.3}] [expr {$strip_x1 + 0.5}] [expr {$tapv_y + 0.47}]

layout::tap p [bx [expr {$strip_x0 - 0.1}]] [by $tap_y] [bx [expr {max($follow_x1 + 0.2, $sink_x1)}]] [by [expr {$tap_y + 0.17}]]
c mcon [expr {$strip_x0 - 0.1}] $tap_y [expr {$strip_x1 + 0.1}] [expr {$tap_y + 0.17}]

# The strip rail reaches the sink rail through the first sink strip, and
# the tap under the followers through a sink strip at the replica
set first_vss [lindex $strips_s 0 1]
r m1 [expr {$first_vss - 0.115}] $sink_y1 [expr {$first_vss + 0.115}] $tap_y
# Every sink strip on VSS that no follower strip above it blocks ties the
# tap under the followers in metal1. A blocked one ties it in li1 instead,
# unless the pad of a dummy beside it is in the way.
set dummy_edges {}
foreach island $islands_s {
    lassign $island device w l nets gates x
    set k 0
    foreach gate $gates {
        if {[string index $gate 0] eq "="} {
            set gx0 [expr {$x + 0.29 + $k * [finger_pitch $l]}]
            lappend dummy_edges $gx0 [expr {$gx0 + $l}]
        }
        incr k
    }
}
set ties 0
set tie_xs {}
foreach strip $strips_s {
    lassign $strip net sx
    if {$net ne "VSS" || $sx == $first_vss} {
        continue
    }
    set clear 1
    foreach upper $strips_f {
        lassign $upper net_f xf
        if {$net_f in {out rs} && abs($xf - $sx) < 0.6} {
            set clear 0
        }
    }
    if {$clear} {
        r m1 [expr {$sx - 0.115}] $sink_y1 [expr {$sx + 0.115}] [expr {$tap_y + 0.23}]
        mcon_block $sx [expr {$tap_y + 0.085}]
        lappend tie_xs $sx
        incr ties
        continue
    }
    set free 1
    foreach edge $dummy_edges {
        if {abs($edge - $sx) < 0.3} {
            set free 0
        }
    }
    if {$free} {
        r li [expr {$sx - 0.085}] [expr {$sink_y1 - 0.3}] [expr {$sx + 0.085}] [expr {$tap_y + 0.1}]
        incr ties
    }
}
if {$ties == 0} {
    error "no sink strip can tie the follower tap"
}

# Strip rail on the tap, run on over a metal1 tie that would end under the
# least metal1 space from it
set rail_x1 [expr {$strip_x1 + 0.3}]
foreach sx [lsort -real $tie_xs] {
    if {$sx - 0.115 > $rail_x1 && $sx - 0.115 < $rail_x1 + 0.14} {
        set rail_x1 [expr {$sx + 0.115}]
    }
}
r m1 [expr {$sink_x0 - 0.1}] [expr {$tap_y + 0.085 - 0.24}] $rail_x1 [expr {$tap_y + 0.085 + 0.24}]

# ---------------------------------------------------------------------------
# Strip exits and ports of the block
# ---------------------------------------------------------------------------

# Header drain to the follower drains
lassign [dict get $exits hd] xs ym
set hd_via [expr {$strip_x1 + 0.7}]
r m1 [tcl::mathfunc::max {*}$xs] [expr {$ym - 0.145}] [expr {$hd_via + 0.18}] [expr {$ym + 0.145}]
c via1 [expr {$hd_via - 0.13}] [expr {$ym - 0.3}] [expr {$hd_via + 0.13}] [expr {$ym + 0.3}]
bus m2 [expr {$hd_via - 0.13}] [expr {[tcl::mathfunc::max {*}$hd_xs] + 0.2}] $hd_bus

# Pull-down drain to the output bus
lassign [dict get $exits out] xs ym
set ox [lindex $xs 0]
via1_block $ox $ym
r m2 [expr {$ox - 0.18}] [expr {[lindex $out_bus 0] + 0.2}] [expr {$ox + 0.18}] [expr {$ym + 0.13}]
lappend out_xs $ox
bus m2 [expr {[tcl::mathfunc::min {*}$out_xs] - 0.2}] [expr {$out_x0 + $out_column_w}] $out_bus
c via2 [expr {$out_x0 + 0.2}] [expr {[lindex $out_bus 0] + 0.1}] [expr {$out_x0 + $out_column_w - 0.2}] [expr {[lindex $out_bus 1] - 0.1}]

# Lanes
foreach {net feed} [list vb li vbn li rs m2 rh m2] {
    set lx [dict get $lane_x $net]
    switch $net {
        vb  {set fy [expr {([lindex [dict get $bars_f vb] 2] + [lindex [dict get $bars_f vb] 3]) / 2.0}]}
        vbn {set fy [expr {([lindex [dict get $bars_s vbn] 2] + [lindex [dict get $bars_s vbn] 3]) / 2.0}]}
        rs  {set fy [expr {([lindex $rs_bus 0] + [lindex $rs_bus 1]) / 2.0}]}
        rh  {set fy [expr {([lindex $rh_bus 0] + [lindex $rh_bus 1]) / 2.0}]}
    }
    if {$feed eq "li"} {
        mcon_block $lx $fy
    } else {
        via1_block $lx $fy
    }
    r m1 [expr {$lx - $lane_w / 2.0}] [expr {$fy - 0.2}] [expr {$lx + $lane_w / 2.0}] $block_h
}

# Input: a via stack from its track to the metal3 port
lassign [dict get $track_points in] points ty
set in_x [lindex $points 0]
via1_block $in_x $ty
set in_top $ty
c via2 [expr {$in_x - 0.15}] [expr {$in_top - 0.15}] [expr {$in_x + 0.15}] [expr {$in_top + 0.15}]
set in_x [bx $in_x]
set in_y [by $in_top]
layout::rect m3 [expr {$in_x - 0.25}] [expr {$in_y - 0.25}] [expr {$in_x + 0.25}] [expr {$in_y + 0.25}]

# Supplies to the cell rails
foreach x [list [expr {$strip_x0 + 0.5}] [expr {($strip_x0 + $strip_x1) / 2.0 + 0.4}] [expr {$strip_x1 - 0.5}]] {
    set x [bx $x]
    layout::rect m1 [expr {$x - 0.25}] [by $tapv_y] [expr {$x + 0.25}] [expr {$cell_h - 0.3}]
    layout::contact via1 [expr {$x - 0.13}] [expr {$cell_h - 1.3}] [expr {$x + 0.13}] [expr {$cell_h - 0.2}]
}
# Sink rail drops about every 10 um, each moved clear of the strips that
# are not on VSS
for {set want [expr {$sink_x0 + 1.5}]} {$want < $block_x1 - 1.0} {set want [expr {$want + 10.0}]} {
    set x ""
    for {set step 0} {$step < 40 && $x eq ""} {incr step} {
        foreach candidate [list [expr {$want + $step * 0.05}] [expr {$want - $step * 0.05}]] {
            set ok [expr {$candidate < $block_x1 - 0.5}]
            foreach strip $strips_s {
                if {abs([lindex $strip 1] - $candidate) < 0.6 && [lindex $strip 0] ne "VSS"} {
                    set ok 0
                }
            }
            if {$ok} {
                set x [layout::grid $candidate]
                break
            }
        }
    }
    if {$x eq ""} {
        error "no room for a sink rail drop near $want"
    }
    set xa [bx $x]
    layout::rect m1 [expr {$xa - 0.25}] 0.2 [expr {$xa + 0.25}] [by 0.3]
    layout::contact via1 [expr {$xa - 0.13}] 0.2 [expr {$xa + 0.13}] 1.3
}

# Output column
layout::rect m3 [bx $out_x0] 0 [bx [expr {$out_x0 + $out_column_w}]] $cell_h

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

layout::pin in  1 m3 [expr {$in_x - 0.2}] [expr {$in_y - 0.2}] [expr {$in_x + 0.2}] [expr {$in_y + 0.2}]
layout::pin out 2 m3 [expr {$out_x - 1.0}] [expr {$cell_h / 2.0 - 1.0}] [expr {$out_x + 1.0}] [expr {$cell_h / 2.0 + 1.0}]
layout::pin VDD 3 m2 [expr {$cell_w - 1.0}] [expr {$cell_h - $rail_w}] $cell_w $cell_h power
layout::pin VSS 4 m2 [expr {$cell_w - 1.0}] 0 $cell_w $rail_w ground

puts "lsdown size [format %.2f $cell_w] x [format %.2f $cell_h] um"
layout::finish $cell
quit -noprompt

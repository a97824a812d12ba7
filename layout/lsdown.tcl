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

# A literal number, or the name of a size
proc value {item} {
    if {[string is double -strict $item]} {
        return $item
    }
    return [size $item]
}

# Transistors by row, left to right: name, drain, gate, source, w, l
set row_n {
    mtc    VSS    tgt    VSS    tgtc_w tgtc_l
    msb    sense  vbn    VSS    1.0    0.35
    msu    vbp    sense  VSS    0.42   0.35
    msc    vb     sense  VSS    0.42   0.35
    mb1    vbn    vbn    VSS    unit_w unit_l
    mk1    vbp    vbn    br     unit_w unit_l
    mk2    vbp    vbn    br     unit_w unit_l
    mk3    vbp    vbn    br     unit_w unit_l
    mk4    vbp    vbn    br     unit_w unit_l
    mk5    vbp    vbn    br     unit_w unit_l
    mk6    vbp    vbn    br     unit_w unit_l
    mk7    vbp    vbn    br     unit_w unit_l
    mk8    vbp    vbn    br     unit_w unit_l
    mt1    ta     vbn    VSS    unit_w unit_l
    ma1    d1     tgt    ta     amp_w  amp_l
    ma2    d2     rs     ta     amp_w  amp_l
    mo5    dn     dn     VSS    out_w  out_l
    mo6    vb     dn     VSS    out_w  out_l
    mrs    rs     vbn    VSS    sink_w unit_l
    mr     rh     vb     rs     fol_w  fol_l
    ms1    out    vbn    VSS    sink_w unit_l
    ms2    out    vbn    VSS    sink_w unit_l
    ms3    out    vbn    VSS    sink_w unit_l
    ms4    out    vbn    VSS    sink_w unit_l
    ms5    out    vbn    VSS    sink_w unit_l
    ms6    out    vbn    VSS    sink_w unit_l
    ms7    out    vbn    VSS    sink_w unit_l
    ms8    out    vbn    VSS    sink_w unit_l
    ms9    out    vbn    VSS    sink_w unit_l
    ms10   out    vbn    VSS    sink_w unit_l
    ms11   out    vbn    VSS    sink_w unit_l
    ms12   out    vbn    VSS    sink_w unit_l
    ms13   out    vbn    VSS    sink_w unit_l
    ms14   out    vbn    VSS    sink_w unit_l
    ms15   out    vbn    VSS    sink_w unit_l
    ms16   out    vbn    VSS    sink_w unit_l
    mf1    hd     vb     out    fol_w  fol_l
    mf2    hd     vb     out    fol_w  fol_l
    mf3    hd     vb     out    fol_w  fol_l
    mf4    hd     vb     out    fol_w  fol_l
    mf5    hd     vb     out    fol_w  fol_l
    mf6    hd     vb     out    fol_w  fol_l
    mf7    hd     vb     out    fol_w  fol_l
    mf8    hd     vb     out    fol_w  fol_l
    mf9    hd     vb     out    fol_w  fol_l
    mf10   hd     vb     out    fol_w  fol_l
    mf11   hd     vb     out    fol_w  fol_l
    mf12   hd     vb     out    fol_w  fol_l
    mf13   hd     vb     out    fol_w  fol_l
    mf14   hd     vb     out    fol_w  fol_l
    mf15   hd     vb     out    fol_w  fol_l
    mf16   hd     vb     out    fol_w  fol_l
    m17    out    g17    VSS    m17_w  logic_ln
    md2    g17    nand1  VSS    drv_wn logic_ln
    a4     na1    g16    VSS    nand_wn logic_ln
    a3     nand1  in     na1    nand_wn logic_ln
    m15    g16    nor1   VSS    buf_wn logic_ln
    n4     nor1   g17    VSS    nor_wn logic_ln
    n3     nor1   in     VSS    nor_wn logic_ln
}

set row_p {
    mbc    VDD    vb     VDD    vbc_w  vbc_l
    msa    sense  VSS    VDD    0.42   start_l
    mb3    vbn    vbp    VDD    bias_wp bias_lp
    mb4    vbp    vbp    VDD    bias_wp bias_lp
    mp1    d1     d1     VDD    load_w load_l
    mp2    d2     d2     VDD    load_w load_l
    mo1    vb     d1     VDD    load_w load_l
    mo2    vb     d1     VDD    load_w load_l
    mo3    dn     d2     VDD    load_w load_l
    mo4    dn     d2     VDD    load_w load_l
    mrh    rh     VSS    VDD    reph_w 0.35
    m16    hd     g16    VDD    m16_w  0.35
    md1    g17    nand1  VDD    drv_wp 0.35
    a2     nand1  g16    VDD    nand_wp 0.35
    a1     nand1  in     VDD    nand_wp 0.35
    m14    g16    nor1   VDD    buf_wp 0.35
    n2     nor1   g17    n1     nor_wp 0.35
    n1     n1     in     VDD    nor_wp 0.35
}

# Devices of the N row that start under a device of the P row, so that the
# nets of the drive logic stay short
set facing {
    m17    m16
    md2    md1
    a4     a2
    a3     a1
    m15    m14
    n4     n2
    n3     n1
}

# Native follower units and their replica, drawn as nfet_03v3_nvt
set native {mf1 mf2 mf3 mf4 mf5 mf6 mf7 mf8 mf9 mf10 mf11 mf12 mf13 mf14 mf15 mf16 mr}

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

proc place_row {table device x y gates {above {}}} {
    set records {}
    foreach {name drain gate source w l} $table {
        # A device named in the alignment table starts no further left
        # than the device of the other row that it faces
        if {[dict exists $::facing $name] && [dict exists $above [dict get $::facing $name]]} {
            set x [expr {max($x, [dict get $above [dict get $::facing $name]])}]
        }
        set kind $device
        if {$name in $::native} {
            set kind sky130_fd_pr__nfet_03v3_nvt
        }
        set record [transistor $kind $name $drain $gate $source [value $w] [value $l] $x $y $gates]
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

set p_left {}
foreach record $records_p {
    dict set p_left [lindex $record 0] [lindex $record 1 0]
}
set records_n [place_row $row_n sky130_fd_pr__nfet_01v8_lvt $x_block 0 top $p_left]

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

# Tap strips, contact boxes relative to the row they serve
set tap_r [list p   [expr {$r_x0 - $tap_reach}] [expr {$r_x1 + $tap_reach}]]
set tap_n [list p   [expr {$n_x0 - $tap_reach}] [expr {$n_x1 + $tap_reach}]]
set tap_p [list n   [expr {$p_x0 - $tap_reach}] [expr {$p_x1 + $tap_reach}]]

set devices_x1 [expr {max($n_x1, $p_x1) + $tap_reach}]
set out_x [layout::grid [expr {$devices_x1 + $column_space + $out_column_w / 2.0 + 0.5}]]
set cell_w [layout::grid [expr {$out_x + $out_column_w / 2.0}]]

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

foreach record $records_r {
    lassign [lindex $record 2] net rx ry0 ry1
    pin $net top $rx n $ry1 0.25
    lassign [lindex $record 3] net rx ry0 ry1
    pin $net bottom $rx n $ry0 0.25
}

foreach strip [list $tap_r $tap_n] {
    lassign $strip kind sx0 sx1
    pin VSS bottom [expr {$sx0 + 0.2}] tapn 0 0.23 1
    pin VSS bottom [expr {$sx1 - 0.2}] tapn 0 0.23 1
}
lassign $tap_p kind sx0 sx1
pin VDD top [expr {$sx0 + 0.2}] tapp 0 0.23 1
pin VDD top [expr {$sx1 - 0.2}] tapp 0 0.23 1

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
set column_x(out) $out_x
set column_w(out) $out_column_w
foreach net [lsort [array names net_channels]] {
    if {$net eq "out"} {
        continue
    }
    set reached $net_channels($net)
    if {[llength $reached] < 2 && $net ne "in"} {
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
set row_p_top   [layout::grid [expr {max($row_n_y + $r_h, $pgate_low + $p_h)}]]
set pgate_edge  [layout::grid [expr {$row_p_top - $p_h}]]
set tapp_y      [layout::grid [expr {$row_p_top + $tap_gap}]]
set top_edge    [layout::grid [expr {$tapp_y + 0.17 + 0.2}]]
set cell_h      [layout::grid [expr {$top_edge + $depth_top + $track_space + $rail_w}]]

array set row_y [list n $row_n_y p $row_p_top tapn $tapn_y tapp $tapp_y]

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
    if {$net in {in out}} {
        set y0 0
        set y1 $cell_h
    }
    layout::rect m3 [expr {$xc - $cw / 2.0}] $y0 [expr {$xc + $cw / 2.0}] $y1
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set in_x $column_x(in)
layout::pin in  1 m3 [expr {$in_x - 0.15}] [expr {$cell_h - 1.0}] [expr {$in_x + 0.15}] $cell_h
layout::pin out 2 m3 [expr {$out_x - 1.0}] [expr {$cell_h / 2.0 - 1.0}] [expr {$out_x + 1.0}] [expr {$cell_h / 2.0 + 1.0}]
layout::pin VDD 3 m2 [expr {$cell_w - 1.0}] [expr {$cell_h - $rail_w}] $cell_w $cell_h power
layout::pin VSS 4 m2 [expr {$cell_w - 1.0}] 0 $cell_w $rail_w ground

puts "lsdown size [format %.2f $cell_w] x [format %.2f $cell_h] um"
layout::finish $cell
quit -noprompt

# ===========================================================================
# sigpad.tcl  Analog signal pad layout generator
# ===========================================================================

source $::env(ROOT)/layout/common.tcl

set cell sigpad

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

proc size {key} {
    return [layout::size sigpad $key]
}

# Finger width and length of a diode from its total area and perimeter
proc stripe {area perim count} {
    set a [expr {double($area) / $count}]
    set s [expr {double($perim) / $count / 2.0}]
    set root [expr {$s * $s - 4.0 * $a}]
    if {$root < 0} {
        error "diode area $area and perimeter $perim fit no rectangle"
    }
    set w [layout::grid [expr {($s - sqrt($root)) / 2.0}]]
    set l [layout::grid [expr {$s - $w}]]
    return [list $w $l]
}

set pad_w      [size pad_w]
set open_w     [size open_w]
set mim_w      [size mim_w]
set mim_l      [size mim_l]
set mim_units  [size mim_units]
set res_l      [size res_l]
set dn_count   [size dn_fingers]
set dp_count   [size dp_fingers]
lassign [stripe [size dn_area] [size dn_perim] $dn_count] dn_w dn_l
lassign [stripe [size dp_area] [size dp_perim] $dp_count] dp_w dp_l

# ---------------------------------------------------------------------------
# Floor plan, in um
# ---------------------------------------------------------------------------

set vss_y0     0.0
set vss_y1     3.0
set vdd_y0     4.0
set vdd_y1     6.0
set device_y   7.5
set gap        2.5
set via_band   3.0

layout::begin $cell

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

set x 1.0
set box_dn [layout::device sky130_fd_pr__diode_pw2nd_05v5 dn $x $device_y \
                w $dn_w l $dn_l nx $dn_count ny 1]
set x [expr {[lindex $box_dn 2] + $gap}]

set box_dp [layout::device sky130_fd_pr__diode_pd2nw_05v5 dp $x $device_y \
                w $dp_w l $dp_l nx $dp_count ny 1]
set x [expr {[lindex $box_dp 2] + $gap}]

set mims {}
for {set i 1} {$i <= $mim_units} {incr i} {
    set box_c [layout::device sky130_fd_pr__cap_mim_m3_1 c$i $x $device_y \
                   w $mim_w l $mim_l nx 1 ny 1]
    lappend mims c$i
    set x [expr {[lindex $box_c 2] + $gap}]
}

set box_r [layout::device sky130_fd_pr__res_high_po_5p73 r $x $device_y \
               w 5.73 l $res_l nx 1]
set cell_w [expr {max([lindex $box_r 2] + $gap, $pad_w)}]

set top 0
foreach b [list $box_dn $box_dp $box_c $box_r] {
    set top [expr {max($top, [lindex $b 3])}]
}
set pad_y0 [expr {ceil($top + $gap)}]
set pad_y1 [expr {$pad_y0 + $pad_w}]

# ---------------------------------------------------------------------------
# Supply rails
# ---------------------------------------------------------------------------

layout::stack {li m1 m2 m3} 0 $vss_y0 $cell_w $vss_y1
layout::contact mcon 0.3 [expr {$vss_y0 + 0.3}] [expr {$cell_w - 0.3}] [expr {$vss_y1 - 0.3}]
layout::contact via1 0.3 [expr {$vss_y0 + 0.3}] [expr {$cell_w - 0.3}] [expr {$vss_y1 - 0.3}]
layout::contact via2 0.3 [expr {$vss_y0 + 0.3}] [expr {$cell_w - 0.3}] [expr {$vss_y1 - 0.3}]

layout::stack {m1 m2} 0 $vdd_y0 $cell_w $vdd_y1
layout::contact via1 0.3 [expr {$vdd_y0 + 0.3}] [expr {$cell_w - 0.3}] [expr {$vdd_y1 - 0.3}]

# ---------------------------------------------------------------------------
# Bond pad, full stack with via rings outside the opening
# ---------------------------------------------------------------------------

layout::stack {m1 m2 m3 m4 m5} 0 $pad_y0 $pad_w $pad_y1

set in0 1.0
set in1 [expr {1.0 + $via_band}]
foreach kind {via1 via2 via3 via4} {
    layout::contact $kind $in0 [expr {$pad_y0 + $in0}] [expr {$pad_w - $in0}] [expr {$pad_y0 + $in1}]
    layout::contact $kind $in0 [expr {$pad_y1 - $in1}] [expr {$pad_w - $in0}] [expr {$pad_y1 - $in0}]
    layout::contact $kind $in0 [expr {$pad_y0 + $in1}] $in1 [expr {$pad_y1 - $in1}]
    layout::contact $kind [expr {$pad_w - $in1}] [expr {$pad_y0 + $in1}] [expr {$pad_w - $in0}] [expr {$pad_y1 - $in1}]
}

# Bond node bus along the lower pad edge, for devices beyond the pad
layout::stack {m1 m4} 0 [expr {$pad_y0 - 1.5}] $cell_w [expr {$pad_y0 + 0.5}]

set margin [expr {($pad_w - $open_w) / 2.0}]
layout::rect glass $margin [expr {$pad_y0 + $margin}] [expr {$pad_w - $margin}] [expr {$pad_y1 - $margin}]

# ---------------------------------------------------------------------------
# Clamp diodes
# ---------------------------------------------------------------------------

# Bond node straps over the finger ends
foreach name {dn dp} {
    set m1 [layout::extent $name m1]
    layout::rect m1 [lindex $m1 0] [expr {[lindex $m1 3] - 0.5}] [lindex $m1 2] [expr {$pad_y0 + 0.5}]
}

# Substrate rings down to VSS
foreach name {dn dp r} {
    set li [layout::extent $name li]
    layout::rect li [lindex $li 0] [expr {$vss_y1 - 1.0}] [lindex $li 2] [expr {[lindex $li 1] + 0.1}]
}

# Well ring of the pd2nw diode up from VDD
set ring [layout::extent dp nsc]
set rx0 [expr {[lindex $ring 0] + 0.5}]
set rx1 [expr {[lindex $ring 2] - 0.5}]
set ry  [lindex $ring 1]
layout::rect li $rx0 [expr {$ry - 0.2}] $rx1 [expr {$ry + 0.17}]
layout::contact mcon $rx0 [expr {$ry - 0.14}] $rx1 [expr {$ry + 0.1}]
layout::rect m1 $rx0 [expr {$vdd_y0 + 0.5}] $rx1 [expr {$ry + 0.1}]

# ---------------------------------------------------------------------------
# Bond capacitors
# ---------------------------------------------------------------------------

foreach name $mims {
    set plate [layout::extent $name mimcc]
    layout::rect m4 [expr {[lindex $plate 0] + 0.5}] [expr {[lindex $plate 3] - 0.5}] \
        [expr {[lindex $plate 2] - 0.5}] [expr {$pad_y0 + 0.5}]
    set bottom [layout::extent $name m3]
    layout::rect m3 [lindex $bottom 0] [expr {$vss_y1 - 1.0}] [lindex $bottom 2] [expr {[lindex $bottom 1] + 0.5}]
}

# ---------------------------------------------------------------------------
# Series resistor, top end to the pad, bottom end to the core port
# ---------------------------------------------------------------------------

set ends [layout::extent r m1]
set ex0 [lindex $ends 0]
set ex1 [lindex $ends 2]
layout::rect m1 $ex0 [expr {[lindex $ends 3] - 0.5}] $ex1 [expr {$pad_y0 + 0.5}]

set cy0 [expr {[lindex $ends 1] + 0.2}]
set cy1 [expr {[lindex $ends 1] + 1.4}]
layout::rect m1 $ex0 $cy0 $cell_w $cy1
layout::contact via1 [expr {$cell_w - 1.4}] [expr {$cy0 + 0.2}] [expr {$cell_w - 0.2}] [expr {$cy1 - 0.2}]
layout::rect m2 [expr {$cell_w - 1.6}] $cy0 $cell_w $cy1

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

layout::pin pad  1 m3 0 [expr {$pad_y0 + 10}] 1.0 [expr {$pad_y0 + 12}]
layout::pin core 2 m2 [expr {$cell_w - 1.0}] $cy0 $cell_w $cy1
layout::pin VDD  3 m2 0 $vdd_y0 1.0 $vdd_y1 power
layout::pin VSS  4 m3 0 $vss_y0 1.0 $vss_y1 ground

set mid [expr {$pad_w / 2.0}]
set pad_mid [expr {($pad_y0 + $pad_y1) / 2.0}]
box values [expr {$mid - 1}]um [expr {$pad_mid - 1}]um [expr {$mid + 1}]um [expr {$pad_mid + 1}]um
label pad FreeSans 2um 0 0 0 c m5

layout::finish $cell
quit -noprompt

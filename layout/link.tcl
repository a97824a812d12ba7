# ===========================================================================
# link.tcl  Link top cell, level-down shifter beside the pad
# ===========================================================================

source $::env(ROOT)/layout/common.tcl

set cell link

# ---------------------------------------------------------------------------
# Floor plan, in um
# ---------------------------------------------------------------------------

set gap      3.5
set vdd_w    1.5
set out_w    3.0
set entry    3.0

layout::begin $cell

# ---------------------------------------------------------------------------
# Subcells from their own GDS
# ---------------------------------------------------------------------------

gds read $::env(ROOT)/build/gds/lsdown.gds
gds read $::env(ROOT)/build/gds/sigpad.gds

# Label boxes of a cell's ports, in the cell's own um
proc ports {name labels} {
    load $name
    select top cell
    set boxes {}
    foreach label $labels {
        box values 0 0 0 0
        findlabel $label
        if {[box values] eq {0 0 0 0}} {
            error "no label $label in $name"
        }
        dict set boxes $label [box values]
    }
    return $boxes
}

set shifter [ports lsdown {in out VDD VSS}]
set pad     [ports sigpad {core VDD VSS}]

load $cell
box values 0 0 0 0
getcell lsdown child 0 0
identify xdrv
set box_drv [layout::place xdrv 0 0]
lassign $box_drv dx0 dy0 dx1 dy1

set pad_x [layout::grid [expr {$dx1 + $gap}]]
box values ${pad_x}um 0 ${pad_x}um 0
getcell sigpad child 0 0
identify xpad
set box_pad [layout::place xpad $pad_x 0]
lassign $box_pad px0 py0 px1 py1

# Bond pad square sits at the top of the pad cell
set bond_y0 [expr {$py1 - [layout::size sigpad pad_w]}]

proc moved {boxes label dx} {
    lassign [dict get $boxes $label] x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
}

# ---------------------------------------------------------------------------
# Driver output to the bond pad
# ---------------------------------------------------------------------------

lassign [moved $shifter out 0] ox0 oy0 ox1 oy1
set run_y0 [expr {max($bond_y0 + 1.0, ($dy0 + $dy1) / 2.0)}]
set run_y1 [expr {$run_y0 + $out_w}]
layout::rect m3 $ox0 $oy0 [expr {$dx1 + $out_w}] $run_y1
layout::rect m3 $ox0 $run_y0 [expr {$pad_x + $entry}] $run_y1

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------

lassign [moved $shifter VSS 0] sx0 sy0 sx1 sy1
lassign [moved $pad VSS $pad_x] tx0 ty0 tx1 ty1
layout::rect m2 $sx0 $sy0 $tx1 $sy1

lassign [moved $shifter VDD 0] sx0 sy0 sx1 sy1
lassign [moved $pad VDD $pad_x] tx0 ty0 tx1 ty1
set riser [expr {$dx1 + 0.5}]
layout::rect m2 $sx0 $sy0 [expr {$riser + $vdd_w}] $sy1
layout::rect m2 $riser $ty0 [expr {$riser + $vdd_w}] $sy1
layout::rect m2 $riser $ty0 $tx1 $ty1

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

lassign [moved $shifter in 0] ix0 iy0 ix1 iy1
layout::rect m3 $ix0 $iy0 $ix1 $iy1
layout::pin in 1 m3 $ix0 $iy0 $ix1 $iy1

layout::pin pad 2 m3 $pad_x $run_y0 [expr {$pad_x + $entry}] $run_y1

lassign [moved $pad core $pad_x] cx0 cy0 cx1 cy1
layout::rect m2 $cx0 $cy0 $cx1 $cy1
layout::pin core 3 m2 $cx0 $cy0 $cx1 $cy1

layout::pin VDD 4 m2 $riser $ty0 [expr {$riser + $vdd_w}] $ty1 power
lassign [moved $shifter VSS 0] sx0 sy0 sx1 sy1
layout::pin VSS 5 m2 $dx1 $sy0 $pad_x $sy1 ground

layout::finish $cell
quit -noprompt

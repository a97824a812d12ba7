# ===========================================================================
# common.tcl  Shared procedures of the Magic layout generators
# ===========================================================================

source $::env(ROOT)/build/sizes.tcl

namespace eval layout {}

# ---------------------------------------------------------------------------
# Cell setup and sizes
# ---------------------------------------------------------------------------

proc layout::begin {cell} {
    file delete -force $::env(ROOT)/build/gds/$cell.gds
    drc off
    units microns
    snap internal
    # A cell saved by an earlier run would bring back its old instances
    if {[file exists $cell.mag]} {
        error "$cell.mag exists in [pwd]; layouts are built from scratch"
    }
    load $cell -silent
    box values 0 0 0 0
}

proc layout::size {cell key} {
    if {![info exists ::sizes($cell.$key)]} {
        error "size $cell.$key is not in sizes.toml"
    }
    return $::sizes($cell.$key)
}

# Round to the 5 nm manufacturing grid
proc layout::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

proc layout::rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc layout::stack {layers x0 y0 x1 y1} {
    foreach layer $layers {
        layout::rect $layer $x0 $y0 $x1 $y1
    }
}

# Place a kit device through the kit's own generator, lower-left at x y.
# Returns the instance bounding box in um.
proc layout::device {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    return [layout::place $name $x $y]
}

# Bounding box of one layer inside a placed instance, in um
proc layout::extent {name layer} {
    select top cell
    expand
    select cell $name
    set bbox [box values]
    select clear
    box values {*}[lmap v $bbox {set v ${v}um}]
    select area $layer
    set area [select bbox]
    select clear
    if {[llength $area] != 4 || [lindex $area 0] >= [lindex $area 2]} {
        error "no $layer found in instance $name"
    }
    return $area
}

# Contact of a kit type over a box, with the kit's own enclosures
proc layout::contact {kind x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    # The kit's contact procedures read the box in internal units
    units internal
    sky130::${kind}_draw
    units microns
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

proc layout::pin {name index layer x0 y0 x1 y1 {use signal} {class bidirectional}} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make $index
    port $name use $use
    port $name class $class
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

proc layout::finish {cell} {
    select top cell
    file mkdir $::env(ROOT)/build/gds
    gds write $::env(ROOT)/build/gds/$cell.gds
}

# ---------------------------------------------------------------------------
# Placement and probing
# ---------------------------------------------------------------------------

# Move a placed instance so that its lower-left lands at x y
proc layout::place {name x y} {
    select cell $name
    move to ${x}um ${y}um
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# Like layout::device, but generated at x y, because Magic refuses to drop
# a second identical device onto the first at the origin
proc layout::device_at {device name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$args
    return [layout::place $name $x $y]
}

# Bounding box of one layer inside a box, in um, or an empty list
proc layout::probe {layer x0 y0 x1 y1} {
    select top cell
    expand
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select area $layer
    set area [select bbox]
    select clear
    if {[llength $area] != 4 || [lindex $area 0] >= [lindex $area 2]} {
        return {}
    }
    return $area
}

# ---------------------------------------------------------------------------
# Substrate and well taps
# ---------------------------------------------------------------------------

# Horizontal tap strip over a contact box 0.17 um high, kind p or n
proc layout::tap {kind x0 y0 x1 y1} {
    switch $kind {
        p   {set types {psc psd}}
        n   {set types {nsc nsd}}
        default {error "unknown tap kind $kind"}
    }
    lassign $types contact diffusion
    layout::rect $contact $x0 $y0 $x1 $y1
    layout::rect li [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    layout::rect $diffusion [expr {$x0 - 0.12}] $y0 [expr {$x1 + 0.12}] $y1
}

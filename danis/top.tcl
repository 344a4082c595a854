# danis::top -- the plan of a top level: blocks stacked in one column, joined by a channel of
# vertical metal 3 lines, one a net, at their left edge.
#
# Every block is drawn with `ports left`, so that each of its ports has a metal 4 track that runs to
# the block's left edge with its line to itself. A metal 4 stub carries the track on to its net's line
# in the channel, where a via 3 joins them. The stubs cross the other nets' lines on metal 4 and lie at
# the heights of their blocks' tracks, which the blocks keep apart, so no two of them meet. The top's
# ports are labelled on their lines, and so is every other net of the top.
#
# Lengths are whole units of 5 nm inside and um in the plan, as in danis::block, whose readers and
# rules this file uses. Plain Tcl 8.6, so that Magic's interpreter can source it too.

source [file join [file dirname [file normalize [info script]]] block.tcl]

namespace eval ::danis::top {
    namespace export read_place load plan
}

# The placement file at path: Tcl commands, evaluated in a safe interpreter,
#   cell NAME           the subcircuit that it places
#   spacing UM          the gap between two blocks, and between the channel and the blocks
#   column INST ...     the blocks, bottom first
# Returns a dict of cell, spacing (5 nm units) and column.
proc ::danis::top::read_place {path} {
    set text [::danis::datafile::text $path placement]
    set safe [interp create -safe]
    variable got [dict create]
    foreach command {cell spacing column} {
        interp alias $safe $command {} ::danis::top::setkey $command
    }
    set failed [catch {$safe eval $text} err]
    interp delete $safe
    set d $got
    unset got
    if {$failed} {
        error "danis: $path: $err"
    }
    foreach key {cell spacing column} {
        if {![dict exists $d $key]} {
            error "danis: $path says no $key"
        }
    }
    if {[catch {::danis::block::du [dict get $d spacing] spacing} s] || $s < 0} {
        error "danis: $path: spacing = \"[dict get $d spacing]\" is no length of 0 um or more on the 5 nm grid"
    }
    dict set d spacing $s
    return $d
}

proc ::danis::top::setkey {key args} {
    variable got
    if {[dict exists $got $key]} {
        error "$key is given twice"
    }
    if {$key eq "column"} {
        if {[llength $args] == 0} {
            error "the column names no block"
        }
        dict set got $key $args
        return
    }
    if {[llength $args] != 1} {
        error "$key takes one value"
    }
    dict set got $key [lindex $args 0]
}

# Check that the column places every instance of the subcircuit exactly once and names no other.
proc ::danis::top::check_place {place subckt} {
    set name [dict get $subckt name]
    set known [lmap i [dict get $subckt instances] {dict get $i name}]
    set seen {}
    foreach inst [dict get $place column] {
        if {$inst ni $known} {
            error "danis: the placement names $inst, which $name has no instance of"
        }
        if {$inst in $seen} {
            error "danis: the placement places $inst twice"
        }
        lappend seen $inst
    }
    foreach inst $known {
        if {$inst ni $seen} {
            error "danis: instance $inst of $name is not placed"
        }
    }
}

# The netlist that holds the subcircuit of block cell: CELL.spice beside the top's schematic, else
# spicedir/CELL.spice.
proc ::danis::top::block_netlist {cell schematic spicedir} {
    foreach path [list [file join [file dirname $schematic] $cell.spice] [file join $spicedir $cell.spice]] {
        if {[file readable $path]} {
            return $path
        }
    }
    error "danis: no netlist of block $cell beside $schematic or in $spicedir"
}

# Read everything that a plan needs and compute it: the placement file, the top's schematic, each
# block's pins (its .subckt line) and its layout magdir/CELL.mag. overrides puts other values over
# danis::block's rule table (um, um2).
proc ::danis::top::load {placepath schematic magdir spicedir {overrides {}}} {
    set place [read_place $placepath]
    set subckt [::danis::block::read_subckt $schematic [dict get $place cell]]
    check_place $place $subckt
    set blocks [dict create]
    foreach i [dict get $subckt instances] {
        set cell [dict get $i cell]
        if {[dict exists $blocks $cell]} continue
        set pins [::danis::block::read_pins [block_netlist $cell $schematic $spicedir] $cell]
        set path [file join $magdir $cell.mag]
        set mag [::danis::block::read_mag $path]
        foreach pin $pins {
            if {![dict exists $mag ports $pin]} {
                error "danis: $path has no port label $pin (pins of $cell: $pins)"
            }
        }
        dict set blocks $cell [dict create pins $pins mag $mag path $path]
    }
    return [plan $subckt $place $blocks $overrides]
}

# The plan of subcircuit subckt placed by place; blocks maps each block's cell to its pins, read
# layout and path. A dict, all lengths in um:
#   name, bbox      the top and its outline (the channel from x = 0, the lowest block from y = 0)
#   instances       {name cell x y flip}: the block's origin placed at x y (flip is always 0)
#   lines           {net x y1 y2 width}, on metal 3, left to right
#   stubs           {inst pin net x1 y1 x2 y2}, on metal 4, each ending in a via 3 on its line
#   paint           {layer x1 y1 x2 y2}, the metals first, then the vias
#   labels          {text layer x1 y1 x2 y2 port}: port is the index among the subcircuit's ports
#                   from 1, or 0 for an internal net
proc ::danis::top::plan {subckt place blocks {overrides {}}} {
    set r [::danis::block::rules $overrides]
    dict with r {}
    set spacing [dict get $place spacing]
    set byname [dict create]
    foreach i [dict get $subckt instances] {
        dict set byname [dict get $i name] $i
    }

    # nets, the top's ports first
    set nets [dict get $subckt ports]
    foreach i [dict get $subckt instances] {
        foreach net [dict get $i nets] {
            if {$net ni $nets} {lappend nets $net}
        }
    }

    # channel lines, a strap's width and metal 3's spacing apart
    set hs [expr {$strap / 2}]
    set h3 [expr {$via3 / 2}]
    set pitch [expr {$strap + $m3_space}]
    set linex [dict create]
    set k 0
    foreach net $nets {
        dict set linex $net [expr {$hs + $k * $pitch}]
        incr k
    }
    set x0 [expr {$hs + ($k - 1) * $pitch + $hs + max($spacing, $m3_space)}]

    # blocks, bottom first, their left edges at x0
    set instances {}
    set stubs {}
    set vias {}
    set ys [dict create]
    set y 0
    foreach name [dict get $place column] {
        set i [dict get $byname $name]
        set cell [dict get $i cell]
        set b [dict get $blocks $cell]
        set pins [dict get $b pins]
        set inets [dict get $i nets]
        if {[llength $pins] != [llength $inets]} {
            error "danis: instance $name has [llength $inets] nets and its block $cell [llength $pins] pins ($pins)"
        }
        lassign [dict get $b mag bbox] bx1 by1 bx2 by2
        set ox [expr {$x0 - $bx1}]
        set oy [expr {$y - $by1}]
        lappend instances [list $name $cell $ox $oy]
        foreach pin $pins net $inets {
            lassign [dict get $b mag ports $pin] layer rect
            lassign $rect px1 py1 px2 py2
            if {$layer ne "metal4" || $px1 != $bx1} {
                error "danis: port $pin of [dict get $b path] is no metal 4 track that reaches its left edge\
                    (draw $cell with ports left)"
            }
            if {$py2 - $py1 < $via3 + 2 * $via3_m4} {
                error "danis: port $pin of [dict get $b path] is narrower than a via 3 with its metal 4"
            }
            set x [dict get $linex $net]
            set ty [expr {$oy + ($py1 + $py2) / 2}]
            set stub [list [expr {$x - $h3 - $via3_m4}] [expr {$oy + $py1}] [expr {$x0 + $track_space}] [expr {$oy + $py2}]]
            lappend stubs [list $name $pin $net {*}$stub]
            lappend vias [list via3 [expr {$x - $h3}] [expr {$ty - $h3}] [expr {$x + $h3}] [expr {$ty + $h3}]]
            dict lappend ys $net $ty
        }
        set y [expr {$y + $by2 - $by1 + $spacing}]
    }

    # no two stubs of other nets nearer than metal 4's spacing
    foreach a $stubs {
        foreach b $stubs {
            if {[lindex $a 2] eq [lindex $b 2]} continue
            if {[::danis::block::gap [lrange $a 3 6] [lrange $b 3 6]] < $m4_space} {
                error "danis: the stubs of [lindex $a 0] [lindex $a 1] and [lindex $b 0] [lindex $b 1] come nearer\
                    than metal 4's spacing"
            }
        }
    }

    # each line from its lowest via to its highest, at least metal 3's least length
    set lines {}
    foreach net $nets {
        if {![dict exists $ys $net]} {
            error "danis: net $net reaches no block"
        }
        set x [dict get $linex $net]
        set low [tcl::mathfunc::min {*}[dict get $ys $net]]
        set high [tcl::mathfunc::max {*}[dict get $ys $net]]
        set y1 [expr {$low - $h3 - $via3_side}]
        set y2 [expr {$high + $h3 + $via3_side}]
        set short [expr {$m3_length - ($y2 - $y1)}]
        if {$short > 0} {
            set y1 [expr {$y1 - $short / 2}]
            set y2 [expr {$y1 + $m3_length}]
        }
        lappend lines [list $net $x $y1 $y2]
    }

    set paint {}
    set labels {}
    foreach line $lines {
        lassign $line net x y1 y2
        set rect [list [expr {$x - $hs}] $y1 [expr {$x + $hs}] $y2]
        lappend paint [list metal3 {*}$rect]
        set port [expr {[lsearch -exact [dict get $subckt ports] $net] + 1}]
        lappend labels [list $net metal3 {*}$rect $port]
    }
    foreach s $stubs {
        lappend paint [list metal4 {*}[lrange $s 3 6]]
    }
    lappend paint {*}$vias

    # outline: the channel and the blocks
    set bbox {0 0 0 0}
    foreach item $paint {
        set bbox [::danis::block::union $bbox [lrange $item 1 4]]
    }
    foreach item $instances {
        lassign $item name cell ox oy
        lassign [dict get $blocks $cell mag bbox] bx1 by1 bx2 by2
        set bbox [::danis::block::union $bbox [list [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx2}] [expr {$oy + $by2}]]]
    }

    set um4 {apply {{list} {lmap v $list {::danis::block::um $v}}}}
    return [dict create name [dict get $subckt name] bbox [{*}$um4 $bbox] \
        instances [lmap item $instances {
            lassign $item name cell ox oy
            list $name $cell [::danis::block::um $ox] [::danis::block::um $oy] 0
        }] \
        lines [lmap line $lines {
            lassign $line net x y1 y2
            list $net {*}[{*}$um4 [list $x $y1 $y2 $strap]]
        }] \
        stubs [lmap s $stubs {list {*}[lrange $s 0 2] {*}[{*}$um4 [lrange $s 3 6]]}] \
        paint [lmap item $paint {list [lindex $item 0] {*}[{*}$um4 [lrange $item 1 4]]}] \
        labels [lmap l $labels {list [lindex $l 0] [lindex $l 1] {*}[{*}$um4 [lrange $l 2 5]] [lindex $l 6]}]]
}

package provide danis::top 0.1

# danis::block -- the placement and wiring plan of a block drawn from its schematic.
#
# A block is a hand-written subcircuit whose every instance is a cell that make has drawn (CELL.mag)
# and netlisted (CELL.spice). A placement file puts the instances in rows; this file reads the
# schematic, the cells' pin order (their .subckt lines) and pin rectangles (their port labels), and
# computes a plan that danis/magic/block.tcl paints without further choices:
#   rows      the cells of a row stand side by side, spacing apart, and the rows spacing apart; a row
#             stands on its bottom line, a flipped row (mirrored in y) hangs from its top line; a slot
#             may stack two cells in a column, the second mirrored to face the first;
#   bands     at each boundary between two rows, and at the block's bottom and top, horizontal metal 4
#             tracks, one for each net that a pin sends there (supply rails wider), in two sides: the
#             lower side for the row below, the upper side for the row above. A side lies over its own
#             row, inward of the row's edge pins; tracks of disjoint x share a line, and what a row
#             has no room for lies in the gap between the rows, which grows to hold it;
#   straps    each pin reaches its track by a vertical metal 3 strap that ends in a via 3: a metal 1
#             pin through a via 1 and a via 2 stacked on it, a metal 3 pin directly. A pin goes the way
#             of its cell's nearer edge; one that faces its column's other cell turns round and leaves
#             sideways, by a metal 2 leg to a strap beside the column;
#   risers    a net with two tracks or more is joined by a vertical metal 3 riser over the rows, in a
#             column clear of all other metal 3, through a via 3 on each of its tracks;
#   labels    every net of the subcircuit on its lowest track, its ports as ports.
# The cells use metal 1 and 2 (the stacks' lanes, the PNP array's tracks) and metal 3 only on the PNP
# array's bars, and no metal 4, so the tracks cross every cell and only the wells' spacing stays
# between the rows. Every place of a via stack and strap is checked against the metal of the cells
# near it (read from their .mag) and the plan's other metal before it is taken, so that the plan is
# clean by construction and fails, naming the pin, where it is not.
#
# Lengths are kept as whole units of 5 nm (Magic's internal unit at magscale 1 2) and given in um in
# the plan. This file is plain Tcl 8.6 with no package dependencies, so that Magic's interpreter can
# source it too; it reads files as the description readers do (danis/datafile.tcl).

source [file join [file dirname [file normalize [info script]]] datafile.tcl]

namespace eval ::danis::block {
    namespace export read_subckt read_pins read_mag read_place check_place plan load
    # Rules and choices, um and um2, from sky130A.tech (Magic's drawn vias: via 1 0.26, via 2 0.28 and
    # via 3 0.32 um; metal 1 beyond a via 1 and metal 3 beyond a via 3 by 0.03 um on two opposite sides,
    # metal 4 beyond a via 3 by 0.005 um all round).
    variable rule {
        via1        0.26
        via2        0.28
        via3        0.32
        via1_side   0.03
        via3_side   0.03
        via3_m4     0.005
        pad         0.40
        strap       0.34
        track       0.40
        rail        0.60
        m1_space    0.14
        m2_space    0.14
        m3_space    0.30
        m4_space    0.30
        m1_width    0.14
        m2_width    0.14
        m3_width    0.30
        m4_width    0.30
        m3_area     0.24
        m4_area     0.24
        track_space 0.30
        track_gap   0.40
        edge        2.00
        riser_room  2.00
        via_step    0.05
    }
    # Magic's layers by the conductor that they carry: a contact carries both of its metals.
    variable conductors {
        metal1 {m1} viali {m1} via1 {m1 m2} metal2 {m2} via2 {m2 m3} metal3 {m3} via3 {m3 m4}
        metal4 {m4} via4 {m4 m5} metal5 {m5}
    }
}

# A length in um as whole 5 nm units; an error unless it lies on the 5 nm grid.
proc ::danis::block::du {um what} {
    if {![string is double -strict $um]} {
        error "$what = \"$um\" is no length"
    }
    set u [expr {$um / 0.005}]
    if {abs($u - round($u)) > 1e-6} {
        error "$what = $um um is off the 5 nm grid"
    }
    return [expr {int(round($u))}]
}

proc ::danis::block::um {u} {
    return [format %.3f [expr {$u * 0.005}]]
}

# The rule table in 5 nm units (areas in square units), with overrides (um, um2) put over it.
proc ::danis::block::rules {{overrides {}}} {
    variable rule
    set r {}
    dict for {key value} [dict merge $rule $overrides] {
        if {![dict exists $rule $key]} {
            error "danis: no rule $key"
        }
        if {[string match *_area $key]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "$key = \"$value\" is no area"
            }
            dict set r $key [expr {int(ceil($value / 0.000025 - 1e-6))}]
        } else {
            dict set r $key [du $value $key]
        }
    }
    # a track carries a via 3 across it, with metal 3 (the strap's end) and metal 4 beyond it
    dict with r {}
    foreach {choice least what} [list track [expr {$via3 + 2 * max($via3_side, $via3_m4)}] "a via 3 and its enclosures" \
            track $m4_width "metal 4's width" rail $m4_width "metal 4's width" strap $via3 "a via 3" \
            strap $m3_width "metal 3's width"] {
        if {[dict get $r $choice] < $least} {
            error "danis: $choice = [um [dict get $r $choice]] um is narrower than $what ([um $least] um)"
        }
    }
    foreach {key area width} {m3_length m3_area strap m4_length m4_area track m4_rail_length m4_area rail} {
        dict set r $key [expr {([dict get $r $area] + [dict get $r $width] - 1) / [dict get $r $width]}]
    }
    return $r
}

# SPICE lines with continuations joined and comments dropped: a list of {line-number text}.
proc ::danis::block::spicelines {text} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $out] == 0} {
                error "line $n continues no line"
            }
            lset out end 1 "[lindex $out end 1] [string range $line 1 end]"
            continue
        }
        lappend out [list $n $line]
    }
    return $out
}

# The subcircuit name of the schematic at path: a dict of ports (in order) and instances, each a dict
# of name, cell and nets (in the cell's pin order). Only subcircuit instances (X lines) are allowed:
# every device of a block is in a cell.
proc ::danis::block::read_subckt {path name} {
    set text [::danis::datafile::text $path schematic]
    set inside 0
    set found 0
    set ports {}
    set instances {}
    foreach item [spicelines $text] {
        lassign $item n line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "."} {
            error "danis: $path line $n: \"[lindex $words 0]\" inside subcircuit $name"
        }
        if {[string index $first 0] ne "x" || [llength $words] < 3} {
            error "danis: $path line $n: \"$line\" is no cell instance; a block holds only cells"
        }
        if {[string first = $line] >= 0} {
            error "danis: $path line $n: instance [lindex $words 0] has parameters; a block's cells take none"
        }
        set inst [lindex $words 0]
        foreach other $instances {
            if {[dict get $other name] eq $inst} {
                error "danis: $path line $n: instance $inst is there twice"
            }
        }
        lappend instances [dict create name $inst cell [lindex $words end] nets [lrange $words 1 end-1]]
    }
    if {!$found} {
        error "danis: $path holds no subcircuit $name"
    }
    if {$inside} {
        error "danis: $path: subcircuit $name has no .ends"
    }
    if {[llength $instances] == 0} {
        error "danis: $path: subcircuit $name has no instance"
    }
    return [dict create name $name ports $ports instances $instances]
}

# The pin order of cell, from the .subckt line of its netlist at path.
proc ::danis::block::read_pins {path cell} {
    set text [::danis::datafile::text $path "netlist of cell $cell"]
    foreach item [spicelines $text] {
        lassign $item n line
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            if {[llength $words] < 3} {
                error "danis: $path line $n: subcircuit $cell has no pin"
            }
            return [lrange $words 2 end]
        }
    }
    error "danis: $path holds no subcircuit $cell"
}

# The layout at path (a Magic .mag file): a dict of
#   bbox     {x1 y1 x2 y2} of its paint, subcells and port labels (the checkpaint excluded), 5 nm
#            units
#   metal    conductor (m1 .. m4) -> list of rectangles, 5 nm units
#   blocked  the boxes of its subcells, whose metal is not read: no via of the plan lands on them
#   ports    port name -> {layer rectangle}, from each label that a port line follows
# One unit of the file is 10 nm times the magscale ratio (sky130A's lambda is 10 nm; magscale 1 2 gives
# 5 nm). A line that is not understood fails, with its number.
proc ::danis::block::read_mag {path} {
    variable conductors
    set text [::danis::datafile::text $path layout]
    set scale 2
    set layer ""
    set metal [dict create]
    set blocked {}
    set ports [dict create]
    set boxes {}
    set label ""
    # The transform of the subcell being read, "none" outside a use block.
    set use none
    set n 0
    set bad {apply {{path n line} {error "danis: $path line $n is not understood: \"$line\""}}}
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} {
            if {$a == 0 || $b == 0 || (2 * $a) % $b != 0} {
                error "danis: $path line $n: magscale $a $b is no multiple of 5 nm"
            }
            set scale [expr {2 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set label ""
        } elseif {[string match "rect *" $line]} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2] || $x2 < $x1 || $y2 < $y1} {
                {*}$bad $path $n $line
            }
            if {$layer eq "" || $layer in {labels properties end}} {
                {*}$bad $path $n $line
            }
            set r [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            if {$layer eq "checkpaint"} continue
            lappend boxes $r
            if {[dict exists $conductors $layer]} {
                foreach c [dict get $conductors $layer] {
                    dict lappend metal $c $r
                }
            }
        } elseif {[string match "rlabel *" $line]} {
            if {![regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> l x1 y1 x2 y2 name]
                    || $x2 < $x1 || $y2 < $y1} {
                {*}$bad $path $n $line
            }
            set label [list $name $l [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]]
        } elseif {[string match "flabel *" $line]} {
            if {![regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \d+ -?\d+ -?\d+ -?\d+ (\S+)$} $line -> l x1 y1 x2 y2 name]
                    || $x2 < $x1 || $y2 < $y1} {
                {*}$bad $path $n $line
            }
            set label [list $name $l [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]]
        } elseif {[string match "port *" $line]} {
            if {$label eq "" || ![regexp {^port \d+ } $line]} {
                {*}$bad $path $n $line
            }
            lassign $label name l r
            if {![dict exists $ports $name]} {
                dict set ports $name [list $l $r]
            }
            # A port is part of the cell's outline even where nothing is painted under it.
            lappend boxes $r
            set label ""
        } elseif {[string match "use *" $line]} {
            set use {}
        } elseif {[string match "transform *" $line]} {
            if {$use ne "" || ![regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
                {*}$bad $path $n $line
            }
            set use [list $a $b $c $d $e $f]
        } elseif {[string match "box *" $line]} {
            if {[llength $use] != 6 || ![regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                {*}$bad $path $n $line
            }
            lassign $use a b c d e f
            set xs {}
            set ys {}
            foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
                lappend xs [expr {($a * $x + $b * $y + $c) * $scale}]
                lappend ys [expr {($d * $x + $e * $y + $f) * $scale}]
            }
            set r [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            lappend boxes $r
            lappend blocked $r
            set use none
        } elseif {[regexp {^(magic|tech|timestamp|string)( |$)} $line] || [regexp {^array( -?\d+){6}$} $line]} {
            # Header lines, properties and array counts say nothing that the plan uses.
        } else {
            {*}$bad $path $n $line
        }
    }
    if {[llength $boxes] == 0} {
        error "danis: $path has no paint"
    }
    set bbox [lindex $boxes 0]
    foreach r $boxes {
        set bbox [union $bbox $r]
    }
    return [dict create bbox $bbox metal $metal blocked $blocked ports $ports]
}

# Rectangles {x1 y1 x2 y2}.
proc ::danis::block::union {a b} {
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    return [list [expr {min($a1, $b1)}] [expr {min($a2, $b2)}] [expr {max($a3, $b3)}] [expr {max($a4, $b4)}]]
}

proc ::danis::block::shift {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# The gap between two rectangles: 0 where they touch or overlap, else the larger of the x and y gaps.
# Two corners are at least that far apart, so a gap that passes here passes the rule's spacing too.
proc ::danis::block::gap {a b} {
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    set gx [expr {max($b1 - $a3, $a1 - $b3, 0)}]
    set gy [expr {max($b2 - $a4, $a2 - $b4, 0)}]
    return [expr {max($gx, $gy)}]
}

# Whether two rectangles overlap or share a piece of an edge (not a corner alone): one piece of metal.
proc ::danis::block::joined {a b} {
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    set ox [expr {min($a3, $b3) - max($a1, $b1)}]
    set oy [expr {min($a4, $b4) - max($a2, $b2)}]
    return [expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}]
}

# Overlap or contact (a shared edge joins two pieces of one conductor).
proc ::danis::block::touches {a b} {
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    return [expr {$a1 <= $b3 && $b1 <= $a3 && $a2 <= $b4 && $b2 <= $a4}]
}

# The placement file at path: Tcl commands, evaluated in a safe interpreter,
#   cell NAME           the subcircuit that it places
#   spacing UM          the gap between cells in a row, and the least height of a channel
#   rails NET ...       the supply nets, drawn as wide tracks and trunks
#   ports left|right    every port's lowest track runs to that edge of the block and keeps its
#                       line to itself from there to its far end, so that the level above can
#                       join it at the edge without crossing the block
#   row ?-flip? SLOT ...
#                       one row, left to right; the first row is the bottom one. A slot is an
#                       instance, or a list of two stacked in one column from the row's line. With
#                       -flip the row's cells stand upside down (mirrored in y) and hang from the
#                       row's top, so that the pins at their bottom face the row above
# Returns a dict of cell, spacing (5 nm units), rails, ports (the edge, or "" without the key), rows
# (each a list of slots, each a list of instances) and flips (a 0 or 1 a row).
proc ::danis::block::read_place {path} {
    set text [::danis::datafile::text $path placement]
    set safe [interp create -safe]
    variable got [dict create rows {} flips {}]
    foreach command {cell spacing rails ports} {
        interp alias $safe $command {} ::danis::block::setkey $command
    }
    interp alias $safe row {} ::danis::block::addrow
    set failed [catch {$safe eval $text} err]
    interp delete $safe
    set d $got
    unset got
    if {$failed} {
        error "danis: $path: $err"
    }
    foreach key {cell spacing} {
        if {![dict exists $d $key]} {
            error "danis: $path says no $key"
        }
    }
    if {![dict exists $d rails]} {
        dict set d rails {}
    }
    if {![dict exists $d ports]} {
        dict set d ports ""
    } elseif {[dict get $d ports] ni {left right}} {
        error "danis: $path: ports = \"[dict get $d ports]\" is no edge (left or right)"
    }
    if {[llength [dict get $d rows]] == 0} {
        error "danis: $path places no row"
    }
    if {[catch {du [dict get $d spacing] spacing} s] || $s < 0} {
        error "danis: $path: spacing = \"[dict get $d spacing]\" is no length of 0 um or more on the 5 nm grid"
    }
    dict set d spacing $s
    return $d
}

proc ::danis::block::setkey {key args} {
    variable got
    if {[dict exists $got $key]} {
        error "$key is given twice"
    }
    if {$key ne "rails" && [llength $args] != 1} {
        error "$key takes one value"
    }
    dict set got $key [expr {$key eq "rails" ? $args : [lindex $args 0]}]
}

proc ::danis::block::addrow {args} {
    variable got
    set flip [expr {[lindex $args 0] eq "-flip"}]
    if {$flip} {
        set args [lrange $args 1 end]
    }
    if {[llength $args] == 0} {
        error "a row names no instance"
    }
    foreach slot $args {
        if {[catch {llength $slot} n] || $n < 1 || $n > 2} {
            error "a slot of a row is one instance or a column of two: \"$slot\""
        }
    }
    dict lappend got rows $args
    dict lappend got flips $flip
}

# A layout read by read_mag, mirrored in y (Magic's orientation v): every rectangle {x1 y1 x2 y2}
# becomes {x1 -y2 x2 -y1}.
proc ::danis::block::flipped {mag} {
    set flip {apply {{r} {lassign $r x1 y1 x2 y2; list $x1 [expr {-$y2}] $x2 [expr {-$y1}]}}}
    dict set mag bbox [{*}$flip [dict get $mag bbox]]
    dict for {c rects} [dict get $mag metal] {
        dict set mag metal $c [lmap r $rects {{*}$flip $r}]
    }
    dict set mag blocked [lmap r [dict get $mag blocked] {{*}$flip $r}]
    dict for {name port} [dict get $mag ports] {
        dict set mag ports $name [list [lindex $port 0] [{*}$flip [lindex $port 1]]]
    }
    return $mag
}

# Check that the placement places every instance of the subcircuit exactly once and names no other,
# and that its rails are nets of the subcircuit.
proc ::danis::block::check_place {place subckt} {
    set name [dict get $subckt name]
    set known [lmap i [dict get $subckt instances] {dict get $i name}]
    set seen {}
    foreach row [dict get $place rows] {
        foreach inst [concat {*}$row] {
            if {$inst ni $known} {
                error "danis: the placement names $inst, which $name has no instance of"
            }
            if {$inst in $seen} {
                error "danis: the placement places $inst twice"
            }
            lappend seen $inst
        }
    }
    foreach inst $known {
        if {$inst ni $seen} {
            error "danis: instance $inst of $name is not placed"
        }
    }
    set nets [dict get $subckt ports]
    foreach i [dict get $subckt instances] {
        lappend nets {*}[dict get $i nets]
    }
    foreach rail [dict get $place rails] {
        if {$rail ni $nets} {
            error "danis: the rail $rail is no net of $name"
        }
    }
}

# Read everything that a plan needs and compute it: the placement file, the schematic, and each cell's
# netlist spicedir/CELL.spice and layout magdir/CELL.mag. overrides puts other values over the rule
# table (um, um2).
proc ::danis::block::load {placepath schematic magdir spicedir {overrides {}}} {
    set place [read_place $placepath]
    set subckt [read_subckt $schematic [dict get $place cell]]
    check_place $place $subckt
    set cells [dict create]
    foreach i [dict get $subckt instances] {
        set cell [dict get $i cell]
        if {[dict exists $cells $cell]} continue
        set path [file join $magdir $cell.mag]
        set pins [read_pins [file join $spicedir $cell.spice] $cell]
        set mag [read_mag $path]
        foreach pin $pins {
            if {![dict exists $mag ports $pin]} {
                error "danis: $path has no port label $pin (pins of $cell: $pins)"
            }
        }
        if {[dict exists $mag metal m4]} {
            error "danis: $path holds metal 4, where the plan's tracks run"
        }
        dict set cells $cell [dict create pins $pins mag $mag]
    }
    return [plan $subckt $place $cells $overrides]
}

# The plan of subcircuit subckt placed by place; cells maps each cell to its pins and read layout. A
# dict, all lengths in um:
#   name, bbox                  the block and its outline (the rows from x = 0 and y = 0 up)
#   instances                   {name cell x y flip}: the cell's origin placed at x y, the cell
#                               mirrored in y where flip is 1
#   bands                       {y1 y2 nets}, from the bottom; band k lies over the boundary below
#                               row k, the last one over the top row's top
#   tracks                      {net band y x1 x2 width}, on metal 4
#   risers                      {net x y1 y2 width}, on metal 3
#   straps                      {inst pin net band x y1 y2}
#   paint                       {layer x1 y1 x2 y2}, the metals first, then the vias
#   labels                      {text layer x1 y1 x2 y2 port}: port is the index among the
#                               subcircuit's ports from 1, or 0 for an internal net
proc ::danis::block::plan {subckt place cells {overrides {}}} {
    set r [rules $overrides]
    set spacing [dict get $place spacing]
    set rails [dict get $place rails]
    set rows [place_rows $subckt $place $cells]
    set pins [pins_of $subckt $rows $spacing]
    set escapes [list [dict get $place ports] [dict get $subckt ports]]
    set sides [sides_of $rows $pins $rails $r $escapes]
    set arranged [arrange $rows $sides $spacing $r]
    set rows [place_rows $subckt $place $cells [dict get $arranged gaps]]
    set pins [pins_of $subckt $rows $spacing]
    set sides [sides_of $rows $pins $rails $r $escapes]
    set bands [place_bands $rows $sides [dict get $arranged out] $r]
    set metal [cell_metal $rows]
    set straps [place_straps $pins $bands $metal $r]
    lassign [place_risers $straps $bands $rows $metal $rails $r] risers bands
    return [wires $subckt $rows $bands $straps $risers $r [dict get $place ports]]
}

# The rows, bottom first, stacked spacing apart from y = 0 (or with gaps below each row and above the
# top one, from arrange): each a dict of y (its bottom), height, width, flip and members (cells, each
# with its origin's x and y in 5 nm units, its box, its slot and its place in the slot's column). A
# row's cells stand on its bottom line; a flipped row's cells hang from its top line, so that the pins
# at their (mirrored) bottom face the row above. A slot's column is as wide as its widest cell and is
# stacked from the row's line, its second cell mirrored against the first, so that the two face
# each other.
proc ::danis::block::place_rows {subckt place cells {gaps {}}} {
    set spacing [dict get $place spacing]
    set byname [dict create]
    foreach i [dict get $subckt instances] {
        dict set byname [dict get $i name] $i
    }
    set rows {}
    set y [expr {[llength $gaps] ? [lindex $gaps 0] : 0}]
    set k 0
    foreach row [dict get $place rows] flip [dict get $place flips] {
        incr k
        set cursor 0
        set height 0
        set members {}
        set slot 0
        foreach names $row {
            set width 0
            set stacked 0
            set position 0
            foreach name $names {
                set i [dict get $byname $name]
                set cell [dict get $i cell]
                set c [dict get $cells $cell]
                set mirrored [expr {$flip ^ ($position % 2)}]
                if {$mirrored} {
                    dict set c mag [flipped [dict get $c mag]]
                }
                lassign [dict get $c mag bbox] x1 y1 x2 y2
                set pins [dict get $c pins]
                set nets [dict get $i nets]
                if {[llength $pins] != [llength $nets]} {
                    error "danis: instance $name has [llength $nets] nets and its cell $cell [llength $pins] pins ($pins)"
                }
                lappend members [dict create name $name cell $cell ox [expr {$cursor - $x1}] base $stacked \
                    flip $mirrored slot $slot position $position size [llength $names] \
                    pins $pins nets $nets mag [dict get $c mag]]
                set stacked [expr {$stacked + $y2 - $y1 + $spacing}]
                set width [expr {max($width, $x2 - $x1)}]
                incr position
            }
            set height [expr {max($height, $stacked - $spacing)}]
            set cursor [expr {$cursor + $width + $spacing}]
            incr slot
        }
        set members [lmap m $members {
            lassign [dict get $m mag bbox] - y1 - y2
            set base [dict get $m base]
            dict set m oy [expr {$flip ? $y + $height - $base - $y2 : $y + $base - $y1}]
            dict set m box [shift [dict get $m mag bbox] [dict get $m ox] [dict get $m oy]]
            dict remove $m base
        }]
        lappend rows [dict create y $y height $height width [expr {$cursor - $spacing}] flip $flip \
            members $members]
        set y [expr {$y + $height + ([llength $gaps] ? [lindex $gaps $k] : $spacing)}]
    }
    return $rows
}

# Every pin of every instance: a dict of inst, pin, net, layer, rect (absolute), row, up (1 when it goes
# to the band above its row), channel (its band), side (0 for a pin from the row below the band, 1
# from the row above), escape, box (its cell's, absolute) and width (the rows'). A pin goes the way of
# its cell's nearer edge (the stacks' D, S and B lie at their bottom, a one-row stack's G at its top,
# above its B): above and below a lone cell, up to its row's edge, nothing else stands in the cell's
# column. A pin that faces the other cell of its column goes the other way, and leaves its cell
# sideways (escape 1), because its own cell's pins stand in its way.
proc ::danis::block::pins_of {subckt rows spacing} {
    set width [tcl::mathfunc::max {*}[lmap row $rows {dict get $row width}]]
    set pins {}
    set k 0
    foreach row $rows {
        foreach m [dict get $row members] {
            lassign [dict get $m mag bbox] - by1 - by2
            foreach pin [dict get $m pins] net [dict get $m nets] {
                lassign [dict get $m mag ports $pin] layer rect
                if {$layer ni {metal1 metal2 metal3}} {
                    error "danis: pin $pin of cell [dict get $m cell] is labelled on $layer; a plan lands on metal 1, 2 or 3"
                }
                lassign $rect - y1 - y2
                set up [expr {$y1 + $y2 - 2 * $by1 > 2 * $by2 - $y1 - $y2}]
                # towards the row's line or away from it, and whether a cell of the column stands there
                set away [expr {$up ^ [dict get $row flip]}]
                set position [dict get $m position]
                set escape 0
                if {$away ? $position + 1 < [dict get $m size] : $position > 0} {
                    set up [expr {1 - $up}]
                    set escape 1
                    if {$away ? $position > 0 : $position + 1 < [dict get $m size]} {
                        error "danis: pin $pin of [dict get $m name] faces a cell of its column either way"
                    }
                }
                lappend pins [dict create inst [dict get $m name] pin $pin net $net layer $layer \
                    rect [shift $rect [dict get $m ox] [dict get $m oy]] row $k up $up \
                    channel [expr {$k + $up}] side [expr {1 - $up}] escape $escape box [dict get $m box] \
                    width $width]
            }
        }
        incr k
    }
    set reached [lsort -unique [lmap p $pins {dict get $p net}]]
    foreach port [dict get $subckt ports] {
        if {$port ni $reached} {
            error "danis: port $port of [dict get $subckt name] reaches no instance"
        }
    }
    return $pins
}

# The sides of the bands: {band side} -> a dict of items (net -> {width x1 x2}, the x that its track
# holds for its straps: its pins' span, or their cells' span and spacing beside them for a pin that
# escapes) and depth (of the edge pins, those within edge of their row's edge). Band k lies at the
# boundary below row k (the last one above the top row); side 0 holds the tracks of the row below's
# pins, side 1 those of the row above. escapes is {edge ports}: with an edge (left or right), each
# port's lowest track runs to it.
proc ::danis::block::sides_of {rows pins rails r {escapes {{} {}}}} {
    dict with r {}
    set sides [dict create]
    foreach p $pins {
        set row [lindex $rows [dict get $p row]]
        set key [list [dict get $p channel] [dict get $p side]]
        if {![dict exists $sides $key]} {
            dict set sides $key [dict create items {} depth 0]
        }
        lassign [dict get $p rect] x1 y1 x2 y2
        if {[dict get $p escape]} {
            lassign [dict get $p box] x1 - x2 -
            set x1 [expr {$x1 - 2 * $strap}]
            set x2 [expr {$x2 + 2 * $strap}]
        }
        set x1 [expr {$x1 - $strap / 2}]
        set x2 [expr {$x2 + $strap / 2}]
        set net [dict get $p net]
        set w [expr {$net in $rails ? $rail : $track}]
        if {[dict exists $sides $key items $net]} {
            lassign [dict get $sides $key items $net] - a b
            set x1 [expr {min($x1, $a)}]
            set x2 [expr {max($x2, $b)}]
        }
        dict set sides $key items $net [list $w $x1 $x2]
        set d [expr {[dict get $p up] ? [dict get $row y] + [dict get $row height] - $y1 : $y2 - [dict get $row y]}]
        if {![dict get $p escape] && $d <= $edge && $d > [dict get $sides $key depth]} {
            dict set sides $key depth $d
        }
    }
    # a net of two tracks or more keeps room on each for its riser, where its tracks need the least
    # length in all to reach it
    set spans [dict create]
    dict for {key side} $sides {
        dict for {net item} [dict get $side items] {
            dict lappend spans $net [lrange $item 1 2]
        }
    }
    dict for {net list} $spans {
        if {[llength $list] < 2} continue
        set best ""
        foreach x [concat {*}$list] {
            set cost 0
            foreach span $list {
                lassign $span a b
                incr cost [expr {max(0, $a - $x, $x - $b)}]
            }
            if {$best eq "" || $cost < [lindex $best 1]} {set best [list $x $cost]}
        }
        set x [lindex $best 0]
        dict for {key side} $sides {
            if {![dict exists $side items $net]} continue
            lassign [dict get $side items $net] w x1 x2
            dict set sides $key items $net [list $w [expr {min($x1, $x - $riser_room)}] [expr {max($x2, $x + $riser_room)}]]
        }
    }
    # within the rows, and at least as long as metal 4's least area asks
    set width [tcl::mathfunc::max {*}[lmap row $rows {dict get $row width}]]
    lassign $escapes escape ports
    if {$escape ne ""} {
        foreach net $ports {
            set keys [dict keys [dict filter $sides script {key side} {dict exists $side items $net}]]
            set lowest [lindex [lsort -integer -index 0 [lsort -integer -index 1 $keys]] 0]
            lassign [dict get $sides $lowest items $net] w x1 x2
            dict set sides $lowest items $net [expr {$escape eq "left" ? [list $w 0 $x2] : [list $w $x1 $width]}]
        }
    }
    dict for {key side} $sides {
        dict for {net item} [dict get $side items] {
            lassign $item w x1 x2
            set least [expr {$w == $rail ? $m4_rail_length : $m4_length}]
            if {$x2 - $x1 < $least} {
                set x1 [expr {($x1 + $x2 - $least) / 2}]
                set x2 [expr {$x1 + $least}]
            }
            set x1 [expr {max($x1, 0)}]
            set x2 [expr {min($x2, $width)}]
            dict set sides $key items $net [list $w $x1 [expr {max($x2, $x1 + $least)}]]
        }
    }
    return $sides
}

# Pack tracks {net width x1 x2} from a base line: each at the least offset where it keeps metal 4's
# spacing from those packed before it, the longest first (rails and long nets), so that short nets of
# disjoint spans share a line. Returns a dict of net -> offset of its near edge.
proc ::danis::block::pack {items r} {
    set s [dict get $r track_space]
    set order [lsort -integer -decreasing -index 0 [lmap {net item} $items {
        lassign $item w x1 x2
        list [expr {$x2 - $x1}] $net $w $x1 $x2
    }]]
    set done {}
    set out [dict create]
    foreach item $order {
        lassign $item - net w x1 x2
        set offset 0
        set moved 1
        while {$moved} {
            set moved 0
            foreach d $done {
                lassign $d a1 a2 b1 b2
                if {$a1 < $x2 + $s && $x1 < $a2 + $s && $b1 < $offset + $w + $s && $offset < $b2 + $s} {
                    set offset [expr {$b2 + $s}]
                    set moved 1
                }
            }
        }
        lappend done [list $x1 $x2 $offset [expr {$offset + $w}]]
        dict set out $net $offset
    }
    return $out
}

# The height that a packing takes (the greatest far edge), 0 for none.
proc ::danis::block::packed_height {items offsets} {
    set h 0
    dict for {net offset} $offsets {
        set h [expr {max($h, $offset + [lindex [dict get $items $net] 0])}]
    }
    return $h
}

# Whether two packings from opposite lines height apart keep every pair of tracks that overlap in x
# (with spacing) one over the other, the lower side's under the upper side's.
proc ::danis::block::pair_fits {lower lowoff upper upoff height r} {
    set s [dict get $r track_space]
    dict for {net offset} $lowoff {
        lassign [dict get $lower $net] w x1 x2
        dict for {other uoffset} $upoff {
            lassign [dict get $upper $other] uw u1 u2
            if {$u1 < $x2 + $s && $x1 < $u2 + $s && $offset + $w + $s + $uoffset + $uw > $height} {
                return 0
            }
        }
    }
    return 1
}

proc ::danis::block::side_items {sides key} {
    return [expr {[dict exists $sides $key] ? [dict get $sides $key items] : {}}]
}

proc ::danis::block::side_depth {sides key} {
    return [expr {[dict exists $sides $key] ? [dict get $sides $key depth] : 0}]
}

# Where each track lies: over its own row, inward of the row's edge pins, so that no strap crosses the
# other row's pins, as many as the row has room for with both of its sides (the lower side of the
# band above and the upper side of the band below), the longest first; the rest lie outward, beyond
# the edge pins, in the gap between the rows, which grows to hold them. Returns a dict of gaps (below
# each row, and above the top one) and out ({band side} -> the nets that lie outward).
proc ::danis::block::arrange {rows sides spacing r} {
    dict with r {}
    set nrows [llength $rows]
    set out [dict create]
    for {set k 0} {$k < $nrows} {incr k} {
        set row [lindex $rows $k]
        set lowkey [list $k 1]
        set upkey [list [expr {$k + 1}] 0]
        set room [expr {[dict get $row height] - [side_depth $sides $lowkey] - [side_depth $sides $upkey] \
            - 2 * $track_gap}]
        set order {}
        foreach key [list $lowkey $upkey] {
            dict for {net item} [side_items $sides $key] {
                lassign $item w x1 x2
                lappend order [list [expr {$x2 - $x1}] $key $net $item]
            }
        }
        set inward [dict create $lowkey {} $upkey {}]
        foreach entry [lsort -integer -decreasing -index 0 $order] {
            lassign $entry - key net item
            set trial $inward
            dict set trial $key $net $item
            set lower [dict get $trial $lowkey]
            set upper [dict get $trial $upkey]
            set lowoff [pack $lower $r]
            set upoff [pack $upper $r]
            if {[packed_height $lower $lowoff] <= $room && [packed_height $upper $upoff] <= $room
                    && [pair_fits $lower $lowoff $upper $upoff $room $r]} {
                set inward $trial
            } else {
                dict lappend out $key $net
            }
        }
    }
    set gaps {}
    for {set c 0} {$c <= $nrows} {incr c} {
        set h 0
        foreach side {0 1} {
            set key [list $c $side]
            if {![dict exists $out $key]} continue
            set items [outward_items $sides $out $key 1]
            set h [expr {$h + [packed_height $items [pack $items $r]] + $track_gap}]
        }
        if {$h > 0} {set h [expr {$h + $track_gap}]}
        lappend gaps [expr {$c > 0 && $c < $nrows ? max($h, $spacing) : $h}]
    }
    return [dict create gaps $gaps out $out]
}

# The items of a side that lie outward (outward 1) or inward (0), as arrange decided.
proc ::danis::block::outward_items {sides out key outward} {
    set moved [expr {[dict exists $out $key] ? [dict get $out $key] : {}}]
    return [dict filter [side_items $sides $key] script {net item} {
        expr {($net in $moved) == $outward}
    }]
}

# Lay each side's tracks as arrange decided (rows placed with its gaps); a track laid inward where its
# row has no room for it leaves its net without one, and the plan fails. Returns a list of bands,
# each a dict of y1, y2, nets and tracks ({net side} -> {y width x1 x2}), 5 nm units.
proc ::danis::block::place_bands {rows sides out r} {
    dict with r {}
    set nrows [llength $rows]
    set bands {}
    for {set c 0} {$c <= $nrows} {incr c} {
        set tracks [dict create]
        set nets {}
        set ys {}
        foreach {side outward} {0 0 0 1 1 0 1 1} {
            set key [list $c $side]
            set items [outward_items $sides $out $key $outward]
            if {[dict size $items] == 0} continue
            set offsets [pack $items $r]
            set d [side_depth $sides $key]
            # the line that the side is packed from, and the way it grows
            if {$side == 0} {
                set row [lindex $rows [expr {$c - 1}]]
                set edge [expr {[dict get $row y] + [dict get $row height]}]
                set base [expr {$outward ? $edge + $track_gap : $edge - $d - $track_gap}]
                set way [expr {$outward ? 1 : -1}]
            } else {
                set row [lindex $rows $c]
                set edge [dict get $row y]
                set base [expr {$outward ? $edge - $track_gap : $edge + $d + $track_gap}]
                set way [expr {$outward ? -1 : 1}]
            }
            # an inward side stays clear of its row's other edge pins
            if {!$outward} {
                set other [list [expr {$side ? $c + 1 : $c - 1}] [expr {1 - $side}]]
                set room [expr {[dict get $row height] - $d - [side_depth $sides $other] - 2 * $track_gap}]
                dict for {net offset} $offsets {
                    if {$offset + [lindex [dict get $items $net] 0] > $room} {
                        error "danis: net $net has no track: the tracks of band $c ([join [dict keys $items] {, }])\
                            need [um [packed_height $items $offsets]] um over row [expr {$side ? $c : $c - 1}],\
                            which has room for [um $room] um"
                    }
                }
            }
            dict for {net offset} $offsets {
                lassign [dict get $items $net] w x1 x2
                set near [expr {$base + $way * $offset}]
                set y [expr {$near + $way * $w / 2}]
                dict set tracks [list $net $side] [list $y $w $x1 $x2]
                lappend ys [expr {$y - $w / 2}] [expr {$y + $w / 2}]
                if {$net ni $nets} {lappend nets $net}
            }
        }
        if {[llength $ys] == 0} {
            set at [expr {$c < $nrows ? [dict get [lindex $rows $c] y] : [dict get [lindex $rows end] y] + [dict get [lindex $rows end] height]}]
            set ys [list $at $at]
        }
        lappend bands [dict create y1 [tcl::mathfunc::min {*}$ys] y2 [tcl::mathfunc::max {*}$ys] \
            nets [lsort -dictionary $nets] tracks $tracks]
    }
    return $bands
}

# The cells' metal 1 to 3 and subcell boxes, absolute: a list of dicts of name, bbox, metal (conductor
# -> rectangles) and blocked.
proc ::danis::block::cell_metal {rows} {
    set out {}
    foreach row $rows {
        foreach m [dict get $row members] {
            set dx [dict get $m ox]
            set dy [dict get $m oy]
            set metal [dict create m1 {} m2 {} m3 {}]
            foreach c {m1 m2 m3} {
                if {![dict exists $m mag metal $c]} continue
                dict set metal $c [lmap rect [dict get $m mag metal $c] {shift $rect $dx $dy}]
            }
            lappend out [dict create name [dict get $m name] bbox [shift [dict get $m mag bbox] $dx $dy] \
                metal $metal blocked [lmap rect [dict get $m mag blocked] {shift $rect $dx $dy}]]
        }
    }
    return $out
}

# The cells' metal and subcell boxes within 1 um of the rectangle w: a dict of m1, m2 and m3 (each a
# list of {instance rect}) and blocked.
proc ::danis::block::near {metal w} {
    set w [list [expr {[lindex $w 0] - 200}] [expr {[lindex $w 1] - 200}] \
        [expr {[lindex $w 2] + 200}] [expr {[lindex $w 3] + 200}]]
    set out [dict create m1 {} m2 {} m3 {} blocked {}]
    foreach m $metal {
        if {![touches [dict get $m bbox] $w]} continue
        foreach c {m1 m2 m3} {
            foreach rect [dict get $m metal $c] {
                if {[touches $rect $w]} {dict lappend out $c [list [dict get $m name] $rect]}
            }
        }
        foreach rect [dict get $m blocked] {
            if {[touches $rect $w]} {dict lappend out blocked $rect}
        }
    }
    return $out
}

# Place a via stack, strap and via 3 for every pin, narrow pins first (they have the fewest places).
# Each place on the pin is tried from its middle outwards, then (for a pin that escapes, or one with
# no place on it) beside its cell, reached by a metal 2 leg: the via's metal 1 (0.03 um beyond the via
# on two opposite sides, along x or y), metal 2 pad or leg and metal 3 strap must keep their spacing
# from the cells' metal near them and from the plan's metal, and stay off the cells' subcells; the
# via 3's metal 4, and the track where it must grow to reach it, keep theirs from the tracks of other
# nets. Metal of the same net that comes nearer than the spacing is joined to it by a bridge (fits).
# Returns a list of straps: dicts of inst, pin, net, channel, side, x, ty (its track's middle), the
# rectangles m1, via1, m2, via2, m3 and via3 (absolute, 5 nm units; empty where none) and bridges.
proc ::danis::block::place_straps {pins bands metal r} {
    dict with r {}
    # The plan's metal so far: conductor -> list of {net rect}; each track over the x it holds.
    set placed [dict create m1 {} m2 {} m3 {} m4 {}]
    foreach band $bands {
        dict for {key t} [dict get $band tracks] {
            lassign $t y w x1 x2
            dict lappend placed m4 [list [lindex $key 0] [list $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]]]
        }
    }
    set order [lsort -integer -index 0 [lmap p $pins {
        lassign [dict get $p rect] x1 - x2 -
        list [expr {[dict get $p escape] ? 0 : $x2 - $x1}] $p
    }]]
    set straps {}
    foreach item $order {
        set p [lindex $item 1]
        set side [dict get $p side]
        set line [dict get [lindex $bands [dict get $p channel]] tracks [list [dict get $p net] $side]]
        lassign $line ty tw
        lassign [dict get $p box] x1 y1 x2 y2
        set reach [expr {3 * $strap}]
        set local [near $metal [list [expr {$x1 - $reach}] [expr {min($y1, $ty - $tw)}] \
            [expr {$x2 + $reach}] [expr {max($y2, $ty + $tw)}]]]
        set found ""
        set ways [expr {[dict get $p escape] ? {beside} : {on beside}}]
        foreach way $ways {
            foreach cand [candidates $p $ty $tw $way $r] {
                set fit [fits $cand $p $line $local $placed $r]
                if {$fit ne ""} {
                    set found $cand
                    break
                }
            }
            if {$found ne ""} break
        }
        if {$found eq ""} {
            error "danis: no place for a via and strap on pin [dict get $p pin] of [dict get $p inst]\
                (net [dict get $p net]) clear of the cells' metal and the plan's"
        }
        set s [dict create inst [dict get $p inst] pin [dict get $p pin] net [dict get $p net] \
            channel [dict get $p channel] side $side x [dict get $found x] ty $ty]
        foreach key {m1 via1 m2 via2 m3 via3} {
            set rect [dict get $found $key]
            dict set s $key $rect
            if {$rect ne "" && $key in {m1 m2 m3}} {
                dict lappend placed $key [list [dict get $p net] $rect]
            }
        }
        foreach item [lindex $fit 1] {
            dict lappend placed [lindex $item 0] [list [dict get $p net] [lindex $item 1]]
        }
        dict lappend placed m4 [list [dict get $p net] [lindex $fit 2]]
        dict set s bridges [lindex $fit 1]
        lappend straps $s
    }
    return $straps
}

# The places to try on pin p, nearest first: dicts of x and the rectangles m1, via1, m2, via2, m3 and
# via3, absolute. ty and tw are the middle and width of the pin's track; the strap runs from the via
# stack to the track's far edge, and at least m3_length. way on: the stack stands on the pin, the
# strap over it; way beside: the via 1 stands on the pin and a metal 2 leg leads to the strap beside
# the pin's cell, at most three straps' widths from its edge and within the rows.
proc ::danis::block::candidates {p ty tw way r} {
    dict with r {}
    lassign [dict get $p rect] x1 y1 x2 y2
    set layer [dict get $p layer]
    set hs [expr {$strap / 2}]
    set h3 [expr {$via3 / 2}]
    set v [expr {$layer eq "metal3" ? $strap : ($layer eq "metal2" ? $via2 : $via1)}]
    set mid [expr {($x1 + $x2) / 2}]
    set xs [list $mid]
    for {set d $via_step} {$mid - $d - $v / 2 >= $x1 || $mid + $d + $v / 2 <= $x2} {incr d $via_step} {
        if {$mid + $d + $v / 2 <= $x2} {lappend xs [expr {$mid + $d}]}
        if {$mid - $d - $v / 2 >= $x1} {lappend xs [expr {$mid - $d}]}
    }
    set t1 [expr {$ty - $tw / 2}]
    set t2 [expr {$ty + $tw / 2}]
    set up [expr {$ty > ($y1 + $y2) / 2}]
    set out {}
    if {$layer eq "metal3"} {
        if {$way eq "beside"} {return {}}
        # The strap overlaps the pin by up to a strap's width, from its edge nearer the track.
        set over [expr {min($strap, $y2 - $y1)}]
        set ys [expr {$up ? [list [expr {$y2 - $over}] $y2] : [list $y1 [expr {$y1 + $over}]]}]
        foreach x $xs {
            set m3 [strap_rect $x {*}$ys $t1 $t2 $up $r]
            lappend out [dict create x $x m1 "" via1 "" m2 "" via2 "" m3 $m3 \
                via3 [list [expr {$x - $h3}] [expr {$ty - $h3}] [expr {$x + $h3}] [expr {$ty + $h3}]]]
        }
        return $out
    }
    # A via on a pin lower than the via's metal stands on its bottom edge, its top edge or its middle.
    set h1 [expr {$via1 / 2}]
    set ymid [expr {($y1 + $y2) / 2}]
    set ys [expr {$y2 - $y1 >= $via1 + 2 * $via1_side ? [list $ymid] \
        : [list [expr {$y1 + $h1}] [expr {$y2 - $h1}] $ymid]}]
    set hp [expr {$pad / 2}]
    set h2 [expr {$via2 / 2}]
    # the strap's x: on the pin, or beside the cell, nearest its edges first
    if {$way eq "on"} {
        set places [lmap x $xs {list $x $x}]
    } else {
        lassign [dict get $p box] b1 - b2 -
        set places {}
        set x0 $mid
        set width [dict get $p width]
        for {set d $hs} {$d <= 3 * $strap} {incr d $via_step} {
            foreach x [list [expr {$b1 - $d}] [expr {$b2 + $d}]] {
                if {$x >= $hs && $x <= $width - $hs} {lappend places [list $x0 $x]}
            }
        }
    }
    foreach place $places {
        lassign $place x0 x
        set v3 [list [expr {$x - $h3}] [expr {$ty - $h3}] [expr {$x + $h3}] [expr {$ty + $h3}]]
        foreach y $ys {
            set m3 [strap_rect $x [expr {$y - $hp}] [expr {$y + $hp}] $t1 $t2 $up $r]
            set m2 [list [expr {min($x0, $x) - $hp}] [expr {$y - $hp}] [expr {max($x0, $x) + $hp}] [expr {$y + $hp}]]
            set v2 [list [expr {$x - $h2}] [expr {$y - $h2}] [expr {$x + $h2}] [expr {$y + $h2}]]
            if {$layer eq "metal2"} {
                lappend out [dict create x $x m1 "" via1 "" m2 $m2 via2 $v2 m3 $m3 via3 $v3]
                continue
            }
            set v1 [list [expr {$x0 - $h1}] [expr {$y - $h1}] [expr {$x0 + $h1}] [expr {$y + $h1}]]
            set e [expr {$h1 + $via1_side}]
            foreach m1 [list [list [expr {$x0 - $e}] [expr {$y - $h1}] [expr {$x0 + $e}] [expr {$y + $h1}]] \
                    [list [expr {$x0 - $h1}] [expr {$y - $e}] [expr {$x0 + $h1}] [expr {$y + $e}]]] {
                lappend out [dict create x $x m1 $m1 via1 $v1 m2 $m2 via2 $v2 m3 $m3 via3 $v3]
            }
        }
    }
    return $out
}

# A strap at x from the pin's piece y1 y2 to the far edge of the track t1 t2, lengthened past the
# track to m3_length where it is shorter.
proc ::danis::block::strap_rect {x y1 y2 t1 t2 up r} {
    set hs [expr {[dict get $r strap] / 2}]
    set lo [expr {min($y1, $t1)}]
    set hi [expr {max($y2, $t2)}]
    set short [expr {[dict get $r m3_length] - ($hi - $lo)}]
    if {$short > 0} {
        if {$up} {incr hi $short} else {incr lo -$short}
    }
    return [list [expr {$x - $hs}] $lo [expr {$x + $hs}] $hi]
}

# Whether candidate cand on pin p keeps its spacing from the cells' metal near it (local, from near;
# but for the pin's own piece and what touches it), from the cells' subcells, and from the plan's
# metal: another net's always; the same net's where they do not join and no bridge can join them.
# The via 3's metal 4, with the pin's track (y width x1 x2) grown to hold it, keeps its spacing from
# the tracks of other nets. Returns "" where it does not, else {ok bridges m4}, the bridges a list of
# {c rect}.
proc ::danis::block::fits {cand p line local placed r} {
    dict with r {}
    set pinrect [dict get $p rect]
    set pinc [dict get {metal1 m1 metal2 m2 metal3 m3} [dict get $p layer]]
    set space [dict create m1 $m1_space m2 $m2_space m3 $m3_space m4 $m4_space]
    set width [dict create m1 $m1_width m2 $m2_width m3 $m3_width]
    set net [dict get $p net]
    set bridges {}
    foreach c {m1 m2 m3} {
        set rect [dict get $cand $c]
        if {$rect eq ""} continue
        set s [dict get $space $c]
        foreach item [dict get $local $c] {
            lassign $item owner other
            if {$c eq $pinc && [touches $other $pinrect]} continue
            if {[gap $rect $other] < $s} {return ""}
        }
        # subcells are kit devices, with metal 1 at most: metal 3 may cross them
        if {$c ne "m3"} {
            foreach other [dict get $local blocked] {
                if {[gap $rect $other] < $s} {return ""}
            }
        }
        foreach item [dict get $placed $c] {
            lassign $item onet other
            if {[gap $rect $other] >= $s || ($onet eq $net && [joined $rect $other])} continue
            if {$onet ne $net} {return ""}
            # Two pieces of one net nearer than the spacing: a bridge across the gap joins them.
            set b [bridge $rect $other [dict get $width $c]]
            if {$b eq ""} {return ""}
            lappend bridges [list $c $b]
        }
    }
    lassign [dict get $cand via3] v1 v2 v3 v4
    lassign $line ty tw tx1 tx2
    set m4 [list [expr {min($v1 - $via3_m4, $tx1)}] [expr {min($v2 - $via3_m4, $ty - $tw / 2)}] \
        [expr {max($v3 + $via3_m4, $tx2)}] [expr {max($v4 + $via3_m4, $ty + $tw / 2)}]]
    foreach item [dict get $placed m4] {
        lassign $item onet other
        if {$onet ne $net && [gap $m4 $other] < $m4_space} {return ""}
    }
    return [list ok $bridges $m4]
}

# The rectangle that fills the gap between a and b, where they face each other over at least width;
# "" where they do not (they lie diagonally, or face over less).
proc ::danis::block::bridge {a b width} {
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    set ox [expr {min($a3, $b3) - max($a1, $b1)}]
    set oy [expr {min($a4, $b4) - max($a2, $b2)}]
    if {$oy >= $width && $ox < 0} {
        return [list [expr {min($a3, $b3)}] [expr {max($a2, $b2)}] [expr {max($a1, $b1)}] [expr {min($a4, $b4)}]]
    }
    if {$ox >= $width && $oy < 0} {
        return [list [expr {max($a1, $b1)}] [expr {min($a4, $b4)}] [expr {min($a3, $b3)}] [expr {max($a2, $b2)}]]
    }
    return ""
}

# A riser for every net with two tracks or more, rails first (in the placement's order), then by
# name: a metal 3 strap's width, from the bottom edge of the net's lowest track to the top edge of its
# highest, in the free column nearest the middle of the net's straps. A column is free where the
# riser keeps metal 3's spacing from every cell's metal 3 and from the plan's metal 3, the net's own
# included, and where each of the net's tracks can grow to it on metal 4 clear of other nets' tracks.
# Returns the risers ({net x y1 y2}, 5 nm units) and the bands, each track's x1 x2 grown over its
# straps and riser.
proc ::danis::block::place_risers {straps bands rows metal rails r} {
    dict with r {}
    set hs [expr {$strap / 2}]
    set width [tcl::mathfunc::max {*}[lmap row $rows {dict get $row width}]]
    # every track's extent, grown over its straps
    set extent [dict create]
    set c 0
    foreach band $bands {
        dict for {key t} [dict get $band tracks] {
            lassign $key net side
            lassign $t y w x1 x2
            dict set extent [list $c $net $side] [list $y $w $x1 $x2]
        }
        incr c
    }
    set xs [dict create]
    set taken {}
    foreach s $straps {
        set key [list [dict get $s channel] [dict get $s net] [dict get $s side]]
        set x [dict get $s x]
        lassign [dict get $extent $key] y w x1 x2
        dict set extent $key [list $y $w [expr {min($x1, $x - $hs)}] [expr {max($x2, $x + $hs)}]]
        dict lappend xs [dict get $s net] $x
        lappend taken [dict get $s m3]
        foreach item [dict get $s bridges] {
            if {[lindex $item 0] eq "m3"} {lappend taken [lindex $item 1]}
        }
    }
    set count [dict create]
    dict for {key t} $extent {
        dict incr count [lindex $key 1]
    }
    set order {}
    foreach net $rails {
        if {[dict exists $count $net] && [dict get $count $net] > 1} {lappend order $net}
    }
    set signals {}
    dict for {net n} $count {
        if {$n > 1 && $net ni $rails} {lappend signals $net}
    }
    lappend order {*}[lsort -dictionary $signals]
    set risers {}
    foreach net $order {
        set mine [dict filter $extent script {key t} {expr {[lindex $key 1] eq $net}}]
        set ys {}
        # the x where every track of the net can grow to on metal 4
        set low $hs
        set high [expr {$width - $hs}]
        dict for {key t} $mine {
            lassign $t y w x1 x2
            lappend ys [expr {$y - $w / 2}] [expr {$y + $w / 2}]
            dict for {okey o} $extent {
                if {[lindex $okey 1] eq $net} continue
                lassign $o oy ow o1 o2
                if {abs($oy - $y) >= ($w + $ow) / 2 + $m4_space} continue
                if {$o2 <= $x1} {
                    set low [expr {max($low, $o2 + $m4_space + $hs)}]
                } elseif {$o1 >= $x2} {
                    set high [expr {min($high, $o1 - $m4_space - $hs)}]
                }
            }
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        set local [near $metal [list 0 $y1 $width $y2]]
        set obstacles [concat [lmap item [dict get $local m3] {lindex $item 1}] $taken]
        # Centres that the riser may not take: open intervals around each obstacle it would pass.
        set banned {}
        foreach o $obstacles {
            lassign $o o1 o2 o3 o4
            if {$o4 + $m3_space <= $y1 || $o2 - $m3_space >= $y2} continue
            lappend banned [list [expr {$o1 - $m3_space - $hs}] [expr {$o3 + $m3_space + $hs}]]
        }
        set free {}
        set from $low
        foreach b [lsort -integer -index 0 $banned] {
            lassign $b b1 b2
            if {$b1 >= $from} {lappend free [list $from [expr {min($b1, $high)}]]}
            set from [expr {max($from, $b2)}]
        }
        lappend free [list $from $high]
        set want [expr {($low + $high) / 2}]
        set best ""
        foreach f $free {
            lassign $f f1 f2
            if {$f2 < $f1} continue
            set x [expr {min(max($want, $f1), $f2)}]
            if {$best eq "" || abs($x - $want) < abs($best - $want)} {set best $x}
        }
        if {$best eq ""} {
            error "danis: no column for the riser of net $net clear of the cells' metal 3 and the plan's"
        }
        lappend risers [list $net $best $y1 $y2]
        lappend taken [list [expr {$best - $hs}] $y1 [expr {$best + $hs}] $y2]
        dict for {key t} $mine {
            lassign $t y w x1 x2
            dict set extent $key [list $y $w [expr {min($x1, $best - $hs)}] [expr {max($x2, $best + $hs)}]]
        }
    }
    set c 0
    set out {}
    foreach band $bands {
        dict for {key t} [dict get $band tracks] {
            dict set band tracks $key [dict get $extent [list $c {*}$key]]
        }
        lappend out $band
        incr c
    }
    return [list $risers $out]
}

# The tracks, vias and labels that join the straps and risers, and the plan in um. With an escape edge
# (left or right), each port's lowest track is stretched to that edge of the outline, past the vias'
# metal 1 that may stand out of the rows.
proc ::danis::block::wires {subckt rows bands straps risers r {escape ""}} {
    dict with r {}
    set hs [expr {$strap / 2}]
    set h3 [expr {$via3 / 2}]
    set riserx [dict create]
    foreach item $risers {
        dict set riserx [lindex $item 0] [lindex $item 1]
    }
    set paint {}
    set vias {}
    set tracks {}
    set c 0
    foreach band $bands {
        dict for {key t} [dict get $band tracks] {
            lassign $key net side
            lassign $t y w x1 x2
            if {[dict exists $riserx $net]} {
                set x [dict get $riserx $net]
                lappend vias [list via3 [expr {$x - $h3}] [expr {$y - $h3}] [expr {$x + $h3}] [expr {$y + $h3}]]
            }
            lappend tracks [list $net $c $y $x1 $x2 $w $side]
        }
        incr c
    }
    foreach item $risers {
        lassign $item net x y1 y2
        lappend paint [list metal3 [expr {$x - $hs}] $y1 [expr {$x + $hs}] $y2]
    }
    set out [dict create straps {}]
    foreach s $straps {
        foreach {key layer} {m1 metal1 m2 metal2 m3 metal3} {
            if {[dict get $s $key] ne ""} {lappend paint [list $layer {*}[dict get $s $key]]}
        }
        foreach item [dict get $s bridges] {
            lassign $item c rect
            lappend paint [list [dict get {m1 metal1 m2 metal2 m3 metal3} $c] {*}$rect]
        }
        foreach key {via1 via2 via3} {
            if {[dict get $s $key] ne ""} {lappend vias [list $key {*}[dict get $s $key]]}
        }
        lassign [dict get $s m3] - y1 - y2
        dict lappend out straps [list [dict get $s inst] [dict get $s pin] [dict get $s net] \
            [dict get $s channel] [um [dict get $s x]] [um $y1] [um $y2]]
    }
    # Instances and the outline.
    set instances {}
    set bbox ""
    foreach row $rows {
        foreach m [dict get $row members] {
            lappend instances [list [dict get $m name] [dict get $m cell] [um [dict get $m ox]] \
                [um [dict get $m oy]] [dict get $m flip]]
            set b [shift [dict get $m mag bbox] [dict get $m ox] [dict get $m oy]]
            set bbox [expr {$bbox eq "" ? $b : [union $bbox $b]}]
        }
    }
    foreach item [concat $paint $vias] {
        set bbox [union $bbox [lrange $item 1 4]]
    }
    foreach t $tracks {
        lassign $t - - y x1 x2 w
        set bbox [union $bbox [list $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]]]
    }
    set bbox [union $bbox {0 0 0 0}]

    # escaped tracks to the outline's edge
    if {$escape ne ""} {
        foreach net [dict get $subckt ports] {
            set mine [lsearch -all -index 0 -exact $tracks $net]
            set k [lindex [lsort -integer -command [list apply {{tracks a b} {
                lassign [lindex $tracks $a] - ca - - - - sa
                lassign [lindex $tracks $b] - cb - - - - sb
                expr {$ca != $cb ? $ca - $cb : $sa - $sb}
            }} $tracks] $mine] 0]
            lset tracks $k [expr {$escape eq "left" ? 3 : 4}] [lindex $bbox [expr {$escape eq "left" ? 0 : 2}]]
        }
    }
    set paint [concat [lmap t $tracks {
        lassign $t - - y x1 x2 w
        list metal4 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
    }] $paint]

    # Labels: each net on its lowest track; the ports as ports.
    set nets [dict get $subckt ports]
    foreach i [dict get $subckt instances] {
        foreach net [dict get $i nets] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set labels {}
    set bottomup [lsort -integer -index 2 $tracks]
    foreach net $nets {
        set port [expr {[lsearch -exact [dict get $subckt ports] $net] + 1}]
        set t [lsearch -inline -index 0 $bottomup $net]
        if {$t eq ""} {
            error "danis: net $net has no track"
        }
        lassign $t - - y x1 x2 w
        lappend labels [list $net metal4 [um $x1] [um [expr {$y - $w / 2}]] [um $x2] [um [expr {$y + $w / 2}]] $port]
    }
    dict set out name [dict get $subckt name]
    dict set out bbox [lmap v $bbox {um $v}]
    dict set out instances $instances
    dict set out bands [lmap b $bands {list [um [dict get $b y1]] [um [dict get $b y2]] [dict get $b nets]}]
    dict set out tracks [lmap t $bottomup {
        lassign $t net c y x1 x2 w
        list $net $c [um $y] [um $x1] [um $x2] [um $w]
    }]
    dict set out risers [lmap item $risers {
        lassign $item net x y1 y2
        list $net [um $x] [um $y1] [um $y2] [um $strap]
    }]
    dict set out paint [lmap item [concat $paint $vias] {
        lassign $item layer a b c d
        list $layer [um $a] [um $b] [um $c] [um $d]
    }]
    dict set out labels $labels
    return $out
}

package provide danis::block 0.1

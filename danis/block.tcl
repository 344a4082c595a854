# danis::block -- the placement and wiring plan of a block drawn from its schematic.
#
# A block is a hand-written subcircuit whose every instance is a cell that make has drawn (CELL.mag)
# and netlisted (CELL.spice). A placement file puts the instances in rows; this file reads the
# schematic, the cells' pin order (their .subckt lines) and pin rectangles (their port labels), and
# computes a plan that danis/magic/block.tcl paints without further choices:
#   rows      the cells of a row stand side by side, spacing apart, their bottoms on one line; a
#             flipped row stands upside down, so that it shares the channel above it with the next row;
#   channels  below each row and above the top one, a channel holds one horizontal metal 2 track
#             for each net that a pin sends there (supply rails wider);
#   straps    each pin reaches its track by a vertical metal 3 strap in its own cell's column: a metal 1
#             pin through a via 1 and a via 2 stacked on it, a metal 3 pin directly; a pin goes to
#             the channel below its row or above it, as its cell's nearer edge;
#   trunks    a net with tracks in two channels or more is joined by a vertical metal 3 trunk left of
#             the rows, through a via 2 on each of its tracks;
#   labels    every net of the subcircuit on its trunk or track, its ports as ports.
# Why this plan: the cells use metal 1 and 2 inside (the stacks' lanes, the PNP array's tracks) and
# metal 3 only on the PNP array's bars, so metal 3 crosses any cell; the plan's metal 2 lies in the
# channels, where no cell is, and in the pads of the vias on pins. Every place of a via on a pin is checked against the cell's own metal
# (read from its .mag) and the plan's other metal before it is taken, so that the plan is clean by
# construction and fails, naming the pin, where it is not.
#
# Lengths are kept as whole units of 5 nm (Magic's internal unit at magscale 1 2) and given in um in
# the plan. This file is plain Tcl 8.6 with no package dependencies, so that Magic's interpreter can
# source it too; it reads files as the description readers do (danis/datafile.tcl).

source [file join [file dirname [file normalize [info script]]] datafile.tcl]

namespace eval ::danis::block {
    namespace export read_subckt read_pins read_mag read_place check_place plan load
    # Rules and choices, um (SKY130: metal 1 and 2 spacing and width 0.14, metal 3 0.30; Magic's drawn via 1
    # is 0.26 um and via 2 0.28 um, their metal enclosure 0.085 on one of two adjacent sides asks
    # 0.03 um of metal 1 beyond a via 1 on two opposite sides).
    variable rule {
        via1        0.26
        via2        0.28
        via1_side   0.03
        pad         0.40
        strap       0.34
        track       0.40
        rail        0.80
        m1_space    0.14
        m2_space    0.14
        m3_space    0.30
        m1_width    0.14
        m2_width    0.14
        m3_width    0.30
        track_space 0.30
        margin      0.30
        trunk_gap   1.00
        via_step    0.05
    }
    # Magic's layers by the conductor that they carry: a contact carries both of its metals.
    variable conductors {
        metal1 {m1} viali {m1} via1 {m1 m2} metal2 {m2} via2 {m2 m3} metal3 {m3} via3 {m3 m4}
        metal4 {m4}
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

proc ::danis::block::rules {} {
    variable rule
    set r {}
    dict for {key value} $rule {
        dict set r $key [du $value $key]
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
#   row ?-flip? INST ...
#                       one row of instances, left to right; the first row is the bottom one. With
#                       -flip the row's cells stand upside down (mirrored in y), so that the pins at
#                       their bottom face the row above and share its channel
# Returns a dict of cell, spacing (5 nm units), rails, rows (each a list of instances) and flips (a 0
# or 1 a row).
proc ::danis::block::read_place {path} {
    set text [::danis::datafile::text $path placement]
    set safe [interp create -safe]
    variable got [dict create rows {} flips {}]
    foreach command {cell spacing rails} {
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
        foreach inst $row {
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
# netlist spicedir/CELL.spice and layout magdir/CELL.mag.
proc ::danis::block::load {placepath schematic magdir spicedir} {
    set place [read_place $placepath]
    set subckt [read_subckt $schematic [dict get $place cell]]
    check_place $place $subckt
    set cells [dict create]
    foreach i [dict get $subckt instances] {
        set cell [dict get $i cell]
        if {[dict exists $cells $cell]} continue
        set pins [read_pins [file join $spicedir $cell.spice] $cell]
        set mag [read_mag [file join $magdir $cell.mag]]
        foreach pin $pins {
            if {![dict exists $mag ports $pin]} {
                error "danis: [file join $magdir $cell.mag] has no port label $pin (pins of $cell: $pins)"
            }
        }
        dict set cells $cell [dict create pins $pins mag $mag]
    }
    return [plan $subckt $place $cells]
}


# The plan of subcircuit subckt placed by place; cells maps each cell to its pins and read layout. A
# dict, all lengths in um:
#   name, bbox                  the block and its outline (rows start at x = 0, the bottom channel
#                               at y = 0, trunks lie left of x = 0)
#   instances                   {name cell x y flip}: the cell's origin placed at x y, the cell
#                               mirrored in y where flip is 1
#   channels                    {y1 y2 nets}, from the bottom; channel k lies below row k
#   tracks                      {net channel y x1 x2 width}
#   trunks                      {net x y1 y2 width}
#   straps                      {inst pin net channel x y1 y2}
#   paint                       {layer x1 y1 x2 y2}, the metals first, then the vias
#   labels                      {text layer x1 y1 x2 y2 port}: port is the index among the
#                               subcircuit's ports from 1, or 0 for an internal net
proc ::danis::block::plan {subckt place cells} {
    set r [rules]
    set rows [place_rows $subckt $place $cells]
    set pins [pins_of $subckt $rows]
    set channels [channel_nets $pins [llength $rows]]
    set geo [stack_up $rows $channels [dict get $place spacing] [dict get $place rails] $r]
    set straps [place_straps $pins $geo $r]
    return [wires $subckt $geo $straps [dict get $place rails] $r]
}

# The rows, bottom first: each a dict of members (cells left to right, spacing apart, each with its
# origin's x and its origin's height above the row's bottom), height and width, in 5 nm units.
proc ::danis::block::place_rows {subckt place cells} {
    set spacing [dict get $place spacing]
    set byname [dict create]
    foreach i [dict get $subckt instances] {
        dict set byname [dict get $i name] $i
    }
    set rows {}
    foreach row [dict get $place rows] flip [dict get $place flips] {
        set cursor 0
        set height 0
        set members {}
        foreach name $row {
            set i [dict get $byname $name]
            set cell [dict get $i cell]
            set c [dict get $cells $cell]
            if {$flip} {
                dict set c mag [flipped [dict get $c mag]]
            }
            lassign [dict get $c mag bbox] x1 y1 x2 y2
            set pins [dict get $c pins]
            set nets [dict get $i nets]
            if {[llength $pins] != [llength $nets]} {
                error "danis: instance $name has [llength $nets] nets and its cell $cell [llength $pins] pins ($pins)"
            }
            lappend members [dict create name $name cell $cell ox [expr {$cursor - $x1}] oy [expr {-$y1}] \
                flip $flip pins $pins nets $nets mag [dict get $c mag]]
            set cursor [expr {$cursor + $x2 - $x1 + $spacing}]
            set height [expr {max($height, $y2 - $y1)}]
        }
        lappend rows [dict create members $members height $height width [expr {$cursor - $spacing}]]
    }
    return $rows
}

# Every pin of every instance: a dict of inst, pin, net, layer, rect (in its cell's coordinates), row,
# up (1 when it goes to the channel above its row) and channel. A pin goes the way of its cell's
# nearer edge (the stacks' D, S and B lie at their bottom, a one-row stack's G at its top): above a
# cell, up to the row's top, nothing else stands in the cell's column, so that a strap that rises
# past a short cell finds the way free.
proc ::danis::block::pins_of {subckt rows} {
    set pins {}
    set k 0
    foreach row $rows {
        foreach m [dict get $row members] {
            foreach pin [dict get $m pins] net [dict get $m nets] {
                lassign [dict get $m mag ports $pin] layer rect
                if {$layer ni {metal1 metal2 metal3}} {
                    error "danis: pin $pin of cell [dict get $m cell] is labelled on $layer; a plan lands on metal 1, 2 or 3"
                }
                lassign $rect - y1 - y2
                lassign [dict get $m mag bbox] - by1 - by2
                set up [expr {($y1 + $y2) / 2.0 - $by1 > $by2 - ($y1 + $y2) / 2.0}]
                lappend pins [dict create inst [dict get $m name] pin $pin net $net layer $layer rect $rect \
                    row $k up $up channel [expr {$k + $up}] member $m]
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

# The nets of each channel, bottom track first: nets that only the row below reaches, then those that
# both rows reach, then those that only the row above reaches, so that a strap from below and one
# from above can share a column. Names in dictionary order within each group.
proc ::danis::block::channel_nets {pins nrows} {
    set out {}
    for {set c 0} {$c <= $nrows} {incr c} {
        set side [dict create]
        foreach p $pins {
            if {[dict get $p channel] != $c} continue
            set net [dict get $p net]
            set s [expr {[dict get $p up] ? 1 : 2}]
            dict set side $net [expr {[dict exists $side $net] ? [dict get $side $net] | $s : $s}]
        }
        set keyed {}
        dict for {net s} $side {
            lappend keyed [list [dict get {1 0 3 1 2 2} $s] $net]
        }
        set keyed [lsort -integer -index 0 [lsort -dictionary -index 1 $keyed]]
        lappend out [lmap item $keyed {lindex $item 1}]
    }
    return $out
}

# Stack the channels and rows from y = 0 up. A channel holds its tracks margin from its edges and
# track_space apart, and is at least spacing high between two rows (so that the n-wells of two rows
# keep their spacing); an empty outer channel takes no height. Returns a dict of rows (each with its
# bottom y), channels ({y1 y2 nets}) and tracks ({channel net} -> {y width}), 5 nm units.
proc ::danis::block::stack_up {rows channels spacing rails r} {
    dict with r {}
    set nrows [llength $rows]
    set y 0
    set chans {}
    set tracks [dict create]
    for {set c 0} {$c <= $nrows} {incr c} {
        set nets [lindex $channels $c]
        set cursor [expr {$y + $margin}]
        foreach net $nets {
            set w [expr {$net in $rails ? $rail : $track}]
            dict set tracks [list $c $net] [list [expr {$cursor + $w / 2}] $w]
            set cursor [expr {$cursor + $w + $track_space}]
        }
        if {[llength $nets] > 0} {
            set h [expr {$cursor - $track_space + $margin - $y}]
        } else {
            set h 0
        }
        if {$c > 0 && $c < $nrows} {
            set h [expr {max($h, $spacing)}]
        }
        lappend chans [list $y [expr {$y + $h}] $nets]
        set y [expr {$y + $h}]
        if {$c < $nrows} {
            lset rows $c [dict merge [lindex $rows $c] [dict create y $y]]
            set y [expr {$y + [dict get [lindex $rows $c] height]}]
        }
    }
    return [dict create rows $rows channels $chans tracks $tracks]
}

# Place a via stack and strap for every pin, narrow pins first (they have the fewest places). Each
# place on the pin is tried from its middle outwards: the via's metal 1 (0.03 um beyond the via on
# two opposite sides, along x or y), metal 2 pad and metal 3 strap must keep their spacing from the
# cell's other metal and from the plan's metal, and stay off the cell's subcells; metal of the same
# net that comes nearer than the spacing is joined to it by a bridge (fits).
# Returns a list of straps: dicts of inst, pin, net, channel, up, x, ty (its track's middle), the
# rectangles m1, via1, m2, via2 and m3 (absolute, 5 nm units; empty where none) and bridges.
proc ::danis::block::place_straps {pins geo r} {
    dict with r {}
    set rows [dict get $geo rows]
    set tracks [dict get $geo tracks]
    # The plan's metal so far: conductor -> list of {net rect}; each track as a band across the block.
    set placed [dict create m1 {} m2 {} m3 {}]
    set far 100000000
    dict for {key t} $tracks {
        lassign $key c net
        lassign $t y w
        dict lappend placed m2 [list $net [list -$far [expr {$y - $w / 2}] $far [expr {$y + $w / 2}]]]
    }
    set order [lsort -integer -index 0 [lmap p $pins {
        lassign [dict get $p rect] x1 - x2 -
        list [expr {$x2 - $x1}] $p
    }]]
    set straps {}
    foreach item $order {
        set p [lindex $item 1]
        set m [dict get $p member]
        set dx [dict get $m ox]
        set dy [expr {[dict get [lindex $rows [dict get $p row]] y] + [dict get $m oy]}]
        lassign [dict get $tracks [list [dict get $p channel] [dict get $p net]]] ty tw
        # The track's far edge, in the cell's coordinates: the strap ends there.
        set tend [expr {[dict get $p up] ? $ty + $tw / 2 - $dy : $ty - $tw / 2 - $dy}]
        set local [near $p $tend]
        set found ""
        foreach cand [candidates $p $tend $r] {
            set fit [fits $cand $p $local $dx $dy $placed $r]
            if {$fit ne ""} {
                set found $cand
                break
            }
        }
        if {$found eq ""} {
            error "danis: no place for a via and strap on pin [dict get $p pin] of [dict get $p inst]\
                ([dict get $m cell], net [dict get $p net]) clear of the cell's metal and the plan's"
        }
        set s [dict create inst [dict get $p inst] pin [dict get $p pin] net [dict get $p net] \
            channel [dict get $p channel] up [dict get $p up]]
        foreach key {m1 via1 m2 via2 m3} {
            set rect [dict get $found $key]
            dict set s $key [expr {$rect eq "" ? "" : [shift $rect $dx $dy]}]
            if {$rect ne "" && $key in {m1 m2 m3}} {
                dict lappend placed $key [list [dict get $p net] [shift $rect $dx $dy]]
            }
        }
        foreach item [lindex $fit 1] {
            dict lappend placed [lindex $item 0] [list [dict get $p net] [lindex $item 1]]
        }
        dict set s bridges [lindex $fit 1]
        dict set s x [expr {[dict get $found x] + $dx}]
        dict set s ty $ty
        lappend straps $s
    }
    return $straps
}

# The places to try on pin p, middle first: dicts of x and the rectangles m1, via1, m2, via2, m3 in the
# cell's coordinates. tend is the y where the strap ends (the far edge of its track).
proc ::danis::block::candidates {p tend r} {
    dict with r {}
    lassign [dict get $p rect] x1 y1 x2 y2
    set layer [dict get $p layer]
    set up [dict get $p up]
    set hs [expr {$strap / 2}]
    set v [expr {$layer eq "metal3" ? $strap : ($layer eq "metal2" ? $via2 : $via1)}]
    set mid [expr {($x1 + $x2) / 2}]
    set xs [list $mid]
    for {set d $via_step} {$mid - $d - $v / 2 >= $x1 || $mid + $d + $v / 2 <= $x2} {incr d $via_step} {
        if {$mid + $d + $v / 2 <= $x2} {lappend xs [expr {$mid + $d}]}
        if {$mid - $d - $v / 2 >= $x1} {lappend xs [expr {$mid - $d}]}
    }
    set out {}
    if {$layer eq "metal3"} {
        # The strap overlaps the pin by up to a strap's width, from its edge nearer the channel.
        set over [expr {min($strap, $y2 - $y1)}]
        foreach x $xs {
            set m3 [expr {$up ? [list [expr {$x - $hs}] [expr {$y2 - $over}] [expr {$x + $hs}] $tend] \
                : [list [expr {$x - $hs}] $tend [expr {$x + $hs}] [expr {$y1 + $over}]]}]
            lappend out [dict create x $x m1 "" via1 "" m2 "" via2 "" m3 $m3]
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
    foreach x $xs {
        foreach y $ys {
            set m3 [expr {$up ? [list [expr {$x - $hs}] [expr {$y - $hp}] [expr {$x + $hs}] $tend] \
                : [list [expr {$x - $hs}] $tend [expr {$x + $hs}] [expr {$y + $hp}]]}]
            set m2 [list [expr {$x - $hp}] [expr {$y - $hp}] [expr {$x + $hp}] [expr {$y + $hp}]]
            set v2 [list [expr {$x - $h2}] [expr {$y - $h2}] [expr {$x + $h2}] [expr {$y + $h2}]]
            if {$layer eq "metal2"} {
                lappend out [dict create x $x m1 "" via1 "" m2 $m2 via2 $v2 m3 $m3]
                continue
            }
            set v1 [list [expr {$x - $h1}] [expr {$y - $h1}] [expr {$x + $h1}] [expr {$y + $h1}]]
            set e [expr {$h1 + $via1_side}]
            foreach m1 [list [list [expr {$x - $e}] [expr {$y - $h1}] [expr {$x + $e}] [expr {$y + $h1}]] \
                    [list [expr {$x - $h1}] [expr {$y - $e}] [expr {$x + $h1}] [expr {$y + $e}]]] {
                lappend out [dict create x $x m1 $m1 via1 $v1 m2 $m2 via2 $v2 m3 $m3]
            }
        }
    }
    return $out
}

# The cell's metal and subcell boxes that a via or strap on pin p can come near: those within 1 um
# of the pin's rectangle stretched to tend (the strap's end), so that a long pin is searched fast.
# A dict of m1, m2, m3 and blocked.
proc ::danis::block::near {p tend} {
    set m [dict get $p member]
    lassign [dict get $p rect] x1 y1 x2 y2
    set w [list [expr {$x1 - 200}] [expr {min($y1, $tend) - 200}] [expr {$x2 + 200}] [expr {max($y2, $tend) + 200}]]
    set out [dict create m1 {} m2 {} m3 {} blocked {}]
    foreach c {m1 m2 m3} {
        if {![dict exists $m mag metal $c]} continue
        foreach rect [dict get $m mag metal $c] {
            if {[touches $rect $w]} {dict lappend out $c $rect}
        }
    }
    foreach rect [dict get $m mag blocked] {
        if {[touches $rect $w]} {dict lappend out blocked $rect}
    }
    return $out
}

# Whether candidate cand on pin p (its cell's origin at dx dy) keeps its spacing from the cell's metal
# near it (local, from near; but for the pin's own piece and what touches it), from the cell's
# subcells, and from the plan's metal: another net's always; the same net's where they do not join
# and no bridge can join them. Returns "" where it does not, else the bridges that it needs: {c rect}
# in absolute units.
proc ::danis::block::fits {cand p local dx dy placed r} {
    dict with r {}
    set pinrect [dict get $p rect]
    set pinc [dict get {metal1 m1 metal2 m2 metal3 m3} [dict get $p layer]]
    set space [dict create m1 $m1_space m2 $m2_space m3 $m3_space]
    set width [dict create m1 $m1_width m2 $m2_width m3 $m3_width]
    set net [dict get $p net]
    set bridges {}
    foreach c {m1 m2 m3} {
        set rect [dict get $cand $c]
        if {$rect eq ""} continue
        set s [dict get $space $c]
        foreach other [dict get $local $c] {
            if {$c eq $pinc && [touches $other $pinrect]} continue
            if {[gap $rect $other] < $s} {return ""}
        }
        foreach other [dict get $local blocked] {
            if {[gap $rect $other] < $s} {return ""}
        }
        set abs [shift $rect $dx $dy]
        foreach item [dict get $placed $c] {
            lassign $item onet other
            if {[gap $abs $other] >= $s || ($onet eq $net && [joined $abs $other])} continue
            if {$onet ne $net} {return ""}
            # Two pieces of one net nearer than the spacing: a bridge across the gap joins them.
            set b [bridge $abs $other [dict get $width $c]]
            if {$b eq ""} {return ""}
            lappend bridges [list $c $b]
        }
    }
    return [list ok $bridges]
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

# The tracks, trunks, vias and labels that join the straps, and the plan in um.
proc ::danis::block::wires {subckt geo straps rails r} {
    dict with r {}
    set rows [dict get $geo rows]
    # Each track spans its straps (a strap's half width past the outer ones, which encloses their
    # vias); a net's channels.
    set spans [dict create]
    set chans [dict create]
    foreach s $straps {
        set key [list [dict get $s channel] [dict get $s net]]
        dict lappend spans $key [dict get $s x]
        dict set chans [dict get $s net] [dict get $s channel] 1
    }
    # Trunks, left of the rows: rails first (in the placement's order), then by name.
    set signals {}
    dict for {net cs} $chans {
        if {[dict size $cs] > 1 && $net ni $rails} {lappend signals $net}
    }
    set joined {}
    foreach net $rails {
        if {[dict exists $chans $net] && [dict size [dict get $chans $net]] > 1} {lappend joined $net}
    }
    lappend joined {*}[lsort -dictionary $signals]
    set trunkx [dict create]
    set x [expr {-$trunk_gap}]
    foreach net $joined {
        set w [expr {$net in $rails ? $rail : $track}]
        dict set trunkx $net [list [expr {$x - $w / 2}] $w]
        set x [expr {$x - $w - $m3_space}]
    }
    set paint {}
    set vias {}
    set tracks {}
    set hs [expr {$strap / 2}]
    set h2 [expr {$via2 / 2}]
    dict for {key xs} $spans {
        lassign $key c net
        lassign [dict get $geo tracks $key] y w
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $hs}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $hs}]
        if {[dict exists $trunkx $net]} {
            lassign [dict get $trunkx $net] tx tw
            set x1 [expr {min($x1, $tx - $tw / 2)}]
            lappend vias [list via2 [expr {$tx - $h2}] [expr {$y - $h2}] [expr {$tx + $h2}] [expr {$y + $h2}]]
        }
        lappend tracks [list $net $c $y $x1 $x2 $w]
        lappend paint [list metal2 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]]
    }
    set trunks {}
    foreach net $joined {
        lassign [dict get $trunkx $net] tx tw
        set ys {}
        foreach t $tracks {
            lassign $t tnet - y - - w
            if {$tnet eq $net} {lappend ys [expr {$y - $w / 2}] [expr {$y + $w / 2}]}
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        lappend trunks [list $net $tx $y1 $y2 $tw]
        lappend paint [list metal3 [expr {$tx - $tw / 2}] $y1 [expr {$tx + $tw / 2}] $y2]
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
        foreach key {via1 via2} {
            if {[dict get $s $key] ne ""} {lappend vias [list $key {*}[dict get $s $key]]}
        }
        set x [dict get $s x]
        set y [dict get $s ty]
        lappend vias [list via2 [expr {$x - $h2}] [expr {$y - $h2}] [expr {$x + $h2}] [expr {$y + $h2}]]
        lassign [dict get $s m3] - y1 - y2
        dict lappend out straps [list [dict get $s inst] [dict get $s pin] [dict get $s net] \
            [dict get $s channel] [um $x] [um $y1] [um $y2]]
    }
    # Labels: each net on its trunk, or else on its lowest track; the ports as ports.
    set nets [dict get $subckt ports]
    foreach i [dict get $subckt instances] {
        foreach net [dict get $i nets] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set labels {}
    foreach net $nets {
        set port [expr {[lsearch -exact [dict get $subckt ports] $net] + 1}]
        set t [lsearch -inline -index 0 $trunks $net]
        if {$t ne ""} {
            lassign $t - tx y1 y2 tw
            set rect [list metal3 [expr {$tx - $tw / 2}] $y1 [expr {$tx + $tw / 2}] $y2]
        } else {
            set t [lsearch -inline -index 0 [lsort -integer -index 1 $tracks] $net]
            if {$t eq ""} {
                error "danis: net $net has no track"
            }
            lassign $t - - y x1 x2 w
            set rect [list metal2 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]]
        }
        lassign $rect layer a b c d
        lappend labels [list $net $layer [um $a] [um $b] [um $c] [um $d] $port]
    }
    # Instances and the outline.
    set instances {}
    set bbox ""
    foreach row $rows {
        foreach m [dict get $row members] {
            set oy [expr {[dict get $row y] + [dict get $m oy]}]
            lappend instances [list [dict get $m name] [dict get $m cell] [um [dict get $m ox]] [um $oy] \
                [dict get $m flip]]
            set b [shift [dict get $m mag bbox] [dict get $m ox] $oy]
            set bbox [expr {$bbox eq "" ? $b : [union $bbox $b]}]
        }
    }
    foreach item [concat $paint $vias] {
        set bbox [union $bbox [lrange $item 1 4]]
    }
    lassign $bbox bx1 by1 bx2 by2
    set chans [dict get $geo channels]
    set bx1 [expr {min($bx1, 0)}]
    set by1 [expr {min($by1, 0)}]
    set by2 [expr {max($by2, [lindex $chans end 1])}]
    dict set out name [dict get $subckt name]
    dict set out bbox [list [um $bx1] [um $by1] [um $bx2] [um $by2]]
    dict set out instances $instances
    dict set out channels [lmap c $chans {list [um [lindex $c 0]] [um [lindex $c 1]] [lindex $c 2]}]
    dict set out tracks [lmap t [lsort -integer -index 1 $tracks] {
        lassign $t net c y x1 x2 w
        list $net $c [um $y] [um $x1] [um $x2] [um $w]
    }]
    dict set out trunks [lmap t $trunks {
        lassign $t net x y1 y2 w
        list $net [um $x] [um $y1] [um $y2] [um $w]
    }]
    dict set out paint [lmap item [concat $paint $vias] {
        lassign $item layer a b c d
        list $layer [um $a] [um $b] [um $c] [um $d]
    }]
    dict set out labels $labels
    return $out
}

package provide danis::block 0.1

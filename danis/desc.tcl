# danis::desc -- the description of one stack cell, shared by the netlist writer and the layout generator.
#
# A stack is N unit devices in series with a common gate. Each device is F fingers of one finger width,
# and the whole stack is repeated M times in parallel (copies). One parameter dict describes a cell:
#
#   device    nfet_01v8 | pfet_01v8 | nfet_01v8_lvt | pfet_01v8_lvt
#   n         depth, 1 to 8
#   f         fingers a device, 1 to 4
#   w         finger width as a multiple of Wmin (0.42 um), from the characterised list of its unit
#   lunit     unit length in um (0.15, 1 or 4; 0.15 or 1 for nfet_01v8_lvt, 0.35 or 1 for pfet_01v8_lvt)
#   topology  A (one shared diffusion, device after device) or B (interdigitated)
#   copies    M, parallel copies of the whole stack, 1 to 32, drawn in rows of at most 8 (rows)
#   kit       the process kit; only sky130A is on this machine
#   name      (optional) the cell's name, where a size record names it after its source
#
# This file is plain Tcl 8.6 with no package dependencies, so that Magic's interpreter can source it too.

namespace eval ::danis::desc {
    namespace export normalize cellname nodes devices kitdevice width_um widths_of
    # Minimum device width of the 1.8 V devices, um.
    variable wmin 0.42
    # Finger widths characterised on every unit, in Wmin. A width off a unit's list has no table
    # behind it.
    variable widths {1 2 3 4 6 8 12 16}
    # Unit lengths that each device may use, um.
    variable lunits {
        nfet_01v8     {0.15 1 4}
        pfet_01v8     {0.15 1 4}
        nfet_01v8_lvt {0.15 1}
        pfet_01v8_lvt {0.35 1}
    }
    # Wider fingers on the long units of nfet_01v8 and pfet_01v8, in Wmin: a large gate area in fewer
    # kit instances.
    variable wide {
        nfet_01v8 {1 {24 32} 4 {24 32}}
        pfet_01v8 {1 {24 32} 4 {24 32}}
    }
    variable kits {sky130A}
    # Copies of a stack, and copies a row of the layout.
    variable maxcopies 32
    variable rowcopies 8
    variable defaults {f 1 lunit 0.15 topology A copies 1 kit sky130A}
    variable keys {device n f w lunit topology copies kit name}
}

# Return the complete, checked parameter dict, or raise an error that names the bad key. The
# sizer asks for the same descriptions many times: each answer is kept, keyed by the text it was
# given (an error is not kept, so it is raised again each time).
proc ::danis::desc::normalize {params} {
    variable normalized
    if {[info exists normalized($params)]} {
        return $normalized($params)
    }
    set out [check $params]
    set normalized($params) $out
    return $out
}

proc ::danis::desc::check {params} {
    variable defaults
    variable keys
    variable kits
    variable lunits
    variable maxcopies
    if {[catch {dict size $params}]} {
        error "danis: a stack description must be a dict of key value pairs, got \"$params\""
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "danis: unknown key \"$key\" in a stack description (known: [join $keys {, }])"
        }
    }
    set p [dict merge $defaults $params]
    foreach key {device n w} {
        if {![dict exists $p $key]} {
            error "danis: the stack description has no \"$key\""
        }
    }
    dict with p {}
    if {$kit ni $kits} {
        error "danis: kit \"$kit\" is not on this machine (known: [join $kits {, }])"
    }
    if {![dict exists $lunits $device]} {
        error "danis: unknown device \"$device\" (known: [join [dict keys $lunits] {, }])"
    }
    checkint n $n 1 8 "depth n"
    checkint f $f 1 4 "fingers f"
    checkint copies $copies 1 $maxcopies "copies"
    if {![string is double -strict $lunit]} {
        error "danis: unit length lunit = \"$lunit\" is not a number"
    }
    set ok 0
    foreach allowed [dict get $lunits $device] {
        if {abs($lunit - $allowed) < 1e-9} {
            set ok 1
            set lunit $allowed
        }
    }
    if {!$ok} {
        error "danis: unit length lunit = $lunit um is not allowed for $device\
            (allowed: [join [dict get $lunits $device] {, }] um)"
    }
    set allowed [widths_of $device $lunit]
    if {![string is integer -strict $w] || $w ni $allowed} {
        error "danis: finger width w = \"$w\" x Wmin is not on the characterised list of $device at\
            $lunit um ([join $allowed {, }])"
    }
    set topology [string toupper $topology]
    if {$topology ni {A B}} {
        error "danis: topology \"$topology\" is neither A nor B"
    }
    set out [dict create device $device n $n f $f w $w lunit $lunit topology $topology \
        copies $copies kit $kit]
    if {[dict exists $p name]} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $p name]]} {
            error "danis: cell name \"[dict get $p name]\" is not a plain name (a letter, then letters, digits, _)"
        }
        dict set out name [dict get $p name]
    }
    return $out
}

proc ::danis::desc::checkint {key value lo hi what} {
    if {![string is integer -strict $value] || $value < $lo || $value > $hi} {
        error "danis: $what = \"$value\" is outside $lo to $hi"
    }
}

# The finger widths characterised for a device at a unit length, in Wmin, narrowest first.
proc ::danis::desc::widths_of {device lunit} {
    variable widths
    variable wide
    set out $widths
    if {[dict exists $wide $device]} {
        dict for {length more} [dict get $wide $device] {
            if {abs($lunit - $length) < 1e-9} {
                lappend out {*}$more
            }
        }
    }
    return $out
}

# Every finger width that some unit has, narrowest first.
proc ::danis::desc::all_widths {} {
    variable widths
    variable wide
    set out $widths
    dict for {device byunit} $wide {
        dict for {length more} $byunit {
            foreach w $more {
                if {$w ni $out} {lappend out $w}
            }
        }
    }
    return [lsort -integer $out]
}

# The cell's name says what it is: stk_n_a_n4_f1_w6 is an nfet_01v8 stack in topology A, four deep,
# one finger, 6 x Wmin a finger, at the default unit length 0.15 um and one copy.
proc ::danis::desc::cellname {params} {
    set p [normalize $params]
    if {[dict exists $p name]} {
        return [dict get $p name]
    }
    dict with p {}
    set kind [string index $device 0]
    if {[string match *_lvt $device]} {
        append kind lvt
    }
    set name "stk_${kind}_[string tolower $topology]_n${n}_f${f}_w${w}"
    if {$lunit != 0.15} {
        append name _l[string map {. p} [format %g $lunit]]
    }
    if {$copies > 1} {
        append name _m$copies
    }
    return $name
}

# Nets of the stack from source to drain: S n1 .. nN-1 D.
proc ::danis::desc::nodes {params} {
    set p [normalize $params]
    set nets [list S]
    for {set i 1} {$i < [dict get $p n]} {incr i} {
        lappend nets n$i
    }
    lappend nets D
    return $nets
}

# The kit's model name of a device.
proc ::danis::desc::kitdevice {device} {
    return sky130_fd_pr__$device
}

# Finger width in um.
proc ::danis::desc::width_um {params} {
    variable wmin
    set p [normalize $params]
    return [format %.2f [expr {[dict get $p w] * $wmin}]]
}

# The copies of each row of the layout, bottom row first: as few rows of at most rowcopies as hold
# them, the copies shared out evenly, the larger rows first (20 copies: 7 7 6). The generator draws
# these rows and the area model counts them; the netlist writer names the copies 1 to M in this order.
proc ::danis::desc::copyrows {copies} {
    variable rowcopies
    set count [expr {($copies + $rowcopies - 1) / $rowcopies}]
    set out {}
    for {set r 0} {$r < $count} {incr r} {
        lappend out [expr {$copies / $count + ($r < $copies % $count ? 1 : 0)}]
    }
    return $out
}

# The row of one copy as the layout draws it, left to right: a list of items {region NODE} and
# {gate DEVICE}, DEVICE 1..N or "dummy". The generator draws it and the area model counts it; the
# netlist writer derives its dummies by a rule of its own, so that LVS compares two readings.
proc ::danis::desc::row {topology n f} {
    set nodes [list S]
    for {set i 1} {$i < $n} {incr i} {lappend nodes n$i}
    lappend nodes D
    set items {}
    if {$topology eq "A"} {
        for {set i 1} {$i <= $n} {incr i} {
            set a [lindex $nodes [expr {$i - 1}]]
            set b [lindex $nodes $i]
            if {[llength $items] > 0 && [lindex $items end 1] ne $a} {
                lappend items [list gate dummy] [list region $a]
            } elseif {[llength $items] == 0} {
                lappend items [list region $a]
            }
            for {set j 1} {$j <= $f} {incr j} {
                lappend items [list gate $i] [list region [expr {$j % 2 ? $b : $a}]]
            }
        }
    } else {
        lappend items [list region D]
        for {set pass 1} {$pass <= $f} {incr pass} {
            if {$pass % 2} {
                for {set i $n} {$i >= 1} {incr i -1} {
                    lappend items [list gate $i] [list region [lindex $nodes [expr {$i - 1}]]]
                }
            } else {
                for {set i 1} {$i <= $n} {incr i} {
                    lappend items [list gate $i] [list region [lindex $nodes $i]]
                }
            }
        }
        set first [lindex $items 0 1]
        set last [lindex $items end 1]
        set items [concat [list [list region $first] [list gate dummy]] $items \
            [list [list gate dummy] [list region $last]]]
    }
    return $items
}

# Read a cell list: a file of lines `cell {key value ...}`, or a size record's lines
# `size NAME {key value ...}` (a cell named after its source), read in a safe interpreter so that a
# list is data, not code. Returns the normalized dicts; any bad line is an error naming the file.
proc ::danis::desc::read_list {path} {
    if {![file readable $path]} {
        error "danis: cannot read the cell list $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set safe [interp create -safe]
    set cells {}
    interp alias $safe cell {} ::lappend [namespace current]::collected
    interp alias $safe size {} [namespace current]::sized
    variable collected {}
    set failed [catch {$safe eval $text} err]
    interp delete $safe
    set cells $collected
    set collected {}
    if {$failed} {
        error "danis: $path: $err"
    }
    set out {}
    set names {}
    foreach params $cells {
        if {[catch {normalize $params} p]} {
            error "$path: $p"
        }
        set name [cellname $p]
        if {$name in $names} {
            error "danis: $path: cell $name is listed twice"
        }
        lappend names $name
        lappend out $p
    }
    if {[llength $out] == 0} {
        error "danis: $path lists no cell"
    }
    return $out
}

proc ::danis::desc::sized {name params} {
    variable collected
    lappend collected [dict merge $params [dict create name $name]]
}

package provide danis::desc 0.1

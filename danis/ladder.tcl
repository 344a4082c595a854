# danis::ladder -- bor18's divider and trim ladder, and the views of bor18_ladder.

package require danis::res
package require danis::util

namespace eval ::danis::ladder {
    namespace export read check ohms trips ratios write
    # one value each, and the commands that may repeat
    variable scalars {vref step sign c0 hysteresis rh}
    variable codes 16
    variable least_body 15.0
    # sky130_fd_pr__res_xhigh_po of the combined models at tt, zero bias: the sheet, the length and
    # width lost, the narrow devices' current crowding, and each of the two heads
    variable rsheet 2000.0
    variable dl 0.0592
    variable dw 0.056
    variable crowding {0.0672 0.69}
    variable head 188.2
    # the generator's stacks of the mux, the inverters and the hysteresis switch (designs/bor18/cells.tcl)
    variable stacks {switch lad_sw invp lad_ip invn lad_in short lad_hs}
    variable ports {VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 CMPO VTAP RH}
}

# The file's commands, in order, as {command args}.
proc ::danis::ladder::commands {path} {
    set text [::danis::datafile::text $path "ladder description"]
    set safe [interp create -safe]
    variable found {}
    foreach command {vref step sign c0 hysteresis rh segment code} {
        interp alias $safe $command {} ::danis::ladder::collect $command
    }
    set failed [catch {$safe eval $text} err]
    interp delete $safe
    set out $found
    set found {}
    if {$failed} {
        error "danis: $path: $err"
    }
    return $out
}

proc ::danis::ladder::collect {command args} {
    variable found
    lappend found [list $command {*}$args]
    return
}

# Read and check the description at path; return it as a dict (vref step sign c0 hysteresis rh
# segments codes), segments from VDD down, codes the tap node of each code from 0.
proc ::danis::ladder::read {path} {
    if {[catch {check [commands $path]} d]} {
        if {[string match "danis: *" $d]} {
            error $d
        }
        error "danis: $path: $d"
    }
    return $d
}

proc ::danis::ladder::check {commands} {
    variable scalars
    variable codes
    variable least_body
    variable ports
    set d [dict create segments {}]
    set bycode {}
    foreach item $commands {
        set args [lassign $item command]
        switch -- $command {
            segment {
                if {[llength $args] != 1} {
                    error "segment takes one description"
                }
                set s [lindex $args 0]
                if {[catch {dict size $s}]} {
                    error "segment must be a dict of key value pairs"
                }
                if {![dict exists $s bottom]} {
                    error "segment [expr {[dict exists $s name] ? [dict get $s name] : {}}]: the key \"bottom\" is missing"
                }
                set bottom [dict get $s bottom]
                set s [::danis::res::check [dict remove $s bottom]]
                dict set s bottom $bottom
                dict lappend d segments $s
            }
            code {
                if {[llength $args] != 2} {
                    error "code takes a code and a node"
                }
                lassign $args code node
                if {![string is integer -strict $code]} {
                    error "code \"$code\" is not a whole number"
                }
                lappend bycode $code $node
            }
            default {
                if {[llength $args] != 1} {
                    error "$command takes one value"
                }
                if {[dict exists $d $command]} {
                    error "$command is given twice"
                }
                dict set d $command [lindex $args 0]
            }
        }
    }
    foreach key $scalars {
        if {![dict exists $d $key]} {
            error "the key \"$key\" is missing"
        }
    }
    dict with d {}
    foreach {key value} [list vref $vref step $step] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$key = \"$value\" is no positive number"
        }
    }
    if {$sign ni {1 -1}} {
        error "sign = \"$sign\" is neither 1 nor -1"
    }
    if {![string is integer -strict $c0] || $c0 < 0 || $c0 >= $codes} {
        error "c0 = \"$c0\" is no code from 0 to [expr {$codes - 1}]"
    }

    # segments and their nodes
    if {[llength $segments] < 2} {
        error "the ladder has fewer than two segments"
    }
    set nodes {}
    set names {}
    foreach s $segments {
        set name [dict get $s name]
        set bottom [dict get $s bottom]
        if {$name in $names} {
            error "segment $name is listed twice"
        }
        lappend names $name
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $bottom]} {
            error "segment $name: bottom \"$bottom\" is no node name"
        }
        if {$bottom in $nodes || ($bottom in $ports && $bottom ne $rh) || [string match -nocase mux* $bottom]
                || [string match -nocase TRIMB* $bottom] || $bottom eq "CMPOB"} {
            if {$bottom ne "VSS" || $name ne [dict get [lindex $segments end] name]} {
                error "segment $name: bottom node $bottom is taken"
            }
        }
        lappend nodes $bottom
    }
    if {[lindex $nodes end] ne "VSS"} {
        error "the last segment ends at [lindex $nodes end], not VSS"
    }
    if {$hysteresis ne [lindex $names 0]} {
        error "the hysteresis segment \"$hysteresis\" is not the first from VDD"
    }
    set taps [lrange $nodes 1 end-1]
    if {$rh ni $taps} {
        error "RH's tap \"$rh\" is no node between two segments below the hysteresis segment"
    }

    # code taps, listed from code 0 up
    set list {}
    set expect 0
    foreach {code node} $bycode {
        if {$code < 0 || $code >= $codes} {
            error "code $code is out of 0 to [expr {$codes - 1}]"
        }
        if {$code < $expect} {
            error "code $code is given twice"
        }
        if {$code > $expect} {
            if {[lsearch -exact [dict keys $bycode] $expect] >= 0} {
                error "code $code is out of order (code $expect comes first)"
            }
            error "code $expect is missing"
        }
        if {$node ni $taps} {
            error "code $code: \"$node\" is no node between two segments below the hysteresis segment"
        }
        if {$node in $list} {
            error "code $code: node $node is the tap of another code"
        }
        if {$node eq $rh} {
            error "code $code: node $node is RH's tap"
        }
        lappend list $node
        incr expect
    }
    if {$expect < $codes} {
        error "code $expect is missing"
    }
    dict set d codes $list

    # the step segments, between two code taps, carry the trim's mismatch
    set above [lindex $nodes 0]
    foreach s [lrange $segments 1 end] {
        set bottom [dict get $s bottom]
        if {$above in $list && $bottom in $list} {
            set body [body $s]
            if {$body < $least_body - 1e-9} {
                error "step segment [dict get $s name]: [format %.2f $body] um2 of body, under $least_body um2"
            }
        }
        set above $bottom
    }

    # The sign is checked from code 0 to the last only. A tap out of order in between is left for the
    # trim benches to find (the fault swap_trim_taps).
    set trips [trips $d]
    if {([lindex $trips end] - [lindex $trips 0]) * $sign <= 0} {
        error "code [expr {$codes - 1}] moves the trip from code 0's against sign $sign"
    }
    return $d
}

# Drawn body area of a segment, um2 (all its segments).
proc ::danis::ladder::body {s} {
    set w [dict get [::danis::res::kitentry [dict get $s device]] w]
    return [expr {[dict get $s segments] * $w * ([dict get $s l] - $::danis::res::lend)}]
}

# Resistance of one kit device of length l (as the model takes it), Ohm, at tt and zero bias: the
# body rsheet (l - dl) / weff and two heads.
proc ::danis::ladder::ohms {device l} {
    variable rsheet
    variable dl
    return [expr {$rsheet * ($l - $dl) / [weff $device] + [heads $device]}]
}

# The length of one device of resistance r, um, unrounded.
proc ::danis::ladder::length {device r} {
    variable rsheet
    variable dl
    return [expr {($r - [heads $device]) * [weff $device] / $rsheet + $dl}]
}

proc ::danis::ladder::weff {device} {
    variable dw
    variable crowding
    set w [dict get [::danis::res::kitentry $device] w]
    lassign $crowding slope below
    return [expr {$w - $dw - $slope * max($below - $w, 0)}]
}

proc ::danis::ladder::heads {device} {
    variable head
    return [expr {2 * $head / ([weff $device] + 1.41)}]
}

proc ::danis::ladder::segment_ohms {s} {
    return [expr {[dict get $s segments] * [ohms [dict get $s device] [dict get $s l]]}]
}

# Resistance below each node to VSS, a dict node -> Ohm, and the total.
proc ::danis::ladder::below {d} {
    set out [dict create]
    set sum 0.0
    foreach s [lreverse [dict get $d segments]] {
        set sum [expr {$sum + [segment_ohms $s]}]
        dict set out top:[dict get $s name] $sum
    }
    set segments [dict get $d segments]
    for {set k 0} {$k < [llength $segments] - 1} {incr k} {
        set s [lindex $segments $k]
        dict set out [dict get $s bottom] [dict get $out top:[dict get [lindex $segments $k+1] name]]
    }
    dict set out VDD $sum
    return $out
}

# The design's falling trip of every code, V, at VREF vref (default the description's): the tap at
# VREF with the hysteresis segment shorted.
proc ::danis::ladder::trips {d {vref ""}} {
    if {$vref eq ""} {
        set vref [dict get $d vref]
    }
    set below [below $d]
    set short [expr {[dict get $below VDD] - [segment_ohms [lindex [dict get $d segments] 0]]}]
    return [lmap node [dict get $d codes] {expr {$vref * $short / [dict get $below $node]}}]
}

# Rising over falling trip (the switch open against shorted), and RH's share of VDD with it open.
proc ::danis::ladder::ratios {d} {
    set below [below $d]
    set total [dict get $below VDD]
    set h [segment_ohms [lindex [dict get $d segments] 0]]
    return [dict create hysteresis [expr {$total / ($total - $h)}] rh [expr {[dict get $below [dict get $d rh]] / $total}] \
        total $total]
}

# The resistor list of the ladder's segments, in the form of designs/bor18/res.tcl.
proc ::danis::ladder::resistor_list {d} {
    set lines {}
    foreach s [dict get $d segments] {
        lappend lines "resistor [list [dict remove $s bottom]]"
    }
    return [join $lines \n]\n
}

# The subcircuit bor18_ladder.
proc ::danis::ladder::schematic {d} {
    variable stacks
    dict with stacks {}
    set rh [dict get $d rh]
    set lines [list "* bor18_ladder: written by danis::ladder from designs/bor18/trim.tcl; rebuilt, not edited" \
        ".subckt bor18_ladder VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 CMPO VTAP RH"]
    set top VDD
    foreach s [dict get $d segments] {
        set bottom [dict get $s bottom]
        if {$bottom eq $rh} {
            set bottom RH
        }
        lappend lines "XR[dict get $s name] $top $bottom VSS [dict get $s name]"
        set top $bottom
    }
    set hs [dict get [lindex [dict get $d segments] 0] bottom]
    lappend lines "XHS $hs CMPOB VDD VDD $short" "XCP CMPOB CMPO VDD VDD $invp" "XCN CMPOB CMPO VSS VSS $invn"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "XIP$bit TRIMB$bit TRIM$bit VDD VDD $invp" "XIN$bit TRIMB$bit TRIM$bit VSS VSS $invn"
    }

    # the tree: level 0 picks between taps, the root drives VTAP
    set inputs [dict get $d codes]
    for {set bit 0} {$bit < 4} {incr bit} {
        set outputs {}
        for {set k 0} {$k < [llength $inputs] / 2} {incr k} {
            set out [expr {$bit == 3 ? "VTAP" : "MUX${bit}_$k"}]
            lassign [lrange $inputs [expr {2 * $k}] [expr {2 * $k + 1}]] low high
            lappend lines "XS${bit}_${k}L $out TRIMB$bit $low VSS $switch" "XS${bit}_${k}H $out TRIM$bit $high VSS $switch"
            lappend outputs $out
        }
        set inputs $outputs
    }
    lappend lines ".ends bor18_ladder"
    return [join $lines \n]\n
}

# The placement of bor18_ladder for danis::block, three rows from the bottom: the mux's upper levels
# and three inverters; the leaves, each under its own tap, and two inverters; the resistors, from VSS
# on the left to VDD on the right, the step segments two to a column, and lad_hs beside lad_h. Both lower
# rows are flipped, so that the gates share one band and the leaves face the resistors. Every tap
# has a riser: at 1.5 um between cells some found no column, at 2 um every one does (also with the
# taps of swap_trim_taps).
proc ::danis::ladder::placement {d} {
    set upper {XIN3 XIP3 XIN2 XIP2 XS1_3H XS1_3L XS1_2H XS1_2L XS2_1H XS2_1L XS3_0H XS3_0L XS2_0H XS2_0L
        XS1_1H XS1_1L XS1_0H XS1_0L XIN1 XIP1}

    # a tap out of order takes its switch with it
    set nodes [lmap s [dict get $d segments] {dict get $s bottom}]
    set byplace {}
    set code 0
    foreach node [dict get $d codes] {
        lappend byplace [list [lsearch -exact $nodes $node] XS0_[expr {$code / 2}][expr {$code % 2 ? "H" : "L"}]]
        incr code
    }
    set leaves [list XIN0 XIP0 {*}[lmap item [lsort -integer -decreasing -index 0 $byplace] {lindex $item 1}] \
        XCN XCP]

    # step segments, those between two code taps, in columns of two
    set codes [dict get $d codes]
    set resistors {}
    set column {}
    set above ""
    foreach s [lreverse [dict get $d segments]] {
        set top [expr {[lsearch -exact $nodes [dict get $s bottom]] - 1}]
        set name XR[dict get $s name]
        if {$top >= 0 && [lindex $nodes $top] in $codes && [dict get $s bottom] in $codes} {
            lappend column $name
            if {[llength $column] == 2} {
                lappend resistors [list {*}$column]
                set column {}
            }
            continue
        }
        lappend resistors {*}$column $name
        set column {}
    }
    lappend resistors {*}$column XHS
    set lines [list "# bor18_ladder's placement, written by danis::ladder; rebuilt, not edited" \
        "cell bor18_ladder" "spacing 2.0" "rails VDD VSS" "ports left" \
        "row -flip [join $upper]" "row -flip $leaves" "row $resistors"]
    return [join $lines \n]\n
}

# The table that designs/bor18/benches/ladder_dc.sp prints: a dict of closed, open and rhfrac, each a
# list of the 16 codes' ratios. A missing or unread row fails.
proc ::danis::ladder::dc_ratios {text} {
    variable codes
    set number {[-+]?[0-9]+\.[0-9]+e[-+][0-9]+}
    set rows [dict create]
    foreach line [split $text \n] {
        if {[regexp "^(\\d+)\\s+($number)\\s+($number)\\s+($number)\\s*$" $line -> code closed open rh]} {
            dict set rows $code [list $closed $open $rh]
        } elseif {[regexp {^\d+\s} $line]} {
            error "danis: the ladder's DC table has an unread row: \"$line\""
        }
    }
    set out [dict create closed {} open {} rhfrac {}]
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $rows $code]} {
            error "danis: the ladder's DC table has no row for code $code"
        }
        lassign [dict get $rows $code] closed open rh
        dict lappend out closed $closed
        dict lappend out open $open
        dict lappend out rhfrac $rh
    }
    return $out
}

# Write the ladder's resistor list (dir/ladder_res.tcl), placement (dir/ladder_place.tcl) and schematic
# (dir/spice/bor18_ladder.spice); return their paths.
proc ::danis::ladder::write {path dir} {
    set d [read $path]
    set out [list [file join $dir ladder_res.tcl] [file join $dir ladder_place.tcl] \
        [file join $dir spice bor18_ladder.spice]]
    file mkdir [file join $dir spice]
    foreach file $out text [list [resistor_list $d] [placement $d] [schematic $d]] {
        ::danis::util::write_atomic $file $text
    }
    return $out
}

package provide danis::ladder 0.1

source [file join [file dirname [info script]] setup.tcl]
package require danis::por

# A trace of VDD rising at 1 V/ms from 0 to 1.8 V in 1 us points, held to 2 ms, with RSTN high from
# the VDD of each of highs (one {on off} pair a pulse, off empty for good), VREF and RDY given.
proc ramp_trace {highs {vref 0.6} {rdy 1.8}} {
    set trace [dict create time {} vdd {} rstn {} vref {} rdy {}]
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-6}]
        set vdd [expr {min(1.8, $i * 1e-3)}]
        set rstn 0.0
        foreach pulse $highs {
            lassign $pulse on off
            if {$i >= round($on * 1000) && ($off eq "" || $i < round($off * 1000))} {
                set rstn $vdd
            }
        }
        dict lappend trace time $t
        dict lappend trace vdd $vdd
        dict lappend trace rstn $rstn
        dict lappend trace vref $vref
        dict lappend trace rdy $rdy
    }
    return $trace
}

proc figures {trace {running 0.6}} {
    set v [danis::por::window $trace 0 2e-3 $running]
    return [lmap key {release_v rises vref_err_pct rdy_end_frac} {format %.4g [dict get $v $key]}]
}

test por-1.1 {one rise at 1.65 V} -body {
    figures [ramp_trace {{1.65 {}}}]
} -result {1.65 1 0 1}
test por-1.2 {a release just under the least trip, then the release: both counted, the least VDD} -body {
    figures [ramp_trace {{1.574 1.58} {1.65 {}}}]
} -result {1.574 2 0 1}
test por-1.3 {the same two rises in the other order of heights cannot occur on a ramp; a pulse above and one below} -body {
    list [figures [ramp_trace {{1.7 1.71} {1.75 {}}}]] [figures [ramp_trace {{1.2 1.21} {1.75 {}}}]]
} -result {{1.7 2 0 1} {1.2 2 0 1}}
test por-1.4 {RSTN never rises: release 0} -body {
    figures [ramp_trace {}]
} -result {0 0 0 1}
test por-1.5 {RSTN high where VDD reaches 0.6 V rises there; under 0.6 V it is not judged} -body {
    list [figures [ramp_trace {{0.3 {}}}]] [figures [ramp_trace {{0.3 0.59}}]]
} -result {{0.6 1 0 1} {0 0 0 1}}
test por-1.6 {RSTN high at a window's first point is no rise} -body {
    set trace [ramp_trace {{1.65 {}}}]
    dict get [danis::por::window $trace 1.7e-3 2e-3 0.6] rises
} -result 0

# VREF's deviation over the last 50 us
proc vref_trace {values} {
    set trace [ramp_trace {{1.65 {}}}]
    set vref [dict get $trace vref]
    set n [llength $vref]
    set i [expr {$n - [llength $values]}]
    foreach value $values {
        lset vref $i $value
        incr i
    }
    dict set trace vref $vref
    return $trace
}
test por-2.1 {VREF just past 1 %, above and below} -body {
    list [lindex [figures [vref_trace {0.60606}]] 2] [lindex [figures [vref_trace {0.59394}]] 2]
} -result {1.01 -1.01}
test por-2.2 {the larger deviation wins, in both orders} -body {
    list [lindex [figures [vref_trace {0.603 0.594 0.6}]] 2] [lindex [figures [vref_trace {0.594 0.603 0.6}]] 2] \
        [lindex [figures [vref_trace {0.597 0.606 0.6}]] 2] [lindex [figures [vref_trace {0.606 0.597 0.6}]] 2]
} -result {-1 -1 1 1}
test por-2.3 {a swing before the last 50 us is not read} -body {
    set trace [ramp_trace {{1.65 {}}}]
    dict set trace vref [lreplace [dict get $trace vref] 1900 1900 1.5]
    lindex [figures $trace] 2
} -result 0
test por-2.4 {RDY / VDD at the window's end} -body {
    lindex [figures [ramp_trace {{1.65 {}}} 0.6 0.9]] 3
} -result 0.5

# the hold through the rise
test por-3.1 {RSTN/VDD's highest from 0.6 to 1.5 V, just past 0.1 and just under it} -body {
    set a [ramp_trace {}]
    dict set a rstn [lreplace [dict get $a rstn] 1000 1000 0.101]
    set b [ramp_trace {}]
    dict set b rstn [lreplace [dict get $b rstn] 700 700 0.0594]
    list [format %.4g [danis::por::hold $a 0.6 1.5]] [format %.4g [danis::por::hold $b 0.6 1.5]]
} -result {0.101 0.08486}
test por-3.2 {a point over 1.5 V or under 0.6 V is not read} -body {
    set a [ramp_trace {{1.51 {}}}]
    dict set a rstn [lreplace [dict get $a rstn] 590 590 0.5]
    danis::por::hold $a 0.6 1.5
} -result 0.0
test por-3.3 {no point of the rise within the range fails} -body {
    danis::por::hold [ramp_trace {}] 1.9 2.0
} -returnCodes error -result {danis: no point of the trace's rise lies within 1.9 to 2.0 V}

# bad input
test por-4.1 {a trace that ends before the window fails} -body {
    danis::por::window [ramp_trace {}] 0 3e-3 0.6
} -returnCodes error -match glob -result {*before the window's end*}
test por-4.2 {columns of unequal length fail} -body {
    set trace [ramp_trace {}]
    dict set trace rdy [lrange [dict get $trace rdy] 1 end]
    danis::por::window $trace 0 2e-3 0.6
} -returnCodes error -result {danis: the trace's rdy has 2000 values, time 2001}
test por-4.3 {a value that is no number fails} -body {
    set trace [ramp_trace {}]
    dict set trace vref [lreplace [dict get $trace vref] 5 5 nan]
    danis::por::window $trace 0 2e-3 0.6
} -returnCodes error -result {danis: the trace's vref holds "nan", no number}
test por-4.4 {a missing column fails} -body {
    danis::por::window [dict remove [ramp_trace {}] rdy] 0 2e-3 0.6
} -returnCodes error -result {danis: the trace has no rdy}
test por-4.5 {time that falls fails; a repeated time point does not} -body {
    set trace [ramp_trace {}]
    dict set trace time [lreplace [dict get $trace time] 3 3 1e-6]
    set a [catch {danis::por::window $trace 0 2e-3 0.6} why]
    dict set trace time [lreplace [dict get $trace time] 3 3 2e-6]
    list $a $why [dict get [danis::por::window $trace 0 2e-3 0.6] rises]
} -result {1 {danis: the trace's time falls at 1e-6 s} 0}
test por-4.6 {a running VREF of 0 fails} -body {
    danis::por::window [ramp_trace {}] 0 2e-3 0
} -returnCodes error -result {danis: a running VREF of 0 V}

# the file reader
test por-5.1 {a wrdata file: its named columns, a missing column fails, a garbled file fails} -body {
    set dir [scratch por]
    set path [file join $dir run.txt]
    set fh [open $path w]
    puts $fh "time v(vdd) v(rstn) v(xb.vref) v(xb.rdy)"
    puts $fh "0 0 0 0 0"
    puts $fh "1e-6 0.001 0 0.01 0"
    close $fh
    set names {vdd v(vdd) rstn v(rstn) vref v(xb.vref) rdy v(xb.rdy)}
    set a [dict get [danis::por::trace $path $names] vref]
    set b [catch {danis::por::trace $path [dict merge $names {rh v(xb.rh)}]} why]
    set fh [open $path a]
    puts $fh "2e-6 0.002 0"
    close $fh
    set c [catch {danis::por::trace $path $names} whyc]
    list $a $b $why $c [string match {*has 3 values, not 5} $whyc]
} -result [list {0 0.01} 1 "danis: [file join $::root build tests por run.txt] holds no column v(xb.rh)" 1 1]

# the bench script
proc run_bench {env} {
    set saved [array get ::env SIGNOFF_*]
    array set ::env $env
    set status [catch {exec [info nameofexecutable] [file join $::root designs bor18 benches por.tcl] 2>@1} out]
    foreach key [dict keys $env] {
        unset ::env($key)
    }
    array set ::env $saved
    return [list $status $out]
}
test por-6.1 {a missing netlist fails the bench with ngspice's error, no figure} -body {
    set dir [scratch porbench]
    set header [file join $dir header.spice]
    set fh [open $header w]
    puts $fh "* no models"
    close $fh
    lassign [run_bench [list SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $dir missing.spice] \
        SIGNOFF_CORNER tt SIGNOFF_TEMP 27 SIGNOFF_VDD 1.8 SIGNOFF_DIR $dir]] status out
    list $status [string match "*por: *slow*failed*" $out] [string match "*release_v =*" $out]
} -result {1 1 0}
test por-6.2 {a corner that the table of operating points lacks fails before any run} -body {
    set dir [scratch porbench]
    lassign [run_bench [list SIGNOFF_HEADER x SIGNOFF_NETLIST x SIGNOFF_CORNER xx SIGNOFF_TEMP 27 \
        SIGNOFF_VDD 1.8 SIGNOFF_DIR $dir]] status out
    list $status [string match "por: *xx*" $out] [glob -nocomplain -directory $dir *.sp]
} -result {1 1 {}}

# the stimulus
test por-7.1 {the power-up alone: one point and one window} -body {
    danis::por::stimulus 1.8 1e-6 200e-6 {} 20e-6
} -result {points {{1e-6 1.8}} windows {{0 0.000201}}}
test por-7.2 {each dip holds VDD up to its start, falls, holds, rises, and has its window from its start} -body {
    set s [danis::por::stimulus 1.8 1e-6 200e-6 {0.9 0} 20e-6]
    list [lmap p [dict get $s points] {lmap v $p {format %.6g $v}}] [lmap w [dict get $s windows] {lmap v $w {format %.6g $v}}]
} -result {{{1e-06 1.8} {0.000201 1.8} {0.000202 0.9} {0.000222 0.9} {0.000223 1.8} {0.000423 1.8} {0.000424 0} {0.000444 0} {0.000445 1.8}} {{0 0.000201} {0.000201 0.000423} {0.000423 0.000645}}}
test por-7.3 {a negative time or a level that is no number fails} -body {
    list [catch {danis::por::stimulus 1.8 -1e-6 200e-6 {} 20e-6} a] $a [catch {danis::por::stimulus 1.8 1e-6 200e-6 {x} 20e-6} b] $b
} -result {1 {danis: "-1e-6" is no time or level} 1 {danis: "x" is no time or level}}

# falls of RSTN at full supply: a trace at 1.8 V from 1 ms with RSTN given by highs on a 1 us grid
proc full_trace {highs {level 1.8}} {
    set trace [ramp_trace {}]
    set vdd [dict get $trace vdd]
    set rstn [dict get $trace rstn]
    for {set i 1000} {$i <= 2000} {incr i} {
        lset vdd $i $level
        set high 0
        foreach pulse $highs {
            lassign $pulse on off
            if {$i >= $on && ($off eq "" || $i < $off)} {
                set high 1
            }
        }
        lset rstn $i [expr {$high ? $level : 0.0}]
    }
    dict set trace vdd $vdd
    dict set trace rstn $rstn
    return $trace
}
test por-8.1 {a release, a fall and a second release at 1.8 V: one fall; a release alone: none} -body {
    list [dict get [danis::por::window [full_trace {{1100 1104} {1160 {}}}] 0 2e-3 0.6] full_falls] \
        [dict get [danis::por::window [full_trace {{1100 {}}}] 0 2e-3 0.6] full_falls]
} -result {1 0}
test por-8.2 {a fall with VDD at 1.7 V counts, at 1.699 V it does not} -body {
    list [danis::por::falls [full_trace {{1100 1104}} 1.7] 0 2e-3] \
        [danis::por::falls [full_trace {{1100 1104}} 1.699] 0 2e-3]
} -result {1.7 {}}
test por-8.3 {two falls, and a fall after the window's end is not read} -body {
    set trace [full_trace {{1100 1104} {1150 1160} {1900 1950}}]
    list [llength [danis::por::falls $trace 0 2e-3]] [llength [danis::por::falls $trace 0 1.8e-3]]
} -result {3 2}
test por-8.4 {RSTN falling with the supply in a brown-out is no fall at full supply} -body {
    set trace [full_trace {{1000 {}}}]
    dict set trace vdd [lreplace [dict get $trace vdd] 1500 1500 0.9]
    dict set trace rstn [lreplace [dict get $trace rstn] 1500 1500 0.0]
    danis::por::falls $trace 0 2e-3
} -result {}

test por-8.5 {a high that began under 1.575 V and falls at full supply is no fall of a release; from 1.575 V it is} -body {
    set a [full_trace {{1100 1104}}]
    set b [full_trace {{1100 1104}}]
    foreach name {a b} level {1.574 1.575} {
        set trace [set $name]
        set vdd [dict get $trace vdd]
        set rstn [dict get $trace rstn]
        lset vdd 1100 $level
        lset rstn 1100 $level
        dict set trace vdd $vdd
        dict set trace rstn $rstn
        set $name $trace
    }
    list [danis::por::falls $a 0 2e-3] [danis::por::falls $b 0 2e-3]
} -result {{} 1.8}
test por-8.6 {RSTN high at the window's first point and falling at full supply counts} -body {
    danis::por::falls [full_trace {{1000 1104}}] 1.05e-3 2e-3
} -result 1.8

test por-8.7 {RSTN left high through a supply under 0.6 V and falling once VDD is back is no fall of a release} -body {
    set trace [full_trace {{1000 {}}}]
    set vdd [dict get $trace vdd]
    set rstn [dict get $trace rstn]
    foreach i {1500 1501 1502} {
        lset vdd $i 0.0
        lset rstn $i 0.55
    }
    lset vdd 1503 0.7
    lset rstn 1503 0.55
    lset rstn 1504 1.8
    dict set trace vdd $vdd
    dict set trace rstn [lreplace $rstn 1505 end {*}[lrepeat [expr {[llength $rstn] - 1505}] 0.0]]
    list [danis::por::falls $trace 1.05e-3 2e-3] [danis::por::rises $trace 1.05e-3 2e-3]
} -result {{} 0.7}

# the release's time after VDD passes the trip
test por-9.1 {a rise at 1.65 V on 1 V/ms is 50 us after VDD passes 1.6 V; of two rises, the last} -body {
    list [format %.4g [dict get [danis::por::window [ramp_trace {{1.65 {}}}] 0 2e-3 0.6] release_us]] \
        [format %.4g [dict get [danis::por::window [ramp_trace {{1.62 1.63} {1.7 {}}}] 0 2e-3 0.6] release_us]]
} -result {50 100}
test por-9.2 {no rise, or a rise before VDD passes the trip alone: 0} -body {
    list [danis::por::release_time [ramp_trace {}] 0 2e-3 1.6] \
        [danis::por::release_time [ramp_trace {{1.5 {}}}] 0 2e-3 1.6]
} -result {0.0 0.0}
test por-9.3 {after a dip the time runs from VDD's return through the trip} -body {
    set trace [full_trace {{1000 1500} {1560 {}}}]
    set vdd [dict get $trace vdd]
    foreach i {1500 1501 1502} {
        lset vdd $i 1.2
    }
    dict set trace vdd $vdd
    format %.4g [expr {1e6 * [danis::por::release_time $trace 0 2e-3 1.6]}]
} -result 57

cleanupTests

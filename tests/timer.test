source [file join [file dirname [info script]] setup.tcl]

# the release timer's benches of bor18 (delay, dip, iq), run as signoff runs them
proc run_bench {bench env} {
    set saved [array get ::env SIGNOFF_*]
    array set ::env $env
    set status [catch {exec [info nameofexecutable] [file join $::root designs bor18 benches $bench.tcl] 2>@1} out]
    foreach key [dict keys $env] {
        unset ::env($key)
    }
    array set ::env $saved
    return [list $status $out]
}

# a folder with a header that holds no models and a netlist with an empty bor18
proc empty_block {name} {
    set dir [scratch $name]
    danis::util::write_atomic [file join $dir header.spice] "* no models\n"
    danis::util::write_atomic [file join $dir block.spice] \
        ".subckt bor18 VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 RSTN\n.ends bor18\n"
    return $dir
}

foreach {bench figure} {delay delay_us dip restart_us iq iq_ua} {
    test timer-1.$bench {a missing netlist fails the bench, no figure} -body {
        set dir [scratch timer-$bench]
        lassign [run_bench $bench [list SIGNOFF_HEADER x SIGNOFF_NETLIST [file join $dir missing.spice] \
            SIGNOFF_CORNER tt SIGNOFF_TEMP 27 SIGNOFF_VDD 1.8 SIGNOFF_DIR $dir]] status out
        list $status [string match "$bench: *" $out] [string match "*$figure =*" $out]
    } -result {1 1 0}
    test timer-2.$bench {a corner that the table of operating points lacks fails before any run} -body {
        set dir [empty_block timer-$bench]
        lassign [run_bench $bench [list SIGNOFF_HEADER [file join $dir header.spice] \
            SIGNOFF_NETLIST [file join $dir block.spice] SIGNOFF_CORNER xx SIGNOFF_TEMP 27 SIGNOFF_VDD 1.8 \
            SIGNOFF_DIR $dir]] status out
        list $status [string match "$bench: *xx*" $out] [glob -nocomplain -directory $dir *.sp]
    } -result {1 1 {}}
    test timer-3.$bench {a block whose RSTN is never driven fails the state's check, no figure} -body {
        set dir [empty_block timer-$bench]
        lassign [run_bench $bench [list SIGNOFF_HEADER [file join $dir header.spice] \
            SIGNOFF_NETLIST [file join $dir block.spice] SIGNOFF_CORNER tt SIGNOFF_TEMP 27 SIGNOFF_VDD 1.8 \
            SIGNOFF_DIR $dir]] status out
        list $status [string match "*$figure =*" $out]
    } -result {1 0}
}

# ngspice takes a number, not an expression, after the comparison of a stop
test timer-4.1 {the delay and dip decks stop on RSTN at 90 % of VDD, a number} -body {
    lmap bench {delay dip} {
        set dir [empty_block timer-$bench]
        run_bench $bench [list SIGNOFF_HEADER [file join $dir header.spice] \
            SIGNOFF_NETLIST [file join $dir block.spice] SIGNOFF_CORNER tt SIGNOFF_TEMP 27 SIGNOFF_VDD 1.8 \
            SIGNOFF_DIR $dir]
        lindex [regexp -line -inline {^stop when .*$} [danis::util::read_file [file join $dir $bench.sp]]] 0
    }
} -result {{stop when time > 40e-6 when v(rstn) > 1.62} {stop when time > 0.000342 when v(rstn) > 1.62}}

cleanupTests

# Tests of the refstart bench's integration (designs/bor18/benches/refstart.sp) on a smaller model of the
# reference, tests/cases/kick/core.spice (bor18_ref's core, amplifier and start-up, each stack cut to
# one copy): the 1 V/ms power-up from all nodes at 0 V at ff, -40 C, steps of at most 2 us, up to 1.2 ms.
# With the trapezoidal rule a step at the start-up's kick lands on the xhigh_po model's negative-
# resistance branch (an inner node of R3's string at about 2 kV) and VREF rises above VDD; with gear,
# as the bench now runs, VREF stays in its range.
source [file join [file dirname [info script]] setup.tcl]

set core [file join $::cases kick core.spice]

# Run the power-up with an integration method; return the figures printed, a dict.
proc kick {method {netlist {}}} {
    global env core
    if {$netlist eq ""} {
        set netlist $core
    }
    set dir [scratch kick-$method]
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    danis::util::write_atomic [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    danis::util::write_atomic [file join $dir run.sp] [join [list "* the start-up's kick, $method" \
        ".lib $lib ff" ".option gmin=1e-18" ".temp -40" ".option method=$method" \
        ".include [file normalize $netlist]" "XREF vdd 0 vref core" "VDD vdd 0 pwl(0 0 1.8m 1.8)" \
        ".control" "tran 1u 1.2m 0 2u uic" "let top = vecmax(v(vref))" "let bottom = vecmin(v(vref))" \
        "let n = length(time)" "let supply = v(vdd)\[n - 1\]" \
        {echo "vref_max = $&top"} {echo "vref_min = $&bottom"} {echo "vdd_end = $&supply"} \
        ".endc" ".end"] \n]\n
    if {[catch {exec sh -c {cd "$0" && ngspice -b run.sp 2>&1} $dir} out] || [regexp -line {^Error} $out]} {
        error "ngspice failed in $dir: $out"
    }
    set figures [dict create]
    foreach name {vref_max vref_min vdd_end} {
        if {![regexp -line "^$name = (\\S+)\$" $out -> value] || ![string is double -strict $value]} {
            error "ngspice printed no $name in $dir"
        }
        dict set figures $name $value
    }
    return $figures
}

test kick-1.1 {trapezoidal: VREF rises above VDD, which no physical run does} -body {
    set f [kick trap]
    list [expr {[dict get $f vref_max] > [dict get $f vdd_end]}] [expr {[dict get $f vdd_end] > 1.19}]
} -result {1 1}
test kick-1.2 {gear: VREF stays within -10 mV and 0.7 V, the top of its design range} -body {
    set f [kick gear]
    list [expr {[dict get $f vref_max] < 0.7}] [expr {[dict get $f vref_min] > -0.01}] \
        [expr {[dict get $f vdd_end] > 1.19}]
} -result {1 1 1}
test kick-1.3 {a missing netlist fails the run} -body {
    kick gear [file join $::cases kick nothere.spice]
} -returnCodes error -match glob -result {ngspice failed in *}

cleanupTests

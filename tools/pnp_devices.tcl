#!/usr/bin/env tclsh
# tools/pnp_devices.tcl -- dVBE of a 1:8 pair of each kit PNP against the hand calculation, schematic.
#
# The attempts behind the PNP array's device (docs/review.md, R22): for each device and emitter
# current, one Q1 and eight instances of Q8 (bases and collectors at 0 V, equal emitter currents) at
# every process corner and -40, 27 and 125 C, nominal R and C; prints the least and greatest of
#   dvbe_err_pct = 100 x (dVBE - (kT/q) ln 8) / ((kT/q) ln 8)
# and where each lies. One ngspice run a corner and temperature, one thread, in a temporary folder.
#   tclsh tools/pnp_devices.tcl ?DEVICE ...?

set devices {pnp_05v5_W0p68L0p68 pnp_05v5_W3p40L3p40}
if {$argc > 0} {set devices $argv}
set currents {30n 100n 1u}
set corners {tt ss ff sf fs}
set temps {-40 27 125}
set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $lib]} {
    puts stderr "pnp_devices: no model library at $lib"
    exit 1
}
set dir [file join [pwd] build tools pnp_devices]
file mkdir $dir

# The deck of one device at one corner and temperature; it prints "err CURRENT VALUE" lines.
proc deck {device corner temp} {
    global lib currents
    set model sky130_fd_pr__$device
    set lines [list "* dVBE of $device, 1 : 8, at $corner, $temp C" ".lib $lib $corner" \
        ".option gmin=1e-18" ".temp $temp" ".param ie = 100n" \
        "I1 0 e1 {ie}" "XQ1 0 0 e1 $model" "I8 0 e8 {ie}"]
    for {set k 1} {$k <= 8} {incr k} {
        lappend lines "XQ8_$k 0 0 e8 $model"
    }
    lappend lines .control "set num_threads = 1"
    foreach i $currents {
        lappend lines "alterparam ie = $i" reset op \
            "let ideal = 1.380649e-23 / 1.602176634e-19 * ([expr {$temp + 273.15}]) * ln(8)" \
            "let err = 100 * (v(e1) - v(e8) - ideal) / ideal" "echo \"err $i \$&err\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

foreach device $devices {
    foreach i $currents {
        set lo($device,$i) {}
        set hi($device,$i) {}
    }
    foreach corner $corners {
        foreach temp $temps {
            set path [file join $dir ${device}_${corner}_$temp.sp]
            set fh [open $path w]
            puts -nonewline $fh [deck $device $corner $temp]
            close $fh
            if {[catch {exec ngspice -b $path 2>@1} out]} {
                puts stderr "pnp_devices: ngspice failed on $path"
                exit 1
            }
            set seen 0
            foreach line [split $out \n] {
                if {[regexp {^err (\S+) (\S+)$} $line -> i value]} {
                    incr seen
                    set where "$corner [format %+d $temp] C"
                    if {$lo($device,$i) eq "" || $value < [lindex $lo($device,$i) 0]} {
                        set lo($device,$i) [list $value $where]
                    }
                    if {$hi($device,$i) eq "" || $value > [lindex $hi($device,$i) 0]} {
                        set hi($device,$i) [list $value $where]
                    }
                }
            }
            if {$seen != [llength $currents]} {
                puts stderr "pnp_devices: $path printed $seen of [llength $currents] values"
                exit 1
            }
        }
    }
}
puts "| device | emitter current | least dvbe_err_pct | greatest dvbe_err_pct |"
puts "|---|---|---|---|"
foreach device $devices {
    foreach i $currents {
        lassign $lo($device,$i) a aw
        lassign $hi($device,$i) b bw
        puts [format "| %s | %s | %.2f %% (%s) | %.2f %% (%s) |" $device ${i}A $a $aw $b $bw]
    }
}

source [file join [file dirname [info script]] setup.tcl]
package require danis::trip

# trim pins
test trip-1.1 {code 8 sets TRIM3 alone, each pin following vdd times its bit} -body {
    set lines [danis::trip::pins 8]
    list [llength $lines] [lsearch -all -inline $lines VBIT*] [lindex $lines 7]
} -result {8 {{VBIT0 bit0 0 dc 0} {VBIT1 bit1 0 dc 0} {VBIT2 bit2 0 dc 0} {VBIT3 bit3 0 dc 1}} {BTRIM3 trim3 0 v = v(vdd) * v(bit3)}}
test trip-1.2 {code 5 sets TRIM0 and TRIM2} -body {
    lmap line [lsearch -all -inline [danis::trip::pins 5] VBIT*] {lindex $line end}
} -result {1 0 1 0}
test trip-1.3 {code 16, one past the last, fails} -body {
    danis::trip::pins 16
} -returnCodes error -result {danis: trim code "16" is not a whole number from 0 to 15}
test trip-1.4 {code -1 fails} -body {
    danis::trip::pins -1
} -returnCodes error -match glob -result {*"-1" is not a whole number*}
test trip-1.5 {a garbled code fails} -body {
    danis::trip::pins 8x
} -returnCodes error -match glob -result {*"8x" is not a whole number*}

# supply ramp
test trip-2.1 {a hold, a fall of 0.2 V and a rise of 0.2 V at 1 V/ms} -body {
    danis::trip::ramp 1.7 10e-6 {1.5 1.7}
} -result {{pwl(0 1.7 1e-05 1.7 0.00021 1.5 0.00041 1.7)} 0.00041}
test trip-2.2 {no hold} -body {
    danis::trip::ramp 1.7 0 {1.6}
} -result {{pwl(0 1.7 0.0001 1.6)} 0.0001}
test trip-2.3 {a negative hold fails} -body {
    danis::trip::ramp 1.7 -1e-6 {1.6}
} -returnCodes error -match glob -result {*hold of -1e-6 s is negative}
test trip-2.4 {a garbled level fails} -body {
    danis::trip::ramp 1.7 0 {1.6 1.5V}
} -returnCodes error -result {danis: ramp value "1.5V" is no number}

# deck
test trip-3.1 {the deck: temperature after the header, pins, supply, gear steps, the lines before and after} -body {
    set deck [danis::trip::deck "t" h.spice n.spice "XB vdd 0 trim0 trim1 trim2 trim3 rstn bor18" [danis::trip::pins 8] 27 1.8 \
        "pwl(0 1.7 1e-4 1.6)" 1e-4 5e-7 "v(rstn) = 1.8" {op} {{meas tran fall_v find v(vdd) when v(rstn)=v(half) fall=1}}]
    list [regexp {\.include h\.spice\n\.include n\.spice\n\.temp 27\n} $deck] \
        [regexp -line {^VDD vdd 0 dc 1.8 pwl\(0 1.7 1e-4 1.6\)$} $deck] \
        [regexp -line {^VBIT3 bit3 0 dc 1$} $deck] [regexp -line {^\.nodeset v\(rstn\) = 1.8$} $deck] \
        [regexp {\noption method=gear gmin=1e-12 trtol=1\nop\ntran 5e-7 0.0001 0 5e-7\n} $deck] \
        [regexp {fall=1\n\.endc\n\.end\n$} $deck]
} -result {1 1 1 1 1 1}

# printed figures
test trip-4.1 {figures read from a run's output} -body {
    danis::trip::figures "fall_v = 1.6012\nnoise\nrise_v = 1.6534e+00\n" {fall_v rise_v}
} -result {fall_v 1.6012 rise_v 1.6534e+00}
test trip-4.2 {a figure missing fails} -body {
    danis::trip::figures "fall_v = 1.6012\n" {fall_v rise_v}
} -returnCodes error -result {danis: the run printed no rise_v}
test trip-4.3 {a failed measure fails} -body {
    danis::trip::figures "fall_v = failed\n" {fall_v}
} -returnCodes error -result {danis: the run printed fall_v = failed, which is no number}
test trip-4.4 {a figure printed twice fails} -body {
    danis::trip::figures "fall_v = 1.6\nfall_v = 1.7\n" {fall_v}
} -returnCodes error -result {danis: the run printed fall_v more than once}

# what the codes reach; hand calculation: u = 1600 mV at code 1, ratios 0.40, 0.375, 0.36: trips
# 1600 x 0.375 / 0.40 = 1500, 1600 and 1600 x 0.375 / 0.36 = 1666.67 mV; steps 100 and 66.67
test trip-5.1 {each code's trip, as the hand calculation gives it} -body {
    lmap t [danis::trip::trips 1600 {0.40 0.375 0.36} 1] {format %.2f $t}
} -result {1500.00 1600.00 1666.67}
test trip-5.2 {step, up and down, the larger step first} -body {
    dict map {k v} [danis::trip::codes 1600 {0.40 0.375 0.36} 1] {format %.2f $v}
} -result {step 100.00 up 66.67 down 100.00}
test trip-5.3 {the same codes in the other order: the larger step second} -body {
    dict map {k v} [danis::trip::codes 1600 {0.36 0.375 0.40} 1] {format %.2f $v}
} -result {step 100.00 up 66.67 down 100.00}
test trip-5.4 {up and down at unequal distances, both ways} -body {
    list [dict map {k v} [danis::trip::codes 1600 {0.375 0.36 0.35} 0] {format %.2f $v}] \
        [dict map {k v} [danis::trip::codes 1600 {0.40 0.39 0.375} 2] {format %.2f $v}]
} -result {{step 66.67 up 114.29 down 0.00} {step 61.54 up 0.00 down 100.00}}
test trip-5.5 {a ratio of 1, just past the range, fails} -body {
    danis::trip::trips 1600 {0.40 1.0} 0
} -returnCodes error -result {danis: the tap ratio "1.0" is not between 0 and 1}
test trip-5.6 {a garbled ratio fails} -body {
    danis::trip::trips 1600 {0.40 0.3x} 0
} -returnCodes error -match glob -result {*"0.3x" is not between 0 and 1}
test trip-5.7 {an untrimmed code past the last fails} -body {
    danis::trip::trips 1600 {0.40 0.39} 2
} -returnCodes error -match glob -result {*code "2" is none of the 2 codes}
test trip-5.8 {a single code fails} -body {
    danis::trip::trips 1600 {0.40} 0
} -returnCodes error -match glob -result {*at least two codes*}
test trip-5.9 {a trip of 0 fails} -body {
    danis::trip::trips 0 {0.40 0.39} 0
} -returnCodes error -match glob -result {*"0" is no positive number}

# the card's body coefficient; the kit's card: tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3, tc2 = 2.7e-6,
# tnom 25 C, so at 125 C: 1 - 0.247 + 0.027 = 0.780 and at -40 C: 1 + 0.16055 + 0.0114075 = 1.1719575
test trip-6.1 {the kit's card and its factor at -40 and 125 C, as the hand calculation gives them} -body {
    set card [danis::trip::card]
    list $card [format %.7f [danis::trip::card_factor $card -40]] [format %.4f [danis::trip::card_factor $card 125]]
} -result {{tc1 -0.00247 tc2 2.7e-6 tnom 25} 1.1719575 0.7800}
test trip-6.2 {a tc1 in another form fails} -body {
    danis::trip::card [file join $::cases trip resistors_expression.spice]
} -returnCodes error -match glob -result {*is not in the form tc1 = (A - B x rs)*}
test trip-6.3 {a model given twice fails} -body {
    danis::trip::card [file join $::cases trip resistors_twice.spice]
} -returnCodes error -match glob -result {*is not in the form*}
test trip-6.4 {parameters without the sheet resistance fail} -body {
    danis::trip::card {} [file join $::cases trip parameters_none.spice]
} -returnCodes error -match glob -result {*gives no sheet resistance of res_xhigh_po}
test trip-6.5 {a missing model file fails} -body {
    danis::trip::card [file join $::cases trip none.spice]
} -returnCodes error -match glob -result {*none.spice*}
test trip-6.6 {a netlist's xhigh_po lengths scaled, other lines kept} -body {
    danis::trip::card_netlist "X4 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45\nX5 a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=40\nM1 a b c d n" 125 \
        {tc1 -0.00247 tc2 2.7e-6 tnom 25}
} -result "X4 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=30.771\nX5 a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=31.2\nM1 a b c d n"
test trip-6.7 {a netlist without an xhigh_po instance fails} -body {
    danis::trip::card_netlist "M1 a b c d n" 125 {tc1 -0.00247 tc2 2.7e-6 tnom 25}
} -returnCodes error -result {danis: the netlist holds no res_xhigh_po instance}
test trip-6.8 {a resistor with a garbled l fails} -body {
    danis::trip::card_netlist "X4 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=3x" 125 {tc1 -0.00247 tc2 2.7e-6 tnom 25}
} -returnCodes error -match glob -result {danis: no plain l on the resistor line*}

# guards; the limit of the trim bench, VDD + 0.1 V = 1.9 V
test trip-7.1 {guard's lines for two nodes} -body {
    danis::trip::guard guard {xb.vref xb.rh}
} -result {{let guard_1 = abs(v(xb.vref))} {meas tran guard_1_max max guard_1} {echo "guard_1_v = $&guard_1_max"} {let guard_2 = abs(v(xb.rh))} {meas tran guard_2_max max guard_2} {echo "guard_2_v = $&guard_2_max"}}
test trip-7.2 {a node just under the limit passes} -body {
    danis::trip::guarded "guard_1_v = 1.8\nguard_2_v = 1.8999\n" guard {xb.vref xb.rh} 1.9
} -result {}
test trip-7.3 {a node just past the limit fails} -body {
    danis::trip::guarded "guard_1_v = 1.8\nguard_2_v = 1.9001\n" guard {xb.vref xb.rh} 1.9
} -returnCodes error -result {danis: v(xb.rh) reached 1.9001 V, past 1.9 V: the run left the circuit's state}
test trip-7.4 {a guard's figure missing fails} -body {
    danis::trip::guarded "guard_1_v = 1.8\n" guard {xb.vref xb.rh} 1.9
} -returnCodes error -result {danis: the run printed no guard_2_v}
test trip-7.5 {a garbled figure fails} -body {
    danis::trip::guarded "guard_1_v = 1.8x\nguard_2_v = 1.8\n" guard {xb.vref xb.rh} 1.9
} -returnCodes error -match glob -result {*guard_1_v = 1.8x, which is no number}
test trip-7.6 {the guard's echo read beside the measure's own line, as ngspice-45 prints both} -body {
    danis::trip::guarded "guard_1_max         =  1.800000e+00 at=  1.000000e-05\nguard_1_v = 1.8\nguard_2_max         =  1.700000e+00 at=  2.000000e-05\nguard_2_v = 1.7\n" \
        guard {xb.vref xb.rh} 1.9
} -result {}

# power-up; the rise of 20 us and the settle of 210 us, so the hold's end at 1e-05 s moves to
# 1e-05 + 210e-6 = 0.00022 s and the stop from 0.00011 s to 0.00032 s
test trip-8.1 {a ramp from a power-up: 0 V, the first level after the rise, every later point and the stop shifted by the settle} -body {
    danis::trip::powerup {*}[danis::trip::ramp 1.8 10e-6 {1.7}]
} -result {{pwl(0 0 2e-05 1.8 0.00021 1.8 0.00022 1.8 0.00032 1.7)} 0.00032 210e-6}
test trip-8.2 {a pwl that starts after time 0 fails} -body {
    danis::trip::powerup "pwl(1e-6 1.8 1e-4 1.7)" 1e-4
} -returnCodes error -result {danis: "pwl(1e-6 1.8 1e-4 1.7)" is no pwl from time 0}
test trip-8.3 {a pwl without its parentheses fails} -body {
    danis::trip::powerup "pwl 0 1.8 1e-4 1.7" 1e-4
} -returnCodes error -match glob -result {*"pwl 0 1.8 1e-4 1.7" is no pwl from time 0}
test trip-8.4 {an odd count of values fails} -body {
    danis::trip::powerup "pwl(0 1.8 1e-4)" 1e-4
} -returnCodes error -match glob -result {*"pwl(0 1.8 1e-4)" is no pwl from time 0}
test trip-8.5 {a garbled time fails} -body {
    danis::trip::powerup "pwl(0 1.8 1e-4x 1.7)" 1e-4
} -returnCodes error -match glob -result {*}
test trip-8.6 {a garbled level fails} -body {
    danis::trip::powerup "pwl(0 1.8 1e-4 1.7x)" 1e-4
} -returnCodes error -match glob -result {*1.7x*}

# running state
test trip-9.1 {state's lines for two checks at the ramp's start} -body {
    danis::trip::state 210e-6 {{xb.vref 0.45 0.75} {rstn 1.6 1.9}}
} -result {{meas tran state_1 find v(xb.vref) at=210e-6} {meas tran state_2 find v(rstn) at=210e-6}}

test trip-10.1 {values just inside both ends pass} -body {
    danis::trip::running "state_1 = 0.4501\nstate_2 = 1.8999\n" {{xb.vref 0.45 0.75} {rstn 1.6 1.9}}
} -result {}
test trip-10.2 {a value just under the least fails} -body {
    danis::trip::running "state_1 = 0.4499\nstate_2 = 1.8\n" {{xb.vref 0.45 0.75} {rstn 1.6 1.9}}
} -returnCodes error -result {danis: v(xb.vref) at the ramp's start is 0.4499 V, outside 0.45 to 0.75 V}
test trip-10.3 {a value just over the greatest fails} -body {
    danis::trip::running "state_1 = 0.6\nstate_2 = 1.9001\n" {{xb.vref 0.45 0.75} {rstn 1.6 1.9}}
} -returnCodes error -result {danis: v(rstn) at the ramp's start is 1.9001 V, outside 1.6 to 1.9 V}
test trip-10.4 {a missing state figure fails} -body {
    danis::trip::running "state_1 = 0.6\n" {{xb.vref 0.45 0.75} {rstn 1.6 1.9}}
} -returnCodes error -result {danis: the run printed no state_2}

# solve on a resistor divider in ngspice; decks is a dict of mode -> {start ?line ...?}, the start
# of that mode's ramp and lines added to its netlist
set divider_checks {{mid 0.85 1.0}}
proc divider {decks mode} {
    lappend ::built $mode
    set extra [lassign [dict get $decks $mode] start]
    lassign [danis::trip::ramp $start 10e-6 [list [expr {$start - 0.1}]]] pwl stop
    set from 0
    set uic ""
    if {$mode eq "powerup"} {
        lassign [danis::trip::powerup $pwl $stop] pwl stop from
        set uic " uic"
    }
    set lines [list "* divider, from $mode" "VDD vdd 0 $pwl" "R1 vdd mid 10k" "R2 mid 0 10k" {*}$extra \
        .control "set num_threads = 1" "tran 1e-6 $stop 0 1e-6$uic" "meas tran mid_v find v(mid) at=$stop" \
        {*}[danis::trip::state $from $::divider_checks] {*}[danis::trip::guard guard vdd] .endc .end]
    return [join $lines \n]\n
}

proc solve_divider {decks} {
    set ::built {}
    set path [file join [scratch trip] divider.sp]
    set values [danis::trip::solve $path [list divider $decks] mid_v vdd $::divider_checks 1.9]
    list [format %.3f [dict get $values mid_v]] $::built [lindex [split [danis::util::read_file $path] \n] 0]
}

test trip-11.1 {the op run passes: its figures, and no powerup deck written} -body {
    solve_divider {op 1.8 powerup 1.85}
} -result {0.850 op {* divider, from op}}
test trip-11.2 {the op run starts outside a check's range: the powerup run's figures} -body {
    solve_divider {op 1.2 powerup 1.8}
} -match glob -result {0.850 {op powerup} {* divider, from powerup}} \
    -errorOutput {*the run from op failed after * s: danis: v(mid) at the ramp's start is 6.000000e-01 V, outside 0.85 to 1.0 V*}
test trip-11.3 {both runs start outside the range: an error that names both modes} -body {
    solve_divider {op 1.2 powerup 1.2}
} -returnCodes error -match glob -result {danis: *divider.sp: from op: danis: v(mid) at the ramp's start is * V, outside 0.85 to 1.0 V; from powerup: danis: v(mid) at the ramp's start is * V, outside 0.85 to 1.0 V}
test trip-11.4 {ngspice fails on a garbled op deck: the powerup run's figures} -body {
    solve_divider {op {1.8 {X1 vdd mid nosuch}} powerup 1.85}
} -match glob -result {0.875 {op powerup} {* divider, from powerup}} \
    -errorOutput {*the run from op failed after * s: ngspice failed: *}
test trip-11.5 {the supply past the guard's limit in the op run: the powerup run's figures} -body {
    solve_divider {op 1.95 powerup 1.8}
} -match glob -result {0.850 {op powerup} {* divider, from powerup}} \
    -errorOutput {*the run from op failed after * s: danis: v(vdd) reached 1.95 V, past 1.9 V*}
test trip-11.6 {two garbled decks: an error that gives ngspice's Error line for each mode} -body {
    solve_divider {op {1.8 {X1 vdd mid nosuch}} powerup {1.8 {X1 vdd mid nosuch}}}
} -returnCodes error -match glob -result {*from op: ngspice failed: Error: unknown subckt*; from powerup: ngspice failed: Error: unknown subckt*}

# solve with final: a failure that final accepts ends the runs
proc final_any {message} {
    return [string match "*at the ramp's start*" $message]
}
test trip-11.7 {a start outside a check's range that final accepts: no powerup run, the op run's failure} -body {
    set ::built {}
    set path [file join [scratch trip] divider.sp]
    list [catch {danis::trip::solve $path [list divider {op 1.2 powerup 1.8}] mid_v vdd $::divider_checks 1.9 \
        {} {op powerup} final_any} message] $::built [string match "*from op: *at the ramp's start*" $message] \
        [string match "*from powerup*" $message]
} -result {1 op 1 0}
test trip-11.8 {a failure that final does not accept: the powerup run follows} -body {
    set ::built {}
    set path [file join [scratch trip] divider.sp]
    set values [danis::trip::solve $path [list divider {op 1.2 powerup 1.8}] mid_v vdd $::divider_checks 1.9 \
        {} {op powerup} {string match nothing}]
    list [format %.3f [dict get $values mid_v]] $::built
} -result {0.850 {op powerup}}
test trip-11.9 {a wrong start with a guarded node past its limit: the guard's failure, which final does not accept} -body {
    set ::built {}
    set path [file join [scratch trip] divider.sp]
    set values [danis::trip::solve $path [list divider {op 2.2 powerup 1.8}] mid_v vdd $::divider_checks 1.9 \
        {} {op powerup} final_any]
    list [format %.3f [dict get $values mid_v]] $::built
} -match glob -result {0.850 {op powerup}} \
    -errorOutput {*the run from op failed after * s: danis: v(vdd) reached 2.2 V, past 1.9 V*}

cleanupTests

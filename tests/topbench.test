source [file join [file dirname [info script]] setup.tcl]
set ::env(SIGNOFF_HEADER) header.spice
source [file join $::root designs bor18 benches top.tcl]

# the ramp's last turn
test topbench-1.1 {the start of the last segment of a fall and a rise} -body {
    turn "pwl(0 1.8 1e-05 1.8 0.00031 1.50 0.00056 1.75)"
} -result 0.00031
test topbench-1.2 {a single fall: the end of the hold} -body {
    turn "pwl(0 1.8 1e-05 1.8 0.00033 1.48)"
} -result 1e-05
test topbench-1.3 {one point fails} -body {
    turn "pwl(0 1.8)"
} -returnCodes error -result {"pwl(0 1.8)" is no pwl of two points or more}
test topbench-1.4 {a garbled pwl fails} -body {
    turn "pwl 0 1.8 1e-5 1.7"
} -returnCodes error -match glob -result {*is no pwl*}

# the deck's stops: 1.8 to 1.50 to 1.75 V is 10 + 300 + 250 us, 560 steps of 1 us; a power-up adds 210 us
proc stops {mode} {
    set deck [top_deck t cells.spice {} 27 [::danis::trip::pins 7] {1.50 1.75} \
        {{stop when time > $turn when v(xb.cmpo) > 1.2}} {{meas tran t find v(vdd) at=$from}} $mode]
    return [list [regexp -all -inline -line {^(?:stop|option rel).*$} $deck] \
        [regexp -inline -line {^meas tran t .*$} $deck]]
}
test topbench-2.1 {from an operating point: at most 1680 time points, the turn at 310 us} -body {
    stops op
} -result {{{stop after 1680} {stop when time > 0.00031 when v(xb.cmpo) > 1.2}} {{meas tran t find v(vdd) at=0}}}
test topbench-2.2 {from a power-up: the cap and the turn 210 us later} -body {
    stops powerup
} -result {{{stop after 2310} {stop when time > 0.00052 when v(xb.cmpo) > 1.2}} {{meas tran t find v(vdd) at=210e-6}}}
test topbench-2.3 {the tight run: the cap, reltol 1e-4 and source stepping, then the bench's stop} -body {
    lindex [stops tight] 0
} -result {{stop after 1680} {option reltol=1e-4 gminsteps=0} {stop when time > 0.00031 when v(xb.cmpo) > 1.2}}
test topbench-2.4 {the fine run: four times the cap on a quarter of the step, reltol 1e-4} -body {
    list [lindex [stops fine] 0] [regexp -inline -line {^tran .*$} [top_deck t cells.spice {} 27 \
        [::danis::trip::pins 7] {1.50 1.75} {} {} fine]]
} -result {{{stop after 6720} {option reltol=1e-4} {stop when time > 0.00031 when v(xb.cmpo) > 1.2}} {{tran 2.5e-7 0.00056 0 2.5e-7}}}

cleanupTests

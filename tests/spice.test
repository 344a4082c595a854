# Tests of danis::spice: running decks and reading `name = value`, where every failure must fail.
source [file join [file dirname [info script]] setup.tcl]

set ::danis::spice::rundir [scratch spice]
set fake [list [info nameofexecutable] [file join $::cases fake_ngspice.tcl]]

# A plain divider that ngspice solves without the kit: 1 V over 1 kOhm and 3 kOhm gives 0.75 V,
# and the current is 1 V / 4 kOhm = 0.25 mA (hand calculation).
set divider {* divider 1k over 3k
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
let vb = v(b)
let ia = -i(v1)
echo "vb = $&vb"
echo "ia = $&ia"
.endc
.end
}

test spice-1.1 {a real run reads both figures, equal to the hand calculation} -body {
    set r [danis::spice::run $divider -name divider -expect {vb ia}]
    list [format %.4f [dict get $r vb]] [format %.4e [dict get $r ia]]
} -result {0.7500 2.5000e-04}
test spice-1.2 {the run folder holds the deck with its seed, the log and a one-thread .spiceinit} -body {
    danis::spice::run $divider -name divider -worker w5 -expect vb
    set dir [file join $::danis::spice::rundir w5]
    set init [danis::util::read_file [file join $dir .spiceinit]]
    set deck [split [danis::util::read_file [file join $dir divider.sp]] \n]
    list [file exists [file join $dir divider.log]] [string match "*set num_threads=1*" $init] \
        [lindex $deck 1]
} -result {1 1 {.option seed=1}}

# A resistor drawn from agauss: the same seed gives the same draw, another seed another.
set drawn {* a resistor drawn from agauss
.param x = agauss(0, 1, 1)
V1 a 0 1
R1 a 0 {1k * (1 + 0.1 * x)}
.control
op
let r = 1 / abs(i(v1))
echo "r = $&r"
.endc
.end
}
test spice-1.7 {the seed fixes the models' random draws, run after run} -body {
    set a [dict get [danis::spice::run $drawn -name draw1 -expect r] r]
    set b [dict get [danis::spice::run $drawn -name draw2 -expect r] r]
    set c [dict get [danis::spice::run $drawn -name draw3 -expect r -seed 2] r]
    list [expr {$a == $b}] [expr {$a != $c}]
} -result {1 1}
test spice-1.3 {a failed measure is an error naming the log} -body {
    danis::spice::run [string map {{op} {tran 1u 10u
meas tran never when v(b)=5 rise=1}} $divider] -name failmeas -expect vb
} -returnCodes error -match glob -result {*failmeas.log*}
test spice-1.4 {a value that is not finite (log(0) gives -inf) is an error} -body {
    danis::spice::run [string map {{let ia = -i(v1)} {let ia = log(0)}} $divider] -name inf -expect {vb ia}
} -returnCodes error -match glob -result {*figure ia = "-INF" is not a number*inf.log*}
test spice-1.5 {an ngspice error in the deck is an error} -body {
    danis::spice::run [string map {{R2 b 0 3k} {X2 b 0 nosuchcell}} $divider] -name bad -expect vb
} -returnCodes error -match glob -result {*ngspice error*bad.log*}
test spice-1.6 {a figure the deck does not print is an error} -body {
    danis::spice::run $divider -name missing -expect {vb vout}
} -returnCodes error -match glob -result {*figure vout was not printed; see *missing.log*}

# With a stand-in simulator: output that ngspice would not give, each of which must fail.
test spice-2.1 {missing ngspice} -setup {
    set ::danis::spice::ngspice /nonexistent/ngspice
} -body {
    danis::spice::run "* t\n.end\n" -name nosim -expect x
} -cleanup {
    set ::danis::spice::ngspice ngspice
} -returnCodes error -match glob -result {*cannot start ngspice*}
test spice-2.2 {garbled value} -setup {
    set ::danis::spice::ngspice $fake
} -body {
    danis::spice::run "* t\n*say x = 1.2.3\n" -name garbled -expect x
} -cleanup {
    set ::danis::spice::ngspice ngspice
} -returnCodes error -match glob -result {*figure x = "1.2.3" is not a number*}
test spice-2.3 {NaN printed as a value} -setup {
    set ::danis::spice::ngspice $fake
} -body {
    danis::spice::run "* t\n*say x = nan\n" -name nanfake -expect x
} -cleanup {
    set ::danis::spice::ngspice ngspice
} -returnCodes error -match glob -result {*figure x = "nan" is not a number*}
test spice-2.4 {a failed measure line} -setup {
    set ::danis::spice::ngspice $fake
} -body {
    danis::spice::run "* t\n*say x = 1\n*say  meas tran tr when v(b)=5 rise=1 failed!\n" -name measfake -expect x
} -cleanup {
    set ::danis::spice::ngspice ngspice
} -returnCodes error -match glob -result {*measure tr failed*}
test spice-2.5 {a non-zero exit with all figures printed} -setup {
    set ::danis::spice::ngspice $fake
} -body {
    danis::spice::run "* t\n*say x = 1\n*exit 1\n" -name exit1 -expect x
} -cleanup {
    set ::danis::spice::ngspice ngspice
} -returnCodes error -match glob -result {*exit status 1*exit1.log*}
test spice-2.6 {no output at all} -setup {
    set ::danis::spice::ngspice $fake
} -body {
    danis::spice::run "* t\n" -name silent -expect x
} -cleanup {
    set ::danis::spice::ngspice ngspice
} -returnCodes error -match glob -result {*figure x was not printed*}
test spice-2.7 {the last value of a figure printed twice counts} -setup {
    set ::danis::spice::ngspice $fake
} -body {
    danis::spice::run "* t\n*say x = 1\n*say x = 2\n" -name twice -expect x
} -cleanup {
    set ::danis::spice::ngspice ngspice
} -result {x 2.0}
test spice-2.8 {a garbled value of a figure nobody expects is not read} -setup {
    set ::danis::spice::ngspice $fake
} -body {
    danis::spice::run "* t\n*say x = 1\n*say y = oops\n" -name other -expect x
} -cleanup {
    set ::danis::spice::ngspice ngspice
} -result {x 1.0}

test spice-2.9 {a measure's value is read before its targ and trig} -setup {
    set ::danis::spice::ngspice $fake
} -body {
    danis::spice::run "* t\n*say d              =  5.6e-11 targ=  1.6e-10 trig=  1.05e-10\n" -name meas -expect d
} -cleanup {
    set ::danis::spice::ngspice ngspice
} -result {d 5.6e-11}

# Parallel runs.
test spice-3.1 {results come back in the jobs' order, each worker in its own folder} -setup {
    set ::danis::spice::ngspice $fake
    set ::danis::spice::rundir [scratch spice-3.1]
} -body {
    set jobs {}
    foreach v {3 1 4 1 5} i {0 1 2 3 4} {
        lappend jobs [dict create name j$i deck "* t\n*say v = $v\n" expect v]
    }
    set out [lmap r [danis::spice::run_many $jobs -j 3] {dict get $r v}]
    list $out [lsort [lmap d [glob -directory $::danis::spice::rundir -type d *] {file tail $d}]]
} -cleanup {
    set ::danis::spice::ngspice ngspice
} -result {{3.0 1.0 4.0 1.0 5.0} {w0 w1 w2}}
test spice-3.2 {one failed job among several fails the batch and names its log} -setup {
    set ::danis::spice::ngspice $fake
} -body {
    set jobs [list [dict create name ok deck "* t\n*say v = 1\n" expect v] \
        [dict create name broken deck "* t\n*say v = nan\n" expect v]]
    danis::spice::run_many $jobs -j 2
} -cleanup {
    set ::danis::spice::ngspice ngspice
} -returnCodes error -match glob -result {*broken.log*}
test spice-3.3 {no workers} -body {
    danis::spice::run_many {} -j 0
} -returnCodes error -match glob -result {*-j must be a whole number of workers*}
test spice-3.4 {an unknown option} -body {
    danis::spice::run "* t\n" -threads 2
} -returnCodes error -match glob -result {*unknown option "-threads"*}

cleanupTests

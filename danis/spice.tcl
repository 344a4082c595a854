# danis::spice -- runs ngspice decks and reads the figures they print as `name = value`.
#
# Each worker has its own run folder (RUNDIR/wK) with a .spiceinit that sets one thread, and every
# deck gets a fixed seed, so runs are repeatable and never share files. A run fails, with the log's path in the error,
# when ngspice cannot start or exits non-zero, prints an error or a failed measure, or when an
# expected figure is missing, NaN or not a number. A figure is never read as zero by default.

package require danis::util

namespace eval ::danis::spice {
    namespace export run run_many parse
    # The simulator command; tests point it at a stand-in.
    variable ngspice ngspice
    # Root of the run folders.
    variable rundir build/run
    # Seed of ngspice's random numbers, the same in every run unless a job names its own.
    variable seed 1
    # Called as each job ends, and as each passes; set by run_many's -progress and -done.
    variable progress {}
    variable done {}
}

# Run one deck and return its figures as a dict. Options:
#   -name NAME     file name of the deck and log in the run folder (default deck)
#   -worker W      run folder RUNDIR/W (default w0)
#   -expect LIST   figures that must be printed with a numeric value
#   -seed N        ngspice's random seed
proc ::danis::spice::run {deck args} {
    set job [dict merge [dict create name deck worker w0 expect {}] [options $args] [dict create deck $deck]]
    set result [run_many [list $job] -j 1]
    return [lindex $result 0]
}

# Run a list of jobs, each a dict {deck TEXT name NAME expect LIST ?seed N?}, on -j N workers at
# once. Returns the figures of each job, in the jobs' order. Any failed job is an error that names
# every failed job's log; the jobs already running are waited for first. With -progress CMD, CMD is
# called with the job's name, "ok" or "failed", and its seconds when each job ends. With -done CMD,
# CMD is called with the job and its figures when a job passes, while the others still run; an error
# in CMD fails that job.
proc ::danis::spice::run_many {jobs args} {
    variable rundir
    variable progress
    variable done
    set opts [dict merge {-j 1 -progress {} -done {}} $args]
    foreach key [dict keys $opts] {
        if {$key ni {-j -progress -done}} {
            error "danis: unknown option \"$key\" (known: -j, -progress, -done)"
        }
    }
    set progress [dict get $opts -progress]
    set done [dict get $opts -done]
    set workers [dict get $opts -j]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "danis: -j must be a whole number of workers, at least 1, got \"$workers\""
    }
    variable state
    set state [dict create pending {} running 0 results {} errors {}]
    set i 0
    foreach job $jobs {
        dict set job index $i
        if {![dict exists $job name]} {dict set job name job$i}
        if {![dict exists $job expect]} {dict set job expect {}}
        dict lappend state pending $job
        incr i
    }
    set free {}
    for {set k 0} {$k < $workers} {incr k} {
        lappend free w$k
    }
    while {[llength [dict get $state pending]] > 0 || [dict get $state running] > 0} {
        while {[llength $free] > 0 && [llength [dict get $state pending]] > 0} {
            set job [lindex [dict get $state pending] 0]
            dict set state pending [lrange [dict get $state pending] 1 end]
            if {![dict exists $job worker]} {
                dict set job worker [lindex $free 0]
            }
            set free [lrange $free 1 end]
            start $job
        }
        vwait [namespace current]::finished
        variable finished
        lappend free [dict get $finished worker]
    }
    set errors [dict get $state errors]
    if {[llength $errors] > 0} {
        error [join $errors \n]
    }
    set out {}
    for {set j 0} {$j < [llength $jobs]} {incr j} {
        lappend out [dict get $state results $j]
    }
    return $out
}

# Write the job's deck into its run folder and start ngspice on it in the background.
proc ::danis::spice::start {job} {
    variable ngspice
    variable rundir
    variable seed
    variable state
    set dir [file normalize [file join $rundir [dict get $job worker]]]
    file mkdir $dir
    set name [dict get $job name]
    set deckfile [file join $dir $name.sp]
    set logfile [file join $dir $name.log]
    set jobseed [expr {[dict exists $job seed] ? [dict get $job seed] : $seed}]
    ::danis::util::write_atomic [file join $dir .spiceinit] \
        "* written by danis::spice: one thread\nset num_threads=1\n"
    ::danis::util::write_atomic $deckfile [seeded [dict get $job deck] $jobseed]
    file delete -force $logfile
    dict set job log $logfile
    dict set job started [clock milliseconds]
    dict incr state running
    set here [pwd]
    cd $dir
    set failed [catch {open |[list {*}$ngspice -b $name.sp 2>@1] r} chan]
    cd $here
    if {$failed} {
        # Reported from the event loop, so that run_many's vwait sees it.
        after 0 [list [namespace current]::finish $job "" \
            "danis: cannot start ngspice ($chan); deck $deckfile"]
        return
    }
    fconfigure $chan -blocking 0
    dict set job text ""
    fileevent $chan readable [list [namespace current]::collect $chan $job]
}

# The deck with its seed: `.option seed` right after the title line. ngspice draws the models'
# mismatch (agauss) from this seed; `set rndseed` in .spiceinit does not reach those draws.
proc ::danis::spice::seeded {deck seed} {
    set lines [split $deck \n]
    return [join [linsert $lines 1 ".option seed=$seed"] \n]
}

# Read what ngspice prints; at its end, save the log and judge the run.
proc ::danis::spice::collect {chan job} {
    variable output
    append output($chan) [read $chan]
    if {![eof $chan]} {
        return
    }
    fconfigure $chan -blocking 1
    set text $output($chan)
    unset output($chan)
    set status ok
    if {[catch {close $chan} err opts]} {
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status "exit status [lindex [dict get $opts -errorcode] 2]"
        } elseif {$code ne "NONE"} {
            set status $err
        }
    }
    set logfile [dict get $job log]
    ::danis::util::write_atomic $logfile $text
    # An error that ngspice printed says more than its exit status, so it is reported first.
    set problem ""
    if {[catch {parse $text $logfile [dict get $job expect]} figures]} {
        set problem $figures
    } elseif {$status ne "ok"} {
        set problem "danis: ngspice ended with $status; see $logfile"
    }
    finish $job [expr {$problem eq "" ? $figures : ""}] $problem
}

proc ::danis::spice::finish {job figures problem} {
    variable state
    variable finished
    variable progress
    variable done
    dict incr state running -1
    if {$problem eq "" && [llength $done] > 0} {
        if {[catch {{*}$done $job $figures} err]} {
            set problem "danis: [dict get $job name]: $err"
        }
    }
    if {[llength $progress] > 0} {
        set seconds [expr {[dict exists $job started] ?
            ([clock milliseconds] - [dict get $job started]) / 1000.0 : 0.0}]
        {*}$progress [dict get $job name] [expr {$problem eq "" ? "ok" : "failed"}] $seconds
    }
    if {$problem ne ""} {
        dict lappend state errors $problem
    } else {
        dict set state results [dict get $job index] $figures
    }
    set finished $job
}

# Read every `name = value` line of an ngspice log. Returns a dict of the numeric figures; fails on
# an error line, a failed measure, or an expected figure that is missing or not a number (NaN too).
proc ::danis::spice::parse {text logfile expect} {
    set figures [dict create]
    set bad [dict create]
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^error\M} $trimmed] || [regexp -nocase {\merror:} $trimmed]} {
            error "danis: ngspice error \"$trimmed\"; see $logfile"
        }
        if {[regexp {^meas\S*\s+\S+\s+(\S+)\s.*failed!?$} $trimmed -> name]} {
            error "danis: measure $name failed; see $logfile"
        }
        # A measure prints its value and then where it was taken: "d = 5e-11 targ= 1e-10 trig= 9e-11".
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)(\s+[a-z]+=\s*\S+)*$} $trimmed -> name value]} {
            continue
        }
        if {[string is double -strict $value] && ![string match -nocase *nan* $value]
                && ![string match -nocase *inf* $value]} {
            dict set figures $name [expr {double($value)}]
            dict unset bad $name
        } else {
            dict set bad $name $value
        }
    }
    foreach name $expect {
        if {[dict exists $bad $name]} {
            error "danis: figure $name = \"[dict get $bad $name]\" is not a number; see $logfile"
        }
        if {![dict exists $figures $name]} {
            error "danis: figure $name was not printed; see $logfile"
        }
    }
    return $figures
}

# Parse -name -worker -expect -seed into a job dict.
proc ::danis::spice::options {arglist} {
    if {[llength $arglist] % 2} {
        error "danis: options come in pairs: $arglist"
    }
    set job {}
    foreach {key value} $arglist {
        switch -- $key {
            -name - -worker - -expect - -seed {dict set job [string range $key 1 end] $value}
            default {error "danis: unknown option \"$key\" (known: -name, -worker, -expect, -seed)"}
        }
    }
    return $job
}

package provide danis::spice 0.1

# tools/peer_sizing.tcl -- DANIS against the usual method on the example sources, both in ngspice.
#
#   tclsh tools/peer_sizing.tcl ?SPECS?      (default designs/examples/sources.tcl)
#
# The case is the ratioed mirror that sets most bias currents: a reference stack of 1 x Wmin fingers,
# diode-connected, and an output stack of the same depth whose width sets the current. The gate bias
# is the one DANIS chose for the source at tt, 27 C; the reference carries what 1 x Wmin carries there.
#   usual method  a gm/ID table of one width (1 x Wmin): current density J = Id / Wmin, so W = I / J,
#                 drawn as one finger of any width; it predicts the target itself
#   DANIS         each listed width's own table at the same gate bias: the width whose predicted
#                 current lies nearest the target, and that prediction
# Both output stacks are simulated in the same mirror (tt, 27 C, output at the low end of the vds
# range). Prints a markdown table of each method's width, prediction, simulated current and error,
# and its time on loaded tables. Needs the tables of build/char.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root danis]
package require danis
package require danis::sizeout

namespace eval ::danis::peer {}

# A mirror deck: a reference n-stack of width wref (um) fed with iref, an output n-stack of width w.
proc ::danis::peer::deck {device n wref w lunit iref vds} {
    set s [expr {[string match p* $device] ? -1 : 1}]
    set model [::danis::desc::kitdevice $device]
    set lines [list "* peer check: a $n-stack of $device, w = $w um, mirrored from a w = $wref um reference" \
        ".lib [::danis::char::library] tt"]
    foreach side {i o} width [list $wref $w] {
        set prev 0
        for {set k 1} {$k <= $n} {incr k} {
            set next [expr {$k == $n ? ($side eq "i" ? "gi" : "do") : "${side}$k"}]
            lappend lines "X$side$k $next gi $prev 0 $model w=[format %.3f $width] l=$lunit"
            set prev $next
        }
    }
    lappend lines [expr {$s > 0 ? "IIN 0 gi $iref" : "IIN gi 0 $iref"}] \
        "VO o 0 [expr {$s * $vds}]" "VM o do 0" ".control" "set num_threads=1" "option gmin=1e-18" \
        "option temp=27" "op" \
        "let i = abs(i(vm))" "echo \"iout = \$&i\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc ::danis::peer::main {argv} {
    global root
    set specfile [expr {[llength $argv] ? [lindex $argv 0] : [file join $root designs examples sources.tcl]}]
    set ::danis::fit::chardir [file join $root build char]
    set ::danis::spice::rundir [file join $root build run peer]
    set specs [::danis::size::read_specs $specfile]
    set wmin $::danis::desc::wmin
    set jobs {}
    set rows {}
    foreach result [::danis::size::size $specs] {
        lassign $result name spec e
        set p [dict get $e params]
        lassign [dict get $spec vds] lo
        set target [dict get $spec current]
        set vgs [dict get $e at {tt 27} vgs]
        set unit [dict create device [dict get $p device] n [dict get $p n] w 1 lunit [dict get $p lunit]]
        set iref [::danis::fit::id $unit tt 27 $vgs $vgs]
        # The usual method: one width's density, scaled.
        set t0 [clock microseconds]
        set wusual [expr {$target / ($iref / $wmin)}]
        set tusual [expr {([clock microseconds] - $t0) / 1e6}]
        # DANIS: every listed width's own table at the same gate bias.
        set t0 [clock microseconds]
        set best {}
        foreach w [::danis::desc::widths_of [dict get $p device] [dict get $p lunit]] {
            set pw [::danis::fit::id [dict replace $unit w $w] tt 27 $vgs $lo]
            if {[llength $best] == 0 || abs($pw - $target) < abs([lindex $best 1] - $target)} {
                set best [list $w $pw]
            }
        }
        set tdanis [expr {([clock microseconds] - $t0) / 1e6}]
        lassign $best wd pred
        foreach {tag width} [list danis [expr {$wd * $wmin}] usual $wusual] {
            lappend jobs [dict create name ${tag}_$name expect iout deck [deck [dict get $p device] \
                [dict get $p n] $wmin $width [dict get $p lunit] $iref $lo]]
        }
        lappend rows [list $name [dict get $p device] [dict get $p n] [dict get $p lunit] $target $iref \
            [expr {$wd * $wmin}] $pred $wusual $tdanis $tusual]
    }
    set sims [::danis::spice::run_many $jobs -j [exec nproc]]
    puts "| source | device, N x L unit | target | reference current (1 x Wmin) | DANIS W (um) | DANIS predicted | DANIS in ngspice | DANIS prediction error | usual W (um) | usual in ngspice | usual error | DANIS time (s) | usual time (s) |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set k 0
    foreach row $rows {
        lassign $row name device n lunit target iref wd pred wusual tdanis tusual
        set idanis [dict get [lindex $sims $k] iout]
        set iusual [dict get [lindex $sims [expr {$k + 1}]] iout]
        incr k 2
        puts [format "| %s | %s, %d x %s um | %s | %s | %.2f | %s | %s | %.2f %% | %.3f | %s | %.2f %% | %.5f | %.6f |" \
            $name $device $n $lunit [::danis::sizeout::eng $target A] [::danis::sizeout::eng $iref A] \
            $wd [::danis::sizeout::eng $pred A] [::danis::sizeout::eng $idanis A] \
            [expr {100.0 * abs($idanis - $pred) / $pred}] $wusual [::danis::sizeout::eng $iusual A] \
            [expr {100.0 * abs($iusual - $target) / $target}] $tdanis $tusual]
    }
}

if {[catch {::danis::peer::main $argv} err]} {
    puts stderr $err
    exit 1
}

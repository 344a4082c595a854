# danis::char -- characterisation of the stacks (step 1): decks, runs and tables.
#
# For each device and unit length, the decks of char/ are filled in and run in parallel (danis::spice):
#   bias    each stack's current at abs(Vgs) = abs(Vds) = 0.9 V (tt, 27 C)
#   grid    I-V grid of every finger width of the unit and every depth: the full grid at tt 27 C, a
#           coarse grid at the other process corners and at -40 and 125 C; one deck a device, unit
#           length and process
#   delay   pulse delay of every stack (tt, 27 C)
#   mirror  simple mirror of two equal stacks fed with the stack's own current (tt, 27 C)
#   match   random matching: 200 mirrors of one stack in one deck, at two biases (tt_mm, 27 C)
# The mirror and match decks take their input currents from a bias deck, which runs first.
# Figures are normalised to the minimum device (N = 1, one finger of Wmin) at the same process and
# temperature. Every table is written only after every deck has passed, each through a temporary name.

package require danis::desc
package require danis::netlist
package require danis::spice
package require danis::util
package require danis::table

namespace eval ::danis::char {
    namespace export run plan
    variable here [file dirname [file normalize [info script]]]
    variable devices {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt}
    variable depths {1 2 3 4 5 6 7 8}
    variable processes {tt ss ff sf fs}
    variable temps {-40 27 125}
    # Sweeps, in volts of abs(Vgs) and abs(Vds): {start stop step}.
    variable full {
        vgs_low  {0 0.9 0.005}
        vgs_high {0.9 1.8 0.025}
        vds      {0 1.8 0.05}
    }
    variable coarse {
        vgs {0 1.8 0.05}
        vds {0 1.8 0.1}
    }
    # The study's bias: abs(Vgs) = abs(Vds) = 0.9 V; output slope over abs(Vds) 0.9 to 1.8 V.
    variable vbias 0.9
    variable vtop 1.8
    # Random matching: mirrors a deck, the stacks that run it ({w n}), and the nanoamp input current.
    variable samples 200
    variable matching_set {{1 1} {4 1} {16 1} {1 2} {4 2} {16 2}}
    variable nano 20e-9
    # Pulse delay: load, and the transient's step, stop and largest step by unit length (s). The stop
    # is about three times the slowest delay seen (1.5 ns for units under 0.5 um, 12 ns at 1 um,
    # 103 ns at 4 um); a stack slower than that fails its measure, and so the run, rather than
    # reading short.
    # Drawn diffusions on an output node (predictions of the sizer): a dummy device of each finger
    # width, gate and bulk at 0 V and both ends on the node, and two junction probes of one Wmin
    # device with only a drain diffusion, of area probe_area (um2) or of perimeter probe_perim (um)
    # beyond the gate edge; swept over abs(V) 0 to 1.8 V in 50 mV steps at every temperature.
    variable probe_area 100.0
    variable probe_perim 100.0
    variable diffusion_v {0 1.8 0.05}
    variable cload 10e-15
    variable delay_time {
        short {tstep 1e-13 tstop 5e-9 tmax 2e-12}
        long  {tstep 1e-12 tstop 4e-8 tmax 2e-11}
        longest {tstep 1e-11 tstop 4e-7 tmax 2e-10}
    }
}

# ---------------------------------------------------------------------------------------------
# Options and plan

# Check the options of a run and fill in the defaults. Every error names what is wrong.
proc ::danis::char::options {args} {
    variable devices
    variable depths
    variable processes
    if {[llength $args] % 2} {
        error "danis: char options come in pairs: $args"
    }
    set opts [dict create -devices $devices -widths [::danis::desc::all_widths] -depths $depths \
        -processes $processes -kit sky130A -j 1 -out build/char]
    foreach {key value} $args {
        if {![dict exists $opts $key]} {
            error "danis: unknown char option \"$key\" (known: [join [dict keys $opts] {, }])"
        }
        dict set opts $key $value
    }
    # Each device, width and depth goes through the description's own checks.
    foreach device [dict get $opts -devices] {
        set lunit 0.15
        if {[dict exists $::danis::desc::lunits $device]} {
            set lunit [lindex [dict get $::danis::desc::lunits $device] 0]
        }
        ::danis::desc::normalize [dict create device $device n 1 w 1 kit [dict get $opts -kit] lunit $lunit]
    }
    if {[llength [dict get $opts -devices]] == 0} {
        error "danis: char needs at least one device"
    }
    set known [::danis::desc::all_widths]
    foreach w [dict get $opts -widths] {
        if {![string is integer -strict $w] || $w ni $known} {
            error "danis: finger width w = \"$w\" x Wmin is not on the characterised list of any unit\
                ([join $known {, }])"
        }
    }
    foreach n [dict get $opts -depths] {
        ::danis::desc::normalize [dict create device nfet_01v8 n $n w 1]
    }
    if {1 ni [dict get $opts -widths] || 1 ni [dict get $opts -depths]} {
        error "danis: char needs width 1 and depth 1: every figure is normalised to the minimum device"
    }
    foreach process [dict get $opts -processes] {
        if {$process ni $processes} {
            error "danis: unknown process corner \"$process\" (known: [join $processes {, }])"
        }
    }
    if {"tt" ni [dict get $opts -processes]} {
        error "danis: char needs the tt corner: the full grid and the benches are at tt"
    }
    set j [dict get $opts -j]
    if {![string is integer -strict $j] || $j < 1} {
        error "danis: -j must be a whole number of workers, at least 1, got \"$j\""
    }
    return $opts
}

# The kit's model library.
proc ::danis::char::library {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "danis: PDK_ROOT is not set"
    }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        error "danis: the kit's model library $lib is missing"
    }
    return $lib
}

# File-name tag of a unit length: 0.15 -> l0p15.
proc ::danis::char::ltag {lunit} {
    return l[string map {. p} [format %g $lunit]]
}

# Sign of the drive: pfet stacks are driven with negative voltages.
proc ::danis::char::sign {device} {
    return [expr {[string match p* $device] ? -1 : 1}]
}

# The stacks {w n} of a unit: the widths asked for that the unit has, each at every depth asked for.
proc ::danis::char::unit_stacks {device lunit widths depths} {
    set out {}
    foreach w [::danis::desc::widths_of $device $lunit] {
        if {$w ni $widths} continue
        foreach n $depths {
            lappend out [list $w $n]
        }
    }
    return $out
}

# The finger widths of a unit's stacks, in their order.
proc ::danis::char::stack_widths {stacks} {
    set out {}
    foreach wn $stacks {
        if {[lindex $wn 0] ni $out} {lappend out [lindex $wn 0]}
    }
    return $out
}

proc ::danis::char::stacktag {w n} {
    return w${w}_n$n
}

# Fill a template of char/ with a dict of @KEY@ values.
proc ::danis::char::fill {template values} {
    variable here
    set text [::danis::util::read_file [file join $here .. char $template]]
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z]+@} $text field]} {
        error "danis: template $template has an unfilled field $field"
    }
    return $text
}

# Subcircuits of every stack of the deck, written by the netlist writer.
proc ::danis::char::subckts {device lunit stacks} {
    set text ""
    foreach wn $stacks {
        lassign $wn w n
        append text [::danis::netlist::subckt [dict create device $device n $n w $w lunit $lunit]]
    }
    return $text
}

proc ::danis::char::cellof {device lunit w n} {
    return [::danis::desc::cellname [dict create device $device n $n w $w lunit $lunit]]
}

# A DC sweep line from 0 towards stop in the device's sign, e.g. "VD 0 -1.8 -0.05".
proc ::danis::char::sweep {source range s} {
    lassign $range start stop step
    return "$source [expr {$s * $start}] [expr {$s * $stop}] [expr {$s * $step}]"
}

proc ::danis::char::ttag {temp} {
    return [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
}

# ---------------------------------------------------------------------------------------------
# Decks

# Grid deck of one device, unit length and process. Returns a job dict; files lists the data files
# that the deck writes, each {path temp}.
proc ::danis::char::deck_grid {device lunit process stacks raw} {
    variable full
    variable coarse
    variable temps
    variable diffusion_v
    set s [sign $device]
    set name ${device}_[ltag $lunit]_grid_$process
    set lines {}
    set vectors {v(g)}
    foreach wn $stacks {
        lassign $wn w n
        set t [stacktag $w $n]
        lappend lines "VM_$t d d_$t 0" "X_$t d_$t g 0 0 [cellof $device $lunit $w $n]"
        lappend vectors i(vm_$t)
    }
    lappend lines {*}[diffusion_lines $device $lunit [stack_widths $stacks]]
    set sweeps {}
    set files {}
    set diffusion {}
    foreach temp $temps {
        set path [file join $raw ${name}_[ttag $temp]_diffusion.dat]
        lappend sweeps "option temp=$temp" "dc [sweep VJ $diffusion_v $s]" \
            "wrdata $path [diffusion_vectors [stack_widths $stacks]]"
        lappend diffusion [list $path $temp]
        if {$process eq "tt" && $temp == 27} {
            foreach part {low high} {
                set path [file join $raw ${name}_[ttag $temp]_$part.dat]
                lappend sweeps "option temp=$temp" \
                    "dc [sweep VD [dict get $full vds] $s] [sweep VG [dict get $full vgs_$part] $s]" \
                    "wrdata $path $vectors"
                lappend files [list $path $temp]
            }
        } else {
            set path [file join $raw ${name}_[ttag $temp].dat]
            lappend sweeps "option temp=$temp" \
                "dc [sweep VD [dict get $coarse vds] $s] [sweep VG [dict get $coarse vgs] $s]" \
                "wrdata $path $vectors"
            lappend files [list $path $temp]
        }
    }
    set deck [fill grid.sp [dict create DEVICE $device LUNIT $lunit PROCESS $process LIB [library] \
        SUBCKTS [subckts $device $lunit $stacks] STACKS [join $lines \n] SWEEPS [join $sweeps \n]]]
    return [dict create name $name deck $deck expect done kind grid device $device lunit $lunit \
        process $process files $files diffusion $diffusion widths [stack_widths $stacks]]
}

# The instances of the drawn-diffusion sweep, on the node j driven by VJ: a dummy of each finger
# width (DW_w) and the two junction probes (PA: drain area, PP: drain perimeter), each through its
# own ammeter. The probes' source has no area or perimeter, so only their drain junction counts.
proc ::danis::char::diffusion_lines {device lunit widths} {
    variable probe_area
    variable probe_perim
    set model [::danis::desc::kitdevice $device]
    set wmin $::danis::desc::wmin
    set lines [list "VJ j 0 0"]
    foreach w $widths {
        set wum [format %.2f [expr {$w * $wmin}]]
        lappend lines "VMJ_dw$w j j_dw$w 0" "XJ_dw$w j_dw$w 0 j_dw$w 0 $model w=$wum l=$lunit"
    }
    lappend lines "VMJ_pa j j_pa 0" \
        "XJ_pa j_pa 0 j_pa 0 $model w=$wmin l=$lunit ad=$probe_area pd=0 as=0 ps=0" \
        "VMJ_pp j j_pp 0" \
        "XJ_pp j_pp 0 j_pp 0 $model w=$wmin l=$lunit ad=0 pd=[expr {$probe_perim + $wmin}] as=0 ps=0"
    return $lines
}

proc ::danis::char::diffusion_vectors {widths} {
    set out {}
    foreach w $widths {
        lappend out i(vmj_dw$w)
    }
    return [concat $out i(vmj_pa) i(vmj_pp)]
}

# Bias deck: each stack's current at abs(Vgs) = abs(Vds) = 0.9 V, tt, 27 C, for the mirror decks.
proc ::danis::char::deck_bias {device lunit stacks} {
    variable vbias
    set s [sign $device]
    set name ${device}_[ltag $lunit]_bias
    set lines {}
    set measures {}
    set expect done
    foreach wn $stacks {
        set t [stacktag {*}$wn]
        lappend lines "VM_$t d d_$t 0" "X_$t d_$t g 0 0 [cellof $device $lunit {*}$wn]"
        lappend measures "let i = abs(i(vm_$t))" "echo \"i_$t = \$&i\""
        lappend expect i_$t
    }
    set deck [fill bias.sp [dict create DEVICE $device LUNIT $lunit LIB [library] \
        SUBCKTS [subckts $device $lunit $stacks] STACKS [join $lines \n] VBIAS [expr {$s * $vbias}] \
        MEASURES [join $measures \n]]]
    return [dict create name $name deck $deck expect $expect kind bias device $device lunit $lunit]
}

# Pulse-delay deck of one device and unit length.
proc ::danis::char::deck_delay {device lunit stacks} {
    variable cload
    variable delay_time
    set s [sign $device]
    set rail [expr {$s * 1.8}]
    set half [expr {$s * 0.9}]
    set name ${device}_[ltag $lunit]_delay
    set lines {}
    set measures {}
    set expect {}
    set gedge [expr {$s > 0 ? "rise" : "fall"}]
    set dedge [expr {$s > 0 ? "fall" : "rise"}]
    foreach wn $stacks {
        lassign $wn w n
        set t [stacktag $w $n]
        lappend lines "X_$t d_$t g 0 0 [cellof $device $lunit $w $n]" \
            "C_$t d_$t 0 $cload" \
            "S_$t d_$t rail pre 0 sw_precharge"
        lappend measures "meas tran delay_$t trig v(g) val=$half $gedge=1 targ v(d_$t) val=$half $dedge=1"
        lappend expect delay_$t
    }
    set time [dict get $delay_time [expr {$lunit < 0.5 ? "short" : ($lunit < 2 ? "long" : "longest")}]]
    set deck [fill delay.sp [dict create DEVICE $device LUNIT $lunit LIB [library] \
        SUBCKTS [subckts $device $lunit $stacks] STACKS [join $lines \n] RAIL $rail \
        TSTEP [dict get $time tstep] TSTOP [dict get $time tstop] TMAX [dict get $time tmax] \
        MEASURES [join $measures \n]]]
    return [dict create name $name deck $deck expect [list done {*}$expect] kind delay \
        device $device lunit $lunit]
}

# Mirror deck of one device and unit length; currents is a dict {w n} -> input current (A).
proc ::danis::char::deck_mirror {device lunit stacks currents raw} {
    variable vbias
    variable vtop
    set s [sign $device]
    set name ${device}_[ltag $lunit]_mirror
    set path [file join $raw $name.dat]
    set lines {}
    set vectors {}
    foreach wn $stacks {
        lassign $wn w n
        set t [stacktag $w $n]
        set cell [cellof $device $lunit $w $n]
        set iin [dict get $currents $wn]
        # The source drives the diode's node away from 0 V: into it for nfet, out of it for pfet.
        if {$s > 0} {
            lappend lines "IIN_$t 0 gi_$t $iin"
        } else {
            lappend lines "IIN_$t gi_$t 0 $iin"
        }
        lappend lines "XI_$t gi_$t gi_$t 0 0 $cell" "VM_$t o do_$t 0" "XO_$t do_$t gi_$t 0 0 $cell"
        lappend vectors i(vm_$t)
    }
    set vo "[expr {$s * $vbias}] [expr {$s * $vtop}] [expr {$s * 0.05}]"
    set deck [fill mirror.sp [dict create DEVICE $device LUNIT $lunit LIB [library] \
        SUBCKTS [subckts $device $lunit $stacks] MIRRORS [join $lines \n] VO $vo OUT $path \
        VECTORS [join $vectors]]]
    return [dict create name $name deck $deck expect done kind mirror device $device lunit $lunit \
        files [list [list $path 27]]]
}

# Random-matching deck: samples mirrors of one stack, at the strong and the nanoamp input current.
proc ::danis::char::deck_match {device lunit w n istrong} {
    variable samples
    variable nano
    variable vtop
    set s [sign $device]
    set t [stacktag $w $n]
    set cell [cellof $device $lunit $w $n]
    set name ${device}_[ltag $lunit]_match_$t
    set lines {}
    set strong {}
    set alter {}
    set nanolines {}
    set expect done
    for {set k 1} {$k <= $samples} {incr k} {
        if {$s > 0} {
            lappend lines "IIN_$k 0 gi_$k $istrong"
        } else {
            lappend lines "IIN_$k gi_$k 0 $istrong"
        }
        lappend lines "XI_$k gi_$k gi_$k 0 0 $cell" "VM_$k o do_$k 0" "XO_$k do_$k gi_$k 0 0 $cell"
        lappend strong "let r = abs(i(vm_$k)) / $istrong" "echo \"r_strong_$k = \$&r\""
        lappend alter "alter IIN_$k dc = $nano"
        lappend nanolines "let r = abs(i(vm_$k)) / $nano" "echo \"r_nano_$k = \$&r\""
        lappend expect r_strong_$k r_nano_$k
    }
    set deck [fill match.sp [dict create CELL $cell SAMPLES $samples LIB [library] \
        SUBCKTS [subckts $device $lunit [list [list $w $n]]] VOUT [expr {$s * $vtop}] \
        MIRRORS [join $lines \n] STRONG [join $strong \n] ALTER [join $alter \n] \
        NANO [join $nanolines \n]]]
    return [dict create name $name deck $deck expect $expect kind match device $device lunit $lunit \
        w $w n $n istrong $istrong]
}

# ---------------------------------------------------------------------------------------------
# Reading the decks' data

# Read a wrdata file written with wr_singlescale and wr_vecnames: a dict name -> list of values.
proc ::danis::char::read_wrdata {path} {
    if {![file readable $path]} {
        error "danis: the data file $path is missing"
    }
    set lines [split [string trim [::danis::util::read_file $path]] \n]
    set names [lindex $lines 0]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "danis: $path line $row has [llength $line] values, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "danis: $path line $row: \"$value\" is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {$row < 2} {
        error "danis: $path holds no data"
    }
    return $columns
}

# Round a voltage to the 0.1 mV grid, as a key.
proc ::danis::char::vkey {v} {
    return [format %.4f [expr {abs($v)}]]
}

# Grid of one deck: a dict with rows (each {temp vgs vds abs(Id) of every stack}, in the deck's order,
# a point once) and index ({temp vgs vds} -> position in rows).
proc ::danis::char::grid_rows {job stacks} {
    set want [list v-sweep v(g) {*}[lmap wn $stacks {string cat i(vm_ [stacktag {*}$wn] )}]]
    set rows {}
    set index [dict create]
    foreach file [dict get $job files] {
        lassign $file path temp
        if {![file readable $path]} {
            error "danis: the data file $path is missing"
        }
        set lines [split [string trim [::danis::util::read_file $path]] \n]
        if {[lrange [lindex $lines 0] 0 end] ne $want} {
            error "danis: $path does not have the columns [join $want]"
        }
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            if {[llength $line] != [llength $want]} {
                error "danis: $path line $number has [llength $line] values, not [llength $want]"
            }
            set values [lassign $line vds vgs]
            set key [list $temp [vkey $vgs] [vkey $vds]]
            if {[dict exists $index $key]} {
                continue
            }
            set row $key
            foreach i $values {
                if {![string is double -strict $i]} {
                    error "danis: $path line $number: \"$i\" is not a number"
                }
                lappend row [expr {abs($i)}]
            }
            dict set index $key [llength $rows]
            lappend rows $row
        }
        if {$number < 2} {
            error "danis: $path holds no data"
        }
    }
    return [dict create rows $rows index $index]
}

# Drawn-diffusion rows of one grid deck: {temp abs(V) dummy current of each finger width, junction
# current per um2 of drain area, per um of drain perimeter}, each in A and signed so that a current
# that adds to the stack's output current is positive.
proc ::danis::char::diffusion_rows {job s} {
    variable probe_area
    variable probe_perim
    set rows {}
    foreach file [dict get $job diffusion] {
        lassign $file path temp
        set data [read_wrdata $path]
        set widths [dict get $job widths]
        foreach name [list v-sweep {*}[diffusion_vectors $widths]] {
            if {![dict exists $data $name]} {
                error "danis: $path has no column $name"
            }
        }
        set dummies [lmap w $widths {dict get $data i(vmj_dw$w)}]
        set k 0
        foreach v [dict get $data v-sweep] {
            set row [list $temp [vkey $v]]
            foreach column $dummies {
                lappend row [expr {$s * [lindex $column $k]}]
            }
            set base [expr {$s * [lindex [dict get $data i(vmj_dw1)] $k]}]
            set pa [expr {$s * [lindex [dict get $data i(vmj_pa)] $k]}]
            set pp [expr {$s * [lindex [dict get $data i(vmj_pp)] $k]}]
            lappend row [expr {($pa - $base) / $probe_area}] [expr {($pp - $base) / $probe_perim}]
            lappend rows $row
            incr k
        }
    }
    return $rows
}

# ---------------------------------------------------------------------------------------------
# Figures

# Current, output slope and leakage of each stack at each temperature, from a deck's grid.
proc ::danis::char::grid_figures {grid stacks temps} {
    variable vbias
    variable vtop
    set figures [dict create]
    set gb [vkey $vbias]
    set gt [vkey $vtop]
    set g0 [vkey 0]
    foreach temp $temps {
        set bias [point $grid $temp $gb $gb]
        set top [point $grid $temp $gb $gt]
        set leak [point $grid $temp $g0 $gt]
        foreach wn $stacks ibias $bias itop $top ileak $leak {
            dict set figures $temp $wn [dict create current $ibias \
                slope [expr {($itop - $ibias) / ($vtop - $vbias)}] leakage $ileak]
        }
    }
    return $figures
}

# The currents of every stack at one point of a grid.
proc ::danis::char::point {grid temp vgs vds} {
    set key [list $temp $vgs $vds]
    if {![dict exists $grid index $key]} {
        error "danis: the grid has no point at $temp C, abs(Vgs) = $vgs V, abs(Vds) = $vds V"
    }
    return [lrange [lindex [dict get $grid rows] [dict get $grid index $key]] 3 end]
}

# Mirror matching (%) and mirror output slope from the mirror deck's data.
proc ::danis::char::mirror_figures {job stacks currents} {
    variable vbias
    variable vtop
    lassign [lindex [dict get $job files] 0] path
    set data [read_wrdata $path]
    set vo [lmap v [dict get $data v-sweep] {vkey $v}]
    set ib [lsearch -exact $vo [vkey $vbias]]
    set it [lsearch -exact $vo [vkey $vtop]]
    if {$ib < 0 || $it < 0} {
        error "danis: $path lacks the output voltages $vbias V and $vtop V"
    }
    set out [dict create]
    foreach wn $stacks {
        set iout [dict get $data i(vm_[stacktag {*}$wn])]
        set ilow [expr {abs([lindex $iout $ib])}]
        set ihigh [expr {abs([lindex $iout $it])}]
        set iin [dict get $currents $wn]
        dict set out $wn [dict create \
            matching_pct [expr {100.0 * (1.0 - abs($ihigh - $iin) / $iin)}] \
            mirror_slope [expr {($ihigh - $ilow) / ($vtop - $vbias)}]]
    }
    return $out
}

# Mean and sample sigma of a list.
proc ::danis::char::stats {values} {
    set count [llength $values]
    if {$count < 2} {
        error "danis: a sigma needs at least two values, got $count"
    }
    set sum 0.0
    foreach v $values {set sum [expr {$sum + $v}]}
    set mean [expr {$sum / $count}]
    set ss 0.0
    foreach v $values {set ss [expr {$ss + ($v - $mean) ** 2}]}
    return [list $mean [expr {sqrt($ss / ($count - 1))}]]
}

# Sample sigma over the mean of a list, in %: the matching figure of a mirror. A short-channel
# mirror's mean ratio Iout/Iin is far from 1, so its spread is judged against its own mean.
proc ::danis::char::sigma_over_mean_pct {values} {
    lassign [stats $values] mean sigma
    if {$mean <= 0} {
        error "danis: a sigma over the mean needs a mean above 0, got $mean"
    }
    return [expr {100.0 * $sigma / $mean}]
}

# Mean ratio and its sigma over the mean (%) at each bias from a match deck's figures.
proc ::danis::char::match_figures {figures} {
    variable samples
    set out [dict create]
    foreach bias {strong nano} {
        set ratios {}
        for {set k 1} {$k <= $samples} {incr k} {
            lappend ratios [dict get $figures r_${bias}_$k]
        }
        dict set out $bias [dict create mean [lindex [stats $ratios] 0] \
            sigma_pct [sigma_over_mean_pct $ratios]]
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# The run

# Characterise; returns the list of tables written.
proc ::danis::char::run {args} {
    variable temps
    variable matching_set
    variable result
    set opts [options {*}$args]
    # The commit is read before the decks run: the tables are what that commit made.
    set made [made_by $opts]
    set out [dict get $opts -out]
    set raw [file normalize [file join $out raw]]
    file mkdir $raw
    set units {}
    set result [dict create]
    foreach device [dict get $opts -devices] {
        foreach lunit [dict get $::danis::desc::lunits $device] {
            set unit [list $device $lunit]
            lappend units $unit
            dict set result stacks $unit [unit_stacks $device $lunit [dict get $opts -widths] \
                [dict get $opts -depths]]
        }
    }

    # First the input currents of the mirrors, then every other deck at once, longest first;
    # each deck's data is read as it ends, while the others run.
    set bias {}
    foreach unit $units {
        lappend bias [deck_bias {*}$unit [dict get $result stacks $unit]]
    }
    runjobs $bias [dict get $opts -j] 1
    set decks {}
    foreach unit $units {
        lassign $unit device lunit
        set stacks [dict get $result stacks $unit]
        set currents [dict get $result currents $unit]
        foreach process [dict get $opts -processes] {
            lappend decks [deck_grid $device $lunit $process $stacks $raw]
        }
        lappend decks [deck_delay $device $lunit $stacks]
        lappend decks [deck_mirror $device $lunit $stacks $currents $raw]
        foreach wn $matching_set {
            if {$wn in $stacks} {
                lappend decks [deck_match $device $lunit {*}$wn [dict get $currents $wn]]
            }
        }
    }
    runjobs [bycost $decks] [dict get $opts -j] [expr {[llength $bias] + 1}]

    # Tables: all are composed first, then written, so that a failure leaves no new table.
    set tables [dict create]
    foreach unit $units {
        lassign $unit device lunit
        set base [file join $out ${device}_[ltag $lunit]]
        set stacks [dict get $result stacks $unit]
        set grids [dict get $result grids $unit]
        dict set tables $base.tsv [table_grid $device $lunit $stacks $grids $made]
        dict set tables ${base}_figures.tsv [table_figures $device $lunit $stacks $grids $made]
        dict set tables ${base}_diffusion.tsv [table_diffusion $device $lunit [stack_widths $stacks] \
            [dict get $result diffusion $unit] $made]
        dict set tables ${base}_bench.tsv [table_bench $device $lunit $stacks \
            [dict get $result delays $unit] [dict get $result mirrors $unit] $made]
        if {[dict exists $result matches $unit]} {
            dict set tables ${base}_matching.tsv [table_matching $device $lunit \
                [dict get $result matches $unit] $made]
        }
    }
    dict for {path text} $tables {
        ::danis::util::write_atomic $path $text
    }
    return [dict keys $tables]
}

# Read one passed deck into the run's result (called by danis::spice as each deck ends).
proc ::danis::char::absorb {job figures} {
    variable result
    variable temps
    set unit [list [dict get $job device] [dict get $job lunit]]
    set stacks [dict get $result stacks $unit]
    switch -- [dict get $job kind] {
        bias {
            foreach wn $stacks {
                dict set result currents $unit $wn [dict get $figures i_[stacktag {*}$wn]]
            }
        }
        grid {
            set grid [grid_rows $job $stacks]
            dict set grid figures [grid_figures $grid $stacks $temps]
            dict set result grids $unit [dict get $job process] $grid
            dict set result diffusion $unit [dict get $job process] \
                [diffusion_rows $job [sign [dict get $job device]]]
        }
        delay {
            foreach wn $stacks {
                dict set result delays $unit $wn [dict get $figures delay_[stacktag {*}$wn]]
            }
        }
        mirror {
            dict set result mirrors $unit [mirror_figures $job $stacks [dict get $result currents $unit]]
        }
        match {
            dict set result matches $unit [list [dict get $job w] [dict get $job n]] \
                [dict merge [match_figures $figures] [dict create istrong [dict get $job istrong]]]
        }
    }
}

# Run jobs with a progress line each, numbered from the given number on.
proc ::danis::char::runjobs {jobs workers from} {
    variable progress_count [expr {$from - 1}]
    return [::danis::spice::run_many $jobs -j $workers -progress [namespace current]::progress \
        -done [namespace current]::absorb]
}

# Longest decks first, so that the last to start are short ones and the workers end together.
# The weights are rough seconds of one deck of all widths and depths on this kind of machine.
proc ::danis::char::bycost {jobs} {
    set weighted {}
    foreach job $jobs {
        switch -- [dict get $job kind] {
            grid {set cost [expr {[dict get $job process] eq "tt" ? 30 : 10}]}
            delay {set cost 25}
            mirror {set cost 15}
            match {set cost [expr {[dict get $job n] == 1 ? 8 : 22}]}
            default {set cost 5}
        }
        lappend weighted [list $cost $job]
    }
    return [lmap pair [lsort -integer -decreasing -index 0 $weighted] {lindex $pair 1}]
}

proc ::danis::char::progress {name status seconds} {
    variable progress_count
    incr progress_count
    puts [format "char: deck %3d %-40s %-6s %6.1f s" $progress_count $name $status $seconds]
    flush stdout
}

# The line that says how a table was made: the command and the commit.
proc ::danis::char::made_by {opts} {
    set cmd "danis char"
    foreach {key value} $opts {
        if {$key in {-j -out}} {
            append cmd " $key $value"
        }
    }
    return [::danis::util::made_by $cmd]
}

proc ::danis::char::table_grid {device lunit stacks grids made} {
    set columns [list process temp vgs vds {*}[lmap wn $stacks {stacktag {*}$wn}]]
    set rows {}
    dict for {process grid} $grids {
        foreach row [dict get $grid rows] {
            set currents [lassign $row temp vgs vds]
            lappend rows [list $process $temp $vgs $vds {*}[lmap i $currents {format %.6e $i}]]
        }
    }
    return [::danis::table::format [list \
        "DANIS characterisation: I-V grid of $device stacks, unit length $lunit um; one row a bias point" \
        $made \
        "vgs, vds: abs(Vgs), abs(Vds) in V; wW_nN: abs(Id) in A of the stack of N devices of W x Wmin" \
        "grids: tt 27 C full (5 mV in Vgs to 0.9 V, 25 mV above, 50 mV in Vds); other points 50 mV x 0.1 V"] \
        $columns $rows]
}

proc ::danis::char::table_diffusion {device lunit widths diffusion made} {
    variable probe_area
    variable probe_perim
    set rows {}
    dict for {process drows} $diffusion {
        foreach row $drows {
            lappend rows [list $process {*}[lrange $row 0 1] {*}[lmap i [lrange $row 2 end] {format %.6e $i}]]
        }
    }
    set columns [list process temp v {*}[lmap w $widths {string cat dummy_w $w}] \
        junction_a_per_um2 junction_a_per_um]
    return [::danis::table::format [list \
        "DANIS characterisation: currents of the drawn diffusions on a node of $device stacks, unit length $lunit um" \
        $made \
        "v: abs(V) of the node over the bulk in V; currents in A, positive where they add to a stack's output current" \
        "dummy_wW: a dummy device of W x Wmin, gate and bulk at 0 V, both ends on the node, no drain or source area" \
        "junction_a_per_um2, junction_a_per_um: the drain junction of one Wmin device per um2 of area ($probe_area um2)\
            and per um of perimeter beyond the gate edge ($probe_perim um), over the same device without them"] \
        $columns $rows]
}

proc ::danis::char::table_figures {device lunit stacks grids made} {
    variable temps
    set rows {}
    dict for {process grid} $grids {
        set figures [dict get $grid figures]
        foreach temp $temps {
            set ref [dict get $figures $temp {1 1}]
            foreach wn $stacks {
                set f [dict get $figures $temp $wn]
                lappend rows [list $process $temp {*}$wn \
                    [format %.6e [dict get $f current]] [format %.6e [dict get $f slope]] \
                    [format %.6e [dict get $f leakage]] \
                    [ratio [dict get $f current] [dict get $ref current]] \
                    [ratio [dict get $f slope] [dict get $ref slope]] \
                    [ratio [dict get $f leakage] [dict get $ref leakage]]]
            }
        }
    }
    return [::danis::table::format [list \
        "DANIS characterisation: figures of $device stacks, unit length $lunit um" \
        $made \
        "current_a: abs(Id) at abs(Vgs) = abs(Vds) = 0.9 V; slope_s: mean dId/dVds over abs(Vds) 0.9 to 1.8 V at abs(Vgs) = 0.9 V" \
        "leakage_a: abs(Id) at Vgs = 0, abs(Vds) = 1.8 V; *_norm: over the minimum device (w 1, n 1) at the same process and temperature"] \
        {process temp w n current_a slope_s leakage_a current_norm slope_norm leakage_norm} $rows]
}

proc ::danis::char::table_bench {device lunit stacks delays mirrors made} {
    set rows {}
    set dref [dict get $delays {1 1}]
    set sref [dict get $mirrors {1 1} mirror_slope]
    foreach wn $stacks {
        set m [dict get $mirrors $wn]
        lappend rows [list {*}$wn [format %.6e [dict get $delays $wn]] \
            [format %.4f [dict get $m matching_pct]] [format %.6e [dict get $m mirror_slope]] \
            [ratio [dict get $delays $wn] $dref] [ratio [dict get $m mirror_slope] $sref]]
    }
    return [::danis::table::format [list \
        "DANIS characterisation: delay and mirror figures of $device stacks, unit length $lunit um, tt, 27 C" \
        $made \
        "delay_s: gate 50 % to drain 50 %, drain precharged to 1.8 V on 10 fF, gate stepped in 10 ps" \
        "matching_pct: 100 x (1 - abs(Iout - Iin) / Iin) of a simple mirror fed with the stack's current at 0.9 V, output at 1.8 V; mirror_slope_s: its mean dIout/dVout over 0.9 to 1.8 V"] \
        {w n delay_s matching_pct mirror_slope_s delay_norm mirror_slope_norm} $rows]
}

proc ::danis::char::table_matching {device lunit matches made} {
    variable samples
    variable nano
    set rows {}
    dict for {wn m} $matches {
        foreach bias {strong nano} {
            set iin [expr {$bias eq "strong" ? [dict get $m istrong] : $nano}]
            lappend rows [list {*}$wn $bias [format %.6e $iin] $samples \
                [format %.6f [dict get $m $bias mean]] [format %.4f [dict get $m $bias sigma_pct]]]
        }
    }
    return [::danis::table::format [list \
        "DANIS characterisation: random matching of $device stack mirrors, unit length $lunit um, tt with mismatch, 27 C" \
        $made \
        "samples mirrors in one deck, each its own mismatch draw; ratio = Iout / Iin, output at abs 1.8 V" \
        "bias strong: Iin = the stack's current at 0.9 V; nano: Iin = 20 nA, same draw" \
        "sigma_over_mean_pct: sample sigma of the ratio over its mean, in %"] \
        {w n bias iin_a samples mean_ratio sigma_over_mean_pct} $rows]
}

proc ::danis::char::ratio {value ref} {
    if {$ref == 0} {
        error "danis: the minimum device's figure is zero; nothing can be normalised to it"
    }
    return [format %.6g [expr {double($value) / $ref}]]
}

package provide danis::char 0.1

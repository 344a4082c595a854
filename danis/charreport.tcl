# danis::charreport -- docs/characterisation.md from the characterisation tables (build/char) and the
# reference document's tables (tests/fixtures/reference_tables.tsv), with the plots drawn by gnuplot
# (plots/char.gp). The published numbers come from another process: they are set beside ours and
# compared in trend (direction and ratio); they gate nothing.

package require danis::table
package require danis::util
package require danis::char

namespace eval ::danis::charreport {
    namespace export write
    variable here [file dirname [file normalize [info script]]]
    # Table I's rows, in the document's order: {W N} in Wmin, grouped by W/L.
    variable table1 {{16 2} {8 1} {16 4} {8 2} {4 1} {16 8} {8 4} {4 2} {2 1}}
    variable groups {8 {{16 2} {8 1}} 4 {{16 4} {8 2} {4 1}} 2 {{16 8} {8 4} {4 2} {2 1}}}
    # Table II's columns: {our table, our column, the document's group and column, label}.
    variable table2 {
        {figures current_norm {Single device} {I_d (I_{dmin})} {Id}}
        {figures slope_norm {Single device} {Slope ($Slope_{min}$)} {Slope}}
        {figures leakage_norm {Single device} {Leakage current ($I_{leak_{min}}$)} {Leakage}}
        {bench delay_norm {Single device} {Delay time ($Delay_{min}$)} {Delay}}
        {bench matching_pct {Current mirror} {% matching} {Mirror matching (%)}}
        {bench mirror_slope_norm {Current mirror} {Slope ($Slope_{min}$)} {Mirror slope}}
    }
}

# Load one characterisation table as a list of row dicts.
proc ::danis::charreport::load {dir device lunit kind} {
    set path [file join $dir ${device}_[::danis::char::ltag $lunit]$kind.tsv]
    set t [::danis::table::read $path {process bias}]
    set rows {}
    foreach row [dict get $t rows] {
        set d {}
        foreach c [dict get $t columns] v $row {
            dict set d $c $v
        }
        lappend rows $d
    }
    return [dict create comments [dict get $t comments] rows $rows]
}

# The value of column in the first row matching all of match.
proc ::danis::charreport::pick {table column match} {
    foreach row [dict get $table rows] {
        set ok 1
        dict for {k v} $match {
            if {[dict get $row $k] != $v} {
                set ok 0
                break
            }
        }
        if {$ok} {
            return [dict get $row $column]
        }
    }
    error "danis: no row with [join $match] in the table"
}

# The reference document's numbers: a dict {table key group column} -> value.
proc ::danis::charreport::reference {path} {
    set t [::danis::table::read $path {table key group column}]
    set out [dict create]
    foreach row [dict get $t rows] {
        lassign $row table key group column value
        dict set out [list $table $key $group $column] $value
    }
    return $out
}

proc ::danis::charreport::ref {refs table key group column} {
    set k [list $table $key $group $column]
    if {![dict exists $refs $k]} {
        error "danis: the reference tables have no $k"
    }
    return [dict get $refs $k]
}

proc ::danis::charreport::num {x {digits 2}} {
    return [format %.${digits}f $x]
}

# Direction and ratio of a trend from a first to a last value.
proc ::danis::charreport::trend {first last} {
    if {$first == 0} {
        return "n/a"
    }
    set r [expr {double($last) / $first}]
    set word [expr {$r > 1.0 ? "rises" : ($r < 1.0 ? "falls" : "flat")}]
    return "$word, x[format %.2f $r]"
}

proc ::danis::charreport::monotonic {values} {
    set up 1
    set down 1
    for {set i 1} {$i < [llength $values]} {incr i} {
        set a [lindex $values [expr {$i - 1}]]
        set b [lindex $values $i]
        if {$b < $a} {set up 0}
        if {$b > $a} {set down 0}
    }
    return [expr {$up || $down ? "yes" : "no"}]
}

# Table I in markdown, with its trend table.
proc ::danis::charreport::section_table1 {dir refs} {
    variable table1
    variable groups
    set fig [load $dir nfet_01v8 0.15 _figures]
    set lines {}
    lappend lines "## Table I: slopes for different W/L ratios" ""
    lappend lines "nfet_01v8, unit length 0.15 um, tt, 27 C; abs(Vgs) = 0.9 V." \
        "Id at abs(Vds) = 0.9 V and the mean slope over 0.9 to 1.8 V, each over the minimum device's." ""
    lappend lines "| W (Wmin) | N | W/L (WLmin) | Id, SKY130 | Id, document | Slope, SKY130 | Slope, document |"
    lappend lines "|---|---|---|---|---|---|---|"
    set ours [dict create]
    foreach wn $table1 {
        lassign $wn w n
        set id [pick $fig current_norm [dict create process tt temp 27 w $w n $n]]
        set sl [pick $fig slope_norm [dict create process tt temp 27 w $w n $n]]
        dict set ours $wn [list $id $sl]
        set key "W=$w N=$n"
        lappend lines "| $w | $n | [expr {$w / $n}] | [num $id] | [ref $refs I $key {} {I_d (I_{dmin})}] |\
            [num $sl] | [ref $refs I $key {} {Slope ($Slope_{min}$)}] |"
    }
    lappend lines "" "Trend within each W/L group, from the fewest devices to the most (first to last row of the group):" ""
    lappend lines "| W/L | rows | Id, SKY130 | Id, document | Slope, SKY130 | Slope, document |"
    lappend lines "|---|---|---|---|---|---|"
    dict for {wl members} $groups {
        # The document lists each group from the most devices to the fewest.
        set first [lindex $members end]
        set last [lindex $members 0]
        set kf "W=[lindex $first 0] N=[lindex $first 1]"
        set kl "W=[lindex $last 0] N=[lindex $last 1]"
        set idref [list [ref $refs I $kf {} {I_d (I_{dmin})}] [ref $refs I $kl {} {I_d (I_{dmin})}]]
        set slref [list [ref $refs I $kf {} {Slope ($Slope_{min}$)}] [ref $refs I $kl {} {Slope ($Slope_{min}$)}]]
        lappend lines "| $wl | N [lindex $first 1] to [lindex $last 1] |\
            [trend [lindex [dict get $ours $first] 0] [lindex [dict get $ours $last] 0]] |\
            [trend {*}$idref] |\
            [trend [lindex [dict get $ours $first] 1] [lindex [dict get $ours $last] 1]] |\
            [trend {*}$slref] |"
    }
    return $lines
}

# Table II of one device and unit length; with refs, beside the document's numbers.
proc ::danis::charreport::section_table2 {dir device lunit {refs {}}} {
    variable table2
    set tables [dict create figures [load $dir $device $lunit _figures] bench [load $dir $device $lunit _bench]]
    set head "| N |"
    set rule "|---|"
    foreach col $table2 {
        set label [lindex $col 4]
        if {[llength $refs]} {
            append head " $label, SKY130 | $label, document |"
            append rule "---|---|"
        } else {
            append head " $label |"
            append rule "---|"
        }
    }
    set lines [list $head $rule]
    set series [dict create]
    for {set n 1} {$n <= 8} {incr n} {
        set row "| $n |"
        foreach col $table2 {
            lassign $col kind column group refcol label
            set match [dict create w 1 n $n]
            if {$kind eq "figures"} {
                dict set match process tt
                dict set match temp 27
            }
            set v [pick [dict get $tables $kind] $column $match]
            dict lappend series $label $v
            set digits [expr {$column eq "matching_pct" ? 3 : 2}]
            append row " [num $v $digits] |"
            if {[llength $refs]} {
                set r [ref $refs II N=$n $group $refcol]
                dict lappend series "$label, document" $r
                append row " $r |"
            }
        }
        lappend lines $row
    }
    if {[llength $refs]} {
        lappend lines "" "Trend over N = 1 to 8 (matching: change in % points):" ""
        lappend lines "| column | SKY130 | monotonic | document | monotonic |" "|---|---|---|---|---|"
        foreach col $table2 {
            set label [lindex $col 4]
            set a [dict get $series $label]
            set b [dict get $series "$label, document"]
            if {[lindex $col 1] eq "matching_pct"} {
                set ta "[format %+.2f [expr {[lindex $a end] - [lindex $a 0]}]] points"
                set tb "[format %+.2f [expr {[lindex $b end] - [lindex $b 0]}]] points"
            } else {
                set ta [trend [lindex $a 0] [lindex $a end]]
                set tb [trend [lindex $b 0] [lindex $b end]]
            }
            lappend lines "| $label | $ta | [monotonic $a] | $tb | [monotonic $b] |"
        }
    }
    return $lines
}

# The 4 um unit's Table II, and the wide fingers against 16 x Wmin at tt, 27 C.
proc ::danis::charreport::section_long {dir} {
    set lines {}
    lappend lines "## Long units and wide fingers" ""
    lappend lines "nfet_01v8 and pfet_01v8 have a 4 um unit beside the study's lengths, and fingers of 24 and" \
        "32 x Wmin on their 1 and 4 um units: a long channel of large gate area in few kit instances" \
        "(two 4 um units have the gate of eight 1 um units, with one diffusion gap instead of seven)." ""
    foreach device {nfet_01v8 pfet_01v8} {
        lappend lines "### $device, unit length 4 um" ""
        lappend lines {*}[section_table2 $dir $device 4] ""
    }
    lappend lines "### Wide fingers" "" \
        "Current at abs(Vgs) = abs(Vds) = 0.9 V and output slope over 0.9 to 1.8 V, tt, 27 C, each over the" \
        "same stack's at 16 x Wmin a finger; a channel that scales with its width gives 1.5 and 2." \
        "The fits read each width's own column and assume no scaling from one width to another." ""
    lappend lines "| device | unit length (um) | N | Id at 16 x Wmin (A) | Id, 24 over 16 | Id, 32 over 16 | Slope, 24 over 16 | Slope, 32 over 16 |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach device {nfet_01v8 pfet_01v8} {
        foreach lunit {1 4} {
            set fig [load $dir $device $lunit _figures]
            foreach n {1 2 8} {
                set at [dict create process tt temp 27 n $n]
                set id16 [pick $fig current_a [dict merge $at {w 16}]]
                set sl16 [pick $fig slope_s [dict merge $at {w 16}]]
                set row "| $device | $lunit | $n | [format %.3e $id16] |"
                foreach column {current_a slope_s} base [list $id16 $sl16] {
                    foreach w {24 32} {
                        append row " [num [expr {[pick $fig $column [dict merge $at [dict create w $w]]] / $base}] 3] |"
                    }
                }
                lappend lines $row
            }
        }
    }
    return $lines
}

proc ::danis::charreport::section_matching {dir units} {
    set lines {}
    lappend lines "| device | unit length (um) | W (Wmin) | N | sigma / mean at 0.9 V (%) | sigma / mean at 20 nA (%) | mean ratio at 0.9 V | mean ratio at 20 nA |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach unit $units {
        lassign $unit device lunit
        set t [load $dir $device $lunit _matching]
        set seen {}
        foreach row [dict get $t rows] {
            set wn [list [dict get $row n] [dict get $row w]]
            if {$wn ni $seen} {
                lappend seen $wn
            }
        }
        foreach nw [lsort -integer -index 1 [lsort -integer -index 0 $seen]] {
            set wn [list [lindex $nw 1] [lindex $nw 0]]
            set m [dict create w [lindex $wn 0] n [lindex $wn 1]]
            lappend lines "| $device | $lunit | [lindex $wn 0] | [lindex $wn 1] |\
                [num [pick $t sigma_over_mean_pct [dict merge $m {bias strong}]]] |\
                [num [pick $t sigma_over_mean_pct [dict merge $m {bias nano}]]] |\
                [num [pick $t mean_ratio [dict merge $m {bias strong}]] 3] |\
                [num [pick $t mean_ratio [dict merge $m {bias nano}]] 3] |"
        }
    }
    return $lines
}

# Plot data for gnuplot: Fig. 2 (Id against Vds for Table I's stacks), Fig. 3b (mirror output current
# against output voltage for N = 1 to 8) and slope against N.
proc ::danis::charreport::plot_data {dir plotdir refs} {
    variable table1
    file mkdir $plotdir
    set grid [::danis::table::read [file join $dir nfet_01v8_l0p15.tsv] process]
    set columns [dict get $grid columns]
    set fig [load $dir nfet_01v8 0.15 _figures]
    set idmin [pick $fig current_a {process tt temp 27 w 1 n 1}]
    set text "# vds [join [lmap wn $table1 {string cat w [lindex $wn 0] _n [lindex $wn 1]}]]\n"
    foreach row [dict get $grid rows] {
        lassign $row process temp vgs vds
        if {$process ne "tt" || $temp != 27 || abs($vgs - 0.9) > 1e-6} continue
        set line $vds
        foreach wn $table1 {
            set i [lindex $row [lsearch -exact $columns w[lindex $wn 0]_n[lindex $wn 1]]]
            append line " [expr {$i / $idmin}]"
        }
        append text $line\n
    }
    ::danis::util::write_atomic [file join $plotdir fig2.dat] $text
    set mirror [::danis::char::read_wrdata [file join $dir raw nfet_01v8_l0p15_mirror.dat]]
    set text "# vout N=1..8, Iout over Iin\n"
    set vo [dict get $mirror v-sweep]
    for {set k 0} {$k < [llength $vo]} {incr k} {
        set line [expr {abs([lindex $vo $k])}]
        for {set n 1} {$n <= 8} {incr n} {
            set iin [pick [load $dir nfet_01v8 0.15 _figures] current_a [dict create process tt temp 27 w 1 n $n]]
            append line " [expr {abs([lindex [dict get $mirror i(vm_w1_n$n)] $k]) / $iin}]"
        }
        append text $line\n
    }
    ::danis::util::write_atomic [file join $plotdir fig3.dat] $text
    set text "# N slope_norm(0.15 um) slope_norm(1 um) document\n"
    set fig1 [load $dir nfet_01v8 1 _figures]
    for {set n 1} {$n <= 8} {incr n} {
        set m [dict create process tt temp 27 w 1 n $n]
        append text "$n [pick $fig slope_norm $m] [pick $fig1 slope_norm $m]\
            [ref $refs II N=$n {Single device} {Slope ($Slope_{min}$)}]\n"
    }
    ::danis::util::write_atomic [file join $plotdir slope.dat] $text
}

# Write the report (and, with plots, the PNGs beside it in plots/). Returns the paths written.
proc ::danis::charreport::write {dir fixture out {plots 1}} {
    variable here
    set refs [reference $fixture]
    set made [lindex [dict get [load $dir nfet_01v8 0.15 _figures] comments] 1]
    set units {}
    foreach device {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} {
        foreach lunit [dict get $::danis::desc::lunits $device] {
            lappend units [list $device $lunit]
        }
    }
    set lines {}
    lappend lines "# Characterisation of the stacks (step 1)" ""
    lappend lines "Generated by `danis char-report` (danis/charreport.tcl) from the tables in build/char and the" \
        "reference document's tables in tests/fixtures; regenerate with `make char-report`; not edited." ""
    lappend lines "Every figure below comes from one run: the tables were $made." \
        "The published numbers are from the reference document (Analysis of the Implications of Stacked" \
        "Devices in Nano-Scale Technologies for Analog Applications, Section II, Tables I and II), on a" \
        "sub-100 nm process. They are compared in trend and gate nothing." ""
    lappend lines "## What was run" ""
    lappend lines "| item | value |" "|---|---|"
    lappend lines "| devices | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt |" \
        "| unit lengths | 0.15, 1 and 4 um for nfet_01v8 and pfet_01v8; 0.15 and 1 um for nfet_01v8_lvt; 0.35 and 1 um for pfet_01v8_lvt |" \
        "| finger widths | 1, 2, 3, 4, 6, 8, 12, 16 x Wmin on every unit (Wmin = 0.42 um); 24 and 32 x Wmin more on the 1 and 4 um units of nfet_01v8 and pfet_01v8 |" \
        "| depths | N = 1 to 8 |" \
        "| full grid | tt, 27 C: abs(Vgs) in 5 mV steps to 0.9 V and 25 mV steps to 1.8 V, abs(Vds) in 50 mV steps |" \
        "| coarse grid | tt, ss, ff, sf, fs at -40, 27 and 125 C (tt at 27 C has the full grid): 50 mV x 0.1 V |" \
        "| benches | pulse delay and simple mirror at tt, 27 C; random matching of 200 mirrors a deck, at 0.9 V and at 20 nA |" ""
    lappend lines {*}[section_table1 $dir $refs] ""
    lappend lines "## Table II: results varying the number of stacked devices" ""
    lappend lines "nfet_01v8, one finger of Wmin, unit length 0.15 um, tt, 27 C; each figure over the N = 1 device's," \
        "but matching, which is 100 x (1 - abs(Iout - Iin) / Iin) of a simple mirror with its output at 1.8 V." ""
    lappend lines {*}[section_table2 $dir nfet_01v8 0.15 $refs] ""
    foreach unit {{nfet_01v8 1} {pfet_01v8 0.15} {pfet_01v8 1}} {
        lappend lines "### [lindex $unit 0], unit length [lindex $unit 1] um (no published numbers)" ""
        lappend lines {*}[section_table2 $dir {*}$unit] ""
    }
    lappend lines {*}[section_long $dir] ""
    lappend lines "## Random matching" ""
    lappend lines "Sample sigma of Iout / Iin over its mean, over 200 mirrors in one deck (tt with mismatch, 27 C," \
        "output at 1.8 V), with Iin the stack's current at 0.9 V, then 20 nA on the same draw." \
        "The mean ratio of a short-channel mirror is far from 1, so its spread is judged against its own mean." \
        "Two biases, so that the threshold and the current-factor coefficients can be told apart in the fits (step 2)." ""
    lappend lines {*}[section_matching $dir $units] ""
    lappend lines "## Plots" ""
    lappend lines "Drawn by gnuplot from plots/char.gp, with the data that `danis char-report` writes to build/char/plots." ""
    lappend lines {![Id against Vds at abs(Vgs) = 0.9 V for the stacks of Table I (the document's Fig. 2)](plots/char_fig2.png)} ""
    lappend lines {![Mirror output current against output voltage, N = 1 to 8 (the document's Fig. 3b)](plots/char_fig3.png)} ""
    lappend lines {![Output slope against N](plots/char_slope.png)} ""
    set paths [list [::danis::util::write_atomic [file join $out characterisation.md] [join $lines \n]\n]]
    if {$plots} {
        set plotdir [file join $dir plots]
        plot_data $dir $plotdir $refs
        file mkdir [file join $out plots]
        if {[auto_execok gnuplot] eq ""} {
            error "danis: gnuplot is not on PATH; `make setup` installs it"
        }
        exec gnuplot -e "data='$plotdir'; out='[file join $out plots]'" [file join $here .. plots char.gp]
        foreach name {char_fig2 char_fig3 char_slope} {
            lappend paths [file join $out plots $name.png]
        }
    }
    return $paths
}

package provide danis::charreport 0.1

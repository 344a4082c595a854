# danis::sizeout -- what a sizing writes, and its check in ngspice.
#
#   record   the size record (sizes.tcl): one `size NAME {geometry}` line a source; the netlist writer
#            and the layout generator read it, never the spec
#   report   report.md and report.tsv: geometry, area, gate bias and the predicted figures at tt and
#            at the worst corner, beside each bound; the I-V curve of each chosen stack (plot data)
#   params   pred.param: the predictions at tt, 27 C as .param lines for the pred benches
#   check    simulates each source's generated subcircuit at its sizing conditions, its gate on the
#            diode of its reference (a source's own stack, or the source a mirror mirrors) fed with
#            the reference's current, and compares with the predictions

package require danis::desc
package require danis::size
package require danis::fit
package require danis::netlist
package require danis::spice
package require danis::util
package require danis::table

namespace eval ::danis::sizeout {
    namespace export record report params check
}

proc ::danis::sizeout::geometry {name e} {
    set p [dict get $e params]
    return [dict create device [dict get $p device] n [dict get $p n] f [dict get $p f] \
        w [dict get $p w] lunit [dict get $p lunit] topology [dict get $p topology] \
        copies [dict get $p copies] kit [dict get $p kit] name $name]
}

# The size record's text; specfile names where the specs came from.
proc ::danis::sizeout::record {results specfile} {
    set lines [list \
        "# Size record: written by `danis size $specfile` (danis::size); generated, not edited." \
        "# The netlist writer and the layout generator read this record, never the spec. Each line is" \
        "# a source and its stack: finger width w in Wmin, fingers f, depth n, unit length in um."]
    foreach r $results {
        lassign $r name spec e
        set g [geometry $name $e]
        dict unset g name
        if {[dict get $e ref] ne $name} {
            lappend lines "# $name mirrors [dict get $e ref]: [devices $results $r]"
        }
        lappend lines "size $name {$g}"
    }
    return [join $lines \n]\n
}

# The evaluation of a result's reference.
proc ::danis::sizeout::reference {results r} {
    return [lindex [reference_of $results $r] 2]
}

# A mirror's devices against its reference's: "8 devices to 2 (ratio 4)".
proc ::danis::sizeout::devices {results r} {
    lassign $r name spec e
    set p [dict get $e params]
    set q [dict get [reference $results $r] params]
    set k [expr {[dict get $p f] * [dict get $p copies]}]
    set kref [expr {[dict get $q f] * [dict get $q copies]}]
    return "$k [expr {$k == 1 ? {device} : {devices}}] to $kref (ratio [format %.4g [dict get $spec ratio]])"
}

# Kit instances of a stack, its dummies left out: N x F x copies.
proc ::danis::sizeout::instances {params} {
    return [expr {[dict get $params n] * [dict get $params f] * [dict get $params copies]}]
}

proc ::danis::sizeout::eng {value unit} {
    set a [expr {abs($value)}]
    foreach {scale prefix} {1e12 T 1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
        if {$a >= $scale * 0.9995} {
            return "[format %.3g [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "[format %.3g $value] $unit"
}

# The report's markdown and TSV, as a dict {md TEXT tsv TEXT}.
proc ::danis::sizeout::report {results specfile} {
    set md [list "# Sizing report" "" \
        "Written by `danis size $specfile` (danis::size) from the characterisation tables; generated." \
        "Predictions are the tables' (danis::fit); the worst corner is over tt, ss, ff, sf, fs at -40, 27, 125 C." ""]
    lappend md "A mirror shares its reference's unit stack; its gate is on the reference's diode, and its" \
        "devices (fingers x copies) stand to the reference's in its ratio." ""
    lappend md "| source | device | cell | w (Wmin) | F | N | L unit (um) | topology | copies | area (um2) | kit instances | Vgs at tt (V) | gate from |"
    lappend md "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set rows {}
    set total 0
    foreach r $results {
        lassign $r name spec e
        set p [dict get $e params]
        set tt [dict get $e at {tt 27}]
        set from [expr {[dict get $e ref] eq $name ? "its own diode" :
            "[dict get $e ref]'s diode, [devices $results $r]"}]
        lappend md "| $name | [dict get $p device] | [::danis::desc::cellname [dict remove $p name]] |\
            [dict get $p w] | [dict get $p f] | [dict get $p n] | [dict get $p lunit] | [dict get $p topology] |\
            [dict get $p copies] | [format %.2f [dict get $e area]] | [instances $p] |\
            [format %.3f [dict get $tt vgs]] | $from |"
        incr total [instances $p]
    }
    lappend md "" "Kit instances are N x F x copies of each source, dummies left out: $total in all."
    lappend md "" "| source | figure | bound | at tt, 27 C | worst | worst corner |" "|---|---|---|---|---|---|"
    foreach r $results {
        lassign $r name spec e
        set tt [dict get $e at {tt 27}]
        foreach {figure bound unit} {current_err_pct current_tol_pct % rout rout_min Ohm leakage leakage_max A
                vgs vgs_max V} {
            lassign [dict get $e worst $figure] corner worst
            set b [expr {[dict exists $spec $bound] ?
                ($figure eq "rout" ? ">= " : "<= ") : ""}]
            if {[dict exists $spec $bound]} {
                append b [expr {$unit eq "%" ? "[dict get $spec $bound] %" : [eng [dict get $spec $bound] $unit]}]
            } else {
                set b "-"
            }
            set fmt [expr {$unit eq "%" ? "[format %.2f [dict get $tt $figure]] %" : [eng [dict get $tt $figure] $unit]}]
            set wfmt [expr {$unit eq "%" ? "[format %.2f $worst] %" : [eng $worst $unit]}]
            lappend md "| $name | $figure | $b | $fmt | $wfmt | $corner |"
            lappend rows [list $name $figure [expr {[dict exists $spec $bound] ? [dict get $spec $bound] : "-"}] \
                [format %.6g [dict get $tt $figure]] [format %.6g $worst] $corner]
        }
        if {[dict get $e sigma] ne ""} {
            set p [dict get $e params]
            set fit [::danis::fit::pelgrom [dict get $p device] [dict get $p lunit]]
            set areas [expr {[dict get $e ref] eq $name ? "two of its stack" :
                "its stack and [dict get $e ref]'s"}]
            lappend md "| $name | sigma_pct | <= [dict get $spec sigma_max_pct] % | [format %.2f [dict get $e sigma]] %\
                (sigma / mean of Iout / Iin, gate areas of $areas; Pelgrom fit within\
                [format %.0f [dict get $fit err_pct]] % at its rows) | - | tt/27 |"
            lappend rows [list $name sigma_pct [dict get $spec sigma_max_pct] [format %.6g [dict get $e sigma]] \
                [format %.6g [dict get $e sigma]] tt/27]
        }
    }
    set tsv [::danis::table::format [list "DANIS sizing report of $specfile" \
        "figure at tt 27 C and at its worst corner; current_err_pct over the vds range"] \
        {source figure bound tt worst worst_corner} $rows]
    return [dict create md [join $md \n]\n tsv $tsv]
}

# Predictions at tt, 27 C as .param lines.
proc ::danis::sizeout::params {results} {
    set lines [list "* Predictions of danis::size at tt, 27 C, for the pred benches; generated, not edited."]
    foreach r $results {
        lassign $r name spec e
        set tt [dict get $e at {tt 27}]
        lappend lines ".param pred_current_$name = [format %.6e [dict get $spec current]]" \
            ".param pred_iout_lo_$name = [format %.6e [dict get $tt iout_lo]]" \
            ".param pred_rout_$name = [format %.6e [dict get $tt rout]]" \
            ".param pred_vgs_$name = [format %.6f [dict get $tt vgs]]"
    }
    return [join $lines \n]\n
}

# Plot data of each chosen stack: Id against abs(Vds) at its gate bias at tt, 27 C.
proc ::danis::sizeout::iv {results} {
    set out [dict create]
    foreach r $results {
        lassign $r name spec e
        set p [dict remove [dict get $e params] name]
        set vgs [dict get $e at {tt 27} vgs]
        set text "# abs(Vds) V, abs(Id) A of $name at abs(Vgs) = [format %.4f $vgs] V, tt 27 C; vds range [dict get $spec vds]\n"
        for {set k 0} {$k <= 36} {incr k} {
            set v [expr {$k * 0.05}]
            append text "[format %.2f $v] [format %.6e [::danis::fit::id $p tt 27 $vgs $v]]\n"
        }
        dict set out $name $text
    }
    return $out
}

# The cells of a source and of its reference (the same for a source of kind source): {cell refcell
# subckts geometry}, subckts the text of each subcircuit once, geometry the source's description.
proc ::danis::sizeout::cells {name e refname refe} {
    set p [dict remove [geometry $name $e] name]
    set q [dict remove [geometry $refname $refe] name]
    set cell [::danis::desc::cellname [dict merge $p [dict create name $name]]]
    set refcell [::danis::desc::cellname [dict merge $q [dict create name $refname]]]
    set subckts [string trimright [::danis::netlist::subckt [dict merge $p [dict create name $name]]]]
    if {$refcell ne $cell} {
        append subckts \n [string trimright [::danis::netlist::subckt [dict merge $q [dict create name $refname]]]]
    }
    return [list $cell $refcell $subckts $p]
}

# The result {name spec evaluation} of a result's reference (its own for a source).
proc ::danis::sizeout::reference_of {results r} {
    return [lsearch -inline -index 0 $results [dict get [lindex $r 2] ref]]
}

# The check deck of one source, at its sizing conditions, tt, 27 C: its gate on the diode of its
# reference fed with the reference's current (a source's reference is a copy of its own stack; a
# mirror's is the source it mirrors), its output swept over its vds range. Prints the current at
# each of the sizer's points and the diode's abs(Vgs).
proc ::danis::sizeout::check_deck {name spec e refname refspec refe} {
    lassign [cells $name $e $refname $refe] cell refcell subckts p
    set s [expr {[string match p* [dict get $p device]] ? -1 : 1}]
    lassign [dict get $spec vds] lo hi
    set i [dict get $refspec current]
    set lines [list "* danis size --check: $name at its sizing conditions, its gate on the diode of $refname, tt, 27 C" \
        ".lib [::danis::char::library] tt" $subckts]
    if {$s > 0} {
        lappend lines "IIN 0 gi $i"
    } else {
        lappend lines "IIN gi 0 $i"
    }
    lappend lines "XI gi gi 0 0 $refcell" "VO o 0 [expr {$s * $lo}]" "VM o do 0" "XO do gi 0 0 $cell" \
        ".control" "set num_threads=1" "option gmin=1e-18" "option temp=27"
    set n $::danis::size::vds_points
    for {set k 0} {$k < $n} {incr k} {
        set v [expr {$lo + ($hi - $lo) * $k / ($n - 1.0)}]
        lappend lines "alter VO dc = [expr {$s * $v}]" "op" "let i = abs(i(vm))" "echo \"i$k = \$&i\""
    }
    lappend lines "let v = abs(v(gi))" "echo \"vgs = \$&v\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Mismatch decks of one sized source: samples mirrors of its stack fed from its reference's diode at
# the reference's current (tt with mismatch, 27 C, output at the top of its vds range), shared out
# over decks of at most per_deck mirrors. Each deck has a seed of its own, so that no two decks draw
# alike; the seeds are fixed (1, 2, ...). Returns the jobs; each prints r_k = Iout / Iin of mirror k.
proc ::danis::sizeout::mismatch_decks {name spec e refname refspec refe samples per_deck} {
    lassign [cells $name $e $refname $refe] cell refcell subckts p
    set s [expr {[string match p* [dict get $p device]] ? -1 : 1}]
    set i [dict get $refspec current]
    set jobs {}
    set k 0
    for {set deck 1} {$k < $samples} {incr deck} {
        set lines [list "* danis: $samples mismatch samples of $name, its gate on the diode of $refname,\
            deck $deck, tt with mismatch, 27 C" ".lib [::danis::char::library] tt_mm" $subckts \
            "VO o 0 [expr {$s * [lindex [dict get $spec vds] 1]}]"]
        set measures {}
        set expect {}
        for {set j 0} {$j < $per_deck && $k < $samples} {incr j} {
            incr k
            lappend lines [expr {$s > 0 ? "IIN_$k 0 gi_$k $i" : "IIN_$k gi_$k 0 $i"}] \
                "XI_$k gi_$k gi_$k 0 0 $refcell" "VM_$k o do_$k 0" "XO_$k do_$k gi_$k 0 0 $cell"
            lappend measures "let r = abs(i(vm_$k)) / $i" "echo \"r_$k = \$&r\""
            lappend expect r_$k
        }
        lappend lines ".control" "set num_threads=1" "option gmin=1e-18" "option temp=27" "op" \
            {*}$measures ".endc" ".end"
        lappend jobs [dict create name mismatch_${name}_$deck deck [join $lines \n]\n expect $expect seed $deck]
    }
    return $jobs
}

# Simulated sigma over the mean (%) of a sized source's Iout / Iin over samples mismatch samples
# (mismatch_decks), on workers; returns {sigma_pct mean samples}.
proc ::danis::sizeout::mismatch {results name samples per_deck workers} {
    set r [lsearch -inline -index 0 $results $name]
    lassign $r - spec e
    set jobs [mismatch_decks $name $spec $e {*}[reference_of $results $r] $samples $per_deck]
    set ratios {}
    foreach figures [::danis::spice::run_many $jobs -j $workers] job $jobs {
        foreach key [dict get $job expect] {
            lappend ratios [dict get $figures $key]
        }
    }
    return [list [::danis::char::sigma_over_mean_pct $ratios] [lindex [::danis::char::stats $ratios] 0] \
        [llength $ratios]]
}

# Simulate every source's check deck; returns rows {name figure predicted simulated err_pct}.
proc ::danis::sizeout::check {results workers} {
    set jobs {}
    foreach r $results {
        lassign $r name spec e
        set n $::danis::size::vds_points
        set expect [list vgs]
        for {set k 0} {$k < $n} {incr k} {lappend expect i$k}
        lappend jobs [dict create name check_$name deck [check_deck $name $spec $e {*}[reference_of $results $r]] \
            expect $expect]
    }
    set sims [::danis::spice::run_many $jobs -j $workers]
    set rows {}
    foreach r $results sim $sims {
        lassign $r name spec e
        set tt [dict get $e at {tt 27}]
        set target [dict get $spec current]
        set n $::danis::size::vds_points
        lassign [dict get $spec vds] lo hi
        set worst 0.0
        for {set k 0} {$k < $n} {incr k} {
            set worst [expr {max($worst, 100.0 * abs([dict get $sim i$k] - $target) / $target)}]
        }
        set rsim [expr {($hi - $lo) / ([dict get $sim i[expr {$n - 1}]] - [dict get $sim i0])}]
        foreach {figure pred got} [list \
            vgs [dict get $tt vgs] [dict get $sim vgs] \
            iout_lo [dict get $tt iout_lo] [dict get $sim i0] \
            iout_hi [dict get $tt iout_hi] [dict get $sim i[expr {$n - 1}]] \
            rout [dict get $tt rout] $rsim] {
            lappend rows [list $name $figure $pred $got [expr {100.0 * abs($got - $pred) / abs($pred)}]]
        }
    }
    return $rows
}

package provide danis::sizeout 0.1

# danis::pnpcard -- the emission coefficient of a kit PNP, read from the model file that ngspice loads.

package require danis::util
package require danis::spice
package require danis::pnp

namespace eval ::danis::pnpcard {
    namespace export path read nf dvbe error_pct post
    variable kq [expr {1.380649e-23 / 1.602176634e-19}]
}

# The model file of the kit's bipolar devices under the combined library that signoff loads.
proc ::danis::pnpcard::path {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [file join $root sky130A libs.tech combined continuous models_bjt.spice]
}

# The card of model (a kit subcircuit such as sky130_fd_pr__pnp_05v5_W0p68L0p68) in the file at
# file: a dict of nf, tnf1, tnf2 and tref. Each must be a plain number in the card; an expression
# (as nf = '1.000*dknfpp5x' of another device) is refused rather than guessed.
proc ::danis::pnpcard::read {model {file {}}} {
    if {$file eq ""} {
        set file [path]
    }
    set text [::danis::util::read_file $file]
    set start [string first "\n.subckt  $model " $text]
    if {$start < 0} {
        set start [string first "\n.subckt $model " $text]
    }
    if {$start < 0} {
        error "danis: no subcircuit $model in $file"
    }
    set stop [string first "\n.ends $model" $text $start]
    if {$stop < 0} {
        error "danis: the subcircuit $model in $file has no .ends"
    }
    set body [string range $text $start $stop]
    set card {}
    foreach key {nf tnf1 tnf2 tref} {
        set found [regexp -all -inline -nocase "(?:^|\[\\s+\])$key\\s*=\\s*('?\[^\\s'\]+'?)" $body]
        if {[llength $found] != 2} {
            error "danis: the card of $model in $file gives $key [expr {[llength $found] / 2}] times, not once"
        }
        set value [string trim [lindex $found 1] ']
        if {![string is double -strict $value]} {
            error "danis: the card of $model in $file gives $key as \"$value\", not a number"
        }
        dict set card $key $value
    }
    return $card
}

# The card's emission coefficient at temp (C): nf (1 + tnf1 dT + tnf2 dT^2), dT = temp - tref.
proc ::danis::pnpcard::nf {card temp} {
    set dt [expr {$temp - [dict get $card tref]}]
    return [expr {[dict get $card nf] * (1 + [dict get $card tnf1] * $dt + [dict get $card tnf2] * $dt * $dt)}]
}

# dVBE of a ratio of current densities at temp (C) by the card: NF(T) (kT/q) ln ratio, in V.
proc ::danis::pnpcard::dvbe {card temp ratio} {
    variable kq
    return [expr {[nf $card $temp] * $kq * ($temp + 273.15) * log($ratio)}]
}

# dVBE in mV against the card's NF(T) (kT/q) ln ratio, in %.
proc ::danis::pnpcard::error_pct {card temp ratio dvbe_mv} {
    set ideal [expr {1000 * [dvbe $card $temp $ratio]}]
    return [expr {100.0 * ($dvbe_mv - $ideal) / $ideal}]
}

# The dVBE bench's figure dvbe_card_err_pct from its run log: dvbe_mv and temp_c as the deck printed
# them, the ratio of the array's description (Q8's devices over Q1's) and the card of its device.
proc ::danis::pnpcard::post {log description} {
    set figures [::danis::spice::parse [::danis::util::read_file $log] $log {dvbe_mv temp_c}]
    set d [::danis::pnp::read $description]
    set ratio [expr {double([::danis::pnp::count $d 8]) / [::danis::pnp::count $d 1]}]
    set card [read [dict get [::danis::pnp::kitentry [dict get $d device]] model]]
    return [error_pct $card [dict get $figures temp_c] $ratio [dict get $figures dvbe_mv]]
}

package provide danis::pnpcard 0.1

# The release delay bench of bor18, a command that signoff runs at each corner, temperature and
# sample: the extracted block from its operating point at {vdd}, VDD down to 1.50 V in 1 us and held
# there under the trip (RSTN low, CMPO low, the timer discharged), then up to {vdd} in 1 us; delay_us
# is the time from the step's start to RSTN rising through VDD/2. RSTN is unloaded.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
source [file join $root designs bor18 benches released.tcl]

set low 1.5
set edge 1e-6
# the operating point at 1.50 V itself found RDY low at sf, -40 C and fs, 125 C
set fall 10e-6
set start 40e-6
# the run ends once RSTN is at 90 % of VDD, or at the latest 300 us after the step, past the row's 200 us
set span 300e-6
# the held state: the comparator and RSTN low, the timer discharged. RDY is not held to be high:
# 1.50 V lies under the reference's regulation, and RDY fell there at ss, 125 C on one netlist.
set checks {{xb.cmpo -0.1 0.3} {rstn -0.1 0.3} {xb.xo_vcap -0.1 0.1}}
set measures [list "meas tran t_rise when v(rstn)=v(half) rise=1 from=$start" \
    "let delay = (t_rise - $start) * 1e6" {echo "delay_us = $&delay"}]

proc build {nodesets mode} {
    set vdd $::env(SIGNOFF_VDD)
    set points [list 0 $vdd $::fall $vdd [expr {$::fall + $::edge}] $::low $::start $::low \
        [expr {$::start + $::edge}] $vdd]
    set before [list "stop when time > $::start when v(rstn) > [format %.4g [expr {0.9 * $vdd}]]"]
    return [released_deck "delay: VDD from $::low V to $vdd V" $nodesets [pwl $points] \
        [expr {$::start + $::span}] $before $::measures $::checks $::start $mode]
}

run_released delay build $checks {delay_us %.3f}

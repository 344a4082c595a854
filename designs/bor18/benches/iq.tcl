# The supply current bench of bor18, a command that signoff runs at each corner and temperature: the
# extracted block at VDD = {vdd} from its operating point, reset released, RSTN unloaded, the
# untrimmed code; iq_ua is the mean supply current over the last 10 us of 20.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
source [file join $root designs bor18 benches released.tcl]

set stop 20e-6
set measures {
    {meas tran supply avg i(vdd) from=10e-6 to=20e-6}
    {let iq = -supply * 1e6}
    {echo "iq_ua = $&iq"}
}

proc build {nodesets mode} {
    return [released_deck "iq: bor18 at $::env(SIGNOFF_VDD) V" $nodesets "" $::stop {} $::measures \
        $::released $::stop $mode]
}

run_released iq build $released {iq_ua %.4f}

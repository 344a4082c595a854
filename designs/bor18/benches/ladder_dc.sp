* bor18_ladder at DC: VTAP / VDD at every code, the switch closed and open, and RH / VDD
*
* tools/ladder_dc.tcl runs it from the project's root on the extracted ladder, with the corner and temperature in
* build/scratch/ladder/corner.spice:
*   signoff run signoff/bor18.toml --only pex
*   mkdir -p build/scratch/ladder
*   cp build/signoff/bor18/netlists/bor18_ladder.spice build/scratch/ladder/
*   printf '.lib %s tt\n.temp 27\n' $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice > build/scratch/ladder/corner.spice
*   ngspice -b designs/bor18/benches/ladder_dc.sp
* Prints a table at VDD = 1.8 V, a line a code: closed (VTAP / VDD with CMPO high, the hysteresis
* segment shorted: the falling trip's ratio), open (CMPO low) and rhfrac (RH / VDD, CMPO low).
.include build/scratch/ladder/corner.spice
.include build/scratch/ladder/bor18_ladder.spice
.option gmin=1e-18
XL vdd 0 trim0 trim1 trim2 trim3 cmpo vtap rh bor18_ladder
VDD vdd 0 1.8
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VCMPO cmpo 0 1.8

.control
set num_threads = 1
set numdgt = 9
let closed = vector(16)
let open = vector(16)
let rhfrac = vector(16)
foreach cmpo 1.8 0
  alter vcmpo dc = $cmpo
  let code = 0
  while code < 16
    let rest = code
    let bits = vector(4)
    let k = 0
    while k < 4
      let bits[k] = rest - 2 * floor(rest / 2)
      let rest = floor(rest / 2)
      let k = k + 1
    end
    let v0 = 1.8 * bits[0]
    let v1 = 1.8 * bits[1]
    let v2 = 1.8 * bits[2]
    let v3 = 1.8 * bits[3]
    alter vt0 dc = $&v0
    alter vt1 dc = $&v1
    alter vt2 dc = $&v2
    alter vt3 dc = $&v3
    op
    if $cmpo > 1
      let closed[code] = v(vtap) / v(vdd)
    else
      let open[code] = v(vtap) / v(vdd)
      let rhfrac[code] = v(rh) / v(vdd)
    end
    let code = code + 1
  end
end
print closed open rhfrac
.endc
.end

* Kit fact: temperature coefficient of the res_xhigh_po body in ngspice
*
* Circuit: sky130_fd_pr__res_xhigh_po_0p35, l = 10 um, from a 0.1 V source to 0 V, substrate at 0 V.
* Stimulus: the same 0.1 V at -40, 27 and 125 C.
* Measures: r_m40, r_27, r_125 = V / I at each temperature.
.lib @LIB@ tt
V1 a 0 0.1
XR a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10
.control
set num_threads=1
foreach t -40 27 125
  option temp=$t
  op
  let r = 0.1 / abs(i(v1))
  if $t < 0
    echo "r_m40 = $&r"
  else
    echo "r_$t = $&r"
  end
end
.endc
.end

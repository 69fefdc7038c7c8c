bias start-up from zero, enable after the supply and enable with the supply

* CASE 1: SUPPLY RAMP, THEN ENABLE AT 20 US
V1 vdda1 0 pwl(0 0 10u {vdd})
VENB1 enb1s 0 pwl(0 0 10u {vdd} 20u {vdd} 20.01u 0)
RENB1 enb1s enb1 1k
XPD1 vdda1 0 enb1 vddb1 vddc1 vpb1 vnb1 vsu1 vgp1 vgn1 vcp1 vtl1 vcmr1 outp1 outn1 alcove_pdsw
XB1 vddb1 vddc1 0 0 vpb1 vnb1 vsu1 vgp1 vgn1 vcp1 vtl1 vcmr1 alcove_bias
CL1P outp1 0 1p
CL1N outn1 0 1p

* CASE 2: SUPPLY RAMP WITH ENABLE ALREADY HIGH
V2 vdda2 0 pwl(0 0 10u {vdd})
RENB2 enb2 0 1k
XPD2 vdda2 0 enb2 vddb2 vddc2 vpb2 vnb2 vsu2 vgp2 vgn2 vcp2 vtl2 vcmr2 outp2 outn2 alcove_pdsw
XB2 vddb2 vddc2 0 0 vpb2 vnb2 vsu2 vgp2 vgn2 vcp2 vtl2 vcmr2 alcove_bias
CL2P outp2 0 1p
CL2N outn2 0 1p

.tran 10n 60u

.control
run
* reference current from the drop on the beta-multiplier resistor
meas tran src1 avg v(xb1.src) from=55u to=60u
meas tran src2 avg v(xb2.src) from=55u to=60u
let e1 = abs(v(xb1.src)/src1-1)
let e2 = abs(v(xb2.src)/src2-1)
* last time outside the 5% band
meas tran t1 when e1=0.05 fall=last
meas tran t2 when e2=0.05 fall=last
let start1 = (t1-20u)*1e6
let start2 = t2*1e6
echo "start_en_us = $&start1"
echo "start_ramp_us = $&start2"
let s = start1
if start2 > start1
  let s = start2
end
echo "start_us = $&s"
meas tran ibias avg i(v1) from=55u to=60u
let ib = -ibias*1e9
echo "ibias_na = $&ib"
let iref = src1/700k*1e9
echo "iref_na_est = $&iref"
meas tran vcmr avg v(vcmr1) from=55u to=60u
meas tran vgp avg v(vgp1) from=55u to=60u
meas tran vgn avg v(vgn1) from=55u to=60u
meas tran vcp avg v(vcp1) from=55u to=60u
meas tran vtl avg v(vtl1) from=55u to=60u
meas tran vsrc avg v(xb1.src) from=55u to=60u
.endc
.end

* ringamp settle bench: gain of 4 into 1 pF, one 0.4 V output step up and one down after two warm-up cycles
* Each cycle is 10 ns powered down, 15 ns power-on and auto-zero, 100 ns amplify. VIN steps 1 ns after
* AZ falls and returns to VCM 5 ns into the next auto-zero. The 25 ns are counted from the AZ edge.

.param tpd=10n taz=15n tamp=100n tcyc=125n tvin=1n tret=5n
.param vcm={vdd/2} dvin=0.1

VDD vdd 0 {vdd}
VSS vss 0 0
VCM vcm 0 {vcm}

* reference current: 0.6 V across a resistor of RDZ's type, mirrored into the IREF pin
VR06 r06 0 0.6
XRREF r06 rsense 0 sky130_fd_pr__res_xhigh_po W=0.35 L=16.3
VRSENSE rsense 0 0
VIRSUP irsup 0 {vdd}
FIREF irsup irefpin VRSENSE 1
VIREF irefpin iref 0

* phases
VEN en 0 pulse(0 {vdd} {tpd} 50p 50p {taz+tamp-50p} {tcyc})
VAZ az 0 pulse(0 {vdd} {tpd} 50p 50p {taz-50p} {tcyc})

* input: down 0.1 V in cycles 1 and 3 (output up), up 0.1 V in cycles 2 and 4
VIN vin 0 pwl(0 {vcm}
+ {1*tcyc-tamp+tvin} {vcm} {1*tcyc-tamp+tvin+50p} {vcm-dvin} {1*tcyc+tpd+tret} {vcm-dvin} {1*tcyc+tpd+tret+50p} {vcm}
+ {2*tcyc-tamp+tvin} {vcm} {2*tcyc-tamp+tvin+50p} {vcm+dvin} {2*tcyc+tpd+tret} {vcm+dvin} {2*tcyc+tpd+tret+50p} {vcm}
+ {3*tcyc-tamp+tvin} {vcm} {3*tcyc-tamp+tvin+50p} {vcm-dvin} {3*tcyc+tpd+tret} {vcm-dvin} {3*tcyc+tpd+tret+50p} {vcm}
+ {4*tcyc-tamp+tvin} {vcm} {4*tcyc-tamp+tvin+50p} {vcm+dvin})

XDUT vdd vss vin vout vcm iref en az ringamp
CL vout 0 1p

.option method=gear reltol=1e-4
.tran 0.1n 500n

.control
run

* measured cycles: amplify edges at 275 ns (up) and 400 ns (down)

* output at the edge and at 100 ns
meas tran vup0 find v(vout) at=275n
meas tran vup1 find v(vout) at=375n
meas tran vdn0 find v(vout) at=400n
meas tran vdn1 find v(vout) at=500n

* largest deviation from the final value, from 25 ns on
let devup = abs(v(vout) - vup1)
let devdn = abs(v(vout) - vdn1)
meas tran errup max devup from=300n to=375n
meas tran errdn max devdn from=425n to=500n

* last time the output is 0.1 % of 0.4 V away from its final value
meas tran lastup when devup=0.4m cross=last from=275n to=375n
meas tran lastdn when devdn=0.4m cross=last from=400n to=500n

* supply current: VDD plus the reference input
let isup = -i(VDD) + i(VIREF)
meas tran iampup avg isup from=275n to=300n
meas tran iampdn avg isup from=400n to=425n
meas tran iazup avg isup from=260n to=275n
meas tran iazdn avg isup from=385n to=400n
meas tran ipdup avg isup from=255n to=260n
meas tran ipddn avg isup from=380n to=385n

let error_up = 100*errup/0.4
let error_dn = 100*errdn/0.4
let step_up = abs(vup1 - vup0)
let step_dn = abs(vdn1 - vdn0)
let settle_up = 1e9*(lastup - 275n)
let settle_dn = 1e9*(lastdn - 400n)
let gain = ((vup1 - vup0) - (vdn1 - vdn0))/(8*0.1)
let gain_error = 100*abs(gain - 1)
let ok = (error_up le 0.1) and (error_dn le 0.1) and (abs(step_up - 0.4) le 0.02) and (abs(step_dn - 0.4) le 0.02)

echo "error_pct = $&error_up"
echo "error_pct = $&error_dn"
echo "step_v = $&step_up"
echo "step_v = $&step_dn"
echo "settle_ns = $&settle_up"
echo "settle_ns = $&settle_dn"
echo "gain_error_pct = $&gain_error"
let current_up = 1e6*iampup
let current_dn = 1e6*iampdn
let az_up = 1e6*iazup
let az_dn = 1e6*iazdn
let pd_up = 1e6*ipdup
let pd_dn = 1e6*ipddn
echo "current_ua = $&current_up"
echo "current_ua = $&current_dn"
echo "az_current_ua = $&az_up"
echo "az_current_ua = $&az_dn"
echo "pd_current_ua = $&pd_up"
echo "pd_current_ua = $&pd_dn"
echo "settled = $&ok"
.endc
.end

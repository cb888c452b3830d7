* ringamp wake bench: first conversion after 10 us of power-down, and VOUT held while powered down
* Two warm-up cycles, a 0.4 V step up that ends as EN falls at 375 ns, 10 us powered down with VIN
* unchanged, then 15 ns power-on and auto-zero and a 0.4 V step down 1 ns after AZ falls.

.param tpd=10n taz=15n tamp=100n tcyc=125n tvin=1n tret=5n tidle=10u
.param vcm={vdd/2} dvin=0.1
.param twake={3*tcyc+tidle}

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

* phases: three cycles, the long power-down, one more cycle
VEN en 0 pwl(0 0
+ {tpd} 0 {tpd+50p} {vdd} {tcyc} {vdd} {tcyc+50p} 0
+ {tcyc+tpd} 0 {tcyc+tpd+50p} {vdd} {2*tcyc} {vdd} {2*tcyc+50p} 0
+ {2*tcyc+tpd} 0 {2*tcyc+tpd+50p} {vdd} {3*tcyc} {vdd} {3*tcyc+50p} 0
+ {twake} 0 {twake+50p} {vdd})
VAZ az 0 pwl(0 0
+ {tpd} 0 {tpd+50p} {vdd} {tpd+taz} {vdd} {tpd+taz+50p} 0
+ {tcyc+tpd} 0 {tcyc+tpd+50p} {vdd} {tcyc+tpd+taz} {vdd} {tcyc+tpd+taz+50p} 0
+ {2*tcyc+tpd} 0 {2*tcyc+tpd+50p} {vdd} {2*tcyc+tpd+taz} {vdd} {2*tcyc+tpd+taz+50p} 0
+ {twake} 0 {twake+50p} {vdd} {twake+taz} {vdd} {twake+taz+50p} 0)

* input: down, up, down in the warm-up and held cycles, up after the wake
VIN vin 0 pwl(0 {vcm}
+ {1*tcyc-tamp+tvin} {vcm} {1*tcyc-tamp+tvin+50p} {vcm-dvin} {1*tcyc+tpd+tret} {vcm-dvin} {1*tcyc+tpd+tret+50p} {vcm}
+ {2*tcyc-tamp+tvin} {vcm} {2*tcyc-tamp+tvin+50p} {vcm+dvin} {2*tcyc+tpd+tret} {vcm+dvin} {2*tcyc+tpd+tret+50p} {vcm}
+ {3*tcyc-tamp+tvin} {vcm} {3*tcyc-tamp+tvin+50p} {vcm-dvin} {twake+tret} {vcm-dvin} {twake+tret+50p} {vcm}
+ {twake+taz+tvin} {vcm} {twake+taz+tvin+50p} {vcm+dvin})

XDUT vdd vss vin vout vcm iref en az ringamp
CL vout 0 1p

.option method=gear reltol=1e-4
.tran 0.1n 10.49u 0 1n

.control
run

* output held after EN falls at 375 ns
meas tran vheld find v(vout) at=374.9n
meas tran vafter find v(vout) at=475n
meas tran vidle find v(vout) at=10.374u

* first conversion after the wake, amplify edge at 10.39 us
meas tran vw0 find v(vout) at=10.39u
meas tran vw1 find v(vout) at=10.49u
let devw = abs(v(vout) - vw1)
meas tran errw max devw from=10.415u to=10.49u
let isup = -i(VDD) + i(VIREF)
meas tran ipdw avg isup from=10.3u to=10.375u

let error_w = 100*errw/0.4
let step_w = abs(vw1 - vw0)
let hold = 1e3*abs(vafter - vheld)
let idle_hold = 1e3*abs(vidle - vheld)
let pd_w = 1e6*ipdw
echo "error_pct = $&error_w"
echo "step_v = $&step_w"
echo "hold_mv = $&hold"
echo "idle_hold_mv = $&idle_hold"
echo "pd_current_ua = $&pd_w"
.endc
.end

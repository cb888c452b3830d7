* ringamp wake bench: the first conversion after long power-downs; written by ringsize/benches.py
* Warm-up and steady cycles as in the settle bench (40 ns of amplify), then each wake pair: VOUT
* held for the power-down length, and the conversion that follows. ringsize/measure.py reads
* wake.dat and prints the figures.
* warm-up: + - - - - - -
* measured: + 0 - - 0 +
* wake: 10u - 10u + 1m - 1m +

.param tstart=15n tpd=10n taz=15n tamp=40n tvin=1n tret=5n
.param tcyc={tpd+taz+tamp} vcm={vdd/2} dvin=0.1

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

.param tidle1=10u tidle2=1m
.param twake1={tstart+13*tcyc}
.param twake2={twake1+tidle1+taz+tamp}
.param twake3={twake2+tidle1+taz+tamp}
.param twake4={twake3+tidle2+taz+tamp}
.param twake5={twake4+tidle2+taz+tamp}

* phases: auto-zero from the DC point until tstart, then the cycles
VEN en 0 pwl(0 {vdd} {tstart} {vdd} {tstart+50p} 0
+ {tstart+0*tcyc+tpd} 0 {tstart+0*tcyc+tpd+50p} {vdd} {tstart+0*tcyc+tpd+taz+tamp} {vdd} {tstart+0*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+1*tcyc+tpd} 0 {tstart+1*tcyc+tpd+50p} {vdd} {tstart+1*tcyc+tpd+taz+tamp} {vdd} {tstart+1*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+2*tcyc+tpd} 0 {tstart+2*tcyc+tpd+50p} {vdd} {tstart+2*tcyc+tpd+taz+tamp} {vdd} {tstart+2*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+3*tcyc+tpd} 0 {tstart+3*tcyc+tpd+50p} {vdd} {tstart+3*tcyc+tpd+taz+tamp} {vdd} {tstart+3*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+4*tcyc+tpd} 0 {tstart+4*tcyc+tpd+50p} {vdd} {tstart+4*tcyc+tpd+taz+tamp} {vdd} {tstart+4*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+5*tcyc+tpd} 0 {tstart+5*tcyc+tpd+50p} {vdd} {tstart+5*tcyc+tpd+taz+tamp} {vdd} {tstart+5*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+6*tcyc+tpd} 0 {tstart+6*tcyc+tpd+50p} {vdd} {tstart+6*tcyc+tpd+taz+tamp} {vdd} {tstart+6*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+7*tcyc+tpd} 0 {tstart+7*tcyc+tpd+50p} {vdd} {tstart+7*tcyc+tpd+taz+tamp} {vdd} {tstart+7*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+8*tcyc+tpd} 0 {tstart+8*tcyc+tpd+50p} {vdd} {tstart+8*tcyc+tpd+taz+tamp} {vdd} {tstart+8*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+9*tcyc+tpd} 0 {tstart+9*tcyc+tpd+50p} {vdd} {tstart+9*tcyc+tpd+taz+tamp} {vdd} {tstart+9*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+10*tcyc+tpd} 0 {tstart+10*tcyc+tpd+50p} {vdd} {tstart+10*tcyc+tpd+taz+tamp} {vdd} {tstart+10*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+11*tcyc+tpd} 0 {tstart+11*tcyc+tpd+50p} {vdd} {tstart+11*tcyc+tpd+taz+tamp} {vdd} {tstart+11*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+12*tcyc+tpd} 0 {tstart+12*tcyc+tpd+50p} {vdd} {tstart+12*tcyc+tpd+taz+tamp} {vdd} {tstart+12*tcyc+tpd+taz+tamp+50p} 0
+ {twake1+tidle1} 0 {twake1+tidle1+50p} {vdd} {twake1+tidle1+taz+tamp} {vdd} {twake1+tidle1+taz+tamp+50p} 0
+ {twake2+tidle1} 0 {twake2+tidle1+50p} {vdd} {twake2+tidle1+taz+tamp} {vdd} {twake2+tidle1+taz+tamp+50p} 0
+ {twake3+tidle2} 0 {twake3+tidle2+50p} {vdd} {twake3+tidle2+taz+tamp} {vdd} {twake3+tidle2+taz+tamp+50p} 0
+ {twake4+tidle2} 0 {twake4+tidle2+50p} {vdd} {twake4+tidle2+taz+tamp} {vdd} {twake4+tidle2+taz+tamp+50p} 0)
VAZ az 0 pwl(0 {vdd} {tstart} {vdd} {tstart+50p} 0
+ {tstart+0*tcyc+tpd} 0 {tstart+0*tcyc+tpd+50p} {vdd} {tstart+0*tcyc+tpd+taz} {vdd} {tstart+0*tcyc+tpd+taz+50p} 0
+ {tstart+1*tcyc+tpd} 0 {tstart+1*tcyc+tpd+50p} {vdd} {tstart+1*tcyc+tpd+taz} {vdd} {tstart+1*tcyc+tpd+taz+50p} 0
+ {tstart+2*tcyc+tpd} 0 {tstart+2*tcyc+tpd+50p} {vdd} {tstart+2*tcyc+tpd+taz} {vdd} {tstart+2*tcyc+tpd+taz+50p} 0
+ {tstart+3*tcyc+tpd} 0 {tstart+3*tcyc+tpd+50p} {vdd} {tstart+3*tcyc+tpd+taz} {vdd} {tstart+3*tcyc+tpd+taz+50p} 0
+ {tstart+4*tcyc+tpd} 0 {tstart+4*tcyc+tpd+50p} {vdd} {tstart+4*tcyc+tpd+taz} {vdd} {tstart+4*tcyc+tpd+taz+50p} 0
+ {tstart+5*tcyc+tpd} 0 {tstart+5*tcyc+tpd+50p} {vdd} {tstart+5*tcyc+tpd+taz} {vdd} {tstart+5*tcyc+tpd+taz+50p} 0
+ {tstart+6*tcyc+tpd} 0 {tstart+6*tcyc+tpd+50p} {vdd} {tstart+6*tcyc+tpd+taz} {vdd} {tstart+6*tcyc+tpd+taz+50p} 0
+ {tstart+7*tcyc+tpd} 0 {tstart+7*tcyc+tpd+50p} {vdd} {tstart+7*tcyc+tpd+taz} {vdd} {tstart+7*tcyc+tpd+taz+50p} 0
+ {tstart+8*tcyc+tpd} 0 {tstart+8*tcyc+tpd+50p} {vdd} {tstart+8*tcyc+tpd+taz} {vdd} {tstart+8*tcyc+tpd+taz+50p} 0
+ {tstart+9*tcyc+tpd} 0 {tstart+9*tcyc+tpd+50p} {vdd} {tstart+9*tcyc+tpd+taz} {vdd} {tstart+9*tcyc+tpd+taz+50p} 0
+ {tstart+10*tcyc+tpd} 0 {tstart+10*tcyc+tpd+50p} {vdd} {tstart+10*tcyc+tpd+taz} {vdd} {tstart+10*tcyc+tpd+taz+50p} 0
+ {tstart+11*tcyc+tpd} 0 {tstart+11*tcyc+tpd+50p} {vdd} {tstart+11*tcyc+tpd+taz} {vdd} {tstart+11*tcyc+tpd+taz+50p} 0
+ {tstart+12*tcyc+tpd} 0 {tstart+12*tcyc+tpd+50p} {vdd} {tstart+12*tcyc+tpd+taz} {vdd} {tstart+12*tcyc+tpd+taz+50p} 0
+ {twake1+tidle1} 0 {twake1+tidle1+50p} {vdd} {twake1+tidle1+taz} {vdd} {twake1+tidle1+taz+50p} 0
+ {twake2+tidle1} 0 {twake2+tidle1+50p} {vdd} {twake2+tidle1+taz} {vdd} {twake2+tidle1+taz+50p} 0
+ {twake3+tidle2} 0 {twake3+tidle2+50p} {vdd} {twake3+tidle2+taz} {vdd} {twake3+tidle2+taz+50p} 0
+ {twake4+tidle2} 0 {twake4+tidle2+50p} {vdd} {twake4+tidle2+taz} {vdd} {twake4+tidle2+taz+50p} 0)

* input, one line a cycle with a step
VIN vin 0 pwl(0 {vcm}
+ {tstart+0*tcyc+tpd+taz+tvin} {vcm} {tstart+0*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {tstart+1*tcyc+tpd+tret} {vcm-dvin} {tstart+1*tcyc+tpd+tret+50p} {vcm}
+ {tstart+1*tcyc+tpd+taz+tvin} {vcm} {tstart+1*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {tstart+2*tcyc+tpd+tret} {vcm+dvin} {tstart+2*tcyc+tpd+tret+50p} {vcm}
+ {tstart+2*tcyc+tpd+taz+tvin} {vcm} {tstart+2*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {tstart+3*tcyc+tpd+tret} {vcm+dvin} {tstart+3*tcyc+tpd+tret+50p} {vcm}
+ {tstart+3*tcyc+tpd+taz+tvin} {vcm} {tstart+3*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {tstart+4*tcyc+tpd+tret} {vcm+dvin} {tstart+4*tcyc+tpd+tret+50p} {vcm}
+ {tstart+4*tcyc+tpd+taz+tvin} {vcm} {tstart+4*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {tstart+5*tcyc+tpd+tret} {vcm+dvin} {tstart+5*tcyc+tpd+tret+50p} {vcm}
+ {tstart+5*tcyc+tpd+taz+tvin} {vcm} {tstart+5*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {tstart+6*tcyc+tpd+tret} {vcm+dvin} {tstart+6*tcyc+tpd+tret+50p} {vcm}
+ {tstart+6*tcyc+tpd+taz+tvin} {vcm} {tstart+6*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {tstart+7*tcyc+tpd+tret} {vcm+dvin} {tstart+7*tcyc+tpd+tret+50p} {vcm}
+ {tstart+7*tcyc+tpd+taz+tvin} {vcm} {tstart+7*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {tstart+8*tcyc+tpd+tret} {vcm-dvin} {tstart+8*tcyc+tpd+tret+50p} {vcm}
+ {tstart+9*tcyc+tpd+taz+tvin} {vcm} {tstart+9*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {tstart+10*tcyc+tpd+tret} {vcm+dvin} {tstart+10*tcyc+tpd+tret+50p} {vcm}
+ {tstart+10*tcyc+tpd+taz+tvin} {vcm} {tstart+10*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {tstart+11*tcyc+tpd+tret} {vcm+dvin} {tstart+11*tcyc+tpd+tret+50p} {vcm}
+ {tstart+12*tcyc+tpd+taz+tvin} {vcm} {tstart+12*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {twake1+tidle1+tret} {vcm-dvin} {twake1+tidle1+tret+50p} {vcm}
+ {twake1+tidle1+taz+tvin} {vcm} {twake1+tidle1+taz+tvin+50p} {vcm+dvin} {twake2+tidle1+tret} {vcm+dvin} {twake2+tidle1+tret+50p} {vcm}
+ {twake2+tidle1+taz+tvin} {vcm} {twake2+tidle1+taz+tvin+50p} {vcm-dvin} {twake3+tidle2+tret} {vcm-dvin} {twake3+tidle2+tret+50p} {vcm}
+ {twake3+tidle2+taz+tvin} {vcm} {twake3+tidle2+taz+tvin+50p} {vcm+dvin} {twake4+tidle2+tret} {vcm+dvin} {twake4+tidle2+tret+50p} {vcm}
+ {twake4+tidle2+taz+tvin} {vcm} {twake4+tidle2+taz+tvin+50p} {vcm-dvin})

XDUT vdd vss vin vout vcm iref en az ringamp
CL vout 0 1p

.option method=gear reltol=1e-4 trtol=0.3 klu
.tran 0.1n {twake5+1n} 0 1u

.control
run
let isup = -i(VDD) + i(VIREF)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.dat v(vout) v(vin) v(az) v(en) isup
.endc
.end

* ringamp settle bench in periodic steady state, gain of 4 into 1 pF; written by ringsize/benches.py
* Each cycle is 500 ns powered down, 15 ns of power-on and auto-zero and 40 ns of amplify. The
* steps are output steps of 0.4 V, VIN moving 0.1 V the other way. ringsize/measure.py reads
* settle.dat and prints the figures.
* warm-up: + - - - - - -
* measured: + + + + + - - 0 + - + 0 -

.param tstart=15n tpd=500n taz=15n tamp=40n tvin=1n tret=5n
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
+ {tstart+13*tcyc+tpd} 0 {tstart+13*tcyc+tpd+50p} {vdd} {tstart+13*tcyc+tpd+taz+tamp} {vdd} {tstart+13*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+14*tcyc+tpd} 0 {tstart+14*tcyc+tpd+50p} {vdd} {tstart+14*tcyc+tpd+taz+tamp} {vdd} {tstart+14*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+15*tcyc+tpd} 0 {tstart+15*tcyc+tpd+50p} {vdd} {tstart+15*tcyc+tpd+taz+tamp} {vdd} {tstart+15*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+16*tcyc+tpd} 0 {tstart+16*tcyc+tpd+50p} {vdd} {tstart+16*tcyc+tpd+taz+tamp} {vdd} {tstart+16*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+17*tcyc+tpd} 0 {tstart+17*tcyc+tpd+50p} {vdd} {tstart+17*tcyc+tpd+taz+tamp} {vdd} {tstart+17*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+18*tcyc+tpd} 0 {tstart+18*tcyc+tpd+50p} {vdd} {tstart+18*tcyc+tpd+taz+tamp} {vdd} {tstart+18*tcyc+tpd+taz+tamp+50p} 0
+ {tstart+19*tcyc+tpd} 0 {tstart+19*tcyc+tpd+50p} {vdd} {tstart+19*tcyc+tpd+taz+tamp} {vdd} {tstart+19*tcyc+tpd+taz+tamp+50p} 0)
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
+ {tstart+13*tcyc+tpd} 0 {tstart+13*tcyc+tpd+50p} {vdd} {tstart+13*tcyc+tpd+taz} {vdd} {tstart+13*tcyc+tpd+taz+50p} 0
+ {tstart+14*tcyc+tpd} 0 {tstart+14*tcyc+tpd+50p} {vdd} {tstart+14*tcyc+tpd+taz} {vdd} {tstart+14*tcyc+tpd+taz+50p} 0
+ {tstart+15*tcyc+tpd} 0 {tstart+15*tcyc+tpd+50p} {vdd} {tstart+15*tcyc+tpd+taz} {vdd} {tstart+15*tcyc+tpd+taz+50p} 0
+ {tstart+16*tcyc+tpd} 0 {tstart+16*tcyc+tpd+50p} {vdd} {tstart+16*tcyc+tpd+taz} {vdd} {tstart+16*tcyc+tpd+taz+50p} 0
+ {tstart+17*tcyc+tpd} 0 {tstart+17*tcyc+tpd+50p} {vdd} {tstart+17*tcyc+tpd+taz} {vdd} {tstart+17*tcyc+tpd+taz+50p} 0
+ {tstart+18*tcyc+tpd} 0 {tstart+18*tcyc+tpd+50p} {vdd} {tstart+18*tcyc+tpd+taz} {vdd} {tstart+18*tcyc+tpd+taz+50p} 0
+ {tstart+19*tcyc+tpd} 0 {tstart+19*tcyc+tpd+50p} {vdd} {tstart+19*tcyc+tpd+taz} {vdd} {tstart+19*tcyc+tpd+taz+50p} 0)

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
+ {tstart+8*tcyc+tpd+taz+tvin} {vcm} {tstart+8*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {tstart+9*tcyc+tpd+tret} {vcm-dvin} {tstart+9*tcyc+tpd+tret+50p} {vcm}
+ {tstart+9*tcyc+tpd+taz+tvin} {vcm} {tstart+9*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {tstart+10*tcyc+tpd+tret} {vcm-dvin} {tstart+10*tcyc+tpd+tret+50p} {vcm}
+ {tstart+10*tcyc+tpd+taz+tvin} {vcm} {tstart+10*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {tstart+11*tcyc+tpd+tret} {vcm-dvin} {tstart+11*tcyc+tpd+tret+50p} {vcm}
+ {tstart+11*tcyc+tpd+taz+tvin} {vcm} {tstart+11*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {tstart+12*tcyc+tpd+tret} {vcm-dvin} {tstart+12*tcyc+tpd+tret+50p} {vcm}
+ {tstart+12*tcyc+tpd+taz+tvin} {vcm} {tstart+12*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {tstart+13*tcyc+tpd+tret} {vcm+dvin} {tstart+13*tcyc+tpd+tret+50p} {vcm}
+ {tstart+13*tcyc+tpd+taz+tvin} {vcm} {tstart+13*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {tstart+14*tcyc+tpd+tret} {vcm+dvin} {tstart+14*tcyc+tpd+tret+50p} {vcm}
+ {tstart+15*tcyc+tpd+taz+tvin} {vcm} {tstart+15*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {tstart+16*tcyc+tpd+tret} {vcm-dvin} {tstart+16*tcyc+tpd+tret+50p} {vcm}
+ {tstart+16*tcyc+tpd+taz+tvin} {vcm} {tstart+16*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {tstart+17*tcyc+tpd+tret} {vcm+dvin} {tstart+17*tcyc+tpd+tret+50p} {vcm}
+ {tstart+17*tcyc+tpd+taz+tvin} {vcm} {tstart+17*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {tstart+18*tcyc+tpd+tret} {vcm-dvin} {tstart+18*tcyc+tpd+tret+50p} {vcm}
+ {tstart+19*tcyc+tpd+taz+tvin} {vcm} {tstart+19*tcyc+tpd+taz+tvin+50p} {vcm+dvin})

XDUT vdd vss vin vout vcm iref en az ringamp
CL vout 0 1p

.option method=gear reltol=1e-4 klu
.tran 0.1n {tstart+20*tcyc+1n}

.control
run
let isup = -i(VDD) + i(VIREF)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata settle.dat v(vout) v(vin) v(az) v(en) isup
.endc
.end

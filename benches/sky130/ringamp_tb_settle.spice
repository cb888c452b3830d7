* ringamp settle bench in periodic steady state, gain of 4 into 1 pF; written by scripts/settle_bench.py
* Each cycle is 10 ns powered down, 15 ns of power-on and auto-zero and 40 ns of amplify. The
* steps are output steps of 0.4 V, VIN moving 0.1 V the other way. scripts/settle_measure.py reads
* settle.dat and prints the figures.
* warm-up: + - 0 + - 0 + - - - - - -
* measured: + + + + + - - 0 + - + 0 -

.param tpd=10n taz=15n tamp=40n tvin=1n tret=5n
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

* phases
VEN en 0 pulse(0 {vdd} {tpd} 50p 50p {taz+tamp-50p} {tcyc})
VAZ az 0 pulse(0 {vdd} {tpd} 50p 50p {taz-50p} {tcyc})

* input, one line a cycle with a step
VIN vin 0 pwl(0 {vcm}
+ {0*tcyc+tpd+taz+tvin} {vcm} {0*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {1*tcyc+tpd+tret} {vcm-dvin} {1*tcyc+tpd+tret+50p} {vcm}
+ {1*tcyc+tpd+taz+tvin} {vcm} {1*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {2*tcyc+tpd+tret} {vcm+dvin} {2*tcyc+tpd+tret+50p} {vcm}
+ {3*tcyc+tpd+taz+tvin} {vcm} {3*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {4*tcyc+tpd+tret} {vcm-dvin} {4*tcyc+tpd+tret+50p} {vcm}
+ {4*tcyc+tpd+taz+tvin} {vcm} {4*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {5*tcyc+tpd+tret} {vcm+dvin} {5*tcyc+tpd+tret+50p} {vcm}
+ {6*tcyc+tpd+taz+tvin} {vcm} {6*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {7*tcyc+tpd+tret} {vcm-dvin} {7*tcyc+tpd+tret+50p} {vcm}
+ {7*tcyc+tpd+taz+tvin} {vcm} {7*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {8*tcyc+tpd+tret} {vcm+dvin} {8*tcyc+tpd+tret+50p} {vcm}
+ {8*tcyc+tpd+taz+tvin} {vcm} {8*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {9*tcyc+tpd+tret} {vcm+dvin} {9*tcyc+tpd+tret+50p} {vcm}
+ {9*tcyc+tpd+taz+tvin} {vcm} {9*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {10*tcyc+tpd+tret} {vcm+dvin} {10*tcyc+tpd+tret+50p} {vcm}
+ {10*tcyc+tpd+taz+tvin} {vcm} {10*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {11*tcyc+tpd+tret} {vcm+dvin} {11*tcyc+tpd+tret+50p} {vcm}
+ {11*tcyc+tpd+taz+tvin} {vcm} {11*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {12*tcyc+tpd+tret} {vcm+dvin} {12*tcyc+tpd+tret+50p} {vcm}
+ {12*tcyc+tpd+taz+tvin} {vcm} {12*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {13*tcyc+tpd+tret} {vcm+dvin} {13*tcyc+tpd+tret+50p} {vcm}
+ {13*tcyc+tpd+taz+tvin} {vcm} {13*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {14*tcyc+tpd+tret} {vcm-dvin} {14*tcyc+tpd+tret+50p} {vcm}
+ {14*tcyc+tpd+taz+tvin} {vcm} {14*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {15*tcyc+tpd+tret} {vcm-dvin} {15*tcyc+tpd+tret+50p} {vcm}
+ {15*tcyc+tpd+taz+tvin} {vcm} {15*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {16*tcyc+tpd+tret} {vcm-dvin} {16*tcyc+tpd+tret+50p} {vcm}
+ {16*tcyc+tpd+taz+tvin} {vcm} {16*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {17*tcyc+tpd+tret} {vcm-dvin} {17*tcyc+tpd+tret+50p} {vcm}
+ {17*tcyc+tpd+taz+tvin} {vcm} {17*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {18*tcyc+tpd+tret} {vcm-dvin} {18*tcyc+tpd+tret+50p} {vcm}
+ {18*tcyc+tpd+taz+tvin} {vcm} {18*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {19*tcyc+tpd+tret} {vcm+dvin} {19*tcyc+tpd+tret+50p} {vcm}
+ {19*tcyc+tpd+taz+tvin} {vcm} {19*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {20*tcyc+tpd+tret} {vcm+dvin} {20*tcyc+tpd+tret+50p} {vcm}
+ {21*tcyc+tpd+taz+tvin} {vcm} {21*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {22*tcyc+tpd+tret} {vcm-dvin} {22*tcyc+tpd+tret+50p} {vcm}
+ {22*tcyc+tpd+taz+tvin} {vcm} {22*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {23*tcyc+tpd+tret} {vcm+dvin} {23*tcyc+tpd+tret+50p} {vcm}
+ {23*tcyc+tpd+taz+tvin} {vcm} {23*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {24*tcyc+tpd+tret} {vcm-dvin} {24*tcyc+tpd+tret+50p} {vcm}
+ {25*tcyc+tpd+taz+tvin} {vcm} {25*tcyc+tpd+taz+tvin+50p} {vcm+dvin})

XDUT vdd vss vin vout vcm iref en az ringamp
CL vout 0 1p

.option method=gear reltol=1e-4 klu
.tran 0.1n {26*tcyc+1n}

.control
run
let isup = -i(VDD) + i(VIREF)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata settle.dat v(vout) v(vin) v(az) v(en) isup
.endc
.end

* ringamp wake bench: the first conversion after long power-downs; written by scripts/settle_bench.py
* Warm-up and steady cycles as in the settle bench (40 ns of amplify), then each wake pair: VOUT
* held for the power-down length, and the conversion that follows. scripts/settle_measure.py reads
* wake.dat and prints the figures.
* warm-up: + - 0 + - 0 + - - - - - -
* measured: + 0 - - 0 +
* wake: 10u - 10u + 1m - 1m +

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

.param tidle1=10u tidle2=1m
.param twake1={19*tcyc}
.param twake2={twake1+tidle1+taz+tamp}
.param twake3={twake2+tidle1+taz+tamp}
.param twake4={twake3+tidle2+taz+tamp}
.param twake5={twake4+tidle2+taz+tamp}

* phases
VEN en 0 pwl(0 0
+ {0*tcyc+tpd} 0 {0*tcyc+tpd+50p} {vdd} {0*tcyc+tpd+taz+tamp} {vdd} {0*tcyc+tpd+taz+tamp+50p} 0
+ {1*tcyc+tpd} 0 {1*tcyc+tpd+50p} {vdd} {1*tcyc+tpd+taz+tamp} {vdd} {1*tcyc+tpd+taz+tamp+50p} 0
+ {2*tcyc+tpd} 0 {2*tcyc+tpd+50p} {vdd} {2*tcyc+tpd+taz+tamp} {vdd} {2*tcyc+tpd+taz+tamp+50p} 0
+ {3*tcyc+tpd} 0 {3*tcyc+tpd+50p} {vdd} {3*tcyc+tpd+taz+tamp} {vdd} {3*tcyc+tpd+taz+tamp+50p} 0
+ {4*tcyc+tpd} 0 {4*tcyc+tpd+50p} {vdd} {4*tcyc+tpd+taz+tamp} {vdd} {4*tcyc+tpd+taz+tamp+50p} 0
+ {5*tcyc+tpd} 0 {5*tcyc+tpd+50p} {vdd} {5*tcyc+tpd+taz+tamp} {vdd} {5*tcyc+tpd+taz+tamp+50p} 0
+ {6*tcyc+tpd} 0 {6*tcyc+tpd+50p} {vdd} {6*tcyc+tpd+taz+tamp} {vdd} {6*tcyc+tpd+taz+tamp+50p} 0
+ {7*tcyc+tpd} 0 {7*tcyc+tpd+50p} {vdd} {7*tcyc+tpd+taz+tamp} {vdd} {7*tcyc+tpd+taz+tamp+50p} 0
+ {8*tcyc+tpd} 0 {8*tcyc+tpd+50p} {vdd} {8*tcyc+tpd+taz+tamp} {vdd} {8*tcyc+tpd+taz+tamp+50p} 0
+ {9*tcyc+tpd} 0 {9*tcyc+tpd+50p} {vdd} {9*tcyc+tpd+taz+tamp} {vdd} {9*tcyc+tpd+taz+tamp+50p} 0
+ {10*tcyc+tpd} 0 {10*tcyc+tpd+50p} {vdd} {10*tcyc+tpd+taz+tamp} {vdd} {10*tcyc+tpd+taz+tamp+50p} 0
+ {11*tcyc+tpd} 0 {11*tcyc+tpd+50p} {vdd} {11*tcyc+tpd+taz+tamp} {vdd} {11*tcyc+tpd+taz+tamp+50p} 0
+ {12*tcyc+tpd} 0 {12*tcyc+tpd+50p} {vdd} {12*tcyc+tpd+taz+tamp} {vdd} {12*tcyc+tpd+taz+tamp+50p} 0
+ {13*tcyc+tpd} 0 {13*tcyc+tpd+50p} {vdd} {13*tcyc+tpd+taz+tamp} {vdd} {13*tcyc+tpd+taz+tamp+50p} 0
+ {14*tcyc+tpd} 0 {14*tcyc+tpd+50p} {vdd} {14*tcyc+tpd+taz+tamp} {vdd} {14*tcyc+tpd+taz+tamp+50p} 0
+ {15*tcyc+tpd} 0 {15*tcyc+tpd+50p} {vdd} {15*tcyc+tpd+taz+tamp} {vdd} {15*tcyc+tpd+taz+tamp+50p} 0
+ {16*tcyc+tpd} 0 {16*tcyc+tpd+50p} {vdd} {16*tcyc+tpd+taz+tamp} {vdd} {16*tcyc+tpd+taz+tamp+50p} 0
+ {17*tcyc+tpd} 0 {17*tcyc+tpd+50p} {vdd} {17*tcyc+tpd+taz+tamp} {vdd} {17*tcyc+tpd+taz+tamp+50p} 0
+ {18*tcyc+tpd} 0 {18*tcyc+tpd+50p} {vdd} {18*tcyc+tpd+taz+tamp} {vdd} {18*tcyc+tpd+taz+tamp+50p} 0
+ {twake1+tidle1} 0 {twake1+tidle1+50p} {vdd} {twake1+tidle1+taz+tamp} {vdd} {twake1+tidle1+taz+tamp+50p} 0
+ {twake2+tidle1} 0 {twake2+tidle1+50p} {vdd} {twake2+tidle1+taz+tamp} {vdd} {twake2+tidle1+taz+tamp+50p} 0
+ {twake3+tidle2} 0 {twake3+tidle2+50p} {vdd} {twake3+tidle2+taz+tamp} {vdd} {twake3+tidle2+taz+tamp+50p} 0
+ {twake4+tidle2} 0 {twake4+tidle2+50p} {vdd} {twake4+tidle2+taz+tamp} {vdd} {twake4+tidle2+taz+tamp+50p} 0)
VAZ az 0 pwl(0 0
+ {0*tcyc+tpd} 0 {0*tcyc+tpd+50p} {vdd} {0*tcyc+tpd+taz} {vdd} {0*tcyc+tpd+taz+50p} 0
+ {1*tcyc+tpd} 0 {1*tcyc+tpd+50p} {vdd} {1*tcyc+tpd+taz} {vdd} {1*tcyc+tpd+taz+50p} 0
+ {2*tcyc+tpd} 0 {2*tcyc+tpd+50p} {vdd} {2*tcyc+tpd+taz} {vdd} {2*tcyc+tpd+taz+50p} 0
+ {3*tcyc+tpd} 0 {3*tcyc+tpd+50p} {vdd} {3*tcyc+tpd+taz} {vdd} {3*tcyc+tpd+taz+50p} 0
+ {4*tcyc+tpd} 0 {4*tcyc+tpd+50p} {vdd} {4*tcyc+tpd+taz} {vdd} {4*tcyc+tpd+taz+50p} 0
+ {5*tcyc+tpd} 0 {5*tcyc+tpd+50p} {vdd} {5*tcyc+tpd+taz} {vdd} {5*tcyc+tpd+taz+50p} 0
+ {6*tcyc+tpd} 0 {6*tcyc+tpd+50p} {vdd} {6*tcyc+tpd+taz} {vdd} {6*tcyc+tpd+taz+50p} 0
+ {7*tcyc+tpd} 0 {7*tcyc+tpd+50p} {vdd} {7*tcyc+tpd+taz} {vdd} {7*tcyc+tpd+taz+50p} 0
+ {8*tcyc+tpd} 0 {8*tcyc+tpd+50p} {vdd} {8*tcyc+tpd+taz} {vdd} {8*tcyc+tpd+taz+50p} 0
+ {9*tcyc+tpd} 0 {9*tcyc+tpd+50p} {vdd} {9*tcyc+tpd+taz} {vdd} {9*tcyc+tpd+taz+50p} 0
+ {10*tcyc+tpd} 0 {10*tcyc+tpd+50p} {vdd} {10*tcyc+tpd+taz} {vdd} {10*tcyc+tpd+taz+50p} 0
+ {11*tcyc+tpd} 0 {11*tcyc+tpd+50p} {vdd} {11*tcyc+tpd+taz} {vdd} {11*tcyc+tpd+taz+50p} 0
+ {12*tcyc+tpd} 0 {12*tcyc+tpd+50p} {vdd} {12*tcyc+tpd+taz} {vdd} {12*tcyc+tpd+taz+50p} 0
+ {13*tcyc+tpd} 0 {13*tcyc+tpd+50p} {vdd} {13*tcyc+tpd+taz} {vdd} {13*tcyc+tpd+taz+50p} 0
+ {14*tcyc+tpd} 0 {14*tcyc+tpd+50p} {vdd} {14*tcyc+tpd+taz} {vdd} {14*tcyc+tpd+taz+50p} 0
+ {15*tcyc+tpd} 0 {15*tcyc+tpd+50p} {vdd} {15*tcyc+tpd+taz} {vdd} {15*tcyc+tpd+taz+50p} 0
+ {16*tcyc+tpd} 0 {16*tcyc+tpd+50p} {vdd} {16*tcyc+tpd+taz} {vdd} {16*tcyc+tpd+taz+50p} 0
+ {17*tcyc+tpd} 0 {17*tcyc+tpd+50p} {vdd} {17*tcyc+tpd+taz} {vdd} {17*tcyc+tpd+taz+50p} 0
+ {18*tcyc+tpd} 0 {18*tcyc+tpd+50p} {vdd} {18*tcyc+tpd+taz} {vdd} {18*tcyc+tpd+taz+50p} 0
+ {twake1+tidle1} 0 {twake1+tidle1+50p} {vdd} {twake1+tidle1+taz} {vdd} {twake1+tidle1+taz+50p} 0
+ {twake2+tidle1} 0 {twake2+tidle1+50p} {vdd} {twake2+tidle1+taz} {vdd} {twake2+tidle1+taz+50p} 0
+ {twake3+tidle2} 0 {twake3+tidle2+50p} {vdd} {twake3+tidle2+taz} {vdd} {twake3+tidle2+taz+50p} 0
+ {twake4+tidle2} 0 {twake4+tidle2+50p} {vdd} {twake4+tidle2+taz} {vdd} {twake4+tidle2+taz+50p} 0)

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
+ {15*tcyc+tpd+taz+tvin} {vcm} {15*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {16*tcyc+tpd+tret} {vcm+dvin} {16*tcyc+tpd+tret+50p} {vcm}
+ {16*tcyc+tpd+taz+tvin} {vcm} {16*tcyc+tpd+taz+tvin+50p} {vcm+dvin} {17*tcyc+tpd+tret} {vcm+dvin} {17*tcyc+tpd+tret+50p} {vcm}
+ {18*tcyc+tpd+taz+tvin} {vcm} {18*tcyc+tpd+taz+tvin+50p} {vcm-dvin} {twake1+tidle1+tret} {vcm-dvin} {twake1+tidle1+tret+50p} {vcm}
+ {twake1+tidle1+taz+tvin} {vcm} {twake1+tidle1+taz+tvin+50p} {vcm+dvin} {twake2+tidle1+tret} {vcm+dvin} {twake2+tidle1+tret+50p} {vcm}
+ {twake2+tidle1+taz+tvin} {vcm} {twake2+tidle1+taz+tvin+50p} {vcm-dvin} {twake3+tidle2+tret} {vcm-dvin} {twake3+tidle2+tret+50p} {vcm}
+ {twake3+tidle2+taz+tvin} {vcm} {twake3+tidle2+taz+tvin+50p} {vcm+dvin} {twake4+tidle2+tret} {vcm+dvin} {twake4+tidle2+tret+50p} {vcm}
+ {twake4+tidle2+taz+tvin} {vcm} {twake4+tidle2+taz+tvin+50p} {vcm-dvin})

XDUT vdd vss vin vout vcm iref en az ringamp
CL vout 0 1p

.option method=gear reltol=1e-4 klu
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

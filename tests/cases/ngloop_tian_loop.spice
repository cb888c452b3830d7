* one-way loop for the ngloop test of Tian's method: T = GM / (1/RA + s CA + 1/RB + s CB)
.param gm=5e-3 ra=2e4 ca=1e-12 rb=5e4 cb=0.3e-12
GA a 0 b 0 {gm}
RA a 0 {ra}
CA a 0 {ca}
RB b 0 {rb}
CB b 0 {cb}
VPROBE a b DC 0 AC 0
IPROBE 0 a DC 0 AC 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
alter vprobe acmag=1
ac dec 20 1e3 1e10
wrdata voltage.dat v(a) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1e3 1e10
wrdata current.dat v(a) i(vprobe)
.endc
.end

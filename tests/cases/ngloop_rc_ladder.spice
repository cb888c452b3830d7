* RC ladder for the ngloop fit test: four real poles, read from the R and C lines by the test
V1 in 0 DC 0 AC 1
R1 in n1 1e3
C1 n1 0 2e-12
R2 n1 n2 2.2e3
C2 n2 0 0.5e-12
R3 n2 n3 4.7e3
C3 n3 0 1e-12
R4 n3 n4 1e4
C4 n4 0 0.1e-12
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 40 1e3 1e11
wrdata ladder.dat v(n4)
.endc
.end

*-------------------------------------------------------------------------------
* wrdata.sp  RC decks that write the reader's test cases
*-------------------------------------------------------------------------------
* run: cd tests/cases && ngspice -b wrdata.sp
* low pass, pole at 1/(2 pi 1k 1p) = 159 MHz
vin   in   0    dc 0  ac 1  pulse(0 1 0.2n 0.1n 0.1n 1n 4n)
r1    in   out  1k
c1    out  0    1p

* differential Zt: 1 A into 10k || 0.1p, pole 159 MHz
iin   on   op   dc 0  ac 1
rf    op   on   10k
cf    op   on   0.1p
* dc paths
rcp   op   0    1meg
rcn   on   0    1meg

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 2n
wrdata tran.dat v(in) v(out)
ac dec 5 1e6 1e9
wrdata ac.dat v(out) mag(v(out)) v(in)
ac dec 10 1e7 1e9
wrdata zt.dat v(op)-v(on)
.endc
.end

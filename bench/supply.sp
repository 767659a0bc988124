*-------------------------------------------------------------------------------
* supply.sp  Supply tone referred to the input, dark and at the mean
*-------------------------------------------------------------------------------
* At the 5 uA mean the injector halves carry unequal currents, which the
* dark state would hide; the post script prints the worse of the two.

.include receiver.inc
.param vtone=50m

.control
set wr_singlescale
set wr_vecnames
op
ac lin 1 100meg 100meg
let ztd = v(xdut.op) - v(xdut.on)
wrdata zt.dat ztd

tran 10p 12n
wrdata supply_dark.dat v(xdut.op) v(xdut.on)

alterparam imean_ua = 5
reset
op
tran 10p 12n
wrdata supply_mean.dat v(xdut.op) v(xdut.on)
.endc
.end

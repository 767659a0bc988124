*-------------------------------------------------------------------------------
* ac.sp  Transimpedance, bandwidth and loop high-pass corner
*-------------------------------------------------------------------------------

.include receiver.inc
.param clk_on=0

.control
op
ac dec 40 1k 10g
let zt    = mag(v(xdut.op, xdut.on))
meas ac zt_ohm find zt at=10meg
let ztn   = zt/zt_ohm
let ztdb  = db(zt)
meas ac zt_dbohm find ztdb at=10meg
meas ac bw_hz when ztn=0.70711 fall=last
meas ac hp_hz when ztn=0.70711 rise=1
let bw_mhz = bw_hz/1e6
let hp_khz = hp_hz/1e3
print bw_mhz hp_khz
.endc
.end

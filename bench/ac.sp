*-------------------------------------------------------------------------------
* ac.sp  Transimpedance, bandwidth and loop high-pass corner
*-------------------------------------------------------------------------------
* The comparator loads the post-amplifier differently in precharge and in
* evaluation, so the bench runs with the clock held low and held high and
* keeps the worse of each figure.

.include receiver.inc
.param clk_on=0

.control
set wr_singlescale
set wr_vecnames

* pin levels for the datasheet
op
let inp_dc_v = v(inp)
let op_cm_v = 0.5*(v(xdut.op) + v(xdut.on))
print inp_dc_v op_cm_v

foreach hold 0 1
  alterparam clk_hold = $hold
  reset
  op
  ac dec 40 1k 10g
  let ztc   = v(xdut.op) - v(xdut.on)
  if $hold = 0
    wrdata zt_clk0.dat ztc
  else
    wrdata zt_clk1.dat ztc
  end
  let zt    = mag(ztc)
  meas ac zt_ohm find zt at=10meg
  let ztn   = zt/zt_ohm
  meas ac bw_hz when ztn=0.70711 fall=last
  meas ac hp_hz when ztn=0.70711 rise=1
  if $hold = 0
    set zt_low = "$&zt_ohm"
    set bw_low = "$&bw_hz"
    set hp_low = "$&hp_hz"
  else
    set zt_high = "$&zt_ohm"
    set bw_high = "$&bw_hz"
    set hp_high = "$&hp_hz"
  end
end

* worse of the two clock states
let zt_min = min($zt_low, $zt_high)
let bw_min = min($bw_low, $bw_high)
let hp_max = max($hp_low, $hp_high)
let zt_dbohm = 20*log10(zt_min)
let bw_mhz = bw_min/1e6
let hp_khz = hp_max/1e3
let bw_clk_low_mhz = $bw_low/1e6
let bw_clk_high_mhz = $bw_high/1e6
print zt_dbohm bw_mhz hp_khz bw_clk_low_mhz bw_clk_high_mhz
.endc
.end

*-------------------------------------------------------------------------------
* supply_sweep.sp  Supply tone against frequency, split and dummy
*-------------------------------------------------------------------------------
* Each arrangement is referred to the input by its own transimpedance, and
* the worse of the dark and 5 uA mean states is kept at every frequency.
* Vectors are read across plots by name ({$plot}.vector), because a plain
* name only reaches the current plot.

.include receiver.inc
.param clk_on=0

.control
set wr_singlescale
set wr_vecnames

foreach split 1 0
  foreach mean 0 5
    alterparam split = $split
    alterparam imean_ua = $mean
    reset
    op

    * transimpedance from the photocurrent
    ac dec 10 1meg 1g
    let zt = mag(v(xdut.op, xdut.on))
    set ztplot = $curplot

    * 25 mV peak on vdd alone
    * The reset of the next pass restores the photocurrent drive.
    alter @imp[acmag] = 0
    alter @imn[acmag] = 0
    alter @vdd[acmag] = 25m
    ac dec 10 1meg 1g
    let tone = 2e6*mag(v(xdut.op, xdut.on))/{$ztplot}.zt

    * worse of dark and mean
    if $mean = 0
      set darkplot = $curplot
    else
      let dark = {$darkplot}.tone
      let worst = (tone gt dark)*tone + (tone le dark)*dark
      if $split = 1
        set splitplot = $curplot
      else
        set dummyplot = $curplot
      end
    end
  end
end

* curves in uApp
let split = {$splitplot}.worst
let dummy = {$dummyplot}.worst
wrdata supply_sweep.dat split dummy

meas ac tone_split_pp_ua find split at=100meg
meas ac tone_dummy_pp_ua find dummy at=100meg
let split_gain_db = 20*log10(tone_dummy_pp_ua/tone_split_pp_ua)
print split_gain_db
.endc
.end

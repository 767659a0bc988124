*-------------------------------------------------------------------------------
* mean_range.sp  Largest mean photocurrent that the offset loop cancels
*-------------------------------------------------------------------------------
* The mean current is differential at the TIA inputs, so the loop's injectors
* must carry it. Operating points are stepped up the mean current; the range
* ends before the first point whose residual, referred to the input, moves
* more than 50 nA from the dark one.

.include receiver.inc
.param clk_on=0

.control
op
ac lin 1 10meg 10meg
let zt = mag(v(xdut.op, xdut.on))
set zt_ohm = "$&zt"

set dark = 0
set last = 0
set open = 1
foreach mean 0 5 10 15 20 25 30 40 50 60 70 80 100
  alterparam imean_ua = $mean
  reset
  op
  let ires = (v(xdut.op) - v(xdut.on))/$zt_ohm*1e6
  if $mean = 0
    set dark = "$&ires"
  end
  let moved = abs(ires - $dark)
  echo "mean_ua $mean residual_ua $&ires"
  if $open = 1
    if moved gt 0.05
      set open = 0
    else
      set last = $mean
    end
  end
end

* A range that reaches the last point is only known to be at least that.
let imean_max_ua = $last
echo "imean_max_ua = $&imean_max_ua"
quit
.endc
.end

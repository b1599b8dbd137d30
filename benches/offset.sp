dash-thermo slice offset trim search

.param tap_index = {tap}
.include $ROOT/benches/common/slice.spice

* TRIM SOURCE
vtrim vin_src vbase 0

.control
op
let vtap = v(tap)
alter vbase dc = $&vtap
save t tb

* BISECTION
* Each step runs three conversions at the trial input and reads the last, so the floating
* source nodes of the input pair start from their steady state as in the running converter.
* The search keeps its bounds in the const plot, which outlives every transient.
setplot const
let low = -50m
let high = 50m
let step = 0
while step < 11
  let middle = (low + high) / 2
  alter vtrim dc = $&middle
  tran 50p 26n
  meas tran level_t find v(t) at=26n
  meas tran level_tb find v(tb) at=26n
  set level_t = $&level_t
  set level_tb = $&level_tb
  destroy all
  setplot const
  if $level_t > $level_tb
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = (low + high) / 2 * 1e3
echo "offset_mv = $&offset"
.endc

.end

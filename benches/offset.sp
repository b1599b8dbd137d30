dash-thermo slice offset and hysteresis search

.param tap_index = {tap}
.include $ROOT/benches/common/slice.spice

* TRIM SOURCE
* Edges at 2, 12 and 22 ns: two conversions at the preset, then one at the
* trial input, which takes over at 16 ns. Every trial rewrites the pulse.
vtrim vin_src vbase pulse(0 0 16n 100p 100p 100n 200n)

.control
op
let vtap = v(tap)
alter vbase dc = $&vtap
save t tb

* SEARCH
* Stage 0 and 1 convert at both ends of the bracket, each after a preset at
* the other end, and widen it (twice at most) until the two decide
* differently. Stages 2 and 3 bisect with the preset below and above the
* bracket. Stage 4 is done, stage 5 found no bracket and prints nothing.
* The loop state lives in the const plot, which outlives every transient.
setplot const
let span = 50m
let widenings = 0
let stage = 0
let step = 0
let low = 0
let high = 0
let trip_below = 0
let trip_above = 0
let preset = 0
let trial = 0
while stage < 4
  if stage = 0
    let preset = span
    let trial = -span
  end
  if stage = 1
    let preset = -span
    let trial = span
  end
  if stage = 2
    let preset = -span
    let trial = (low + high) / 2
  end
  if stage = 3
    let preset = span
    let trial = (low + high) / 2
  end
  alter @vtrim[pulse] = [ $&preset $&trial 16n 100p 100p 100n 200n ]
  tran 50p 26n
  meas tran level_t find v(t) at=26n
  meas tran level_tb find v(tb) at=26n
  set level_t = $&level_t
  set level_tb = $&level_tb
  destroy all
  setplot const
  let high_decision = 0
  if $level_t > $level_tb
    let high_decision = 1
  end

  if stage = 0
    let stage = 1
    if high_decision = 1
      let stage = 6
    end
  else
    if stage = 1
      let stage = 2
      if high_decision = 0
        let stage = 6
      end
      let low = -span
      let high = span
      let step = 0
    else
      if high_decision = 1
        let high = trial
      else
        let low = trial
      end
      let step = step + 1
      if step = 11
        if stage = 2
          let trip_below = (low + high) / 2
          let low = -span
          let high = span
          let step = 0
          let stage = 3
        else
          let trip_above = (low + high) / 2
          let stage = 4
        end
      end
    end
  end

  * A bracket whose ends agree is widened and tried again.
  if stage = 6
    let widenings = widenings + 1
    let span = span * 2
    let stage = 0
    if widenings > 2
      let stage = 5
    end
  end
end

if stage = 4
  let offset = (trip_below + trip_above) / 2 * 1e3
  let hysteresis = (trip_below - trip_above) * 1e3
  let bracket = span * 1e3
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
  echo "bracket_mv = $&bracket"
else
  echo "offset: the slice decides alike at -$&span and +$&span V after three widenings, no figure"
end
.endc

.end

Encoder testbench, every thermometer word and near-Nyquist code jumps

.include $ROOT/spice/encoder.spice
.csparam supply = {vdd}

VDD vdd 0 {vdd}
VSS vss 0 0

xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15
+ b0 b1 b2 b3 vdd vss encoder

* LATCH OUTPUTS
* Each T and TB comes from an inverter of the SR latch's output strength
* (0.5 um nMOS, two 2 um pMOS in series taken as one 1 um device) on its
* own supply, driven by an ideal source with 100 ps edges. Every T also
* carries 10 fF for the test-logic input and its wire. The source
* waveforms are written in .control.
VLATCH vdd_latch 0 {vdd}
vt1 t1_src 0 pwl(0 0)
vt2 t2_src 0 pwl(0 0)
vt3 t3_src 0 pwl(0 0)
vt4 t4_src 0 pwl(0 0)
vt5 t5_src 0 pwl(0 0)
vt6 t6_src 0 pwl(0 0)
vt7 t7_src 0 pwl(0 0)
vt8 t8_src 0 pwl(0 0)
vt9 t9_src 0 pwl(0 0)
vt10 t10_src 0 pwl(0 0)
vt11 t11_src 0 pwl(0 0)
vt12 t12_src 0 pwl(0 0)
vt13 t13_src 0 pwl(0 0)
vt14 t14_src 0 pwl(0 0)
vt15 t15_src 0 pwl(0 0)
xpt1 t1 t1_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt1 t1 t1_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt2 t2 t2_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt2 t2 t2_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt3 t3 t3_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt3 t3 t3_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt4 t4 t4_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt4 t4 t4_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt5 t5 t5_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt5 t5 t5_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt6 t6 t6_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt6 t6 t6_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt7 t7 t7_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt7 t7 t7_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt8 t8 t8_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt8 t8 t8_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt9 t9 t9_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt9 t9 t9_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt10 t10 t10_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt10 t10 t10_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt11 t11 t11_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt11 t11 t11_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt12 t12 t12_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt12 t12 t12_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt13 t13 t13_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt13 t13 t13_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt14 t14 t14_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt14 t14 t14_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpt15 t15 t15_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnt15 t15 t15_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
ct1 t1 0 10f
ct2 t2 0 10f
ct3 t3 0 10f
ct4 t4 0 10f
ct5 t5 0 10f
ct6 t6 0 10f
ct7 t7 0 10f
ct8 t8 0 10f
ct9 t9 0 10f
ct10 t10 0 10f
ct11 t11 0 10f
ct12 t12 0 10f
ct13 t13 0 10f
ct14 t14 0 10f
ct15 t15 0 10f

vtb1 tb1_src 0 pwl(0 0)
vtb2 tb2_src 0 pwl(0 0)
vtb3 tb3_src 0 pwl(0 0)
vtb4 tb4_src 0 pwl(0 0)
vtb5 tb5_src 0 pwl(0 0)
vtb6 tb6_src 0 pwl(0 0)
vtb7 tb7_src 0 pwl(0 0)
vtb8 tb8_src 0 pwl(0 0)
vtb9 tb9_src 0 pwl(0 0)
vtb10 tb10_src 0 pwl(0 0)
vtb11 tb11_src 0 pwl(0 0)
vtb12 tb12_src 0 pwl(0 0)
vtb13 tb13_src 0 pwl(0 0)
vtb14 tb14_src 0 pwl(0 0)
vtb15 tb15_src 0 pwl(0 0)
xptb1 tb1 tb1_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb1 tb1 tb1_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb2 tb2 tb2_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb2 tb2 tb2_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb3 tb3 tb3_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb3 tb3 tb3_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb4 tb4 tb4_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb4 tb4 tb4_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb5 tb5 tb5_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb5 tb5 tb5_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb6 tb6 tb6_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb6 tb6 tb6_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb7 tb7 tb7_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb7 tb7 tb7_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb8 tb8 tb8_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb8 tb8 tb8_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb9 tb9 tb9_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb9 tb9 tb9_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb10 tb10 tb10_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb10 tb10 tb10_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb11 tb11 tb11_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb11 tb11 tb11_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb12 tb12 tb12_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb12 tb12 tb12_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb13 tb13 tb13_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb13 tb13 tb13_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb14 tb14 tb14_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb14 tb14 tb14_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xptb15 tb15 tb15_src vdd_latch vdd_latch sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xntb15 tb15 tb15_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* OUTPUT LOADS
* 10 fF for the test-logic input and its wire, 10 fF for the pin
cb0 b0 0 10f
cb1 b1 0 10f
cb2 b2 0 10f
cb3 b3 0 10f
cpin0 b0 0 10f
cpin1 b1 0 10f
cpin2 b2 0 10f
cpin3 b3 0 10f

.control
save t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 i(VDD)

* INPUT WORDS
* The first sixteen words visit every count with steps of 15 down to 1.
* The last 32 are a sine at 15/32 of the sample rate, about ten codes a
* sample, and set the power figure.
compose words values 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8 10 7 7 10 4 13 1 15 0 15 0 15 0 14 2 11 5 8 8 5 11 2 14 0 15 0 15 0 15 1 13 4
let period = 10n
let edge = 100p
let first_sine = 16
let count = length(words)
let points = 2 + 4*(count - 1)

let k = 1
while k le 15
  let wave = vector(points)
  let wave_bar = vector(points)
  let wave[0] = 0
  let wave[1] = supply*(words[0] ge k)
  let wave_bar[0] = 0
  let wave_bar[1] = supply - wave[1]
  let i = 1
  while i lt count
    let j = 4*i - 2
    let wave[j] = i*period
    let wave[j+1] = supply*(words[i-1] ge k)
    let wave[j+2] = i*period + edge
    let wave[j+3] = supply*(words[i] ge k)
    let wave_bar[j] = wave[j]
    let wave_bar[j+1] = supply - wave[j+1]
    let wave_bar[j+2] = wave[j+2]
    let wave_bar[j+3] = supply - wave[j+3]
    let i = i + 1
  end
  * the drivers invert, so the T source takes the TB waveform
  alter vt$&k pwl = wave_bar
  alter vtb$&k pwl = wave
  let k = k + 1
end

let stop = count*period
tran 5p $&stop 0 20p

* MID-SUPPLY CROSSINGS
* For every saved signal, keep the interpolated time of each crossing and a
* far-future time elsewhere, so that a window's first and last crossings are
* a vecmin and a vecmax.
let mid = supply/2
let n = length(time)
let time_left = time[0,n-2]
let time_right = time[1,n-1]
let index = vector(n)
foreach signal t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3
  let left = v($signal)[0,n-2]
  let right = v($signal)[1,n-1]
  let hit = ((left - mid)*(right - mid) le 0) and (left ne right)
  let crossing = time_left + (mid - left)*(time_right - time_left)/(right - left + (right eq left))
  let cross_{$signal} = hit*crossing + (1 - hit)*1
end

* CODE AND DELAY PER WORD
let errors = 0
let worst_delay = 0
let i = 0
while i lt count
  let sample_time = (i + 1)*period - 0.2n
  let sample = vecmax((time le sample_time)*index)
  let ones = 0
  foreach signal t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
    let ones = ones + (v($signal)[sample] gt mid)
  end
  let code = 0
  let weight = 1
  foreach signal b0 b1 b2 b3
    let code = code + weight*(v($signal)[sample] gt mid)
    let weight = 2*weight
  end
  if code ne ones
    let errors = errors + 1
    echo "word $&i: $&ones ones, code $&code"
  end

  if i gt 0
    let window_start = i*period
    let window_end = (i + 1)*period
    let t_first = 1
    foreach signal t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
      let inside = (cross_{$signal} ge window_start) and (cross_{$signal} lt window_end)
      let earliest = vecmin(inside*cross_{$signal} + (1 - inside)*1)
      if earliest lt t_first
        let t_first = earliest
      end
    end
    let b_last = 0
    foreach signal b0 b1 b2 b3
      let inside = (cross_{$signal} ge window_start) and (cross_{$signal} lt window_end)
      let latest = vecmax(inside*cross_{$signal})
      if latest gt b_last
        let b_last = latest
      end
    end
    if (b_last - t_first) gt worst_delay
      let worst_delay = b_last - t_first
    end
  end
  let i = i + 1
end

* SUPPLY POWER ON THE SINE
let sine_start = first_sine*period
let current_left = i(VDD)[0,n-2]
let current_right = i(VDD)[1,n-1]
let on_sine = time_left ge sine_start
let charge = mean(on_sine*(current_left + current_right)/2*(time_right - time_left))*(n - 1)
let power = -supply*charge/(stop - sine_start)*1e6
let delay = worst_delay*1e9

echo "code_errors = $&errors"
echo "delay_ns = $&delay"
echo "power_uw = $&power"
.endc

.end

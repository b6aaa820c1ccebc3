lewsaw switched against constant bias
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lewsaw_ring.spice
.csparam vddcs={vdd}
.csparam ictrl30cs={ictrl30}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vsource supply 0 {vdd}
iref gref 0 {ictrl30}
xsource supply gref src bench_source
vpin src ictrl 0
* the mode inverter has a supply of its own, so dvdd carries the IP alone
vmode mode 0 {vdd}
vsbn sbn 0 0
xsb sbn sb mode 0 bench_inverter

* the top cell's four blocks, each avdd through its own ammeter
vring avdd ring_avdd 0
vbias avdd bias_avdd 0
vdivider avdd divider_avdd 0
xbias bias_avdd 0 ictrl fgate fgate vref1 vbn vbp vbl lewsaw_bias
xvref divider_avdd 0 vref1 lewsaw_vref
xring ring_avdd dvdd 0 vbn vbp vbl vref1 sb swb2 swb5 lewsaw_ring
xout dvdd 0 swb2 swb5 out lewsaw_out
cload out 0 50f

.ic v(xring.ramp6)={0.85*vdd} v(xring.ramp1)={0.6*vdd}

.control
let half = vddcs / 2

* run 0 switched at ictrl30, runs 1 to 3 constant bias around it
compose scales values 1 0.94 1 1.06
compose modes values 0 1 1 1
let frequency = vector(4)
let current_avdd = vector(4)
let current_ring = vector(4)
let current_bias = vector(4)
let current_divider = vector(4)
let current_dvdd = vector(4)
let run = 0
while run < 4
  let request = ictrl30cs * scales[run]
  let level = vddcs * modes[run]
  alter iref dc = $&request
  alter vsbn dc = $&level

* window and step for a gain down to 0.9 MHz/uA, under the lowest corner's
  let period = 1 / (0.9e12 * request)
  let step = period / 300
  let finish = 8.5 * period
  tran $&step $&finish
  meas tran start when v(out)=$&half rise=2
  meas tran stop when v(out)=$&half rise=8
  meas tran avdd_current avg i(vavdd) from=$&start to=$&stop
  meas tran dvdd_current avg i(vdvdd) from=$&start to=$&stop
  meas tran ring_current avg i(vring) from=$&start to=$&stop
  meas tran bias_current avg i(vbias) from=$&start to=$&stop
  meas tran divider_current avg i(vdivider) from=$&start to=$&stop
  let frequency[run] = 6 / (stop - start)
  let current_avdd[run] = -avdd_current
  let current_dvdd[run] = -dvdd_current
  let current_ring[run] = ring_current
  let current_bias[run] = bias_current
  let current_divider[run] = divider_current
  let run = run + 1
end

let f_switched_mhz = frequency[0] / 1e6
let f_constant_mhz = frequency[2] / 1e6
let i_control_ua = ictrl30cs * 1e6
echo "switched bias: $&f_switched_mhz MHz at $&i_control_ua uA of control current"
echo "constant bias: $&f_constant_mhz MHz at the same control current"
let i_ring_switched_ua = current_ring[0] * 1e6
let i_bias_switched_ua = current_bias[0] * 1e6
let i_divider_switched_ua = current_divider[0] * 1e6
let i_dvdd_switched_ua = current_dvdd[0] * 1e6
echo "i_ring_switched_ua = $&i_ring_switched_ua"
echo "i_bias_switched_ua = $&i_bias_switched_ua"
echo "i_divider_switched_ua = $&i_divider_switched_ua"
echo "i_dvdd_switched_ua = $&i_dvdd_switched_ua"
let run = 1
while run < 4
  let i_run_ua = ictrl30cs * scales[run] * 1e6
  let f_run_mhz = frequency[run] / 1e6
  let ring_run_ua = current_ring[run] * 1e6
  let bias_run_ua = current_bias[run] * 1e6
  let divider_run_ua = current_divider[run] * 1e6
  let dvdd_run_ua = current_dvdd[run] * 1e6
  echo "constant bias run at $&i_run_ua uA: $&f_run_mhz MHz, ring $&ring_run_ua uA, bias $&bias_run_ua uA, divider $&divider_run_ua uA, dvdd $&dvdd_run_ua uA"
  let run = run + 1
end
let freq_diff_pct = 100 * abs(frequency[0] - frequency[2]) / frequency[2]
echo "freq_diff_pct = $&freq_diff_pct"

* constant-bias currents at the switched copy's frequency
let run = 1
let found = 0
while run < 3
  if frequency[run] <= frequency[0]
    if frequency[run + 1] >= frequency[0]
      let low = run
      let weight = (frequency[0] - frequency[run]) / (frequency[run + 1] - frequency[run])
      let found = 1
    end
  end
  let run = run + 1
end
if found = 1
  let high = low + 1
  let avdd_constant = current_avdd[low] + weight * (current_avdd[high] - current_avdd[low])
  let ring_constant = current_ring[low] + weight * (current_ring[high] - current_ring[low])
  let bias_constant = current_bias[low] + weight * (current_bias[high] - current_bias[low])
  let divider_constant = current_divider[low] + weight * (current_divider[high] - current_divider[low])
  let dvdd_constant = current_dvdd[low] + weight * (current_dvdd[high] - current_dvdd[low])
  let i_ring_constant_ua = ring_constant * 1e6
  let i_bias_constant_ua = bias_constant * 1e6
  let i_divider_constant_ua = divider_constant * 1e6
  let i_dvdd_constant_ua = dvdd_constant * 1e6
  echo "i_ring_constant_ua = $&i_ring_constant_ua"
  echo "i_bias_constant_ua = $&i_bias_constant_ua"
  echo "i_divider_constant_ua = $&i_divider_constant_ua"
  echo "i_dvdd_constant_ua = $&i_dvdd_constant_ua"

* the charge path is the ring's avdd alone
  let saving_pct = 100 * (ring_constant - current_ring[0]) / ring_constant
  let whole_avdd_saving_pct = 100 * (avdd_constant - current_avdd[0]) / avdd_constant
  let follower_extra_ua = (current_bias[0] - bias_constant) * 1e6
  let dvdd_extra_ua = (current_dvdd[0] - dvdd_constant) * 1e6
  echo "saving_pct = $&saving_pct"
  echo "whole_avdd_saving_pct = $&whole_avdd_saving_pct"
  echo "follower_extra_ua = $&follower_extra_ua"
  echo "dvdd_extra_ua = $&dvdd_extra_ua"
else
  echo "the switched frequency is outside the constant-bias bracket, no saving figure"
end
.endc
.end

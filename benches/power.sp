lewsaw power at 50 MHz
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lewsaw_ring.spice
.csparam vddcs={vdd}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vsource supply 0 {vdd}
iref gref 0 40u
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
* 32 to 52 uA brackets 50 MHz for gains from 1.0 to 1.5 MHz/uA
compose currents values 32u 42u 52u
let frequency = vector(3)
let power = vector(3)
let power_ring = vector(3)
let power_bias = vector(3)
let power_divider = vector(3)
let power_dvdd = vector(3)
let power_pin = vector(3)
let half = vddcs / 2
let run = 0
while run < 3
  let request = currents[run]
  alter iref dc = $&request

* window and step for a gain down to 0.9 MHz/uA, under the lowest corner's
  let period = 1 / (0.9e12 * request)
  let step = period / 300
  let finish = 6.5 * period
  tran $&step $&finish
  meas tran start when v(out)=$&half rise=2
  meas tran stop when v(out)=$&half rise=6
  meas tran avdd_current avg i(vavdd) from=$&start to=$&stop
  meas tran dvdd_current avg i(vdvdd) from=$&start to=$&stop
  meas tran pin_current avg i(vpin) from=$&start to=$&stop
  meas tran ring_current avg i(vring) from=$&start to=$&stop
  meas tran bias_current avg i(vbias) from=$&start to=$&stop
  meas tran divider_current avg i(vdivider) from=$&start to=$&stop
  let frequency[run] = 4 / (stop - start)

* avdd, dvdd and the control current, all counted at the supply
  let power[run] = vddcs * (pin_current - avdd_current - dvdd_current)
  let power_ring[run] = vddcs * ring_current
  let power_bias[run] = vddcs * bias_current
  let power_divider[run] = vddcs * divider_current
  let power_dvdd[run] = -vddcs * dvdd_current
  let power_pin[run] = vddcs * pin_current
  let f_run_mhz = frequency[run] / 1e6
  let i_run_ua = request * 1e6
  let p_run_mw = power[run] * 1e3
  echo "run at $&i_run_ua uA: $&f_run_mhz MHz, $&p_run_mw mW"
  let run = run + 1
end

* interpolate between the pair of currents that brackets 50 MHz
let run = 0
let found = 0
while run < 2
  if frequency[run] <= 50e6
    if frequency[run + 1] >= 50e6
      let low = run
      let weight = (50e6 - frequency[run]) / (frequency[run + 1] - frequency[run])
      let found = 1
    end
  end
  let run = run + 1
end
if found = 1
  let high = low + 1
  let p_mw = 1e3 * (power[low] + weight * (power[high] - power[low]))
  let p_ring_mw = 1e3 * (power_ring[low] + weight * (power_ring[high] - power_ring[low]))
  let p_bias_mw = 1e3 * (power_bias[low] + weight * (power_bias[high] - power_bias[low]))
  let p_divider_mw = 1e3 * (power_divider[low] + weight * (power_divider[high] - power_divider[low]))
  let p_dvdd_mw = 1e3 * (power_dvdd[low] + weight * (power_dvdd[high] - power_dvdd[low]))
  let p_pin_mw = 1e3 * (power_pin[low] + weight * (power_pin[high] - power_pin[low]))
  echo "p_mw = $&p_mw"
  echo "p_ring_mw = $&p_ring_mw"
  echo "p_bias_mw = $&p_bias_mw"
  echo "p_divider_mw = $&p_divider_mw"
  echo "p_dvdd_mw = $&p_dvdd_mw"
  echo "p_pin_mw = $&p_pin_mw"
else
  echo "50 MHz is outside the bracket, no power figure"
end
.endc
.end

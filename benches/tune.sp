lewsaw tuning curve
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lewsaw_ring.spice
.include $ROOT/spice/lewsaw.spice
.csparam vddcs={vdd}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vsource supply 0 {vdd}
iref gref 0 5u
xsource supply gref src bench_source
vpin src ictrl 0
vsbn sbn 0 0
xsb sbn sb dvdd 0 bench_inverter
xdut avdd dvdd 0 ictrl sb out lewsaw
cload out 0 50f

* one pulse, ramp 1 crossing vref1 with ramp 6 held high
.ic v(xdut.xring.ramp6)={0.85*vdd} v(xdut.xring.ramp1)={0.6*vdd}

.control
set wr_singlescale
set wr_vecnames
compose currents values 5u 10u 15u 20u 30u 40u 50u
let vpin_peak = 0
let run = 0
while run < length(currents)
  let ictrl = currents[run]
  alter iref dc = $&ictrl
* five periods for a gain down to 1 MHz/uA: up to one before the first edge of out,
* one for settling and three measured
* the step follows the period, about a two-hundredth of it at that gain
  let stop = 5 / (1e12 * ictrl)
  let step = stop / 1000
  tran $&step $&stop
  let ramp1 = v(xdut.xring.ramp1)
  let ramp2 = v(xdut.xring.ramp2)
  let ramp3 = v(xdut.xring.ramp3)
  let ramp4 = v(xdut.xring.ramp4)
  let ramp5 = v(xdut.xring.ramp5)
  let ramp6 = v(xdut.xring.ramp6)
  let vref1 = v(xdut.vref1)
  let ipin = i(vpin)
  let vpin = v(ictrl)
  let index = run + 1
  set index = "$&index"
  wrdata tune{$index}.txt ramp1 ramp2 ramp3 ramp4 ramp5 ramp6 vref1 out ipin vpin
  meas tran vpin_run max v(ictrl)
  if vpin_run > vpin_peak
    let vpin_peak = vpin_run
  end
  let run = run + 1
end
let pin_headroom = vddcs - vpin_peak
echo "pin_headroom_v = $&pin_headroom"
.endc
.end

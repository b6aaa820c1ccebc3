lewsaw stage step at 50 uA inside the ring
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lewsaw_ring.spice
.include $ROOT/spice/lewsaw.spice
.csparam vddcs={vdd}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vsource supply 0 {vdd}
iref gref 0 50u
xsource supply gref src bench_source
vpin src ictrl 0
vsbn sbn 0 0
xsb sbn sb dvdd 0 bench_inverter
xdut avdd dvdd 0 ictrl sb out lewsaw
cload out 0 50f

* one pulse, ramp 1 crossing vref1 with ramp 6 held high
.ic v(xdut.xring.ramp6)={0.85*vdd} v(xdut.xring.ramp1)={0.6*vdd}

.control
* five periods at a gain down to 0.8 MHz/uA, step a two-hundredth of the period
tran 0.1n 125n
let vref1 = v(xdut.vref1)
meas tran level avg vref1 from=10n to=125n

* each stage's step from its previous ramp's vref1 crossing to its own, over three laps after one
* f_hi_mhz is a sixth of the longest of the three steps as a frequency, once for every stage
let stage = 1
while stage <= 6
  let previous = (stage + 4) % 6 + 1
  set stage = "$&stage"
  set previous = "$&previous"
  let longest = 0
  let lap = 2
  while lap <= 4
    set lap = "$&lap"
    meas tran launch when v(xdut.xring.ramp{$previous})=level rise=$lap
    meas tran cross when v(xdut.xring.ramp{$stage})=level rise=1 td=launch
    let step = cross - launch
    if step > longest
      let longest = step
    end
    let lap = lap + 1
  end
  let f_hi_mhz = 1e-6 / (6 * longest)
  echo stage = $stage
  echo f_hi_mhz = $&f_hi_mhz
  let stage = stage + 1
end
.endc
.end

lewsaw supply sensitivity
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lewsaw_ring.spice
.include $ROOT/spice/lewsaw.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vsource supply 0 {vdd}
iref gref 0 {ictrl30}
xsource supply gref src bench_source
vpin src ictrl 0
vsbn sbn 0 0
xsb sbn sb dvdd 0 bench_inverter
xdut avdd dvdd 0 ictrl sb out lewsaw
cload out 0 50f

.ic v(xdut.xring.ramp6)={0.85*vdd} v(xdut.xring.ramp1)={0.6*vdd}
.csparam ictrl30cs={ictrl30}

.control
compose supplies values 1.62 1.8 1.98
let frequency = vector(3)
let run = 0
while run < 3
  let level = supplies[run]
  alter vavdd dc = $&level
  alter vdvdd dc = $&level
  alter vsource dc = $&level
  let half = level / 2

* the pin current is trimmed once to ictrl30 at each supply, so only the ring's own sensitivity is measured
  let reference = ictrl30cs
  let pass = 0
  while pass < 2
    alter iref dc = $&reference
* six periods and the start at a gain down to 0.9 MHz/uA, step a two-hundredth of a period
    tran 0.15n 320n
    meas tran start when v(out)=$&half rise=2
    meas tran stop when v(out)=$&half rise=6
    meas tran pin_current avg i(vpin) from=$&start to=$&stop
    let reference = reference * ictrl30cs / pin_current
    let pass = pass + 1
  end
  let frequency[run] = 4 / (stop - start)
  let error = 100 * (pin_current - ictrl30cs) / ictrl30cs
  let mhz = frequency[run] / 1e6
  echo "supply $&level V: f_mhz = $&mhz, pin current error $&error %"
  let run = run + 1
end
let shift = 100 * (maximum(frequency) - minimum(frequency)) / minimum(frequency)
echo "shift_pct = $&shift"
.endc
.end

lewsaw start-up after a supply ramp
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lewsaw_ring.spice
.include $ROOT/spice/lewsaw.spice

* 1 us supply ramp from zero
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {vdd})
vsource supply 0 pwl(0 0 1u {vdd})

iref gref 0 5u
xsource supply gref src bench_source
vpin src ictrl 0
vsbn sbn 0 0
xsb sbn sb dvdd 0 bench_inverter
xdut avdd dvdd 0 ictrl sb out lewsaw
cload out 0 50f

.control
set wr_singlescale
set wr_vecnames
compose currents values 5u 50u
let run = 0
while run < 2
  let ictrl = currents[run]
  alter iref dc = $&ictrl
* 26 periods after the ramp at a gain down to 1 MHz/uA, step a two-hundredth of a period
  let stop = 1u + 26 / (1e12 * ictrl)
  let step = 1 / (200e12 * ictrl)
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
  wrdata startup{$index}.txt ramp1 ramp2 ramp3 ramp4 ramp5 ramp6 vref1 out ipin vpin
  let run = run + 1
end
.endc
.end

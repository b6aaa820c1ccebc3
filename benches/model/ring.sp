lewsaw model reference ring at five control currents
.include header.spice
.include cells.spice
.include fixture.spice
.include top.spice
.include params.spice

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

* the default tolerance moves a lap by about 1 % at 5 uA, half the model's limit
.options reltol=1e-4

.control
save xdut.xring.ramp1 xdut.vref1 vpin#branch
let currents = vector(5)
let currents[0] = current_1
let currents[1] = current_2
let currents[2] = current_3
let currents[3] = current_4
let currents[4] = current_5
let run = 0
while run < length(currents)
  let ictrl = currents[run]
  alter iref dc = $&ictrl
* ramp 1 first passes vref1 within a step, but its second pass can come two laps in while the bias settles;
* the lap after that is measured, in 3.3 laps at 1 MHz/uA, a fifth under the lowest gain over the corners (ss_hot)
  let stop = 3.3 / (gain_low * ictrl)
  let step = stop / 600
  tran $&step $&stop
  meas tran level avg v(xdut.vref1) from=0 to=$&stop
  meas tran first when v(xdut.xring.ramp1)=level rise=2
  meas tran last when v(xdut.xring.ramp1)=level rise=3
  meas tran pin avg i(vpin) from=$&first to=$&last
  let frequency = 1 / (last - first)
  echo "ring_ua = $&pin"
  echo "ring_hz = $&frequency"
  let run = run + 1
end
.endc
.end

lewsaw start from a static or multi-pulse state
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lewsaw_ring.spice
.include $ROOT/spice/lewsaw.spice

* pattern 1 to 3: ramps {1,4}, {2,5} or {3,6} high; 4: all low; 5: all high; 6: two pulses
.param pattern=1
.param high1={(pattern==1 || pattern==5) ? vdd : 0}
.param high2={(pattern==2 || pattern==5) ? vdd : 0}
.param high3={(pattern==3 || pattern==5) ? vdd : 0}
.param high4={(pattern==1 || pattern==5) ? vdd : 0}
.param high5={(pattern==2 || pattern==5) ? vdd : 0}
.param high6={(pattern==3 || pattern==5) ? vdd : 0}
.param two={pattern==6 ? 1 : 0}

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

* two pulses three stages apart, each a ramp crossing vref1 behind a held one
.ic v(xdut.xring.ramp1)={high1 + two*0.6*vdd} v(xdut.xring.ramp2)={high2}
+ v(xdut.xring.ramp3)={high3 + two*0.85*vdd} v(xdut.xring.ramp4)={high4 + two*0.6*vdd}
+ v(xdut.xring.ramp5)={high5} v(xdut.xring.ramp6)={high6 + two*0.85*vdd}

.control
set wr_singlescale
set wr_vecnames
compose currents values 5u 50u
let run = 0
while run < 2
  let ictrl = currents[run]
  alter iref dc = $&ictrl
* 30 periods at a gain down to 1 MHz/uA, step a two-hundredth of a period
  let stop = 30 / (1e12 * ictrl)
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
  wrdata states{$index}.txt ramp1 ramp2 ramp3 ramp4 ramp5 ramp6 vref1 out ipin vpin
  let run = run + 1
end
.endc
.end

lewsaw function from power-up
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lewsaw_ring.spice
.include $ROOT/spice/lewsaw.spice
.csparam vddcs={vdd}

* supplies come up in 20 ns
vavdd avdd 0 pwl(0 0 20n {vdd})
vdvdd dvdd 0 pwl(0 0 20n {vdd})
vsource supply 0 pwl(0 0 20n {vdd})

iref gref 0 {ictrl30}
xsource supply gref src bench_source
vpin src ictrl 0
vsbn sbn 0 0
xsb sbn sb dvdd 0 bench_inverter
xdut avdd dvdd 0 ictrl sb out lewsaw
cload out 0 50f

.tran 0.15n 1.1u
.control
run
let ramp1 = v(xdut.xring.ramp1)
let ramp2 = v(xdut.xring.ramp2)
let ramp3 = v(xdut.xring.ramp3)
let ramp4 = v(xdut.xring.ramp4)
let ramp5 = v(xdut.xring.ramp5)
let ramp6 = v(xdut.xring.ramp6)
let vref1 = v(xdut.vref1)
let ipin = i(vpin)
let vpin = v(ictrl)
set wr_singlescale
set wr_vecnames
wrdata function.txt ramp1 ramp2 ramp3 ramp4 ramp5 ramp6 vref1 out ipin vpin
.endc
.end

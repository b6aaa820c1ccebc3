lewsaw model step of one stage at the ring's timing
.include header.spice
* the drawn stage with the ring's own ramp routing comes first
.include stage.spice
.include cells.spice
.include fixture.spice
.include params.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vsource supply 0 {vdd}
iref gref 0 {ictrl}
xsource supply gref src bench_source
vpin src ictrl 0
vsbn sbn 0 0
xsb sbn sb dvdd 0 bench_inverter
xbias avdd 0 ictrl fgate fgate vref1 vbn vbp vbl lewsaw_bias
xvref avdd 0 vref1 lewsaw_vref

* stage n starts at 5.3 steps; the previous lap sets its mirror's resting voltage
* prev is the ramp of stage n from the last pass, moved to cross vref1 there, and
* the ramp of stage n+3 follows the last estimate of the step and its slope
.param origin={5.3*step}
.include prev.spice
vthird third_source 0 pwl(0 0 {origin-3*step} 0 {origin-3*step+vdd/slope} {vdd}
+ {origin+(r-1)*step} {vdd} {origin+(r-1)*step+0.5n} 0)
rthird third_source third 1k

* stage n, its successor, stage n+2 that releases it, stage n+4 that it resets,
* and two more tails on vbn; no stage leaks, the model adds them
x0 avdd dvdd 0 vbn vbp vref1 sb before ramp2 ramp0 swb0 avdd avdd avdd lewsaw_stage
x1 avdd dvdd 0 vbn vbp vref1 sb ramp0 third ramp1 swb1 avdd avdd avdd lewsaw_stage
x2 avdd dvdd 0 vbn vbp vref1 sb ramp1 ramp4 ramp2 swb2 avdd avdd avdd lewsaw_stage
x3 avdd dvdd 0 vbn vbp vref1 sb 0 0 ramp3 swb3 avdd avdd avdd lewsaw_stage
x4 avdd dvdd 0 vbn vbp vref1 sb third ramp0 ramp4 swb4 avdd avdd avdd lewsaw_stage
x5 avdd dvdd 0 vbn vbp vref1 sb 0 0 ramp5 swb5 avdd avdd avdd lewsaw_stage

* extracted routing of the shared nets; the stage carries its own
cwvbn vbn 0 {wiring_vbn}
cwvbp vbp 0 {wiring_vbp}
cwvbl vbl 0 {wiring_vbl}
cwvref1 vref1 0 {wiring_vref1}

.ic v(ramp0)={vdd} v(ramp1)=0 v(ramp2)=0 v(ramp4)=0

* the default tolerance moves a lap by about 1 % at 5 uA, half the model's limit
.options reltol=1e-4

.control
save before ramp0 vref1 x0.dis vpin#branch
tran $&time_step $&stop_time
meas tran level avg v(vref1) from=$&settle to=$&stop_time
meas tran launch when v(before)=level rise=1 td=$&settle
meas tran cross when v(ramp0)=level rise=1 td=launch
meas tran below when v(ramp0)=$&lower rise=1 td=launch
meas tran above when v(ramp0)=$&upper rise=1 td=launch
meas tran sensed when v(ramp0)=$&vref2 rise=1 td=launch
meas tran released when v(x0.dis)=$&half fall=1 td=$&discharging
meas tran pin_a avg i(vpin) from=$&settle to=$&stop_time
wrdata ramp.txt v(ramp0)
let window = cross - launch
let free = launch - released
let sense_delay = sensed - launch
let slope_v_s = (upper - lower) / (above - below)
echo "step_s = $&window"
echo "cross_s = $&cross"
echo "slope_v_s = $&slope_v_s"
echo "vref1_v = $&level"
echo "rest_s = $&free"
echo "sense_s = $&sense_delay"
echo "pin_a = $&pin_a"
.endc
.end

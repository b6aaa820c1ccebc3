lewsaw model charge current, leak and thresholds at dc
.include header.spice
* the schematic stage comes first, so its devices keep their names
.include schematic.spice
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

* charging stage, its ramp held at half of vref1 and its pair fully steered
xcharge avdd dvdd 0 vbn vbp vref1 sb avdd 0 held swb_charge avdd avdd avdd lewsaw_stage
ehalf half 0 vref1 0 0.5
vcharge half held 0

* resting stage with the four leak units of stage 1, its pair steered away
xleak avdd dvdd 0 vbn vbp vref1 sb 0 0 rest swb_leak vbl vbl vbl lewsaw_stage
ehalfleak halfleak 0 vref1 0 0.5
vleak halfleak rest 0

* sense inverter driven alone for vref2
xsense avdd dvdd 0 vbn vbp vref1 sb 0 sense quiet swb_sense avdd avdd avdd lewsaw_stage
vsense sense 0 0
vquiet quiet 0 0

.control
save vpin#branch vcharge#branch vleak#branch vref1 @m.xcharge.xmt.msky130_fd_pr__nfet_01v8_lvt[id]
dc iref $&current_start $&current_stop $&current_step
wrdata charge.txt i(vpin) i(vcharge) i(vleak) v(vref1) @m.xcharge.xmt.msky130_fd_pr__nfet_01v8_lvt[id]

save swb_sense
* 10 mV steps, between which meas interpolates: vref2 moves 6 uV from a 1 mV sweep at tt
dc vsense 0 $&vdd_sweep 10m
meas dc vref2 when v(swb_sense)=$&half_supply fall=1
echo "vref2_v = $&vref2"
.endc
.end

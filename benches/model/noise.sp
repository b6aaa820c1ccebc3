lewsaw model charge current noise of one steered stage
.include header.spice
* the schematic stage comes first, so its devices keep their names
.include schematic.spice
.include cells.spice
.include fixture.spice
.include params.spice

* klu gives wrong .noise results, so the sparse solver is forced whatever the header selects
.options sparse

* supplies and control current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vsource supply 0 {vdd}
iref gref 0 dc {ictrl} ac 1
xsource supply gref src bench_source
vpin src ictrl 0

* bias and reference, wired as in the top level
xbias avdd 0 ictrl fgate fgate vref1 vbn vbp vbl lewsaw_bias
xvref avdd 0 vref1 lewsaw_vref

* stage held in its charge step
* a held previous ramp rests near avdd, so prev is tied there and the pair is steered
* the ramp is pinned at half of vref1 and its current is read through vsense
vprev prev 0 {vdd}
x1 avdd dvdd 0 vbn vbp vref1 dvdd prev 0 ramp swb avdd avdd avdd lewsaw_stage
vhold hold 0 {0.3125*vdd}
vsense ramp hold 0

* charge current as a voltage, 1 V per A
hsense charge 0 vsense 1

.control
op
let charge_current = i(vsense)
let steered_share = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] / @m.x1.xmt.msky130_fd_pr__nfet_01v8_lvt[id]
echo "charge_current_a = $&charge_current"
echo "steered_share = $&steered_share"
echo "charge_current $&charge_current" > operating.txt
echo "steered_share $&steered_share" >> operating.txt

* one summary point keeps the per-device spectra
noise v(charge) iref dec 10 1k 1g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata contributions.txt all
.endc
.end

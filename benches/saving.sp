lewsaw switched against constant bias
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lewsaw_ring.spice
.include $ROOT/spice/lewsaw.spice
.csparam vddcs={vdd}
.csparam ictrl30cs={ictrl30}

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

.control
let half = vddcs / 2

* run 0 switched at ictrl30, runs 1 to 3 constant bias around it
compose scales values 1 0.94 1 1.06
compose modes values 0 1 1 1
let frequency = vector(4)
let current = vector(4)
let run = 0
while run < 4
  let ictrl = ictrl30cs * scales[run]
  let sbn = vddcs * modes[run]
  alter iref dc = $&ictrl
  alter vsbn dc = $&sbn
  tran 0.15n 500n
  meas tran start when v(out)=$&half rise=2
  meas tran stop when v(out)=$&half rise=8
  meas tran avdd_current avg i(vavdd) from=$&start to=$&stop
  let frequency[run] = 6 / (stop - start)
  let current[run] = -avdd_current
  let run = run + 1
end

let f_switched_mhz = frequency[0] / 1e6
let f_constant_mhz = frequency[2] / 1e6
let i_switched_ua = current[0] * 1e6
let i_control_ua = ictrl30cs * 1e6
echo "switched bias: $&f_switched_mhz MHz with $&i_switched_ua uA from avdd at $&i_control_ua uA of control current"
echo "constant bias: $&f_constant_mhz MHz at the same control current"
let run = 1
while run < 4
  let i_control_ua = ictrl30cs * scales[run] * 1e6
  let f_run_mhz = frequency[run] / 1e6
  let i_run_ua = current[run] * 1e6
  echo "constant bias run: $&f_run_mhz MHz with $&i_run_ua uA from avdd at $&i_control_ua uA of control current"
  let run = run + 1
end
let freq_diff_pct = 100 * abs(frequency[0] - frequency[2]) / frequency[2]
echo "freq_diff_pct = $&freq_diff_pct"

* constant-bias avdd current at the switched copy's frequency
let run = 1
let found = 0
while run < 3
  if frequency[run] <= frequency[0]
    if frequency[run + 1] >= frequency[0]
      let weight = (frequency[0] - frequency[run]) / (frequency[run + 1] - frequency[run])
      let constant = current[run] + weight * (current[run + 1] - current[run])
      let found = 1
    end
  end
  let run = run + 1
end
if found = 1
  let i_constant_ua = constant * 1e6
  echo "constant-bias avdd current at that frequency $&i_constant_ua uA"
  let saving_pct = 100 * (constant - current[0]) / constant
  echo "saving_pct = $&saving_pct"
else
  echo "the switched frequency is outside the constant-bias bracket, no saving figure"
end
.endc
.end

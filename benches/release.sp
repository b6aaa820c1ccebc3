lewsaw release of the switched tail at the top of the range
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/lewsaw_ring.spice
.param itop=50u
* periods at the lowest corner gain, about 0.9 MHz/uA
* the first lap settles and one is measured, because a second lap repeats the first within a few picoseconds;
* the half period at the end lets the last window close
.param period={1 / (0.9e12 * itop)}
.csparam vddcs={vdd}
.csparam period={period}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vsource supply 0 {vdd}
iref gref 0 {itop}
xsource supply gref src bench_source
vpin src ictrl 0
vsbn sbn 0 0
xsb sbn sb dvdd 0 bench_inverter
* the top cell's four blocks at deck level, so the tail gates inside the drawn ring can be probed
xbias avdd 0 ictrl fgate fgate vref1 vbn vbp vbl lewsaw_bias
xvref avdd 0 vref1 lewsaw_vref
xring avdd dvdd 0 vbn vbp vbl vref1 sb swb2 swb5 lewsaw_ring
xout dvdd 0 swb2 swb5 out lewsaw_out
cload out 0 50f

* spare stage for the sense threshold
* its sense input climbs slowly over the run, so the inverter switches at its dc threshold to within a millivolt;
* tail, mirror and leaks are off
vsweep sweep 0 pwl(0 0 {3.5 * period} {vdd})
xprobe avdd dvdd 0 0 avdd 0 dvdd 0 sweep probe_ramp probe_swb avdd avdd avdd lewsaw_stage

* one pulse, ramp 1 crossing vref1 with ramp 6 held high
.ic v(xring.ramp6)={0.85*vdd} v(xring.ramp1)={0.6*vdd}

.control
save v(xring.ramp1) v(xring.ramp2) v(xring.ramp3) v(xring.ramp4) v(xring.ramp5) v(xring.ramp6)
save v(xring.x1.tg) v(xring.x2.tg) v(xring.x3.tg) v(xring.x4.tg) v(xring.x5.tg) v(xring.x6.tg)
save v(vbn) v(vref1) v(sweep) v(probe_swb)

let stop = 3.5 * period
let step = period / 400
tran $&step $&stop

* sense threshold
let half = vddcs / 2
let vref2 = -1
meas tran vref2 find v(sweep) when v(probe_swb)=$&half fall=1
if vref2 < 0
  echo Error: the spare sense inverter never switched
  quit 1
end

* settling lap
let vref1 = v(vref1)
let vbn = v(vbn)
let tg1 = v(xring.x1.tg)
let tg2 = v(xring.x2.tg)
let tg3 = v(xring.x3.tg)
let tg4 = v(xring.x4.tg)
let tg5 = v(xring.x5.tg)
let tg6 = v(xring.x6.tg)
let above1 = v(xring.ramp1) - vref1
let settle = -1
meas tran settle when above1=0 rise=2
if settle < 0
  echo Error: ramp 1 never came round again
  quit 1
end
let vref1_mean = -1
meas tran vref1_mean avg vref1 from=$&settle to=$&stop
let r = vref2 / vref1_mean

* release against window, each stage once
* stage n is released once ramp n+4 passes vref2 and must be back on vbn before ramp n-1 passes vref1;
* vbn is taken as it stands when the chain starts, before this stage's own recharge dips it
let release_worst = -1
let window_worst = -1
let share_worst = -1
let stage = 1
while stage <= 6
  let late = (stage + 3) % 6 + 1
  let early = (stage + 4) % 6 + 1
  set stage = "$&stage"
  set late = "$&late"
  set early = "$&early"
  let sense = v(xring.ramp{$late}) - vref2
  let start = v(xring.ramp{$early}) - vref1
  let gate = tg{$stage}
  let chain = -1
  meas tran chain when sense=0 rise=1 td=$&settle
  if chain < 0
    echo Error: ramp $late did not pass vref2
    quit 1
  end
  let vbn_rest = -1
  meas tran vbn_rest find vbn at=$&chain
  let settled = gate - 0.99 * vbn_rest
  let ready = -1
  let steer = -1
  meas tran ready when settled=0 rise=1 td=$&chain
  meas tran steer when start=0 rise=1 td=$&chain
  if ready < 0
    echo Error: the tail gate of stage $stage never reached vbn
    quit 1
  end
  if steer < 0
    echo Error: ramp $early did not pass vref1 after the release of stage $stage
    quit 1
  end
  let release = ready - chain
  let window = steer - chain
  let share = release / window
  if share > share_worst
    let share_worst = share
    let release_worst = release
    let window_worst = window
  end
  let stage = stage + 1
end

let release_ns = release_worst * 1e9
let window_ns = window_worst * 1e9
let release_share_pct = 100 * share_worst
echo "vref2_v = $&vref2"
echo "r = $&r"
echo "release_ns = $&release_ns"
echo "window_ns = $&window_ns"
echo "release_share_pct = $&release_share_pct"
.endc
.end

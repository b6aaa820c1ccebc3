lewsaw bias block with six tail replicas
.include $ROOT/benches/fixture.spice
.csparam vddcs={vdd}

* supplies and control current
vavdd avdd 0 {vdd}
vsource supply 0 {vdd}
iref gref 0 50u
xsource supply gref src bench_source
vpin src ictrl 0

* loop probe
* the series source keeps the dc loop closed, and the shunt source adds the current injection
vprobe fgate drive dc 0 ac 0
iprobe 0 fgate dc 0 ac 0

xdut avdd 0 ictrl drive fgate vref1 vbn vbp vbl lewsaw_bias
xvref avdd 0 vref1 lewsaw_vref

* five tails on a held drain
vdrain drain 0 0.4
xt1 drain tg 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt2 drain vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt3 drain vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt4 drain vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xt5 drain vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwvbn vbn 0 15f

* sixth tail under a replica of the pair and the cascoded 1:1 mirror
* prev sweeps the charge from vref1 to avdd - 0.2 V, and its mean stands in for the time average of a linear ramp
xt6 pair vbn tsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vt6 tsrc 0 0
vm1 mirror m1drain 0
xm1 m1drain prev pair 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xm2 avdd vref1 pair 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xmpd inner mirror avdd avdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmcd mirror vbp inner avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmpo outer mirror avdd avdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmco ramp vbp outer avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
vprev prev 0 0
vramp ramp 0 0

* switch of the first tail gate
* held at 0 V from 5 ns for 3.8 ns, a third of an 87 MHz period, and released at 8.85 ns
xpassn vbn en tg 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull tg pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwtg tg 0 2f
ven en 0 pulse({vdd} 0 5n 50p 50p 3.8n 1)
vpd pd 0 pulse(0 {vdd} 5n 50p 50p 3.8n 1)

* leak unit
* drain at 0.4 V, midway up the escape ramp from 0 V to vref2
vleak leakd 0 0.4
xleak leakd vbl avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set units=degrees

foreach cur 5e-6 50e-6
  alter iref dc=$cur

  * operating point
  alter vdrain dc=0.4
  op
  let ictrl_ua = 1e6*i(vpin)
  let vpin_v = v(ictrl)
  let vbn_v = v(vbn)
  let nref_v = v(xdut.nref)
  let fgate_v = v(fgate)
  let pin_over_nref_v = v(ictrl) - v(xdut.nref)
  let tail_rest_v = v(pair)
  let leak_pct = 100*i(vleak)/i(vpin)
  let copy_err_rest_pct = 100*(i(vt6)/i(vpin)-1)
  echo ictrl_ua = $&ictrl_ua
  echo vpin_v = $&vpin_v
  echo vbn_v = $&vbn_v
  echo nref_v = $&nref_v
  echo fgate_v = $&fgate_v
  echo pin_over_nref_v = $&pin_over_nref_v
  echo tail_rest_v = $&tail_rest_v
  echo leak_pct = $&leak_pct
  echo copy_err_rest_pct = $&copy_err_rest_pct

  * mirror off current into a resting ramp, pair steered away
  let mirror_off_na = 1e9*i(vramp)
  let mirror_off_pct = 100*i(vramp)/i(vpin)
  echo mirror_off_na = $&mirror_off_na
  echo mirror_off_pct = $&mirror_off_pct

  * copy error averaged over the charge
  let prev_start = v(vref1)
  let prev_stop = vddcs-0.2
  dc vprev $&prev_start $&prev_stop 0.01
  let cerr_charge = 100*(i(vt6)/i(vpin)-1)
  let copy_err_charge_pct = mean(cerr_charge)
  echo copy_err_charge_pct = $&copy_err_charge_pct

  * mid-charge: prev clipped near avdd, ramp halfway to vref1
  let prev_full = vddcs-0.2
  let ramp_mid = v(vref1)/2
  alter vprev dc=$&prev_full
  alter vramp dc=$&ramp_mid
  op
  let mirror_diode_v = v(avdd)-v(inner)
  let mirror_cascode_v = v(inner)-v(mirror)
  let m1_share_pct = 100*i(vm1)/i(vt6)
  let charge_copy_pct = 100*(i(vramp)/i(vpin)-1)
  echo mirror_diode_v = $&mirror_diode_v
  echo mirror_cascode_v = $&mirror_cascode_v
  echo m1_share_pct = $&m1_share_pct
  echo charge_copy_pct = $&charge_copy_pct
  alter vprev dc=0
  alter vramp dc=0

  * copy error over the tail drain window
  dc vdrain 0.2 0.7 0.01
  let cerr = 100*(-i(vdrain)/(5*i(vpin))-1)
  meas dc cerr_max max cerr
  meas dc cerr_min min cerr
  let copy_err_pct = cerr_max
  if abs(cerr_min) > abs(cerr_max)
    let copy_err_pct = cerr_min
  end
  echo copy_err_pct = $&copy_err_pct

  * loop gain by voltage and current injection
  alter vdrain dc=0.4
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 10 10g
  let vx = v(fgate)
  let ix = i(vprobe)
  set vplot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 10 10g
  let loopgain = -1/(1-1/(2*({$vplot}.ix*v(fgate)-{$vplot}.vx*i(vprobe))+{$vplot}.vx+i(vprobe)))
  let gmag = mag(loopgain)
  let gph = cph(loopgain)
  alter iprobe acmag=0
  let phase_dc = 1e3
  let unity_hz = -1
  meas ac gain_dc find gmag at=10
  meas ac phase_dc find gph at=10
  meas ac unity_hz when gmag=1 fall=1
  meas ac phase_unity find gph when gmag=1 fall=1
  if abs(phase_dc) > 45
    echo Error: the loop is not negative at dc
    quit 1
  end
  if unity_hz < 0
    echo Error: the loop gain never falls through 1
    quit 1
  end
  let phase_margin_deg = 180+phase_unity
  echo phase_margin_deg = $&phase_margin_deg
end

* tail gate recharge at 50 uA
* settled once the gate stays within 1 % of vbn's value before the pull-down
alter vdrain dc=0.4
tran 10p 40n
let vbn_rest = -1
let err_end = 1
let settled = -1
meas tran vbn_rest find v(vbn) at=4.9n
if vbn_rest < 0
  echo Error: no vbn before the pull-down
  quit 1
end
let err = abs(v(tg)/vbn_rest-1)
meas tran err_end find err at=39.9n
meas tran settled when err=0.01 cross=last
if err_end > 0.005
  echo Error: the tail gate has not settled within 31 ns
  quit 1
end
let recharge_ns = 1e9*(settled-8.85n)
if recharge_ns < 0
  echo Error: no settling edge after the release
  quit 1
end
echo recharge_ns = $&recharge_ns
.endc
.end

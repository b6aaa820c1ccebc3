* lewsaw_stage
.subckt lewsaw_stage avdd dvdd vss vbn vbp vref1 sb prev sense ramp swb leak2 leak1a leak1b

* switched-bias tail
* one reference unit for the charge current itself, up to 50 uA, at the reference's density
xmt tail tg vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* a low-threshold nmos passes vbn alone at ss_cold, 1.62 V, so the pmos half is gone
* w=2 recharges the tail's 4 um2 gate within 0.55 ns at every corner (bias bench)
xpassn vbn en tg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the pull-down only holds a gate that the pass gate has let go, so it stays minimum
xpull tg pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering pair
* w=5 at 50 uA, so vgs stays 0.73 V at ss_cold and the tail keeps its headroom with prev at vref1
xm1 mirror prev tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xm2 avdd vref1 tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* 1:1 pmos mirror
* standard threshold at minimum length: w/l = 160 keeps the diode in weak inversion at 50 uA, so m1 keeps
* 99.7 % of the tail at sf_cold, 1.62 V, and its 3.6 um2 of gate turns on within a fixed share of the step
* (low-threshold devices of l=0.5 to 1 bent the tuning line by 3 to 5 %); off current 0.16 uA at ff_hot
xmpd inner mirror avdd avdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmpo outer mirror avdd avdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* mirror cascodes
* gates on vbp hold both mirror drains at the same voltage, so the ratio no longer follows the ramp
xmcd mirror vbp inner avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmco ramp vbp outer avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* ramp capacitor
* about 59 fF, half of the ramp node beside some 25 fF of drawn ramp wiring and the devices on it;
* it sets the gain, so f(50 uA) keeps 5 % above 50 MHz at ss_hot and sf_cold, 1.98 V
xcn ramp vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

* discharge
* w=4 because the drawn ramp node is 120 to 145 fF with its wiring, and ramp n+2 falling
* past vref2 starts the release of stage n
xm3 ramp dis vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up leaks, about 1 % of the charge current a unit at tt (0.6 % at ss_cold, 1.5 % at ff_hot)
xleak2 ramp leak2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xleak1a ramp leak1a avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleak1b ramp leak1b avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset sense
* a low-threshold nmos three times the pmos puts r at 0.52 to 0.70 over the corners (release bench),
* which lengthens the rest window on the drawn ring
xsn swb sense vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp swb sense dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter and switch control at twice the minimum, because their drawn wiring tripled the chain's delay
xdn dis swb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp dis swb dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias switch control
* nand of dis and sb, then an inverter, so the pull-down turns on one gate after the pass gate closes
xenn1 en dis mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn2 mid sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenp1 en dis dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenp2 en sb dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdn pd en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdp pd en dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* lewsaw_bias
.subckt lewsaw_bias avdd vss ictrl drive fgate vref1 vbn vbp

* cascoded reference
xmc ictrl vref1 nref vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmr nref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16

* folded input
xmp drive nref ictrl avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmb drive vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* follower gate filter
xcf fgate vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* follower and its sink
xmf avdd fgate vbn vbn sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
xms vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* leak and cascode bias
xmvn vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvp vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=12 ad=0.87 as=1.015 pd=9.48 ps=11.06
.ends

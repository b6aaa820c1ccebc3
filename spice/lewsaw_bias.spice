* lewsaw_bias
.subckt lewsaw_bias avdd vss ictrl drive fgate vref1 vbn vbp vbl

* cascoded reference
* the cascode is m2's size at m2's current, so nref sits where a resting tail's drain does
xmc ictrl vref1 nref vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 15/16 of a reference unit, because the folded sink takes the other sixteenth of the pin current
xmr nref vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16

* folded input
* the pmos turns the cascode's v_ds into its own v_sg, so the loop keeps the cascode saturated
* and the pin sits one v_sg above nref instead of one v_gs above vbn
* where the follower gate is higher the pmos enters triode and the pin rides a few mV above that gate;
* at 50 uA this is so at every corner and 1.62 V, so the top of the pin range is still vbn plus the follower's v_gs
xmp drive nref ictrl avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* a sixteenth of the pin current, which keeps the pin pole (1/gm of the pmos) above the unity-gain frequency
* with the bench's 200 fF source; a larger source capacitance lowers the phase margin
xmb drive vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up path
* at power-up nref floats up behind the pin and the pmos stays nearly off, so this diode carries the pin current into the filter
* in operation it shares the sink current with the pmos, which leaves the copy alone; the pin stays 0.23 V over nref
* at ff_hot and 5 uA, about 0.09 V more than the cascode needs
* 2 um brings the start at ss_cold and 50 uA back to 10 cycles
xmk ictrl ictrl drive vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower gate filter
* dominant pole; the pin, with 200 fF of source, is the second
xcf fgate vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* follower and its sink
* the body is tied to vbn in an isolated p-well, which saves 77 mV of v_gs at 50 uA and ss_cold
* w=320 brings v_gs there to 0.57 V and the follower gate to 1.28 V, under the 1.32 V pin limit
xmf avdd fgate vbn vbn sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
* one reference unit, so the follower runs at ictrl and a released tail gate settles within 1.5 ns
xms vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* about 200 fF, which halves the dip that a released tail gate puts on vbn;
* it follows the tail's gate, and 1.8 pF took the start at ss_cold past 20 cycles
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* leak bias
* an eighth of a reference unit into 12 fingers, so one 0.5 um finger carries about 1 % of ictrl at tt
* the leg draws ictrl/8 rather than ictrl/2, because it never switches and counts against the saving
* the narrow copy moves the unit leak from about 0.7 % at ss_cold to 1.4 % at ff_hot
xmvn vbl vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvp vbl vbl avdd avdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=12 ad=0.87 as=1.015 pd=9.48 ps=11.06

* mirror cascode bias
* apart from the leak bias, whose standard-threshold gate sits 0.2 V too low for the low-threshold cascodes at ff_hot and 5 uA
* ictrl/16 into w/l = 0.4 leaves the mirror diode 0.19 V and its cascode 0.58 V there (bias bench)
xmcn vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcp vbp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

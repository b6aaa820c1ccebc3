* bench-side parts shared by the testbenches

* control current at about 30 MHz, fixed once for every bench
.param ictrl30=22u

* pmos source into the control pin, as a pll's v-to-i would drive it
* the cascode holds both mirror devices at the same drain voltage, so the pin gets the reference within 0.1 %
.subckt bench_source supply gref pin
xdiode x gref supply supply sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=2.9 as=3.48 pd=22 ps=26.4
xdcas gref cas x supply sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=2.9 as=3.48 pd=22 ps=26.4
xout y gref supply supply sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=2.9 as=3.48 pd=22 ps=26.4
xocas pin cas y supply sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=2.9 as=3.48 pd=22 ps=26.4
bcas cas 0 v=v(gref)-0.15
cpin pin 0 200f
.ends

* driver for the bias-mode pin
.subckt bench_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* lewsaw_ring
.subckt lewsaw_ring avdd dvdd vss vbn vbp vbl vref1 sb swb2 swb5

* stages 1 to 3 carry 4, 3 and 2 % leaks so that no static state survives
x1 avdd dvdd vss vbn vbp vref1 sb ramp6 ramp3 ramp1 swb1 vbl vbl vbl lewsaw_stage
x2 avdd dvdd vss vbn vbp vref1 sb ramp1 ramp4 ramp2 swb2 vbl vbl avdd lewsaw_stage
x3 avdd dvdd vss vbn vbp vref1 sb ramp2 ramp5 ramp3 swb3 vbl avdd avdd lewsaw_stage
x4 avdd dvdd vss vbn vbp vref1 sb ramp3 ramp6 ramp4 swb4 avdd avdd avdd lewsaw_stage
x5 avdd dvdd vss vbn vbp vref1 sb ramp4 ramp1 ramp5 swb5 avdd avdd avdd lewsaw_stage
x6 avdd dvdd vss vbn vbp vref1 sb ramp5 ramp2 ramp6 swb6 avdd avdd avdd lewsaw_stage

* wiring estimates
* metal 2 at about 0.07 fF/um with its coupling; a ramp runs some 60 um to the next pair
* and on to the sense inverter two stages back
cwramp1 ramp1 vss 4f
cwramp2 ramp2 vss 4f
cwramp3 ramp3 vss 4f
cwramp4 ramp4 vss 4f
cwramp5 ramp5 vss 4f
cwramp6 ramp6 vss 4f
* vbn and vref1 cross all six stages, about 200 um each
cwvbn vbn vss 15f
cwvref1 vref1 vss 15f
* vbp reaches the mirror cascodes of all six stages, and vbl the leaks of stages 1 to 3
cwvbp vbp vss 15f
cwvbl vbl vss 7f
* swb of stages 2 and 5 runs some 40 um to the output latch
cwswb2 swb2 vss 3f
cwswb5 swb5 vss 3f
.ends

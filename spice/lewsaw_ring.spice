* lewsaw_ring
.subckt lewsaw_ring avdd dvdd vss vbn vbp vbl vref1 sb swb2 swb5

* stages 1 to 3 carry 4, 3 and 2 % leaks so that no static state survives
x1 avdd dvdd vss vbn vbp vref1 sb ramp6 ramp3 ramp1 swb1 vbl vbl vbl lewsaw_stage
x2 avdd dvdd vss vbn vbp vref1 sb ramp1 ramp4 ramp2 swb2 vbl vbl avdd lewsaw_stage
x3 avdd dvdd vss vbn vbp vref1 sb ramp2 ramp5 ramp3 swb3 vbl avdd avdd lewsaw_stage
x4 avdd dvdd vss vbn vbp vref1 sb ramp3 ramp6 ramp4 swb4 avdd avdd avdd lewsaw_stage
x5 avdd dvdd vss vbn vbp vref1 sb ramp4 ramp1 ramp5 swb5 avdd avdd avdd lewsaw_stage
x6 avdd dvdd vss vbn vbp vref1 sb ramp5 ramp2 ramp6 swb6 avdd avdd avdd lewsaw_stage

.ends

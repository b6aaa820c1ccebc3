* lewsaw
.subckt lewsaw avdd dvdd vss ictrl sb out

* follower gate tied to the folded drain here, so a testbench can open the loop between them
xbias avdd vss ictrl fgate fgate vref1 vbn vbp vbl lewsaw_bias
xvref avdd vss vref1 lewsaw_vref
xring avdd dvdd vss vbn vbp vbl vref1 sb swb2 swb5 lewsaw_ring
xout dvdd vss swb2 swb5 out lewsaw_out
.ends

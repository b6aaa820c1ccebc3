lewsaw model reference against supply
.include header.spice
.include cells.spice
.include params.spice

vavdd avdd 0 {vdd}
xvref avdd 0 vref1 lewsaw_vref

.control
save vref1
dc vavdd 1.6 2.0 0.01
wrdata supply.txt v(vref1)
.endc
.end

lewsaw model ramp capacitor alone
.include header.spice
.include params.spice

vdrive top 0 dc 0 ac 1
xcn top 0 sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}

.control
ac lin 1 1meg 1meg
let mim_f = imag(-i(vdrive)) / (2 * pi * 1e6)
echo "mim_f = $&mim_f"
.endc
.end

* noise: input-referred noise of the follower from .noise
.include netlist/allrail.spice
.param fast=1 cm_position=0.5

* supply and mode pin, driven at the logic's levels
vsup vdd 0 {vdd}
vfast fastsrc 0 {vdd_logic*fast}
rfast fastsrc fast 1k

* logic supply, chopper held straight
vlogic vdd_logic 0 {vdd_logic}
rchop chop 0 1k
rphase phase 0 1k

* amplifier and load
xdut vdd 0 vdd_logic inp inn out fast chop phase allrail
cload out 0 10p
rload out mid 20k
vmid mid 0 {vdd/2}

* follower through 1 kohm, both resistors count
vcm src 0 dc {0.1 + cm_position*(vdd - 0.2)} ac 1
rinp src inp 1k
rinn out inn 1k

.control
set wr_singlescale
set wr_vecnames
noise v(out) vcm dec 10 1k 10meg
setplot noise1
let input_noise = inoise_spectrum
wrdata noise_spectrum.txt input_noise
.endc
.end

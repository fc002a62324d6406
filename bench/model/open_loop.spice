* model open loop: transfers from vdd and vss to the output with the loop closed for dc only
.include header.spice
.include cells.spice
.include allrail.spice
.param fast=1 level=1.65
.include level.spice

* supply, ground and mode pin, driven at the logic's high level
vsup vdd 0 dc {vdd} ac 0
vgnd vss 0 dc 0 ac 0
vfast fastsrc 0 {vdd_logic*fast}
rfast fastsrc fast 1k

* logic supply, chopper held straight
vlogic vdd_logic 0 {vdd_logic}
rchop chop 0 1k
rphase phase 0 1k

* amplifier and load
xdut vdd vss vdd_logic inp inn out fast chop phase allrail
cload out 0 10p
rload out mid 20k
vmid mid 0 {vdd/2}

* input through 1 kohm, feedback through 1 gh with inn held by 1 f above a few uHz
vcm src 0 dc {level} ac 0
rinp src inp 1k
lfeedback out fb 1g
chold fb 0 1
rinn fb inn 1k

* the follower's operating point, so that the plain iteration starts on it. The transient
* operating point cannot be used here because the feedback settles over hours.
.include nodeset.spice

.control
set wr_singlescale
set wr_vecnames
op
print v(out) v(inn)
alter vsup acmag = 1
ac dec 10 0.1 1g
set supply_run = $curplot
alter vsup acmag = 0
alter vgnd acmag = 1
ac dec 10 0.1 1g
let supply_out = {$supply_run}.v(out)
let ground_out = v(out)
wrdata open_loop.txt supply_out ground_out
.endc
.end

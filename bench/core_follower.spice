* core_follower: unity-gain loop gain of the drawn core with the bias, follower at mid-supply
.include netlist/allrail_bias.spice

* supply and mode pin at vih
vsup vdd 0 {vdd}
vfast fastsrc 0 {0.7*vdd}
rfast fastsrc fast 1k

* bias, core with its summing chopper held straight, and load
xbias vdd 0 fast ib_tail ib_top ib_pcas ib_ncas ib_abp ib_abn vref allrail_bias
xcore vdd 0 inp inn out vref ib_tail ib_top ib_pcas ib_ncas ib_abp ib_abn vdd 0 0 vdd allrail_core
cload out 0 10p
rload out mid 20k
vmid mid 0 {vdd/2}

* input and feedback through 1 kohm, with the probe in the feedback path
vcm src 0 {vdd/2}
rinp src inp 1k
vprobe out fb dc 0 ac 0
iprobe 0 out dc 0 ac 0
rinn fb inn 1k

.control
set wr_singlescale
set wr_vecnames
op
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 10 0.1 1g
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 10 0.1 1g
let vv = {$voltage_run}.v(out)
let iv = {$voltage_run}.i(vprobe)
let vi = v(out)
let ii = i(vprobe)
wrdata follower.txt vv iv vi ii
.endc
.end

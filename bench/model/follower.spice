* model follower: operating point, loop gain, supply rejection and noise of the follower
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

* follower through 1 kohm, with tian's probe at the output
vcm src 0 dc {level} ac 0
rinp src inp 1k
vprobe out fb dc 0 ac 0
iprobe 0 out dc 0 ac 0
rinn fb inn 1k

.control
set wr_singlescale
set wr_vecnames
op
print all

* gm of the devices that refer to the input
let gm_xxin_xmn1 = @n.xdut.xcore.xxin_xmn1.nsg13_hv_nmos[gm]
let gm_xxin_xmn2 = @n.xdut.xcore.xxin_xmn2.nsg13_hv_nmos[gm]
let gm_xxin_xmp1 = @n.xdut.xcore.xxin_xmp1.nsg13_hv_pmos[gm]
let gm_xxin_xmp2 = @n.xdut.xcore.xxin_xmp2.nsg13_hv_pmos[gm]
let gm_xxsum_xmp3 = @n.xdut.xcore.xxsum_xmp3.nsg13_hv_pmos[gm]
let gm_xxsum_xmp4 = @n.xdut.xcore.xxsum_xmp4.nsg13_hv_pmos[gm]
let gm_xxsum_xmn3 = @n.xdut.xcore.xxsum_xmn3.nsg13_hv_nmos[gm]
let gm_xxsum_xmn4 = @n.xdut.xcore.xxsum_xmn4.nsg13_hv_nmos[gm]
echo "gm_xxin_xmn1 = $&gm_xxin_xmn1"
echo "gm_xxin_xmn2 = $&gm_xxin_xmn2"
echo "gm_xxin_xmp1 = $&gm_xxin_xmp1"
echo "gm_xxin_xmp2 = $&gm_xxin_xmp2"
echo "gm_xxsum_xmp3 = $&gm_xxsum_xmp3"
echo "gm_xxsum_xmp4 = $&gm_xxsum_xmp4"
echo "gm_xxsum_xmn3 = $&gm_xxsum_xmn3"
echo "gm_xxsum_xmn4 = $&gm_xxsum_xmn4"

* loop gain by tian's voltage and current runs
alter vprobe acmag = 1
ac dec 10 0.1 1g
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 10 0.1 1g
let vv = {$voltage_run}.v(out)
let iv = {$voltage_run}.i(vprobe)
let vi = v(out)
let ii = i(vprobe)
wrdata loop.txt vv iv vi ii
alter iprobe acmag = 0

* closed-loop transfers from vdd and from vss
alter vsup acmag = 1
ac dec 10 1k 100meg
set supply_run = $curplot
alter vsup acmag = 0
alter vgnd acmag = 1
ac dec 10 1k 100meg
let supply_out = {$supply_run}.v(out)
let ground_out = v(out)
wrdata rejection.txt supply_out ground_out
alter vgnd acmag = 0

* input-referred noise
alter vcm acmag = 1
* the spectrum is the plot before the integrated noise, whatever its number
noise v(out) vcm dec 10 1k 10meg
setplot previous
let input_noise = inoise_spectrum
wrdata noise.txt input_noise
.endc
.end

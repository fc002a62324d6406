* takeover: steering of the tail between the pairs over the input common mode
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

* amplifier with its output held at mid-supply by a level shift that follows the input
xdut vdd 0 vdd_logic inp inn out fast chop phase allrail
cload out 0 10p
rload out mid 20k
vmid mid 0 {vdd/2}
vcm src 0 {0.1 + cm_position*(vdd - 0.2)}
rinp src inp 1k
eshift sh out src mid 1
rinn sh inn 1k

* the mode pin for the two cores below, through a shifter of its own
xshift vdd vdd_logic 0 fast fast_hv allrail_levelup

* the same core with vref at vdd keeps the whole tail in the pmos pair, so its tail source
* shows where that pair stops conducting (the tail leaves saturation)
xbias_p vdd 0 fast_hv tail_p top_p pcas_p ncas_p abp_p abn_p vref_p allrail_bias
xcore_p vdd 0 inp_p inn_p out_p vdd tail_p top_p pcas_p ncas_p abp_p abn_p vdd 0 0 vdd allrail_core
cload_p out_p 0 10p
rload_p out_p mid 20k
rinp_p src inp_p 1k
eshift_p sh_p out_p src mid 1
rinn_p sh_p inn_p 1k

* and with vref at vss the whole tail goes to the nmos pair
xbias_n vdd 0 fast_hv tail_n top_n pcas_n ncas_n abp_n abn_n vref_n allrail_bias
xcore_n vdd 0 inp_n inn_n out_n 0 tail_n top_n pcas_n ncas_n abp_n abn_n vdd 0 0 vdd allrail_core
cload_n out_n 0 10p
rload_n out_n mid 20k
rinp_n src inp_n 1k
eshift_n sh_n out_n src mid 1
rinn_n sh_n inn_n 1k

* With any .nodeset in the circuit, ngspice iterates once more before it accepts each step of gmin
* stepping, and gmin stepping then converged at ss_cold where it had failed and the transient
* fallback took over. The lines set the phase generator's straight state, which the logic inputs
* fix; these names follow allrail_phasegen.
.nodeset v(xdut.xphase.pn)={vdd} v(xdut.xphase.request)=0 v(xdut.xphase.delay_b)={vdd} v(xdut.xphase.delayed)=0
.nodeset v(xdut.xphase.straight_n)={vdd} v(xdut.xphase.straight_x)={vdd} v(xdut.xphase.crossed_n)={vdd}
.nodeset v(xdut.xphase.st1)=0 v(xdut.straight)={vdd} v(xdut.xphase.sb1)=0 v(xdut.xphase.sb2)={vdd} v(xdut.straight_b)=0
.nodeset v(xdut.xphase.cx1)=0 v(xdut.xphase.cx2)={vdd} v(xdut.crossed)=0 v(xdut.xphase.cy1)=0 v(xdut.crossed_b)={vdd}

.control
set wr_singlescale
set wr_vecnames
* no direct iteration from zero, where it never converges; gmin stepping from the .nodeset
optran 0 1 1 5n 20u 0
op
set op_plot = $curplot
setplot const
let top = {$op_plot}.v(vdd)
destroy $op_plot
save @n.xdut.xcore.xxin_xmp1.nsg13_hv_pmos[ids] @n.xdut.xcore.xxin_xmp2.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xxin_xmn1.nsg13_hv_nmos[ids] @n.xdut.xcore.xxin_xmn2.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xxin_xmpc.nsg13_hv_pmos[ids]
+ @n.xcore_p.xxin_xmpt.nsg13_hv_pmos[vds] @n.xcore_p.xxin_xmpt.nsg13_hv_pmos[vdss]
+ @n.xcore_n.xxin_xmnt.nsg13_hv_nmos[vds] @n.xcore_n.xxin_xmnt.nsg13_hv_nmos[vdss]
dc vcm 0 $&top 0.005
let pmos_pair = abs(@n.xdut.xcore.xxin_xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcore.xxin_xmp2.nsg13_hv_pmos[ids])
let nmos_pair = abs(@n.xdut.xcore.xxin_xmn1.nsg13_hv_nmos[ids]) + abs(@n.xdut.xcore.xxin_xmn2.nsg13_hv_nmos[ids])
let steered = abs(@n.xdut.xcore.xxin_xmpc.nsg13_hv_pmos[ids])
let pmos_tail_margin = abs(@n.xcore_p.xxin_xmpt.nsg13_hv_pmos[vds]) - abs(@n.xcore_p.xxin_xmpt.nsg13_hv_pmos[vdss])
let nmos_tail_margin = abs(@n.xcore_n.xxin_xmnt.nsg13_hv_nmos[vds]) - abs(@n.xcore_n.xxin_xmnt.nsg13_hv_nmos[vdss])
wrdata takeover_sweep.txt pmos_pair nmos_pair steered pmos_tail_margin nmos_tail_margin
.endc
.end

* allrail_bias start-up from a supply ramp at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include netlist/allrail_bias.spice
.temp 27
* gear and a short tmax keep ngspice from stalling on "timestep too small" as the supply rises
.option method=gear reltol=1e-4

* dc value for the op, ramp for the transient
vdd vdd 0 dc 3.3 pwl(0 0 1u 3.3)
vfast fast vdd 0

vtail load_tail ib_tail 0
xload_tail load_tail load_tail vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xload_top ib_top ib_top vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xload_pcas ib_pcas ib_pcas vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xload_abp ib_abp ib_abp vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xload_ncas ib_ncas ib_ncas 0 0 sg13_hv_nmos w=10u l=1u ng=1
xload_abn ib_abn ib_abn 0 0 sg13_hv_nmos w=10u l=1u ng=1

xbias vdd 0 fast ib_tail ib_top ib_pcas ib_ncas ib_abp ib_abn vref allrail_bias

.control
set num_threads=1
op
echo result settled reference $&@n.xbias.xmn1.nsg13_hv_nmos[ids]
echo result settled ib_tail $&vtail#branch
save @n.xbias.xmn1.nsg13_hv_nmos[ids] vtail#branch v(vdd)
tran 0.1u 200u 0 0.1u
rusage tranpoints
let reference = @n.xbias.xmn1.nsg13_hv_nmos[ids]
let last = length(reference) - 1
let reference_end = reference[last]
let tail_end = vtail#branch[last]
let supply_end = v(vdd)[last]
echo result ramp reference $&reference_end
echo result ramp ib_tail $&tail_end
echo result ramp vdd $&supply_end
let reference_start = reference[0]
echo result ramp reference_start $&reference_start
.endc
.end

* allrail_bias line currents and vref at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include netlist/allrail_bias.spice
.temp 27

vdd vdd 0 3.3
vfast fast 0 3.3

* sink lines into diode-connected pmos loads
vtail load_tail ib_tail 0
xload_tail load_tail load_tail vdd vdd sg13_hv_pmos w=10u l=1u ng=1
vtop load_top ib_top 0
xload_top load_top load_top vdd vdd sg13_hv_pmos w=10u l=1u ng=1
vpcas load_pcas ib_pcas 0
xload_pcas load_pcas load_pcas vdd vdd sg13_hv_pmos w=10u l=1u ng=1
vabp load_abp ib_abp 0
xload_abp load_abp load_abp vdd vdd sg13_hv_pmos w=10u l=1u ng=1

* source lines into diode-connected nmos loads
vncas ib_ncas load_ncas 0
xload_ncas load_ncas load_ncas 0 0 sg13_hv_nmos w=10u l=1u ng=1
vabn ib_abn load_abn 0
xload_abn load_abn load_abn 0 0 sg13_hv_nmos w=10u l=1u ng=1

xbias vdd 0 fast ib_tail ib_top ib_pcas ib_ncas ib_abp ib_abn vref allrail_bias

.control
set num_threads=1
op
echo result fast ib_tail $&vtail#branch
echo result fast ib_top $&vtop#branch
echo result fast ib_pcas $&vpcas#branch
echo result fast ib_abp $&vabp#branch
echo result fast ib_ncas $&vncas#branch
echo result fast ib_abn $&vabn#branch
echo result fast vref $&v(vref)
echo result fast replica_p $&v(xbias.replica_p)
echo result fast replica_n $&v(xbias.replica_n)
echo result fast reference $&@n.xbias.xmn1.nsg13_hv_nmos[ids]
echo result fast supply $&vdd#branch
echo result fast pin $&vfast#branch
alter vfast dc=0
op
echo result low ib_tail $&vtail#branch
echo result low ib_top $&vtop#branch
echo result low ib_pcas $&vpcas#branch
echo result low ib_abp $&vabp#branch
echo result low ib_ncas $&vncas#branch
echo result low ib_abn $&vabn#branch
echo result low vref $&v(vref)
echo result low replica_p $&v(xbias.replica_p)
echo result low replica_n $&v(xbias.replica_n)
echo result low reference $&@n.xbias.xmn1.nsg13_hv_nmos[ids]
echo result low supply $&vdd#branch
echo result low pin $&vfast#branch
.endc
.end

* allrail core: input stage, summing circuit and output stage
.subckt allrail_core vdd vss inp inn out vref ib_tail ib_top ib_pcas ib_ncas ib_abp ib_abn
xin vdd vss inp inn vref ib_tail dn1 cfp dp1 cfn allrail_input
xsum vdd vss dn1 cfp dp1 cfn gp gn ib_top ib_pcas ib_ncas ib_abp ib_abn allrail_summing
xout vdd vss gp gn out cfp cfn allrail_output

* estimated wire loads
* each is an estimate for a core of about 200 um by 200 um, routed on Metal2 at about 0.1 fF/um
* to substrate and neighbours, over the route length given; they leave when the core is drawn
cwinp inp vss 10f $ estimate: 100 um from the pin to the pair gates
cwinn inn vss 10f $ estimate: 100 um from the pin to the pair gates
cwdn1 dn1 vss 12f $ estimate: 120 um from the nmos pair to the top sources
cwcfp cfp vss 15f $ estimate: 150 um, nmos pair, top source and miller capacitor
cwdp1 dp1 vss 12f $ estimate: 120 um from the pmos pair to the bottom mirror
cwcfn cfn vss 15f $ estimate: 150 um, pmos pair, bottom mirror and miller capacitor
cwgp gp vss 10f $ estimate: 100 um from the class-ab control to the output pmos
cwgn gn vss 10f $ estimate: 100 um from the class-ab control to the output nmos
cwout out vss 20f $ estimate: 200 um, output devices, miller capacitors and pin
.ends

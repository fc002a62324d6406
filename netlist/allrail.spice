* allrail amplifier: bias and core
.subckt allrail vdd vss inp inn out fast
xbias vdd vss fast ib_tail ib_top ib_pcas ib_ncas ib_abp ib_abn vref allrail_bias
xcore vdd vss inp inn out vref ib_tail ib_top ib_pcas ib_ncas ib_abp ib_abn allrail_core

* estimated wire loads
* each is an estimate for a route of about 150 um on Metal2 at about 0.1 fF/um between the bias
* block and the core's edge
cwtail ib_tail vss 15f $ estimate: 150 um bias to core
cwtop ib_top vss 15f $ estimate: 150 um bias to core
cwpcas ib_pcas vss 15f $ estimate: 150 um bias to core
cwncas ib_ncas vss 15f $ estimate: 150 um bias to core
cwabp ib_abp vss 15f $ estimate: 150 um bias to core
cwabn ib_abn vss 15f $ estimate: 150 um bias to core
cwvref vref vss 15f $ estimate: 150 um bias to core
.ends

* allrail amplifier: level shifters, phase generator, input chopper, bias and core
.subckt allrail vdd vss vdd_logic inp inn out fast chop phase

* logic pins into the vdd domain
xshift_fast vdd vdd_logic vss fast fast_hv allrail_levelup
xshift_chop vdd vdd_logic vss chop chop_hv allrail_levelup
xshift_phase vdd vdd_logic vss phase phase_hv allrail_levelup
xphase vdd vss phase_hv chop_hv straight straight_b crossed crossed_b allrail_phasegen

xchop vdd vss inp inn gate_p gate_n straight straight_b crossed crossed_b allrail_chop_in
xbias vdd vss fast_hv ib_tail ib_top ib_pcas ib_ncas ib_abp ib_abn vref allrail_bias
xcore vdd vss gate_p gate_n out vref ib_tail ib_top ib_pcas ib_ncas ib_abp ib_abn straight straight_b crossed crossed_b allrail_core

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

* the input chopper sits beside the pairs, the phase generator beside the chopper
cwgate_p gate_p vss 20f $ estimate: 100 um chopper to pair, twice the wire alone for the drawn chopper's own wiring
cwgate_n gate_n vss 20f $ estimate: 100 um chopper to pair, twice the wire alone for the drawn chopper's own wiring
cwstraight straight vss 40f $ estimate: 400 um phase generator to both choppers
cwstraight_b straight_b vss 40f $ estimate: 400 um phase generator to both choppers
cwcrossed crossed vss 40f $ estimate: 400 um phase generator to both choppers
cwcrossed_b crossed_b vss 40f $ estimate: 400 um phase generator to both choppers
cwfast fast_hv vss 15f $ estimate: 150 um shifter to bias
cwchop chop_hv vss 15f $ estimate: 150 um shifter to phase generator
cwphase phase_hv vss 15f $ estimate: 150 um shifter to phase generator
.ends

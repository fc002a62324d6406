* allrail input chopper: inputs to the pairs' gates, straight or crossed
.subckt allrail_chop_in vdd vss inp inn gate_p gate_n straight straight_b crossed crossed_b

* transmission gates, so that every level from vss to vdd passes. Their phases never overlap, so
* the source is never shorted through the two inputs.
xmns1 inp straight gate_p vss sg13_hv_nmos w=10u l=0.6u ng=2 $ straight, with xmps1 under 500 ohm over the range at ss_hot
xmps1 inp straight_b gate_p vdd sg13_hv_pmos w=20u l=0.5u ng=4 $ straight, carries the top of the range
xmns2 inn straight gate_n vss sg13_hv_nmos w=10u l=0.6u ng=2 $ matched to xmns1
xmps2 inn straight_b gate_n vdd sg13_hv_pmos w=20u l=0.5u ng=4 $ matched to xmps1
xmnc1 inp crossed gate_n vss sg13_hv_nmos w=10u l=0.6u ng=2 $ crossed, matched to xmns1
xmpc1 inp crossed_b gate_n vdd sg13_hv_pmos w=20u l=0.5u ng=4 $ crossed, matched to xmps1
xmnc2 inn crossed gate_p vss sg13_hv_nmos w=10u l=0.6u ng=2 $ matched to xmnc1
xmpc2 inn crossed_b gate_p vdd sg13_hv_pmos w=20u l=0.5u ng=4 $ matched to xmpc1
.ends

* allrail input chopper: inputs to the pairs' gates, straight or crossed
.subckt allrail_chop_in vdd vss inp inn gate_p gate_n straight straight_b crossed crossed_b

* transmission gates, so that every level from vss to vdd passes. Their phases never overlap, so
* the source is never shorted through the two inputs.
xmns1 inp straight gate_p vss sg13_hv_nmos w=20u l=0.6u ng=4 $ straight, with xmps1 at most 440 ohm over the range at ss_hot, wider adds more junction load than it saves
xmps1 inp straight_b gate_p vdd sg13_hv_pmos w=40u l=0.5u ng=8 $ straight, carries the top of the range
xmns2 inn straight gate_n vss sg13_hv_nmos w=20u l=0.6u ng=4 $ matched to xmns1
xmps2 inn straight_b gate_n vdd sg13_hv_pmos w=40u l=0.5u ng=8 $ matched to xmps1
xmnc1 inp crossed gate_n vss sg13_hv_nmos w=20u l=0.6u ng=4 $ crossed, matched to xmns1
xmpc1 inp crossed_b gate_n vdd sg13_hv_pmos w=40u l=0.5u ng=8 $ crossed, matched to xmps1
xmnc2 inn crossed gate_p vss sg13_hv_nmos w=20u l=0.6u ng=4 $ matched to xmnc1
xmpc2 inn crossed_b gate_p vdd sg13_hv_pmos w=40u l=0.5u ng=8 $ matched to xmpc1
.ends

* allrail phase generator: non-overlapping chopper phases from phase and chop
.subckt allrail_phasegen vdd vss phase chop straight straight_b crossed crossed_b

* crossed request, low while chop is low
xmna1 pn phase na vss sg13_hv_nmos w=0.6u l=0.6u $ each input about one small inverter to its level shifter
xmna2 na chop vss vss sg13_hv_nmos w=0.6u l=0.6u $ as xmna1
xmpa1 pn phase vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ as xmna1
xmpa2 pn chop vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ as xmna1
xmnr p pn vss vss sg13_hv_nmos w=0.6u l=0.6u $ drives two nor gates
xmpr p pn vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ twice the nmos for a centred threshold

* non-overlap nor gates. Each one is released by the other pair's own gate levels, sensed at the
* outputs, so a heavier chopper load or a slower shifter edge delays the handover instead of
* shortening the gap.
xmns1 sn p vss vss sg13_hv_nmos w=0.6u l=0.6u $ turns straight off at once
xmns2 sn crossed_on vss vss sg13_hv_nmos w=0.6u l=0.6u $ as xmns1
xmps1 sx p vdd vdd sg13_hv_pmos w=2.4u l=0.5u $ two in series, wide enough that the nor is not the delay
xmps2 sn crossed_on sx vdd sg13_hv_pmos w=2.4u l=0.5u $ as xmps1
xmnc1 cn pn vss vss sg13_hv_nmos w=0.6u l=0.6u $ matched to xmns1
xmnc2 cn straight_on vss vss sg13_hv_nmos w=0.6u l=0.6u $ matched to xmns2
xmpc1 cx pn vdd vdd sg13_hv_pmos w=2.4u l=0.5u $ matched to xmps1
xmpc2 cn straight_on cx vdd sg13_hv_pmos w=2.4u l=0.5u $ matched to xmps2

* straight pair on while straight is high or straight_b is low
xmnsi straight_low straight vss vss sg13_hv_nmos w=0.3u l=0.6u $ smallest sense load on the driven gate
xmpsi straight_low straight vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ as xmnsi
xmnsa1 straight_sense straight_low sa vss sg13_hv_nmos w=0.6u l=0.6u $ two in series
xmnsa2 sa straight_b vss vss sg13_hv_nmos w=0.6u l=0.6u $ as xmnsa1
xmpsa1 straight_sense straight_low vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ small, only the delay stage as load
xmpsa2 straight_sense straight_b vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ as xmpsa1

* the gap itself: two long-channel inverters, about 2 ns each at tt. Their delay goes nearly as
* the square of the length, so the gap is trimmed by l.
xmnsd1 straight_delay straight_sense vss vss sg13_hv_nmos w=0.3u l=4u $ long for the delay
xmpsd1 straight_delay straight_sense vdd vdd sg13_hv_pmos w=0.6u l=4u $ as xmnsd1
xmnsd2 straight_on straight_delay vss vss sg13_hv_nmos w=0.3u l=4u $ as xmnsd1
xmpsd2 straight_on straight_delay vdd vdd sg13_hv_pmos w=0.6u l=4u $ as xmnsd1

* crossed pair sensed and delayed in the same way
xmnci crossed_low crossed vss vss sg13_hv_nmos w=0.3u l=0.6u $ matched to xmnsi
xmpci crossed_low crossed vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ matched to xmpsi
xmnca1 crossed_sense crossed_low ca vss sg13_hv_nmos w=0.6u l=0.6u $ matched to xmnsa1
xmnca2 ca crossed_b vss vss sg13_hv_nmos w=0.6u l=0.6u $ matched to xmnsa2
xmpca1 crossed_sense crossed_low vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ matched to xmpsa1
xmpca2 crossed_sense crossed_b vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ matched to xmpsa2
xmncd1 crossed_delay crossed_sense vss vss sg13_hv_nmos w=0.3u l=4u $ matched to xmnsd1
xmpcd1 crossed_delay crossed_sense vdd vdd sg13_hv_pmos w=0.6u l=4u $ matched to xmpsd1
xmncd2 crossed_on crossed_delay vss vss sg13_hv_nmos w=0.3u l=4u $ matched to xmnsd2
xmpcd2 crossed_on crossed_delay vdd vdd sg13_hv_pmos w=0.6u l=4u $ matched to xmpsd2

* straight drivers. Each output carries about 0.3 pF of chopper gates and wire, and the last
* stage gives it 10 to 90% edges of about 2 ns at tt and up to 3 ns at ss_hot, which keeps
* crowbar current and injection small. The complement takes one stage more, sized so that its edge
* stays within about 0.15 ns of the true one.
xmnt1 st1 sn vss vss sg13_hv_nmos w=0.6u l=0.6u $ fanout of about three into xmnt2 and xmpt2
xmpt1 st1 sn vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ as xmnt1
xmnt2 straight st1 vss vss sg13_hv_nmos w=0.9u l=0.6u $ about 2 ns fall into 0.3 pF at tt
xmpt2 straight st1 vdd vdd sg13_hv_pmos w=2.2u l=0.5u ng=2 $ rise a little faster than the fall
xmnb1 sb1 sn vss vss sg13_hv_nmos w=0.3u l=0.6u $ the extra inversion, smallest
xmpb1 sb1 sn vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ as xmnb1
xmnb2 sb2 sb1 vss vss sg13_hv_nmos w=0.6u l=0.6u $ matched to xmnt1
xmpb2 sb2 sb1 vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ matched to xmpt1
xmnb3 straight_b sb2 vss vss sg13_hv_nmos w=0.9u l=0.6u $ matched to xmnt2
xmpb3 straight_b sb2 vdd vdd sg13_hv_pmos w=2.2u l=0.5u ng=2 $ matched to xmpt2

* crossed drivers
xmnx1 cx1 cn vss vss sg13_hv_nmos w=0.6u l=0.6u $ matched to xmnt1
xmpx1 cx1 cn vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ matched to xmpt1
xmnx2 crossed cx1 vss vss sg13_hv_nmos w=0.9u l=0.6u $ matched to xmnt2
xmpx2 crossed cx1 vdd vdd sg13_hv_pmos w=2.2u l=0.5u ng=2 $ matched to xmpt2
xmny1 cy1 cn vss vss sg13_hv_nmos w=0.3u l=0.6u $ matched to xmnb1
xmpy1 cy1 cn vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ matched to xmpb1
xmny2 cy2 cy1 vss vss sg13_hv_nmos w=0.6u l=0.6u $ matched to xmnb2
xmpy2 cy2 cy1 vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ matched to xmpb2
xmny3 crossed_b cy2 vss vss sg13_hv_nmos w=0.9u l=0.6u $ matched to xmnb3
xmpy3 crossed_b cy2 vdd vdd sg13_hv_pmos w=2.2u l=0.5u ng=2 $ matched to xmpb3
.ends

* allrail phase generator: non-overlapping chopper phases from phase and chop
.subckt allrail_phasegen vdd vss phase chop straight straight_b crossed crossed_b

* the generator is feed-forward, with no latch or sensing loop: a loop here made every operating
* point of the amplifier fail its gmin stepping and fall back to the transient operating point

* crossed request, low while chop is low
xmna1 pn phase na vss sg13_hv_nmos w=0.6u l=0.6u $ each input about one small inverter to its level shifter
xmna2 na chop vss vss sg13_hv_nmos w=0.6u l=0.6u $ as xmna1
xmpa1 pn phase vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ as xmna1
xmpa2 pn chop vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ as xmna1
xmnr request pn vss vss sg13_hv_nmos w=0.6u l=0.6u $ drives both gates and the delay
xmpr request pn vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ twice the nmos for a centred threshold

* the gap: the request delayed by two long-channel inverters. A pair turns off on the request
* and the other turns on on the delayed request, so the gap is this delay less an edge.
xmnd1 delay_b request vss vss sg13_hv_nmos w=0.3u l=5u $ long for the delay, which goes nearly as the square of the length
xmpd1 delay_b request vdd vdd sg13_hv_pmos w=0.6u l=5u $ as xmnd1
xmnd2 delayed delay_b vss vss sg13_hv_nmos w=0.3u l=5u $ as xmnd1
xmpd2 delayed delay_b vdd vdd sg13_hv_pmos w=0.6u l=5u $ as xmnd1

* straight while neither is high, crossed while both are
xmns1 straight_n request vss vss sg13_hv_nmos w=0.6u l=0.6u $ nor, small
xmns2 straight_n delayed vss vss sg13_hv_nmos w=0.6u l=0.6u $ as xmns1
xmps1 straight_x request vdd vdd sg13_hv_pmos w=2.4u l=0.5u $ two in series, wide enough that the nor is not the delay
xmps2 straight_n delayed straight_x vdd sg13_hv_pmos w=2.4u l=0.5u $ as xmps1
xmnc1 crossed_n request crossed_x vss sg13_hv_nmos w=1.2u l=0.6u $ nand, two in series
xmnc2 crossed_x delayed vss vss sg13_hv_nmos w=1.2u l=0.6u $ as xmnc1
xmpc1 crossed_n request vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ as the nor's single devices
xmpc2 crossed_n delayed vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ as xmpc1

* straight drivers. Each output carries about 0.3 pF of chopper gates and wire, and the last
* stage gives it edges of about 2 ns, which keeps crowbar current and injection small. The
* complement takes one stage more, sized so that its edge stays close to the true one.
xmnt1 st1 straight_n vss vss sg13_hv_nmos w=0.6u l=0.6u $ fanout of about three into xmnt2 and xmpt2
xmpt1 st1 straight_n vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ as xmnt1
xmnt2 straight st1 vss vss sg13_hv_nmos w=0.9u l=0.6u $ about 2 ns fall into 0.3 pF at tt
xmpt2 straight st1 vdd vdd sg13_hv_pmos w=2.2u l=0.5u ng=2 $ rise a little faster than the fall
xmnb1 sb1 straight_n vss vss sg13_hv_nmos w=0.3u l=0.6u $ the extra inversion, smallest
xmpb1 sb1 straight_n vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ as xmnb1
xmnb2 sb2 sb1 vss vss sg13_hv_nmos w=0.6u l=0.6u $ matched to xmnt1
xmpb2 sb2 sb1 vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ matched to xmpt1
xmnb3 straight_b sb2 vss vss sg13_hv_nmos w=0.9u l=0.6u $ matched to xmnt2
xmpb3 straight_b sb2 vdd vdd sg13_hv_pmos w=2.2u l=0.5u ng=2 $ matched to xmpt2

* crossed drivers, from the inverted request, so the true output takes the extra stage
xmnx1 cx1 crossed_n vss vss sg13_hv_nmos w=0.3u l=0.6u $ matched to xmnb1
xmpx1 cx1 crossed_n vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ matched to xmpb1
xmnx2 cx2 cx1 vss vss sg13_hv_nmos w=0.6u l=0.6u $ matched to xmnb2
xmpx2 cx2 cx1 vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ matched to xmpb2
xmnx3 crossed cx2 vss vss sg13_hv_nmos w=0.9u l=0.6u $ matched to xmnb3
xmpx3 crossed cx2 vdd vdd sg13_hv_pmos w=2.2u l=0.5u ng=2 $ matched to xmpb3
xmny1 cy1 crossed_n vss vss sg13_hv_nmos w=0.6u l=0.6u $ matched to xmnt1
xmpy1 cy1 crossed_n vdd vdd sg13_hv_pmos w=1.2u l=0.5u $ matched to xmpt1
xmny2 crossed_b cy1 vss vss sg13_hv_nmos w=0.9u l=0.6u $ matched to xmnt2
xmpy2 crossed_b cy1 vdd vdd sg13_hv_pmos w=2.2u l=0.5u ng=2 $ matched to xmpt2
.ends

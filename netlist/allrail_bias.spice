* allrail_bias
.subckt allrail_bias vdd vss fast ib_tail ib_top ib_pcas ib_ncas ib_abp ib_abn vref

* beta multiplier
* finger and length of the nmos input device, 0.25 uA per square near weak inversion
xmn1 nref nref vss vss sg13_hv_nmos w=30u l=1.5u ng=3
* k = 8 by finger count
xmn2 pbias nref nsource vss sg13_hv_nmos w=240u l=1.5u ng=24
* about 15 kohm for 5 uA at tt
xr1 nsource vss vss rppd w=1u l=59u
* four 1.25 uA units, long for matching
xmp1 pdrain1 pbias vdd vdd sg13_hv_pmos w=32u l=3u ng=4
* wide cascodes for a small saturation voltage
xmp1c nref pcasc pdrain1 vdd sg13_hv_pmos w=40u l=1u ng=4
xmp2 pdrain2 pbias vdd vdd sg13_hv_pmos w=32u l=3u ng=4
xmp2c pbias pcasc pdrain2 vdd sg13_hv_pmos w=40u l=1u ng=4

* start-up
* weak pull-up, about 0.4 uA
xmsw start vss vdd vdd sg13_hv_pmos w=0.3u l=80u ng=1
* quarter of xmn1, outweighs the pull-up once the loop conducts
xmss start nref vss vss sg13_hv_nmos w=7.5u l=1.5u ng=1
* minimum injectors, off once start falls
* the cascode gate is pulled down as well, because pcasc left near vdd holds the loop off on slow ramps.
xmsi vdd start nref vss sg13_hv_nmos w=0.3u l=1u ng=1
xmsc pcasc start vss vss sg13_hv_nmos w=0.3u l=1u ng=1

* pmos cascode bias
* quarter of xmn1
xmpc pcasc nref vss vss sg13_hv_nmos w=7.5u l=1.5u ng=1
* narrow diode, about 0.3 V across the pmos mirror devices
xmpcd pcasc pcasc vdd vdd sg13_hv_pmos w=1u l=3u ng=1

* nmos cascode bias
* 1.25 uA unit and its cascode
xmnc ncasc_feed pbias vdd vdd sg13_hv_pmos w=8u l=3u ng=1
xmncc ncasc pcasc ncasc_feed vdd sg13_hv_pmos w=10u l=1u ng=1
* long diode, about 0.3 V across the nmos mirror devices
xmncd ncasc ncasc vss vss sg13_hv_nmos w=1u l=6u ng=1

* nmos mirror input
* 1.25 uA unit and its cascode
xmnb nbias_feed pbias vdd vdd sg13_hv_pmos w=8u l=3u ng=1
xmnbc nbias pcasc nbias_feed vdd sg13_hv_pmos w=10u l=1u ng=1
* same cascode and unit as the sink lines
xmnbd nbias ncasc nbias_drain vss sg13_hv_nmos w=8u l=1u ng=1
xmnbm nbias_drain nbias vss vss sg13_hv_nmos w=3u l=3u ng=1

* mode buffer
* open pin reads low, about 0.3 uA when driven high
* its length is far beyond the 10 um up to which the kit's model is fitted, so its current is an extrapolation.
xmfd fast vdd vss vss sg13_hv_nmos w=0.3u l=300u ng=1
* long and narrow, trips near vdd/2 with little current at vil and vih
xmf1n fast_bar fast vss vss sg13_hv_nmos w=0.3u l=5u ng=1
xmf1p fast_bar fast vdd vdd sg13_hv_pmos w=1.2u l=5u ng=1
* small, full-swing input
xmf2n fast_buf fast_bar vss vss sg13_hv_nmos w=0.3u l=1u ng=1
xmf2p fast_buf fast_bar vdd vdd sg13_hv_pmos w=0.9u l=1u ng=1

* fast-mode cascode gates
* the five switched units of each line are turned off at their cascode gates.
* the mirror gates never move with the mode and no switch sits in a current path.
* pass devices, no dc current
xmsn ncasc_fast fast_buf ncasc vss sg13_hv_nmos w=1u l=0.6u ng=1
xmsp pcasc_fast fast_bar pcasc vdd sg13_hv_pmos w=1u l=0.5u ng=1
* minimum clamps for low-power mode
xmsno ncasc_fast fast_bar vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1
xmspo pcasc_fast fast_buf vdd vdd sg13_hv_pmos w=0.3u l=0.5u ng=1

* sink lines
* 1.25 uA unit, long for matching, and a wide cascode
xmtu tail_unit nbias vss vss sg13_hv_nmos w=3u l=3u ng=1
xmtuc ib_tail ncasc tail_unit vss sg13_hv_nmos w=8u l=1u ng=1
* five units
xmtf tail_fast nbias vss vss sg13_hv_nmos w=15u l=3u ng=5
xmtfc ib_tail ncasc_fast tail_fast vss sg13_hv_nmos w=40u l=1u ng=5

xmou top_unit nbias vss vss sg13_hv_nmos w=3u l=3u ng=1
xmouc ib_top ncasc top_unit vss sg13_hv_nmos w=8u l=1u ng=1
xmof top_fast nbias vss vss sg13_hv_nmos w=15u l=3u ng=5
xmofc ib_top ncasc_fast top_fast vss sg13_hv_nmos w=40u l=1u ng=5

xmqu pcas_unit nbias vss vss sg13_hv_nmos w=3u l=3u ng=1
xmquc ib_pcas ncasc pcas_unit vss sg13_hv_nmos w=8u l=1u ng=1
xmqf pcas_fast nbias vss vss sg13_hv_nmos w=15u l=3u ng=5
xmqfc ib_pcas ncasc_fast pcas_fast vss sg13_hv_nmos w=40u l=1u ng=5

xmau abp_unit nbias vss vss sg13_hv_nmos w=3u l=3u ng=1
xmauc ib_abp ncasc abp_unit vss sg13_hv_nmos w=8u l=1u ng=1
xmaf abp_fast nbias vss vss sg13_hv_nmos w=15u l=3u ng=5
xmafc ib_abp ncasc_fast abp_fast vss sg13_hv_nmos w=40u l=1u ng=5

* source lines
* 1.25 uA unit, long for matching, and a wide cascode
xmnu ncas_unit pbias vdd vdd sg13_hv_pmos w=8u l=3u ng=1
xmnuc ib_ncas pcasc ncas_unit vdd sg13_hv_pmos w=10u l=1u ng=1
* five units
xmnf ncas_fast pbias vdd vdd sg13_hv_pmos w=40u l=3u ng=5
xmnfc ib_ncas pcasc_fast ncas_fast vdd sg13_hv_pmos w=50u l=1u ng=5

xmbu abn_unit pbias vdd vdd sg13_hv_pmos w=8u l=3u ng=1
xmbuc ib_abn pcasc abn_unit vdd sg13_hv_pmos w=10u l=1u ng=1
xmbf abn_fast pbias vdd vdd sg13_hv_pmos w=40u l=3u ng=5
xmbfc ib_abn pcasc_fast abn_fast vdd sg13_hv_pmos w=50u l=1u ng=5

* input-stage midpoint
* each replica carries 2.5 uA from two units plus about 0.65 uA of divider current.
* pmos input device scaled to 3.125 uA of 15 uA, same finger and length
xmrp replica_p replica_p vdd vdd sg13_hv_pmos w=50u l=1u ng=5
* two units and their cascode
xmrps replica_p_sink nbias vss vss sg13_hv_nmos w=6u l=3u ng=2
xmrpc replica_p ncasc replica_p_sink vss sg13_hv_nmos w=16u l=1u ng=2
* nmos input device scaled to 3.125 uA of 15 uA, same length
xmrn replica_n replica_n vss vss sg13_hv_nmos w=21u l=1.5u ng=2
* two units and their cascode
xmrns replica_n_feed pbias vdd vdd sg13_hv_pmos w=16u l=3u ng=2
xmrnc replica_n pcasc replica_n_feed vdd sg13_hv_pmos w=20u l=1u ng=2
* equal halves of about 1.5 Mohm
xrd1 replica_p vref vss rppd w=0.5u l=3000u
xrd2 vref replica_n vss rppd w=0.5u l=3000u
* 150 fF filter
xcref vref vss cap_cmim w=10u l=10u
.ends

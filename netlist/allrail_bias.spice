* allrail bias: constant-gm reference, mode buffer, current lines and vref
.subckt allrail_bias vdd vss fast ib_tail ib_top ib_pcas ib_ncas ib_abp ib_abn vref

* beta multiplier
xmn1 nref nref vss vss sg13_hv_nmos w=30u l=1.5u ng=3 $ finger and length of the nmos input device, 0.25 uA per square
xmn2 pbias nref nsource vss sg13_hv_nmos w=240u l=1.5u ng=24 $ k = 8 by finger count
xr1 nsource vss vss rppd w=1u l=59u $ about 15 kohm for 5 uA at tt
xmp1 pdrain1 pbias vdd vdd sg13_hv_pmos w=32u l=3u ng=4 $ four 1.25 uA units, long for matching
xmp1c nref pcasc pdrain1 vdd sg13_hv_pmos w=40u l=1u ng=4 $ wide cascode for a small saturation voltage
xmp2 pdrain2 pbias vdd vdd sg13_hv_pmos w=32u l=3u ng=4 $ matched to xmp1
xmp2c pbias pcasc pdrain2 vdd sg13_hv_pmos w=40u l=1u ng=4 $ matched to xmp1c

* start-up
* the weak pull-up is longer than the 10 um up to which the kit's model is fitted, so its current
* is an extrapolation. Eight 10 um devices in series made the operating point fail more often.
xmsw start vss vdd vdd sg13_hv_pmos w=0.3u l=80u ng=1 $ weak pull-up, about 0.4 uA
xmss start nref vss vss sg13_hv_nmos w=7.5u l=1.5u ng=1 $ quarter of xmn1, outweighs the pull-up once the loop conducts
* the cascode gate is pulled down as well, because pcasc left near vdd holds the loop off on slow ramps
xmsi vdd start nref vss sg13_hv_nmos w=0.3u l=1u ng=1 $ minimum injector, off once start falls
xmsc pcasc start vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ minimum injector, off once start falls

* pmos cascode bias
xmpc pcasc nref vss vss sg13_hv_nmos w=7.5u l=1.5u ng=1 $ quarter of xmn1
xmpcd pcasc pcasc vdd vdd sg13_hv_pmos w=1u l=3u ng=1 $ narrow diode, about 0.3 V across the pmos mirror devices

* nmos cascode bias
xmnc ncasc_feed pbias vdd vdd sg13_hv_pmos w=8u l=3u ng=1 $ 1.25 uA unit
xmncc ncasc pcasc ncasc_feed vdd sg13_hv_pmos w=10u l=1u ng=1 $ unit cascode
xmncd ncasc ncasc vss vss sg13_hv_nmos w=1u l=6u ng=1 $ long diode, about 0.3 V across the nmos mirror devices

* nmos mirror input
xmnb nbias_feed pbias vdd vdd sg13_hv_pmos w=8u l=3u ng=1 $ 1.25 uA unit
xmnbc nbias pcasc nbias_feed vdd sg13_hv_pmos w=10u l=1u ng=1 $ unit cascode
xmnbd nbias ncasc nbias_drain vss sg13_hv_nmos w=8u l=1u ng=1 $ same cascode as the sink lines
xmnbm nbias_drain nbias vss vss sg13_hv_nmos w=3u l=3u ng=1 $ same unit as the sink lines

* mode buffer
xmfd fast nbias vss vss sg13_hv_nmos w=0.3u l=10u ng=1 $ open pin reads low, a 0.03 copy of the line unit, about 40 nA
xmf1n fast_bar fast vss vss sg13_hv_nmos w=0.3u l=5u ng=1 $ long and narrow for little current at vil and vih
xmf1p fast_bar fast vdd vdd sg13_hv_pmos w=1.2u l=5u ng=1 $ trip point near vdd/2
xmf2n fast_buf fast_bar vss vss sg13_hv_nmos w=0.3u l=1u ng=1 $ small, full-swing input
xmf2p fast_buf fast_bar vdd vdd sg13_hv_pmos w=0.9u l=1u ng=1 $ small, full-swing input

* fast-mode cascode gates
* the five switched units of each line are turned off at their cascode gates, so the mirror
* gates never move with the mode and no switch sits in a current path
xmsn ncasc_fast fast_buf ncasc vss sg13_hv_nmos w=1u l=0.6u ng=1 $ pass device, no dc current
xmsp pcasc_fast fast_bar pcasc vdd sg13_hv_pmos w=1u l=0.5u ng=1 $ pass device, no dc current
xmsno ncasc_fast fast_bar vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 $ minimum clamp for low-power mode
xmspo pcasc_fast fast_buf vdd vdd sg13_hv_pmos w=0.3u l=0.5u ng=1 $ minimum clamp for low-power mode

* sink lines
xmtu tail_unit nbias vss vss sg13_hv_nmos w=3.6u l=3u ng=1 $ 1.2 units, so the low-power tail is a fifth of the fast one for the offset at ss_hot
xmtuc ib_tail ncasc tail_unit vss sg13_hv_nmos w=9.6u l=1u ng=1 $ wide cascode for a small saturation voltage, scaled with xmtu
xmtf tail_fast nbias vss vss sg13_hv_nmos w=14.4u l=3u ng=5 $ 4.8 units, the fast tail unchanged
xmtfc ib_tail ncasc_fast tail_fast vss sg13_hv_nmos w=38.4u l=1u ng=5 $ their cascodes

xmou top_unit nbias vss vss sg13_hv_nmos w=3u l=3u ng=1 $ 1.25 uA unit, long for matching
xmouc ib_top ncasc top_unit vss sg13_hv_nmos w=8u l=1u ng=1 $ wide cascode for a small saturation voltage
xmof top_fast nbias vss vss sg13_hv_nmos w=15u l=3u ng=5 $ five units
xmofc ib_top ncasc_fast top_fast vss sg13_hv_nmos w=40u l=1u ng=5 $ five cascodes

xmqu pcas_unit nbias vss vss sg13_hv_nmos w=3u l=3u ng=1 $ 1.25 uA unit, long for matching
xmquc ib_pcas ncasc pcas_unit vss sg13_hv_nmos w=8u l=1u ng=1 $ wide cascode for a small saturation voltage
xmqf pcas_fast nbias vss vss sg13_hv_nmos w=15u l=3u ng=5 $ five units, the cascode replicas scale with the branches
xmqfc ib_pcas ncasc_fast pcas_fast vss sg13_hv_nmos w=40u l=1u ng=5 $ five cascodes

xmau abp_unit nbias vss vss sg13_hv_nmos w=3u l=3u ng=1 $ 1.25 uA unit, long for matching
xmauc ib_abp ncasc abp_unit vss sg13_hv_nmos w=8u l=1u ng=1 $ wide cascode for a small saturation voltage
xmaf abp_fast nbias vss vss sg13_hv_nmos w=15u l=3u ng=5 $ five units, the output stage scales with the mode
xmafc ib_abp ncasc_fast abp_fast vss sg13_hv_nmos w=40u l=1u ng=5 $ five cascodes

* source lines
xmnu ncas_unit pbias vdd vdd sg13_hv_pmos w=8u l=3u ng=1 $ 1.25 uA unit, long for matching
xmnuc ib_ncas pcasc ncas_unit vdd sg13_hv_pmos w=10u l=1u ng=1 $ wide cascode for a small saturation voltage
xmnf ncas_fast pbias vdd vdd sg13_hv_pmos w=40u l=3u ng=5 $ five units, the cascode replicas scale with the branches
xmnfc ib_ncas pcasc_fast ncas_fast vdd sg13_hv_pmos w=50u l=1u ng=5 $ five cascodes

xmbu abn_unit pbias vdd vdd sg13_hv_pmos w=8u l=3u ng=1 $ 1.25 uA unit, long for matching
xmbuc ib_abn pcasc abn_unit vdd sg13_hv_pmos w=10u l=1u ng=1 $ wide cascode for a small saturation voltage
xmbf abn_fast pbias vdd vdd sg13_hv_pmos w=40u l=3u ng=5 $ five units, as xmaf
xmbfc ib_abn pcasc_fast abn_fast vdd sg13_hv_pmos w=50u l=1u ng=5 $ five cascodes

* input-stage midpoint
* each replica carries 2.5 uA from two units and about 0.6 uA of divider current, and is
* scaled from its input device for 3.125 uA
xmrp replica_p replica_p vdd vdd sg13_hv_pmos w=50u l=0.8u ng=5 $ pmos input device at 15 uA, an earlier cut's current, same length
xmrps replica_p_sink nbias vss vss sg13_hv_nmos w=6u l=3u ng=2 $ two units
xmrpc replica_p ncasc replica_p_sink vss sg13_hv_nmos w=16u l=1u ng=2 $ two cascodes
xmrn replica_n replica_n vss vss sg13_hv_nmos w=51.6u l=1.5u ng=6 $ nmos input device at 12 uA, an earlier cut's current, same length
xmrns replica_n_feed pbias vdd vdd sg13_hv_pmos w=16u l=3u ng=2 $ two units
xmrnc replica_n pcasc replica_n_feed vdd sg13_hv_pmos w=20u l=1u ng=2 $ two cascodes
xrd1 replica_p vref vss rppd w=0.5u l=3400u $ about 1.75 Mohm
xrd2 vref replica_n vss rppd w=0.5u l=3400u $ matched to xrd1
xcref vref vss cap_cmim w=10u l=10u $ 150 fF filter
.ends

* allrail level shifter: 1.2 V logic to vdd, non-inverting
.subckt allrail_levelup vdd vdd_logic vss in out

* complementary drive on vdd_logic
xinv_n in_b in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives one pull-down gate at vdd_logic levels
xinv_p in_b in vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges

* cross-coupled stage
xpull_set latch_b in vss vss sg13_hv_nmos w=8u l=0.6u ng=4 $ wide, because 1.08 V logic leaves about 0.2 V of overdrive at -40 C
xpull_reset latch in_b vss vss sg13_hv_nmos w=8u l=0.6u ng=4 $ as xpull_set
xload_set latch_b latch vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 $ long and narrow, so the pull-downs win down to 0.8 V logic
xload_reset latch latch_b vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 $ as xload_set

* output buffer from latch, the node that an input low pulls down. gmin stepping pulls both latch
* nodes low while the loads are weak, so this output reads low (choppers straight) until the latch
* resolves; taken from latch_b it read high and threw the choppers across as gmin fell, and the
* amplifier's operating point then failed to converge.
xbuf_n latch_buf latch vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 $ small gate on latch, whose rise through the long load is the slow edge
xbuf_p latch_buf latch vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 $ as xbuf_n
xout_n out latch_buf vss vss sg13_hv_nmos w=1u l=0.6u ng=1 $ about 0.3 ns into the mode buffer and 15 fF at tt
xout_p out latch_buf vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 $ as xout_n
.ends

Level shifter
=============

``allrail_levelup`` (``netlist/allrail_levelup.spice``) brings one 1.2 V logic signal into the VDD
domain. It is a cross-coupled latch of sg13_hv devices set and reset by two NMOS pull-downs, which
take the input and its complement from an sg13_lv inverter on ``vdd_logic``. Two hv inverters in
series buffer the latch node ``latch`` into ``out``, a full-swing, non-inverted copy of ``in``. The
top level has three of them, for ``fast``, ``chop`` and ``phase``. No current flows from VDD while
the input is static, and the break-before-make gap of the choppers is made after the shifters, in
the phase generator.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vdd
     - supply
     - 3.0 V to 3.6 V
   * - vdd_logic
     - supply
     - 1.08 V to 1.32 V, the logic domain that drives ``in``
   * - vss
     - supply
     - ground of both domains
   * - in
     - in
     - logic input at ``vdd_logic`` levels
   * - out
     - out
     - ``in`` at VDD levels

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Role
   * - xinv_n, xinv_p
     - sg13_lv
     - 1/0.13, 2/0.13
     - 1
     - input inverter on ``vdd_logic``
   * - xpull_set, xpull_reset
     - sg13_hv_nmos
     - 8/0.6
     - 4
     - pull-downs, gates at logic levels
   * - xload_set, xload_reset
     - sg13_hv_pmos
     - 0.3/2
     - 1
     - cross-coupled loads
   * - xbuf_n, xbuf_p
     - sg13_hv_nmos, sg13_hv_pmos
     - 0.5/0.6, 1/0.5
     - 1
     - buffer inverter on ``latch``, drives ``latch_buf``
   * - xout_n, xout_p
     - sg13_hv_nmos, sg13_hv_pmos
     - 1/0.6, 2/0.5
     - 1
     - output inverter on ``latch_buf``, drives ``out``

The latch flips only if a pull-down, with no more than ``vdd_logic`` on its gate, sinks more
current than the opposite load supplies with the whole of VDD on its gate. At -40 C the hv NMOS
threshold leaves about 0.2 V of overdrive from 1.08 V logic. The pull-downs are therefore wide
(W/L of 13) and the loads narrow and long (W/L of 0.15), so the latch still flips at 0.8 V logic.
The long loads make the slow edge, which is the rise of ``out``. A rising input pulls
``latch_b`` down within about 0.2 ns at tt, but ``latch`` then rises through a load, and the output
follows it. The buffer inverter on ``latch`` is therefore kept small, to add little capacitance to
that node. A falling input pulls ``latch`` down directly, so the fall of ``out`` is fast. Every hv
device is at least 0.6 um (NMOS) or 0.5 um (PMOS) long. The loads and both inverters see the whole
of VDD from gate to source, which is 3.6 V at ff_cold and above the kit's 3.3 V rating, as for the
bias's mode buffer.

Testbench
---------

``bench/levelshift.spice`` runs two shifters. Each is driven from its own sg13_lv inverter on
``vdd_logic``, sized as the kit's ``sg13g2_inv_1``, with 5 fF of wire at ``in``. One is loaded as
``fast_hv`` (the bias's mode-buffer inverter, xmf1n 0.3/5 um and xmf1p 1.2/5 um, and 15 fF) and one
as ``phase_hv`` (15 fF for the phase generator's input gates and 15 fF of wire). The input toggles
at 500 kHz for two periods. Each shifter has its own VDD source, so its current excludes the load's.
The post script (``bench/post/levelshift.py``, with ``allrail/edges.py``) prints these figures,
each the worst of the two shifters.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - swing_pct
     - smaller of the settled high over VDD and one less the settled low over VDD, in percent
   * - rise_ns, fall_ns
     - delay from half of ``vdd_logic`` at ``in`` to half of VDD at ``out``, largest of each edge
   * - delay_ns
     - larger of rise_ns and fall_ns
   * - idle_na
     - largest current from VDD in the settled windows before each edge
   * - i_500k_ua
     - mean current from VDD over one period at 500 kHz, static current included

The delay measurement refuses a run in which an input edge has no output edge of the same sense
before the next input edge, so a stalled or inverting shifter fails the bench.

Two rows of ``signoff/allrail.toml`` judge the bench at every locked corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Reason
   * - levelshift_swing
     - swing_pct
     - at least 98 %
     - a level within 2% of its rail keeps the next stage's devices below threshold, and a
       stalled latch sits hundreds of mV from the rail
   * - levelshift_delay
     - delay_ns
     - at most 20 ns
     - 2% of the 1 us half-period at 500 kHz. The shifter's delay moves the chopping edges
       against the clock but not the break-before-make gap, and a latch close to stalling slows to
       tens of ns before it stops

The kit's level shifter
-----------------------

The kit's I/O library holds ``sg13g2_LevelUp``, the same latch with 1.9/0.45 um pull-downs,
0.3/0.45 um loads, a 1.9/0.45 um and 3.9/0.45 um output inverter and a larger lv input inverter.
The kit characterises it only at 125 C on the slow side. It was run in the same testbench with
both instances replaced by ``sg13g2_LevelUp`` (its ``vdd`` on ``vdd_logic``, its ``iovdd`` on
VDD), in a configuration outside the repository whose cell schematic is the kit's I/O SPICE
netlist, by ``signoff sim CONFIG kitshift --corner CORNER --schematic`` on commit d842c62. The
corners sf_cold_3v0 to fs_cold_3v6 are sf and fs at -40 C with 1.08 V logic and passives at bcs,
added in that configuration, and their VDD is in their name. The figures come from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (%)
     - Rise (ns)
     - Fall (ns)
     - Static current (pA)
     - Current at 500 kHz (uA)
   * - tt
     - 100.00
     - 0.71
     - 0.75
     - 1.3
     - 0.17
   * - ss_hot
     - 100.00
     - 1.56
     - 1.41
     - 92
     - 0.16
   * - ss_cold
     - 100.00
     - 1.27
     - 1.00
     - below 0.1
     - 0.16
   * - ff_cold
     - 100.00
     - 0.39
     - 0.49
     - 7.4
     - 0.18
   * - ff_hot
     - 100.00
     - 0.86
     - 0.94
     - 841
     - 0.16
   * - sf_cold_3v0
     - 100.00
     - 1.19
     - 0.90
     - 0.3
     - 0.17
   * - sf_cold_3v6
     - 100.00
     - 1.57
     - 1.49
     - 1.5
     - 0.27
   * - fs_cold_3v0
     - 100.00
     - 0.71
     - 0.72
     - below 0.1
     - 0.14
   * - fs_cold_3v6
     - 100.00
     - 0.81
     - 0.70
     - below 0.1
     - 0.20

The cell switches full swing at 1.08 V logic at every corner, so the stall that the design review
predicted (row B3) was not seen on the schematic. Its margin is small, though. With ``vdd_logic``
swept by ``--at vdd_logic=1.0,0.95,0.9,0.85,0.8,0.75`` in the same runs, its worst delay rose to
10.7 ns at 1.0 V and 194 ns at 0.95 V at sf_cold_3v6, and it stalled at 0.9 V at both sf_cold_3v6
and ss_cold (table below). Its hv devices are also 0.45 um long, shorter than the project's
0.6 um (NMOS) and 0.5 um (PMOS) for 3.6 V. For both reasons it was not adopted, and
``allrail_levelup`` replaces it.

Results
-------

The locked corners come from ``signoff sim signoff/allrail.toml levelshift --corner CORNER
--schematic -j 1`` on commit 99c7f32. The sf and fs corners come from the same bench and command in
a configuration outside the repository (the locked corners' kind, kit, models and spice settings,
the four corners above and ``allrail_levelup`` as its one cell), on the same commit. All figures
come from the schematic. No run of ``allrail_levelup`` on this page took more than 2784 transient
points.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (%)
     - Rise (ns)
     - Fall (ns)
     - Static current (pA)
     - Current at 500 kHz (uA)
   * - tt
     - 100.00
     - 2.14
     - 0.50
     - 0.7
     - 0.15
   * - ss_hot
     - 100.00
     - 3.53
     - 0.82
     - 68
     - 0.14
   * - ss_cold
     - 100.00
     - 2.20
     - 0.60
     - below 0.1
     - 0.13
   * - ff_cold
     - 100.00
     - 1.39
     - 0.33
     - 4.1
     - 0.17
   * - ff_hot
     - 100.00
     - 2.91
     - 0.61
     - 470
     - 0.15
   * - sf_cold_3v0
     - 100.00
     - 1.94
     - 0.50
     - 0.2
     - 0.14
   * - sf_cold_3v6
     - 100.00
     - 1.63
     - 0.49
     - 0.8
     - 0.17
   * - fs_cold_3v0
     - 100.00
     - 1.97
     - 0.49
     - below 0.1
     - 0.13
   * - fs_cold_3v6
     - 100.00
     - 1.64
     - 0.47
     - below 0.1
     - 0.17

Both rows are met at every locked corner, with the largest delay 3.53 ns at ss_hot. The static
current is at most 0.47 nA (ff_hot), and two toggling shifters (``chop`` and ``phase``) draw at most
0.35 uA at 500 kHz, load charging included, out of the chopper drive's 10 uA.

The margin against low logic levels was found by the same commands with ``--at
vdd_logic=1.0,0.95,0.9,0.85,0.8,0.75``, on commit d842c62 for ``sg13g2_LevelUp`` and on commit
99c7f32 for ``allrail_levelup``. The figures come from the schematic. The table gives the larger of
the two delays in ns, and a stall is a run that the delay measurement refused.

.. list-table::
   :header-rows: 1

   * - Cell, corner
     - 1.0 V
     - 0.95 V
     - 0.9 V
     - 0.85 V
     - 0.8 V
     - 0.75 V
   * - sg13g2_LevelUp, sf_cold_3v6
     - 10.7
     - 194
     - stalled
     - stalled
     - stalled
     - stalled
   * - sg13g2_LevelUp, ss_cold
     - 3.5
     - 94
     - stalled
     - stalled
     - stalled
     - stalled
   * - allrail_levelup, sf_cold_3v6
     - 1.72
     - 1.82
     - 2.00
     - 2.43
     - 4.10
     - 32.3
   * - allrail_levelup, ss_cold
     - 2.32
     - 2.45
     - 2.69
     - 3.25
     - 6.03
     - stalled

Operating point
---------------

``out`` is taken from ``latch`` because of how ngspice finds the amplifier's operating point. While
gmin is stepped down, the loads are weak and both latch nodes are pulled low. ``latch`` low gives
``out`` low, which holds the choppers straight until the latch resolves. The shifter first took
``out`` from ``latch_b`` through one inverter. ``out`` then read high during gmin stepping and threw
the choppers across as gmin fell, so gmin stepping and source stepping both failed and ngspice fell
back to the transient operating point. The offset bench (``signoff sim signoff/allrail.toml offset
--corner tt --samples 0 --at fast=1 --at cm_position=0`` with the extracted core, commit 99c7f32)
took 18.0 s with the earlier shifter of commit 375309e in place of the present one and fell back to
the transient operating point three times. With the present shifter it took 5.8 s, every operating
point converged by dynamic gmin stepping, and the offset agreed within 0.1 uV.

Not run
-------

The shifter is not drawn, so every figure is from the schematic without wiring. Mismatch was not
run. The state of ``out`` while ``vdd_logic`` is off and VDD is on was not simulated. With both
pull-downs off the latch then keeps whatever state it powered up in. Inside the amplifier only the
operating point and the offset were checked, by the single offset run above, and the shifter's
delays were not measured there.

Crossing runs
=============

The locked corners pair slow transistors with high passives and fast transistors with low passives,
and ``ff_hot`` adds fast transistors at 3.0 V and 125 C. The specification's ranges also allow the
crossings below. ``make crossing`` runs them through ``signoff/crossing/allrail_crossing.toml``, a
configuration that CI does not pick up. It includes the amplifier's cells, spice settings and
benches from ``signoff/allrail.benches.toml``, so it simulates the same netlists as CI: the drawn
core as extracted with its fingers merged, and the bias as its schematic. It cannot include the
locked limits, because they bring the locked corners, so its rows restate the locked limits and
judge them at every crossing.

Every bench that a row uses runs at every crossing: cm (unity-gain frequency, flatness and phase
margin), gain, psrr, current, startup (every supply ramp, both modes) and buffer (the staircase with
a mode change). The offset, noise, takeover, stress and model benches have no row here and are not
run. The specification states supply current at the typical corner alone, so the two current rows
are records at the crossings rather than limits.

Corners
-------

The beta multiplier holds the gm of an NMOS reference to its rppd resistor, so rppd at bcs raises
every current, and cap_cmim at bcs raises the unity-gain frequency. Both cost headroom, DC gain and
phase margin. Passives at wcs lower the currents and the unity-gain frequency. Each skewed corner
takes the case that hurts the rows that are tightest there: the DC gain at 125 C and 3.0 V, and the
phase margin at -40 C. The hbt case follows the passives, although the amplifier has no HBT.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - rppd, cap_cmim, hbt
     - vdd_logic
     - Reason
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -40 C
     - wcs
     - 1.32 V
     - slow and cold at high supply
   * - ss_hot_bcs
     - ss
     - 3.0 V
     - 125 C
     - bcs
     - 1.08 V
     - slow transistors against low passives
   * - ff_cold_wcs
     - ff
     - 3.6 V
     - -40 C
     - wcs
     - 1.32 V
     - fast transistors against high passives
   * - sf_hot_3v0
     - sf
     - 3.0 V
     - 125 C
     - bcs
     - 1.08 V
     - the most current at the low supply leaves the summing cascodes and mirrors the least headroom
   * - fs_hot_3v0
     - fs
     - 3.0 V
     - 125 C
     - bcs
     - 1.08 V
     - the most current, with ``gn`` lowest over the bottom mirror and the NMOS cascode (fast NMOS)
   * - sf_cold_3v0
     - sf
     - 3.0 V
     - -40 C
     - bcs
     - 1.08 V
     - higher unity-gain frequency for less phase margin, higher currents for less headroom
   * - fs_cold_3v0
     - fs
     - 3.0 V
     - -40 C
     - bcs
     - 1.08 V
     - as sf_cold_3v0
   * - sf_cold_3v6
     - sf
     - 3.6 V
     - -40 C
     - bcs
     - 1.32 V
     - higher unity-gain frequency against the output pole for less phase margin, as at ff_cold
   * - fs_cold_3v6
     - fs
     - 3.6 V
     - -40 C
     - bcs
     - 1.32 V
     - as sf_cold_3v6

The earlier crossing ``ff_hot_3v0`` (ff, 3.0 V, 125 C, bcs) is now the locked corner ``ff_hot``,
which CI runs.

Results
-------

Every figure in this section and the two that follow is from one ``make crossing JOBS=2`` on
commit 0cf2565 (extracted core with merged fingers, schematic bias), except the operating points
run by hand, which say so. It ended in SIGNOFF FAIL with 11 of 13 rows
met, and its spec check took 2650 s on two cores. The run precedes the repair of the summing circuit
for the DC gain at 125 C and 3.0 V, and its figures will be renewed by a rerun on the repaired
circuit. The flatness with the follower end points is a row of the amplifier's configuration alone
and is printed here by the cm bench.

.. list-table:: Fast mode
   :header-rows: 1

   * - Crossing
     - Smallest UGF (MHz, at least 10)
     - Flatness, held sweep (at most 1.3)
     - Flatness with the follower end points
     - Smallest phase margin (deg, at least 50)
     - Smallest DC gain (dB, at least 85)
     - VDD and VSS rejection at 100 kHz (dB, at least 35)
     - VDD and VSS rejection at 1 MHz (dB, at least 20)
     - Start-up error (mV, at most 5)
     - Supply current (uA)
   * - ss_cold_3v6
     - 15.32
     - 1.172
     - 1.236
     - 64.6
     - 97.1
     - 55.2, 47.0
     - 35.1, 27.1
     - 0.033
     - 300
   * - ss_hot_bcs
     - 16.93
     - 1.154
     - 1.435
     - 56.0
     - 77.9
     - 57.5, 49.4
     - 37.2, 29.4
     - 0.103
     - 597
   * - ff_cold_wcs
     - 15.80
     - 1.170
     - 1.231
     - 63.9
     - 96.6
     - 55.5, 47.3
     - 35.4, 27.4
     - 0.039
     - 308
   * - sf_hot_3v0
     - 16.76
     - 1.141
     - 1.464
     - 54.6
     - 76.1
     - 57.5, 49.6
     - 37.3, 29.6
     - 0.138
     - 603
   * - fs_hot_3v0
     - 16.00
     - 1.161
     - 1.506
     - 53.5
     - 71.1
     - 57.5, 49.3
     - 37.4, 29.4
     - 0.200
     - 601
   * - sf_cold_3v0
     - 22.19
     - 1.174
     - 1.251
     - 53.4
     - 98.0
     - 58.4, 50.3
     - 38.3, 30.4
     - 0.037
     - 357
   * - fs_cold_3v0
     - 21.70
     - 1.193
     - 1.270
     - 53.6
     - 97.3
     - 58.3, 50.1
     - 38.1, 30.2
     - 0.041
     - 356
   * - sf_cold_3v6
     - 22.47
     - 1.199
     - 1.289
     - 53.0
     - 98.0
     - 58.6, 50.5
     - 38.5, 30.6
     - 0.036
     - 388
   * - fs_cold_3v6
     - 21.98
     - 1.218
     - 1.308
     - 53.2
     - 97.4
     - 58.5, 50.3
     - 38.3, 30.4
     - 0.040
     - 386

.. list-table:: Low-power mode, and the staircase in both modes
   :header-rows: 1

   * - Crossing
     - Smallest UGF (MHz, at least 1.5)
     - Smallest phase margin (deg, at least 50)
     - Smallest DC gain (dB, at least 85)
     - Start-up error (mV, at most 5)
     - Supply current (uA)
     - Staircase error, up in fast mode and down in low power (mV, at most 5)
   * - ss_cold_3v6
     - 3.64
     - 77.9
     - 101.1
     - 0.002
     - 68.9
     - 0.038
   * - ss_hot_bcs
     - 4.39
     - 74.4
     - 88.3
     - 0.006
     - 129.6
     - 0.117
   * - ff_cold_wcs
     - 3.72
     - 77.7
     - 101.1
     - 0.003
     - 71.5
     - 0.045
   * - sf_hot_3v0
     - 4.39
     - 73.3
     - 84.2
     - 0.010
     - 130.5
     - 0.162
   * - fs_hot_3v0
     - 4.33
     - 71.9
     - 76.3
     - 0.021
     - 130.3
     - 0.232
   * - sf_cold_3v0
     - 5.36
     - 73.4
     - 101.0
     - 0.003
     - 80.0
     - 0.041
   * - fs_cold_3v0
     - 5.37
     - 73.7
     - 100.5
     - 0.003
     - 79.8
     - 0.044
   * - sf_cold_3v6
     - 5.59
     - 73.5
     - 102.4
     - 0.002
     - 88.6
     - 0.041
   * - fs_cold_3v6
     - 5.59
     - 73.9
     - 101.9
     - 0.003
     - 88.7
     - 0.044

Convergence
-----------

Every bench converged at every crossing. Each operating point that ngspice's iterative method missed
was reached by its transient fallback (signoff notes this for cm, gain, psrr and startup), and every
transient ran to its stop time. The cm bench at ff_cold_wcs in low-power mode, whose operating point
failed at one level in the run on commit e340fb5, converged at every level.

A fallback that ends before the loop settles would shift the operating point without an error. A
copy of the gain deck of fs_hot_3v0 was therefore run by hand at its worst level in each mode with
the transient operating point held for 40 us instead of 4 us, and every printed node voltage agreed
to all seven digits (output at 2.6996 V in fast mode and 1.8999 V in low-power mode, against 2.7 V
and 1.9 V).

Misses
------

DC gain at the three hot crossings with low passives. The smallest gain is 71.1 dB at fs_hot_3v0,
76.1 dB at sf_hot_3v0 and 77.9 dB at ss_hot_bcs in fast mode (input 0.1 V, output 2.7 V), and 76.3
dB at fs_hot_3v0 and 84.2 dB at sf_hot_3v0 in low-power mode (input 0.1 V, output 1.9 V). At
fs_hot_3v0 with the input at 0.1 V the gain stays below 85 dB at every output level in fast mode. An
operating point at those levels, from copies of that run's gain decks and cells run by hand in
ngspice (extracted core, schematic bias), shows the NMOS cascode on the ``gn`` side (``xmn6``) out
of saturation in both modes, while the bottom mirror (``xmn4``) has more drain voltage than it
needs:

.. list-table::
   :header-rows: 1

   * - Crossing and mode
     - ``gn`` (V)
     - ``xmn6`` VDS against VDSAT (V)
     - ``xmn4`` VDS against VDSAT (V)
   * - fs_hot_3v0, fast
     - 0.700
     - 0.142 against 0.239
     - 0.558 against 0.370
   * - fs_hot_3v0, low power
     - 0.550
     - 0.083 against 0.163
     - 0.467 against 0.210
   * - sf_hot_3v0, fast
     - 0.757
     - 0.176 against 0.237
     - 0.581 against 0.377
   * - sf_hot_3v0, low power
     - 0.605
     - 0.121 against 0.161
     - 0.484 against 0.212

The cascode gate ``ib_ncas`` comes from the fixed diode ``xmncb``, which leaves the mirror's drain
0.19 to 0.27 V above its saturation voltage. In every case ``gn`` exceeds the sum of the two
saturation voltages, by 0.09 V at fs_hot_3v0 in fast mode and by 0.14 to 0.23 V elsewhere. The
proposed mend is to bias the NMOS cascode from a replica stack (mirror and cascode in series
carrying a copy of the branch current), so that the mirror's drain follows its own saturation
voltage. Note that 0.09 V at fs_hot_3v0 is short of the 0.1 V margin of the headroom budget, so that
crossing also needs a higher floor of ``gn`` or lower saturation voltages in the stack. This case
stays listed in ``signoff/pending``.

Supply current in low-power mode reaches 129.6 to 130.5 uA at the three hot crossings, above the 120
uA that the specification states at the typical corner alone. The figures are records for the
datasheet, as is 603 uA in fast mode.

The flatness with the follower end points, which has a row only in the amplifier's configuration,
reaches 1.435 to 1.506 at the three hot crossings and 1.308 at fs_cold_3v6, against 1.3. The hot
cases come with the gain loss above. The cause at fs_cold_3v6 was not analysed.

The phase margin is met everywhere, and is closest to its limit at the skewed cold corners (53.0 to
53.6 deg in fast mode), where low cap_cmim puts the unity-gain frequency at 21.7 to 29.0 MHz.

Earlier attempts at ff_hot_3v0
------------------------------

Before ``ff_hot_3v0`` became the locked ``ff_hot``, ``signoff sim
signoff/crossing/allrail_crossing.toml gain --corner ff_hot_3v0`` on commit d83acba gave 69.3 dB in
fast mode and 72.9 dB in low-power mode (extracted core, schematic bias), with ``xmn6`` at 0.128 V
drain-source against 0.241 V of saturation and the bottom mirror at 0.55 V against 0.37 V at the
worst level. Four attempts, each on a copy of the project with the core drawn and extracted again,
gave these gains at ff_hot_3v0 (fast, low-power mode):

- The NMOS cascode-bias diode ``xmncb`` twice as wide (0.6 um): 79.7 dB, 89.4 dB.
- The same with the bottom mirror 1.5 times wider (36 um, six fingers): 83.2 dB, 89.8 dB, and 92.0
  dB at ss_cold and 89.1 dB at ss_hot, but the wider mirror lowers the mirror pole that sets the
  phase margin at ff_cold, which was not run.
- The PMOS output device and its class-AB replica 1.5 times wider: 70.9 dB, 73.0 dB.
- The diode ``xmncb`` at 1 um with the wider mirror: 76.3 dB, 90.9 dB, as the mirror then leaves
  saturation.

None was adopted. The best, 83.2 dB, is below 85 dB, and each moves the locked corners.

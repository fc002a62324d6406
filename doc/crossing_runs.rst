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

Every figure below is from one ``make crossing JOBS=4`` on commit f29882d, after the summing circuit
was rebiased for ff_hot (extracted core with merged fingers, schematic bias), except the start-up
errors. That run's startup bench stopped at fs_cold_3v0 and fs_cold_3v6 in fast mode (below), and
the start-up errors come from ``signoff sim signoff/crossing/allrail_crossing.toml startup`` at every
crossing with the startup deck of 7bc68c0 on the same circuit. The run ended in SIGNOFF FAIL on the
follower flatness, on the low-power supply current, which is a record here, and on that stop.

.. list-table:: Fast mode
   :header-rows: 1

   * - Crossing
     - Smallest UGF (MHz, at least 10)
     - Flatness, held sweep (at most 1.3)
     - Flatness with the follower end points (at most 1.3)
     - Smallest phase margin (deg, at least 50)
     - Smallest DC gain (dB, at least 85)
     - VDD and VSS rejection at 100 kHz (dB, at least 35)
     - VDD and VSS rejection at 1 MHz (dB, at least 20)
     - Start-up error (mV, at most 5)
     - Supply current (uA)
   * - ss_cold_3v6
     - 15.00
     - 1.162
     - 1.230
     - 65.7
     - 98.5
     - 56.4, 46.3
     - 36.8, 26.2
     - 0.010
     - 315
   * - ss_hot_bcs
     - 17.49
     - 1.149
     - 1.369
     - 59.0
     - 91.4
     - 58.7, 48.6
     - 38.3, 28.7
     - 0.023
     - 624
   * - ff_cold_wcs
     - 15.49
     - 1.160
     - 1.226
     - 65.1
     - 98.0
     - 56.6, 46.6
     - 37.1, 26.4
     - 0.014
     - 322
   * - sf_hot_3v0
     - 17.62
     - 1.138
     - 1.381
     - 58.4
     - 90.4
     - 58.8, 48.9
     - 38.4, 28.9
     - 0.029
     - 630
   * - fs_hot_3v0
     - 17.57
     - 1.155
     - 1.373
     - 58.7
     - 89.9
     - 58.8, 48.7
     - 38.5, 28.7
     - 0.032
     - 628
   * - sf_cold_3v0
     - 21.72
     - 1.167
     - 1.250
     - 54.5
     - 98.4
     - 59.7, 49.6
     - 39.5, 29.6
     - 0.015
     - 375
   * - fs_cold_3v0
     - 21.24
     - 1.186
     - 1.268
     - 54.8
     - 97.8
     - 59.5, 49.4
     - 39.4, 29.4
     - 0.018
     - 373
   * - sf_cold_3v6
     - 21.99
     - 1.191
     - 1.289
     - 54.2
     - 98.5
     - 59.9, 49.8
     - 39.9, 29.8
     - 0.014
     - 406
   * - fs_cold_3v6
     - 21.50
     - 1.211
     - 1.307
     - 54.5
     - 97.9
     - 59.7, 49.6
     - 39.6, 29.6
     - 0.017
     - 404

.. list-table:: Low-power mode, and the staircase with its mode change
   :header-rows: 1

   * - Crossing
     - Smallest UGF (MHz, at least 1.5)
     - Smallest phase margin (deg, at least 50)
     - Smallest DC gain (dB, at least 85)
     - Start-up error (mV, at most 5)
     - Supply current (uA)
     - Staircase error (mV, at most 5)
   * - ss_cold_3v6
     - 4.17
     - 76.6
     - 98.5
     - 0.006
     - 73
     - 0.64
   * - ss_hot_bcs
     - 4.80
     - 72.2
     - 95.1
     - 0.009
     - 138
     - 1.11
   * - ff_cold_wcs
     - 4.28
     - 76.5
     - 98.7
     - 0.004
     - 76
     - 0.66
   * - sf_hot_3v0
     - 4.90
     - 72.9
     - 94.9
     - 0.007
     - 139
     - 1.11
   * - fs_hot_3v0
     - 5.03
     - 73.3
     - 94.4
     - 0.006
     - 139
     - 0.99
   * - sf_cold_3v0
     - 6.17
     - 71.4
     - 97.8
     - 0.004
     - 85
     - 0.67
   * - fs_cold_3v0
     - 6.19
     - 71.8
     - 97.3
     - 0.002
     - 85
     - 0.66
   * - sf_cold_3v6
     - 6.40
     - 71.6
     - 99.4
     - 0.004
     - 94
     - 0.62
   * - fs_cold_3v6
     - 6.42
     - 72.1
     - 98.9
     - 0.003
     - 94
     - 0.62

Convergence
-----------

Every bench converged at every crossing except the startup bench at fs_cold_3v0 and fs_cold_3v6 in
fast mode. There its ramp that stalls at 1.4 V stopped ('timestep too small') at 8.04 us, at a supply
of 1.13 V, where the bias's start-up jump falls inside the 10 us ramp. The deck ran that event at a
maximum step of 0.25 us. The same event alone, from that run's deck, stopped again at 0.25 us and ran
through at 0.1 us, or at 0.25 us with reltol 1e-5. The deck now takes 0.1 us for that event (design
notes, Start-up jump on the slow ramps), and the rerun above converged at every crossing in both
modes. Each operating point that ngspice's iterative method missed was reached by its transient
fallback, and the gain and cm benches refuse an operating point whose output is more than 20 mV from
its target.

Misses
------

The flatness with the follower end points reaches 1.369 to 1.381 at the three hot crossings with low
passives and 1.307 at fs_cold_3v6, against 1.3. As at the locked ff_hot (1.378), the true followers
at 0.1 V and VDD - 0.1 V lose about 17% of the held sweep's unity-gain frequency at 125 C and 3.0 V,
while the takeover peak adds about 13%. The row is listed in ``signoff/pending``.

Supply current in low-power mode reaches 137.9 to 138.9 uA at the three hot crossings with low
passives, above the 120 uA that the specification states at the typical corner alone. Every bias line
follows 1/R and rises with temperature. The figures are records for the datasheet, as is 631 uA in
fast mode.

The DC gain, which fell to 71.1 dB at fs_hot_3v0 before the repair, is now at least 89.9 dB at every
crossing (fs_hot_3v0, fast mode). The phase margin is closest to its limit at the skewed cold
corners (54.2 to 54.8 deg in fast mode). The staircase error is largest at the hot crossings
(0.99 to 1.11 mV).

Before the repair
-----------------

A first ``make crossing JOBS=2`` on commit 0cf2565, before the summing circuit was rebiased, gave a
DC gain of 71.1 dB at fs_hot_3v0, 76.1 dB at sf_hot_3v0 and 77.9 dB at ss_hot_bcs in fast mode
(input 0.1 V, output 2.7 V), and 76.3 dB and 84.2 dB at fs_hot_3v0 and sf_hot_3v0 in low-power mode.
Hand runs of its gain decks at the worst levels showed the NMOS cascode ``xmn6`` out of saturation
(0.142 V against 0.239 V at fs_hot_3v0 in fast mode) with the bottom mirror 0.19 V to 0.27 V above
its own saturation voltage, as at the locked ff_hot. Every bench converged at every crossing in that
run, and the flatness with the follower end points reached 1.435 to 1.506 at the hot crossings.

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

Crossing runs
=============

The locked corners pair slow transistors with high passives and fast transistors with low
passives. The specification's ranges also allow the crossings below, which ``make crossing`` runs
through ``signoff/crossing/allrail_crossing.toml``, a configuration that CI does not pick up. It runs
the shortest benches of the amplifier once at each crossing: current (start-up of the bias and the
supply current), psrr, gain and cm (unity-gain frequency, flatness and phase margin). The core is the
extracted layout with its fingers merged, as in CI, and the bias is the schematic. Its rows copy the
specification's limits and judge them at every crossing, which CI does not.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - rppd, cap_cmim
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -40 C
     - wcs
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 125 C
     - bcs
   * - ss_hot_bcs
     - ss
     - 3.0 V
     - 125 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 3.6 V
     - -40 C
     - wcs

Results
-------

Every figure below is from one ``make crossing JOBS=8`` on commit e340fb5 (extracted core,
schematic bias), which ended in SIGNOFF FAIL with 7 of 11 rows met, except the two low-power
figures at ff_cold_wcs marked below. Since that run the NMOS tail mirror was lengthened from 4 um to
8 um (doc/design_notes.rst, Tail mirror ratio moving with the NMOS source node) and the cm deck's
transient operating point was given a 10 ns step; ``make crossing`` has not been run again on that
circuit.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_hot_bcs
     - ff_cold_wcs
   * - smallest unity-gain frequency, fast mode (MHz)
     - 15.32
     - 15.87
     - 16.99
     - 15.80
   * - largest unity-gain frequency, held sweep, fast mode (MHz)
     - 18.86
     - 23.94
     - 24.07
     - 19.42
   * - flatness, held sweep, fast mode
     - 1.168
     - 1.135
     - 1.144
     - 1.167
   * - flatness with the follower end points, fast mode
     - 1.231
     - 1.508
     - 1.417
     - 1.229
   * - smallest unity-gain frequency, low-power mode (MHz)
     - 3.66
     - 4.34
     - 4.43
     - 3.72 (a)
   * - smallest phase margin, fast and low-power mode (deg)
     - 63.4, 77.6
     - 50.3, 69.5
     - 55.0, 74.2
     - 62.7, 77.7 (a)
   * - smallest DC gain, fast and low-power mode (dB)
     - 97.1, 101.1
     - 69.3, 72.9
     - 77.9, 88.3
     - 96.6, 101.1
   * - VDD and VSS rejection at 100 kHz, fast mode (dB)
     - 55.2, 47.0
     - 57.6, 49.5
     - 57.5, 49.3
     - 55.5, 47.3
   * - VDD and VSS rejection at 1 MHz, fast mode (dB)
     - 35.1, 27.1
     - 37.5, 29.6
     - 37.2, 29.4
     - 35.4, 27.3
   * - supply current, fast and low-power mode (uA)
     - 301, 69
     - 607, 132
     - 598, 130
     - 308, 72

Misses
------

- DC gain at the two hot crossings with low passives: 69.3 dB (ff_hot_3v0) and 77.9 dB (ss_hot_bcs)
  in fast mode, against 85 dB, both with the input at 0.1 V and the output at 2.7 V, and 72.9 dB in
  low-power mode at ff_hot_3v0. The beta multiplier's current follows 1/R and rises with
  temperature, so at 125 C with rppd at bcs every current is about 45% above tt while the supply is
  3.0 V. The cascodes and the bottom mirror then leave saturation. This case is not mended and is
  listed in ``signoff/pending``.

  At commit d83acba, ``signoff sim signoff/crossing/allrail_crossing.toml gain --corner
  ff_hot_3v0`` still gave 69.3 dB and 72.9 dB. An operating point of that run's deck at the worst
  level (input 0.1 V, output 2.7 V, fast mode) shows the NMOS cascode on the ``gn`` side (``xmn6``)
  at 0.128 V drain-source against 0.241 V of saturation, the PMOS cascode ``xmp5`` at 0.198 V
  against 0.239 V, and the bottom mirror at 0.55 V against 0.37 V. Four attempts, each on a copy of
  the project with the core drawn and extracted again, gain bench at ff_hot_3v0 (fast, low-power
  mode):

  - the NMOS cascode-bias diode ``xmncb`` twice as wide (0.6 um), which lowers the cascode gate and
    the mirror's drains: 79.7 dB, 89.4 dB;
  - the same with the bottom mirror 1.5 times wider (36 um, six fingers), which lowers its
    saturation voltage: 83.2 dB, 89.8 dB; at the locked corners this copy gave 92.0 dB at ss_cold and
    89.1 dB at ss_hot (85.9 dB in the design), but the wider mirror lowers the mirror pole that sets
    the phase margin at ff_cold, which was not run;
  - the PMOS output device and its class-AB replica 1.5 times wider: 70.9 dB, 73.0 dB;
  - ``xmncb`` at 1 um with the wider mirror: 76.3 dB, 90.9 dB, as the mirror then leaves
    saturation.

  The best, 83.2 dB, is still below 85 dB, and none of these was adopted: each moves the locked
  corners, whose whole run (cm for the phase margin, then CI and the datasheet) did not fit in the
  session.
- The flatness with the follower end points reaches 1.508 and 1.417 at the same two crossings,
  above the 1.3 of the project row, for the same reason. It is listed with the gain.
- ff_cold_wcs in low-power mode: in the ``make crossing`` run the cm bench's operating point failed
  at one level (transient operating point, timestep too small), so neither its unity-gain frequency
  nor its phase margin were measured. (a) With the 8 um tail mirror and the cm deck's 10 ns step,
  ``signoff sim signoff/crossing/allrail_crossing.toml cm --corner ff_cold_wcs`` on commit
  382b116 (extracted core, schematic bias) converged at every level and gave 3.72 MHz and 77.7 deg
  in low-power mode, both met; in fast mode the same run gave 15.80 MHz, a flatness of 1.170 (1.231
  with the follower end points) and 63.9 deg.
- Supply current: 607 uA and 132 uA at ff_hot_3v0. The specification states supply current at the
  typical corner alone, so the 120 uA row is not a limit here. The figure is recorded for the
  datasheet.

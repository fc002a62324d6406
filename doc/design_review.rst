Design review
=============

The plan of Allrail was reviewed against the specification before design work began, by working
concrete cases through it at the worst corners. Each fault below was shown with its failing case.
The table gives the fix taken into the design and the test or run that covers the fault now.
Where a part is not built yet, the cover is named as pending and the fault stands in
``signoff/pending``. The plan beyond the specification (a fifth corner, a chopped mode with its
logic, the whole macro drawn) had a review of its own, whose faults are the B rows. B2 to B4 concern
the chopped mode, whose analog half is built. B5 concerns the power-down, which is not built yet and
stands in ``signoff/pending``. The C rows come from the review of the fast mode's margin, the
power-down and the drawn leaves. C3 and C4 concern the power-down and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A dead or half-started bias reads well: the start-up follower at VDD/2 sits on the load's
       return, the current rows have only upper limits, and an offset at VDD/2 reads zero.
     - high
     - Start-up followers at 0.25 VDD and 0.75 VDD. The startup, current and offset benches check
       that the output follows the input over 50 mV at a quarter of the supply (slope 0.99 to 1.01)
       and print no figure otherwise.
     - The slope check in ``bench/post/startup.py``, ``current.py`` and ``offset.py``. The fault
       ``startup_pullup_gate`` ties the start-up pull-up's gate to VDD in a copy, so neither injector
       acts, and must fail the ``startup`` row. Run by hand on that copy at tt (schematic), the startup bench
       printed no figure (follower slope 0.05) and neither did the current bench, while the offset
       bench without mismatch printed -532 mV at VDD/2, far outside its limit.
   * - R2
     - At ss_hot in fast mode the unity-gain frequency at the ends of the range fell to about
       10 MHz once the mirror doublet, the rppd temperature coefficient, the fall of gm/ID at
       125 C, the MIM perimeter and the output Cgd were counted.
     - high
     - Tail raised to 35 uA, bottom mirror at gm/ID of about 6, now 2 um long with its pole at
       177 MHz at tt (``mirror_pole_mhz`` of the cm bench, extracted core; 77 MHz with the first
       3 um mirror), compensation of 2.7 pF, chain recomputed from the ss_hot gm/ID tables by
       ``allrail/size.py`` (11.8 MHz).
     - ``allrail/size.py`` prints the chain from the ss_hot tables and fails below 11.5 MHz. The
       cm bench steps by 20 mV across the takeover and over the top 0.3 V of the range at every
       corner and prints the mirror pole (``mirror_pole_mhz``) from the operating point.
   * - R3
     - At ss_cold and 3.0 V a ``vref`` made from an rppd drop or two PMOS diodes puts the takeover
       outside the pairs' conduction limits and leaves a gm hole at one edge.
     - medium
     - ``vref`` is the ratiometric midpoint of a PMOS and an NMOS replica of the input devices,
       fed from the unscaled reference, so it is the same in both modes.
     - The takeover bench and its project rows ``takeover_sum`` and ``takeover_margin`` in both
       modes at every corner.
   * - R4
     - One start-up transient of 3.5 ms at a 10 ns step is about 3.5e5 points, so the CI run
       overran its time.
     - medium
     - Each start-up event is its own ``tran``, every transient deck states TSTEP and TMAX and
       stays under 3e4 points, and the fault aims at an AC or short bench.
     - ``rusage tranpoints`` in every transient deck, and the duration of the whole CI run in the
       README.
   * - R5
     - At 3.6 V the mode buffer, leg switches and output devices see more than the kit's 3.3 V
       gate-source rating, and no bench reports it.
     - medium
     - Every NMOS is at least 0.6 um long and every PMOS at least 0.5 um. The overstress is
       stated in the README and in the datasheet's section on device stress.
     - The stress bench at ff_cold and its stretch row ``device_stress``, which lists the largest
       VGS and VDS of each device.
   * - R6
     - A true follower at 0.1 V or VDD - 0.1 V puts the output device in triode, so the unity-gain
       frequency falls by about 13% where the level-shifted sweep never looks.
     - medium
     - The cm bench adds true followers at both ends to the smallest unity-gain frequency and
       phase margin.
     - cm bench at every corner.
   * - R7
     - In fast mode the class-AB branch current moves with the input region, so the quiescent
       current differs between the regions.
     - low
     - The current row takes the largest of three input levels.
     - current bench.
   * - R8
     - Noise at ss_hot was underestimated once the 1 kohm source resistors and temperature were
       counted.
     - low
     - Noise budget recomputed.
     - noise bench at every corner (a stretch row).
   * - R9
     - DC gain and supply rejection are judged only at VDD/2, inside the takeover at 3.0 V, where
       both pairs share the tail. A buffer near a rail uses one pair alone with other currents in
       the summing circuit.
     - medium
     - The gain bench runs with the inputs at 0.1 V, VDD/2 and VDD - 0.1 V, and the psrr bench
       as followers at 0.3 V, VDD/2 and VDD - 0.3 V. Each reports its smallest figure.
     - gain and psrr benches.
   * - R10
     - The flatness row holds the output at mid-supply, but a buffer's output follows the input,
       and its output device is in triode at the ends.
     - medium
     - A project row holds the ratio with the follower end points included to 1.3 as well.
     - Project row ``ugf_flatness_follower`` on the cm bench.
   * - R11
     - The logic level of ``fast`` was not defined, so a 1.2 V register output would leave the
       amplifier in low-power mode.
     - medium
     - ``fast`` is a VDD-domain input with VIL of 0.3 VDD and VIH of 0.7 VDD, and 1.2 V logic needs
       a level shifter. The benches drive the pin at VIL or VIH through 1 kohm, except the stress
       bench, which drives it to the rails for the largest device voltages, and the startup bench,
       which ties it through 1 kohm to the ramping supply or to ground.
     - The mode drive of the cm, gain, psrr, offset, current, buffer, noise and takeover benches, and
       the port table in the README. The trip point of 0.48 to 0.50 VDD at every corner comes from
       hand runs of the bias block (schematic).
   * - R12
     - Held follower at tt in low-power mode, VCM 1.8 V to 3.2 V: the loop gain at 0.01 Hz is
       about -1.9e6, a right-half-plane pole near 1.5 Hz. With 1 A of AC current into ``gn`` the
       first stage shows a negative DC conductance at its output. Impact ionization in the
       class-AB NMOS ``xmn8`` (VDS 1.98 V at tt, 2.31 V at ff_cold) sends part of its current to
       the substrate, more as ``gn`` and ``gp`` fall.
     - high
     - An NMOS diode in the drains of ``xmn8`` and of its copy ``xmn7`` takes about 1 V of
       ``gp - gn`` (``doc/design_notes.rst``, "Loop gain of the wrong sign at DC in low-power
       mode"). ``optran`` stays, because the iterative operating point still falls back to a
       transient one in 15 of 48 cases.
     - The cm bench in both modes at every corner (including ff_cold at 3.6 V), whose phase-margin
       measurement refuses a loop gain without a positive real part at its lowest frequency, and the
       gain bench in both modes.
   * - R13
     - ``measure.dc_gain_db`` returned the magnitude of the loop gain whatever its sign, so the gain
       bench printed 126 to 135 dB for the loops of R12.
     - high
     - It refuses a loop gain whose real part at the lowest frequency is not positive.
     - ``tests/test_measure.py``: a loop with a right-half-plane pole must raise, and its negation
       gives its level.
   * - R14
     - ff_cold, fast mode, at the top of the takeover: phase margin 48.6 deg at 28 MHz, and 26% and
       28% overshoot for a 20 mV step through 1 kohm at VCM 1.81 V. The unity-gain frequency spans
       12.2 MHz (ss_hot) to 28.4 MHz (ff_cold).
     - high
     - gm follows 1/R within 7% at every corner, and the spread comes from rppd, cap_cmim, the
       takeover bulge and the follower ends. The bottom mirror's pole limited the margin, so the
       mirror is now 2 um long (``doc/design_notes.rst``, "Phase margin at ff_cold"). The smallest
       margin is 53.8 deg at ff_cold on the extracted core (CI run of ccb6247), short of the 55 deg
       aimed for. The step bench's 20 mV step at twelve levels across the takeover overshoots by at
       most 23.7% at ff_cold in fast mode (under 1% in low-power mode, same run; 16.5% at ff_hot on
       the extracted core of 1a70cad), against the 20% aimed for.
     - The cm bench at every corner in both modes, on the extracted core (row ``phase_margin``), and
       the step bench (stretch row ``step_overshoot``).
   * - R15
     - The project row ``ugf_flatness_follower`` read 1.334 at ss_hot, because the true follower at
       VDD - 0.1 V falls to 12.2 MHz while the held sweep peaks at 16.3 MHz.
     - medium
     - Three attempts on the follower ends did not move it. The compensation is split 0.62 pF to
       2.15 pF between the NMOS-pair and PMOS-pair sides, which lowers the takeover peak
       (``doc/design_notes.rst``, "Flatness with the follower end points"). It is met at four corners
       and reads 1.377 at ff_hot, where it stands in ``signoff/pending`` (CI run of ccb6247).
     - Project row ``ugf_flatness_follower`` on the cm bench at every corner.
   * - R16
     - The ``vref`` replicas run at an earlier cut's densities, about 17% denser than the pairs, and
       ``takeover_sum`` reads 2.8% in low-power mode at the cold corners.
     - low
     - The replicas are unchanged (resizing them made an operating point fail at ff_cold before
       R12 was mended). The NMOS tail mirror was lengthened from 4 um to 8 um, whose ratio had moved
       with the NMOS source node, and ``takeover_sum`` now reads at most 1.46% (ff_cold, low-power
       mode, run datasheet at 382b116) (``doc/design_notes.rst``, "Tail mirror ratio moving with the
       NMOS source node").
     - The takeover bench on the extracted core at every corner in both modes, row
       ``takeover_sum``.
   * - R17
     - The follower-slope check was written out three times, the cm deck repeated its pair of AC
       runs, and ``allrail/size.py`` carried gm/ID targets to four digits.
     - low
     - One ``measure.follower_check`` used by the current, offset and startup benches, one loop in
       the cm deck, round targets in the device table (two significant digits or halves).
     - ``tests/test_measure.py`` and the size check in ``make test``.
   * - B1
     - ff_hot (ff, 3.0 V, 125 C, passives at bcs), fast mode, input 0.1 V, output 2.7 V: ``gn`` at
       0.678 V against the bottom mirror's 0.37 V and the NMOS cascode's 0.241 V of saturation and
       0.1 V of margin, so the cascode leaves saturation and the open-loop gain falls to 69.3 dB.
     - high
     - The cascode gates come from replicas of mirror (or top source) and cascode in series on
       currents that scale with the branches, so the split of each stack's headroom follows
       current and threshold, and the mirror and cascodes are wider for lower saturation voltages
       (``doc/design_notes.rst``, "Headroom under the output gates at ff_hot"). At ff_hot the gain
       is 88.2 dB in fast mode and 92.4 dB in low-power mode, with the stacks 0.26 V (NMOS) and
       0.13 V (PMOS) above saturation in total at the worst level (CI run of ccb6247).
     - The gain bench at every corner in both modes (row ``dc_gain``), which prints ``gn``, ``gp``
       and each stack device's VDS less its saturation voltage at its worst level, and the crossing
       runs at the skewed hot corners (``doc/crossing_runs.rst``).
   * - B2
     - Chopping off, switches straight, ff_cold, fast mode, at the takeover peak: a summing-chopper
       switch of about 200 ohm adds about 0.1 pF to each folding node and costs 1 to 2 deg of a
       2.7 deg margin.
     - medium
     - The cm bench at ff_cold ran first with the straight switches and their estimated wiring:
       the summing chopper cost 0.8 deg and the input chopper 3.4 deg (``doc/design_notes.rst``,
       "Phase margin with the input chopper"). The first recovery ran the output stage at nine
       class-AB units in fast mode for 212 uA at tt. It was replaced (design review C1): six units,
       the PMOS pair at 0.8 um and 400 ohm of rppd in series with the larger Miller capacitor
       (``doc/design_notes.rst``, "Phase margin back with six class-AB units"). Larger Miller capacitors were
       not taken, because the unity-gain chain at ss_hot must hold 11.5 MHz.
     - The cm bench at every corner with the switches in the drawn core and the input chopper in the
       schematic (row ``phase_margin``); 52.96 deg at ff_cold on the extracted core of c02c99a.
   * - B3
     - ss_cold and sf at -40 C, 1.08 V logic, 3.0 V: the kit's ``sg13g2_LevelUp`` pull-downs have
       about 0.24 V of overdrive against cross-coupled loads, so the latch can stall and the chopper
       phase, ``chop`` and ``fast`` never switch.
     - high
     - The kit's cell was run alone at every locked corner and at sf and fs at -40 C with 3.0 V
       and 3.6 V. It switched at 1.08 V everywhere but stalled at 0.9 V of logic, and its 0.45 um
       devices are too short for 3.6 V. ``allrail_levelup`` replaces it, with 8/0.6 um pull-downs
       against 0.3/2 um loads, and switches down to 0.8 V of logic (``doc/level_shifter.rst``).
     - The level-shifter bench at every corner (rows ``levelshift_swing`` and ``levelshift_delay``)
       and at the crossings of ``signoff/crossing`` with 1.08 V logic.
   * - B4
     - Chopped residual offset, 300 transients at reltol 1e-4: a 2.9 V output carries 290 uV of
       tolerance, 14 times the 20 uV target, and a tight tolerance costs about 5e4 points a run.
     - high
     - The static residual comes from two operating points a sample, straight and crossed, at
       reltol 1e-5 from full-precision solutions at the configuration's tolerance, which the tight
       ones move by at most 0.02 uV; the dynamic part from one tight transient for each mode and
       level at each corner; the 30-sample transient sigma is ``make chopped-transient`` outside CI
       (``doc/design_notes.rst``, "Chopped operating points at a tight tolerance").
     - Rows ``chopped_offset`` (30 samples, both ends of the range, every corner),
       ``chopped_offset_dynamic``, ``chopped_settling`` and ``chopping_current``; the planted fault
       ``mirror_past_chopper`` fails ``chopped_offset_typical``, the same residual at tt. The
       mixed-signal bench, a transient with the chopper control's RTL, gives the pair average of the
       first two mismatch samples at tt within 0.01 uV of their static means (run datasheet at
       6d0168e, rows ``cosim_*`` on the nominal circuit in CI).
   * - C1
     - ff_cold, fast mode, takeover peak, choppers straight: six class-AB units give about 1.9 deg
       less than nine, so 52.96 deg becomes about 51, and the power-down clamps on ``gp`` and ``gn``
       and the drawn input chopper's wiring take the rest.
     - high
     - A minimum-size clamp on each output gate, held off, and 20 fF on each pair-gate line stand in
       the schematic now. With six units they gave 49.04 deg. The PMOS pair at 0.8 um (less gate
       load, more gm for larger Miller capacitors) and 400 ohm of rppd in series with the larger
       Miller capacitor, which lowers the compensation zero, give it back at the same current
       (``doc/design_notes.rst``, "Phase margin back with six class-AB units").
     - The cm bench at every corner in both modes (row ``phase_margin``) with the clamps and the
       wiring estimate in place: 55.02 deg at ff_cold in fast mode and 71.9 deg or more in low-power
       mode, and 431.7 uA at tt in fast mode (clean-clone CI run of 86f7dc6, extracted core).
   * - C2
     - ss_hot, fast mode: the noise row ran at VDD/2 alone, inside the takeover, where it read 29.2
       against 30 nV/rtHz, while the bottom of the range read 34.5.
     - medium
     - The lock's noise row runs at VCM 0.1 V, VDD/2 and VDD - 0.1 V. The peak was not lowered by
       taking gm from the centre. The bottom mirror, which carried 38% of the noise at VCM 0.1 V, is
       2 um long instead of 1.5 um, and the shorter PMOS pair has more gm.
     - The noise bench at every corner at the three levels (row ``noise``): 28.86, 25.96 and 25.94
       nV/rtHz at ss_hot, the worst corner (clean-clone CI run of 86f7dc6, extracted core).
   * - C3
     - ``chop`` high while ``en`` falls and rises: the chopper logic has no ``en``, so ``sample``
       strobes a high-impedance output, ``phase`` reports crossed while the switches are forced
       straight, and the phase generator and the ``vref`` divider keep drawing.
     - high
     - Not built: ``en`` enters ``allrail_chopctl`` with the power-down.
     - Pending (``signoff/pending``, ``design_review_c3``).
   * - C4
     - VDD up before ``vdd_logic``, or ``vdd_logic`` removed in standby: the shifters' latches keep
       their power-up state, so ``en`` at 0 V can leave the amplifier on.
     - high
     - Not built: a defined state with ``vdd_logic`` absent comes with the power-down.
     - Pending (``signoff/pending``, ``design_review_c4``).
   * - C5
     - The whole CI after the power-down and the drawn leaves: the review's clean-clone run took
       2759 s with about 16,200 CPU-seconds of ngspice, over the 30 minutes aimed at, and more than
       two hours on a two-core machine.
     - medium
     - The benches' operating points start from the phase generator's straight state and skip the
       direct iteration, so gmin stepping converges where it fell back to the transient, and the
       chopped benches' crossed phase converges directly (``doc/design_notes.rst``, "Direct
       operating points and CPU time"). The benches measured before and after took 0.76 of their
       CPU time, and the whole run's summed time did not fall to half; the halving stays in
       ``signoff/pending``.
     - The per-bench table of CPU-seconds and the wall time of the clean-clone CI run in the README.

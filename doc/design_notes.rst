Design notes
============

Each note records a failure met while the transistor cuts were brought up, with its cause and
the fix. Unless a note says otherwise, a figure comes from ``signoff sim signoff/allrail.toml
BENCH`` of the bench the note names, at tt unless a corner is named, on the schematic core up to
the note "Device probes on the extracted core" and on the extracted core from there on. Figures
called hand-run come from ngspice decks run outside the project on the schematic netlists without
wire loads, and so do the notes that name the core with ideal bias currents or a matrix of
operating points. "The CI run" is the clean-clone run whose table is in the README.

Bottom mirror in triode in the PMOS region
------------------------------------------

In the gain bench, the open-loop gain with the PMOS pair conducting was about 25 dB below that of
the NMOS region (74 dB against 100 dB in fast mode). The bottom mirror carries up to 60 uA there, and at gm/ID of 5
its saturation voltage of about 0.37 V exceeded the 0.3 V that the cascode bias left across it.
The mirror was made shorter and wider (36 um by 3 um, gm/ID about 6) and the NMOS cascode-bias diode
weaker, which puts the summing nodes near 0.4 V above VSS. The gain in the PMOS region rose to about
100 dB.

Cascode bias scaled with the mode
---------------------------------

In a hand-run deck of the core with ideal bias currents, with every bias line scaled by six, the
weak cascode-bias diodes lost most of their overdrive in low-power mode and the summing nodes fell
to 0.16 V, below the mirror's saturation voltage. The two cascode lines (``ib_pcas``, ``ib_ncas``)
were then given 2.5 uA in both modes. That went too far at ss_hot (see the gain note below), so they
now carry 2.5 uA in fast mode and 1.25 uA in low-power mode.

Miller current on the cascode gates
-----------------------------------

In the cm bench, the NMOS region's loop gain showed a shelf between 7 and 20 MHz and only 3 dB of gain margin
near 70 MHz. The cascode gate nodes are fed by diodes of about 80 kohm, and the Miller current at the
cascode sources coupled through the cascodes' gate-source capacitance into them, which made a
pole-zero pair near 10 MHz. A 1 pF cap_cmim from each cascode gate to its rail removed it.

NMOS pair current against the top sources
-----------------------------------------

Matching the NMOS region's unity-gain frequency to the PMOS region's by raising the NMOS tail current
made it worse in the cm bench. With 22 uA in each NMOS device the top cascodes were left with 14 uA, so the
impedance of the summing node that takes the Miller current rose and the unity-gain frequency in
that region jumped by 50% with 52 deg of phase margin. The NMOS pair was made twice as wide
(200 um, near weak inversion), the top sources were raised to 45 uA and the tail mirror was set to
0.8. Both regions now sit within 3% of each other and the takeover bulge fell from 22% to 13%.

Tail mirror ratio moving with the NMOS source node
--------------------------------------------------

The takeover bench found the two pairs' currents departing from the tail by 2.3% in fast mode and
4% in low-power mode near the end of the steering. The NMOS tail mirror (2 um long) changed its ratio
as the NMOS source node moved by more than 1 V over the range. A 4 um mirror brought the departure to
1.2% and 2.0%.

With the core extracted, the takeover bench's sum of the two pairs' currents still departed from
the tail by 2.83% at ff_cold, 2.79% at ss_cold and 2.18% at tt in low-power mode, against the 2% of
the specification: in low-power mode the 4 um mirror sits near weak inversion, where its output
conductance still moves the ratio with the source node. The mirror was lengthened to 8 um at the
same gm/ID (diode 32 um by 8 um, output 25.6 um by 8 um, four fingers each). On a copy of the
project, the takeover bench on the extracted core at every corner then gave at most 1.46% (ff_cold, low-power mode), with
the conduction margin at ss_hot unchanged at 0.174 V. ``signoff sim signoff/allrail.toml cm
--corner ff_cold`` on the extracted core of d5c6a0e gave a follower flatness of 1.295 in fast mode (1.281
before, limit 1.3) and a phase margin of 52.7 deg (51.6 before). The drawn core grew from 133.7 um
to 165.9 um wide. The planted fault ``tail_mirror_ratio`` was redrawn at the new length; on a copy
with it applied, the cm bench at tt gave a flatness of 1.76 (extracted core). The run datasheet at
382b116 (extracted core) gave the same 1.46% and 1.295 as the worst over the four corners.

Unity-gain chain at ss_hot
--------------------------

With the compensation raised to 2.7 pF for phase margin, the chain that ``python -m allrail.size`` computes
from the ss_hot tables fell to 10.5 MHz at the ends of the range, below its 11.5 MHz floor. The tail
was raised from 30 uA to 35 uA, which gives 11.8 MHz.

Gain at ss_hot in low-power mode
--------------------------------

With the cascode lines at 2.5 uA in both modes, the gain bench gave 71.6 dB at ss_hot in low-power
mode. The cascodes carry only 8 uA there, so the fixed cascode-gate level left them in triode with
an output resistance of 10 to 30 kohm. The cascode lines now scale by two between the modes, which
gave 94 dB, and the cascodes were lengthened from 0.5 um and 0.6 um to 1 um (twice as wide), which
raised the fast-mode gain at ss_hot from 86.2 dB to 89.2 dB and the low-power gain to 97.5 dB.

Replicas behind vref at old densities
-------------------------------------

The replicas that set ``vref`` were sized for the input devices of an earlier cut (15 uA and
12 uA), while the pairs now carry 17.6 uA and 14.1 uA, so both replicas run about 17% denser than
the devices they copy. Because both move alike, the midpoint moves by only a few millivolts. Resizing
both replicas to the present densities made the gain bench's operating point fail at ff_cold in
fast mode in a whole CI run, so the resize was taken back and the mismatch stays open.

Operating point of the closed loop
----------------------------------

ngspice's own operating point often fails to converge on the whole amplifier in unity gain when
``vref`` comes from the bias block, and falls back to a transient operating point. With an ideal
``vref`` of the same value, or with the loop open, the operating point converges at once, and
neither the divider's impedance (tried down to 100 kohm and behind an ideal buffer) nor rshunt,
gmin, pivtol, itl1 or the stepping counts made it converge reliably. The transient fallback itself
stalled on some runs at its default step of 100 ns. The configuration now sets ngspice's ``optran``
to a 20 ns step over 4 us, which gave the same operating point as a 10 us run to six digits at every
corner in both modes, and no stall in a matrix of 32 cases (four corners, four input levels, both
modes). The root cause of the failing iterative operating point is still open.

After the NMOS tail mirror was lengthened to 8 um, the datasheet's run of every row found the cm
bench's transient operating point stalled ('timestep too small') at two held levels in the
takeover (1.18 V and 1.28 V) at ss_cold in low-power mode, so ``ugf_lowpower`` and
``phase_margin`` had no value there. The same levels converged when run alone, and a ``reset``
before each level only moved the stall to another level. A 10 ns step set in the cm deck got past
it, but the same step in the configuration stalled the takeover bench at ss_cold in both modes, so
the configuration keeps 20 ns, and the cm deck no longer needs its own step (below).

With the summing stacks biased from replicas, the gain bench at ss_cold in low-power mode read
20.9 dB at one level (input 1.5 V, output 2.7 V). The transient operating point had stopped after
4 us with the output at 2.41 V, still settling, and ngspice took that state as the operating point.
A hand run of the same deck over 20 us reached 2.700 V and the gain was 96 dB. The configuration's
``optran`` now runs for 20 us, and the gain and cm benches read the output's DC level from the
output device and refuse a level more than 20 mV from its target.

Operating points of the cm sweep
--------------------------------

ngspice starts every analysis from zero, and from zero its direct iteration fails on this loop, so
every ``ac`` of the cm deck went through gmin or source stepping or the transient operating point,
155 s for one mode at tt. The deck now writes its circuit without the control section, and after
every third level reloads it with the solved node voltages as ``.nodeset``, from which the direct
iteration converges in about 0.03 s. Each reload parses the kit's libraries (about 0.4 s, longer
with every reload), which is why it happens every third level and not at each, and a ``.nodeset``
six levels old led the iteration astray at ss_cold. Starting that close to the solution, the
iteration stopped early at reltol 1e-4 and put the unity-gain frequency up to 0.42% off, so the
reloaded circuit iterates to 1e-5. Against a reference at 1e-6 the deck is within 0.07% at every
level at tt and ss_cold in both modes, where the old deck was up to 0.76% off at ss_cold between
1.30 V and 1.46 V on transient operating points that had not settled. Every figure at the five
corners stayed within 0.08% and 0.01 deg of the old deck, and one corner with both modes takes
about 25 s of wall time instead of 140 s to 230 s (``signoff sim signoff/allrail.toml cm``,
extracted core of 303be7b).

Device names in the stress bench
--------------------------------

ngspice's ``show`` cuts device names to 21 characters, so deep instance names could not be told apart.
The stress bench names its amplifier ``x``, which keeps every name whole.

Conduction limits in the takeover bench
---------------------------------------

A first version took a pair's conduction limit as the common mode where its current falls by 2%.
The tail's finite output resistance alone moves the current by that much over 1 V, so the NMOS limit
came out at 2.1 V. The limit is now where the tail device's VDS falls to its saturation voltage, read
from the model on copies of the core with ``vref`` tied to VDD or VSS.

A 300 um pull-down on the mode pin
----------------------------------

With ``fast`` driven at VIL through 1 kohm, the takeover bench's operating point failed at ff_cold in
low-power mode, and ngspice named the mode pin as the node in trouble. The pin's weak pull-down was a
single NMOS 300 um long, far beyond the 10 um up to which the kit's model is fitted. Shortened to
10 um the same case converged. The pull-down is now a 10 um copy of the line unit with its gate on
the bias (about 40 nA), so an open pin reads low once the bias runs. The start-up pull-up (80 um) was
tried as eight 10 um devices in series, which made the operating point fail more often, so it stays
a single device.

Loop gain of the wrong sign at DC in low-power mode
---------------------------------------------------

In low-power mode with the output held at mid-supply and the NMOS pair conducting, Tian's probe gave
a loop gain of about -1.9e6 at 0.01 Hz whose phase rose from -180 deg to -90 deg by 30 Hz (tt), a
right-half-plane pole near 1.5 Hz in the loop with the feedback broken. The unity-gain loop stayed
stable, but the phase-margin measurement refused it and the gain bench printed its magnitude as a
gain of 126 to 135 dB, which ``measure.dc_gain_db`` now refuses as well.

The cause is impact ionization in the class-AB NMOS ``xmn8``. Its drain sits on ``gp`` and its
source on ``gn``, so it sees 1.98 V at tt and 2.31 V at ff_cold and 3.6 V. Its current to the
substrate grows with that voltage (``iavl`` over ``ids`` of 5.4e-4 at ff_cold in low-power mode in
the operating-point listing), and because ``gn`` moves about 13.5% more than ``gp`` in the signal
mode, the lost current grows as the nodes fall. In low-power mode that negative conductance was
larger than the output conductance of the cascodes. Hand-run decks at tt, ss_cold and ff_cold,
both modes, held levels from 0.3 V to 3.0 V, gave the sign of T at 0.01 Hz for these variants:

.. list-table::
   :header-rows: 1

   * - Variant of ``xmn7``, ``xmn8`` and ``xmn10``
     - Loop gain at 0.01 Hz, low-power mode
   * - as drawn (0.6 um)
     - negative at tt from VCM 1.8 V and at ff_cold at every level
   * - 1.5, 2 and 3 um long, W scaled with L
     - positive at tt from 2 um, still negative at ff_cold at every length
   * - 2 um long at a quarter of the width (higher overdrive)
     - negative at ff_cold with the NMOS pair conducting
   * - 0.6 um with an NMOS diode (8 um by 0.6 um) in its drain
     - positive at every corner and level, 8.5e4 to 4.3e5

Lengthening only lowers the lateral field a little, while the diode takes about 1 V of
``gp - gn`` off ``xmn8``. The ratio ``iavl/ids`` at ff_cold fell from 5.4e-4 to 2.8e-7. The
floating current source's ``xmn7`` carries the same diode so that the two branches stay alike. At
ss_cold and 3.0 V in fast mode the diode leaves ``xmn8`` 0.31 V, which is enough in weak inversion.
With the diode, a hand-run deck gave 49.1 deg of phase margin at the ff_cold takeover peak,
against 48.6 deg from the cm bench on the schematic before, so its capacitance on ``gp`` costs no
margin. The same hand-run decks at 3.6 V and tt, at ss_hot and at ff with 125 C and 3.0 V showed
a positive loop gain in both modes. In the CI run the cm bench measures the low-power loop, with a
positive real part at its lowest frequency, at all four corners on the extracted core.

The iterative operating point was tried again without ``optran`` on the mended circuit at the four
corners, both modes, held levels of 0.1, 1.5, 1.8 and 2.9 V and both true followers. It still fell
back to the transient operating point in 15 of 48 cases, mostly across the takeover and in the
follower at the top of the range, and in three more at ss_hot only source stepping converged. The
near-zero conductance was therefore not the whole cause, and ``optran`` stays in both
configurations.

Phase margin at ff_cold
-----------------------

At ff_cold in fast mode the cm bench on the schematic (the first cut's CI run) found the unity-gain
frequency peaking at 28 MHz at the top of the takeover and the phase margin there at 48.6 deg. The bias itself tracks. ``gm R`` of the input stage, with R the
reference resistor's value read from a hand-run operating point, lies between 9.5 and 10.2 with one pair
conducting at all four corners (at ff_cold only the PMOS end was read), so gm follows 1/R within
7%. The spread of the unity-gain
frequency comes from rppd (13.5 kohm at ff_cold against 17.1 kohm at ss_hot), from cap_cmim
(plus and minus 10%), from the takeover bulge, which is 20% at ff_cold against 9% at ss_hot because
the NMOS pair is more strongly inverted when cold, and from the followers at the ends of the range.

Node-by-node probes with 100 fF added at ff_cold showed the largest phase loss at ``gn``, ``bl``
and ``gp``, and a 5 pF load instead of 10 pF gained only 4 deg, so the output pole was not the only
limit. Hand-run variants, each at ff_cold in fast mode at the takeover peak:

.. list-table::
   :header-rows: 1

   * - Variant
     - Phase margin at the peak
   * - as drawn
     - 49.1 deg
   * - output quiescent current up by half
     - 51.4 deg
   * - top sources 60 uA, wider mirror
     - 47.9 deg
   * - wider PMOS or NMOS cascodes, wider class-AB pair
     - 48.3 to 49.8 deg
   * - Miller capacitors 32 um instead of 30 um
     - 54.7 deg, but 11.1 MHz at ss_hot and a chain below its floor
   * - NMOS pair 1.5 and 2 times wider, tail mirror ratio lowered to match
     - 47.0 and 45.4 deg
   * - bottom mirror 24 um by 2 um instead of 36 um by 3 um
     - 54.9 deg
   * - bottom mirror 18 um by 1.5 um
     - 57.5 deg, offset sigma 3.33 mV at ss_hot in low-power mode

The bottom mirror, which half of either pair's signal passes, had its pole at 77 MHz at tt. At 2 um
it moved to 182 MHz at ff_cold (``mirror_pole_mhz``, schematic), so the mirror is now 24 um by
2 um. Its offset share grows with 1/L, and the offset bench at ss_hot (schematic) gave a sigma of
2.67 mV against 2.22 mV before. With the later changes below, the smallest phase margin in the CI
run is 51.6 deg at ff_cold on the extracted core, against the 55 deg aimed for on the schematic.


Flatness with the follower end points
-------------------------------------

A true follower at VDD - 0.1 V runs its PMOS output device in triode with 0.1 V across it, and its
drain conductance, about the current over that voltage, then loads the output as much as the NMOS
device drives it. The unity-gain frequency there falls by 15% against the held level (12.6 MHz
against 15.0 MHz at ss_hot, cm bench, schematic), so the project row ``ugf_flatness_follower`` read 1.334 at ss_hot.
Three hand-run attempts on the follower ends did not move it: output devices 1.5 times wider with
their class-AB replicas (12.3 MHz), NMOS cascodes twice as wide (11.1 MHz, unchanged, with the
32 um capacitors of that trial), and a lower NMOS cascode bias (11.3 MHz, with 9 to 20 dB less
loop gain at the bottom follower). The takeover peak was lowered instead. With 0.73 pF of the compensation on the NMOS-pair side (``cfp``) and 1.94 pF on
the PMOS-pair side (``cfn``), the peak at ss_hot fell from 16.66 MHz to 16.30 MHz while the
followers held (hand-run), and the cm bench at ss_hot on the schematic gave 1.293. In the CI run
on the extracted core the row reads 1.281 at ff_cold and 1.257 at ss_hot. The phase margin at the
ff_cold peak fell by about 1.5 deg with that split (hand-run).

Device probes on the extracted core
-----------------------------------

Magic's extraction splits every multi-finger device into single fingers under numbers, so a bench
that reads ``@n.xdut.xcore.xsum.xmn3...`` stopped on the extracted core, and each run was about five
times slower than on the schematic. ``layout/merge_fingers.py`` merges the fingers of each device
and names it after the schematic device with the same nets (``xsum.xmn3`` becomes ``Xxsum_xmn3``),
so the cm bench reads the mirror pole and the takeover bench reads the pair currents on the
extracted core. A device whose nets match no schematic device, or a schematic device with no
finger, stops the merge. ``signoff sim signoff/allrail.toml takeover --corner ff_cold`` on the
merged netlist gave the same 2.83% and 0.68 V as on the schematic, since the bench is a DC sweep.

Gain at ss_hot with the output high
-----------------------------------

With the 2 um bottom mirror the gain bench gave 85.02 dB at ss_hot in fast mode with the input at
0.1 V and the output at 2.7 V, against 89.2 dB before. The mirror's shorter length lowers its output
resistance, and with the output high the NMOS output device carries little current, so ``gn`` sits
low and leaves the NMOS cascode ``xmn6`` 0.24 V against its 0.22 V saturation voltage. Hand-run
decks at that point gave:

.. list-table::
   :header-rows: 1

   * - Variant
     - Gain, output 2.7 V and 0.3 V
     - Other effect
   * - as above
     - 85.0 dB, 87.1 dB
     -
   * - 3 um mirror back
     - 87.7 dB, 89.7 dB
     - phase margin back to 49 deg at ff_cold
   * - NMOS cascodes 60 um by 1.5 um
     - 85.9 dB, 89.3 dB
     - 0.3 deg less phase margin at ff_cold
   * - and output NMOS 60 um
     - 89.8 dB, 90.2 dB
     - the floating current source's PMOS turns off at ss_hot in low-power mode and the NMOS-region
       unity-gain frequency falls from 3.2 MHz to 2.4 MHz
   * - NMOS cascodes 40 um by 2 um or 30 um by 1.5 um
     - 84.0 dB, 83.1 dB
     - the mirror loses its headroom
   * - NMOS cascodes 80 um by 2 um, or PMOS cascodes 120 um by 1.5 um as well
     - 86.3 dB, 86.1 dB
     - 0.7 deg and 1.6 deg less phase margin

The floating current source balances only while the mirror's gate ``bl`` sits near the output
NMOS's gate ``gn``, which a narrower output device breaks. The NMOS cascodes are now 60 um by 1.5 um,
and the gain at ss_hot keeps under 1 dB above its 85 dB limit.

Start-up jump on the slow ramps
-------------------------------

On a slow supply ramp the bias does not come up gradually. When the supply reaches its start level
(on the 3 ms ramp 0.89 V at tt, 1.04 V at ff_cold and 1.25 V at ss_cold) the beta multiplier takes
over from the injector within about 0.5 us, ``start`` falls from the supply to about 1 mV and
``nbias`` rises from 0.05 V to 0.7 V. At a maximum step of 0.5 us on the extracted core the 3 ms
ramp entered that jump with a long step and stopped ('timestep too small') in low-power mode at
ff_cold (865.7 us) and ss_cold (1.245 ms). A logging wrapper around the kit's OSDI models showed
Newton oscillating for 100 iterations in the bias, then the models returning NaN. ngspice retries a
shortened step from the last failed iterate of these devices instead of the accepted point, so every
shorter step failed as well. The schematic core ran through only because its wiring let the default
truncation control (trtol 7) shorten the step about 1.8 us before the jump, and it stopped the same
way at 1 us and 2 us. The jump is the normal regenerative start of a beta multiplier, so the bias is
unchanged.

The startup deck sets ``trtol=1``, with which the control shortens the step ahead of the jump, and
the 100 us and 3 ms ramps run at maximum steps of 1 us and 5 us (80 of 80 runs over five corners,
both modes and four ramp delays reached the end, against 9 of 20 at 5 us with trtol 7). The stalled
ramp crosses the start level within its 10 us ramp, too fast for the control to see. It first
kept 0.25 us, which stopped at 8.04 us (supply 1.13 V) at fs_cold_3v0 and fs_cold_3v6 in fast mode
in ``make crossing`` on f29882d; the same event alone ran through at 0.1 us, so it now runs at 0.1 us
(about 3,900 points), and ``make crossing`` on ccb6247 converged at every crossing. The dip now follows the 1 us ramp in the same run with flat supply corners 0.2 us before
its edges, because its own operating point at full supply failed gmin and source stepping and cost
4 to 6 s. The figure is unchanged at all five corners in both modes, and one corner takes 15 s to
25 s of wall time instead of 42 s to 59 s (``signoff sim signoff/allrail.toml startup``, extracted
core of 303be7b and d2daa20). With ``startup_pullup_gate`` applied the row still gives no figure at
tt, ss_cold and ff_cold in both modes. At ss_hot and ff_hot the bias starts without the pull-up,
before and after the change.

Offset with the 2 um mirror
---------------------------

The offset bench's sigma at ss_hot in low-power mode at VCM 0.1 V rose from 2.22 mV (the first
cut's CI run, schematic) to 2.88 mV with the 2 um mirror (extracted core, 30 samples). A hand-run sensitivity deck, 1 mV in the gate of each device in turn
at ss_hot in low-power mode with the follower at 0.1 V, gave the threshold part alone as 2.53 mV,
of which the mirror is 2.36 mV (its sensitivity is 1.65, because in low-power mode it sits in
moderate inversion while the pair is in weak inversion), the top sources 0.82 mV and the PMOS pair
0.41 mV. A 36 um and a 48 um mirror at 2 um gave 2.40 mV and 2.29 mV for 1.6 deg and 2.8 deg less
phase margin at ff_cold, so the mirror stays 24 um.

``make mismatch`` ran the offset bench with 200 fixed-seed samples at ss_hot with VCM at 0.1 V,
the worst combination of either mode in the 30-sample runs, on the extracted core. It gave a sigma
(sample standard deviation) of 2.76 mV in low-power mode and 2.03 mV in fast mode, against the
specification's 3 mV. The 30-sample figures at the same points were 2.70 mV and 2.04 mV.

Planted fault on the extracted core
-----------------------------------

Once the amplifier's configuration simulated the merged extraction, the fault ``tail_mirror_ratio``
patched the input block's netlist and rebuilt the layout, but the merged netlist was left from the
clean build, so every run of the faulted copy stopped on a schematic that no longer matched it and
the fault could not be caught. Its build is now ``make extracted``, which redraws, extracts and
merges the faulted copy. ``signoff run signoff/allrail.toml --only faults`` then caught both faults.

Crossing configuration with stretch rows only
---------------------------------------------

The first crossing configuration marked every row as a stretch row, so that it would gate nothing.
signoff then found no binding row and stopped its logic, liberty, arcs and reference checks with an
error. The rows are binding now. The configuration is outside CI, and its run is a record whose
misses are listed.

Open loop for the model's supply gain
-------------------------------------

The model needs the transfers from VDD and VSS to the output with the loop open above DC, so the
model bench closes the feedback through 1 GH and holds ``inn`` with 1 F. With the transient
operating point of the other benches, that deck came out with the output at 3.30 V and ``inn`` at
0.03 V, because the 4 us transient ends long before a loop with a corner of a few uHz settles, and
its end state is taken as the operating point. The bench now runs the closed-loop follower first,
writes every node voltage of its operating point as a ``.nodeset`` and solves the open-loop deck by
plain iteration without the transient, which converges on the follower's point at once (output
within 2 uV of the follower's at tt). The bench fails when the two outputs differ by more than
1 mV.

Second pole of the model
------------------------

The loop gain at tt, divided by its one-pole part, rises by about a third near 100 MHz while its
phase falls by 150 deg, which is a complex pole pair rather than two real poles. The model's A(f)
has a second pole and a zero only, so the fit gives the zero a negative frequency (right
half-plane) between -70 and -85 MHz and the second pole between 85 and 125 MHz (model bench at tt).
Up to twice the unity-gain frequency this reproduces the loop gain. On the cm bench's loop gains at
tt with VCM at 0.1 V, 1.43 V and 2.18 V, the model's unity-gain frequency and phase margin agree
with Tian's probe within 0.1 MHz and 0.2 deg.

Cascode-gate capacitor on the wrong rail
----------------------------------------

The first candidate for the planted fault of the model returned the PMOS cascode-gate capacitor
``xcpcas`` to VSS instead of VDD (model bench at tt, extracted core rebuilt). The transistors' 100
kHz rejection hardly moved (59.8 dB against 59.7 dB at VDD/2), while the model's rose to 66.0 dB,
6.2 dB off. The open loop's supply transfer took a shape that the model's single corner does not
follow, and its fitted corner moved from 7.3 kHz to 15.7 kHz. The same happened with
``xcncas`` on VDD (7.1 dB off). Such a circuit fails ``model_agreement`` rather than moving a
figure of the model, so the fault was not planted. The planted fault returns the larger Miller
capacitor to the output gate instead (``miller_to_gate``), which the model follows within 0.4 dB
and which moves its phase margin from 60.7 deg to 42.6 deg and its peak ripple error from 6.8 mV to
7.5 mV at tt.

Supply ripple against the ADC's LSB
-----------------------------------

Under the ripple spectrum of the datasheet the model predicts a peak output error of 5.4 mV at
ff_cold to 8.6 mV at ss_hot (model bench fitted to the extracted core, worst of the three input
levels; the same in the run datasheet at 382b116), against the 0.8 mV of
one LSB of a 12-bit conversion. At 1 MHz the loop gain is about 25 dB and falls as 1/f, while each
harmonic's amplitude falls as 1/k, so every line from 1 MHz to 10 MHz adds about the same error,
about 0.3 mV from VDD and 0.4 mV from VSS at tt. Open loop at VDD/2, VSS reaches the output with a
gain of about 0.65 and VDD with about 0.22 above a few kHz. Three attempts were made, each on a copy of the
extracted core and its schematic with the capacitors changed in both, model bench at tt:

- a capacitor from each output gate to its own rail (``gp`` to VDD, ``gn`` to VSS), so that the
  gate follows the rail of its source: 0.5 pF each gave 7.0 mV and a phase margin of 45.0 deg, and
  2 pF each 7.6 mV and 19.7 deg;
- the Miller split swapped (1.94 pF on ``cfp``, 0.73 pF on ``cfn``): the loop gain no longer had a
  second pole in the left half-plane and the fit failed, so no figure was obtained;
- both Miller capacitors at 0.7 of their area, which raises the unity-gain frequency to 26.7 MHz:
  4.9 mV, with the phase margin down to 44.6 deg, below the 50 deg of the specification.

The error scales about as the inverse of the unity-gain frequency, so 0.8 mV would need a follower
near 160 MHz at tt, which is beyond the output stage with its 10 pF load (the architecture puts its
pole near 70 MHz). The row ``ripple_error`` stays in
``signoff/pending`` with its best figure, and the design is unchanged.

Fault builds at once and the kit's temporary module
---------------------------------------------------

The first clean-clone CI run with two faults that rebuild the core (``tail_mirror_ratio`` and
``miller_to_gate``, each ``make extracted``) failed the faults check: the sign-off run built both at
once, and the kit's PCell library, as it loads, writes a preprocessed module under the temporary
folder with a fixed name (``via_stack_code_pre.py``) and deletes it, so one build deleted the
other's file and stopped with FileNotFoundError. The layout script now loads the kit's library
with a temporary folder of its own. Three builds started at once then gave the same polygons and
labels as a build alone.

Headroom under the output gates at ff_hot
-----------------------------------------

At ff_hot (3.0 V, 125 C, rppd and cap_cmim at bcs) the gain bench gave 69.3 dB in fast mode and
72.9 dB in low-power mode (extracted core of 303be7b). With the output at 2.7 V the output NMOS
carries its class-AB minimum and ``gn`` sits at 0.673 V. The margins that the gain bench now prints
(VDS less the model's saturation voltage ``vdss``) showed where it went: the NMOS cascode ``xmn6`` at
-0.113 V and the PMOS cascode ``xmp5`` at -0.041 V, while the bottom mirror kept 0.18 V and the top
sources 0.13 V. The cascode gates came from weak diodes on a line that scaled by two with the
mode, whose voltage does not follow the stacks over temperature. The same run gave the bottom
mirror only 0.05 V at ss_cold and the cascodes 0.45 V, so the stacks had room in total and a
better split was the larger part of the repair.

Each cascode gate now comes from a replica of its stack in series, on a current that scales by six
with the mode like the branches. On the NMOS side a copy of the top line (``xmpnf``, a sixth of a
top source) feeds a cascode replica ``xmncr`` over a mirror replica ``xmnmr``, whose gate sits on a
diode ``xmnmd`` on the cascode line. ``xmnmr`` is wider than that diode, so it sits inside triode
and its drain follows the mirror's saturation voltage, and ``xmncr`` runs at several times the
cascodes' density, which adds the margin (1.15 times and six times in the runs of this note, 1.5 and
ten times since, see Cascode gates after a mode change). The PMOS side is the same with the top line diode as the
replica's gate. A self-cascode replica (mirror replica with its gate on the cascode gate) was tried
first and tracked poorly: halving its width moved the mirror's margin by 0.19 V at ff_hot in fast
mode but by 0.075 V at ss_cold.

The stacks then needed about 0.05 V more between ``gn`` and VSS at ff_hot, which came from lower
saturation voltages: the bottom mirror 36 um by 1.5 um (was 24 um by 2 um), the NMOS cascodes
120 um by 1.5 um (60 um) and the PMOS cascodes 120 um by 1 um (80 um). The shorter, wider mirror has
its pole at 227 MHz at ff_cold instead of 183 MHz, and the Miller capacitors were rebalanced to
0.62 pF and 2.15 pF for the phase margin at the takeover peak. Runs of the gain bench at every
corner (``signoff sim signoff/allrail.toml gain``, extracted core of 1a70cad):

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast mode
     - Low-power mode
     - Smallest margin, fast mode
   * - tt
     - 96.8 dB
     - 96.9 dB
     - 0.070 V (top sources)
   * - ss_hot
     - 92.8 dB
     - 94.4 dB
     - 0.086 V (top sources)
   * - ss_cold
     - 98.3 dB
     - 95.9 dB
     - 0.055 V (top sources)
   * - ff_cold
     - 97.9 dB
     - 98.4 dB
     - 0.062 V (top sources)
   * - ff_hot
     - 88.3 dB
     - 93.3 dB
     - 0.038 V (PMOS cascode, output at 0.3 V)

Changes tried on the way, each on a copy of the project between 303be7b and 1a70cad, with ``signoff
sim`` of the gain and cm benches at the named corner on its extracted core:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - class-AB NMOS ``xmn8``, its copy and replica two and three times wider, for a higher floor of
       ``gn``
     - 14 mV more floor at twice the width, but with the replica bias a gm hole in the NMOS region
       at ss_hot (12.2 MHz at 1.66 V against 15.4 MHz) and the follower flatness 1.39; taken back
   * - class-AB PMOS ``xmp8`` two and three times wider
     - ``gp`` 8 mV lower at ff_hot from two to three times; taken back, since the follower end at
       0.1 V came out 1.6% lower at ff_cold
   * - output quiescent current 25% higher
     - 1.3 deg more phase margin at ff_cold, but the NMOS-region unity-gain frequency fell 3% at
       ss_hot and the follower flatness reached 1.31 at ff_cold and 1.33 at ss_hot; taken back
   * - both input pairs 1.5 times wider with 10% more compensation, to flatten the takeover bulge
     - flatness 1.146 at ff_cold, but 3 deg less phase margin from the larger folding nodes; taken back
   * - Miller split at 2.67 pF in total
     - with 25% more quiescent current, 0.60 and 2.08 pF gave 53.3 deg at ff_cold and 0.90 and
       1.78 pF 52.3 deg; without it, 0.50 and 2.17 pF gave 52.7 deg. 0.62 and 2.15 pF (2.78 pF)
       gave 54.0 deg with a flatness of 1.298, 0.61 and 2.12 pF 53.2 deg and 1.3005
   * - tail 2% higher with the NMOS tail ratio at 0.79
     - the follower end at 0.1 V 1.5% higher at ff_cold, flatness 1.294 there

The compensation grew from 2.67 pF to 2.78 pF, so ``allrail/size.py``'s chain at ss_hot reads
11.65 MHz against its 11.5 MHz floor; the cm bench gave 12.66 MHz there in the CI run of ccb6247
(extracted core).

Floating current source against a wide mirror
---------------------------------------------

With the 36 um by 1.5 um mirror the cm bench at ss_hot in low-power mode found a gm hole at the end
of the takeover, 2.04 MHz at 1.58 V against 3.0 MHz beside it (``signoff sim signoff/allrail.toml
cm`` on the circuit of 1a70cad with ``xmn7`` still at 8 um, extracted core). A copy of the cm deck
with 16 held levels around ``vref`` that also prints each stack device's margin showed the PMOS
cascode ``xmp5`` going from 0.34 V to 1.05 V above saturation over 60 mV of input, so the node ``al`` fell by 0.7 V: the
floating current source wanted more current than its branch carried. Its NMOS ``xmn7`` copies the
class-AB NMOS with its source on the mirror's gate ``bl``, and the wider, shorter mirror holds
``bl`` lower than before against ``gn``, which in weak inversion doubles what ``xmn7``
draws (an estimate of nUT ln 2, not a measured figure). ``xmn7`` is now half of ``xmn8`` (4 um),
and that deck on a copy with the change gave a smooth curve with 2.84 MHz as its smallest (extracted
core). The CI run of ccb6247 gives 2.71 MHz as the smallest low-power unity-gain frequency, at
ss_hot.

Offset with the wide mirror
---------------------------

The wide mirror raised the offset sigma at ss_hot in low-power mode at VCM 0.1 V to 3.03 mV (30
samples, extracted core of 1a70cad), above the specification's 3 mV; the mirror dominates there
(Offset with the 2 um mirror). The tail line now keeps 1.2 line units in low-power mode instead of
one, so the low-power tail is a fifth of the fast one and the PMOS pair's gm grows against the
mirror's. The same 30 samples gave 2.67 mV, and 2.58 mV at ff_hot (extracted core of f29882d). The
low-power supply current grows by about 1 uA.

Cascode gates after a mode change
---------------------------------

The CI run of 7bc68c0 gave a staircase error of 1.04 mV at tt and 1.73 mV at ss_hot, against 0.04 mV
and 0.07 mV before the cascodes were biased from replicas. Every window read under 0.05 mV but the
first after the change from fast to low-power mode at VDD - 0.1 V. A copy of that run's deck at tt
with the cascode gates saved showed ``ncas`` falling from 1.09 V to 0.83 V and ``ib_pcas`` rising from
2.15 V to 2.44 V with a time constant of about 1.5 us, against tens of nanoseconds for the diodes
before. The replica of the mirror sits just inside triode, so its drain resistance is high and the
node, 1 pF plus the two cascodes' gate capacitance, discharges slowly on the low-power current. While
it moves, its displacement current through the cascodes' gate capacitance unbalances the two
folding nodes, which reads as a millivolt at the output until the gates settle.

The mirror replica ``xmnmr`` and the top source replica ``xmpmr`` are now 1.5 times their diodes
instead of 1.15 and 1.1 times, deeper in triode with a lower drain resistance, and the cascode
replicas are narrower to keep the margin (``xmncr`` 2 um, ``xmpcr`` 3.2 um). On copies of the
project, ratios of 2 and 1.5 both brought that window under 0.002 mV, and the buffer bench gave
0.021 mV at tt, 0.027 mV at ff_cold and 0.049 mV at ff_hot (``signoff sim signoff/allrail.toml buffer``,
extracted core). The margins in low-power mode are thinner than before (0.006 V to 0.03 V for the top
sources and the mirror at tt, ss_cold and ff_hot), the gain there 92.4 dB to 94.9 dB, and at ff_hot
in fast mode the gain is 88.2 dB.

Phase margin with the input chopper
-----------------------------------

Design review B2 put the summing chopper's switches first in the phase-margin budget. On copies of
the schematic with the estimated wiring (10 fF on each side of each switch pair, cm bench at
ff_cold, fast mode, ``signoff sim`` with ``--schematic`` on private configurations) the smallest
phase margin was 54.96 deg without the choppers, 54.13 deg with the summing chopper alone, 51.47 deg
with the input chopper alone and 50.5 deg with both. The smallest margin sits at the takeover peak
(VCM about 1.8 V, 28.5 MHz). The input chopper costs the most, because its on-resistance and its
junctions sit in the feedback path between the 1 kohm source resistor and the pairs' gates, which
already form a pole near 150 MHz. Twice the transmission gates' width halves the resistance but
adds junction load, and gave 51.54 deg. Four times gave 50.12 deg. The gates stay at twice the first
cut, at most 437 ohm over the input range at ss_hot (a DC sweep of the chopper alone on its
schematic, commit 8aa6759).

Miller capacitors 1.1 times larger gave 54.63 deg, but they take the unity-gain chain of
``allrail/size.py`` at ss_hot to 10.57 MHz, below the 11.5 MHz that it must show. The recovery
spends current instead. The class-AB lines carry nine units in fast mode instead of six, so the
output stage runs at half as much again in fast mode only, and the smaller Miller capacitor moves
from 0.62 to 0.50 pF with the larger at 2.27 pF (the same 2.77 pF in all). On the same copies this
gave 54.73 deg (six units and the split alone 52.83 deg, seven units 53.34 deg). On the extracted
core of c02c99a, with the level shifters and the phase generator, the cm bench gave 52.96 deg at
ff_cold. The price is current: 644 uA at tt in fast mode against 432 uA before, within the
specification's 700 uA, and 97 uA unchanged in low-power mode (current bench, CI run of e3707d9).
The follower flatness rose from 1.279 to 1.335 at ff_cold and from 1.377 to 1.545 at ff_hot,
because the true followers' unity-gain frequency falls with the larger output current.

Operating point with the phase generator
----------------------------------------

With the first phase generator and level shifters in the amplifier, an operating point of the
offset bench took about 20 s instead of 3 s (``signoff sim signoff/allrail.toml offset --corner tt
--samples 0``). Every one failed the iterative solution and gmin and source stepping and fell back
to the transient operating point. Replacing blocks by resistors to the rails on copies of the run
folder showed two causes. The level shifters' output came from ``latch_b``, which gmin stepping
pulls low while the weak loads cannot hold it, so the output read high and threw the choppers
across as gmin fell. The phase generator released each pair of switches only once the other
pair's gates were sensed off, a loop that did not settle in the stepping either. The shifters now
take their output from ``latch`` through two inverters, which reads low (straight) until the latch
resolves, and the phase generator is feed-forward: each pair turns off on the request and the
other turns on on the request delayed by two long-channel inverters. Its gap is 2.62 ns at ff_cold
and 10.1 ns at ss_hot (``phasegen`` bench on d2bfea4, schematic). The offset bench's run is 5.8 s again.

Transient operating point with the choppers
-------------------------------------------

After the class-AB change the cm bench at ff_cold in fast mode stopped at its first level (VCM 0.1 V
with the output held at mid-supply). The iterative solution and the stepping failed and the
transient operating point ended with 'timestep too small' and every node at NaN. On copies of that
run folder the stepping converged with the input chopper or the phase generator removed, so the
chopper's transmission gates, driven from the phase generator's chains, break the loop while gmin
drags every node low. The transient operating point then converged at a 5 ns step and failed at
20 ns and 100 ns, with or without a supply ramp. The configurations' ``optran`` step is now 5 ns.
The takeover bench at ss_cold, which had stalled at 10 ns before the choppers, converged at 5 ns in
both modes.

Chopped operating points at a tight tolerance
---------------------------------------------

The static residual needs the two phases' operating points to a microvolt, against 300 uV of
tolerance at the configuration's reltol of 1e-4. At reltol 1e-8 from zero every operating point
fell back to the transient one (112 s a run). From a ``.nodeset`` written by ``wrnodev`` it still
failed at ss_cold for some samples, because ``wrnodev`` keeps six digits. The benches now write
their ``.nodeset`` from ``print all`` with ten digits, leaving out branch currents and the devices'
internal nodes. At reltol 1e-6 the straight phase still failed from its own solution for 3 of 30
samples at ss_cold, and at 1e-5 every sample converged. The bench prints how far the tight
solutions moved from the loose ones, which was at most 0.02 uV at ss_cold (30 samples). The crossed
phase cannot start from zero at any tolerance, because gmin stepping resolves the level shifters
straight first, so it starts from the straight solution with the logic nodes set crossed. Its
switches are then the only difference, and the iteration converges directly.

Residual offset from the cascodes
---------------------------------

The chopped offset sigma at VCM 0.1 V is 33 to 34 uV at every corner (30 samples, c02c99a and the
copy before it), against 13.5 to 14 uV at VDD - 0.1 V and the design target of 20 uV. Six samples
at tt with the mismatch of all but one group of core devices switched off (``mm_ok=0`` on a copy of
the extracted netlist) gave 0.7 uV for the pairs, 0.7 uV for the top sources and mirror, 1.5 uV for
the switches and 32.8 uV for the four cascodes. The cascodes lie outside the summing chopper, and
their threshold mismatch moves the folding nodes against each other, which the top sources and the
mirror, biased just above saturation for the headroom at ff_hot, turn into a current through
their output conductance. The target would need larger cascodes (each halving of the sigma four
times the area, at the folding nodes' capacitance) or more headroom for the sources. Neither is
done here, and the limit of 50 uV holds at every corner.

The kit's level shifter at low logic levels
-------------------------------------------

Run alone in the level-shifter bench, the kit's ``sg13g2_LevelUp`` switched full swing at 1.08 V
logic at every locked corner and at sf and fs at -40 C with 3.0 V and 3.6 V. Its delay rose to
10.7 ns at 0.95 V of logic and it stalled at 0.9 V (sf, -40 C, 3.6 V), because its 1.9/0.45 um
pull-downs barely beat 0.3/0.45 um loads that have the whole supply on their gates. Its 0.45 um hv
devices are also shorter than the 0.6 um (NMOS) and 0.5 um (PMOS) that 3.6 V needs here. Redrawn at
the project's lengths with the kit's ratio (4/0.6 um against 0.3/0.5 um) it stalled at 0.85 V of
logic. ``allrail_levelup`` has 8/0.6 um pull-downs against 0.3/2 um loads, about ten times the
kit's current ratio, and stalls only at 0.75 V at ss_cold (``doc/level_shifter.rst``).

Phase generator edges
---------------------

The first phase generator had 3/8 um output stages and gave a 3.5 ns gap at tt with 0.5 ns edges,
because drivers sized far beyond the 0.3 pF of chopper gates make fast edges and with them more
injection and crowbar current. The last stages are 0.9/2.2 um, which gives edges of about 2 ns.
The feed-forward generator's delay inverters at 4 um gave a gap of 1.56 ns at ff_cold against the
2 ns it needs, so they are 5 um long (``phasegen`` bench at the five corners, schematic).
The bench first loaded the outputs with the input chopper's gates of its first cut, half the width
that the phase margin and noise later took; with the present gates the gap is 2.62 ns at ff_cold
and 10.1 ns at ss_hot, and the skew 0.39 ns at most (``signoff sim signoff/allrail.toml phasegen``
on d2bfea4, schematic).

Logic pins in the transient benches
-----------------------------------

With the mode pin moved to the logic domain, two transient benches stopped with 'timestep too
small' at the level shifter. The current bench ramped the mode pin with the supply over 10 us,
and held high through the ramp it stopped as well (tt, fast mode): the shifter's latch sat near its
trip point while the supply rose. The logic now sets the mode 2 us after the supply ramp, with a
1 ns edge. The buffer bench switched the mode with 20 ns edges, which stopped it at sf_cold_3v6 and
fs_cold_3v6 (``make crossing`` on d71a337); the edges are now 1 ns, as a standard cell's output
gives them.

Start-up with the chopper's gates below threshold
-------------------------------------------------

The start-up bench stopped with 'timestep too small' at ff_cold in both modes early in the 3 ms
ramp (0.44 ms, VDD about 0.5 V) and at sf_cold_3v0 20 us into the 100 us ramp. While the supply is
below threshold the phase generator cannot turn the input chopper on, the pairs' gates float on
junction leakage, and the node at the chopper's input carried the trouble. A 2 us step on the 3 ms
ramp mended ff_cold, and 100 Gohm shunts on every node (``.option rshunt``) mended it too but not
sf_cold_3v0, where 10 Gohm or a 0.5 us step on the 100 us ramp did (copies of the run folders). The
bench now has 10 Gohm shunts, 0.36 nA at 3.6 V, and the 2 us step; the start-up error is 0.025 mV
at most at the locked corners and at the crossings.

Clock edges through d_cosim's input bridge
------------------------------------------

The first mixed-signal run (cosim bench at tt) chopped with half-periods of two clocks instead of
four, and later ones of three. The input bridge had separate low and high thresholds, so each clock
edge passed through the unknown level on its way, and Verilog takes both 0 to X and X to 1 as
rising edges: the counter stepped twice a clock. The bridge now has one threshold at half of
``vdd_logic``, and the run gives four clocks a half-period and 500 kHz.

Sample strobe and phase on the same clock edge
----------------------------------------------

In the first cut of ``allrail_chopctl`` the strobe fell on the rising clock edge that also moved
``phase`` and ``chop_on``. In the cosim bench at tt the follower's output left its settled level by
0.1 mV only 1.3 ns after the strobe fell, through the chopper gates' feed-through while they were
still on their way, so an ADC that holds on the strobe's falling edge would race the chopper. The
outputs to the shifters now come from registers on the falling clock edge, half a clock after the
strobe ends: the output leaves its level 126 ns after the strobe falls. The RTL bench checks that
the chopper outputs never change on a rising edge.

Two bits of div synchronised apart
----------------------------------

Each bit of ``div`` passes its own two-flop synchroniser, so a change from another clock domain can
show a mix of the old and new value for one clock (1 to 2 passing through 3 or 0). Had a
half-period boundary fallen on that clock, one half-period would have taken the mixed length and
the ADC would have paired an uneven period. No simulation shows this, since the bits change
together in RTL. ``div`` is now taken only when two successive synchronised values agree, one clock
later, and the RTL bench changes the two bits a clock apart at every clock of a half-period.

Run time with the logic's benches
---------------------------------

The first whole ``signoff run signoff/allrail.toml`` with the logic's benches (commit db06280, with
some other simulations beside it for its first minutes) took 2031 s for the rows and 546 s for the
planted faults, against 1505 s and 211 s in the CI run of d2bfea4, over the 30 minutes that CI may
take. From the run folders, the offset bench took 94 CPU minutes, the chopped residual 66, the gain
bench 26 (one run at ss_cold 481 s) and the step bench 15 (one run at ss_cold 223 s). Five causes
were found and mended, each checked to give the same figures on the same samples:

- No operating point from zero converged in the direct iteration in 900 offset runs, which only
  delayed gmin stepping by about a second. The offset and chopped-residual decks skip it for their
  first operating point (``optran 0 1 1``), about 1 s a run at tt.
- Where every stepping method fails (ss_cold, 80 of 180 offset runs), the transient fallback over
  5 us lands within 8 uV of the configuration's 20 us at VCM 0.1 V in low-power mode (hand-run from
  the bench's run folders, two samples), inside the operating point's tolerance, in a third of the
  time. The offset and chopped-residual decks use it; the other benches keep 20 us, which the gain
  bench needs from zero at ss_cold in low-power mode.
- Each reload of a deck with a new ``.nodeset`` parses the kit's model libraries again, about
  0.9 s. The offset deck now solves its input level and the slope at a quarter of the supply in one
  ``dc`` sweep of the input in steps of at most 50 mV, each point starting from the one before,
  instead of an operating point, a reload and two more. The chopped residual solves the straight
  phase with ``chop`` low (the switches' gates sit as with ``chop`` high and ``phase`` low) and
  drops its slope points, because its post script now refuses a phase whose output lies more than
  20 mV from the input, which a dead follower does. It reloads three times instead of five.
- The gain and step benches solved each of their 21 and 12 levels from zero, and at ss_cold about
  18 and 7 of them took the transient fallback of about 20 s. They now reload each level from the
  solution of the previous one, or of the same one, as the cm bench does: 481 s became 80 s for
  the gain bench at ss_cold and 223 s became 91 s for the step bench, with the same printed lines.
- The planted faults ``tail_mirror_ratio`` and ``startup_pullup_gate`` fail the same rows at the
  typical corner alone (``takeover_ratio_typical``, ``startup_typical``), where they fail by a
  factor of two and 360 on the copies, instead of at all five corners. The benches also run in an
  order that starts the single long runs first, with the flow and the mixed-signal bench among
  them, and leaves the many short mismatch runs to fill the cores at the end.

Direct operating points and CPU time
------------------------------------

From zero, ngspice's direct iteration ends with every node at NaN on the whole amplifier at tt and
ss_cold, and on the phase generator alone at ss_cold with both inputs low. The smallest case found
is the generator's request inverter followed by its two 0.3/5 um delay inverters with the request
input high. With the delay devices 0.6 um wide, or with the input low, the same chain converges in
about 30 iterations. The generator's input gate, request inverter and delay inverters, both inputs
low, converge in 11 iterations with their four nodes set to their known levels. Setting every logic
node of the shifters and the generator to its known level does not make the amplifier converge. Its
direct iteration converged (14 iterations) only from a ``.nodeset`` that also held the named nodes
inside the core, which a bench deck cannot name while the core changes. Gmin stepping takes 1,000 to
1,700 iterations, about 1 s at tt, from any ``.nodeset``, the exact solution included, because it
starts from its own state. Every operating point from zero therefore costs gmin stepping, and the
benches now make it converge rather than fall back (hand-run copies of the offset and chopped
residual run folders, extracted core).

Gmin stepping failed at ss_cold in 12 of 36 offset runs (samples 1 and 2 of seed 7 at every VCM and
mode), in the first operating point of all four chopped transient runs, and in the operating points
from zero of the step, gain and cm benches, and each took the transient fallback. With any
``.nodeset`` in the circuit, ngspice's iteration takes one more pass before it accepts each step of
gmin stepping (ngspice's Newton iteration, ``NIiter``), and gmin stepping then converged in all of
these runs but one. A ``.nodeset`` on the supply-driven node ``mid`` alone did the same for two
offset samples. The offset, chopped transient, step, gain and cm decks set the phase generator's
straight state, which the logic inputs fix, and skip the direct iteration where it starts from zero
(``optran 0 1 1``), until a reload gives it a ``.nodeset``. The chopped transient bench leaves these
lines out of the circuit that its phases reload. Every printed figure stayed the same except the
offset at ss_cold in the six runs that had taken the fallback, which moved by up to 30 uV because
the 5 us fallback had not settled. One of them, rerun with a 20 us fallback, gives the new output
level, 96.007 mV, to the digit. The sigma of six samples moved by at most 7.9 uV.

The crossed phase of the chopped residual and chopped transient benches starts from the straight
solution with the logic nodes set crossed. That ``.nodeset`` held ``cy1`` of the phase generator low
while ``crossed_n`` was low, which the crossed state makes high, and from it the direct iteration
ended in NaN and gmin stepping, source stepping and the transient fallback followed, in 8 of 12
chopped residual runs at tt and 1 of 12 at ss_cold (six samples, seed 7) and 2 of 4 chopped
transient runs at tt. With ``cy1`` high the crossed phase converges directly in about 20 iterations
in every run, the printed figures are the same, and only the printed refinement of the chopped
residual changes, from up to 0.09 uV to 0.00 uV, because the loose crossed solution is now an
operating point and no longer the fallback's state after 5 us.

Two fallbacks remain in the runs of the table below, and the cause of neither was found. The step
bench at ss_cold in low-power mode fails gmin and source stepping in its first operating point,
input at 1 V. The cm bench at ff_cold fails them in the three operating points from zero of its
first held level, VCM 0.1 V with the output held at mid-supply, in both modes. There the NMOS tail
mirror and pair source of the input stage carry only leakage (0.34 V and 0.37 V), yet the direct
iteration converges from the fallback's solution with or without those two nodes in its ``.nodeset``
(a copy of the fast-mode run folder).

The table gives the CPU time of the benches on the extracted core before (commit 166c9b6) and after
(commit 75d9243, whose offset, step, gain and cm decks differ only in comments from those of
2a8d320, on which those rows ran), measured as the user and system time of ``signoff sim
signoff/allrail.toml BENCH --corner CORNER --seed 7 -j 1`` with ``--samples 6`` for the offset and
chopped residual benches at tt and ss_cold and ``--samples 2`` at the other corners. Each pair of
runs shared the machine at the same time, one core each, so that both saw the same load. The time
includes signoff's own work and the post scripts, a few tenths of a second a run. Under the load of
other simulations the CPU time of one deck varied by up to a factor of two between repeats, so a
ratio near 1 means no change. Two repeats of the offset bench at tt gave 1.19 and 1.02, and of the
step bench at tt 1.08 and 0.94. The iteration count of the offset bench at tt rose by 3% with the
``.nodeset`` (eight runs). The start-up bench, whose time is its four transients, was not changed.
The rows at tt of the offset and step benches are the means of the two repeats. Fallbacks counts the
operating points that took the transient fallback in the runs of the row.

=================  =======  ====  ==========  =========  =====  =========
Bench              Corner   Runs  Before (s)  After (s)  Ratio  Fallbacks
=================  =======  ====  ==========  =========  =====  =========
offset             tt       36    72.4        80.3       1.11   0 to 0
offset             ss_cold  36    157.0       92.6       0.59   12 to 0
offset             ss_hot   12    24.0        24.4       1.02   0 to 0
offset             ff_cold  12    27.3        27.4       1.00   0 to 0
offset             ff_hot   12    22.7        23.4       1.03   0 to 0
chopped residual   tt       12    99.7        39.5       0.40   8 to 0
chopped residual   ss_cold  12    46.7        39.9       0.85   1 to 0
chopped residual   ss_hot   4     17.4        15.0       0.86   0 to 0
chopped residual   ff_cold  4     28.5        14.5       0.51   2 to 0
chopped residual   ff_hot   4     17.4        16.2       0.93   0 to 0
chopped transient  tt       4     137.9       109.4      0.79   2 to 0
chopped transient  ss_cold  4     144.4       96.9       0.67   4 to 0
step               tt       2     96.9        98.2       1.01   0 to 0
step               ss_cold  2     173.4       114.8      0.66   4 to 1
gain               tt       2     61.5        59.2       0.96   0 to 0
gain               ss_cold  2     108.5       51.4       0.47   4 to 0
cm                 tt       2     95.0        94.8       1.00   0 to 0
cm                 ss_cold  2     132.0       83.8       0.63   4 to 0
cm                 ff_cold  2     157.0       153.5      0.98   6 to 6
offset             sum            303.5       248.1      0.82
chopped residual   sum            209.8       125.2      0.60
chopped transient  sum            282.3       206.3      0.73
step               sum            270.3       213.0      0.79
gain               sum            170.0       110.6      0.65
cm                 sum            384.0       332.0      0.86
all six            sum            1619.8      1235.0     0.76
=================  =======  ====  ==========  =========  =====  =========

Scaled to the counts of a sign-off run, 180 offset runs and 60 chopped residual runs a corner at
each corner's mean from the table, the offset bench goes from about 2,260 to 1,990 CPU seconds
(0.88) and the chopped residual from 1,680 to 1,080 (0.64) on this machine. Half was not reached.
Each run of the two mismatch benches solves at least one operating point from zero, whose gmin
stepping takes about 1 s of an offset run's 1.8 s at tt, and the offset bench took the fallback at
ss_cold only.

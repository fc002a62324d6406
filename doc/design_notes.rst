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


Dissection of the takeover peak and the followers at the rails
---------------------------------------------------------------

The figures of this note come from hand-run decks on the extracted core of commit 166c9b6, whose
circuit is that of 92741e4, in fast mode unless a paragraph names low-power mode. Each deck was made
from the run folder of ``signoff sim signoff/allrail.toml cm`` at its corner on the same extracted
core and ran in ngspice on one thread with the configuration's start-up file. Those cm runs
reproduce the CI run of 92741e4 (27.83 MHz and 52.96 deg at ff_cold, 21.31 MHz held and 15.88 MHz
and 15.39 MHz as followers at ff_hot), and the held unity-gain frequencies below are their levels.
The operating points of the held sweep come from a DC sweep of the cm bench's circuit in 10 mV
steps, with the level-shift source made to follow the common mode so that the output stays at VDD/2.
A pair's current and gm are the sums over its two devices in the operating point, and the loop's
input transconductance Gm is half the summed gm. The mid-band integrator constant is the loop gain's
magnitude times frequency at 100 kHz (300 kHz for the true followers, whose dominant pole lies near
10 kHz), between the dominant pole and the others.

Takeover peak
~~~~~~~~~~~~~

The held sweep at ff_cold, hand-run operating points beside the cm bench's levels, with ratios to
the ends of the range (0.1 V and 3.5 V). The rows on the two plateaus are shown every 0.5 V. The
bench's levels between them, 50 mV apart, stay within 1.5% of their neighbours in summed gm and
unity-gain frequency.

======  =======  =======  =======  =======  ========  ======  ======  =======  ======  ======
VCM     I_P      I_N      gm/ID    gm/ID    summed    gm /    gm /    held     UGF /   UGF / 
V       uA       uA       P        N        gm uS     low     high    UGF MHz  low     high  
======  =======  =======  =======  =======  ========  ======  ======  =======  ======  ======
0.10    34.87    0.00     21.9     -        764.4     1.000   0.952   23.52    1.000   0.938
0.60    34.83    0.00     22.0     -        767.6     1.004   0.956   23.66    1.006   0.944
1.10    34.78    0.00     22.1     -        769.7     1.007   0.959   23.75    1.010   0.947
1.50    34.72    0.00     22.2     -        770.3     1.008   0.959   23.69    1.007   0.945
1.60    34.61    0.08     22.2     -        771.8     1.010   0.961   23.73    1.009   0.947
1.62    34.50    0.16     22.2     -        773.4     1.012   0.963   23.78    1.011   0.949
1.64    34.29    0.32     22.3     40.9     776.8     1.016   0.967   23.89    1.016   0.953
1.66    33.88    0.64     22.3     40.7     783.3     1.025   0.975   24.12    1.026   0.963
1.68    33.11    1.24     22.5     40.4     794.9     1.040   0.990   24.52    1.043   0.978
1.70    31.81    2.26     22.7     39.7     813.5     1.064   1.013   25.11    1.067   1.002
1.72    29.80    3.83     23.2     38.8     838.7     1.097   1.044   25.84    1.099   1.031
1.74    27.03    5.99     23.8     37.5     867.3     1.135   1.080   26.64    1.133   1.063
1.76    23.57    8.70     24.6     36.0     893.4     1.169   1.113   27.32    1.162   1.090
1.78    19.61    11.78    25.7     34.5     911.2     1.192   1.135   27.75    1.180   1.107
1.80    15.45    15.03    27.1     33.1     916.5     1.199   1.141   27.83    1.183   1.110
1.82    11.40    18.19    28.8     31.9     908.1     1.188   1.131   27.55    1.171   1.099
1.84    7.81     21.00    30.6     30.9     888.2     1.162   1.106   26.99    1.148   1.077
1.86    4.92     23.25    32.4     30.2     862.1     1.128   1.074   26.33    1.119   1.050
1.88    2.85     24.87    34.0     29.7     836.7     1.095   1.042   25.73    1.094   1.027
1.90    1.54     25.89    35.2     29.5     817.0     1.069   1.017   25.30    1.076   1.009
1.92    0.79     26.48    35.9     29.3     804.5     1.052   1.002   25.04    1.065   0.999
1.94    0.39     26.80    36.3     29.2     797.5     1.043   0.993   24.90    1.059   0.994
1.96    0.19     26.97    -        29.2     794.3     1.039   0.989   24.84    1.056   0.991
1.98    0.09     27.05    -        29.2     792.6     1.037   0.987   24.81    1.055   0.990
2.08    0.00     27.13    -        29.2     792.4     1.037   0.987   24.81    1.055   0.990
2.58    0.00     27.21    -        29.4     798.9     1.045   0.995   24.96    1.061   0.996
3.08    0.00     27.28    -        29.4     802.5     1.050   0.999   25.08    1.066   1.001
3.49    0.00     27.33    -        29.4     803.0     1.051   1.000   25.06    1.066   1.000
======  =======  =======  =======  =======  ========  ======  ======  =======  ======  ======

The same at tt, ends at 0.1 V and 3.2 V.

======  =======  =======  =======  =======  ========  ======  ======  =======  ======  ======
VCM     I_P      I_N      gm/ID    gm/ID    summed    gm /    gm /    held     UGF /   UGF / 
V       uA       uA       P        N        gm uS     low     high    UGF MHz  low     high  
======  =======  =======  =======  =======  ========  ======  ======  =======  ======  ======
0.10    36.00    0.00     18.2     -        656.4     1.000   0.971   18.24    1.000   0.964
0.60    35.95    0.00     18.3     -        656.2     1.000   0.970   18.25    1.001   0.965
1.10    35.89    0.00     18.2     -        654.5     0.997   0.968   18.21    0.998   0.962
1.30    35.85    0.00     18.2     -        653.3     0.995   0.966   18.15    0.995   0.959
1.43    35.66    0.14     18.2     -        654.1     0.997   0.967   18.15    0.995   0.960
1.45    35.52    0.24     18.2     -        655.3     0.998   0.969   18.19    0.997   0.961
1.47    35.30    0.42     18.3     31.1     657.6     1.002   0.972   18.26    1.001   0.965
1.49    34.92    0.71     18.3     31.0     661.3     1.008   0.978   18.38    1.008   0.972
1.51    34.32    1.17     18.4     30.8     667.3     1.017   0.987   18.56    1.018   0.981
1.53    33.39    1.90     18.5     30.6     676.3     1.030   1.000   18.81    1.032   0.994
1.55    32.04    2.95     18.7     30.2     688.5     1.049   1.018   19.13    1.049   1.011
1.57    30.18    4.40     19.0     29.7     703.5     1.072   1.040   19.50    1.069   1.031
1.59    27.81    6.25     19.4     29.0     719.8     1.097   1.064   19.89    1.090   1.051
1.61    24.96    8.47     19.8     28.3     735.2     1.120   1.087   20.24    1.110   1.070
1.63    21.73    10.99    20.4     27.6     747.2     1.138   1.105   20.50    1.124   1.083
1.65    18.29    13.68    21.2     26.8     753.9     1.149   1.115   20.62    1.131   1.090
1.67    14.80    16.39    22.0     26.1     754.0     1.149   1.115   20.59    1.129   1.088
1.69    11.48    18.99    22.9     25.5     747.6     1.139   1.105   20.41    1.119   1.079
1.71    8.48     21.32    23.9     25.0     735.8     1.121   1.088   20.12    1.103   1.064
1.73    5.96     23.29    24.9     24.6     721.0     1.098   1.066   19.78    1.084   1.046
1.75    3.99     24.83    25.7     24.3     705.8     1.075   1.044   19.45    1.066   1.028
1.77    2.56     25.95    26.4     24.1     692.6     1.055   1.024   19.17    1.051   1.013
1.79    1.58     26.71    26.9     24.0     682.4     1.040   1.009   18.96    1.040   1.002
1.81    0.95     27.21    27.2     23.9     675.4     1.029   0.999   18.82    1.032   0.995
1.83    0.56     27.52    27.4     23.8     671.0     1.022   0.992   18.74    1.027   0.990
1.85    0.33     27.71    -        23.8     668.7     1.019   0.989   18.69    1.025   0.988
1.93    0.04     27.95    -        23.8     666.1     1.015   0.985   18.65    1.023   0.986
2.43    0.00     28.05    -        24.0     672.2     1.024   0.994   18.82    1.032   0.995
2.93    0.00     28.11    -        24.0     675.7     1.029   0.999   18.92    1.037   1.000
3.19    0.00     28.14    -        24.0     676.2     1.030   1.000   18.92    1.037   1.000
======  =======  =======  =======  =======  ========  ======  ======  =======  ======  ======

The peak is the summed gm's bulge. In mid-band the loop gain is Gm over an effective capacitance
that does not move with the common mode. It is 2.587, 2.576 and 2.581 pF at ff_cold at 0.1 V, at the
peak and at 3.49 V, and 2.866, 2.854 and 2.863 pF at tt, against the drawn 2.51 pF at cap bcs and
2.79 pF typical. The mid-band constant therefore rises by the gm ratio, 1.204 and 1.144 over the two
ends at ff_cold (gm 1.199 and 1.141) and 1.153 and 1.118 at tt (gm 1.150 and 1.116). The held
unity-gain frequency rises less, 1.183 and 1.110 at ff_cold and 1.131 and 1.090 at tt. The gm bulge
alone thus explains a held ratio of 1.199 at ff_cold and 1.150 at tt. The rest is a factor of 0.987
and 0.984. At the peak the unity-gain frequency lies 1.7% below its mid-band constant at ff_cold
(27.83 MHz against 28.32 MHz, with 53.0 deg of margin) and 1.9% at tt, while at the low end it lies
on it (23.52 MHz against 23.52 MHz) and at the high end above it (25.06 MHz against 24.76 MHz). The
effective capacitance at the peak, 0.4% below that at the low end, gives a little back.

The bulge comes from moderate inversion. With the tail split between the pairs, each pair runs at a
higher gm/ID than at its full current. Had each pair kept its full-current gm/ID, the summed gm at
the peak would lie within 2.1% of the ends at every corner, since the NMOS tail ratio of 0.79
matches the two ends as intended. Figures from the same hand-run sweeps (ff_hot added as the hot
corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - PMOS pair gm/ID at full current, half, 1%
     - NMOS pair gm/ID at full current, half, 1%
     - Currents at the gm peak
     - Summed gm at the peak over the low end, with full-current gm/ID
     - Summed gm at the peak over the low end
   * - ff_cold
     - 21.9 (34.87 uA), 26.5, 36.4
     - 29.4 (27.33 uA), 33.7, 40.9
     - 15.45 and 15.03 uA at 1.80 V
     - 1.021
     - 1.199
   * - tt
     - 18.2 (36.00 uA), 21.2, 27.5
     - 24.0 (28.14 uA), 26.7, 31.1
     - 16.54 and 15.04 uA at 1.66 V
     - 1.010
     - 1.150
   * - ff_hot
     - 13.7 (50.72 uA), 15.9, 20.5
     - 18.0 (39.58 uA), 19.9, 23.2
     - 23.09 and 21.37 uA at 1.54 V
     - 1.007
     - 1.140

At half its full current the PMOS pair's gm/ID is 21% higher at ff_cold, 16% at tt and 16% at
ff_hot, and the NMOS pair's 15%, 11% and 11%. In weak inversion both would be 0%. The PMOS pair sits
further from its weak-inversion value (60% of it at ff_cold, 66% at tt) than the NMOS pair (72% and
77%), which is why its share of the bulge is the larger. Both are furthest from it at ff_cold, where
the bulge is largest.

The steering window sets where the peak lies and how wide it is, not its height. The peak lies
within 20 mV of the point where the comparison transistor takes half the tail and the pairs carry
equal currents, and its width at half height above the plateaus is that of the gm bulge and about
0.84 of the steering's 10% to 90% width:

.. list-table::
   :header-rows: 1

   * - Corner
     - vref
     - Half the tail steered
     - Steered 2% to 98%
     - Steered 10% to 90%
     - Unity-gain peak and its width at half height
     - Summed gm peak and its width at half height
   * - ff_cold
     - 1.762 V
     - 1.791 V
     - 1.655 to 1.924 V (0.270 V)
     - 1.706 to 1.873 V (0.167 V)
     - 27.83 MHz at 1.80 V, 14.4% above the plateaus, 1.722 to 1.864 V (0.142 V)
     - 916.5 uS at 1.80 V, 17.1%, 1.726 to 1.868 V (0.142 V)
   * - tt
     - 1.616 V
     - 1.652 V
     - 1.481 to 1.821 V (0.340 V)
     - 1.547 to 1.755 V (0.208 V)
     - 20.62 MHz at 1.65 V, 11.9%, 1.568 to 1.741 V (0.173 V)
     - 754.0 uS at 1.65 V, 14.1%, 1.573 to 1.745 V (0.173 V)
   * - ff_hot
     - 1.481 V
     - 1.528 V
     - 1.300 to 1.755 V (0.455 V)
     - 1.388 to 1.667 V (0.278 V)
     - 23.77 MHz at 1.52 V, 12.2%, 1.410 to 1.641 V (0.231 V)
     - 793.0 uS at 1.54 V, 13.5%, 1.422 to 1.648 V (0.226 V)

The Miller split does not weight the pairs. The NMOS pair's signal folds into ``cfp`` with 0.50 pF
and the PMOS pair's into ``cfn`` with 2.27 pF, yet the effective capacitance is the same at both
ends and at the peak, because ``gp`` and ``gn`` are tied through the class-AB pair and both
capacitors return to one integrating node. Each pair alone on its own capacitor would give 140 MHz
for the NMOS pair and 30 MHz for the PMOS pair at ff_cold. Copies of the ff_cold cm run folder with
the split changed at the same total (cap_cmim of 30.43 um square on both sides, or the two sizes
swapped) gave:

.. list-table::
   :header-rows: 1

   * - Split, ``cfp`` and ``cfn``
     - Mid-band constant at 0.1 V, 1.80 V, 3.49 V
     - Unity-gain frequency at the same levels
     - Held ratio
     - Smallest phase margin, followers included
   * - 0.50 and 2.27 pF (as drawn)
     - 23.52, 28.32, 24.76 MHz
     - 23.52, 27.83, 25.06 MHz
     - 1.183
     - 52.96 deg
   * - 1.39 and 1.39 pF
     - 23.42, 28.27, 24.77 MHz
     - 23.78, 28.41, 24.82 MHz
     - 1.195
     - 51.45 deg
   * - 2.27 and 0.50 pF
     - 23.34, 28.24, 24.79 MHz
     - 27.46, 35.14, 28.55 MHz
     - 1.280
     - 54.71 deg

The mid-band constant moves by less than 0.8% with the split. The split acts only near the
unity-gain frequency, where each capacitor sees the source resistance of its cascode in series
(``xmp6`` at ``cfp``, 1.8 kohm to 2.3 kohm over the range at ff_cold, and ``xmn6`` at ``cfn``, 1.4
kohm to 1.8 kohm). The swapped split puts 2.27 pF on ``cfp`` and a zero at 34 MHz to 43 MHz, which
lifts the unity-gain frequency by 15% to 24% above the mid-band constant, most at the peak, where
the unity-gain frequency is highest. The drawn 0.50 pF keeps that zero at 150 MHz to 190 MHz, so at
the peak the non-dominant poles prevail and the unity-gain frequency falls 1.7% short of the
mid-band constant, which is why the held ratio (1.183) is below the gm ratio (1.199). The zero of
the 2.27 pF on ``cfn`` lies near 43 MHz at the NMOS end, where ``xmn6`` carries the least current,
and lifts that end by 1.2%. Of the three splits the drawn one gives the flattest held sweep.

Followers at the rails
~~~~~~~~~~~~~~~~~~~~~~

At ff_hot the held level and the true follower at VCM 0.1 V, and the same at VDD - 0.1 V (2.9 V),
hand-run on the extracted core of 166c9b6 (``vdss`` is the model's saturation voltage, the output
node's conductance is the 20 kohm load and both devices' gds):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Held, VCM 0.1 V
     - Follower, 0.1 V
     - Held, VCM 2.9 V
     - Follower, 2.9 V
   * - Output
     - 1.500 V
     - 0.100 V
     - 1.500 V
     - 2.900 V
   * - ``xmpo`` VDS and vdss
     - 1.500 V, 0.261 V
     - 2.900 V, 0.237 V
     - 1.500 V, 0.279 V
     - 0.100 V, 0.332 V
   * - ``xmpo`` id, gm, gds
     - 535 uA, 3.05 mS, 0.015 mS
     - 395 uA, 2.56 mS, 0.010 mS
     - 656 uA, 3.42 mS, 0.017 mS
     - 538 uA, 1.50 mS, 4.02 mS
   * - ``xmno`` VDS and vdss
     - 1.500 V, 0.274 V
     - 0.100 V, 0.332 V
     - 1.500 V, 0.293 V
     - 2.900 V, 0.261 V
   * - ``xmno`` id, gm, gds
     - 535 uA, 3.28 mS, 0.051 mS
     - 466 uA, 1.55 mS, 3.43 mS
     - 656 uA, 3.69 mS, 0.058 mS
     - 466 uA, 3.05 mS, 0.049 mS
   * - Output node conductance
     - 0.116 mS
     - 3.49 mS
     - 0.126 mS
     - 4.12 mS
   * - Output stage gain, summed gm over that conductance
     - 54.7
     - 1.18
     - 56.6
     - 1.10
   * - Unity-gain frequency, phase margin
     - 21.31 MHz, 61.5 deg
     - 15.89 MHz, 61.8 deg
     - 21.50 MHz, 59.6 deg
     - 15.40 MHz, 59.0 deg

Tian's loop gain at VCM 0.1 V from the same decks (the cm bench's probe, 20 points a decade):

.. list-table::
   :header-rows: 1

   * - Frequency
     - Held
     - Follower
   * - 10 Hz
     - 99.97e3, -2.7 deg
     - 1705, -0.1 deg
   * - 100 Hz
     - 90.43e3, -25.0 deg
     - 1705, -0.6 deg
   * - 1 kHz
     - 20.89e3, -77.9 deg
     - 1696, -6.0 deg
   * - 10 kHz
     - 2136, -88.8 deg
     - 1175, -46.5 deg
   * - 100 kHz
     - 213.6, -90.0 deg
     - 161.4, -84.8 deg
   * - 1 MHz
     - 21.37, -91.3 deg
     - 16.17, -91.6 deg
   * - 10 MHz
     - 2.136, -103.4 deg
     - 1.593, -107.8 deg
   * - unity gain
     - 21.31 MHz, -118.5 deg
     - 15.89 MHz, -118.2 deg
   * - 100 MHz
     - 0.243, -234.4 deg
     - 0.110, -275.2 deg
   * - 1 GHz
     - 1.03e-3, -571.5 deg
     - 1.07e-3, -574.1 deg

The loss is in the integrator constant and not in the non-dominant poles. From 100 kHz to 1 MHz both
loops are integrators, and the follower's constant is 16.20 MHz against 21.37 MHz held (0.758), with
the same Gm of 347.9 uS, so its effective capacitance is 3.42 pF against 2.59 pF. Between mid-band
and the unity-gain frequency the follower loses another 1.9% and the held loop 0.2%. The Miller
capacitors return the output to the cascode sources, and the gate nodes ``gp`` and ``gn`` lie
between, so the effective capacitance is Cc + C_X/A, with C_X the capacitance of the gate nodes and
A the output stage's gain. Held, A is 54.7 and the term is negligible. In the follower the output
NMOS has 0.100 V across it against 0.332 V of saturation voltage, its gds (3.43 mS) exceeds its own
gm (1.55 mS), and A falls to 1.18. Adding 0.5 pF from each of ``gp`` and ``gn`` to its rail
(hand-run, same corner) raised the effective capacitance by 1.03 pF in the follower and by 0.02 pF
held, which puts 1/A at about 1.0 in the follower (0.85 from the operating point) and C_X at about
0.8 pF, of which the output devices' gates are 0.40 pF. At 2.9 V the roles swap. The PMOS runs in
triode with 0.100 V against 0.332 V, A is 1.10, the constant falls to 0.718 of the held one (15.68
MHz against 21.84 MHz), and the same test puts C_X at 0.93 pF, the triode device's gate-drain
capacitance (0.11 pF) included.

The non-dominant singularities were fitted to the loop gain from 0.3 MHz to 60 MHz as an integrator
with two real poles and a right-half-plane zero. The fit is a description of the loop gain and names
no node.

.. list-table::
   :header-rows: 1

   * - Case
     - Poles
     - Right-half-plane zero
     - Fit error, rms of log T
     - Excess phase lag at the unity-gain frequency
   * - Held, 0.1 V
     - 124 and 176 MHz
     - 96 MHz
     - 0.9%
     - 28.5 deg
   * - Follower, 0.1 V
     - 96 and 96 MHz
     - 80 MHz
     - 2.6%
     - 28.2 deg
   * - Held, 2.9 V
     - 114 and 124 MHz
     - 114 MHz
     - 0.9%
     - 30.4 deg
   * - Follower, 2.9 V
     - 80 and 80 MHz
     - 74 MHz
     - 3.6%
     - 31.0 deg

In the follower the non-dominant singularities come down by a fifth to two fifths. The single pole
that gives the same phase lag at the unity-gain frequency falls from 39 MHz to 30 MHz at 0.1 V and
from 37 MHz to 26 MHz at 2.9 V, in proportion to the unity-gain frequency, so the phase margin stays
the same.

The loss is not a physical limit of a common-source output with 0.1 V across it at 125 C. In weak
inversion a device keeps gm/gds = (exp(VDS/UT) - 1)/n, about 13 at 0.1 V and UT = 34.3 mV, which
would make 1/A about 0.08 and the loss about 2%. The drawn output NMOS carries 466 uA at an
inversion coefficient near 9 (an estimate from its triode gm), and weak inversion at that current
would need about 90 times its W/L. At practical sizes the stage's gain with 0.1 V across the triode
device is of order one, so the loss goes as (C_X/A)/(Cc + C_X/A) and is set by the gate nodes'
capacitance against Cc and by the current that the saturated device drives through the triode one,
which raises the triode device's gds without raising its gm. Hand-run variants at ff_hot, VCM 0.1 V:

.. list-table::
   :header-rows: 1

   * - Variant
     - ``xmpo`` current in the follower
     - Output stage gain in the follower
     - Held unity-gain frequency and phase margin
     - Follower unity-gain frequency
     - Loss
   * - class-AB lines at nine units (as drawn)
     - 395 uA
     - 1.18
     - 21.31 MHz, 61.5 deg
     - 15.89 MHz
     - 25.5%
   * - six units
     - 198 uA
     - 1.76
     - 21.56 MHz, 58.4 deg
     - 17.82 MHz
     - 17.3%
   * - three units
     - 43 uA
     - 2.75
     - 20.78 MHz, 40.1 deg
     - 18.85 MHz
     - 9.3%
   * - ``xmno`` and its replica ``xmn9`` twice as wide
     - 445 uA
     - 1.69
     - 21.19 MHz, 61.5 deg
     - 16.48 MHz
     - 22.2%

The expression with C_X = 0.8 pF gives 21%, 15% and 10% for the three currents, against the mid-band
losses of 24%, 16% and 10%. A follower ratio of 1.3 against the held peak of 23.77 MHz at ff_hot
needs a loss of at most 14%, that is C_X/A below about 0.42 pF. At the present C_X that takes the
saturated device's current at the rail down to about 150 uA (six units gave 198 uA and 17.3%) while
the quiescent current at mid-supply stays for the phase margin. The present class-AB control senses
gate voltages, and the triode NMOS needs 0.92 V of gate voltage for less than its quiescent current
(466 uA against 535 uA), so it holds ``xmpo`` at 74% of its quiescent current. The other way is C_X
halved to 0.4 pF, which is as much as the output devices' gates alone. A wider output device alone
gains little, because its gate capacitance grows with the gm that it adds.

Low-power mode at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~

In low-power mode at ss_hot the cm bench's held sweep reads 3.926 MHz at VCM 0.1 V and 2.879 MHz at
its lowest in the NMOS region, a ratio of 1.364. Hand-run decks on the extracted core of 166c9b6 at
the two held levels give:

.. list-table::
   :header-rows: 1

   * - Quantity
     - PMOS region, 0.10 V
     - NMOS region, 2.87 V
   * - Pair current, pair gm/ID (at 1% of the current)
     - 8.08 uA, 19.0 (20.0)
     - 6.35 uA, 22.5 (22.8)
   * - Gm
     - 77.0 uS
     - 71.6 uS
   * - Mid-band constant, effective capacitance
     - 3.878 MHz, 3.16 pF
     - 3.588 MHz, 3.18 pF
   * - Unity-gain frequency, phase margin
     - 3.923 MHz, 77.0 deg
     - 2.877 MHz, 73.9 deg
   * - PMOS cascodes ``xmp5``, ``xmp6`` (top sources 8.3 uA)
     - 8.24 uA
     - 5.13 uA
   * - Floating source ``xmp7`` current and gm
     - 6.63 uA, 78.7 uS
     - 0.105 uA, 2.1 uS
   * - Floating source ``xmn7`` current
     - 1.61 uA
     - 5.02 uA
   * - Mirror gate ``bl``
     - 0.643 V
     - 0.574 V
   * - Unity-gain frequency with 100 fF added on ``al``
     - 3.920 MHz (-0.1%)
     - 2.455 MHz (-14.7%)

The gm accounts for 1.08 of the 1.364. Both pairs sit within 5% of their weak-inversion gm/ID, where
the NMOS pair's is 1.18 times the PMOS pair's against 1.32 to 1.34 in fast mode at tt and ff_cold,
so the 0.79 tail ratio leaves the NMOS region 7% short in gm at heat (0.845 would match it). The
compensation split is not the cause, since the effective capacitance is the same in both regions
within 0.5%. The other 1.26 comes from the node ``al``. The NMOS pair takes 3.1 uA of the 8.3 uA of
each top source (38%, against 31% in fast mode at ss_hot, because the low-power tail keeps 1.2 line
units, see Offset with the wide mirror) and leaves the PMOS cascodes 5.13 uA. Half of the NMOS
pair's signal passes ``xmp5`` and the floating current source into the mirror. With the mirror's
current low, ``bl`` sits 69 mV lower, ``xmn7`` draws 5.02 uA of the branch, and ``xmp7`` is left
with 0.105 uA. The node ``al`` then has about 2 uS to drive its capacitance, and a fit of the ratio
of the two regions' loop gains gives 24% of the loop gain arriving through a pole at 1.5 MHz, a
doublet that lowers the unity-gain frequency by a fifth with little phase cost. In fast mode at
ss_hot (a copy of the same deck with ``fast`` high) ``xmp7`` keeps 6.9 uA of 34.4 uA in the NMOS
region, with 82 uS of gm. A hand-run copy with ``xmn7`` at half its width (2 um) gave 3.708 MHz in
the NMOS region and 3.923 MHz in the PMOS region, a ratio of 1.058, with the mid-band constant
unchanged. That copy was run at this corner and these two levels only.

Systematic residual at the bottom rail
--------------------------------------

The chopped residual's mean at VCM 0.1 V is the follower's own offset, which both phases share and
chopping cannot remove. The nominal circuit in fast mode, ``signoff sim signoff/allrail.toml
chopoffset --samples 0`` on the extracted core of bbfa951 (the circuit of 92741e4), gives the same
value in the straight and the crossed phase to within 0.1 nV:

.. list-table::
   :header-rows: 1

   * - Input level
     - tt
     - ff_hot
   * - 0.1 V
     - 23.251 uV
     - 52.734 uV
   * - VDD/2
     - 6.854 uV
     - 15.642 uV
   * - VDD - 0.1 V
     - 4.225 uV
     - 12.817 uV

The other figures come from hand-run decks made from the run folders of those runs, in the straight
phase, with the bench's load (20 kohm to VDD/2 and 10 pF). The inverting input takes the output
shifted by a fixed voltage, so that the pairs sit at VCM and the output at a chosen level, and the
offset is the output minus that level, the bench's sign. With no shift a deck gives the bench's
figure to the last digit.

.. list-table::
   :header-rows: 1

   * - VCM 0.1 V
     - tt
     - ff_hot
   * - Follower, load to VDD/2
     - 23.25 uV
     - 52.73 uV
   * - Follower, load returned to 0.1 V
     - 14.16 uV
     - 41.20 uV
   * - Output held at VDD/2
     - -2.70 uV
     - 2.44 uV
   * - ``gn`` in these three cases
     - 0.911, 0.882, 0.831 V
     - 0.920, 0.889, 0.800 V
   * - Mirror gate ``bl``
     - 0.837 V
     - 0.789 V
   * - Bottom mirror drains ``cfn`` - ``sp1``, follower and held
     - 0.46 mV, -0.04 mV
     - 1.06 mV, 0.10 mV
   * - ``xmn3``, ``xmn4`` current and gds
     - 62.6 uA, 15.7 uS
     - 88.4 uA, 15.8 uS
   * - Follower, ``xmn4`` - ``xmn3`` and PMOS pair difference
     - 7.22 nA, 7.33 nA
     - 16.66 nA, 17.55 nA
   * - PMOS pair gm, each device
     - 328 uS
     - 348 uS

The load current is not the main cause. Returned to 0.1 V, the load leaves 61% of the mean at tt and
78% at ff_hot. The rest comes from the output level itself. With 0.1 V across it the output NMOS is
in triode and must carry the class-AB current (302 uA at tt and 418 uA at ff_hot without load), so
its gate ``gn`` rises 51 mV and 89 mV above the held level, and the load's current adds 29 mV and 31
mV. The mirror side of the NMOS cascodes, ``bl``, is set by the mirror's current and does not move.
``xmn6`` passes 1/160 (tt) to 1/125 (ff_hot) of ``gn`` - ``bl`` to its source, so the two mirror
devices see drain voltages a millivolt apart at ff_hot, and the mirror's output conductance turns
that into 16.7 nA, which the PMOS pair must supply. The mirror is chopped, but the drain voltages
are set by the cascodes after the summing chopper, so the current keeps its sign in both phases. The
PMOS side adds 0.9 nA at ff_hot, because ``gp`` moves half as far, the PMOS cascodes pass only 1/225
of it and the top sources' conductance (7.0 uS) is half the mirror's. The pair's difference of 17.55
nA over each device's 348 uS is 50.5 uV, and the pair's own drain conductance gives most of the
remaining 2.3 uV.

Over the held sweep at VCM 0.1 V the offset follows ``gn`` - ``bl`` at 0.30 to 0.32 uV/mV at tt and
0.37 to 0.41 uV/mV at ff_hot for every output level up to 0.8 V:

.. list-table::
   :header-rows: 1

   * - Output
     - tt, offset and ``gn`` - ``bl``
     - ff_hot, offset and ``gn`` - ``bl``
   * - 0.1 V
     - 23.25 uV, 74.2 mV
     - 52.73 uV, 131.5 mV
   * - 0.2 V
     - 12.12 uV, 38.3 mV
     - 25.67 uV, 62.2 mV
   * - 0.3 V
     - 9.40 uV, 29.9 mV
     - 18.69 uV, 46.1 mV
   * - 0.5 V
     - 6.83 uV, 22.0 mV
     - 13.76 uV, 35.1 mV
   * - 0.8 V
     - 4.07 uV, 13.6 mV
     - 9.80 uV, 26.6 mV
   * - VDD/2
     - -2.70 uV, -6.3 mV
     - 2.44 uV, 11.2 mV
   * - VDD - 0.1 V
     - -22.55 uV, -61.3 mV
     - -38.87 uV, -62.0 mV

From 0.3 V to VDD/2 the offset changes by 12.1 uV at tt and 16.2 uV at ff_hot, and from 0.3 V down
to 0.1 V by 13.9 uV and 34.0 uV. So 60% (tt) and 65% (ff_hot) of the follower's offset at 0.1 V is
open-loop gain lost where the output NMOS's drain voltage falls below its saturation voltage (0.24 V
at tt, 0.33 V at ff_hot). A hand-run copy with ``xmn3`` and ``xmn4`` at twice their width and length
(mirror gds 9.1 uS at ff_hot) lowered the follower's offset less the held one from 25.9 to 16.3 uV
at tt and from 50.3 to 32.1 uV at ff_hot, a ratio of 0.63 and 0.64 against 0.58 in the mirror's
conductance at ff_hot. That copy was a diagnosis only, run at VCM 0.1 V at these two corners and at
no other level.

At VDD - 0.1 V the same path is weaker and its two parts cancel in part. The bottom mirror then
carries only the top sources' current less the NMOS pair's (30.7 uA at tt, 43.5 uA at ff_hot), with
a third of the drain conductance. With that smaller current ``bl`` sits lower, while ``gn`` stays
where the output devices need it, so with the pairs at VDD - 0.1 V and the output held at VDD/2
``gn`` is 101 mV (tt) and 155 mV (ff_hot) above ``bl``, which gives 11.26 uV and 26.95 uV. In the
follower the triode PMOS lowers the class-AB current (``xmno`` 438 uA to 324 uA at tt, 656 uA to 466
uA at ff_hot), ``gn`` falls to 43 mV and 77 mV above ``bl``, and the offset to 4.22 uV and 12.82 uV.
At VDD/2 both pairs share the tail and the offset is 6.85 uV and 15.64 uV. Changes to the input
pairs or to the output stage's current move these microvolts but not the mechanism. The mean is the
first stage's finite gain against the gate voltage that the output stage needs, and it is the same
in both phases.

Phase margin back with six class-AB units
-----------------------------------------

The output stage went back to six class-AB units in fast mode (current bench at tt, extracted core
of b608022: 431.7 uA against 643.7 uA with nine units, 97.2 uA unchanged in low-power mode). With
the power-down clamps' estimated loads on ``gp`` and ``gn`` (a minimum-size device on each, held
off) and the input chopper's wiring at 20 fF a side, the cm bench at ff_cold in fast mode then gave
49.04 deg at the takeover peak (28.52 MHz), below the locked 50 deg. Each attempt below ran the cm
bench at ff_cold in fast mode on a copy of 166c9b6 with those three changes and the one named, its
core drawn and extracted again (the last two rows are copies of 5f461b1 and d15adb4), unless it is named
hand-run, which means a deck built from that run folder with its levels around the peak and Tian's
probe at the same frequency grid. Each copy also ran the noise bench at ss_hot in fast mode at the
three levels of the lock's row, which read 34.45, 29.22 and 27.92 nV/rtHz on 92741e4. The start's
noise comes from a copy that also had the series resistor, which leaves the noise unchanged to the
second decimal in every pair of rows that differ by it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Smallest phase margin
     - Held flatness
     - Noise at ss_hot, VCM 0.1 V, VDD/2, VDD - 0.1 V (nV/rtHz)
   * - six units, clamps and 20 fF (the start)
     - 49.04 deg
     - 1.194
     - 34.45, 29.21, 27.92
   * - Miller split 0.34 and 2.43 pF, same total
     - 49.95 deg
     - 1.196
     - 34.45, 29.22, 27.93
   * - Miller split 0.79 and 2.00 pF, same total
     - 48.01 deg
     - 1.193
     - 34.45, 29.21, 27.92
   * - NMOS tail mirror at 4 um instead of 8 um, for a faster steering path
     - 47.71 deg
     - 1.182
     - 34.45, 29.24, 27.87
   * - bottom mirror 24 um by 1 um (pole from 225 MHz to 543 MHz)
     - 51.53 deg
     - 1.212
     - 43.52, 35.98, 32.96
   * - PMOS pair at 0.8 um, NMOS pair at 1 um
     - 52.39 deg
     - 1.205
     - 32.53, 28.73, 26.26
   * - PMOS pair at 0.8 um, NMOS pair at 1.2 um
     - 51.48 deg
     - 1.176
     - 32.53, 28.88, 26.92
   * - PMOS pair at 0.8 um
     - 49.96 deg
     - 1.155
     - 32.53, 29.10, 27.92
   * - PMOS pair at 0.8 um, Miller capacitors 10% larger
     - 54.18 deg
     - 1.152
     - 32.53, 29.10, 27.93
   * - PMOS pair at 0.8 um, 500 ohm in series with the larger Miller capacitor
     - 55.91 deg
     - 1.175
     - 32.53, 28.76, 27.92
   * - PMOS pair at 0.8 um, 300 ohm in series, Miller capacitors 5% larger
     - 55.96 deg
     - 1.159
     - 32.53, 28.77, 27.92
   * - as above with the bottom mirror at 2 um and 400 ohm (taken)
     - 55.02 deg
     - 1.152
     - 28.86, 25.96, 25.94

A hand-run probe of 50 fF on single nodes at the peak cost 1.7 deg on ``gp_drop``, 1.1 deg on
``gn``, 0.8 deg on ``gp``, 0.55 deg on ``bl`` and 0.47 deg on the NMOS pair's gate line, and
nothing measurable on the folding nodes. Resizing ``xmn8d`` (4 um or 16 um) moved the margin by less
than 0.1 deg. The shorter PMOS pair helps twice: at 0.8 um its gate capacitance is a fifth lower, so
the pole of the 1 kohm source with the pairs' gates rises, and its gm/ID is higher, which leaves room
for larger Miller capacitors at ss_hot (``python -m allrail.size`` gives 11.72 MHz at the ends
against the 11.5 MHz floor). A resistor in series with the larger Miller capacitor adds to the NMOS
cascode's source resistance and moves the compensation zero down towards the unity-gain frequency.
Hand-run on the 10% copy, 200 ohm, 500 ohm and 1 kohm gave 57.3, 61.7 and 67.3 deg, but each also
raised the peak's unity-gain frequency (27.1, 28.1 and 31.1 MHz against 26.7 MHz), and the same
resistor on the smaller capacitor gave 0.5 deg. The resistor is the kit's rppd (2 um by 2.8 um, about
400 ohm at tt, once the bottom mirror was lengthened below), drawn beside the Miller capacitors.

The step overshoot does not follow the margin. The step bench at ff_cold in fast mode gave 29.9%
with 500 ohm and the capacitors as drawn, 29.1% with 400 ohm, 25.8% with 500 ohm and 5% more
capacitance, 24.7% with 300 ohm and 5% more, and 24.3% with 100 ohm and 7% more, against 21.2% with
nine units and no resistor. The ringing sits at the peak's levels (9.6% two levels below the peak,
24% at it) and is a closed-loop zero near the unity-gain frequency from the compensation through the
cascode, which the resistor moves lower, so the overshoot falls with the unity-gain frequency and not
with the margin.

The Miller split (the dissection above) and the pairs' lengths set the held flatness only to within a
few percent. By the kit's gm/ID tables the PMOS pair's bulge at ff_cold is 1.15 at 0.5 um, the
shortest that the device stress allows, against 1.18 at 0.8 um, so no length of the pairs reaches a
held flatness of 1.10 at ff_cold.

Offset variance at ss_hot in low-power mode
-------------------------------------------

The locked row ``offset_sigma`` read 2.93 mV from its 30 samples at ss_hot in low-power mode with
VCM at 0.1 V, against 2.54 mV from the 200 samples of ``make mismatch`` (2.32 mV in fast mode). The
offset bench's run folders of ``signoff sim signoff/allrail.toml offset --corner ss_hot --at fast=0
--at cm_position=0`` on commit 166c9b6 (extracted core, fingers merged) were copied and rerun with
``mm_ok=0`` on every kit device outside one group, with the seeds of the row and of ``make
mismatch`` (1 to 60 for every group, 1 to 200 for the three largest and for the whole). The
unchanged copies repeated signoff's values, 2.542 mV over the 200 samples. The kit draws a device's
numbers only while its mismatch is on, so a group's run gives the other devices other numbers, and
the groups are independent samples whose variances add up to the whole only within their
uncertainty.

.. list-table::
   :header-rows: 1

   * - Group
     - Samples
     - Sigma
     - Share of the variance
   * - every device (the whole)
     - 200
     - 2.542 mV
     - 100%
   * - bottom mirror ``xmn3``, ``xmn4``
     - 200
     - 2.451 mV
     - 92.9% (9.3% one sigma)
   * - top sources ``xmp3``, ``xmp4`` and their line diode
     - 200
     - 0.771 mV
     - 9.2% (0.9%)
   * - PMOS pair
     - 200
     - 0.574 mV
     - 5.1% (0.5%)
   * - NMOS cascodes and their replicas
     - 60
     - 41 uV
     - 0.03%
   * - PMOS cascodes and their replicas
     - 60
     - 22 uV
     - 0.01%
   * - summing chopper
     - 60
     - 1.2 uV
     - below 0.001%
   * - bias block, its lines and ``vref``
     - 60
     - 1.2 uV
     - below 0.001%
   * - floating source and class-AB devices
     - 60
     - 0.5 uV
     - below 0.001%
   * - output devices
     - 60
     - 0.4 uV
     - below 0.001%
   * - PMOS tail and comparison transistor
     - 60
     - 0.3 uV
     - below 0.001%
   * - NMOS tail mirror, NMOS pair, input chopper, level shifters, phase generator and capacitors
     - 60
     - below 0.1 uV, the bench's resolution
     - none

The shares add up to 107%, inside the 10% uncertainty of the mirror's variance and of the whole.
In fast mode at the same point (seeds 1 to 60) the whole gave 2.359 mV, the mirror 2.227 mV (89%),
the top sources 0.813 mV (12%) and the PMOS pair 0.610 mV (7%), the same split.

At VCM 0.1 V only the PMOS pair conducts, and the mirror carries the pair's current and the folded
branch's. The operating point without mismatch gives the mirror 12.3 uA at a gm of 136 uS (gm/ID
11.1) and each pair device 4.0 uA at 76.9 uS (gm/ID 19.0), so the mirror's threshold mismatch
reaches the input multiplied by 1.77. By Pelgrom, sigma_VT = 7 mV um over the square root of
54 um2 is 0.95 mV a device, 1.35 mV between the two, and 2.38 mV at the input. The kit also draws
an absolute length error of 3 nm a device, which does not shrink with area. At 1.5 um it is 0.2% of
the current, 0.28% between the two, and 0.45 mV at the input through the mirror's current over the
pair's gm. Together they give 2.42 mV against the 2.45 mV of the group. The top sources (gm 92.9 uS,
ratio 1.21 on 0.55 mV of PMOS threshold mismatch, 0.30 mV from length) give 0.73 mV against 0.77 mV,
and the pair's own 240 um2 give 0.41 mV and 0.22 mV from length against 0.57 mV. A longer mirror
lowers both of its terms, the threshold term through its area and its lower gm/ID, the length term
as 1/L. A wider one lowers only the threshold term: 48 um by 1.5 um gave 0.956 of the whole's sigma
on the same 60 seeds.

The extracted netlist lists the devices in the order of Magic's extraction, and a new mirror size
moves ``xmn3`` in that list (from the 25th device to the 16th at 1.75 um), so the same seeds give
every device other numbers. On the baseline's device order each candidate keeps its draws and
compares sample by sample with the baseline. The mirror at 1.9 um gave 2.149 mV that way and 2.376
mV on its own extraction, and that extraction with its device lines put back into the baseline's
order repeated the baseline order's values sample by sample. The unchanged circuit of 166c9b6, with
its device lines in the order of the 2 um and the 1.9 um extractions, gave 2.464 mV and 2.817 mV
(200 samples each) against 2.542 mV in its own order. A fixed-seed sigma therefore moves by its
sampling error (about 5% at 200 samples, 13% at 30) whenever the layout reorders the extraction,
while the ratio of two circuits on one order holds (0.816 and 0.817 for the 2 um mirror on two
orders, 0.845 and 0.843 for the 1.9 um mirror). The three orders together put the baseline's sigma
at 2.61 mV (600 samples, 3% one sigma). A merged netlist written in the schematic's device order
would keep each device's draws across layout changes. ``layout/merge_fingers.py`` is unchanged here.

.. list-table::
   :header-rows: 1

   * - Mirror ``xmn3``, ``xmn4``
     - Sigma, baseline order
     - Sigma, own extraction
     - Mirror pole, ff_cold fast
     - Phase margin, ff_cold fast and low power
     - DC gain, ff_hot fast and low power
     - Mirror VDS less VDSsat, ff_hot fast and low power
     - Core width
   * - 36 um by 1.5 um (166c9b6)
     - 2.542 mV
     - 2.542 mV
     - 225.4 MHz
     - 52.96 and 70.62 deg
     - 87.61 and 92.26 dB
     - 0.107 and 0.030 V
     - 185.1 um
   * - 36 um by 1.75 um
     - 2.276 mV
     - 2.437 mV
     - 177.3 MHz
     - 51.94 and 69.97 deg
     - not run
     - not run
     - 187.4 um
   * - 42 um by 1.75 um
     - 2.225 mV
     - 2.385 mV
     - 163.2 MHz
     - 51.47 deg, low power not run
     - not run
     - not run
     - 187.4 um
   * - 36 um by 1.9 um
     - 2.149 mV
     - 2.376 mV
     - 156.2 MHz
     - 51.32 and 69.56 deg
     - 87.48 and 92.15 dB
     - 0.081 and 0.020 V
     - 189.2 um
   * - 36 um by 2 um (366deb7)
     - 2.074 mV
     - 2.013 mV
     - 144.4 MHz
     - 50.90 and 69.28 deg
     - 87.37 and 92.06 dB
     - 0.074 and 0.018 V
     - 190.4 um

Every sigma in that table is of 200 samples at ss_hot in low-power mode with VCM at 0.1 V, seeds 1
to 200. The baseline order is the copied run folder of 166c9b6 with the mirror's lines resized, and
the own extraction is ``signoff sim`` on the candidate after ``make extracted``. The phase margin and
the mirror pole are from the cm bench at ff_cold, the gain and the margins from the gain bench at
ff_hot, both modes, all on the extracted core. ``make rules`` passed on every candidate's layout.

The mirror is now 36 um by 2 um, the only candidate under 2.35 mV on both orders. Its ratio of 0.816
on the pooled 2.61 mV gives 2.13 mV, so a 200-sample reading on a later order stays under 2.35 mV
unless it lands two of its sampling errors high. Its 30-sample row at the same point reads 1.92 mV,
and 200 samples in fast mode at the same point read 1.82 mV (own extraction, against 2.32 mV from
``make mismatch`` before). The takeover bench at all five corners in both modes gives the same
figures as the CI run in the README (smallest steering margin 0.172 V at ss_hot in fast mode, sum
error at most 1.37%, tail mirror ratio 0.785 to 0.796), since the mirror sits outside the steering.
The price is 2.1 deg of phase margin at ff_cold in fast mode, 0.24 dB of gain at ff_hot and 33 mV of
the mirror's margin at ff_hot in fast mode. The same cm runs at ff_cold in fast mode gave a flatness
of 1.169 against 1.183 and a follower flatness of 1.318 against 1.335. The top sources keep the
stack's smallest margin (7 mV in low-power mode at ff_hot) before and after. The mirror at 1.9 um
costs 1.6 deg, but read 2.38 mV on its own extraction, and its ratio of 0.845 on the pooled baseline
gives 2.21 mV.

A larger low-power tail was tried as well, 1.5 line units instead of 1.2 (``xmtu`` 4.5 um and
``xmtf`` 13.5 um with their cascodes, the fast tail unchanged), which raises the pair's gm against
every summing device. The core was not redrawn, so its 200 samples compare sample by sample with
the baseline and gave 2.201 mV. The top sources then leave the folded branch less current when the
NMOS pair takes over, and at ff_hot in low-power mode the unity-gain frequency above VCM 1.7 V fell
from 5.5 MHz to 4.4 MHz while it rose from 6.0 MHz to 7.4 MHz below, a ratio of 1.74 against 1.11
(cm bench, extracted core of 166c9b6 with the bias so resized). The low-power phase margin at
ff_cold fell from 70.62 deg to 66.27 deg. That variant is not taken.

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

Low-power flatness at 125 C and the bottom mirror's length
----------------------------------------------------------

The floating current source's NMOS half ``xmn7`` is now a quarter of ``xmn8`` (2 um instead of
4 um). With half, at ss_hot in low-power mode, ``xmn7`` took nearly all of the branch and left
``xmp7`` 0.1 uA, so ``al`` formed a pole near 1.5 MHz in the NMOS pair's path (the dissection
above). The cm bench in low-power mode on copies with the core extracted gave a held ratio of 1.123
at ss_hot with the quarter against 1.389 with the half (same circuit otherwise), and 1.07 to 1.13 at
the other corners. The row ``ugf_flatness_lowpower`` holds it at 1.3.

The bottom mirror is 2 um long instead of 1.5 um, from the offset shares above. On a copy of
5f461b1 with the core extracted, the noise bench at ss_hot in fast mode gave 32.53, 28.77 and 27.92
nV/rtHz at VCM 0.1 V, VDD/2 and VDD - 0.1 V with 1.5 um, 30.41, 27.14 and 26.78 with 1.75 um and
28.86, 25.96 and 25.94 with 2 um, because the longer mirror has less gm at the same current. Its
pole fell from 230 MHz to 147 MHz at ff_cold, which cost 2.1 deg at the takeover peak (53.83 deg),
and the series resistor went from 300 ohm to 400 ohm for it (55.02 deg). ``make mismatch`` on
a622e9b (200 samples at ss_hot, VCM 0.1 V, extracted core) gave 2.15 mV in low-power mode and
1.85 mV in fast mode, against 2.54 mV and 2.32 mV on 6d0168e.

The noise, psrr, buffer and takeover decks fell back to the transient operating point at ss_cold
(and the takeover deck at tt) in the run datasheet on a622e9b. They now carry the same ``.nodeset``
of the phase generator's straight state and skip the direct iteration from zero. ``signoff sim`` of
each at ss_cold, and of the takeover deck at tt, gave the same printed figures, except the buffer's
largest error at ss_cold, 0.0245 mV against 0.0248 mV after the fallback. In the clean-clone CI run
of 86f7dc6 the noise, psrr and buffer benches no longer fell back anywhere, but the takeover bench
still did at tt in both modes and at ff_cold in fast mode, in the operating point from zero that
starts its sweep at VCM 0 V, where gmin and source stepping failed. The cm bench at ff_cold and the
step bench at ss_cold in low-power mode fell back as described above.

Shunts that start the bias
--------------------------

The clean-clone CI run of ea270fa caught four of its five planted faults: with the start-up
pull-up's gate on VDD (``startup_pullup_gate``) the start-up bench at tt still printed 0.026 mV in
fast mode and 0.011 mV in low-power mode. Its deck shunted every node with 10 Gohm
(``.option rshunt=1e10``), and the shunts on the bias's own nodes were enough to pull the beta
multiplier out of its zero-current state. On a copy of that run folder with the option removed,
the 1 us ramp left the follower at 2.34 V against 0.77 V at its input. The deck now shunts only the
pair-gate lines of its two followers, which float while the chopper's gates are below threshold,
which is what the shunts were for. ``signoff sim`` of the start-up bench then gave 0.021 to
0.067 mV in fast mode and 0.002 to 0.009 mV in low-power mode at the five locked corners and
0.026 mV at the crossing sf_cold_3v0, where the shunts had been needed, and with the fault applied
the bench at tt printed no figure (the follower 1.21 V from its input after the 100 us ramp). The
same kind of shunt had been tried on the current bench for a stop at the crossing sf_cold_3v6 and
was dropped for the same reason.

Model fit with the series resistor
----------------------------------

With 500 ohm in series with the larger Miller capacitor, the model bench stopped at ss_hot (model
bench on 5f461b1, extracted core) with "the fit gives no second pole in the left half-plane" at the
follower at VDD - 0.3 V, so ``model_agreement`` and ``model_phase_margin`` had no value there. The
resistor's zero flattens the loop gain's roll-off, and the free least-squares fit of the second pole
and the zero then put the pole in the right half-plane, where it had been a little way into the left
half-plane at the other levels. The fit is linear in 1/fp2 and 1/fz, so its error is convex, and the
best fit with 1/fp2 at least zero lies on that bound: ``fit_open_loop`` now refits the zero alone
with fp2 infinite when the free fit's pole comes out on the wrong side. At that level it gives
73.7 deg against the 74.5 deg that the cm-style measurement of the same loop gain gives, and the
known-answer test is a loop with one pole and a right-half-plane zero.

Offset with the shorter PMOS pair
---------------------------------

With the PMOS pair at 0.8 um (192 um2 instead of 240 um2) the offset bench at ss_hot in low-power
mode, VCM 0.1 V, gave 3.08 mV from the row's 30 samples (copy of 5f461b1, extracted core), above the
locked 3 mV, where it had read 2.93 mV. The pair is 5% of the variance there and the bottom mirror
93% (the section on the offset variance above), and the 30 fixed-seed samples draw other numbers for
every device whenever the extraction lists the devices in another order, so the step is partly the
pair's area and partly a new draw. A pair at 300 um by 0.8 um gave 2.89 mV for 1.8 deg of phase
margin and was not taken. The bottom mirror at 2 um was: 2.37 mV from the same 30 samples and
2.15 mV from the 200 of ``make mismatch``.


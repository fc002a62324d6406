Design notes
============

Each note records a failure met while the first transistor cut was brought up, with its cause and
the fix. Every figure is from the schematic. Unless a note says otherwise, it comes from
``signoff sim signoff/allrail.toml BENCH`` of the bench the note names, at tt unless a corner is
named. Notes that name the core with ideal bias currents, or a matrix of operating points, come from
ngspice decks run by hand outside the project.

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

In low-power mode with the output held at mid-supply and the NMOS pair conducting, Tian's probe gives
a loop gain of about -1.9e6 at 0.01 Hz whose phase rises from -180 deg to -90 deg by 30 Hz (tt). That
is a right-half-plane pole near 1.5 Hz in the loop with the feedback broken. The unity-gain loop stays
stable, because the closed-loop pole lands at about -1.9e6 times that frequency, and true followers at
both ends of the range show a normal loop gain. The same core with ideal bias currents shows it as
soon as the NMOS cascode line carries less than about 2.5 uA (1.25 uA and 1.8 uA flip the sign, 2.5 uA
does not), while the PMOS cascode line has no effect. The cm bench's phase-margin measurement refuses
such a loop, so the low-power rows that rest on it stay unmeasured until the cause is found. It was
found in the schematic at tt and ff_cold. An open-loop DC sweep of inn at tt showed a monotonic
inverting transfer with no hysteresis at 2 uV steps.

Phase margin at ff_cold
-----------------------

At ff_cold in fast mode the unity-gain frequency peaks at 28 MHz at the top of the takeover and the
phase margin there falls to 48.6 deg, against 62 deg in the PMOS region and 52 deg in the NMOS
region. Raising the quiescent current by 25% (class-AB replicas 4 um and 1.6 um) gave 49.8 deg, and
raising the top sources to 52 uA as well made the cm bench's operating point fail at ff_cold. Neither
was kept. The row stands in ``signoff/pending``.

Allrail rail-to-rail operational amplifier
==========================================

Description
-----------

Allrail is a rail-to-rail input and output operational amplifier in IHP SG13G2, built from
sg13_hv devices for a 3.0 V to 3.6 V supply and -40 C to 125 C. It buffers rail-sense and reference
taps for a housekeeping ADC, so its input may sit anywhere from ground to the supply. Two
complementary input pairs share one tail current, which a comparison transistor steers from the
PMOS pair to the NMOS pair as the common mode rises. Both pairs run near weak inversion, where gm
follows current, so the unity-gain frequency stays within a ratio of 1.3 over the whole input range.
A folded-cascode summing circuit adds the four drain currents and holds a floating class-AB control
for the push-pull output, which two Miller capacitors on cap_cmim compensate through the cascode
nodes. A static pin selects a fast mode and a low-power mode. The two modes differ by a factor of
six in every core current (five in the input tail) and share one compensation. A chopped mode swaps
the inputs and the folding nodes every half-period under the control of a small logic block on the
chip clock, so that an ADC averaging one sample of each half-period sees a residual offset of tens
of microvolts instead of millivolts.

The structure follows Hogervorst and Huijsing, "A compact power-efficient 3 V CMOS rail-to-rail
input/output operational amplifier for VLSI cell libraries" (IEEE Journal of Solid-State Circuits,
1994).

.. code-block:: text

                 +-------------------------------------+
     clk ------->| allrail_chopctl (1.2 V std. cells)  |----> sample
     rst_n ----->|  divider, phase, enable, strobe     |----> phase
     chop ------>|                                     |
     div[1:0] -->+----+------------------+-------------+
                      | chop_on          | phase
                 +----v------------------v-------------------------------+
     fast ------>| allrail_levelup x3 into the vdd domain,                |
                 | allrail_phasegen: straight, crossed and complements   |
                 +----+-----------------------------+--------------------+
                      | fast_hv                     | chopper gates
                 +----v---------------------+       |
                 | allrail_bias             |       |
                 +----+---------------------+       |
                      | six lines, vref             |
                 +----v-----------------------------v--------------------+
     inp --> CH1 |  allrail_core: input pairs, CH2 at the folding nodes,  |---> out
     inn --> CH1 |  summing circuit, class-AB output, Miller capacitors   |
                 +-------------------------------------------------------+

The core (input stage, summing chopper, summing circuit and output stage) is drawn, checked by DRC
and LVS and extracted with its wiring capacitance. The bias, the level shifters, the phase
generator and the input chopper are schematics with estimated wire loads, and the logic is hardened
by the OpenROAD flow on its own.

.. image:: allrail_core_layout.png
   :alt: layout of the drawn core, 185.1 um by 214.2 um

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - inp
     - input
     - non-inverting input, 0 V to VDD
   * - inn
     - input
     - inverting input, 0 V to VDD
   * - out
     - output
     - output, rated for 10 pF in parallel with 20 kohm to VDD/2
   * - fast
     - input
     - 1.2 V logic, high for fast mode and low for low-power mode
   * - clk
     - input
     - 1.2 V logic, chip clock
   * - rst_n
     - input
     - 1.2 V logic, reset of the chopper control, active low, asserted at once and released on clk
   * - chop
     - input
     - 1.2 V logic, high to chop, low to stop after the current period with both choppers straight
   * - div[1:0]
     - input
     - 1.2 V logic, chopping frequency clk/8, clk/16, clk/32 or clk/64 for 0 to 3
   * - sample
     - output
     - 1.2 V logic, high for the last clock of each chopped half-period
   * - phase
     - output
     - 1.2 V logic, the chopper phase, low straight and high crossed
   * - vdd_logic
     - supply
     - 1.08 V to 1.32 V, the logic domain
   * - vdd
     - supply
     - 3.0 V to 3.6 V
   * - vss
     - supply
     - ground

The logic inputs must be driven. ``fast`` and the chopper control's outputs enter the VDD domain
through level shifters, which keep their power-up state while ``vdd_logic`` is off.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Max
     - Unit
   * - supply VDD
     - 3.0
     - 3.6
     - V
   * - junction temperature
     - -40
     - 125
     - C
   * - input common mode
     - 0
     - VDD
     - V
   * - load capacitance, in parallel with 20 kohm to VDD/2
     -
     - 10
     - pF
   * - source resistance at each input
     -
     - 1
     - kohm
   * - logic supply vdd_logic
     - 1.08
     - 1.32
     - V
   * - clock frequency at clk
     - 1
     - 4.4
     - MHz

Every figure below was simulated at the five corners of the specification: tt (3.3 V, 27 C),
ss_hot (3.0 V, 125 C), ss_cold (3.0 V, -40 C), ff_cold (3.6 V, -40 C) and ff_hot (3.0 V, 125 C),
with the rppd resistor and cap_cmim at their worst or best case beside the transistors and
``vdd_logic`` at 1.2 V at tt, 1.32 V at ff_cold and 1.08 V elsewhere. The generated tables and
curves are from the run datasheet at f6fba07 (``make datasheet``). The generated files name it
f6fba07-dirty, because the working tree differed from that commit in the README while it ran.

Electrical characteristics
--------------------------

The table is generated by ``make datasheet`` from one ``signoff run`` of
``signoff/allrail.toml``, whose name and commit head it. Every transistor figure comes from the
drawn core as extracted, with its fingers merged and its wiring capacitance, and the bias block as
its schematic. The sign-off tool labels such rows "on the schematic" because of the bias. Figures
marked "model" are predictions of the behavioural model, fitted at each corner to that corner's
extracted core. Rows marked "RTL" come from logic simulation of the chopper control, "routed logic"
from its OpenROAD flow, and "RTL, transistors" from the mixed-signal bench at tt. Min and Max are over the five corners and, where a row has them, over its input
levels. Typ is the worst of the row's levels at tt. The offset sigma takes 30 fixed-seed samples at
each corner and input level.

.. include:: datasheet/characteristics.rst

The supply current is at most 700 uA in fast mode and 120 uA in low-power mode by the
specification, which states it at tt, so the current rows run at tt alone.
``make mismatch`` repeats the offset at its worst combination (ss_hot, VCM 0.1 V) with 200 samples:
2.15 mV in low-power mode and 1.85 mV in fast mode (``make mismatch`` at a622e9b, the circuit of
f6fba07, extracted core).
Its histogram is below.

Two rows of the specification are not met. The ripple row (peak output error under the supply
ripple below) is missed at every corner, as the section on the supply ripple explains. The
flatness row of the true follower (``ugf_flatness_follower``, a project row) is missed in fast
mode at ff_hot, 1.400 against 1.3, and met at the other corners. The device-stress row is a stretch
goal and is missed at 3.6 V (see Device stress), and so is the step overshoot (26.2% at ff_cold
against 20%).

Typical curves
--------------

Each plot is made by ``python -m allrail.datasheet write`` from the run named in its corner, on the
extracted core.

.. figure:: datasheet/ugf_vs_vcm.png
   :alt: unity-gain frequency against input common mode

   Unity-gain frequency against input common mode, output held at VDD/2, both modes, every corner
   (cm bench).

.. figure:: datasheet/loop_gain.png
   :alt: loop gain magnitude and phase

   Unity-gain loop gain at tt in fast mode, Tian's probe on the transistors and the fitted model
   (model bench).

.. figure:: datasheet/rejection.png
   :alt: supply and ground rejection against frequency

   Supply and ground rejection of the follower at tt in fast mode, transistors and model (model
   bench).

.. figure:: datasheet/noise.png
   :alt: input noise density

   Input-referred noise of the follower from ``.noise``, with the model's white level and flicker
   corner (model bench). The noise is an estimate from ``.noise``.

.. figure:: datasheet/offset.png
   :alt: offset histogram

   Input offset of 200 mismatch samples at ss_hot with VCM at 0.1 V, both modes (``make mismatch``).

.. figure:: datasheet/staircase.png
   :alt: staircase response

   Follower on a 0.1 V to VDD-0.1 V staircase through 1 kohm with a mode change at 12 us and 44 us,
   then a full-swing step, at tt (buffer bench).

Chopped mode
------------

With ``chop`` high, the chopper control swaps ``inp`` and ``inn`` at both input pairs' gates and
swaps the folding nodes between the pairs and the cascodes every half-period. The offset of the
pairs, the top current sources and the bottom mirror then changes sign with ``phase``, and the
follower's output steps between VIN + VR + VOS in the straight half-periods and VIN + VR - VOS in
the crossed ones, where VOS is the unchopped offset and VR the residual. An ADC that converts one
settled sample of each half-period and averages each straight and crossed pair sees VIN + VR. The
Miller capacitors stay on the cascodes' side, so the compensation, the unity-gain frequency and the
input and output ranges are those of the unchopped amplifier.

Timing
~~~~~~

The chopper control runs on ``clk`` and counts half-periods of 4, 8, 16 or 32 clocks. ``sample``
is high for the last clock of each chopped half-period, and the choppers move on the falling clock
edge half a clock after ``sample`` falls, through the level shifters and the phase generator.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Event, after the rising clock edge that opens a half-period of N/2 clocks
     - Time
     - Note
   * - ``sample`` rises
     - (N/2 - 1) / f_clk
     - the ADC may sample from here
   * - ``sample`` falls, end of the half-period for the ADC
     - N / (2 f_clk)
     - the ADC holds at the latest here
   * - ``chop_on`` and ``phase`` change
     - N / (2 f_clk) + 1 / (2 f_clk)
     - falling clock edge
   * - follower leaves its settled level
     - 126 ns after ``sample`` falls
     - cosim bench at tt

At 4 MHz and N = 8 the follower is within 0.1 mV of its level 337 ns before ``sample``
rises and leaves it 126 ns after ``sample`` falls (cosim bench at tt, run datasheet at f6fba07, extracted
core). The row ``chopped_settling`` holds the follower within 0.1 mV of its static level over the
last quarter of each half-period at every corner, at 500 kHz in fast mode and 125 kHz in low-power
mode. ``chop`` and ``div`` pass two-flop synchronisers. A change of ``div`` is taken three clocks
after it and acts at the next half-period boundary. Chopping starts at a half-period boundary with
a straight half-period and stops only after a crossed one, with both choppers left straight.

.. list-table:: Chopping frequencies at f_clk = 4 MHz
   :header-rows: 1
   :widths: 15 15 20 25 25

   * - div
     - N
     - f_chop
     - fast mode
     - low-power mode
   * - 0
     - 8
     - 500 kHz
     - supported
     - not supported
   * - 1
     - 16
     - 250 kHz
     - supported
     - not supported
   * - 2
     - 32
     - 125 kHz
     - supported
     - supported
   * - 3
     - 64
     - 62.5 kHz
     - supported
     - supported

Low-power mode settles in about 1.5 us and needs half-periods of at least 4 us. The clock may run
from 1 MHz to 4.4 MHz. At 4.4 MHz and N = 8 a half-period lasts 0.91 us, whose last quarter fast
mode still holds settled. At lower clock frequencies the chopping frequency falls in proportion,
and the flicker noise left near DC rises as 1 / f_chop (see the noise table below).

Offset
~~~~~~

The table compares the unchopped offset VOS and the residual VR of the same 30 mismatch samples at
each corner, from the two phases of each sample solved as operating points (``chopoffset``), and
adds the dynamic part from the nominal circuit chopping at 500 kHz (``chopdyn``). The last column
is the model's bound, the mean plus three sigma.

.. include:: datasheet/chopped.rst

.. figure:: datasheet/chopped_offset.png
   :alt: histograms of the unchopped offset and the chopped residual at every corner

   Unchopped offset and chopped residual of 30 mismatch samples at each corner, fast mode, VCM at
   0.1 V and VDD-0.1 V (chopoffset bench).

.. figure:: datasheet/chopping.png
   :alt: follower output while chopping at 500 kHz

   The follower chopped by the RTL of the chopper control through ``d_cosim`` at 500 kHz, one
   mismatch sample at tt, with the model's waveform for the same unchopped offset and residual
   (cosim bench).

The mixed-signal bench runs the chopper control's RTL in Icarus through ngspice's ``d_cosim``,
driving the level shifters, the phase generator and both choppers of the whole follower at
500 kHz. On the nominal circuit at tt and VCM 0.1 V its pair average over the settled quarters is
-12.438 uV from the input, against a static mean of -12.440 uV and a pair average of -12.438 uV in
the ``chopdyn`` bench, whose phases come from sources. With the first two mismatch samples its
residual is 16.243 uV and 25.223 uV and its alternating amplitude 2.057 mV and 1.303 mV, against
16.240 uV, 25.220 uV, 2.057 mV and 1.303 mV from the same samples' operating points in
``chopoffset`` (run datasheet at f6fba07 and its cosim run chopwave, extracted core). The
transistors recover from each edge over about 0.3 us, through the switching spike of the input
chopper and the output stage's recovery, where the model's single pole at the unity-gain
frequency settles in tens of nanoseconds. Both give the same settled levels, and the residual's
mean at VCM 0.1 V (-8 to -27 uV, ff_hot the largest, chopdyn bench in the same run) is systematic,
while its sigma comes from mismatch.

The mean is the follower's own offset and is the same in both phases. With the output at 0.1 V the
output NMOS works in triode and needs 80 mV (tt) to 120 mV (ff_hot) more gate voltage than at
mid-supply, the NMOS cascodes after the summing chopper pass about a millivolt of it to the bottom
mirror's drains, and the PMOS pair supplies the mirror's extra current with the same sign in either
phase. Without mismatch each phase read 23.25 uV at tt and 52.73 uV at ff_hot at VCM 0.1 V, against
6.85 uV and 15.64 uV at VDD/2 (``chopoffset`` without mismatch samples, fast mode, extracted core of
bbfa951, see Systematic residual at the bottom rail in the design notes). With the bottom mirror at
2 um, whose drain conductance is lower, the run datasheet at f6fba07 gives -12.44 uV at tt and
-27.43 uV at ff_hot at VCM 0.1 V (chopdyn bench, static mean); the hand-run dissection was not
repeated on this circuit. Chopping cannot remove it,
but it does not depend on mismatch, so an ADC can subtract it after a calibration at the same input
level, load, supply and temperature.

Chopper control
~~~~~~~~~~~~~~~

``allrail_chopctl`` (``rtl/allrail_chopctl.sv``) is hardened with the stock OpenROAD flow on the
kit's 1.2 V standard cells (``flow/flow.py``). On the routed block, with a 200 ns clock, 5% derate
and each Liberty corner timed in its own session, the worst setup slack is 59.2 ns at the slow
corner (1.08 V, 125 C) and the worst hold slack 0.10 ns at the fast corner (1.32 V, -40 C), with no
routing or antenna violation. The block holds 82 standard-cell instances in 1706 um2 of cell area on a
10,960 um2 die (run datasheet at f6fba07). The setup slack is set by the outputs that the falling
edge launches, which have half a clock to the next rising edge. The RTL testbench compares the
block with a reference model at every clock over every division, enable and ``div`` change at
every clock of a half-period and resets while chopping, and the reset test finds no unknown output
after reset with X and Z on every input before and during it.

Behavioural model
-----------------

``allrail/model.py`` describes the follower for records too long for transistors. Its parameters
are fitted at each corner by the model bench (``bench/model.py``), in fast mode, with the input at
0.3 V, VDD/2 and VDD-0.3 V, from block simulations of the bias and the extracted core that the
bench runs itself.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Quantity
     - Equation
     - Fitted from
   * - open-loop gain
     - A(f) = A0 (1 + jf/fz) / ((1 + jf/fp1) (1 + jf/fp2))
     - unity-gain loop gain (Tian's probe)
   * - unity-gain frequency, phase margin
     - \|A(fu)\| = 1, PM = 180 deg + arg A(fu)
     - A(f)
   * - supply gain
     - A_s(f) = L (1 + jf/fc) / (1 + jf/fp1), for VDD and for VSS
     - open-loop transfers to the output with the loop closed for DC only
   * - supply and ground rejection
     - PSRR(f) = \|1 + A(f)\| / \|A_s(f)\|
     - A(f) and A_s(f)
   * - offset sigma
     - sigma^2 = sum of (gm_i / gm_in)^2 AVT^2 / (W_i L_i)
     - operating point (gm) and the kit's AVT
   * - input noise
     - en(f) = en_w (1 + fc_n / f)^(1/2)
     - ``.noise`` of the follower from 1 kHz to 1 MHz
   * - chopped output
     - v(t) = VIN + VR + s(t) VOS, each edge settling with tau = 1 / (2 pi fu)
     - VOS from the phases' difference, fu from A(f)
   * - residual offset VR
     - mean = static mean + dynamic part, sigma = static sigma
     - ``chopoffset`` (static part) and ``chopdyn`` (dynamic part)
   * - pair average
     - (v(straight) + v(crossed)) / 2 = VIN + VR once settled
     - chopped output
   * - chopped noise near DC
     - en^2 = en_w^2 (1 + (7 zeta(3) / pi^2) fc_n / f_chop)
     - en_w and fc_n

A0 is the loop gain at 0.1 Hz, fp1 the frequency at which it has fallen by 3 dB, and fp2 and fz a
linear least-squares fit from 10 fp1 to twice the unity-gain frequency. A negative fz is a zero in
the right half-plane, which stands for the complex pole pair near 100 MHz that the fit has no other
term for. The offset sum takes both input pairs, the top current sources and the bottom mirror, and
gm_in is the transconductance of one side of both pairs together. AVT is the kit's threshold
mismatch of one device times the root of its area (7 mV um for NMOS and 4.5 mV um for PMOS). The
current-factor mismatch and the devices outside those four pairs are left out.

In the chopped mode s(t) is +1 in the straight half-periods and -1 in the crossed ones, so the
follower's output alternates about VIN + VR by the unchopped offset VOS. The dynamic part (charge
injection of the input chopper and the slow tails of the cascode-gate capacitors) has the same
sign in every part and adds to the mean, while the static part varies from part to part and sets
the sigma. Square-wave chopping moves each odd harmonic n of the chopping frequency to DC with
weight 8 / (n^2 pi^2), so the white level stays and the flicker noise near DC falls to
0.853 fc_n / f_chop of the white level's square. A settling error at the end of a half-period has
the opposite sign in the next one and cancels in the pair average.

The model is held to the transistors on the specification's row ``model_agreement``: its supply and
ground rejection at 100 kHz must lie within 2 dB of the closed-loop follower's, which the bench
simulates after the fit and never fits to.

Supply ripple
-------------

The project assumes that the neighbouring switching logic puts lines on the supply at the
controller's switching frequency of 1 MHz and its harmonics up to 10 MHz, falling as 1/k from
20 mV on the first, and 10 mV at 100 kHz, with half of each line on VSS. The model adds each line's
error at the output, the line divided by the rejection at its frequency, in phase for the peak.

The housekeeping ADC resolves one LSB of a 12-bit conversion of a 3.3 V range, 0.8 mV, which is the
limit of the project's row ``ripple_error``. The model, fitted to the extracted core at each corner
in the run datasheet at f6fba07, predicts a peak error of 5.1 mV (ff_cold) to 8.4 mV (ss_hot), the
worst of the three input levels at each corner (see the model table), so the
row is missed by a factor of seven to eleven. Each harmonic contributes about the same error,
because its amplitude falls as 1/k while the loop gain falls as 1/f, and at tt every frequency from
1 MHz to 10 MHz leaves about 0.3 mV from VDD and 0.4 mV from VSS. Open loop, ground ripple reaches
the output with a gain of about 0.65 and supply ripple with about 0.22 above a few kHz (tt, VCM at
VDD/2), so little but the loop gain rejects it. Three attempts to lower the error are recorded in
the design notes, and none came near the limit. In the application the ADC input needs a filter or
a quieter supply (see Application notes).

Application notes
-----------------

Buffer. Connect ``out`` to ``inn`` for a unity-gain follower. The input may sit anywhere from 0 V
to VDD, and the benches show the follower from 0.1 V to VDD-0.1 V into the rated load. On the buffer
bench's staircase from 0.1 V to VDD-0.1 V, whose steps last 1.5 us going up and 4 us going down, the
follower error over the last 0.3 us to 0.5 us of each step is below 0.1 mV at every corner (at most
0.075 mV, run datasheet at f6fba07, extracted core). Load capacitance above 10 pF lowers the phase
margin, which is 55.02 deg at ff_cold with 10 pF (same run).

Mode pin. ``fast`` is a 1.2 V logic input, shifted into the VDD domain inside the macro. Fast mode
gives a unity-gain frequency of at least 10 MHz and low-power mode at least 1.5 MHz, with
432 uA and 97 uA of supply current at tt (same run). The pin must be driven, since an
open input floats. The buffer bench changes the mode while the output holds VDD-0.1 V and again at
0.1 V, and 3.5 us later the follower error is within the same 0.1 mV.

Chopped conversions. Choose ``div`` for the mode (any value in fast mode, 2 or 3 in low-power mode
at 4 MHz), raise ``chop`` and take one conversion for each pulse of ``sample``, sampling while it is
high and holding at the latest on its falling edge. ``phase`` read with each pulse tells the
straight conversions from the crossed ones. Average each straight conversion with the crossed one
after it: the unchopped offset, which alternates in sign, cancels, and so does any settling error
left at the end of a half-period. Discard the first pair after ``chop`` rises, because the
cascode-gate capacitors settle over the first periods (the benches judge from the third period
on). The pair average carries the residual VR of the offset table above, tens of microvolts
against the ADC's LSB of 0.8 mV, and the white noise of the follower, whose flicker part has moved
to the chopping frequency. Lowering ``chop`` ends chopping after the crossed half-period in
progress, so the last pair is whole.

Ripple and the ADC. Ripple above about 1 MHz reaches the output almost unrejected (see Supply
ripple). An RC filter between ``out`` and the ADC input, with its corner below the ADC's signal
band, or a supply kept clean of the switching logic's lines, is needed to hold the error to an LSB.
In the chopped mode the filter must also settle within the last quarter of a half-period, because
the output steps by twice the unchopped offset at every phase edge.

Device stress
-------------

At 3.6 V some devices see more than the kit's 3.3 V gate-source rating. Every NMOS is at least
0.6 um long and every PMOS at least 0.5 um, the lengths for which the process specification gives
that rating. The stress bench at ff_cold (extracted core, schematic bias) finds above 3.3 V the mode
buffer's inverters, the mode clamps and the start-up pull-up with 3.6 V gate-source, the mode
pull-down with 3.6 V drain-source, the NMOS input pair with 3.36 V drain-source at the bottom of the
input range, and the output devices with 3.5 V drain-source on a full-swing step. The stress bench
runs at ff_cold only, so no figure is given for lower supplies.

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

Every figure below was simulated at the four corners of the specification: tt (3.3 V, 27 C),
ss_hot (3.0 V, 125 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), with the rppd resistor
and cap_cmim at their worst or best case beside the transistors. The generated tables and curves
are from the run datasheet at 382b116, before the summing circuit's cascodes were biased from
replicas for the fifth corner, ff_hot (3.0 V, 125 C, passives at bcs). The README's results table
is from the present circuit at all five corners, and these tables follow when the datasheet is
generated again.

Electrical characteristics
--------------------------

The table is generated by ``make datasheet`` from one ``signoff run`` of
``signoff/allrail.toml``, whose name and commit head it. Every transistor figure comes from the
drawn core as extracted, with its fingers merged and its wiring capacitance, and the bias block as
its schematic. The sign-off tool labels such rows "on the schematic" because of the bias. Figures
marked "model" are predictions of the behavioural model, fitted at each corner to that corner's
extracted core. Min and Max are over the four corners and, where a row has them, over its input
levels. Typ is the worst of the row's levels at tt. The offset sigma takes 30 fixed-seed samples at
each corner and input level.

.. include:: datasheet/characteristics.rst

The supply current is at most 700 uA in fast mode and 120 uA in low-power mode by the
specification, which states it at tt, so the current rows run at tt alone.
``make mismatch`` repeats the offset at its worst combination (ss_hot, VCM 0.1 V) with 200 samples:
2.61 mV in low-power mode and 2.00 mV in fast mode (``make mismatch`` at 382b116, extracted core).
Its histogram is below.

Two rows are not met. The ripple row (peak output error under the supply ripple below) is missed at
every corner, as the section on the supply ripple explains. The device-stress row is a stretch goal
and is missed at 3.6 V (see Device stress). The takeover row (the two pairs' currents sum to the
tail within 2%) is met, at 1.46% at ff_cold in low-power mode (run datasheet at 382b116,
extracted core).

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

A0 is the loop gain at 0.1 Hz, fp1 the frequency at which it has fallen by 3 dB, and fp2 and fz a
linear least-squares fit from 10 fp1 to twice the unity-gain frequency. A negative fz is a zero in
the right half-plane, which stands for the complex pole pair near 100 MHz that the fit has no other
term for. The offset sum takes both input pairs, the top current sources and the bottom mirror, and
gm_in is the transconductance of one side of both pairs together. AVT is the kit's threshold
mismatch of one device times the root of its area (7 mV um for NMOS and 4.5 mV um for PMOS). The
current-factor mismatch and the devices outside those four pairs are left out.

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
in the run datasheet at 382b116, predicts a peak error of 5.4 mV (ff_cold) to 8.6 mV (ss_hot), the worst of the three input levels at each corner (see the model table), so the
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
0.069 mV at ss_hot, run datasheet at 382b116, extracted core). Load capacitance above 10 pF
lowers the phase margin, which is 52.7 deg at ff_cold with 10 pF (same run).

Mode pin. ``fast`` is a static input in the VDD domain. Fast mode gives a unity-gain frequency of at
least 10 MHz and low-power mode at least 1.5 MHz, with 0.41 mA and 0.09 mA of supply current
at tt (run datasheet at 382b116, extracted core). The pin has a weak pull-down, sized as a 0.03 copy
of the bias line unit for about 40 nA (a design figure, not a bench row), so an open pin selects low power once the bias
runs. The buffer bench changes the mode while the output holds VDD-0.1 V and again at 0.1 V, and
3.5 us later the follower error is within the same 0.1 mV.

Level shifting. Logic at 1.2 V cannot drive ``fast`` directly, because its VIH is 0.7 VDD. Drive
the pin from a level shifter to the VDD domain, or tie it to VDD or VSS.

Ripple and the ADC. Ripple above about 1 MHz reaches the output almost unrejected (see Supply
ripple). An RC filter between ``out`` and the ADC input, with its corner below the ADC's signal
band, or a supply kept clean of the switching logic's lines, is needed to hold the error to an LSB.

Device stress
-------------

At 3.6 V some devices see more than the kit's 3.3 V gate-source rating. Every NMOS is at least
0.6 um long and every PMOS at least 0.5 um, the lengths for which the process specification gives
that rating. The stress bench at ff_cold (extracted core, schematic bias) finds above 3.3 V the mode
buffer's inverters, the mode clamps and the start-up pull-up with 3.6 V gate-source, the mode
pull-down with 3.6 V drain-source, the NMOS input pair with 3.36 V drain-source at the bottom of the
input range, and the output devices with 3.5 V drain-source on a full-swing step. The stress bench
runs at ff_cold only, so no figure is given for lower supplies.

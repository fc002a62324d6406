# Allrail

Allrail is a rail-to-rail input and output operational amplifier, built as hard IP on IHP SG13G2
with sg13_hv devices for a 3.0 to 3.6 V supply and -40 to 125 C. It buffers rail-sense and
reference taps for a housekeeping ADC, so its input may sit anywhere from ground to the supply. Its
unity-gain frequency stays within a ratio of 1.3 over the whole input range, because two
complementary input pairs share one tail current that a comparison transistor steers from the PMOS
pair to the NMOS pair as the common mode rises, and both pairs run near weak inversion, where gm
follows current. A folded-cascode summing circuit adds the four drain currents and holds a floating
class-AB control for the push-pull output, compensated by two Miller capacitors to the cascode
nodes, the larger through a 400 ohm rppd that moves the compensation zero down for phase margin. Its cascode gates come from replicas of each stack, mirror and cascode in series on a copy of
the branch current, so the stacks keep their headroom under the output gates at every corner. A
static pin selects a fast mode and a low-power mode, which differ by a factor of six in every core
current (five in the input tail) and keep the same compensation. A chopped mode, driven from 1.2 V
logic, swaps the inputs and the folding nodes each half-period, so that an ADC averaging two
samples sees a residual offset of tens of microvolts instead of millivolts. The structure follows Hogervorst and Huijsing,
"A compact power-efficient 3 V CMOS rail-to-rail input/output operational amplifier for VLSI cell
libraries" (IEEE Journal of Solid-State Circuits, 1994).

```
                 +------------------------------------------------------------+
 vdd_logic ----->| allrail_levelup x3: fast, chop, phase into the vdd domain  |
   fast -------->|                                                            |
   chop -------->|      allrail_phasegen: straight, crossed and complements,  |
   phase ------->|      about 5 ns apart, held straight while chop is low     |
                 +---+--------------------------------------------------+-----+
                     | fast_hv                                          | straight straight_b
                 +---v--------------------------------------------+     | crossed crossed_b
                 | allrail_bias                                    |     |
                 |  beta multiplier on rppd, start-up, mode buffer,|     |
                 |  six current lines, vref from pair replicas     |     |
                 +---+------+------+------+------+------+------+---+     |
                     | tail | top  | pcas | ncas | abp  | abn  | vref    |
                 +---v------v------v------v------v------v------v---------v----+
   inp --> allrail_chop_in | allrail_core                                      |
   inn --> (CH1, straight  |  allrail_input   allrail_chop_sum  allrail_summing |---> out
            or crossed) -->|  pmos pair       (CH2, at the      top sources,   |
                           |  comparison MPC   folding nodes)   cascodes,      |
                           |  nmos pair                          class-AB,      |
                           |                                     allrail_output |
                           +---------------------------------------------------+
```

## Results

The table below is `spec/table.md` of the `signoff run signoff/allrail.toml` that `.ci/run` made on
a clean clone of commit 86f7dc6 with an empty HOME (the run of cdda3b9 gave the same table). Every analog row simulates the drawn core as extracted (wiring
capacitance, fingers merged and named by `make extracted`) with the bias, the level shifters, the
phase generator and the input chopper as their schematics, which is why signoff itself labels the
rows "on the schematic". Every locked row runs with `chop` low and both choppers straight. Worst is
over the five corners and both modes where the row has them. The ripple row is the behavioural
model's prediction, fitted at each corner to the extracted core by the model bench. The logic's
rows (RTL simulation, lint, the routed block's flow) and the mixed-signal rows run once, at tt.
Rows that are not measured or missed are listed with their reasons in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest unity-gain frequency over VCM 0.1 V to VDD-0.1 V, with the follower end points, fast mode | at least 10 | 12.313 | MHz | ss_hot fast=1 | 12.313 | 22.71 | met on the schematic |
| smallest unity-gain frequency over VCM 0.1 V to VDD-0.1 V, with the follower end points, low-power mode | at least 1.5 | 3.2848 | MHz | ss_hot fast=0 | 3.2848 | 6.2443 | met on the schematic |
| largest over smallest unity-gain frequency over VCM 0.1 V to VDD-0.1 V, output at mid-supply, fast mode | at most 1.3 | 1.1524 |  | ff_cold fast=1 | 1.103 | 1.1524 | met on the schematic |
| smallest phase margin in unity gain over VCM 0.1 V to VDD-0.1 V, with the follower end points, both modes | at least 50 | 55.02 | deg | ff_cold fast=1 | 55.02 | 77.96 | met on the schematic |
| smallest open-loop DC gain for outputs from 0.3 V to VDD-0.3 V, both modes | at least 85 | 87.66 | dB | ff_hot fast=1 | 87.66 | 96.89 | met on the schematic |
| rejection of VDD ripple at 100 kHz, unity gain, fast mode | at least 35 | 56.79 | dB | ss_hot fast=1 | 56.79 | 61.53 | met on the schematic |
| rejection of VSS ripple at 100 kHz, unity gain, fast mode | at least 35 | 44.67 | dB | ss_hot fast=1 | 44.67 | 49.38 | met on the schematic |
| rejection of VDD ripple at 1 MHz, unity gain, fast mode | at least 20 | 36.11 | dB | ss_hot fast=1 | 36.11 | 41.05 | met on the schematic (stretch) |
| rejection of VSS ripple at 1 MHz, unity gain, fast mode | at least 20 | 24.87 | dB | ss_hot fast=1 | 24.87 | 29.5 | met on the schematic (stretch) |
| input offset sigma from mismatch at VCM 0.1 V, VDD/2 and VDD-0.1 V, both modes | at most 3 | 2.3668 | mV | ss_hot cm_position=0 fast=0, sigma of 30 samples | 1.3549 | 2.3668 | met on the schematic |
| largest supply current in fast mode, output at mid-supply, VCM at 0.1 V, VDD/2 and VDD-0.1 V | at most 700 | 431.68 | uA | tt fast=1 | 431.68 | 431.68 | met on the schematic |
| largest supply current in low-power mode, output at mid-supply, VCM at 0.1 V, VDD/2 and VDD-0.1 V | at most 120 | 97.16 | uA | tt fast=0 | 97.16 | 97.16 | met on the schematic |
| largest follower error after each supply ramp of the start-up bench, both modes | at most 5 | 0.0672 | mV | ff_hot fast=1 | 0.0015 | 0.0672 | met on the schematic |
| largest follower error on a 0.1 V to VDD-0.1 V staircase with a mode change, typical corner | at most 5 | 0.0303 | mV | tt | 0.0303 | 0.0303 | met on the schematic |
| largest follower error on a 0.1 V to VDD-0.1 V staircase with a mode change | at most 5 | 0.0753 | mV | ff_hot | 0.0245 | 0.0753 | met on the schematic |
| largest difference between model and transistors in 100 kHz supply and ground rejection, fast mode | at most 2 | 0.6785 | dB | ff_cold | 0.2593 | 0.6785 | met on the schematic |
| input-referred noise density at 100 kHz from .noise, fast mode, VCM 0.1 V, VDD/2 and VDD-0.1 V | at most 30 | 28.862 | nV/rtHz | ss_hot cm_position=0 fast=1 | 15.364 | 28.862 | met on the schematic (stretch) |
| clocks at which the chopper control differs from its reference model, or breaks the half-period, strobe or whole-period rules, over every division, enable and reset timing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Verilator warnings on the chopper control with every warning enabled | at most 0 | 0 |  | tt | 0 | 0 | met |
| output samples of the chopper control that are X or Z during and after reset, with the inputs at X, Z, 0 and 1 before and during reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| output samples of the chopper control away from chop_on, phase and sample low during reset and after release with chop low, and resets after which chopping never starts | at most 0 | 0 |  | tt | 0 | 0 | met |
| flow steps of allrail_chopctl that exited non-zero or logged an error | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup and recovery slack of the routed allrail_chopctl at the slow and fast Liberty corners, 200 ns clock, 5% derate | at least 0 | 59.239 | ns | tt | 59.239 | 59.239 | met |
| worst hold and removal slack of the routed allrail_chopctl at the slow and fast Liberty corners, 5% derate | at least 0 | 0.10092 | ns | tt | 0.10092 | 0.10092 | met |
| design-rule violations left by detailed routing of allrail_chopctl | at most 0 | 0 |  | tt | 0 | 0 | met |
| nets of allrail_chopctl that break the antenna rules after routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| standard-cell area of allrail_chopctl, fill left out | at most 2000 | 1705.5 | um2 | tt | 1705.5 | 1705.5 | met (stretch) |
| pair-averaged settled error of the follower chopped by the RTL at 500 kHz, VCM 0.1 V, fast mode, nominal devices | at most 50 | 12.438 | uV | tt | 12.438 | 12.438 | met on the schematic |
| largest distance of the follower from its level in the last quarter of each half-period, chopped by the RTL at 500 kHz | at most 0.1 | 0.0001 | mV | tt | 0.0001 | 0.0001 | met on the schematic |
| half-periods without exactly one sample strobe one clock wide, ending half a clock before the phase edge | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| time from the follower settling within 0.1 mV of its level to the rise of the sample strobe, chopped by the RTL at 500 kHz | at least 0 | 337.02 | ns | tt | 337.02 | 337.02 | met on the schematic |
| time from the fall of the sample strobe to the follower leaving its level by 0.1 mV at the next phase edge | at least 0 | 126.16 | ns | tt | 126.16 | 126.16 | met on the schematic |
| largest over smallest unity-gain frequency over VCM 0.1 V to VDD-0.1 V with the follower end points, fast mode | at most 1.3 | 1.4 |  | ff_hot fast=1 | 1.1641 | 1.4 | missed on the schematic |
| largest over smallest unity-gain frequency over VCM 0.1 V to VDD-0.1 V, output at mid-supply, low-power mode | at most 1.3 | 1.127 |  | ss_hot fast=0 | 1.0815 | 1.127 | met on the schematic |
| largest departure of the two pairs' currents from the tail over VCM 0.1 V to VDD-0.1 V, both modes | at most 2 | 1.366 | % | ff_cold fast=0 | 0.4513 | 1.366 | met on the schematic |
| nmos tail mirror ratio where the nmos pair has the whole tail, both modes | at least 0.76, at most 0.84 | 0.785 |  | ss_hot fast=1 | 0.785 | 0.7956 | met on the schematic |
| nmos tail mirror ratio where the nmos pair has the whole tail, both modes, typical corner | at least 0.76, at most 0.84 | 0.7865 |  | tt fast=1 | 0.7865 | 0.7923 | met on the schematic |
| smallest distance of the 2% and 98% steering points inside the pairs' conduction limits, both modes | at least 0.1 | 0.1934 | V | ss_hot fast=1 | 0.1934 | 0.9183 | met on the schematic |
| smallest phase margin of the model's follower at VCM 0.3 V, VDD/2 and VDD-0.3 V, fitted on the extracted core, fast mode | at least 50 | 52.86 | deg | ff_cold | 52.86 | 69.35 | met on the schematic |
| peak follower error predicted by the model under the stated supply ripple, VCM 0.3 V, VDD/2 and VDD-0.3 V, fast mode | at most 0.8 | 8.39 | mV | ss_hot | 5.088 | 8.39 | missed on the schematic |
| largest overshoot of the follower on a 20 mV input step at twelve levels across the takeover, both modes | at most 20 | 26.15 | % | ff_cold fast=1 | 0.29 | 26.15 | missed on the schematic (stretch) |
| largest \|VGS\| or \|VDS\| of any device, follower at 0.1 V and VDD-0.1 V and on a full-swing step, both modes | at most 3.3 | 3.6 | V | ff_cold | 3.6 | 3.6 | missed on the schematic (stretch) |
| smallest output high over VDD or one less output low over VDD, level shifters at 500 kHz with the loads of fast_hv and phase_hv | at least 98 | 100 | % | tt | 100 | 100 | met on the schematic |
| largest delay of a level shifter from half of vdd_logic at its input to half of VDD at its output, either edge | at most 20 | 3.5283 | ns | ss_hot | 1.3854 | 3.5283 | met on the schematic |
| smallest break-before-make gap of the input chopper over both handovers, a gate counted on 0.6 V inside its rail, chopping at 500 kHz | at least 2 | 2.6239 | ns | ff_cold | 2.6239 | 7.2746 | met on the schematic |
| largest break-before-make gap of the input chopper over both handovers, a gate counted on 0.6 V inside its rail, chopping at 500 kHz | at most 15 | 10.082 | ns | ss_hot | 4.2447 | 10.082 | met on the schematic |
| largest skew at half supply between a chopper phase and its complement | at most 0.5 | 0.3886 | ns | ff_hot | 0.2237 | 0.3886 | met on the schematic |
| largest departure of the four chopper phases from the straight state's rails while chop is low and phase toggles | at most 0.05 | 7.683e-07 | V | ff_hot | 2.372e-07 | 7.683e-07 | met on the schematic |
| largest static supply current of the phase generator in either phase, chop high or low | at most 10 | 3.1433 | nA | ff_hot | 0.0001 | 3.1433 | met on the schematic |
| mean supply current of the phase generator chopping at 500 kHz into both choppers' gates | at most 4 | 2.2231 | uA | ff_cold | 1.5944 | 2.2231 | met on the schematic (stretch) |
| largest shift of the chopped follower's pair-averaged settled output from its static mean, chopping at 500 kHz (fast) and 125 kHz (low power), VCM 0.1 V and VDD-0.1 V | at most 50 | 0.027 | uV | ss_hot cm_position=1 fast=1 | 0 | 0.027 | met on the schematic |
| largest distance of the chopped follower from its static level in the last quarter of each half-period, 500 kHz (fast) and 125 kHz (low power), VCM 0.1 V and VDD-0.1 V | at most 0.1 | 0.0012 | mV | ss_hot cm_position=1 fast=1 | 0 | 0.0012 | met on the schematic |
| supply current added by chopping at 500 kHz (fast) and 125 kHz (low power) over the straight operating point, VCM 0.1 V and VDD-0.1 V | at most 10 | 3.461 | uA | ff_cold cm_position=0 fast=1 | 0.537 | 3.461 | met on the schematic (stretch) |
| residual offset sigma of the chopped follower, mean of the straight and crossed operating points, VCM 0.1 V and VDD-0.1 V, fast mode | at most 50 | 29.299 | uV | ss_hot cm_position=0 fast=1, sigma of 30 samples | 13.333 | 29.299 | met on the schematic |
| residual offset sigma of the chopped follower at the typical corner, VCM 0.1 V, fast mode | at most 50 | 27.982 | uV | tt cm_position=0 fast=1, sigma of 30 samples | 27.982 | 27.982 | met on the schematic |
| largest follower error after each supply ramp of the start-up bench, both modes, typical corner | at most 5 | 0.0275 | mV | tt fast=1 | 0.0046 | 0.0275 | met on the schematic |

The follower flatness misses at ff_hot alone (1.400), where the true followers at 0.1 V from a rail
run their output device in triode and lose unity-gain frequency against the held sweep (design notes,
"Dissection of the takeover peak and the followers at the rails"). The output stage runs at six
class-AB units in fast mode again, 432 uA at tt, and the phase margin, 55.02 deg at ff_cold with the
power-down clamps and the input chopper's drawn wiring estimated, comes from the PMOS pair at
0.8 um and the series resistor with the larger Miller capacitor. The step overshoot (26.2%) is a
stretch row against the 20% aimed for. The offset sigma is a 30-sample estimate; the 200 samples of
`make mismatch` below give 2.15 mV at ss_hot in low-power mode.

Outside CI, `make mismatch` (200 samples at ss_hot with VCM at 0.1 V, extracted core, chopping off)
gave an offset sigma of 2.15 mV in low-power mode and 1.85 mV in fast mode on commit a622e9b (the
circuit of this README's table; 2.54 mV and 2.32 mV on 6d0168e before the bottom mirror was
lengthened), and `make crossing` is recorded in `doc/crossing_runs.rst`. The
design history of these figures is in `doc/design_notes.rst` and the review's cases in
`doc/design_review.rst`.

## Chopped mode

With `chop` high, an input chopper (`allrail_chop_in`, transmission gates) connects `inp` and `inn`
straight or crossed to both pairs' gates, and a summing chopper (`allrail_chop_sum`, PMOS switches
beside the top sources and NMOS switches beside the bottom mirror) swaps the folding nodes between
the pairs and the cascodes back again. The pairs, the top sources and the mirror sit between the
two choppers, so their offset alternates in sign with `phase`, while the Miller capacitors stay on
the cascodes' side and the compensation is never chopped. The follower's output is the input plus
and minus the unchopped offset, and an ADC that averages one settled sample from each half-period
sees the residual. A phase generator of the project's own (`allrail_phasegen`, feed-forward) gives
both choppers their gates from the shifted `phase`: the input chopper breaks before it makes, 2.6 ns
to 10.1 ns apart over the corners (phasegen bench, CI run of 86f7dc6), and the summing chopper, which carries DC current, makes before
it breaks by the same time. With `chop` low both choppers stay straight, which is how every locked
row runs. The logic pins enter the VDD domain through `allrail_levelup`, which replaced the kit's
`sg13g2_LevelUp` (design review B3, `doc/level_shifter.rst`).

The chopped rows are the project's own. `chopoffset` solves both phases of each of 30 mismatch
samples at VCM 0.1 V and VDD - 0.1 V in fast mode as operating points at a tight tolerance, and
the residual is their mean. `chopdyn` chops at 500 kHz in fast mode and 125 kHz in low-power mode
on the nominal circuit and compares the pair-averaged output over the last quarter of each
half-period with the static mean, checks the settling in those quarters and prints the supply
current that chopping adds. The 30-sample transient sigma is `make chopped-transient`, outside CI.
Its run on commit d71a337 (extracted core, schematic chopper drive, 500 kHz) gave 31.9 uV at VCM
0.1 V and 11.1 uV at VDD - 0.1 V at tt, and 30.7 uV and 10.8 uV at ss_hot, the same as each sample's
static mean to within 0.04 uV, with every settled quarter within 1.6 uV of its static level.
The planted fault `mirror_past_chopper` wires the bottom mirror's drains past the summing chopper,
which leaves the mirror's offset unchopped, and fails the residual row.

The mixed-signal bench (`cosim`, below) chops the whole follower from the RTL of the chopper
control. Its pair average agrees with the operating points of the same circuit: -12.438 uV against
a static mean of -12.440 uV on the nominal circuit at tt and VCM 0.1 V, and 16.243 uV and 25.223 uV
against 16.240 uV and 25.220 uV for the first two mismatch samples (run datasheet at f6fba07 and
its cosim run, extracted core). The datasheet compares the residual with the unchopped offset of
the same samples at every corner.

## Chopper control

`allrail_chopctl` (`rtl/allrail_chopctl.sv`, synthesisable SystemVerilog) runs on the chip clock in
the 1.2 V domain. A down-counter marks half-periods of 4, 8, 16 or 32 clocks, so the chopping
frequency is `clk` divided by 8 to 64, 500 kHz to 62.5 kHz at 4 MHz. Chopping starts at a
half-period boundary with a straight half and stops only after a crossed one, so every period that
an ADC pairs is whole and the choppers rest straight. `sample` is high for the last clock of each
chopped half-period. `chop_on` and `phase`, which go to the shifters, change on the falling clock
edge half a clock after the strobe ends, so that an ADC holding on the strobe's falling edge still
sees the settled output (design notes, "Sample strobe and phase on the same clock edge").

| register | clock | function |
|---|---|---|
| rst_meta, rst_sync | rising | reset synchroniser, cleared at once by `rst_n` |
| chop_meta, chop_sync | rising | enable synchroniser |
| div_meta, div_sync, div_last, div_stable | rising | `div` synchroniser; `div` is taken once two successive values agree |
| count[4:0] | rising | half-period counter, reloaded with 3, 7, 15 or 31 at zero from `div_stable` |
| running, crossed | rising | chopping state, changed only at half-period boundaries |
| sample | rising | the strobe, in the last clock of each chopped half-period |
| chop_on, phase | falling | outputs to the level shifters and the `phase` pin |

Fast mode settles within a quarter of the shortest half-period at every corner and chops at every
rate. Low-power mode settles in about 1.5 us and chops at 125 kHz and 62.5 kHz (`div` 2 and 3 at
4 MHz). `chop` and `div` may change at any time and come from another clock domain. A change of
`div` takes effect at the next half-period boundary, three clocks or more after it.

The logic has four benches, all in `signoff/allrail.toml`. `rtl` runs a self-checking testbench
in Icarus against a reference model of the divider, phase, enable and strobe, with every division,
enable edges and `div` changes at every clock of a half-period, the two bits of `div` a clock apart,
resets while chopping and 60,000 clocks of random stimulus, and prints its misses as `failures`; it
also lints the RTL with Verilator (`-Wall`). `rtl_reset` drives the inputs to X, Z, 0 and 1 before
and during reset and counts the outputs that are unknown after it. `flow` hardens the block with
the stock OpenROAD flow (`flow/flow.py`, ihp-sg13g2 platform, the kit's slow and fast Liberty, 5%
derate, a 200 ns clock) into `build/flow/` and prints its failures, the worst setup and hold slack
at each corner from one timing session a corner, the routing and antenna violations and the area.
`cosim` runs the RTL in ngspice through `d_cosim` (Icarus) driving the level shifters, the phase
generator and both choppers of the whole follower at 500 kHz in fast mode at tt, and prints the
residual over the settled quarters and the strobe's position against the settled window. The
planted fault `chopctl_sample_late` decodes the strobe a clock late and fails `rtl_failures`.

## Datasheet and model

The datasheet is `doc/datasheet.rst`: pins, operating conditions, the electrical characteristics
over the five corners, typical curves, the chopped mode with its timing, offset and noise, the
behavioural model, the supply-ripple assumption with the model's prediction under it, application
notes and the device-stress statement. Its tables and curves in `doc/datasheet/` are generated by
`make datasheet` (`python -m allrail.datasheet`) from one `signoff run` of every row, the
200-sample `make mismatch` and two mismatch samples of the mixed-signal bench, and name the commit
they were run on (run datasheet at f6fba07, 23 minutes for the rows on 8 cores beside the crossing run).

The behavioural model (`allrail/model.py`) gives the open-loop gain from A0, two poles and a zero,
the follower's unity-gain frequency and phase margin, the offset sigma by Pelgrom's law with the
kit's AVT, the supply and ground rejection PSRR(f) = |1 + A(f)| / |A_s(f)|, the input noise as a
white level and a flicker corner, and the follower's error under a list of ripple lines. The model
bench (`bench/model.py`) fits it at every corner in fast mode from its own runs of the bias and the
extracted core (loop gain, open-loop supply transfers with the loop closed for DC only, operating
point and `.noise`) and compares its 100 kHz rejection with the closed-loop follower's on the row
`model_agreement`. Its phase margin has a row of its own, `model_phase_margin`, which the planted
fault `miller_to_gate` breaks. In the chopped mode the model gives the follower's output as the
input plus the residual plus or minus the unchopped offset with first-order edges at the
unity-gain frequency, the samples at the end of each half-period and their pair average, the
residual's mean and sigma from the static and dynamic parts that the benches measure, and the
flicker noise left near DC, 7 zeta(3) / pi^2 = 0.853 of the flicker corner over the chopping
frequency.

## Ports

| port | direction | meaning |
|---|---|---|
| inp, inn | in | inputs, 0 V to VDD |
| out | out | output, rated for 10 pF in parallel with 20 kohm to VDD/2 |
| fast | in | 1.2 V logic: high selects fast mode, low selects low power |
| clk | in | 1.2 V logic: chip clock, 4 MHz nominal, 1 MHz to 4.4 MHz |
| rst_n | in | 1.2 V logic: reset, active low, asserted at once and released on `clk` |
| chop | in | 1.2 V logic: high enables chopping, low stops it after the current period with both choppers straight |
| div[1:0] | in | 1.2 V logic: chopping frequency `clk` / 8, 16, 32 or 64 for 0 to 3 |
| sample | out | 1.2 V logic: high for the last clock of each chopped half-period, the ADC's sampling strobe |
| phase | out | 1.2 V logic: the chopper phase, low straight and high crossed, for an ADC that pairs its samples |
| vdd_logic | supply | 1.08 V to 1.32 V, the logic domain |
| vdd, vss | supply | 3.0 V to 3.6 V |

The chopper control `allrail_chopctl` (`rtl/allrail_chopctl.sv`) runs in the `vdd_logic` domain on
the kit's standard cells and drives the analog part's `chop` and `phase` inputs (`netlist/allrail.spice`)
through level shifters of the project's own (`allrail_levelup`). The analog part and the logic are
joined in the mixed-signal bench (`bench/cosim.spice`); the macro that places both is drawn in the
next part of the work. `fast` also enters the VDD domain through `allrail_levelup` and must be
driven: an open pin floats, and with `vdd_logic` off the shifters keep their power-up state.

## Use

The first two commands do all the set-up on a fresh machine and run the work. The last four are
longer runs outside CI whose results are recorded in the docs.

```
make results    # simulates the amplifier at tt in both modes and prints the datasheet's main table; exits 1 while a row is missed at tt (ripple_error)
make test       # builds the gm/ID tables and the core layout, runs the Python tests, the size and rule checks and signoff on every configuration
make datasheet  # outside CI: every row at every corner, make mismatch and the layout picture, then the tables and curves of the datasheet
make mismatch   # outside CI: the offset bench with 200 mismatch samples at the worst combination of each mode
make crossing   # outside CI: the shortest benches at the crossed corners of signoff/crossing, then the table
make chopped-transient  # outside CI: the chopped follower's 30-sample transient sigma at tt and ss_hot
```

The test command is `make test`, which `.ci/run` calls. It needs Python 3.11, ngspice, the IHP
SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) and `signoff`, the project's sign-off tool. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints.

## Core layout

The core is drawn by `make layout`, which runs `layout/allrail_core.py` into
`build/gds/allrail_core.gds`. The script reads every device size from the netlists of the core's
four blocks and places by bounding boxes, so a resize is one more run. Devices are the kit's
PCells (nmosHV, pmosHV, cmim, rppd, ptap1, ntap1), made one at a time in KLayout and read into gdstk.
The bias block stays a schematic.

Transistors stand in rows, the NMOS rows at the bottom and the PMOS rows above them in one NWell at
VDD. Each row has its source and drain tracks on Metal2 below the devices, its gate tracks above
them and a substrate or well tie along its top, which keeps every device within the 20 um of LU.a
and LU.b. Each net has one Metal3 trunk in a channel between the rows and the column of MIM
capacitors, whose plates reach the trunks on Metal4. The Miller capacitor's series resistor, a
vertical rppd, stands above that column, and its two end contacts step up to Metal4 pads wired to
their trunks. The ports are labelled on the tops of their
trunks.

Both input pairs are cross-coupled quads of half devices with a two-finger dummy at each row end,
and both have an even finger count (30 and 24), so their centroids coincide. The top sources
(xmp3, xmp4) and the bottom mirror (xmn3, xmn4) share one diffusion each, with their drains
interleaved ABBA.

The summing chopper's four PMOS switches stand at the end of the top sources' row and its four NMOS
switches at the end of the NMOS cascodes' row, each group in the order straight, crossed, straight,
crossed with one PCell size, so the pair on one folding node is a shifted copy of the pair on the
other.

`make extracted` runs `signoff extract` on the core and merges the single fingers that Magic writes
into one device each (`layout/merge_fingers.py`), with their widths, junction areas and perimeters
added, every wiring capacitor kept and the name of the schematic device with the same nets, so
benches can still read a device's operating point. The amplifier's configuration simulates that
netlist. `signoff sim signoff/allrail.toml cm --corner ff_cold` on it ran in 3 minutes against 13
minutes for one device a finger, and its figures agreed within 0.2% and 0.15 deg (that deck has
since been made about six times faster, design notes, "Operating points of the cm sweep").

`make rules` measures two of the kit's rules on the built GDS with the project's own script
(`layout/rules.py`): LU.b, every part of an N+ area outside a well within 20 um of a contacted
substrate tie, and the wide-metal spacing (0.22 um on Metal1 beside lines wider than 0.3 um, 0.24 um
on Metal2 to Metal5 beside lines wider than 0.39 um, over a parallel run above 1 um; 0.6 um where
width and run pass 10 um; 5 um on TopMetal2 beside lines wider than 5 um over a run above 50 um).
Its tests use small cases that `tests/cases/rules/make_cases.py` writes.

| item | result |
|---|---|
| size | 192.5 um by 214.2 um (41,234 um2 in signoff's area figure) |
| DRC, the kit's KLayout decks | no errors |
| LVS, Magic and netgen | match, with the dummies dropped |
| own check of LU.b and the wide-metal spacing (`make rules`) | no violations |
| wiring capacitance (`allrail_core.wiring_fF`) | 1956 fF, couplings included |
| unity-gain frequency, follower at VDD/2, fast mode | 15.76 MHz at ss_hot, 29.09 MHz at ff_cold |
| planted fault `pair_drains_crossed` | caught by LVS |

These are from `signoff run signoff/allrail_core.toml` in the same CI run, whose one row simulates
the extracted core with the schematic bias at tt, ss_hot and ff_cold.

The picture `doc/allrail_core_layout.png` is generated by `make layout-png`.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | hand-written SPICE subcircuits, one block a file (bias, input stage, summing chopper, summing circuit, output stage, input chopper, level shifter, phase generator), the core, and the top level with estimated wire loads between the blocks |
| `rtl/` | the chopper control `allrail_chopctl` in synthesisable SystemVerilog |
| `flow/` | the OpenROAD design of `allrail_chopctl` (configuration, constraints, pin placement, the post-tree repair hook) and `flow.py`, which runs the stock flow into `build/flow/` and prints its figures |
| `layout/` | the script that draws the core (`allrail_core.py`), its picture (`plot.py`), the finger merge of its extraction (`merge_fingers.py`) and the project's own check of LU.b and the wide-metal spacing (`rules.py`) |
| `bench/` | ngspice benches and their post scripts, the model bench (`model.py` with its decks in `model/`), the RTL testbenches (`rtl/`, run by `rtl.py`) and the mixed-signal bench's wrapper for `d_cosim` (`cosim/`) |
| `allrail/` | gm/ID sweeps (`gmid.py`), the sizing check (`size.py`), the measurements (`measure.py`), the behavioural model (`model.py`) and the datasheet's tables and curves (`datasheet.py`) |
| `signoff/` | the locked limits, the configurations of the amplifier (`allrail.toml`, extracted core) and of the drawn core (`allrail_core.toml`), the crossed corners (`crossing/`) and the chopped transient sigma (`chopped/`) outside CI, and the pending list |
| `tests/` | Python tests, own test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | the datasheet (`datasheet.rst`, with the generated tables and curves in `datasheet/`), design review table, design notes, the level shifter's record, the record of the crossing runs and the picture of the core layout |

## Device stress

At 3.6 V some devices see more than the kit's 3.3 V gate-source rating: the mode buffer, the
start-up pull-up and the mode clamps see the full supply on their gates, every device of the level
shifters' hv side and of the phase generator switches full swing, the chopper switches have the full
supply on their gates when on, and the output devices see it across drain and source on a
full-swing step. Every hv device is at least 0.6 um (NMOS) or 0.5 um (PMOS) long. The stress bench
at ff_cold (run datasheet at f6fba07, extracted core, schematic bias and chopper drive) lists 167
devices, the two power-down clamps among them, and finds 72 above 3.3 V: those of the mode buffer, the mode clamps
and the start-up pull-up (3.6 V gate-source), the mode pull-down (3.6 V drain-source), the level
shifters' and the phase generator's (3.6 V), the input chopper's and the summing chopper's
switches (3.46 V to 3.5 V gate-source), the NMOS input pair (3.47 V drain-source at the bottom of
the input range) and the output devices (3.5 V drain-source on the full-swing step).

## CI time

A whole `.ci/run` on a clean clone of commit 86f7dc6, with an empty HOME, took 1137 s on this
machine's 8 cores: about 20 s to set up and build the core, 867 s for the rows of
`signoff/allrail.toml`, 226 s for its five planted faults and about 25 s for the drawn core's
configuration (1374 s for 5d2f20e on the same machine before this work; 1063 s for cdda3b9). A machine about half as fast
took 2759 s for 92741e4.

The table gives the run time of each bench in that run, summed over its run folders, from the time
signoff wrote each run's command to the end of its log. Each run is one ngspice process on one
thread, so the sum is an upper bound on its CPU time. The rows took 6666 s in all and the planted
faults 1515 s, about 70 minutes on two cores.

| bench | runs | seconds | share |
|---|---|---|---|
| offset | 900 | 2016 | 30% |
| chopoffset | 300 | 1007 | 15% |
| startup | 10 | 781 | 12% |
| cm | 10 | 541 | 8% |
| chopdyn | 20 | 483 | 7% |
| takeover | 10 | 448 | 7% |
| step | 10 | 448 | 7% |
| model | 5 | 323 | 5% |
| gain | 10 | 314 | 5% |
| buffer, flow, psrr, cosim, noise, current, phasegen, stress, levelshift, rtl, rtl_reset | 48 | 305 | 5% |

The benches' operating points now start from the phase generator's straight state, and the
chopped benches' crossed phase converges directly. Measured before and after on the same machine at
two or three corners each, the offset, chopped residual and transient, step, gain and cm benches
took 0.76 of their CPU time (design notes, "Direct operating points and CPU time"), not the half
aimed for, and the whole summed time is about what the review's run implies for this machine
(16,200 CPU-seconds at half the speed). Every mismatch run still pays about 1 s of gmin stepping
from zero. Every transient deck prints `rusage tranpoints` and stays under 3e4 points.

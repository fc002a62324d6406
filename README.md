# Allrail

Allrail is a rail-to-rail input and output operational amplifier, built as hard IP on IHP SG13G2
with sg13_hv devices for a 3.0 to 3.6 V supply and -40 to 125 C. It buffers rail-sense and
reference taps for a housekeeping ADC, so its input may sit anywhere from ground to the supply. Its
unity-gain frequency stays within a ratio of 1.3 over the whole input range, because two
complementary input pairs share one tail current that a comparison transistor steers from the PMOS
pair to the NMOS pair as the common mode rises, and both pairs run near weak inversion, where gm
follows current. A folded-cascode summing circuit adds the four drain currents and holds a floating
class-AB control for the push-pull output, compensated by two Miller capacitors to the cascode
nodes. A static pin selects a fast mode and a low-power mode, which differ by a factor of six in
every core current and keep the same compensation. The structure follows Hogervorst and Huijsing,
"A compact power-efficient 3 V CMOS rail-to-rail input/output operational amplifier for VLSI cell
libraries" (IEEE Journal of Solid-State Circuits, 1994).

```
                 +------------------------------------------------------------+
   fast -------->| allrail_bias                                               |
                 |  beta multiplier on rppd, start-up, mode buffer,           |
                 |  six current lines, vref from replicas of the input pairs  |
                 +---+------+------+------+------+------+------+--------------+
                     | tail | top  | pcas | ncas | abp  | abn  | vref
                 +---v------v------v------v------v------v------v--------------+
                 | allrail_core                                                |
   inp --------->|  allrail_input      allrail_summing        allrail_output   |
   inn --------->|  pmos pair + tail   top sources, cascodes  push-pull        |---> out
                 |  comparison MPC ->  floating class-AB  ->  output devices   |
                 |  nmos pair + tail   bottom mirror          2 x cap_cmim     |
                 |       dn1 dn2 dp1 dp2 ------> gp gn ------>  cfp cfn <-+    |
                 +-------------------------------------------------------------+
```

## Results

RESULTS_TABLE

## Ports

| port | direction | meaning |
|---|---|---|
| inp, inn | in | inputs, 0 V to VDD |
| out | out | output, rated for 10 pF in parallel with 20 kohm to VDD/2 |
| fast | in | VDD-domain mode input: at or above 0.7 VDD selects fast mode, at or below 0.3 VDD or open selects low power |
| vdd, vss | supply | 3.0 V to 3.6 V |

The `fast` pin has a weak pull-down, so an open pin selects low power. Logic at 1.2 V cannot drive it
directly and needs a level shifter to the VDD domain.

## Use

Two commands do all the set-up on a fresh machine and run the work:

```
make results    # simulates the amplifier at tt with the buffer bench and prints the table
make test       # builds the gm/ID tables, runs the Python tests, the size check and signoff on every configuration
```

The test command is `make test`, which `.ci/run` calls. It needs Python 3.11, ngspice, the IHP
SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) and `signoff`, the project's sign-off tool. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | hand-written SPICE subcircuits, one block a file, and the core and top levels with estimated wire loads |
| `bench/` | ngspice benches and their post scripts |
| `allrail/` | gm/ID sweeps (`gmid.py`), the sizing check (`size.py`) and the measurements (`measure.py`) |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | Python tests, own test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | design review table and design notes |

## Device stress

At 3.6 V some devices see more than the kit's 3.3 V gate-source rating: the mode buffer, the
start-up pull-up and the mode clamps see the full supply on their gates, and the output devices see
it across drain and source on a full-swing step. Every device is at least 0.6 um (NMOS) or 0.5 um
(PMOS) long. STRESS_LINE

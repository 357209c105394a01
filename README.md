# POTRA

POTRA is a 1.2 V, 10 mA low-dropout regulator for the core domain of a
microcontroller, on IHP SG13G2. It runs from a 2.7 V to 3.6 V supply, leaks
under 1 uA when disabled and is in regulation within about 16 us after its
enable rises. Its bandgap reference and the reference's three-transistor
start-up are part of the IP, so the wake-up you see in simulation is the whole
circuit's, with no ideal source anywhere inside it.

Every device is an sg13_hv MOS transistor, an npn13G2 bipolar, an rhigh
resistor or a MIM capacitor of the kit. The bandgap core, its OTA and its
start-up are drawn in Magic and simulated from their extracted netlists. The
other blocks are simulated from their schematics with estimated wire loads.

A five-bit trim centres each die on 1.200 V. The microcontroller writes the
code once after its reset into `trim_register`, a small register of
synthesisable logic in the core domain that POTRA supplies, and level
shifters pass it to a selector on a fine string at the bandgap's tap. The
register is the one part built from the kit's thin-oxide standard cells,
because the kit has no 3.3 V standard cells (see [Trim](#trim)).

## Block diagram

```
 EN ──> enable_buffer ──ENI/ENB──> every block (clamps in shutdown)

        ┌──────────────────────── bandgap ────────────────────────┐
        │ bandgap_startup ──kick──> VG <── bandgap_ota <── VP, VN │
        │                           │                             │
        │                           v                             │
        │                      bandgap_core ──> VBG, TAP 0.6 V    │
        │                           └──> bias legs IB1, IB2       │
        └─────────────────────────────────────────────────────────┘

 trim_register (core domain) ──TRIM, TRIMN──> trim_shifter ──SEL, SELN──> selector tree
                                               └──> trim_rearm ──REARM──> reference_filter

 TAP ──> reference_filter (44 MOhm, 61 pF, start buffer) ──> VREF

 VREF ──(-) error_amp ──VEA──> gate_buffer ──GATE──> pass_stage ──┬──> VOUT 1.2 V
 VFB  ──(+)                                                       │    100 nF
   ^                                                              │
   └───────────────── 2:1 rhigh divider, feed-forward MIM ────────┘
```

| Cell | Kind | Contents |
|---|---|---|
| `enable_buffer` | xschem | Schmitt input, weak pull-down on EN, supply monitor, ENI and ENB drivers |
| `bandgap_core` | xschem, generated, drawn | PMOS mirror at 4:1, Q1 (32 units) and Q2 (256 units) on a shared lift resistor, R1, M3 into R2 and Q3 (8 units), string with a 32-segment fine trim string (FS0 to FS31) and a five-level selector tree, bias legs |
| `bandgap_ota` | xschem, drawn | five-transistor OTA, NMOS inputs, two tail units, slew balance MIM on VP |
| `bandgap_startup` | xschem, drawn | M5 lifts node X from ENI, M4 kicks VG low down to the bound of a replica diode (M8), M12 on NB and M6 on VBG release the kick |
| `reference_filter` | xschem, generated | 60 Hz rhigh and MIM low-pass from the tap to VREF, a start buffer that charges it at wake, a timer that hands over, re-armed by REARM, and a hold that keeps the bypass open while a restarted buffer disturbs the tap |
| `trim_shifter` | xschem, generated | five cross-coupled level shifters from the register's VOUT levels to VIN, preset to code 16 by ENB with the inputs cut off by ENI, holding with both inputs low |
| `trim_rearm` | xschem, generated | sees a register output that disagrees with its shifter and fires a one-shot (REARM) that re-arms the filter's bypass |
| `error_amp` | xschem | PMOS-input folded cascode, gain resistor to a pass replica, soft-start input with a delayed release |
| `gate_buffer` | xschem | PMOS source follower with a slew boost on its pull-up |
| `pass_stage` | xschem | pass device, 2:1 divider, feed-forward capacitor, gate pull-up |
| `bandgap` | SPICE | joins the three bandgap cells (`spice/bandgap.spice`) |
| `potra_trim` | SPICE | trimmed top level `potra_trim VIN VSS EN VOUT TRIM0..4 TRIMN0..4` (`spice/potra.spice`) |
| `potra` | SPICE | top level `potra VIN VSS EN VOUT` at code 16, both trim inputs of every bit low (`spice/potra.spice`) |
| `trim_register` | SystemVerilog | the trim register (`rtl/trim_register.sv`), routed by ORFS and simulated as the kit's standard cells |

`xschem/bandgap_core.sch` is written by `xschem/bandgap_core.py`, because
its 296 bipolar units and 62 selector switches are each an instance of their
own, `xschem/reference_filter.sch` by `xschem/reference_filter.py` for its 30
resistor and 49 capacitor units, and `xschem/trim_shifter.sch` and
`xschem/trim_rearm.sch` by their scripts for their five repeated bits. Edit a
script and run it again rather than editing its schematic.

The reference reaches the error amplifier through a low-pass filter of about
60 Hz, which removes most of the bandgap's noise and keeps supply steps off
VOUT. At wake a buffer charges the filter's 61 pF from the tap through a switch
across the 44 MOhm resistor, because the string alone would take about 40 us.
A timer started by the enable opens the switch 10 to 19 us later and turns
the buffer off about 35 us after the enable, so the buffer draws current only
during the wake. The buffer's offset stays on the filter until it decays with
the filter's time constant of about 3 ms.

At wake the error amplifier follows the lower of VREF and a soft-start ramp
(SS), a capacitor charged by a bias current. SS is held at VSS until about
3 us after the amplifier is biased, so it always ramps from zero after the
reference has settled. The ramp sets the output's charge rate, so the supply
current stays under 80 mA while the output rises. A supply monitor in the
enable buffer holds ENI low while VIN is below about 2 V, so a supply ramp or
a supply dip with EN tied to VIN restarts the reference and the soft-start as
an enable edge does.

## Pins

| Pin | Range | Description |
|---|---|---|
| VIN | 2.7 V to 3.6 V | supply, also the enable's logic level |
| VSS | 0 V | ground and substrate |
| EN | 0 V or VIN | high enables; Schmitt input, weak pull-down |
| VOUT | 1.2 V, 0 to 10 mA | needs 100 nF with at most 20 mohm ESR |
| TRIM0..TRIM4 | 0 V or VOUT | trim code from the register (`code`), bit 0 the smallest step (`potra_trim` only) |
| TRIMN0..TRIMN4 | 0 V or VOUT | its complement (`code_n`) |

`potra` ties both trim inputs of every bit low, so it runs at code 16, the
code that every start presets.

## Trim

The string's tap is replaced by a fine string of 32 equal segments, 1.5
string units in all, whose nodes FS0 to FS31 a binary tree of sg13_hv
switches selects onto the reference filter. One code moves VREF by 1.04 mV and
VOUT by 2.08 mV, and code 16 gives 1.205 V at 5 mA, 3.3 V and 27 C at tt.
The tree feeds only the filter and the error amplifier's gate, so it carries
no DC current.

The register's outputs reach the tree through `trim_shifter`. While EN is
low, and on a supply ramp until the supply monitor releases, ENB presets the
shifters to code 16 and ENI cuts off their inputs, so every start begins at
code 16 whatever the register holds. With both inputs of a bit low, as when
the core domain is off, a shifter holds its state. When a written code flips
a shifter, `trim_rearm` empties the filter's timer, and the start buffer
carries VREF to the new tap within microseconds instead of the filter's
milliseconds. A buffer that restarts after its handover lifts the tap by up
to 0.1 V through its input's gate, so the filter keeps its bypass open for
about 6 us after such a restart, until the string has pulled the tap back,
and only then joins VREF to the buffer.

The register (`rtl/trim_register.sv`) belongs to the core domain that POTRA
supplies and is powered from VOUT:

| Port | Direction | Description |
|---|---|---|
| clk | in | bus clock, up to 50 MHz |
| rst_n | in | asynchronous reset, low until VOUT is in regulation |
| we, wdata[7:0] | in | write strobe and data, sampled on the rising clock edge |
| rdata[7:0] | out | {locked, armed, 1'b0, code[4:0]} |
| code[4:0], code_n[4:0] | out | to TRIM and TRIMN |

After reset the code is 16, unlocked and disarmed. A write of the key 8'hA5
arms the register, and a write of any other value leaves it disarmed. While
armed, the next write loads wdata[4:0] and locks the register, whatever its
upper bits, so a repeated key locks code 5 until the next reset. Once
locked, no write changes the code until the next reset. After its own reset a microcontroller writes
8'hA5 and then the die's code, and reads rdata back to check that bit 7 is
set and that the code is the one written.

At 10 mA a written code reaches VOUT within the `trim_settle` time of the
results table while the start buffer still runs after a wake, and within the
`trim_late_settle` time once it has handed over. At no load a downward code settles only as the divider's
2.8 uA discharges the output capacitor, so 20 mV takes about 0.7 ms
(100 nF times 20 mV over 2.8 uA). The code for a die is found at
test at 27 C and 3.3 V: it moves the centre of VOUT's span over 0 to 10 mA at
code 16 nearest to 1.200 V, in steps of 2.08 mV.

The register's standard cells are the kit's thin-oxide 1.2 V devices, the one
exception to the sg13_hv and npn13G2 rule, because the kit has no 3.3 V
standard cells. They lie in the core domain, not in the hard macro, which
keeps sg13_hv and npn13G2 only.

The trim search's verifying run sweeps the trimmed output over 0 to 10 mA at
the corner's supply and at -40 C, 27 C and 85 C, and the trimmed rows take
the lowest and highest of the three sweeps. The 30-sample record of the
trimmed output is `doc/trim.rst`, written by `make trim-mismatch` on commit
b32ae17 (about an hour on 8 cores), whose sweep ran at the corner's own
temperature only and has not been rerun since. Of its 90
samples, 80 gave figures, and every one of them lies within 1.200 V ± 25 mV
over 0 to 10 mA at its corner's supply and temperature (1.1850 V to
1.2174 V, codes 6 to 17). Ten samples gave none: nine stopped with "timestep
too small" in an operating-point transient (1 at tt, 5 at ss_cold, 3 at
ff_hot), and in one at ff_hot the fine string moved by 17 mV between the
search's two runs, which the search refuses. Its worst verifying run read
12 mV off the prediction (ss_cold), so the check that the record prints
still carries the operating-point offsets of the design notes. Since then
the search and its check read their points without the node shunts' bias
(design notes, "Node shunts in the dc points"), and the record has not been
written again.

`make logic` runs the register's self-checking testbench around a reference
model of the protocol and its reset test in Icarus. `make flow` routes it with
the kit's stock ORFS flow at 50 MHz, timed at the slow and fast corners with a
5% derate, into `build/flow`. `build/trim_register.spice` is written from the
routed netlist by `potra/gate_netlist.py` on the kit's standard-cell
subcircuits, and the trim bench runs it on VOUT in the whole circuit.

## Results

The figures come from `.ci/run` (`make test`) on a clean clone of commit
aea79d8 with an empty HOME, which ran `signoff run` on `signoff/potra.toml`.
In every row of `signoff/potra.toml` the bandgap core, its OTA and its
start-up are simulated from their extracted layouts, and the other blocks
from their schematics (the sign-off calls such a figure "met on the
schematic" because not every block is drawn). The typical corner is tt at
3.3 V and 27 C. The worst column is the worst of tt, ss_cold (2.7 V, -40 C)
and ff_hot (3.6 V, 85 C) over the row's conditions. A mismatch row gives the
mean less or plus three sigma of 30 samples unless it says otherwise. Every
dc point that follows an operating-point transient is read with the node
shunts a thousand times weaker than in the transient, because the 1 Tohm
shunts would hold VREF up to 3.9 mV below the tap (design notes, "Node
shunts in the dc points"). The bandgap loop's margin and the output noise
come from an operating point that Newton's method converges, because at the
transient's end state both read wrong (design notes, "Bandgap loop at the
transient's end state").

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| regulation_typical | 1.14 V to 1.26 V | 1.198 V | | met |
| regulation | 1.14 V to 1.26 V | 1.198 V | 1.205 V (ff_hot) | met |
| vout_low | at least 1.14 V | 1.197 V to 1.202 V | 1.197 V (tt, -40 C, 2.7 V) | met |
| vout_high | at most 1.26 V | 1.216 V to 1.228 V | 1.230 V (ff_hot, 85 C, 2.7 V) | met |
| vout_low_mismatch | at least 1.14 V | | 1.184 V (ss_cold, 2.7 V), lowest sample 1.191 V; ff_hot 3.6 V sample 8 not measured | not measured (1) |
| vout_high_mismatch | at most 1.26 V | | 1.246 V (ff_hot), highest sample 1.245 V; ff_hot 3.6 V sample 8 not measured | not measured (1) |
| wake_time | at most 50 us | 10.0 us | 15.8 us (ss_cold) | met |
| wake_time_mismatch | at most 50 us | 10.0 us | 10.8 us (tt, sample 7) | met |
| start_ramp | 1.14 V to 1.26 V | 1.200 V | 1.197 V (ss_cold) to 1.205 V (ff_hot) | met |
| undershoot | at most 60 mV | 22.4 mV | 24.5 mV (ff_hot) | met |
| phase_margin | at least 45 deg | 70 deg (10 mA) | 58 deg (ss_cold, 10 mA) | met |
| bandgap_phase_margin | at least 45 deg | 46 deg | 46 deg (tt) | met |
| psrr_1k | at least 40 dB | 60 dB | 54 dB (ss_cold) | met |
| quiescent_current | at most 80 uA | 72.9 uA | | met |
| shutdown_current | at most 1 uA (ff_hot) | | 0.035 uA | met |
| model_agreement | at most 5 mV | 0.9 mV | 0.9 mV (tt) | met |
| wake_time_10us (stretch) | at most 10 us | 10.04 us | 15.8 us (ss_cold) | missed, four attempts |
| output_noise (stretch) | at most 80 uV | 50 uV | 55 uV (ff_hot) | met |
| wake_peak | at most 1.26 V | 1.201 V | 1.208 V (ff_hot) | met |
| rewake_peak | at most 1.26 V | 1.222 V | 1.231 V (ff_hot) | met |
| kick_release | -100 mV to 100 mV | 10.7 mV | 10.7 mV (tt) | met |
| enable_ramp | no restart | 0 | 0 | met |
| kick_dip | at least -300 mV | -114 mV | -126 mV (ff_hot) | met |
| wake_inrush | at most 80 mA | 40 mA | 73 mA (ff_hot) | met |
| vref_peak | at most 0.66 V | 0.607 V | 0.614 V (ff_hot) | met |
| kick_count | exactly 1 | 1 | 1 | met |
| supply_ramp_peak | at most 1.26 V | 1.222 V (1 ms) | 1.231 V (ff_hot, 1 ms) | met |
| supply_ramp_end | 1.14 V to 1.26 V | 1.222 V (1 ms) | 1.230 V (ff_hot, 1 ms) | met |
| supply_dip_peak | at most 1.26 V | 1.201 V | 1.208 V (ff_hot) | met |
| supply_dip_end | 1.14 V to 1.26 V | 1.198 V | 1.205 V (ff_hot) | met |
| line_step_high | at most 1.26 V | 1.221 V (0 mA) | 1.230 V (ff_hot, 0 mA) | met |
| line_step_low | at least 1.14 V | 1.196 V (10 mA) | 1.192 V (ss_cold, 10 mA) | met |
| psrr_10k | at least 30 dB | 60 dB | 54 dB (ss_cold) | met |
| psrr_100k | at least 30 dB | 57 dB | 50 dB (ss_cold) | met |
| model_regulation | 1.14 V to 1.26 V | 1.201 V | 1.198 V (ss_cold) to 1.207 V (ff_hot) | met |
| shifter_preset | code 16 | 16 | 16 | met |
| shifter_write | code 9 | 9 | 9 | met |
| shifter_hold | code 9 | 9 | 9 | met |
| shifter_reset | code 16 | 16 | 16 | met |
| shifter_rewake | code 22 | 22 | 22 | met |
| shifter_current | at most 10 nA | 0.19 nA | 0.82 nA (ff_hot) | met |
| shifter_ramp_preset | code 16 | 16 | 16 | met |
| register_write | code 9 | 9 | 9 | met |
| register_lock | code 9 | 9 | 9 | met |
| trim_settle | at most 20 us | 5.0 us (code 0) | 6.8 us (ss_cold, code 31) | met |
| trim_low_step | at least 0.8 of a step | 0.94 | 0.94 (tt, code 0) | met |
| trim_high_step | at least 0.8 of a step | 1.04 | 1.01 (ss_cold, code 31) | met |
| trim_glitch (stretch) | at most 5 mV | 0.2 mV (code 31) | 0.3 mV (ff_hot, code 31) | met |
| trim_late_high | at most 1.26 V | 1.233 V (code 31) | 1.240 V (ff_hot, code 31, settled) | met |
| trim_late_low | at least 1.14 V | 1.198 V | 1.195 V (ss_cold, code 15, settled) | met |
| trim_late_settle | at most 20 us | 9.1 us (code 31) | 10.5 us (ss_cold, code 31) | met |
| trim_late_glitch (stretch) | at most 5 mV | 0.3 mV | 0.6 mV (ss_cold, code 15, settled) | met |
| trimmed_low | at least 1.175 V | 1.187 V | 1.185 V (ss_cold) | met |
| trimmed_high | at most 1.225 V | 1.217 V | 1.218 V (ss_cold) | met |
| trimmed_low_mismatch | at least 1.175 V, 10 samples | | 1.184 V (tt, sample 6); sample 2 not measured | not measured (1) |
| trimmed_high_mismatch | at most 1.225 V, 10 samples | | 1.218 V (tt, sample 4); sample 2 not measured | not measured (1) |
| logic_failures | 0 | 0 | | met |
| logic_reset_unknowns | 0 | 0 | | met |
| setup_slack_slow | at least 0 ns | 14.95 ns | | met |
| setup_slack_fast | at least 0 ns | 15.50 ns | | met |
| hold_slack_slow | at least 0 ns | 0.391 ns | | met |
| hold_slack_fast | at least 0 ns | 0.105 ns | | met |
| route_violations | 0 | 0 | | met |

The rows from wake_peak on are the project's own: the first six, the start
and supply rows and the trim_late rows come from the design review, the two
PSRR rows from the reference filter's aim, and model_regulation is the
model's own output.

(1) Not measured: in the run of commit aea79d8 ngspice stopped with
"timestep too small" in two operating-point transients, both with the 1 Tohm
node shunts that those transients keep: dc sample 8 at ff_hot and 3.6 V, and
the trim check's 85 C sweep in trim sample 2 at tt. The figures given are of
the other 179 dc samples and the other 9 trim samples. The cause is not
found (design notes, "Third sign-off run with the trimmed core"), and
`signoff/pending` lists these rows. The run ended SIGNOFF OPEN for
`signoff/potra.toml` and SIGNOFF PASS for the configurations of the three
drawn cells, and the whole `.ci/run` exited 0 after 55 minutes on 8 cores
with nothing else running, about twice the 30 minutes that CI aims at: the
dc bench's 198 runs, each over a minute of CPU in its operating-point
transient, are the largest part. All the other rows were met. After that run
only this README, the datasheet's table and plots, the reasons in
`signoff/pending`, the datasheet generator's handling of pending rows
(`potra/characteristics.py` with its tests) and one comment in
`benches/trim_late.sp` were written. The unit tests of
commit eeb99c1 then passed in a clean clone with an empty HOME (`make
netlists layout`, then `make unit`), and the sign-off was not run again. On a 0.9 V supply step in 1 us the output
moves by at most 2.1 mV up and 4.5 mV down (ss_cold, 10 mA, run of commit
d4b2fa2). The drawn cells' own configurations judge one row each, with that
cell extracted and the others from their schematics, and each also passes
the kit's DRC and LVS. In the same run:

| Configuration | Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|---|
| `bandgap_core` | vref, -40 C to 85 C at 5 mA | 0.585 V to 0.615 V | 0.607 V | 0.609 V (ss_cold, 85 C) | met |
| `bandgap_ota` | bandgap_phase_margin | at least 45 deg | 50 deg | 50 deg (tt) | met |
| `bandgap_startup` | reference_wake | at most 10 us | 4.2 us | 7.2 us (ss_cold) | met |

The `bandgap_ota` configuration simulates the core from its schematic, so
its margin lies about 4 deg above the 46 deg of `signoff/potra.toml`, where
the core is extracted.

The four planted faults are caught in the run of commit aea79d8: the
start-up lift's gate tied to VIN fails `wake_time`, the divider's tap moved
up by one unit fails `model_regulation`, a register that lets a write
after locking change the code fails `logic_failures`, and in the core's own
configuration a dropped via under one Q1 unit fails its LVS. The output's sigma under
mismatch is 5.8 mV at ff_hot in 300 samples on the schematic of commit
19b482e, before the reference filter, and its split by device group is in
`doc/mismatch.rst`. Every item that is not met or not built yet is listed in
`signoff/pending`, which `make signoff` prints first.

![Wake-up at tt into 120 ohm](doc/wake_tt.png)

`doc/wake_tt.png` is written by `potra/plot.py` from the typical wake-up run
that `make wake` made in the CI run of commit d4b2fa2, and shows the first
15 us. Its VREF trace is the string tap, before the filter.

## Layout

The bandgap core, its OTA and its start-up are drawn in Magic, each by a
script in `layout/` that places the kit's devices and draws their wires.
`make layout` builds them into `build/layout/`, and `make rules` runs the
project's own checks of LU.b (N+ outside a well within 20 um of a substrate
tie) and of the wide-metal spacing rules on each of them.

| Array | Matching |
|---|---|
| Q1 (32 units) and Q2 (256 units) | two-dimensional common centroid in an 18 by 16 grid, with a ring of dummy units, Q3 beside it |
| core mirror, nine 8u/8u legs | one row, M1's four legs centred on M2, end dummies |
| R1 and R2 | one array, R1's five segments between R2's pairs, shared centroid, end dummies |
| string, 43 units | one row with end dummies, the trim pieces RTA and RTB in the columns of units 27 and 28 |
| fine string, 32 segments | a second row inside the string's ring, on the same pitch, end dummies |
| selector tree, 62 switches | five rows above the string |
| OTA input pair | A B B A over B A A B, end dummies |
| OTA loads | A B B A, end dummies |

![Drawn bandgap core](doc/bandgap_core.png)

`doc/bandgap_core.png` is written by `layout/plot_layout.py` from the built
GDS (`make layout-plot`). The core is 307 um by 223 um. The same target writes
`doc/bandgap_ota.png` and `doc/bandgap_startup.png`:

![Drawn bandgap OTA](doc/bandgap_ota.png)

![Drawn start-up](doc/bandgap_startup.png)

The sign-off's extraction gives each npn13G2 only its size, so the kit's
self-heating comes back on, and the dc bench at ff_hot stops on it.
`layout/pex_selft.py` sets `selft=0` on the extracted core, as the schematic
does, and leaves out the 104 dummy npn units whose four terminals are all on
VSS, which the schematic does not have and LVS ignores (design notes,
"Shorted dummy npn units"). Magic also writes the body of each of the 98
rhigh resistors as a net that no device touches, with only its capacitance
on it; the script gives half of each body's capacitance to each terminal of
its resistor, read from Magic's `.ext` records, because left floating these
nets stopped long transients as the core started (design notes, "Floating
resistor bodies"). The core is signed off on that netlist.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem, Magic,
Netgen, Python 3 with the packages of `requirements.txt` (KLayout's module
among them), and `signoff`, the sign-off command that judges every row of the
specification. Only a run that ends in SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the pending list.

Run the typical wake-up, which prints its figures and writes
`build/wake_tt.png` with EN, VREF, VOUT and the pass gate over the first
15 us:

    make wake

Run the tests, which build every netlist and layout from source, run the
measurement and rule tests, the own layout rules, and then `signoff run` on
`signoff/potra.toml` and on the configuration of each drawn cell:

    make test

`.ci/run` installs what the tests need, runs `make wake` as a new user would
and then calls `make test`.

Draw the datasheet's plots and its table of characteristics from the last
`make signoff` run:

    make datasheet

`doc/datasheet.rst` is the user guide of POTRA. Its plots in
`doc/datasheet/` and its table `doc/characteristics.inc` are written by
`potra/datasheet.py` and `potra/characteristics.py` from the run tables of
one sign-off run, which the table names.

## Model

`potra/model.py` explains the output voltage and the output noise from the
blocks. Its parameters come from four block benches (`benches/model_*.sp`)
that the model bench simulates at each corner, each block loaded by its next
stage: the bandgap and its reference filter with the error amplifier and
gate buffer on VREF and its bias legs, so VREF and its noise are taken at the
filter's output, the error amplifier with the gate buffer and the pass gate as its
load, the divider with the amplifier's input on its tap, and the pass device
into the output network. The output at a load is

    VOUT = (VREF + Vos + (VEA - Vbal) / A) / beta

where Vos and Vbal are the input and output at which the amplifier's output
meets its replica, A is the gain fitted over the outputs that 0 to 10 mA
need, VEA is the amplifier output that holds the pass gate at its level for
the load, and beta is the divider's ratio. The output noise density is the
power sum of the reference's, the amplifier's and the divider tap's
densities, each times the closed-loop transfer T / (1 + T) / beta, with the
loop gain T taken from the blocks' AC responses.

The trim enters through VREF alone, since the selector carries no current:

    VREF(k) = VREF(16) + FS(k) - FS(16)

with the fine-string nodes FS0 to FS31 read in the bandgap bench at code 16.
The model prints the code whose output at 5 mA lies nearest 1.200 V at its
corner (`model.trim_code`), the output at 10 mA with that code
(`model.trimmed_v`) and the mean step (`model.trim_step_mv`).

The model bench (`python3 -m potra.model_bench`, bench `model`) then
simulates the whole circuit at 10 mA at the same corner and prints the
difference (`model.error_mv`, row `model_agreement`), the model's output
(`model.vout_v`, own row `model_regulation`) and both noise figures.
`python3 -m potra.model_bench --tables DIR` recomputes the figures from the
tables of an earlier run.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | hand-written upper levels |
| `rtl/` | the trim register's SystemVerilog |
| `flow/` | the ORFS configuration, constraints and run script of the trim register |
| `layout/` | Magic scripts of the drawn cells, the GDS fix for rhigh, the extraction's self-heating setting and the layout picture |
| `benches/` | ngspice decks, one for each bench of the sign-off, the model's block benches (`model_*.sp`), the trim search's decks and the register's Icarus testbenches |
| `potra/` | measurements that turn bench tables into figures, the trim search, the flow's report reader and gate-level netlister, the mismatch split, the own layout rules, the wake plot and the datasheet plots |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `corners/` | the configuration of the crossings, run outside CI |
| `tests/` | tests of the measurements, review cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots, design review, design notes, mismatch and model records, crossings, attempts at missed rows |

These targets run outside CI, because they take longer:

| Target | What it runs | Record |
|---|---|---|
| `make mismatch-split` | dc at ff_hot and 3.6 V, 100 samples with one device group varying at a time | `doc/mismatch.rst` |
| `make crossings` | wake, dc, loop at 10 mA and bandgap loop at six crossings of the ranges | `doc/crossings.rst` |
| `make model-mismatch` | the model bench at tt with 30 mismatch samples, and dc at tt and 3.3 V with 300 | `doc/model_mismatch.inc` and the two `doc/mismatch_vout_*.txt` |
| `make model-noise` | the model bench at the three corners | `doc/model_noise.inc` |
| `make trim-mismatch` | the trim search with 30 mismatch samples at each corner | `doc/trim.rst` |
| `make case-lift` | the review case of the lift resistors at 85 C (`tests/cases/lift_mismatch.sp`) | `doc/design_review.rst`, row 11 |

# Word-Line Driver Macro

A multi-level word-line driver for one row of a floating-gate compute-in-memory
array on SKY130. A 1.8 V two-bit mode word and a strobe place the word line
(WL) at +4.5 V for weight writing, +2.5 V for the convolution read, -4.5 V for
weight erase, or at high-voltage ground (HVGND), into a row of 2 pF. Every
level passes through one structure: a PMOS Wilson mirror level shifter for the
positive domain, an NMOS Wilson mirror level shifter with VMID cascodes for the
negative one, and a six-device output stage. The mode is set slowly, by a
bank-level rail selector that pre-processes the shared rails VTOP, VBOT and
VISO while every row is held at HVGND. The state is fast, because within a
mode a row only toggles between HVGND and one rail. All high-voltage devices
are g5v0d10v5 (5.5 V gate-source, 10.5 V drain-source).

```
  mode[1:0] clk rst_n                          strobe
        |                                         |
  +-----v------+  enables, parks (1.8 V)   +------v-----------------------------+
  | sequencer  |-------------------------->| driver (one row)                   |
  | (SV)       |                           |  shifter_pos --QP--+               |
  +-----+------+                           |                    +-> output_stage --> WL --> row
        | rail selects (1.8 V)             |  shifter_neg --QN--+      ^  ^  ^         16 cells
  +-----v------------------------------+   +---------------------------|--|--|------+ 2 kOhm, 2 pF
  | rail_select (bank)                 |                               |  |  |
  |  4 shifter_pos, 3 shifter_neg,     |--- VTOP  VBOT  VISO ----------+--+--+
  |  rail_switch, VHI selector         |
  +------------------------------------+   protect_bias (bank) --- VMID --> shifter_neg, rail_switch
```

## 1. Results

The table below is taken from one whole `signoff run signoff/wordline.toml`,
made by `.ci/run` in a clean clone of commit b3fd0c1 (verdict SIGNOFF OPEN,
13 minutes on 8 cores). Every figure comes from transistor schematics with
estimated wire loads, because no block is drawn yet, and each is the worst of
the corners tt, ss_cold, ss_hot and ff_hot unless the row names one corner. A
row that misses, and every part not built yet, stands in `signoff/pending`.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| function_typ, function | 0 errors | 0 errors | every corner | met |
| delay_write | 40 ns | 12.35 ns | ss_hot | met |
| delay_read | 40 ns | 14.18 ns | ss_hot | met |
| delay_erase | 40 ns | 12.55 ns | ss_hot | met |
| edge_write | 25 ns | 9.64 ns | ss_hot | met |
| edge_read | 25 ns | 11.07 ns | ss_hot | met |
| edge_erase | 25 ns | 9.72 ns | ss_hot | met |
| read_level | 10 mV | 0.001 mV | ff_hot | met |
| delay_mismatch | 40 ns | 11.75 ns | tt, 30 samples | met |
| delay_3sigma (stretch) | 50 ns | 11.76 ns | tt, 30 samples | met |
| gate_stress | 5.5 V | 5.19 V (MNWI) | ff_hot | met |
| drain_stress | 10.5 V | 7.95 V (VISO NMOS stack) | ff_hot | met |
| static_power | 50 nW | 6.72 nW | tt, 27 C | met |
| static_power_hot (stretch) | 200 nW | 14.48 nW | tt, 85 C | met |
| bias_current | 2 uA | 1.00 uA | tt | met |
| write_power | 100 uW | 47.43 uW | tt | met |
| startup | 0.5 V | 0.038 V | ss_hot | met |
| vrd_first (project row) | 0.5 V | 0.089 V | tt | met |
| sequencer_bench | 0 failures | 0 | Icarus | met |
| sequencer_reset | 0 unknown outputs | 0 | Icarus | met |
| flow_setup | 0 ns minimum | 10.95 ns | slow and fast, 5 % derate | met |
| flow_hold | 0 ns minimum | 0.140 ns | slow and fast, 5 % derate | met |
| flow_violations | 0 | 0 | routed | met |
| model_delay | 15 % | not measured | | pending, the model is not built |

Both planted faults (sequencer_early_park in the logic, vtop_gates_on_vpp in
the bank circuit) were caught in that run. The stress figures are taken over
the function and startup transients, and gate-source is measured to the
physical source of each device. `doc/function_tt.png` shows WL at the far end of the
row with the bank rails through every mode change, plotted by
scripts/plot_function.py from the function bench at tt of that run (`make sim`
writes it again).

## 2. Layout

One driver row (shifter_pos, shifter_neg and output_stage) is drawn by
`layout/driver.tcl` from the kit's device generators and measures 142.50 by
109.67 um (15,628 um2). The negative domain sits in one deep n-well at VPP,
which holds the VNN p-well of shifter_neg and the VBOT p-well of MNE and MNWI,
each with its own tap ring. Both mirrors are drawn as unit fingers between
dummies, and the input and latch pairs as common-centroid fingers. Every
bench that holds the driver simulates it from its extracted netlist. The
bank parts (rail_select, rail_switch and protect_bias) are not drawn and stay
schematics. `doc/driver_layout.png` shows the layout, plotted by
`scripts/plot_layout.py` from the GDS that `make layout` writes.

![Driver layout](doc/driver_layout.png)

## 3. Operation

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.8 V (1.62 to 1.98 V) | logic and input gates |
| VPP | supply | +4.5 V +/-5 % | write rail, deep n-well |
| VRD | supply | +2.5 V +/-5 % | read rail |
| VNN | supply | -4.5 V +/-5 % | erase rail |
| HVGND | supply | 0 V | the one ground, substrate |
| mode[1:0] | input | 1.8 V | 00 idle, 01 write, 10 read, 11 erase |
| strobe | input | 1.8 V | 1 = work level, 0 = HVGND, not clocked |
| clk, rst_n | input | 1.8 V | sequencer clock (50 MHz nominal), reset low |
| ready | output | 1.8 V | the requested mode is in force |
| WL | output | -4.725 to +4.725 V | word line |

A mode change always passes through HVGND, with every bank rail moved break
before make, and takes about 2 us. A request that arrives during a change is
taken when the change ends, and ready is only raised for the mode that is then
requested, so the user must see ready fall after changing the mode. The strobe
must be low when a new mode is enabled.

VDD must come up first and go down last. rst_n must be low, with the clock
running, for at least one mode-change time (2 us at 50 MHz) before any high
rail starts to ramp, and until every rail is up. The high rails may then arrive
and leave in any order. Without VDD the shifters have no input and the macro
is outside its supported sequence.

## 4. Building and testing

The project needs these tools on the machine: `signoff`, the project's
sign-off command (only a last line of SIGNOFF PASS is signed off, and SIGNOFF
OPEN means every failure stands on the pending list), ngspice 45 with its
d_cosim model for Icarus, Icarus Verilog, Yosys with read_slang, OpenROAD with
ORFS in `$FLOW_HOME`, Python 3, and the sky130A PDK under `$PDK_ROOT`. Two commands set up and use a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | the whole macro through every mode change at typical, prints WL at each step and writes `doc/function_tt.png` |
| `make test` | the product's own tests (pytest), then draws the driver and runs `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Python packages in `requirements.txt` and any missing
Debian packages, then calls `make test`. Two more targets are run by hand and
are not part of CI, as given in the table below.

| Command | What it does |
|---|---|
| `make layout` | draws the driver with Magic into `build/layout/driver.gds` |
| `make crossings` | the block benches and the edges bench at the crossings of the specification's ranges, outside CI, and writes `doc/crossings.rst` |

## 5. Contents

| Path | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a file: the leaves shifter_pos, shifter_neg, output_stage, rail_switch, protect_bias, and the parents driver, rail_select, wordline |
| `layout/driver.tcl` | Magic script that draws the driver from the kit's device generators |
| `rtl/sequencer.sv` | mode sequencer, run in ngspice through d_cosim on Icarus |
| `bench/` | ngspice testbenches, the bench row load and the 63-row bank aggregate |
| `wordline/` | Python measurement code: device stress, pin power, the function bench judge, raw and netlist readers |
| `signoff/` | sign-off configurations of the macro (`wordline.toml`) and of the drawn driver (`driver.toml`), the copied locked limits and the pending list |
| `crossings/` | configuration of the crossing runs, which CI does not run |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tb/` | self-checking testbench and reset test of the sequencer |
| `flow/` | OpenROAD (ORFS) settings and constraints of the sequencer |
| `scripts/` | sequencer bench and flow scripts, the crossing table and the plots of the function run and the layout |
| `doc/` | design review record, design notes, the crossing table, the function plot and the layout picture |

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
are g5v0d10v5 (5.5 V gate-source, 10.5 V drain-source). The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the pins, modes, timing,
electrical table, curves, rails and design choices.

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

The table below is taken from one whole run of `.ci/run` in a clean clone of
commit 0a1a45e (verdicts SIGNOFF PASS for `signoff/driver.toml` and SIGNOFF
OPEN for `signoff/wordline.toml`, 49 minutes on 8 cores, 77 unit tests
passed). The driver is simulated from its extracted layout in every macro
bench (source "extracted"). The shifter benches and the bank parts are
transistor schematics with junction areas (source "schematic"). Each figure is
the worst of the corners tt, ss_cold, ss_hot and ff_hot unless the row names
one corner. Only a last line of SIGNOFF PASS is signed off, and every row that
misses stands in `signoff/pending` with its reason.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_typ, function | 0 errors | 0 errors | every corner | extracted | met |
| delay_write | 40 ns | 21.64 ns | ss_cold | extracted | met |
| delay_read | 40 ns | 21.67 ns | ss_hot | extracted | met |
| delay_erase | 40 ns | 24.69 ns | ss_hot | extracted | met |
| edge_write | 25 ns | 9.58 ns | ss_hot | extracted | met |
| edge_read | 25 ns | 11.05 ns | ss_hot | extracted | met |
| edge_erase | 25 ns | 9.99 ns | ss_hot | extracted | met |
| read_level | 10 mV | 0.002 mV | ff_hot | extracted | met |
| delay_mismatch | 40 ns | 18.65 ns | tt, 30 samples | extracted | met |
| delay_3sigma (stretch) | 50 ns | 18.77 ns | tt, 30 samples | extracted | met |
| gate_stress | 5.5 V | 5.078 V (xmlx of shifter_neg) | ff_hot | extracted | met |
| drain_stress | 10.5 V | 8.065 V (VISO NMOS stack) | ff_hot | extracted | met |
| static_power | 50 nW | 11.94 nW | tt, 27 C | extracted | met |
| static_power_hot (stretch) | 200 nW | 22.57 nW | tt, 85 C | extracted | met |
| bias_current | 2 uA | 1.00 uA | tt | schematic | met |
| write_power | 100 uW | 61.97 uW | tt | extracted | met |
| startup | 0.5 V | 0.062 V | ss_cold | extracted | met |
| model_delay | 15 % | not measured | | | pending, the model is not built |
| sequencer_bench | 0 failures | 0 | Icarus | RTL | met |
| sequencer_reset | 0 unknown outputs | 0 | Icarus | RTL | met |
| flow_setup | 0 ns minimum | 10.95 ns | slow and fast, 5 % derate | routed | met |
| flow_hold | 0 ns minimum | 0.140 ns | slow and fast, 5 % derate | routed | met |
| flow_violations | 0 | 0 | routed | routed | met |
| driver_delay (`driver.toml`) | 40 ns | 24.81 ns | ss_hot | extracted, driver alone | met |

The project's own rows are given in the table below, from the same run.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| vrd_first | 0.5 V | 0.089 V | tt | schematic | met |
| startup_current | 10 mA | 1.36 mA | ss_cold | extracted | met |
| junction_bias | 0.3 V | 0.989 V (VHI selector, xhi_vpp) | ss_cold | extracted | missed, pending |
| shifter_pos_delay | 8 ns | 2.71 ns | ss_cold | schematic | met |
| shifter_pos_delay_mismatch | 8 ns | 1.88 ns | tt, 30 samples | schematic | met |
| shifter_pos_static | 5 nW | 0.32 nW | tt | schematic | met |
| shifter_pos_ramp | 0.5 V | 0.331 V | ss_cold | schematic | met |
| shifter_pos_ramp_parked | 0.5 V | 0.554 V | ss_cold | schematic | missed, pending |
| shifter_neg_delay | 8 ns | 4.50 ns | ss_hot | schematic | met |
| shifter_neg_delay_mismatch | 8 ns | 3.16 ns | tt, 30 samples | schematic | met |
| shifter_neg_static | 5 nW | 3.01 nW | tt | schematic | met |
| shifter_neg_ramp | 0.5 V | 0.254 V | ss_cold | schematic | met |

The drawn driver passed DRC in the kit's KLayout deck and in Magic's rules,
LVS (50 devices and 14 ports) and extraction (1126 fF of wiring). Three of the
four planted faults were caught: pwells_merged (layout, by lvs),
sequencer_early_park (logic, by sequencer_bench) and vtop_gates_on_vpp_current
(bank circuit, by startup_current at 90 to 134 mA). The entry
vtop_gates_on_vpp, the same slip aimed at the row startup, was not caught and
stands in the pending list (design notes, 5.3). VISO peaks at 4.896 V and
-4.880 V at ff_hot, so MNWI keeps 0.6 V of gate-source margin, and the rails
together peak at 136 mA in the function bench at tt. The stress figures are
taken over the function and startup transients, with gate-source measured to
the physical source of each device.

The block benches and the edges bench were also run at seven crossings of the
specification's ranges by `make crossings` on commit 7ac724b, whose circuits
are those of this run. `doc/crossings.rst` holds the table. Every figure met
its limit at every crossing except shifter_pos_ramp_parked at ss_cold_rclow
(0.535 V) and fs_cold_vmin (0.580 V). `doc/function_tt.png` shows WL at the
far end of the row with the bank rails through all twelve mode changes and
the reset cases, plotted by scripts/plot_function.py from the function bench
at tt of this run.

## 2. Layout

One driver row (shifter_pos, shifter_neg and output_stage) is drawn by
`layout/driver.tcl` from the kit's device generators and measures 142.50 by
110.67 um (15,770 um2). The negative domain sits in one deep n-well at VPP,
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
| `make sequence` | the model bench at tt, then the thousand-operation bit-sliced sequence on the model, and writes `doc/sequence.rst` and `doc/sequence.png` |
| `make sweeps` | delay against row capacitance and rows switching at tt, model beside transistors, and writes `doc/delay_load.png` and `doc/delay_rows.png` |
| `make curves` | the static, edges and stress benches at tt, and writes the datasheet's `doc/static_power.png`, `doc/edges_tt.png` and `doc/stress_margin.png` |
| `make datasheet RUN=...` | after `make test`, writes the datasheet's tables in `doc/tables/` and its curves from that sign-off run, named by RUN |

## 5. Contents

| Path | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a file: the leaves shifter_pos, shifter_neg, output_stage, rail_switch, protect_bias, and the parents driver, rail_select, wordline |
| `layout/driver.tcl` | Magic script that draws the driver from the kit's device generators |
| `rtl/sequencer.sv` | mode sequencer, run in ngspice through d_cosim on Icarus |
| `bench/` | ngspice testbenches, the bench row load and the 63-row bank aggregate |
| `wordline/` | Python measurement code: device and passive stress, pin power, the function bench judge, raw and netlist readers |
| `model/` | Python model of delay, edges, energy, read-level error and read noise, its command bench, the datasheet sweeps and the bit-sliced sequence |
| `signoff/` | sign-off configurations of the macro (`wordline.toml`) and of the drawn driver (`driver.toml`), the copied locked limits and the pending list |
| `crossings/` | configuration of the crossing runs, which CI does not run |
| `sweeps/` | configuration of the datasheet's delay sweeps, which CI does not run |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tb/` | self-checking testbench and reset test of the sequencer |
| `flow/` | OpenROAD (ORFS) settings and constraints of the sequencer |
| `scripts/` | sequencer bench and flow scripts, the crossing and datasheet tables and the plots |
| `doc/` | the datasheet, design review record, design notes, the crossing and sequence tables, and the plots |

# Word-Line Driver Macro

A multi-level word-line driver for one row of a floating-gate compute-in-memory
array on SKY130. A 1.8 V two-bit mode word and a strobe place the word line
(WL) at +4.5 V for weight writing, +2.5 V for the convolution read, -4.5 V for
weight erase, or at high-voltage ground (HVGND), into a row of 2 pF. Every
level passes through one structure: a PMOS Wilson mirror level shifter for the
positive domain, an NMOS Wilson mirror level shifter with VMID cascodes for the
negative one, and an output stage of six switches with holds on its two
floating nodes. The mode is set slowly, by a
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

The results come from one whole run of `.ci/run` in a clean clone of commit
70483ed with an empty HOME (30 minutes on 8 cores; 205 unit tests passed, and
`make full_drc` found no hvdifftap item). `signoff/driver.toml` ended SIGNOFF
OPEN: DRC, LVS, extraction and driver_delay passed, the area goal was met and
the wiring goal missed, and two of three planted faults were caught.
`signoff/wordline.toml` ended SIGNOFF OPEN: 37 of 38 rows and all 8 goals met,
and all four planted faults caught. Only a last line of SIGNOFF PASS is signed
off. Every row with its limit, worst figure, corner and source is in the
datasheet's electrical table (doc/tables/electrical.rst, written by
`make datasheet` from that run). The misses, each in `signoff/pending`, are
given below.

| Item | Limit | Figure | Where | Status |
|---|---|---|---|---|
| junction_bias (project row) | 0.3 V | 0.483 V | ss_cold (0.352 V ss_hot, 0.313 V ff_hot, 0.412 V tt) | missed after three recorded attempts at the last cause, pending |
| goal driver.wiring_fF | 400 fF | 504.25 fF | extraction | missed after three recorded attempts, pending |
| fault dnwell_untied on lvs | caught | not caught | LVS | pending, 'tool:'; dnwell_untied_nets catches it on the row extra_nets |
| bank_bus_straps | metal 5 straps | not built | bank | pending |
| nfet_01v8 gate-source, drain-source | 1.95 V model range | 2.146 V, 2.201 V | ff_hot (2.027 V drain-source at tt) | outside range, pending as devices_1v8_range (design notes, 9.5) |
| pfet_01v8 gate-source, drain-source | 1.95 V model range | 2.253 V, 2.114 V | ff_hot (2.045 V and 1.958 V at tt) | outside range, pending as devices_1v8_range (design notes, 9.5) |
| pfet_01v8_hvt of the kit's standard cells | 1.95 V model range | 2.023 V, 2.028 V | ff_hot, where VDD is 1.98 V | outside range, pending as devices_1v8_range (design notes, 9.5) |

The goals met are the delays (delay_write 13.81, delay_read 15.67,
delay_erase 15.86 ns at ss_hot, delay_mismatch 12.78 ns and delay_3sigma
12.78 ns at tt, against 18 ns), write_power 51.98 uW (52), static_power
5.20 nW (8), gate_stress 4.963 V at ff_hot (5.0) and driver.area_um2
1,552.9 um2 (2,000). Among the rows met: model_delay 11.83 % (ss_hot),
pull_path 1429.8 Ohm (ss_hot), rail_delay 15.85 ns (ss_hot), bank_share
2.92 nW (tt, 85 C), drain_stress 8.03 V (ff_hot). Every MIM capacitor stays
within its 5 V range, the closest at 4.963 V (ff_hot). The planted faults
sequencer_early_park, mpw_third (pull_path 2739.6 Ohm at ss_hot),
vtop_gates_on_vpp (startup 0.706 V at ff_hot), vtop_gates_on_vpp_current,
pwells_merged and dnwell_untied_nets were caught. `doc/function_tt.png`
shows WL at the far end and the bank rails through all twelve mode changes,
plotted by `make datasheet` from that run's function bench at tt.

The crossing table `doc/crossings.rst` comes from `make crossings` on
1557158, with no miss, and the datasheet's delay sweeps from `make sweeps`
on the same commit. The circuits and layout of 1557158 are those of c08ceab,
but its benches still passed the clock to the sequencer through a bridge
with two thresholds, which shortened the mode changes. The bit-sliced
sequence comes from `make sequence` on c08ceab. The circuits of 70483ed are
those of c08ceab, and its layout differs only by the moves of design notes
6.17. The datasheet's mode-change times (0.77 us among idle, write and read,
1.85 us into or out of erase) come from the sign-off run of 70483ed.

## 2. Layout

One driver row (shifter_pos, shifter_neg and output_stage) is drawn by
`layout/driver.tcl` from the kit's device generators as a row of a bank,
116.1 um long at a pitch of 12.0 um (1,552.9 um2 drawn, because the deep
n-well reaches 0.29 um and its ring's n-well 0.69 um into the next row). The
negative domain sits in one deep n-well at VPP, which holds the VBOT p-well of
MNE and MNWI and the VNN p-well of shifter_neg, split by an n-well divider.
The deep n-well, its ring and the tap strips at both row edges continue into
the next row, and the other n-wells end above their devices, each with its own
guard ring. The nets that the rows of a bank share run on metal 3 from edge to
edge at fixed places, strobe enters at the left edge and WL leaves at the
right. Each matched group is drawn on one centroid between end dummies, and no
net runs beside its complement. Three abutted rows pass Magic's full rules and
the kit's KLayout manufacturing deck. Neither deck checks the kit's spacings
to the high-voltage layers in full, so `make test` also runs the kit's full
KLayout deck with its front-end rules on, on the row and on three abutted rows
(`make full_drc`), and fails on any hvdifftap item. In the sign-off run of
.ci/run on 70483ed it found none. Every 1.8 V diffusion and tap lies at least
0.185 um from the thick-oxide implant (the rule is 0.18 um), and every p-tap
and 5 V n-diffusion at least 0.43 um from the 5 V n-well ring of the deep
n-well (design notes, 6.17). A bank of 64 rows still needs metal 5 straps over
the rows for VTOP, VBOT and HVGND, because one metal 3 bus is about 90 Ohm
across the bank, and that item stands in the pending list. Every bench that
holds the driver simulates it from its extracted netlist. The bank parts
(rail_select, rail_switch and protect_bias) are not drawn and stay schematics.
`doc/driver_layout.png` shows the layout, plotted by `scripts/plot_layout.py`
from the GDS that `make layout` writes.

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
ORFS in `$FLOW_HOME`, Magic, Netgen and KLayout (which `signoff` runs for DRC,
LVS and extraction), Python 3, and the sky130A PDK under `$PDK_ROOT`. Two
commands set up and use a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | draws the driver, runs the whole macro through every mode change at typical, prints WL at each step and writes `build/sim/function_tt.png` |
| `make test` | the product's own tests (pytest), then draws the driver, runs the kit's full KLayout deck on it (`make full_drc`) and runs `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Python packages in `requirements.txt` and any missing
Debian packages, prints the open items of `signoff/pending`, then calls
`make test`. The targets in the table below are run by hand and are not part
of CI.

| Command | What it does |
|---|---|
| `make layout` | draws the driver with Magic into `build/layout/driver.gds` |
| `make full_drc` | the kit's full KLayout deck with its front-end rules on the driver and on three abutted rows, failing on any hvdifftap item |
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
| `bench/` | ngspice testbenches, the macro harness that the macro benches share, the bench row load and the 63-row bank aggregate |
| `wordline/` | Python measurement code: device, junction and passive stress, pin power, the function bench judge, the count of extracted nets that the schematic lacks, the figure, raw and netlist readers and the deck replay |
| `model/` | Python model of delay, edges, energy, read-level error and read noise, its command bench, the datasheet sweeps and the bit-sliced sequence |
| `signoff/` | sign-off configurations of the macro (`wordline.toml`) and of the drawn driver (`driver.toml`), the copied locked limits and the pending list |
| `crossings/` | configuration of the crossing runs, which CI does not run |
| `sweeps/` | configuration of the datasheet's delay sweeps, which CI does not run |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tb/` | self-checking testbench and reset test of the sequencer |
| `flow/` | OpenROAD (ORFS) settings and constraints of the sequencer |
| `scripts/` | sequencer bench and flow scripts, the kit's full KLayout deck on the driver, the crossing and datasheet tables and the plots |
| `doc/` | the datasheet, design review record, design notes, the crossing and sequence tables, and the plots |

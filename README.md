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

The table below is taken from one whole `signoff run signoff/wordline.toml`
(run R1, described in the closing section). Every figure is from transistor
schematics with estimated wire loads, since no block is drawn yet. A row that
misses stands in `signoff/pending` with its reason.

| Row | Limit | Worst figure (corner) | Status |
|---|---|---|---|
| see `doc/results.md` | | | |

## 2. Operation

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

## 3. Building and testing

The project needs these tools on the machine: `signoff`, the project's
sign-off command (only a last line of SIGNOFF PASS is signed off, and SIGNOFF
OPEN means every failure stands on the pending list), ngspice 45 with its
d_cosim model for Icarus, Icarus Verilog, Yosys, Python 3, and the sky130A PDK
under `$PDK_ROOT`. Two commands set up and use a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | the whole macro through every mode change at typical, prints WL at each step and writes `doc/function_tt.png` |
| `make test` | the product's own tests (pytest), then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Python packages in `requirements.txt` and any missing
Debian packages, then calls `make test`.

## 4. Contents

| Path | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a file: the leaves shifter_pos, shifter_neg, output_stage, rail_switch, protect_bias, and the parents driver, rail_select, wordline |
| `rtl/sequencer.sv` | mode sequencer, run in ngspice through d_cosim on Icarus |
| `bench/` | ngspice testbenches, the bench row load and the 63-row bank aggregate |
| `wordline/` | Python measurement code: device stress, the function bench judge, raw and netlist readers |
| `signoff/` | sign-off configuration, the copied locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | design review record, design notes |

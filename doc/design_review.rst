=============================================
Word-Line Driver Macro: Design Review Record
=============================================

1. Findings on the architecture
===============================

The architecture was reviewed against the specification before any circuit was
drawn, by reading and hand calculation only. The table below gives each
finding with its severity, the fix now in the design and the bench, row or test
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Write to read parks shifter_pos while VTOP is still at VPP, so MPW
       charges WL with the strobe low. Erase mirrors it through MNE.
     - serious
     - Both shifters sit at stop between modes, and a shifter is parked only
       after its own rail has reached HVGND (sequencer steps).
     - function bench, hold windows of write to read, read to erase and erase
       to write (rows function_typ, function), sequencer testbench park rules
       (row sequencer_bench), planted fault sequencer_early_park
   * - R2
     - One isolated p-well at VNN puts 9.45 V from WL to the body of MNE and
       MNWI in write.
     - serious
     - Two isolated p-wells in the deep n-well at VPP, one at VBOT (MNE,
       MNWI) and one at VNN (shifter_neg mirror and cascodes).
     - stress bench, body-source and junction figures (row junction_bias),
       layout/driver.tcl draws both p-wells, planted fault pwells_merged
   * - R3
     - The stacked VISO devices had no gate bias because VMID was missing
       from the rail switch ports.
     - moderate
     - VMID is a port of rail_switch and rail_select.
     - function bench netlist at every corner
   * - R4
     - With fewer negative shifters, VBOT and VISO switches share gates and
       cannot break before make.
     - moderate
     - rail_select holds four shifter_pos and three shifter_neg, one per
       switch gate.
     - function bench, peak rail current printed
   * - R5
     - 1 uA through the shared bias at 9 V would be counted as 9 uW of
       per-driver static power.
     - moderate
     - Static power sums the currents into the driver's own pins through 0 V
       sense sources. The bias current has its own row.
     - static and bias benches
   * - R6
     - A 9 MOhm divider with one capacitor to HVGND lags a 10 us VNN ramp,
       so a cascode sees about 6.6 V gate-source.
     - serious
     - Compensated divider, with equal MIM capacitors from VMID to VPP and to
       VNN.
     - bias bench (ramp error), startup bench, stress over the startup run
   * - R7
     - With VDD absent every input leg is off, and with VPP last VMID sits
       at VNN/2.
     - serious
     - Supported order: VDD first and last, rst_n low with the clock running,
       then the high rails in any order. Each shifter holds its idle output
       while a rail ramps.
     - startup bench, six orders at 1 us and one at 100 us, peak supply
       current printed, at every corner
   * - R8
     - An asynchronous reset in erase moves every rail select to idle at
       once, so QN parks while VBOT is still at VNN.
     - serious
     - Reset drops the enables and the parks at once (both shifters at stop),
       and the rail selects walk to idle through the clocked exit order.
     - function bench, reset in erase with the strobe low and high, in write
       with the strobe high and mid-change; sequencer testbench, random resets
       in every mode and mid-change (row sequencer_bench), reset test (row
       sequencer_reset)
   * - R9
     - VRD arriving before VPP forward-biases the VRD switch's source into an
       n-well at VPP.
     - serious
     - The VRD switch's n-well is the higher of VPP and VRD (VHI), from a
       two-PMOS selector.
     - startup bench (VRD-to-VPP current), rail_switch bench
   * - R10
     - A bit-sliced read switches all 64 rows at once, so a 300 Ohm VRD leg
       looks like 19 kOhm to each row.
     - serious
     - Each VTOP and VBOT leg under 15 Ohm at ss_hot, with tapered gate
       buffers.
     - edges bench with the other 63 rows live on the same strobe,
       rail_switch bench leg resistances
   * - R11
     - A 2.5 kOhm pull-path ceiling gives a 20.5 ns edge in read at ss_hot.
     - moderate
     - Pull-path ceiling of 1.6 kOhm at ss_hot with the bank share included.
     - edges bench at ss_hot
   * - R12
     - A delay model of input delay plus ln(10)RC reads about 40 % low in
       read.
     - serious
     - The model adds the pull device's turn-on time and twice the wire's
       Elmore delay, with the turn-on time and the pull resistance fitted per
       mode, edge and corner from the drawn row into lumped loads of 1 and
       3 pF, and 64 times the bank leg added to each work edge.
     - model bench at every corner (row model_delay, each edge's pair
       printed), unit tests of the row load's known answers (1 kOhm, 2.5 kOhm
       and an ideal step), row pull_path and planted fault mpw_third
   * - R13
     - Shifter_neg input PMOS in an n-well at VPP cannot turn on with 1.62 V
       of gate drive.
     - serious
     - The 1.8 V gates and the shifter_neg input PMOS sit in an n-well at VDD.
     - shifter_neg bench and edges bench in erase at ss_cold, stress bench
       body-source figure

2. Cases from the second review
===============================

A second reading of the architecture and the specification raised the cases
below. The table gives the outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Outcome
     - Fix
     - Covered by
   * - 1
     - Leaves are checked one by one, so a drawn driver with QP and QN
       swapped, or with its p-wells too close, would still pass.
     - fixed
     - The whole driver (shifter_pos, shifter_neg and output_stage) is drawn
       as one cell, with its own layout key and analog configuration, and its
       extracted netlist is simulated in every bench that holds it.
     - signoff/driver.toml (drc, lvs, pex, row driver_delay), planted fault
       pwells_merged, every macro bench of signoff/wordline.toml
   * - 2
     - VRD before VPP: shifters at VPP = 0 V turn the VRD switch on and
       the HVGND switch off, so WL follows VRD.
     - fixed
     - The three VTOP gate shifters and their buffers are supplied from VHI.
     - startup bench (cycles 5 to 7 bring VRD first), rail_switch bench
       figure vtop_vrd_first_v, planted faults vtop_gates_on_vpp on the
       row startup (caught at ff_hot, design notes, 5.9) and
       vtop_gates_on_vpp_current on the row startup_current.
   * - 3
     - A mode request that changes during a change gets ready for the mode
       no longer asked for.
     - fixed
     - At the enable step the sequencer compares the request with the mode
       just set and, if they differ, starts the next change without raising
       an enable or ready.
     - function bench, erase requested and replaced by read 200 ns later;
       sequencer testbench, requests during a change
   * - 4
     - Rail selects hold power-up values while the high rails arrive.
     - fixed
     - VDD, rst_n low and the clock must be present for one mode-change time
       before any high rail starts to ramp. The enables and parks clear at
       once on reset.
     - startup bench, rails start 3 us after VDD
   * - 5
     - The delay rows measured only the work edge, so a slow return to HVGND
       was never seen.
     - fixed
     - Each delay_*_ns figure is the worse of the two strobe edges, each to
       90 % of its own transition, and delay_max_ns takes both.
     - edges bench

3. Findings on the first whole circuit
======================================

The first whole circuit was read as netlists and benches and its sign-off run
was repeated, together with one extra run through all twelve ordered mode
changes. The table below gives each finding with the fix now in the design and
what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The function bench never runs write to erase, erase to read, idle to
       read or read to idle, in the function rows or in the stress replay.
     - moderate
     - The function bench walks idle, write, read, write, erase, read, erase,
       idle, read, idle, erase, write and idle, each mode with a strobe pulse,
       so all twelve ordered changes occur, beside the reset cases.
     - function bench (rows function_typ, function) and the stress replay
       of the same deck (rows gate_stress, drain_stress, junction_bias), at
       every corner
   * - L2
     - Entering erase, VISO couples through the 64 rows' MPEI gates and pulls
       VTOP to -0.43 V at tt. While VPP ramps, VBOT rises to +0.47 V. Both
       forward-bias junctions in every row, and no figure covered junction
       bias.
     - serious
     - The VTOP dip comes from the 64 rows' QP park step coupling through
       the MPW gates, so the VTOP leg to HVGND is four times wider. VBOT is
       held by an NMOS gated by VISO and by 22 pF. The stress replay prints
       the worst forward bias of every MOS junction, n-well and isolated
       p-well. The VHI plates go to VPP and VRD and the VISO pair's n-well to
       VHI (Design Notes, 2.11 and 2.12). Junctions of the driver still reach
       0.75 V.
     - row junction_bias (0.3 V), in the pending list with its figure;
       tests/test_stress.py for the measurement
   * - L3
     - VISO overshoots to 5.19 V at ff_hot when VTOP steps, so MNWI keeps
       only 0.31 V of gate-source margin.
     - moderate
     - VTOP now rises in about 10 ns through a weak turn-on device with a
       keeper, and VISO has 44 pF. The stress replay prints the VISO peaks
       beside gate_stress.
     - row gate_stress and the VISO peaks of the stress bench at every
       corner. The aim of 0.5 V margin is met on MNWI but not by the whole
       driver (see the README)
   * - L4
     - The shifter benches print figures that no row holds, so a block can
       drift unseen.
     - minor
     - Project rows on both shifter benches: delay against the 8 ns budget,
       with 30 mismatch samples, static power against a quarter of the
       driver's 20 nW, and the output while a rail ramps. A parked
       shifter_pos holds QP at HVGND from its 1.8 V park input.
     - rows shifter_pos_delay, shifter_pos_delay_mismatch,
       shifter_pos_static, shifter_pos_ramp, shifter_pos_ramp_parked,
       shifter_neg_delay, shifter_neg_delay_mismatch, shifter_neg_static and
       shifter_neg_ramp, and the crossing table
   * - L5
     - The bank's own leakage is read once, in idle, 100 ns after the start,
       without the bank shifters and the VHI selector.
     - minor
     - The bank_leakage bench reads rail_select with its shifters and the
       VHI selector, loaded by the 64 rows, in each settled mode 100 us after
       entry, at 27 and 85 C, and prints its share per row.
     - rows bank_share (30 nW per row) and bank_settled, datasheet
       Section 8
   * - L6
     - A 64-row strobe draws about 140 mA from ideal rail sources, and
       nothing states the rail current, source impedance or decoupling that
       the delay figures assume.
     - moderate
     - The rails bench feeds VPP, VRD and VNN through 1 Ohm and 5 nH with
       100 nF at the pins, and prints each rail's peak and 1 MHz average
       current and the delay. The datasheet states them.
     - row rail_delay at every corner, datasheet Section 7

4. Findings on the drawn driver and the datasheet
=================================================

The first drawn driver, the model and the datasheet were read as layout
script, extraction, benches and documents, and the sign-off run was repeated
from a clean clone. The table below gives each finding with the fix now in
the design and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - `make sim` in a fresh clone stops because the layout it simulates is
       not drawn, and it overwrites the datasheet's function plot with one
       that names no run.
     - serious
     - The target draws the driver first and writes its plot under
       build/sim with its commit named. The datasheet's plot comes from
       `make datasheet` only.
     - `make sim` in a clean clone with an empty HOME before each landing
   * - M2
     - The drawn driver is nine times the area of its devices (15,770 um2)
       and its wiring nearly doubles the delay. The cell cannot tile.
     - serious
     - Redrawn as a row 116.1 um long at a 12.0 um pitch (1,552.9 um2
       drawn) with wells as stripes, shared nets on metal 3 buses from edge
       to edge, local routes on metal 1 and 2 and the MIM plates over the
       devices (design notes, 6.7 and 6.11). Wiring fell from 1,133 to
       504 fF, short of the 400 fF goal after three attempts (6.13 to
       6.15), which stands in the pending list.
     - driver.area_um2 and driver.wiring_fF of signoff/driver.toml, the
       delay, power and stress rows on the extraction
   * - M3
     - Complementary nets run side by side, so dset lifts a floating dreset
       0.769 V above its n-well and reset lifts set past 5 V on xmlx.
     - serious
     - The track order keeps every complementary pair apart or behind a
       quiet net. Their coupling is now 0.5 to 1.8 fF, and each node's
       largest neighbour is a rail (design notes, 6.7 and 1.8).
     - rows junction_bias and gate_stress at every corner
   * - M4
     - A deep n-well with no tie passes DRC, LVS and extraction.
     - serious
     - The planted fault dnwell_untied removes the tie. signoff's LVS does
       not catch it, so the entry stands in the pending list with a reason
       that starts with 'tool:', and the project row extra_nets counts the
       extracted nets that the schematic lacks (design notes, 6.9).
     - faults dnwell_untied (listed miss) and dnwell_untied_nets (caught)
       of signoff/driver.toml, tests/test_extra_nets.py
   * - M5
     - junction_bias stands at 0.769 V with attempts on other junctions only.
     - serious
     - A recorded attempt at each named cause: the track order, the
       shifter_neg latch and output PMOS in the VDD n-well, the strobe
       devices at the rail side of the PMOS stacks, holds on the stack
       nodes, q3, x and y, the VHI precharge, the VISO buffer wells on VHI,
       the VBOT gate shifter's load, QN parked after the VTOP step. Node y
       took three attempts (design notes, 4.3, 4.4 and 3.3). What remains
       lies at VNN power-down in the shifter_neg cascode drains, whose
       cascodes lose their drive as VMID falls to VNN/2. It took three
       attempts (2.18, 2.21 and 2.22), of which the VNN-side PMOS wells of
       rail_switch on VHI are kept. The figure is 0.483 V at ss_cold.
     - row junction_bias, in the pending list with its figure
   * - M6
     - The shifter_neg mirror centroids are 2.37 um apart, the ABBA pairs
       have no end dummies, latch carries 12 fF more wiring than latchb,
       and every guard ring has one contact.
     - moderate
     - One centroid per matched group between end dummies, which the
       schematics hold too, equal wiring on both sides of each pair, and
       tap stripes strapped in metal 1 (design notes, 6.8).
     - LVS of signoff/driver.toml, rows shifter_pos_delay_mismatch and
       shifter_neg_delay_mismatch
   * - M7
     - The strobe kicks work_b past the 1.8 V devices' model range, and the
       q2 and QP MIM plates reach 5.013 V at ff_hot.
     - moderate
     - Strobe devices at the rail side of the PMOS stacks and en at the rail
       side of the NMOS stacks with holds on their middle nodes (design
       notes, 1.7). Every MIM is now within its range. The 1.8 V devices
       still pass 1.95 V at ff_hot, where VDD itself is 1.98 V, and three
       pass it at tt through edge kicks (9.4 and 9.5).
     - the stress bench's class and passive margins at every corner
   * - M8
     - The review table, the README and the crossing record run ahead of
       their evidence.
     - minor
     - The review table names the fault that catches case 2, and the README
       lists every tool and hand-run target and takes its figures from the
       last sign-off run.
     - reading
   * - M9
     - The bench plumbing is written several times.
     - moderate
     - One harness include, one bank aggregate, one home for deck plumbing,
       one figure reader, and the block benches' stress from the stress code
       (design notes, 5.4 to 5.8).
     - every row unchanged within noise at tt (design notes, 5.4 to 5.8)

5. Findings on the changed design
=================================

The changes of Section 4 were read against the specification and the plan
by reading and hand calculation only, with no simulation. The changes to
the plan itself are listed first.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change to the plan
     - Reason
   * - Out of erase, QN is parked last, after VTOP has reached its new rail.
     - The park step lifts node y, and the VTOP dips at the switch
       change-over then forward-bias it (design notes, 4.3).
   * - The VISO PMOS pair's lower gate sits on HVGND, not VMID.
     - VISO follows a falling VPP when VNN is absent (design notes, 2.15).
   * - VHI is precharged from VDD by an NMOS follower.
     - VPP was held above VHI in the selector's dead band (design notes,
       2.13).
   * - The output stage holds node x by a PMOS gated by VISO and node y by
       210 fF to HVGND.
     - Both nodes float outside their own mode and were kicked past their
       junctions (design notes, 3.2 and 3.3).
   * - The shifter_neg latch and output PMOS sit in the VDD n-well.
     - An n-well on HVGND forward-biases when QN or latch is lifted as VNN
       returns (design notes, 1.11).

The findings of that reading (N1 and N2), one from a later comparison of
the bank benches with the sequencer's RTL (N3) and one from the kit's full
KLayout deck (N4), are given below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A bank of 64 redrawn rows joins its shared nets on 0.4 um metal 3
       buses, about 112 Ohm at tt and 152 Ohm at ss_hot from end to end.
       Fed from one end, the far row's share of the VTOP bus alone is
       about 4.9 kOhm at ss_hot against the 1.6 kOhm pull-path budget, and
       its VTOP falls until the n-well junction clamps it at the QP park
       step into erase.
     - serious
     - Metal 5 straps over the rows for VTOP, VBOT and HVGND, fed from the
       middle of the bank, with a bench that spreads the bus over the bank.
       Not built, because every bench and the row budgets assume the rows
       on one rail node.
     - pending row bank_bus_straps
   * - N2
     - The README, the datasheet and the pending reason still give the
       first cell's size and junction figures.
     - minor
     - The records follow the last sign-off run.
     - reading
   * - N3
     - Two clock-bridge thresholds counted some clock edges twice, and the
       63 aggregate rows draw no shifter charge from the rails.
     - moderate
     - One bridge threshold. Datasheet Sections 7 and 9 state what the bank
       figures leave out.
     - datasheet change table, reading
   * - N4
     - P-taps and 5 V n-diffusion lay 0.13 and 0.34 um from the deep
       n-well's ring, against 0.43 um.
     - serious
     - Deep n-well past the row edges, holds moved (design notes, 6.17).
     - ``make full_drc``

The reading found the QN park order, the VDD n-well of the shifter_neg
latch (about 1.5 V of threshold at ss_cold against 4.275 V of drive), the x
hold and the other new devices sound. It did not settle the VDD current of
the VHI precharge while VPP and VRD are held at 0 V by their supplies, which
a startup run at ff_hot that prints the VDD current would settle.

===========================================
Word-Line Driver Macro on SKY130: Datasheet
===========================================

1. Description
==============

The macro drives one word line (WL) of a floating-gate compute-in-memory row
to +4.5 V for weight writing, +2.5 V for the convolution read, -4.5 V for
weight erase, or high-voltage ground (HVGND), into a row of 2 pF. A 1.8 V
two-bit mode word selects the mode and a 1.8 V strobe moves the row between
HVGND and the mode's level. Every high-voltage device is a g5v0d10v5
transistor of the SKY130 kit, rated at 5.5 V gate-source and 10.5 V
drain-source.

Mode and state are kept apart. The mode is set slowly by a bank-level rail
selector, which moves three rails shared by the 64 rows of a bank (VTOP, VBOT
and VISO) while every row is held at HVGND. The state is fast, because within
a mode a row only toggles between HVGND and one rail. Each row holds a PMOS
Wilson mirror level shifter for the positive domain, an NMOS Wilson mirror
level shifter for the negative domain and an output stage of six switches,
with holds on its two floating nodes. The
design follows the Wilson mirror word-line driver of "A Novel Word Line Driver
Circuit for Compute-in-Memory Based on the Floating Gate Devices" (Gu et al.,
Section 2.3), with rails held below the g5v0d10v5 ratings.

The block diagram is given below.

::

     mode[1:0] clk rst_n                          strobe
           |                                         |
     +-----v------+  enables, parks (1.8 V)   +------v-----------------------------+
     | sequencer  |-------------------------->| driver (one row, drawn)            |
     |            |                           |  shifter_pos --QP--+               |
     +-----+------+                           |                    +-> output_stage --> WL
           | rail selects (1.8 V)             |  shifter_neg --QN--+      ^  ^  ^
     +-----v------------------------------+   +---------------------------|--|--|------+
     | rail_select (bank)                 |                               |  |  |
     |  4 shifter_pos, 3 shifter_neg,     |--- VTOP  VBOT  VISO ----------+--+--+
     |  rail_switch, VHI selector         |
     +------------------------------------+   protect_bias (bank) --- VMID --> shifter_neg, rail_switch

2. Pins
=======

The pins of the macro are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 52

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.8 V (1.62 to 1.98 V)
     - logic and input gates
   * - VPP
     - supply
     - +4.5 V, +/-5 %
     - write rail and the deep n-well
   * - VRD
     - supply
     - +2.5 V, +/-5 %
     - read rail
   * - VNN
     - supply
     - -4.5 V, +/-5 %
     - erase rail
   * - HVGND
     - supply
     - 0 V
     - the one ground, and the substrate
   * - mode[1:0]
     - input
     - 1.8 V
     - 00 idle, 01 write, 10 read, 11 erase
   * - strobe
     - input
     - 1.8 V
     - 1 places WL at the mode's level, 0 at HVGND; not clocked
   * - clk, rst_n
     - input
     - 1.8 V
     - sequencer clock (50 MHz), reset when low
   * - ready
     - output
     - 1.8 V
     - the requested mode is in force
   * - WL
     - output
     - -4.725 to +4.725 V
     - word line

3. Modes
========

The levels of the bank rails and of the word line in each settled mode are
given in the table below. QP and QN are the outputs of the two shifters.
Parked means held at HVGND whatever the strobe.

.. list-table::
   :header-rows: 1

   * - Mode
     - VTOP
     - VBOT
     - VISO
     - QP
     - QN
     - WL, strobe 1
     - WL, strobe 0
   * - idle
     - HVGND
     - HVGND
     - VPP
     - stop
     - parked
     - HVGND
     - HVGND
   * - write
     - VPP
     - HVGND
     - VPP
     - strobe
     - parked
     - VPP
     - HVGND
   * - read
     - VRD
     - HVGND
     - VPP
     - strobe
     - parked
     - VRD
     - HVGND
   * - erase
     - HVGND
     - VNN
     - VNN
     - parked
     - strobe
     - VNN
     - HVGND

4. Operation
============

4.1 Supplies and reset
----------------------

VDD must come up first and go down last. rst_n must be held low with the clock
running for at least one mode-change time (2 us at 50 MHz) before any high
rail starts to ramp, and until every rail is up. Reset lowers both enables at
once and walks the rail selects to idle break-before-make. The high rails may
then arrive and leave in any order. Without VDD the shifters have no input
and the macro is outside its supported sequence.

4.2 Mode change
---------------

A mode change always passes through HVGND. The enable of the old mode falls
and WL is pulled to HVGND (160 ns), each bank rail then opens its old switch,
waits a dead time of 80 ns and closes the new one, and each rail is given
320 ns to settle before the next step. A shifter is parked or unparked only
once its own rail is at HVGND, and each park step takes 80 ns. These counts are
set in clock cycles at 50 MHz. The new mode's enable is raised only while the
strobe is low, and ready is then asserted. A request that arrives during a
change is taken when the change ends, and ready is raised only for the mode
then requested.

The time from a mode request to ready of each change is given in Section 9.
It does not depend on the corner, because the sequencer counts clock cycles.

4.3 Strobe
----------

WL follows the strobe within the delay of Section 5. A read is sampled
200 ns after its strobe edge, when WL is within the read-level figure of the
read rail. The strobe never passes through a flip-flop, so it needs no clock.

5. Electrical characteristics
=============================

Every row of the specification is given in the table below with its limit,
its figure at the worst corner and where the figure comes from. Extracted
means that the drawn driver row is simulated from its extracted layout, with
the bank parts (rail_select, rail_switch, protect_bias and the 63-row
aggregate) as transistor schematics. The corners are tt (27 C), ss_cold
(0 C, VDD 1.62 V, rails -5 %), ss_hot (85 C, VDD 1.62 V, rails -5 %) and
ff_hot (85 C, VDD 1.98 V, rails +5 %). Stretch rows are printed and gate
nothing. The project's own rows follow the specification's.

.. include:: tables/electrical.rst

6. Curves
=========

6.1 Word line in each mode
--------------------------

The figure below shows WL at the far end of the row in write, read and erase
at tt, each aligned on its strobe edge, with the drawn driver extracted and
all 64 rows of the bank on the strobe (edges bench of the sign-off run of
Section 5, named in the figure).

.. image:: edges_tt.png

6.2 Delay against load and rows switching
-----------------------------------------

The figures below show the delay from strobe edge to 90 % at the far end of
the slower edge in each mode, model beside transistors, against the row's
capacitance (0.5 to 4 pF, with all 64 rows switching) and against the number
of rows switching together (1, 8 and 64, at 2 pF each).

.. image:: delay_load.png

.. image:: delay_rows.png

In that run (``make sweeps`` at tt on 1557158) the model stays within
10.7 % of the transistors on every edge at 2 pF, and within 16.1 % over all
loads, the largest gap being the erase work edge at 0.5 pF (4.59 ns on the
transistors against 3.85 ns on the model). The model leaves out the charge
that the erase work edge puts on the y hold of the output stage (design
notes, 3.3), which weighs most at the lightest load. The slower edge of write
and erase is the return to HVGND, which draws through no bank leg, so only
the read work edge grows with the number of rows on the strobe. Every case
meets the specification's 40 ns, the slowest being read at 4 pF (22.98 ns).

6.3 Static power
----------------

The figure below shows the static power of one driver in each of the seven
states of the static bench at 27 and 85 C (tt, extracted driver, static
bench of the sign-off run of Section 5).

.. image:: static_power.png

6.4 Stress margin
-----------------

The figure below shows the largest gate-source and drain-source voltage of
each device class over every mode change and power-up order, against the
class's rating (tt, extracted driver, stress bench of the sign-off run of
Section 5). Section 10 gives the same margins at every corner.

.. image:: stress_margin.png

6.5 Layout
----------

The figure below shows the drawn driver, a row of a bank 116.1 um long at a
pitch of 12.0 um, plotted by scripts/plot_layout.py from the GDS that
``make layout`` writes. The nets that the rows share run on metal 3 from
edge to edge, and the deep n-well and the tap strips at the row edges
continue into the next row. One metal 3 bus is about 90 Ohm across 64 rows,
so a bank needs metal 5 straps over the rows for VTOP, VBOT and HVGND, which
are not drawn yet.

.. image:: driver_layout.png

7. Rails
========

The delay figures of Section 5 are taken with ideal VPP, VRD and VNN sources
at the macro's pins. The rails bench repeats the edges case with each of the
three rails fed through 1 Ohm and 5 nH, a supply path that a board and
package can give, with 100 nF of decoupling (20 mOhm series resistance) at
each rail pin. The delay through that path is the row rail_delay. The 64 rows
of the bank switch on one strobe, so each rail's peak current is set by the
bank switch leg and the rows' pull paths. The rows' own charge, 64 C V f,
is about 0.58 mA of the VPP average at 1 MHz.

.. include:: tables/rails.rst

The pin currents and droop leave out the shifter and gate charge of the other
63 rows, whose gates follow the drawn row's through bench sources, so they
understate a bank's currents, most on VNN in erase. Supplies that meet the
delay figures must hold each rail to its +/-5 % band at a bank's currents,
which exceed these figures. Two weaker paths were run once at ss_hot on the
rails bench while it was designed, with the driver as a schematic: 5 Ohm,
20 nH and 10 nF gave a slowest delay of 24.69 ns and 48 mV of VPP droop, and
1 Ohm and 5 nH with no decoupling gave 24.75 ns with 720 mV of VPP droop, so
the delay depends little on the supply path and the decoupling serves the
rails' own band. A 0.5 nH mounting inductance of the decoupling capacitor
raised the VPP peak to 170.5 mA at tt and moved the delay by under 0.04 ns
(design notes, 8.3).

8. Bank leakage
===============

The bank parts (rail_select with its seven shifters, the VHI selector and
rail_switch) leak apart from the rows. The bank_leakage bench reads the power
into the bank's supply pins less what it passes on to the rows through VTOP,
VBOT and VISO, which the driver's static power already counts, in each
settled mode 100 us after entering it. The protection bias is not counted,
because the row bias_current holds it. The share per row stands beside the
driver's own static power (row static_power), against 30 nW per row, the
specification's 50 nW per driver less the driver's 20 nW budget (row
bank_share).

.. include:: tables/bank.rst

9. Energy and the bit-sliced sequence
=====================================

The energy per strobe cycle of one row and each row's share of a mode change
of the bank are given in the tables below, from the model bench at every
corner of the sign-off run named with them. The strobe energy holds the row's
C V^2, drawn from the mode's rail through the pull path, and the charge of the
shifters and the output gates.

.. include:: tables/energy.rst

A thousand-operation bit-sliced sequence of one bank was recorded on the
model by ``make sequence``: 100 convolution reads of 8-bit inputs applied
bit slice by bit slice to all 64 rows, with 100 erase and write pairs of
single rows between them. Its table, with the total time, the energy by
part, the count of mode changes and the read-level error of every read, is
the document "Bit-sliced sequence on the model" (doc/sequence.rst), and the
figure below shows the read error of every read.

.. image:: sequence.png

In that run (``make sequence``, model bench at tt on c08ceab with no file
changed) the 1000 operations took 791.8 us, of which 422.1 us were 267 mode
changes, and drew 1074.9 nJ: 354.3 nJ into the rows, 205.9 nJ into the
shifters and gates and 514.8 nJ over the mode changes. The mode-change energy
and the total count the shifters of one row only, so they understate the
bank's energy, most over changes into or out of erase. The worst read-level
error was 32 uV, with 44 rows on the strobe. Static leakage is not counted.

10. Passive components
======================

.. include:: tables/passives.rst

Every MIM capacitor stays within the 5 V range of the kit's model at every
corner, the closest being the VISO plate of rail_switch at 4.963 V at
ff_hot. The 1.8 V devices pass the 1.95 V to which their models are valid at
ff_hot, where VDD itself is 1.98 V, by up to 0.30 V (design notes, 9.5).

11. Model
=========

The Python model in model/ gives the delay, the edges, the energy, the
read-level error and the read noise of a row from parameters that the model
bench fits to block runs at the same corner. The delay from a strobe edge to
90 % at the far end is

   t = t_on + ln(10) (R_pull + N R_leg) C + 2 T_wire

where t_on is the turn-on time of the shifter and the pull device, R_pull the
pull path's effective resistance, N the number of rows on the strobe, R_leg the
bank switch leg that the edge draws through (none for a return to HVGND), C
the row's capacitance and T_wire the wire's Elmore delay at the far end
(2.48 ns). t_on and R_pull are the intercept and slope of the delay of the
drawn row into lumped loads of 1 and 3 pF, and R_leg comes from the rail
switch bench's forced-current run. The model bench also replays the edges
case on the transistors and prints each edge's pair. The fitted parameters
and the agreement at each corner are given in the tables below.

.. include:: tables/model.rst

The read noise is an estimate from .noise of the read path (the VRD leg, one
drawn row in read and the row load), because ngspice has no periodic noise
analysis and its devices are silent in transient. The figure at the far end
is the kT/C of the row's far section (480 fF), not of the whole row, because
the wire's resistance separates that node from the rest of the row
(design notes, 7.3).

12. Design choices
==================

12.1 Wilson mirror shifters
---------------------------

Each shifter moves the 1.8 V input to one high-voltage domain through a
Wilson current mirror, whose feedback cuts its own current once the output
has switched, so a shifter draws nanowatts at rest and needs no
cross-coupled pair fighting its input. In shifter_pos, 4 um input NMOS set
the mirror current with 1.62 V of drive, the mirror has a gain of 2 into its
output node (4 and 8 um), and a 6 um output inverter drives MPW and MNW with
edges under 0.5 ns. In shifter_neg, 8 um input PMOS in an n-well at VDD
charge the NMOS mirror at VNN through cascodes whose gates sit on VMID, so no
mirror node rises above VMID minus a threshold. Its mirror is 2 um, a quarter
of the input PMOS, so the driven side always wins, and a restoring latch of
6 um NMOS and 2 um PMOS gives QN the full swing from HVGND to VNN. The input
PMOS sit in the VDD n-well because in a VPP well the body effect would lift
their threshold above the 1.62 V gate drive. The latch and output PMOS share
that n-well, so a QN or latch node lifted above HVGND as VNN returns does not
forward-bias their drains. In both shifters the strobe device sits at the
rail side of the 1.8 V PMOS stack, and the floating nodes of the stacks and
of the input branches have holds, so that strobe and mode edges do not kick
them past their junctions.

12.2 Output stage
-----------------

MPW (30 um) pulls WL to VTOP in write and read, sized for the read case,
where its gate-source voltage is only VRD. MNW and MNWI (20 um each) pull WL
to HVGND in idle, write and read, and MNWI, gated by VISO, isolates MNW in
erase. MNE (20 um) pulls WL to VBOT in erase, and MPE with MPEI (40 um each)
returns it to HVGND, MPEI gated by VISO isolating MPE in write and read. Every
pull path stays under 1.6 kOhm at ss_hot with its share of the bank leg (the
row pull_path). The node between MNW and MNWI floats in erase and is held
there by a 1 um PMOS gated by VISO. The node between MPE and MPEI floats
outside erase and is held by 210 fF to HVGND, about fifteen times the MPEI
gate overlap, so neither is kicked past its junction at a mode step or while
the rails power up.

12.3 The pass through HVGND
---------------------------

Between modes both shifters sit at stop and WL is held at HVGND, so a bank
rail can move without any row device seeing more than one rail across it.
Each rail moves break-before-make, and the sequencer's counts (160 ns for WL
to reach HVGND, 80 ns of dead time between switches, 320 ns for a rail to
settle, 80 ns for a park) are set from the measured gate slew of the bank
switches.

12.4 Two isolated p-wells in the deep n-well
--------------------------------------------

The negative domain sits in two isolated p-wells inside one deep n-well tied
to VPP. MNE and MNWI share the p-well at VBOT, so in write and read their
bodies sit at HVGND and not 4.725 V below WL. The shifter_neg mirror and its
cascodes sit in a second p-well at VNN. The deep n-well to p-well junction
then carries at most 9.45 V, inside the 10.5 V rating.

12.5 Rail margins
-----------------

The rails at their +5 % ends (4.725 V and -4.725 V) leave 0.775 V of margin
to the 5.5 V gate-source rating for a device that sees one rail, and every
row device sees at most one rail across any two terminals in a settled mode.
Only VISO spans both domains (9.45 V). Its switches are stacked pairs, so no
device of the stack carries the whole span. The NMOS pair's middle gate sits
on VMID, and the PMOS pair's on HVGND, so that VISO follows a falling VPP
when VNN is absent.
The largest gate-source and drain-source voltages over every mode change and
power-up order are the rows gate_stress and drain_stress of Section 5, and
each device class's margin is given in Section 10.

12.6 Protection bias
--------------------

VMID is the midpoint of VPP and VNN from two equal strings of six
res_xhigh_po segments (4.5 MOhm a side, 1 uA at typical), so it tracks any
asymmetry of the rails. Equal MIM capacitors of about 10.9 pF from VMID to
each rail make both halves' RC products equal, so VMID stays at the midpoint
while either rail ramps and holds against the cascodes' gate kick when many
rows switch.

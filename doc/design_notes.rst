=========================================
Word-Line Driver Macro: Design Notes
=========================================

Each note records a failure met while the blocks were designed, with its cause
and the fix now in the netlist. The figures in these notes come from
`signoff sim` runs of the block's own bench, or of the named macro bench, at
the corner given, made while the block was designed. The sign-off figures are
in the README.

1. Level shifters
=================

1.1 Slow work edge at low supply
--------------------------------

With the current-cutting PMOS of the published Wilson shifter in series with
the mirror diode, the input branch stacks two PMOS thresholds with body effect.
With its supply pin at 2.375 V, as on the VHI node of the bank, the work edge
took 1.18 us at tt. The cut device is now an NMOS gated by QP below the diode,
so the branch needs one PMOS threshold, and the same edge takes 1.2 ns at tt
and 1.9 ns at ss_cold.

1.2 Nanoamperes from VPP at stop
--------------------------------

At stop the diode node settled in subthreshold and the mirror gain turned that
tail into 4 to 6 nA from VPP at tt, decaying as 1/t. A weak PMOS gated by the
mirror output now pulls the diode node to VPP at stop, and the current fell to
84 pA.

1.3 Input gate leakage
----------------------

At L = 0.15 um the 1.8 V input gate leaked 104 nA from VDD at ff_hot. Every
input gate device is now 0.5 um long, which gives 17 pA at ff_hot.

1.4 QP during a VPP ramp
------------------------

The block row on the ramp error missed at ss_cold, where QP of the copy at
stop lagged VPP by 0.54 V, and the parked copy's QP rose to 0.54 V at
fs_cold. Below the device thresholds nothing in the shifter conducts, so QP
is set by capacitive division alone. A 4 x 4 um MIM from QP to VPP now makes
QP follow VPP at stop, and a second one from q2 to VPP makes q2 follow VPP,
so the output NMOS holds a parked QP at HVGND as soon as it can conduct. In
the stop state XMN2 holds q2 low against its capacitor. The stop copy now
stays within 0.33 V of VPP at ss_cold. The parked copy still rises to
0.55 V at ss_cold, because the two states share about one threshold of VPP
between them and no capacitor ratio serves both. These figures come from
`signoff sim` runs of the shifter_pos bench at tt, ss_cold, ss_hot and ff_hot
and at three crossings. The parked case is held by a device of its own
(1.6).

1.5 Restoring latch of shifter_neg powering up at work
------------------------------------------------------

Once the schematic followed the drawn fingers, the restoring latch of
shifter_neg powered up with QN at work when VNN ramped with VPP at 0 V, and the
ramp error rose from 0.35 V to between 3.15 and 4.28 V at the four corners.
The ABBA fingers give the latch node two outer drain strips and latchb one
shared strip, so the latch node couples about twice as strongly to the VNN
p-well and follows VNN down first. With VPP at 0 V, VMID sits at VNN/2 and
the cascoded input cannot overpower the latch. In the row the wrong state is
harmless, but the bank's three shifter_neg drive the VBOT and VISO switches to
VNN. A 5 x 5 um MIM from latchb to VNN now sets the power-up state to stop,
and the ramp error is 0.25 V at worst over the four corners with the delay
unchanged (4.50 ns at ss_hot).

1.6 Parked QP held from the 1.8 V domain
----------------------------------------

No capacitor can hold a parked QP, because below the thresholds of the
g5v0d10v5 devices nothing in the mirror or the output inverter conducts
while VPP ramps. The park input belongs to the 1.8 V domain, which is up
before any high rail in the supported order, so it can hold QP while the
mirror cannot. A 0.5/0.5 um g5v0d10v5 NMOS (XMNH) from QP to HVGND, gated
by park, now does so. At park the mirror also drives QP to HVGND, so XMNH
draws no static current. At stop and at work it is off, and its off leakage
adds 0.045 nW at tt. Its gate-drain voltage is at most VPP, which is 4.725 V
at ff_hot and below the 5.5 V rating (the bench reads 4.28 V at ss_cold and
4.50 V at tt). The bank's four shifter_pos copies in rail_select tie park to
HVGND, so there XMNH is always off. It is drawn in the logic row beside the
input pair, which adds one metal 3 track and raises the driver cell from
109.67 to 110.67 um at an unchanged width of 142.50 um. The cell stays DRC
and LVS clean.

The shifter_pos bench before (90199c3) and after the change (692ea0b) is
given below, from `signoff sim` runs with mismatch off.

=======================  ======  =======  ==========  ==========
Row                      Limit   Corner   90199c3     692ea0b
=======================  ======  =======  ==========  ==========
shifter_pos_ramp_parked  0.5 V   ss_cold  0.554 V     0.003 V
shifter_pos_ramp_parked  0.5 V   tt       0.466 V     0.002 V
shifter_pos_ramp         0.5 V   ss_cold  0.331 V     0.334 V
shifter_pos_ramp         0.5 V   tt       0.314 V     0.316 V
shifter_pos_delay        8 ns    ss_cold  2.71 ns     2.72 ns
shifter_pos_delay        8 ns    tt       1.79 ns     1.79 ns
shifter_pos_static       5 nW    tt       0.323 nW    0.368 nW
=======================  ======  =======  ==========  ==========

Two variants of 692ea0b were run on the same bench at ss_cold only. A
1/0.5 um XMNH gave 0.0016 V for the parked case and 0.336 V for the stop
case, so the smaller device was kept for the lighter load on QP. Without the
q2 capacitor of 1.4 the parked case stays at 0.007 V, the stop case at
0.334 V, and the slower edge falls from 2.72 to 2.21 ns. The capacitor is
kept all the same, because a rail_select copy at work while VPP ramps has no
park input, and its QP still depends on that capacitor. That case was not
simulated.

The extra QP load and the taller cell leave the macro delay where it was.
The edges bench with the extracted driver at ss_hot is given below.

===========  ======  ==========  ==========
Row          Limit   90199c3     692ea0b
===========  ======  ==========  ==========
delay_write  40 ns   19.92 ns    19.99 ns
delay_read   40 ns   21.67 ns    21.74 ns
delay_erase  40 ns   24.69 ns    24.52 ns
edge_write   25 ns   9.58 ns     9.58 ns
edge_read    25 ns   11.05 ns    11.05 ns
edge_erase   25 ns   9.99 ns     10.00 ns
===========  ======  ==========  ==========

The row shifter_pos_ramp_parked is met at ss_cold and tt. The shifter_pos
bench was then run once at the seven crossings of the crossing table on
38731aa, where the parked QP stays within 2.1 to 6.3 mV of HVGND and the
stop case within 0.38 V of VPP (sf_cold_vmin), with the slower delay at most
2.55 ns (ss_cold_rclow). The crossing table itself still gives the figures
of its own run, from before the change.

1.7 Strobe and enable kicks on the 1.8 V stack nodes
----------------------------------------------------

A strobe edge kicked work_b of shifter_pos 0.30 V above VDD and 0.35 V below
HVGND at ff_hot through the strobe devices, whose drains were work_b, and the
inner nodes of both NMOS stacks went 0.435 V (nmid) and 0.392 V (na) below
HVGND at ss_hot (stress bench, extracted driver, b6cbbf5). A node between two
series devices is kicked whenever the device on its rail side turns off while
the other is off, by that device's channel charge. Three attempts were made,
measured on copies of the block benches with probes on the inner nodes
(schematic, ss_hot).

With the strobe device at the rail side of both stacks, pmid never floats,
because XMPE holds it at VDD with en low and XMPP joins it to work_b with park
low. In the NMOS stack the inner node then floats at HVGND whenever en is
low, and each falling strobe took na 0.508 V below HVGND. A 3 x 3 um MIM from
that node to HVGND held it to 0.039 V, but it is charged at every active
strobe edge through the en device, and the stop edge of shifter_pos slowed
from 2.89 to 4.24 ns. The kept arrangement has the strobe device at the rail
side of the PMOS stack only. The NMOS stack keeps en at the rail side, where
it holds the inner node at HVGND through every active edge, and the 3 x 3 um
MIM catches the kick of en falling or of a strobe falling at park, without
being charged by an active edge. The probes read 0.030 V on nmid and 0.098 V
on na, with the stop edge of shifter_pos at 2.74 ns.

In the macro these nodes no longer appear among the forward-biased junctions.
The figures before and after are given below, from the stress bench with the
extracted driver (b6cbbf5 and 2284848).

=============  =========  =========  =========  =========
Node           b6cbbf5    2284848    b6cbbf5    2284848
               ss_hot     ss_hot     ff_hot     ff_hot
=============  =========  =========  =========  =========
nmid           0.435 V    0.075 V    0.472 V    0.123 V
na             0.392 V    0.114 V    0.421 V    0.164 V
pmid           < 0.27 V   0.152 V    0.301 V    0.194 V
=============  =========  =========  =========  =========

1.8 dset and dreset lifted above VDD
------------------------------------

When an input PMOS of shifter_neg turns off, dset or dreset floats at VDD
until the mirror flips, and two things lift it. The gate step and channel
charge of the PMOS gave 0.450 V on dreset with the driver as a schematic
(stress bench, b6cbbf5, ss_hot). In the first drawn cell dset and dreset also
ran on adjacent tracks with 16.8 fF between them, and the total reached
0.769 V on dreset and 0.671 V on dset (extracted, same run). Two changes act
on the two causes. The redrawn cell keeps the pair apart (0.47 fF between
them, section 6.7), and an HV NMOS of 2.5 x 1.6 um on each node, its channel
on HVGND, holds about 12 fF. A MIM is not used there, because the node spans
VNN to VDD and a plate to HVGND would sit at the edge of its 5 V range. The
probes of the shifter_neg bench read 0.397 V on dreset before the hold and
0.208 V after (schematic, ss_hot), and the stress bench reads 0.180 V at
ss_hot and 0.182 V at ff_hot (extracted, 2284848). The hold slows the stop
edge of shifter_neg from 4.89 to 5.86 ns on the same bench, inside the 8 ns
budget.

The same hold makes dset lag a little more when VNN returns to HVGND at power
down. The cascode drain then sits 0.352 V below VNN at ss_hot in the drawn
driver (0.393 V on b6cbbf5, extracted) and 0.337 V in the bank's schematic
copies (0.304 V on b6cbbf5). At ss_cold the startup run of the stress bench,
with the driver as a schematic, gives 0.438 V on b6cbbf5 without the hold,
0.457 V with a hold of half the length (2.5 x 0.8 um) and 0.472 V with the
drawn hold, and the drawn driver reads 0.485 V (extracted, 2284848). The
hold adds about 0.03 V to a case that is over 0.3 V without it. This is one
of the n+ nodes left below VNN at power down, which are listed apart in the
pending reason, and the hold is kept for the 0.2 V it takes off dreset.

1.9 q1 and QP left above a falling VPP
--------------------------------------

At stop XMP5 and XMPO hold q1 and QP at VPP only while VPP is above a PMOS
threshold. Below it both float and discharge into their n-wells as VPP goes
to HVGND, which gave 0.623 V on q1 and 0.502 V on QP at ss_hot (stress bench,
startup run, extracted, b6cbbf5). The first drawn cell loaded q1 with 66 fF
of wiring, against 7 fF in the redrawn one, so q1 now follows VPP through the
gate capacitance of the mirror. QP has about 80 fF of gate load to HVGND,
which no plate to VPP of a sensible size outweighs, so a 0.5/0.5 um NMOS
(XMNF) from VPP to QP, gated by work_b, now joins QP to VPP whenever VPP is
below VDD minus a threshold at stop. It is off at work and park, where work_b
is low, and at a settled stop, where QP is above its gate. It also takes
QP with VPP on the way up, and the ramp row of shifter_pos fell from 0.272 V
to 0.049 V (shifter_pos bench with probes, schematic, ss_hot). The stress
bench now reads 0.176 V on q1 at ss_hot and 0.200 V at ff_hot (extracted,
2284848). The largest forward bias left on QP is 0.187 V at ss_hot and
0.241 V at ff_hot, at a work edge of the function run.

1.10 q3 kicked below HVGND at the end of a work edge
----------------------------------------------------

XMN1 turns off as work falls while XMN3, gated by QP, is still off, and its
channel charge took q3 0.364 V below HVGND at ss_hot with the driver as a
schematic (stress bench, b6cbbf5). Three attempts were made. Exchanging XMN1
and XMN3, so that q3 floats high, cured q3 but let a bank copy at work with
VPP still down pump q1 0.503 V above its well (schematic, ff_hot). A 3 x 3 um
MIM to HVGND held q3 in the schematic, but found no room beside the other
plates of the compact cell. A hold device from q3 to HVGND gated by work_b,
committed in 013c3fd, opened a path from VPP through XMP1 and XMN3 at stop,
and the current it drew from VHI in the bank's shifters took the junction
figure to 0.812 V at ss_hot (stress bench, extracted, 013c3fd). The hold now
joins q3 to QP instead (XMNQ, gated by work_b). It holds q3 at HVGND from the
moment work_b rises until QP has risen, and is off at work, park and a
settled stop. q3 reads 0.103 V at ss_hot and 0.091 V at ff_hot in the drawn
driver, and 0.149 V and 0.148 V in the bank's copies (stress bench,
2284848).

1.11 Latch and output PMOS of shifter_neg in the VDD n-well
-----------------------------------------------------------

The latch PMOS and the output PMOS of shifter_neg had their n-wells on HVGND,
their own source. Latch, latchb and QN are lifted above HVGND by the QN and
latchb plates when VNN returns, and the junctions read 0.488 V on latch in
the drawn driver and 0.553 V on QN and 0.531 V on latchb of the bank's VBOT
gate shifter (stress bench, ss_hot, b6cbbf5). The three PMOS now sit in the
VDD n-well of the input PMOS, which costs them some threshold through the
body effect and leaves the ratioed flip of the latch easier. Latch now reads
0.013 V, and QN and latchb of the bank's copies are not forward-biased at all
(stress bench, ss_hot, 2284848).

2. rail_switch and protect_bias
===============================

2.1 Deep n-well diodes in ngspice
---------------------------------

The kit's pw2dn and ps2dn junction models read area and perimeter in um2 and
um for their capacitance, but their series resistance then falls near
1e-12 Ohm. Roundoff across it appears as currents in steps of 2^-12 A
(244 uA), in a DC sweep the current reads exactly zero, and a series
resistor does not help because the node voltages themselves are disturbed.
Given in m2 and m, the models are stable and keep their leakage, but their
capacitance is scaled twice and vanishes. Every deep n-well diode is therefore
given in m2, and its junction capacitance is added beside it as an estimate of
0.2 fF/um2.

2.2 VRD switch too narrow
-------------------------

At the planned 1.1 mm the VTOP leg from VRD came to about 16 Ohm at ss_hot,
because its gate drive is only VRD. It is 1.4 mm (two halves of 700 um), which
gives 12.2 Ohm.

2.3 No substrate to n-well junction model
-----------------------------------------

The kit's model set has no diode for an n-well in the substrate. The bench
models the 64 rows' n-wells on VTOP with the substrate to deep n-well junction,
the nearest model.

2.4 VISO over- and undershoot
-----------------------------

In the first whole-macro run at tt, VISO reached 5.67 V when VTOP stepped from
HVGND to VPP in 6 ns, and -5.0 V when VBOT stepped to VNN, because the 64 rows'
isolation gates couple both rails into VISO. That put 5.67 V across the gate
of MNWI, above the 5.5 V rating. Twelve MIM plates (about 22 pF) now hold VISO
to HVGND.

2.5 Switch gates kicked through a weak buffer
---------------------------------------------

A first fix for VISO also slowed the rail moves, with a weak turn-on device in
the last buffer stage of each VTOP and VBOT switch. Once the stress replay ran
the whole sequence, the 64 word lines falling in erase kicked the gate of the
VBOT switch from VNN above HVGND through its Miller capacitance, and the switch
saw 5.43 V gate-source at tt. The strong turn-on devices are back, and the VISO
capacitors alone hold VISO, which leaves 4.91 V on MNWI at tt as the worst
gate-source of the macro.

2.6 VTOP below HVGND at the QP park step
----------------------------------------

Entering erase, VTOP dipped to -0.43 V at tt and -0.46 V at ff_hot, which
forward-biases the n-wells of every row's MPW, MPE and MPEI to the substrate.
The dip was first put down to the VISO swing, but a 0 V sense source in the
VTOP pin of the bank showed 44 mA leaving VTOP for 0.3 ns at the step that
parks QP, about 1 us after VISO had settled. The 64 rows' QP falls from VPP to
HVGND, and their MPW gates, in accumulation, couple the step into VTOP, which
the 200 um HVGND leg (about 10 Ohm) could not hold. The leg is now 800 um with
its buffer scaled to 2/4, 8/16 and 40/80 um, and VTOP stays above -0.18 V at
ff_hot in the function bench.

2.7 VBOT lifted while VPP ramps
-------------------------------

At power-up the VBOT switch to HVGND has no gate drive until VNN is up, and
the rows' p-well to deep n-well junctions lift VBOT with VPP (0.47 V at tt
with the first well estimate, 0.29 V with the drawn one). A 40 um NMOS gated
by VISO, in a VBOT p-well of its own, now holds VBOT at HVGND in idle, write
and read once VPP passes about 2 V, and 22 pF from VBOT to HVGND hold it
until then. In erase VISO and VBOT both sit at VNN, so the hold is off, and
VISO reaches VNN before VBOT leaves HVGND and leaves it after VBOT is back,
so the hold never fights the VNN switch. VBOT now peaks at 0.11 V at ff_hot.

2.8 VISO above VPP on the VTOP step into write
----------------------------------------------

At ff_hot the VPP switch raised VTOP by 4.7 V in 0.7 ns, and the 64 rows'
MPEI gates lifted VISO to 5.01 V, leaving MNWI 0.49 V of gate-source margin.
The switch now turns on through a weak 1/4 um device, so VTOP rises in about
10 ns, a 120 um keeper holds the gate once it is below VHI/2, and the VISO
capacitance is doubled to 44 pF. VISO now peaks at 4.90 V at ff_hot, about
0.6 V below the gate rating of MNWI.

2.9 VPP switch gate kicked by a write strobe
--------------------------------------------

With the weak turn-on alone, 64 strobed rows pulled VTOP down by 2 V in 0.3 ns
and kicked the VPP switch gate to -0.43 V, which put 5.15 V across its gate at
ff_hot. The keeper of 2.8 holds the gate through the kick.

2.10 Junctions still forward-biased
-----------------------------------

The junction figure of the stress replay still reads 0.81 to 0.99 V forward,
against the project's 0.3 V, at every corner. The largest is the source of
the VHI selector's PMOS (xhi_vpp), whose n-well can only be charged through
that junction until the selector turns on while VPP ramps. Next come the
p+ drains of the VISO PMOS stack, which VISO holds about 0.9 V above a VPP
that ramps down, and devices of both shifters and the floating nodes x and y
of output_stage at mode and power steps (0.37 to 0.76 V). The first two are
mended in 2.11 and 2.12, and the row junction_bias stands in the pending
list with what remains.

2.11 VHI behind both rails in the selector's dead band
------------------------------------------------------

The VHI selector conducts only while VPP and VRD differ by more than a PMOS
threshold. In the function bench both rails ramp together from 0 V, so
xhi_vpp stays off for most of the ramp, and until it turns on VHI can only be
charged through its source junction. The twelve VHI plates
went to HVGND, and their charging current held that junction at 0.989 V
forward (2.10). The plates now go to VPP, and twelve more join VHI to VRD, so
the rail that moves carries VHI along while neither device conducts. Both
rails are quiet while the VRD switch gate is charged from VHI, so the plates
still hold VHI as before. The lowest VHI in the rail_switch bench is 4.32 V
at tt (commit 756c7e9).

A short power-up run at ss_cold with plates to VPP alone showed two new
cases. A VPP that falls below a standing VRD pulls VHI under VRD before
xhi_vrd turns on, and a VRD that rises with VPP at 0 V then finds VHI at
HVGND, so the forward bias moves to the source of xhi_vrd. The plates to VRD
hold VHI in both cases.

The stress bench at ss_cold (commit 9f7008a) gives 0.973 V, and xhi_vpp is
no longer among the eight worst junctions, the last of which is at 0.653 V.
The worst is now the drain of xiso_vmidp (2.12). The change is kept.

2.12 VISO left above a falling VPP
----------------------------------

As VPP falls, the VISO pair xiso_vpp and xiso_vmidp stops conducting about a
threshold above HVGND, and the 44 pF on VISO hold VISO and iso_p near 1 V
while VPP goes on to 0 V. Both nodes then discharged into the pair's n-well
on VPP, and the drain of xiso_vmidp reached 0.973 V forward at 50.5 us of the
startup bench (ss_cold, commit 9f7008a). The n-well of the pair is now on
VHI. VHI stays at VRD when VRD outlives VPP, and with the plates of 2.11 it
falls with VPP about as far as VISO does. In every mode VHI equals VPP, so
the pair's body bias and the reverse bias of its drain in erase are
unchanged. VISO then floats near 1 V after the rails are down, which
forward-biases nothing.

The stress bench at ss_cold (commit 756c7e9) gives 0.748 V, and no junction
of rail_switch is among the eight worst, the last of which is at 0.622 V.
The change is kept. The figure after each change is given below.

.. list-table::
   :header-rows: 1

   * - Commit
     - Change
     - Junction figure at ss_cold
     - Worst junction
   * - before (2.10)
     - none
     - 0.989 V
     - xhi_vpp source, function bench
   * - 9f7008a
     - VHI plates to VPP and VRD (2.11)
     - 0.973 V
     - xiso_vmidp drain, startup bench
   * - 756c7e9
     - VISO pair n-well on VHI (2.12)
     - 0.748 V
     - driver PMOS on shifter_neg node dreset, function bench

At 756c7e9 the other rows hold. The function bench at tt gives no errors,
the delays at tt are 15.5, 16.7 and 18.3 ns (write, read, erase), vrd_first
reads 0.019 V at tt, startup 0.067 V and startup_current 1.45 mA at
ss_cold, and VPP takes in no current from VRD. The junctions that remain
forward-biased all lie in the drawn driver or in the bank's shifter_neg
copies. They are the set and reset nodes
of shifter_neg (0.748 and 0.674 V at mode steps of the function bench), the
diode node of shifter_pos above VPP while VPP is down (0.719 V in the
startup bench), node y of output_stage above VTOP (0.657 V) and the output
device of the VBOT gate shifter (0.674 V). No change has been tried on them.

3. output_stage
===============

3.1 Aggregate rows out of the model's range
-------------------------------------------

The aggregate of 63 rows scales every width by 63, and a single 1.89 mm finger
has no bin in the kit's model, so ngspice stopped with "could not find a valid
modelname". Each device now has as many fingers as rows.

3.2 x kicked below HVGND in erase
---------------------------------

In erase MNW is off with QP parked and MNWI is off with VISO at VNN, so x
floats. The step that parks QP takes the channel charge of MNW into x, and the
WL edges of erase couple into it, which left the drain of MNW 0.426 V below
HVGND at ss_hot with the driver as a schematic and 0.395 V with the first
drawn cell (stress bench, b6cbbf5). A capacitor from x to HVGND would have to
hold the channel charge of a 20 um device, some tens of femtofarads, and it is
charged at every write edge. A 1/0.5 um PMOS (xmph) from x to HVGND, gated by
VISO, now holds x in erase only. It is off in idle, write and read, where
VISO is at VPP, and it sits in the VPP stripe of shifter_pos, whose n-well is
never below x or HVGND. x now reads 0.259 V at ss_hot and 0.266 V at ff_hot in
the drawn driver and 0.270 V and 0.281 V in the 63-row aggregate (stress
bench, 2284848). What remains is the instant of a mode step, such as the QP
park step at 19.05 us of the function run at ff_hot, before the 1 um hold has
drained the charge.

4. sequencer
============

4.1 Ready after reset for a mode not requested
----------------------------------------------

The self-checking testbench found that the end of the reset walk raised ready
without comparing the request or the strobe. With write requested through a
reset, ready rose for one cycle with the idle outputs, and a strobe held high
through a reset did not hold ready back. The walk now ends through the normal
enable step with idle as its target, so ready rises only for the requested
mode and only while the strobe is low.

4.2 Reset pulse between clock edges
-----------------------------------

A reset pulse that spanned no clock edge cleared the enables, parks and ready
but never started the walk, so the sequencer sat with ready low until the mode
changed. The reset is now held in a flip-flop with an asynchronous set until
the walk has started.

5. Verification
===============

5.1 Stress replay without the sequencer
---------------------------------------

The stress bench replays the function and startup decks. Its first version
passed the bench deck to ngspice with its includes as file names, so the
$ROOT in the d_cosim model of the included control subcircuit was never
replaced. The sequencer did not load, ngspice went on with the logic stuck
at reset, and the first stress figures came from a run with no mode change
(once the run hung instead). The replay now inlines every project include with
$ROOT replaced, and fails on any "unable to open", "could not find" or error
line in the ngspice log.

5.2 Replay with the schematic beside the extracted driver
---------------------------------------------------------

Once the driver was listed with its layout, the stress replay inlined the
bench's own copy of the driver subcircuit beside the extracted one from the
sign-off netlist. ngspice simulated the extracted cell while the netlist
reader walked the schematic, so the replay stopped on a net of the schematic
(xwl.xrow.xpos.pmid) that the simulation did not have. The replay now drops
the deck's copy of every cell that the sign-off netlist defines, as sign-off
does for a plain deck.

5.3 Planted VTOP fault no longer seen on the word line
------------------------------------------------------

The planted fault vtop_gates_on_vpp supplies the bank's three VTOP gate
shifters from VPP. While VRD leads VPP it turns on the VRD switch together
with the switches to HVGND and to VPP. With the 200 um leg to HVGND, VTOP rose
near 1 V and the row startup caught the fault on the word line. With the
800 um leg of 2.6, that leg wins, VTOP stays near 0.5 V and WL moves only
0.07 V, so in the sign-off run of 7ac724b the fault was not caught. The slip
still draws 90 to 134 mA from VRD (1.1 to 1.4 mA without it), so the row
startup_current now holds the peak rail current at power-up to 10 mA, and a
second fault entry, vtop_gates_on_vpp_current, is aimed at it. The first entry
stays in and stands in the pending list.

6. Driver layout
================

6.1 Metal 3 minimum area
------------------------

The first DRC run of the drawn driver found 3 errors in the kit's KLayout deck
and 9 in Magic's rules, all minimum area on metal 3. Each was the channel track
of a net with one pin, where the diffusion strip is shared only by the two
fingers that it joins. The script now draws no track for such a net.

6.2 Static and write power after extraction
-------------------------------------------

With the extracted driver in the macro, static power at tt rose from 6.72 nW
to 11.91 nW (22.42 nW at 85 C), because the drawn VNN p-well of 746 um2 is
almost three times the 256 um2 that the schematic assumed, and its junction to
the deep n-well leaks in proportion. Write power rose from 47.43 uW to
59.64 uW with the extracted wiring, against the 5 fF estimates on QP and QN
that it replaces. Both stay within the architecture's budgets (20 nW and
65 uW), so nothing was changed. These figures come from `signoff sim` runs of
the static and dynamic benches at tt.

6.3 Well junction capacitance counted once
------------------------------------------

Magic extracts the p-well to deep n-well and substrate to deep n-well
junctions of the drawn driver as area capacitance (VNN to VPP 102 fF, VBOT to
VPP 23 fF, HVGND to VPP 180 fF), but not as diodes. The bench-side estimate
beside the drawn driver (bench/wells.sp) therefore holds only the three
diodes, for their leakage and forward conduction, and no capacitor. The
63-row aggregate stays a schematic and keeps its capacitance beside each
diode.

6.4 MIM top-plate via too close
-------------------------------

The first wiring of the shifters' power-up capacitors broke Magic's rule
capm.11 (other metal 3 within 1.34 um of a MIM), because the via that drops
each top plate to its metal 3 strip sat 1.7 um from the plate. It now sits
2.5 um from it.

6.5 Delay after extraction
--------------------------

With the extracted driver in the macro, the slowest delay at ss_hot rose from
14.18 ns (schematic, sign-off run of b3fd0c1) to 24.69 ns (erase, sign-off run
of 7ac724b), still within the specification's 40 ns. The first-cut layout
joins every net over metal 3 channel tracks and metal 4 spines across the
whole cell, so the shifters' internal nodes (the mirror nodes q1 and q2, set
and reset, the latch nodes) each carry 40 to 75 fF of wiring, against a few
femtofarads on the schematic, and are charged by currents of tens of
microamperes. Nothing has been changed for it. Shorter local wiring of these
nodes is the first place to win the delay back.

6.6 Current density not checked
-------------------------------

Every diffusion strip of the drawn driver reaches its channel track through
one via. Current density is checked by no tool in the flow. The average
current of the output devices is about 9 uA when writing at 1 MHz into 2 pF.

6.7 Compact and tileable redraw
-------------------------------

The first drawn cell measured 142.50 x 110.67 um (15,770 um2), nine times its
devices, because every net ran on its own metal 3 channel track to a metal 4
spine at the right edge, every device had its own guard ring, and the ports
were interior labels. The redrawn cell is a row of a bank: 92.0 um long at a
pitch of 15.0 um (1,380 um2), with every well a stripe across the row. Its
drawn extent is 91.95 x 15.80 um (1,452.8 um2, the area that sign-off
reports), because the n-well ring of the deep n-well and the VPP stripe reach
0.4 um past both row edges, where they overlap the same wells of the next
row. From the strobe at the left edge to WL at the right edge the cell holds
the blocks below, each stripe with its own guard ring of taps strapped in
metal 1 along its sides and both row edges.

=============  ====================================================  ============
x (um)         Contents                                              Well
=============  ====================================================  ============
0.4 to 10.8    1.8 V input gates of both shifters                    VDD, HVGND
10.8 to 20.7   shifter_pos input NMOS, XMNO, XMNF, XMNH, XMNQ, MNW   HVGND
21.1 to 29.4   shifter_pos mirror, keepers and XMPO, xmph            VPP
29.4 to 38.8   MNE and MNWI                                          VBOT
39.8 to 59.0   shifter_neg mirror, keepers, cascodes, latch, xmno    VNN
60.4 to 64.5   dset and dreset holds                                 HVGND
64.5 to 74.7   shifter_neg input PMOS, latch PMOS, xmpo              VDD
76.7 to 91.7   MPW, MPE and MPEI                                     VTOP
=============  ====================================================  ============

The VBOT and VNN p-wells share one deep n-well, split by an n-well divider.
Its ring is the VPP stripe on the left, a stripe on the right and two bands
at the row edges. Devices are kit generator calls with gate contacts on top,
local routes run along the row on metal 2 over the devices, and risers cross
it on metal 3. The shared nets run on metal 3 from edge to edge at fixed x,
given in the table below, so abutted rows join them. WL, QN and QP cross the
deep n-well on metal 4, and the MIM capacitors lie over the devices between
metal 4 and metal 5.

=====================================  ================================
Net                                    Bus x (um)
=====================================  ================================
VDD                                    1.05 and 65.05
en_pos, park_pos, en_neg, park_neg     1.9, 2.9, 4.0, 5.0
HVGND                                  10.6 and 75.7
VPP                                    21.65
VISO                                   29.9 and 74.9
VBOT                                   30.7
VNN                                    40.15 and 58.65
VMID                                   57.0
VTOP                                   77.26
=====================================  ================================

Three rows abutted at the 15.0 um pitch pass both Magic's full rules and the
kit's KLayout deck with no error (an array drawn by hand from the GDS of
91bb690, outside the flow, which checks the cell alone). This needed the VPP
straps of the ring to reach both row edges, where they merge with the next
row's. A bus is 0.4 um of metal 3, which is enough for one row. Across 64 rows it
would be about 110 Ohm from end to end, against the 15 Ohm of a VTOP or VBOT
leg, so a bank needs its own straps over the rows for VTOP, VBOT and HVGND.

The figures of the two cells are given below. The driver bench runs the
driver alone into the row load at tt, the other benches are the macro's with
the driver extracted, and the runs are `signoff sim` runs on b6cbbf5 and
2284848 unless named.

==================================  ===========  ===========  ==============
Figure                              b6cbbf5      2284848      Run
==================================  ===========  ===========  ==============
Area                                15,770 um2   1,452.8 um2  signoff run
Wiring capacitance, total           1,133 fF     508 fF       signoff run
Wiring on q1, q2                    66, 75 fF    7, 16 fF     extraction
Wiring on set, reset                58, 52 fF    13, 13 fF    extraction
Wiring on latch, latchb             71, 59 fF    14, 14 fF    extraction
Wiring on QP, QN                    72, 64 fF    34, 40 fF    extraction
Driver delay, schematic             9.77 ns      10.55 ns     driver, tt
Driver delay, extracted             18.16 ns     12.66 ns     driver, tt
Delay write, read, erase            19.99,       13.83,       edges, ss_hot
                                    21.74,       15.66,
                                    24.52 ns     16.06 ns
Edge write, read, erase             9.58,        9.64,        edges, ss_hot
                                    11.05,       11.04,
                                    10.00 ns     10.02 ns
Static power, 27 and 85 C           11.95,       6.78,        static, tt
                                    22.59 nW     21.27 nW
Write power at 1 MHz                62.31 uW     51.86 uW     dynamic, tt
==================================  ===========  ===========  ==============

The static and write power before come from the sign-off run of .ci/run on
d36eb44, whose cell and circuits are those of b6cbbf5. The schematic delay rose by 0.8 ns with the holds of 1.8 on
dset and dreset, which slow the stop edge of shifter_neg. The VNN p-well is
248 um2 now against 746 um2 before, and bench/wells.sp carries the new well
areas.

The table below gives the coupling between each complementary pair in the
extraction, which the first cell's alphabetical track order made each node's
largest. In the redrawn cell each node's largest neighbour is a rail.

==================  ===========  ===========
Pair                b6cbbf5      2284848
==================  ===========  ===========
dset, dreset        16.8 fF      0.47 fF
set, reset          19.9 fF      1.44 fF
latch, latchb       22.0 fF      1.78 fF
q1, q2              27.7 fF      0.91 fF
work, work_b        21.4 fF      1.44 fF
work, workb (neg)   13.3 fF      1.29 fF
==================  ===========  ===========

6.8 Matching
------------

Every matched group is drawn on one centroid between end dummies, and the
schematics hold the dummies too. The shifter_neg mirror is O D M M D O
(xmout, xmdio, xmmir), whose outer fingers drive reset, so its two end
dummies are off devices on reset and are real devices in the schematic. The
other dummies tie all their terminals to one rail and drop out of LVS. The
shifter_neg input pair (xmpb, xmpc) and both latch pairs are four fingers a
side as B B A A A A B B, so each side has two drain strips and latch and
latchb carry equal junctions. Their wiring is 14.13 and 14.10 fF, against
71 and 59 fF in the first cell. The shifter_pos input is N1 N3 N3 N1 N2 N2
and its mirror P2 P2 P1 P1 P2 P2, both between dummies.

6.9 Untied deep n-well
----------------------

With the tie of the deep n-well to VPP removed, the first cell still passed
DRC, LVS and extraction. In the redrawn cell the same slip (the VPP stripe
stopping short of the ring, and the VPP taps with it) also passes signoff's
LVS, which compares devices and ports but not a floating well. Magic does
extract the floating deep n-well as a node of its own, so the driver
configuration holds a project row, extra_nets, that counts the extracted
nets which the schematic lacks (wordline/extra_nets.py, at most 0). The
planted fault dnwell_untied is aimed at lvs and stays in as a miss, and the
same patch as dnwell_untied_nets is caught by extra_nets (1 net, signoff run
of the driver configuration on 83d4f6c).

6.10 MIM capacitors on metal 4 and 5
------------------------------------

The MIM capacitors moved from metal 3 and 4 (cap_mim_m3_1) to metal 4 and 5
(cap_mim_m3_2), with the same capacitance per area, so that metal 3 stays
free for the buses and risers. A bottom plate must keep 1.2 um from other
plates, and Magic keeps other metal 4 at 1.34 um from a MIM, so the QN
capacitor is 11.3 x 8.85 um between the WL and QN runs of metal 4. The
schematics name the new device and size.

7. Model
========

7.1 Single-row output stage rejected by the kit's model check
-------------------------------------------------------------

The first noise run of the read path used the output_stage schematic with
rows = 1. ngspice stopped at the kit's parameter check, which found Pclm
negative for MNE (20 um in four fingers) in its bin. The same schematic with
rows of 2 or more passes the check, so the 63-row aggregate never met it. The
noise run now holds the drawn row, whose extraction gives each finger as its
own 5 um device (model bench at tt).

7.2 A comparison read as a file name
------------------------------------

In the bank run's control block, `let ready_low = (ready_1 < 0.9) + ...` made
ngspice take the `<` as an input redirection, and the run stopped with
"no such variable". The comparison is written with `lt`.

7.3 Read noise set by the far section
-------------------------------------

The .noise run of the read path gives 92.3 uV rms at the far end of the row,
twice the kT/C of the whole 2 pF row (45.5 uV). The wire's resistors carry
almost all of it (8.15e-9 of 8.51e-9 V2 at tt), and the figure equals the
kT/C of the far section alone (480 fF, 92.9 uV), because 1.6 kOhm of wire
separates that node from the rest of the row's capacitance. MPW gives
3.6e-10 V2 and the VRD leg 1.0e-11 V2 (model bench at tt). The model
therefore states the far section's kT/C beside the figure from .noise.

7.4 Erase work edge slower than the model
-----------------------------------------

The model places the erase work edge 8.1 % early at tt (10.89 ns against
11.85 ns on the transistors), the largest gap of the six edges. The pull
path is fitted with VBOT held through 1 Ohm, while in the bank 64 rows pull
VBOT through one leg and its 22 pF hold capacitor, so VBOT sags further than
64 times the leg's resistance predicts during the edge. The gap is within the
specification's 15 %, so the model keeps one resistance per path.

8. Bank leakage and rails
=========================

8.1 Trapezoidal ringing in the leakage average
----------------------------------------------

With the trapezoidal rule and 20 ns steps, the bank's pin currents rang by
about 0.6 mA from step to step, and the v i average read -59.6 nW in read.
The bank leakage bench uses Gear integration, which gives 10.4 nW (tt).

8.2 Leakage read before it settled
----------------------------------

Windows 7 to 9 us into a mode drifted by up to 25 %, because floating nodes of
the switch stacks and of the rows settle slowly. Each mode is now held 100 us
and compared with a window at its middle, which leaves 4.1 % at 27 C (row
bank_settled).

8.3 Capacitor inductance doubled the rails run
----------------------------------------------

A 0.5 nH mounting inductance on the 100 nF decoupling rang with the rails' own
capacitance, and the rails bench took 4 min 18 s at tt instead of 2 min 5 s.
The delay moved by under 0.04 ns while the VPP peak rose to 170.5 mA. The
inductance is left out of the deck and this result is stated in the
datasheet.

9. Stress of the 1.8 V devices and the passives
===============================================

9.1 1.8 V input devices past the kit's model range
--------------------------------------------------

In the stress replay at tt (stress bench on c3f954d), the drawn driver's
1.8 V input-gate devices reach 2.06 V gate-source, 2.16 V drain-source and
2.13 V on a PMOS, against the 1.95 V to which the kit's models are valid. The
peaks fall at strobe and mode edges of the function run. No change has been
made. The specification allows VDD up to 1.98 V, itself above that range.

9.2 MIM margin on the QP node
-----------------------------

The MIM capacitor between VPP and the shifter_pos output node q2 peaks at
4.769 V at tt against the 5.0 V range of the kit's model, a margin of
0.231 V. At ff_hot, where VPP is 5 % higher, the driver's MIM capacitors
reach 5.013 V, 13 mV past that range (sign-off run on d36eb44). No change has
been made.

9.3 MIM capacitors back inside their range
------------------------------------------

The MIM capacitors of q2 and QP reached 5.013 V at ff_hot against the 5.0 V
range of the kit's model (stress bench, extracted, b6cbbf5). The excess was q2
kicked 0.288 V below HVGND through the first cell's wiring, where q2 carried
28 fF to q1 and 7 fF to set. In the redrawn cell q2 goes 0.126 V below HVGND
and the largest MIM voltage of the drawn driver is 4.851 V at ff_hot, and
4.853 V on the same capacitor in the bank's copies (stress bench, extracted,
2284848).

9.4 1.8 V devices after the stack changes
-----------------------------------------

The worst figure of each 1.8 V class at ff_hot is given below, from the stress
bench (extracted, b6cbbf5 and 2284848). With VDD at 1.98 V, no 1.8 V device
can stay within the 1.95 V of the kit's model range, and what the strobe
edges add on top of VDD has fallen from about 0.35 V to at most 0.27 V. The
largest gate-source values now belong to the bank's schematic copies at
power-up.

================================  ===================  ===================
Class, figure                     b6cbbf5              2284848
================================  ===================  ===================
nfet_01v8 gate-source             2.281 V (XMNI)       2.121 V (bank copy)
nfet_01v8 drain-source            2.320 V (XMNS)       2.243 V (xmna1)
pfet_01v8 gate-source             2.330 V (XMPI)       2.253 V (bank copy)
pfet_01v8 drain-source            2.247 V (XMPI)       2.110 V (xmpp)
================================  ===================  ===================

The largest gate-source of a g5v0d10v5 device is 4.966 V at ff_hot, on MNW
with QP a little above VPP at a work edge, against 5.080 V on xmlx before,
where reset lifted set through the first cell's wiring.

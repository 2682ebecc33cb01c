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

2.13 VHI precharged from VDD
----------------------------

The VHI selector conducts only once one rail leads the other by a PMOS
threshold. Until then the plates of 2.11 carry VHI at about the mean of VPP
and VRD, and VPP's p+ diffusions in the VHI wells take up the rest. In the
function bench, where all rails ramp together from 0 V, the source of xhi_vpp
reached 0.460 V forward at ss_hot and 0.530 V at ss_cold, and the drains of
the VISO pair followed it (stress bench on b6cbbf5).

VDD is up before any high rail, so a 4/1 um g5v0d10v5 NMOS follower from VDD
now charges VHI to VDD minus a threshold during the reset walk (0.57 V 5 us
into the startup bench at ss_cold, 0.63 V at 20 us). A rail that then ramps
pushes VHI up from that level through the plates, and the gap to the leading
rail never reaches forward bias. Once VHI passes VDD the follower has 0 V
gate-source and is off. It sits in rail_select, because rail_switch has no
VDD pin.

The junctions of the selector and of the VISO pair before (b6cbbf5) and after
the change (4b49459) are given below, each the worst over the function and
startup runs of the stress bench.

==================================  =========  =========  =========  =========
Junction                            ss_hot     ss_hot     ss_cold    ss_cold
                                    b6cbbf5    4b49459    b6cbbf5    4b49459
==================================  =========  =========  =========  =========
xhi_vpp source                      0.460 V    0.197 V    0.530 V    0.195 V
xiso_vpp drain (iso_p)              0.426 V    0.215 V    0.508 V    0.219 V
xiso_vmidp drain (VISO)             0.413 V    0.413 V    0.485 V    0.453 V
==================================  =========  =========  =========  =========

After the change the worst of xhi_vpp comes from a VTOP step of the function
bench and no longer from the ramp. The drain of xiso_vmidp still peaks when
VPP falls below a VISO that the pair can no longer discharge (2.15). The
junction figure is unchanged at 0.769 V (ss_hot) and 0.761 V (ss_cold),
because the eight worst junctions lie elsewhere. At ss_hot they are the
driver's x19, x47 and x70 (0.769, 0.671 and 0.623 V), xbot_gnd.xmpo and
xmpy (0.553 and 0.531 V, 2.16), the VISO buffer's xivpp_p2 (0.516 V, 2.14),
MPE of the 63-row aggregate (0.513 V, 4.4) and the driver's x11 (0.504 V).
The change is kept.

2.14 VISO buffer wells on VHI
-----------------------------

The gate of xiso_vpp couples to its n-well, which is on VHI since 2.12. In
cycle 6 of the startup bench VRD rises with VPP at 0 V, VHI follows VRD, and
the gate and the buffer's middle node were lifted to about 0.5 V, above a VPP
at 0 V. With the buffer PMOS xivpp_p1 and xivpp_p2 in n-wells on VPP, their
drains reached 0.532 V forward at ss_hot and 0.525 V at ss_cold (76.0 us).
Both n-wells are now on VHI, as the pair's is. In every mode VHI equals VPP,
so the buffer keeps its body bias and its speed.

The buffer's junctions before (4b49459) and after the change (bb43b17) are
given below, each the worst over the function and startup runs of the stress
bench. At ss_cold on bb43b17 only the startup run was made. xivpp_p1 now
peaks at a VTOP step of the function bench, where VHI dips 0.2 V below VPP
while it charges the VTOP switch gate, as at the source of xhi_vpp (2.13).

==================================  =========  =========  =========  =========
Junction                            ss_hot     ss_hot     ss_cold    ss_cold
                                    4b49459    bb43b17    4b49459    bb43b17
==================================  =========  =========  =========  =========
xivpp_p2 drain (iso_vpp_gate)       0.516 V    0.065 V    0.525 V    0.000 V
xivpp_p1 drain (iso_vpp_mid)        0.324 V    0.197 V    0.403 V    0.058 V
xivpp_n2 drain (iso_vpp_gate)       0.234 V    0.182 V    0.306 V    0.264 V
==================================  =========  =========  =========  =========

The eight worst junctions at ss_hot after the change are the driver's x19,
x47, x70, x11 and x30 (0.769, 0.671, 0.623, 0.504 and 0.502 V),
xbot_gnd.xmpo and xmpy (0.553 and 0.531 V, 2.16) and MPE of the 63-row
aggregate (0.513 V, 4.4). At ss_cold the same devices lead, from 0.761 V
down to 0.626 V. The change is kept.

2.15 VISO left above a falling VPP
----------------------------------

When VPP falls with VRD at 0 V, xhi_vpp takes VHI down with VPP to about a
threshold above HVGND, and the VPP plates of 2.11 then drag it a little
further. VISO can only follow through the pair, whose lower device had its
gate on VMID. With VNN absent, VMID sits at VPP/2, so VISO stayed a threshold
above VPP/2 and above the pair's n-well on VHI. The drain of xiso_vmidp
reached 0.413 V forward at 63.0 us of the startup bench at ss_hot and
0.453 V at 62.8 us at ss_cold (d847653).

Three changes were run on the startup bench. The first is kept.

#. The gate of xiso_vmidp is on HVGND (3a676b7). With both rails up HVGND is
   within 0.225 V of VMID, so the pair shares the span in erase as before,
   and the device's gate-drain voltage with VISO at VNN falls from up to
   4.95 V to 4.725 V at ff_hot. VISO now follows VPP down to about a
   threshold above HVGND whether VNN is up or not. The worst case moves to a
   VPP power-down with VNN up (72.5 us), where VMID at VNN/2 had let VISO
   fall lower, and VHI ends at the precharge level of 2.13.
#. The same with the VHI precharge follower widened from 4/1 to 20/0.5 um,
   to raise the level at which it holds VHI. The gain was 3 mV at ss_cold,
   and the change was dropped.
#. The same with eight of the twelve VHI plates to VPP moved to VRD, so a
   falling VPP drags VHI less. The falling VRD then drags VHI in its place,
   and the worst case rose to 0.454 V at ss_cold (39.5 us, VRD falling with
   VPP at 0 V). The change was dropped.

The junction of the pair before and after each change is given below, from
the startup run of the stress bench. The runs of changes 2 and 3 were made at
ss_cold only.

==================================  =========  =========  =========  =========
Change                              ss_hot     ss_cold    worst at   worst at
                                                          ss_hot     ss_cold
==================================  =========  =========  =========  =========
none (d847653)                      0.413 V    0.453 V    63.0 us    62.8 us
1, lower gate on HVGND (3a676b7)    0.343 V    0.387 V    72.5 us    72.5 us
2, with a 20/0.5 um follower                   0.384 V               72.5 us
3, with 8 VPP and 16 VRD plates                0.454 V               39.5 us
==================================  =========  =========  =========  =========

What remains is set by two thresholds. VISO stops about one PMOS threshold
above HVGND (1.0 V at ss_cold), and VHI about one NMOS threshold below VDD
(0.61 V at ss_cold). A VHI that held VDD itself would close the gap, but a
PMOS from VDD needs its n-well on VHI and forward-biases it while VDD ramps.
The eight worst junctions at ss_hot after change 1 are the driver's x19, x47,
x70, x11, x30 and x57 (0.769 to 0.488 V), xbot_gnd.xmpy (0.531 V, 2.16) and
MPE of the 63-row aggregate (0.489 V, 4.4).

2.16 Output of the VBOT gate shifter lifted at VNN power-down
-------------------------------------------------------------

The bank's shifter_neg copy xbot_gnd sits at work in idle, with its output
(QN, the select of the VBOT switch to HVGND) held at HVGND by its output PMOS
xmpo. In the last volt of a VNN power-down that PMOS loses its gate drive,
and the copy's own 200 fF plate from QN to VNN lifts QN with VNN. Its drain
reached 0.553 V forward at 213.5 us of the startup bench at ss_hot and
0.674 V at 49.0 us at ss_cold (bb43b17). One 30 x 30 um plate (about
1.8 pF) from that select to HVGND, in rail_switch, now divides the lift
down. It slows the shifter's output edge by a few nanoseconds, well inside
the 80 ns dead time.

The same copy's latchb node is lifted the same way through its 5 x 5 um
plate to VNN (1.5), and the latch node of the two copies at stop (xbot_vnn,
xiso_vnn) through their junctions to the VNN p-well. These are nodes inside
shifter_neg, which no load in rail_select or rail_switch reaches. Their
PMOS xmpy and xmpx need n-wells that stay above HVGND when VNN returns, for
example on VDD, which is up before and after every high rail. The same
n-wells would cure xmpo as well.

The junctions before (bb43b17) and after the change (d847653) are given
below, from the startup run of the stress bench.

==================================  =========  =========  =========  =========
Junction                            ss_hot     ss_hot     ss_cold    ss_cold
                                    bb43b17    d847653    bb43b17    d847653
==================================  =========  =========  =========  =========
xbot_gnd.xmpo drain (QN)            0.553 V    0.102 V    0.674 V    0.118 V
xbot_gnd.xmpy drain (latchb)        0.531 V    0.531 V    0.650 V    0.650 V
xbot_vnn.xmpx drain (latch)         0.356 V    0.356 V    0.426 V    0.426 V
==================================  =========  =========  =========  =========

The eight worst junctions at ss_hot after the change are the driver's x19,
x47, x70, x11, x30 and x57 (0.769 to 0.488 V), xbot_gnd.xmpy (0.531 V) and
MPE of the 63-row aggregate (0.513 V, 4.4). At ss_cold they run from
0.761 V (x19) to 0.622 V (x57), with xbot_gnd.xmpy at 0.650 V and MPE of the
aggregate at 0.653 V. The change is kept.

2.17 Keeper node of the VPP switch below HVGND
----------------------------------------------

The keeper of 2.8 is two 120 um NMOS in series from the VPP switch gate to
HVGND, the upper one gated by the buffer's middle node and the lower one by
the sense inverter. When the switch is released the middle node falls first
and opens the upper device, the lower one opens a few nanoseconds later, and
the node between them floats while the sense gate falls by VHI. Its n+
reached 0.308 V forward at ss_hot (bb43b17) and 0.364 V at ss_cold
(4b49459) in the function bench. Two changes were run on the function bench.

#. The two gates swapped (b7039a9), so that the lower device opens first and
   the upper one ties the node to the rising switch gate until it opens. The
   node stayed within 0.03 V of HVGND (1bdcbde), but the upper device's
   channel, still on while the switch gate rose, lifted its gate, the sense
   node, above VHI, and the drain of the sense PMOS xtvpp_ps reached 0.944 V forward at ss_hot
   and 0.996 V at ss_cold (1bdcbde and 494bda3, 34.36 us, the largest
   junction of those runs). The swap was reverted.
#. The original order with a 20 x 20 um plate (about 0.8 pF) from the middle
   node to HVGND (2a278cb, run with the VTOP plates of 2.19 still in), which
   divides the kick down.

The junctions of the keeper and its sense inverter after each change are
given below, from the function run of the stress bench.

==================================  =========  =========  =========
Junction                            before     swapped    plate
==================================  =========  =========  =========
xtvpp_ka source, ss_hot             0.308 V    0.028 V    0.088 V
xtvpp_ka source, ss_cold            0.364 V    0.026 V    0.092 V
xtvpp_ps drain (sense), ss_hot      0.025 V    0.944 V    0.026 V
xtvpp_ps drain (sense), ss_cold     0.026 V    0.996 V    0.027 V
==================================  =========  =========  =========

The plate is kept (before is bb43b17 at ss_hot and 4b49459 at ss_cold).
With the switch off both keeper devices are open and the plate settles
slowly through their leakage, so the bank leakage bench at tt, 27 C, reads
a drift of 6.56 % on 89e251a against 3.41 % on 1bdcbde, most of it in read
(12.33 nW in the first window, 11.49 nW in the second). The share per row is
unchanged at 0.199 nW (27 C) and 2.855 nW (85 C).
After it, the worst bank junctions of the function run are the cascode
drains of the shifter_neg copies (0.450 V at ss_hot, 0.487 V at ss_cold)
and node x of the 63-row aggregate (0.388 and 0.445 V), and the worst of
all are the driver's x19 and x47 (0.777 and 0.675 V at ss_hot).

2.18 n+ nodes below VNN at VNN power-down
-----------------------------------------

When VNN returns to 0 V, n+ nodes in the VNN p-wells that nothing drives
follow it only through their capacitance, and part of that goes to nodes
that stay put. In the bank's shifter_neg copies these are the cascode drains
left floating by the input leg that is off (dset at stop, dreset at work).
The cascode pulls them along until VMID, which falls to VNN/2 with VPP
absent, is less than a threshold above them, and they end 0.30 V (ss_hot)
and 0.44 V (ss_cold) below VNN at 74.0 us of the startup bench (d847653).
In the drawn row the mirror diode node (x7) is worse, 0.409 V at ss_hot
and 0.584 V at ss_cold at 41.0 us. It is already 0.14 V below VNN before
the ramp, because the fall of VMID by VPP/2 at the VPP power-down just
before pushes it there, and no device of the mirror can pull it back up.

The cascode gates of the three bank copies were tied to HVGND instead of VMID
in rail_select, so that they stay on for the last volt of the ramp. The run
was made at ss_cold only. The copies' cascode drains fell from 0.438 to
0.403 V and from 0.423 to 0.385 V, now at 28.5 us, and the last 0.8 V of the
ramp still leaves the node behind. The change was dropped, because it moves
the copies away from the row's bias for 35 mV.

No load or supply of rail_select reaches these nodes. A cure lies inside
shifter_neg, for example a weak device that holds the idle cascode drain at
its input rail, and for the row's diode node less coupling to VMID in the
drawn cell.

2.19 VTOP decoupling tried
--------------------------

Between the opening of one VTOP switch and the closing of the next, VTOP is
held only by the rows' n-wells and the switch junctions, about 10 pF. The
HVGND switch gate falling on release pulled it 0.08 V below HVGND, and the
1.4 mm VRD switch gate, which must fall by about 3 V before its channel
conducts, pulled it down by up to 0.18 V. Every VTOP n-well then sits
forward of the substrate for a few nanoseconds, and a row's node y left
above HVGND (4.3) adds the dip to its own lift. Twenty-four 30 x 30 um plates
(about 44 pF) from VTOP to HVGND held the dips to 0.05 V (494bda3). The VPP
switch's weak turn-on of 2.8 then charged 54 pF instead of 10 pF, and the
VTOP rise into write took 12 ns (10 to 90 %) instead of 7 ns at ss_hot.

The VTOP junctions and node y before (1bdcbde) and after the change (494bda3)
are given below, from the function run of the stress bench.

=================================  =========  =========  =========  =========
Junction                           ss_hot     ss_hot     ss_cold    ss_cold
                                   1bdcbde    494bda3    1bdcbde    494bda3
=================================  =========  =========  =========  =========
VTOP switch to HVGND, drain        0.184 V    0.048 V    0.185 V    0.047 V
aggregate MPW drain (VTOP well)    0.183 V    0.047 V    0.184 V    0.047 V
row MPE drain (y)                  0.370 V    0.304 V    0.442 V    0.359 V
aggregate MPE drain (y)            0.341 V    0.341 V    0.455 V    0.394 V
=================================  =========  =========  =========  =========

What was left of y is the park step into idle of 4.3 itself (0.34 V for the
aggregate at ss_hot, at the end of the reset walk at 51.8 us), so the plates
did not bring y below 0.3 V, and they also slowed the word line. The edges
bench at ss_hot gives the figures below, with the plates (259959f) and with
only the plates taken out of the same netlist. The plates were removed
(89e251a).

===========  ======  ==============  =============
Row          Limit   with plates     without
===========  ======  ==============  =============
delay_write  40 ns   20.10 ns        19.99 ns
delay_read   40 ns   21.90 ns        21.74 ns
edge_write   25 ns   10.15 ns        9.58 ns
edge_read    25 ns   11.52 ns        11.05 ns
===========  ======  ==============  =============

2.20 Junction figure after 2.13 to 2.19
---------------------------------------

The stress bench on 89e251a, which holds 2.13 to 2.17 and the sequencer
order of 4.3, gives the junction figure below with the eight worst junctions
of each corner. It is 8 mV above the 0.769 V of b6cbbf5 at ss_hot and 13 mV
above the 0.761 V at ss_cold. The rise is the driver's x19 (the drawn
shifter_neg's dreset node), whose worst event at ss_hot moved from 55.8 us
to 22.5 us of the function bench with the step order of 4.3.
Of the eight, only xbot_gnd.xmpy (2.16) and MPE of the 63-row aggregate
(4.4) belong to the bank's own netlists, and both lie in subcircuits that
rail_select and rail_switch only instantiate.

=========================  ================  ================
Junction                   ss_hot            ss_cold
=========================  ================  ================
junction_forward_v         0.777 V           0.774 V
driver x19 (dreset)        0.777 V           0.774 V
driver x47 (dset)          0.675 V           0.675 V
driver x70 (q1)            0.623 V           0.719 V
xbot_gnd.xmpy (latchb)     0.531 V           0.650 V
driver x11 (MPE, y)        0.503 V           0.656 V
aggregate MPE (y)          0.489 V           0.652 V
driver x30 (QP)            0.502 V           0.626 V
driver x57 (latch)         0.488 V           0.622 V
=========================  ================  ================

2.21 VMID held near HVGND at a VNN power-down
---------------------------------------------

After 2.13 to 2.20 and the redrawn row, the stress bench on 1f26a47 gives
0.351 V at ss_hot and 0.482 V at ss_cold, both from the startup run. The
worst junctions of the two corners are given below with the event that sets
each. A dash marks a junction that is not among the eight worst of that
corner, whose eighth is 0.329 V at ss_hot and 0.364 V at ss_cold.

=================================  ========  ========  ===================================
Junction                           ss_hot    ss_cold   Event in the startup run
=================================  ========  ========  ===================================
driver x75 (dset, drawn row)       0.351 V   0.482 V   VNN returns with VPP down, 28.5 us
bank copies, idle cascode drains   0.335 V   0.470 V   the same, 28.5 us
xivnn_p2 drain (iso_vnn_gate)      0.346 V   \-        VPP ramps with VNN down, 21.1 us
xiso_vmidp drain (VISO)            0.342 V   0.387 V   VPP falls with VNN up, 72.5 us
xbvnn_p1 drain (bot_vnn_mid)       0.340 V   0.410 V   after VNN returns, 49.3 and 65.8 us
xivnn_p1 drain (iso_vnn_mid)       0.329 V   0.422 V   after VNN returns, 41.0 and 32.0 us
xiso_vpp.xmnq source (QP)          \-        0.364 V   VPP falls with VNN down, 215.0 us
=================================  ========  ========  ===================================

The bank copies are xbot_vnn.xmcb, xiso_vnn.xmcb and xbot_gnd.xmcc. The
causes are listed below.

- The cascode drains are the case of 2.18. With VPP down, VMID sits at VNN/2,
  so the cascode loses its gate drive about two thresholds before VNN reaches
  0 V, and the idle drain follows the rest of the ramp only through its own
  junction.
- The middle nodes of the VNN-side buffers of rail_switch float while VNN is
  at 0 V. VNN returning lifts them about 0.4 V above HVGND, where they stay
  until the next VNN ramp, and their PMOS drains sit forward of the HVGND
  n-well. The figure peaks a little later, while VPP ramps. The gate node of
  the VISO buffer is kicked up when VPP ramps with VNN down, because VISO
  pulls iso_n up through xiso_vmidn and iso_n couples into it through the
  60 um xiso_vnn.
- xiso_vmidp is the case of 2.15.
- The QP of the VISO gate shifter is dragged below HVGND as VPP falls to 0 V.
  It belongs to a VPP power-down and is not taken up here.

A device inside shifter_neg, as 2.18 suggests, was not tried. In the last
volt of the ramp every node of the shifter except VDD and the 1.8 V nodes of
its input gate is within a few hundred millivolts of HVGND, so only a gate
in the VDD domain could turn a device on there. At stop the idle drain sits
at VNN, and a device that joins it to anything under such a gate sees up to
6.7 V gate-source.

The second attempt holds VMID up instead. A 1/0.5 um NMOS in the bank's VNN
p-well, from HVGND to VMID with its gate on HVGND, holds VMID within a
threshold of HVGND while VPP is down (45925d1). The VNN ramp then carries
VMID above HVGND, and the cascodes keep their drive to the end of it.
With both rails up VMID is within 0.225 V of HVGND and the device is off.
The eight worst junctions of each corner on 45925d1 are given below, and a
dash again marks one below the eighth (0.270 V at ss_hot, 0.341 V at
ss_cold). All but the last two come from the startup run.

=================================  ========  ========  ===================================
Junction                           ss_hot    ss_cold   Event
=================================  ========  ========  ===================================
xivnn_p2 drain (iso_vnn_gate)      0.346 V   0.341 V   VPP ramps with VNN down, 21.1 us
xiso_vmidp drain (VISO)            0.342 V   0.387 V   VPP falls with VNN up, 72.5 us
xbvnn_p1 drain (bot_vnn_mid)       0.340 V   0.410 V   after VNN returns
xivnn_p1 drain (iso_vnn_mid)       0.329 V   0.422 V   after VNN returns
xbgnd_n3 drain (bot_gnd_gate)      0.295 V   0.349 V   VNN returns, 83.5 and 41.0 us
xbgnd_p2 drain (bot_gnd_mid2)      0.279 V   0.341 V   VNN returns
xbgnd_n1 drain (bot_gnd_mid1)      \-        0.341 V   VNN returns with VPP down, 74.0 us
xiso_vpp.xmnq source (QP)          \-        0.364 V   VPP falls with VNN down, 215.0 us
driver x7 (MPE, y)                 0.272 V   \-        function run, 24.3 us
aggregate MNW drain (x)            0.270 V   \-        function run, 59.0 us
=================================  ========  ========  ===================================

The cascode drains of the row and of the copies have left the list, and the
junction figure falls to 0.346 V at ss_hot and 0.423 V at ss_cold. The same
run gives 5.084 V gate-source on xbot_vnn.xmcb at 57.0 us (ss_hot, 5.022 V
at ss_cold) against the project's 5.0 V, and 5.084 V across the VMID plates
of protect_bias against the 5 V of the MIM. Both come from a power-up with
VNN first. The clamp holds VMID above VNN/2 while VPP is down, VPP then
carries it up by VPP/2, and it stays above the midpoint by the same amount
for the divider's time constant of about 50 us. The lift at the end of a
VNN power-down and the offset after a VPP power-up are the same charge, so
no size of clamp gives the one without the other. The clamp was removed
(351d926).

A cure needs a cascode bias that equals VMID with both rails up and is
lifted from VDD while VNN returns. VMID, with its 22 pF and 9 MOhm, keeps
every such lift for tens of microseconds, so the bias would be a net of its
own. It would reach the row through a port of the driver, which this change
does not add.

2.22 VNN-side buffer PMOS of rail_switch on VHI
-----------------------------------------------

The third attempt takes the buffer nodes of 2.21. The first PMOS of the VBOT
buffer (xbvnn_p1) and both PMOS of the VISO buffer on the VNN side (xivnn_p1
and xivnn_p2) now sit in n-wells on VHI instead of HVGND (baa0de2). While the
rails are down, the VDD precharge of 2.13 holds VHI near 0.6 V, above the
0.4 V that the floating nodes are left at, and in every mode VHI equals VPP,
so the devices only lose some drive to the body effect. Their junctions
before (1f26a47) and after the change (baa0de2) are given below, from the
startup run of the stress bench. After the change none of the three is among
the eight worst of either corner, whose eighth is then 0.270 V at ss_hot and
0.341 V at ss_cold.

=================================  ========  ========  ========  ========
Junction                           ss_hot    ss_hot    ss_cold   ss_cold
                                   1f26a47   baa0de2   1f26a47   baa0de2
=================================  ========  ========  ========  ========
xivnn_p2 drain (iso_vnn_gate)      0.346 V   below     below     below
xbvnn_p1 drain (bot_vnn_mid)       0.340 V   below     0.410 V   below
xivnn_p1 drain (iso_vnn_mid)       0.329 V   below     0.422 V   below
=================================  ========  ========  ========  ========

The middle PMOS of the VBOT-to-HVGND buffer (xbgnd_p2) was then moved to VHI
as well (91c190b), for the lift of bot_gnd_mid2 that 2.21 shows. Its drain
had been clamping that node, and without the clamp the lift moved on to the
drain of xbgnd_p1, which reached 0.416 V at 20.9 us (ss_hot) and 0.560 V at
21.0 us (ss_cold) while VPP ramped with VNN down. That step was reverted
(8c710ac), and the rest of the change is kept.

The eight worst junctions of each corner on baa0de2 are given below. The
junction figure is unchanged at 0.351 V (ss_hot) and 0.482 V (ss_cold),
because the cascode drains of 2.21 set it.

=================================  ========  ========  ===================================
Junction                           ss_hot    ss_cold   Event in the run
=================================  ========  ========  ===================================
driver x75 (dset, drawn row)       0.351 V   0.482 V   startup, 28.5 us
bank copies, idle cascode drains   0.335 V   0.470 V   startup, 28.5 us
xiso_vmidp drain (VISO)            0.342 V   0.387 V   startup, 72.5 us
xiso_vpp.xmnq source (QP)          \-        0.364 V   startup, 215.0 us
xbgnd_n3 drain (bot_gnd_gate)      0.295 V   0.349 V   startup, 60.0 and 41.0 us
xbgnd_p2 drain (bot_gnd_mid2)      0.279 V   0.341 V   startup, 49.1 and 60.2 us
driver x7 (MPE, y)                 0.272 V   \-        function, 24.3 us
aggregate MNW drain (x)            0.270 V   \-        function, 59.0 us
=================================  ========  ========  ===================================

What remains of the VNN power-down cause is the cascode drains, which need
the bias net of 2.21, and the VBOT-to-HVGND buffer, whose gate node is left
below VNN and whose middle node is lifted above HVGND when VNN returns.

The other rows hold on 8c710ac and c639747, which carry the devices of
baa0de2, and their figures are given below. The largest gate-source of the
stress bench on baa0de2 is 4.464 V at ss_hot and ss_cold, as on 1f26a47.

===============  ============  =======  ================================
Row              Bench         Corner   Figure
===============  ============  =======  ================================
function         function      tt       0 errors
delay_*          edges         ss_hot   13.82, 15.67 and 16.22 ns
rail_delay       rails         ss_hot   16.22 ns
startup          startup       ss_cold  0.037 V
startup_current  startup       ss_cold  1.32 mA
vrd_first        rail_switch   tt       0.019 V
bank_share       bank_leakage  tt       0.174 nW (27 C), 2.917 nW (85 C)
bank_settled     bank_leakage  tt       7.67 % (27 C)
===============  ============  =======  ================================

The delays are for write, read and erase. On 1f26a47 the bank leakage bench
gives 0.171 nW, 2.914 nW and 7.80 %.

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

3.3 Node y held by a capacitor
------------------------------

Outside erase both MPE and MPEI are off, so node y floats. Two bank and
sequencer changes left it where it was (4.3 and 4.4), and with every other
case of the driver mended it set the junction figure of the merged tree:
0.465 V at ss_hot and 0.635 V at ss_cold, both at 21.0 us of the startup
bench, where VISO rises with VPP while VNN is absent (stress bench on
4eb8040). This is the third attempt on the node. A 10 x 10.4 um MIM (about
210 fF) from y to HVGND, some fifteen times the MPEI gate overlap, now
divides the lift from VISO and from the QN park step. It lies over MPE and
MPEI between the WL and QP runs of metal 4, with its top plate reaching the
out_y track through a metal 4 island left of the plate, and y stays within
about 4 V of HVGND (3.14 V at ss_hot). The cell keeps its size and passes DRC
and LVS. y is no longer among the eight worst junctions of either corner.

==========================  ==========  ==========  ==========
Figure                      Corner      before      with xcy
==========================  ==========  ==========  ==========
junction_forward_v          ss_hot      0.465 V     0.351 V
junction_forward_v          ss_cold     0.635 V     0.482 V
delay_erase                 ss_hot      16.06 ns    16.22 ns
edge_erase                  ss_hot      10.02 ns    10.34 ns
model_delay                 ss_hot      9.55 %      11.87 %
==========================  ==========  ==========  ==========

The figures with the capacitor come from `signoff sim` runs of the stress,
edges and model benches on fac7949. The junction figures before come from the
stress bench on 4eb8040, and the delays before from the edges bench (6.7) and
the model bench at ss_hot on 2284848, whose driver cell is that of 4eb8040. The
erase work edge now also charges y as WL falls, which the model leaves out, so
its agreement on that edge went from 9.6 to 11.9 %.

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

4.3 QN parked after the VTOP step
---------------------------------

On the way out of erase QN was parked before VTOP moved to the new mode's
rail. The park step raises QN from VNN to HVGND, which turns MPE off and
lifts every row's node y (the MPE drain, floating once MPE is off) through
its gate-drain capacitance, by 0.27 to 0.38 V. The VTOP switches then change
over, and VTOP dips below HVGND twice, by about 0.08 V when the HVGND switch
opens and by up to 0.18 V when the VRD or VPP switch gate falls before its
channel conducts. In erase to read at 15.9 us of the function bench the
junction of y to the VTOP n-well reached 0.407 V at ss_hot (bb43b17), and
0.460 V at ss_cold (4b49459) in the change to read at 60.5 us.

QN is now parked as the last rail step, after VTOP has reached its new rail
(1bdcbde). Until then QN stays at stop and MPE holds y at HVGND, as it does
while VISO and VBOT move. Into write or read the park then lifts y under a
VTOP at VPP or VRD, where the junction is reverse-biased. Both shifters are
still at stop while VTOP moves, QN is parked only with VBOT at HVGND, and the
change takes as many clock cycles as before. The sequencer testbench and the
reset test pass with no failures.

Into idle VTOP stays at HVGND, so the park step still leaves y 0.33 to
0.38 V above it at ss_cold, and the next VTOP step adds its dip. The worst of
y over the function bench moves to that case (idle to read at 24.25 us).

=============================  =========  =========  =========  =========
Junction                       ss_hot     ss_hot     ss_cold    ss_cold
                               bb43b17    1bdcbde    4b49459    1bdcbde
=============================  =========  =========  =========  =========
row MPE drain (y)              0.407 V    0.370 V    0.443 V    0.442 V
aggregate MPE drain (y)        0.398 V    0.341 V    0.460 V    0.455 V
=============================  =========  =========  =========  =========

The change is kept. 4.4 gives the power-up case of the same node.

4.4 Node y while VPP ramps with VNN absent
------------------------------------------

When VPP comes up before VNN, VISO follows VPP while every QN is at stop at
0 V, so MPE cannot conduct and node y of every row floats. VISO's rise then
lifts y through the MPEI gate, and the junction of y to the VTOP n-well,
whose VTOP the HVGND switch holds, reaches 0.513 V at 20.76 us of the
startup bench at ss_hot and 0.657 V at 21.0 us at ss_cold (d847653, the
worse of MPE in the row and in the aggregate, which lie within 0.01 V of
each other). Two bank changes were run on the startup bench, and neither
moves it.

#. The VISO pair's lower gate on HVGND (2.15, 3a676b7). VISO rises a little
   earlier in the ramp, which gives 0.503 V at ss_hot and 0.656 V at
   ss_cold.
#. The VTOP plates of 2.19 (494bda3). The HVGND switch already holds VTOP,
   which gives 0.656 V at ss_cold.

The node can only be held by MPE, whose gate needs VNN, or by VISO staying
low until VNN is up. The second would need a VNN detector in the VPP domain
and a new hold for VBOT, which the VISO-gated hold of 2.7 covers today, so it
changes the power-up state of the architecture and was not tried. Within the
row, more capacitance from y to HVGND, or a hold on y, would divide the lift.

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

5.4 One reader of printed figures
---------------------------------

Four readers took "name = value" lines apart, each by its own rule. The
model's block runs skipped a value that was not a number, the crossing table
took a number followed by other words, the datasheet tables took any leading
digits, and the plot scripts skipped a line with more words after its value.
They are now one reader in wordline/figures.py. A figure line holds a name, an equals sign and a value,
and may carry more words after the value (an ngspice measure line carries
at=, from= or targ=). A value that is no finite number, a name printed twice
with two values, and a required name that is missing each fail the read. The
crossing table adds its own failure pattern, so a failed measure still voids
a run there.

The noise listing of the model's read path run (ngspice's print of every
source) is read by the same code, with dotted instance paths allowed as
names. The 48 logs of the benches and the sweeps run at tt on b6cbbf5 were
read with the four old readers and with the new one. Every figure that an
old reader found, the new one gives with the same value. The crossing
table's reader now lowercases names, as the others did.

5.5 One home for deck plumbing
------------------------------

The stress replay and the model's block runs each wrote a deck from a bench
with the sign-off header and netlist, ran ngspice and read its log for
failures, in wordline/stress.py and again in model/decks.py. Both now use
wordline/decks.py, which holds the replay of a bench deck (its includes
inlined, $ROOT replaced, its own copies of the sign-off cells dropped), the
setting of a deck's parameters, the dropping of top-level instances and one
runner that writes a deck into the bench's folder, runs it and fails on an
error line or a missing figure. The model bench, the sweeps and the stress
replay take that runner from the sign-off environment.

The stress bench at tt on b6cbbf5 and on 443f7b5 printed the same log, line
for line, with the extracted driver (vgs_max_v 4.7871 V, vds_max_v 7.7890 V,
junction_forward_v 0.6989 V).

5.6 One aggregate of the bank
-----------------------------

The other 63 rows of the bank were built three ways: the bank subcircuit of
bench/bank.sp, an inline copy of 64 rows in the bank leakage bench, and text
that the sweeps wrote into the edges deck (an idle driver with its wells and
load, and two bank instances). The bank leakage bench now places the bank
subcircuit with 64 rows, whose gates copy the bench's QP and QN sources. The
1 kOhm resistors that fed those gates went with the inline copy, because a
dependent source now drives them. The rows that the sweeps take off the
strobe are a second subcircuit of bench/bank.sp (idle_rows), one idle
driver with its wells and load and the bank behind its QP and QN. The
sweeps set the row scale and the number of live rows through two
parameters of the edges deck and add one idle_rows instance, so they no
longer rewrite the deck's lines. Dropping an instance now leaves lines
inside a subcircuit alone, which the idle rows need because they hold an
instance of the same name as the edges deck's bank.

The sweeps at tt on b6cbbf5 and on b0e93ac (the sweeps configuration run
with one job) printed the same figures, and the six
transistor runs the same logs, to the last digit. The slowest delay of each
transistor run is given below.

===========  =====  ======  ==========  ==========
Case         Rows   Load    b6cbbf5     b0e93ac
===========  =====  ======  ==========  ==========
load_0p5pf   64     0.5 pF  13.335 ns   13.335 ns
load_1p0pf   64     1 pF    14.963 ns   14.963 ns
load_2p0pf   64     2 pF    18.213 ns   18.213 ns
load_4p0pf   64     4 pF    26.967 ns   26.967 ns
rows_1       1      2 pF    18.262 ns   18.262 ns
rows_8       8      2 pF    18.238 ns   18.238 ns
===========  =====  ======  ==========  ==========

The bank leakage bench still drives the rail selects and the row gates from
its own copy of the sequencer's step times. Driving it from the sequencer in
d_cosim would need the clock over the whole 500 us run, about eight times
the function bench, and was not done.

The bank leakage bench at tt, at both of its temperatures, on b6cbbf5 and
on b0e93ac is given below. None of its 13 figures moved by
more than 0.001 %.

=======================  ==========  ==========  ==========  ==========
Figure                   27 C        27 C        85 C        85 C
                         b6cbbf5     b0e93ac     b6cbbf5     b0e93ac
=======================  ==========  ==========  ==========  ==========
bank_idle_nw             10.2231     10.2231     85.4457     85.4457
bank_write_nw            12.6802     12.6801     182.675     182.675
bank_read_nw             10.4503     10.4503     107.601     107.601
bank_erase_nw            9.91482     9.91482     57.6349     57.6348
bank_share_nw            0.198127    0.198126    2.85429     2.85430
bank_leakage_drift_pct   4.05        4.05        0.2152      0.2152
=======================  ==========  ==========  ==========  ==========

5.7 Block bench stress from the stress replay
---------------------------------------------

The shifter_pos, shifter_neg and rail_switch benches measured stress from
hand-written lists of node differences. The shifter_pos list put a
gate-source term (gs_mp1) into vds_max_v and left out the park hold device
XMNH, and the rail_switch list left out the tapered gate buffers. Each of
these benches now writes its waveforms (block.raw) from a control block,
and its post step, ``python3 -m wordline.stress --block CELL``, reads the
deck that sign-off ran (run.sp) and judges every device under every
instance of the block with the code of the stress replay. The figures keep
their names (vgs_max_v, vds_max_v, and vgd_max_v of shifter_neg), and the
post step adds body-source, junction, passive and class figures. The
crossing runs take the same post step, and the crossing table reads its log
beside the ngspice log. The model bench replays the rail_switch bench
without its control block, so its leg run writes no waveforms.

The control block ends with quit, because in batch mode ngspice repeats the
analysis after a control block when the deck holds .meas lines, and then
prints every measure a second time as failed.

The stress figures at tt on b6cbbf5 (hand lists) and on 5ad78c1 (post step)
are given below, from runs with mismatch off. The hand-listed devices held
the worst case in every bench, so no figure moved. The gs_mp1 term in the
old vds_max_v of shifter_pos was below ds_q2, which set the figure.

============  ==========  ==========  ==========  ===============
Bench         Figure      b6cbbf5     5ad78c1     Worst device
============  ==========  ==========  ==========  ===============
shifter_pos   vgs_max_v   4.58677     4.5868      xdut.xmp5
shifter_pos   vds_max_v   4.58677     4.5868      xdut.xmp2
shifter_neg   vgs_max_v   4.53059     4.5306      xdut1.xmno
shifter_neg   vds_max_v   6.32487     6.3249      xdut1.xmpb
shifter_neg   vgd_max_v   6.42572     6.4257      xdut1.xmpb
rail_switch   vgs_max_v   4.58101     4.5810      xdut.xiso_vmidp
rail_switch   vds_max_v   7.79242     7.7924      xdut.xiso_vmidn
============  ==========  ==========  ==========  ===============

Every other figure of the three benches is unchanged except three static
current readings, which are not rows. With the measure expressions gone,
ngspice takes other time steps, and the average currents of shifter_pos at
work move from 6.5 to 88.8 pA (VDD) and from 49.0 to 40.7 pA (VPP). In
rail_switch the VMID pin current moves from -5.3e-19 to 6.1e-20 A, which is
zero. The shifter_pos readings are set by the time steps more than by the
circuit. With the bench's largest step cut from 10 to 2 ns, the deck of
b6cbbf5 reads 64.5 pA at VPP at work and the new deck 168 pA, and the new
deck's static_nw rises from 0.368 to 0.837 nW (both decks as sign-off wrote
them at tt, run again in ngspice). At the bench's own 10 ns step,
static_nw stays 0.368 nW, set by the first stop state. The row
shifter_pos_static therefore carries about 0.5 nW of numerical spread,
inside its 5 nW.

The class figures show one device past its model range in the block
benches at tt. In shifter_neg, xdut1.xmna1 (nfet_01v8) sees 2.170 V
drain-source at 21.0 us, during the check that en low blocks the strobe,
against the 1.95 V to which the kit's 1.8 V models are valid (design review
finding M7). No row holds the block benches' class figures.

5.8 One harness for the macro benches
-------------------------------------

The function, startup, static, dynamic, edges, rails and model bank benches
each held their own copy of the macro harness: the source resistors of the
clock, reset and mode inputs, the strobe buffer, the sequencer, the row load
and the bank aggregate. That harness is now bench/harness.sp, and the macro
comes from one of two small includes beside it. bench/macro.sp places the
macro (wordline) with its row's well junctions, and bench/sensed.sp places
the copy with 0 V sense sources on the driver's pins, which the static and
dynamic benches need. Both name the macro xwl, so the harness copies the
live row's QP and QN into the bank from one place. Each bench keeps its
supplies, its stimulus, its probes and its measures. The two parameters
that the sweeps set (5.6) moved from the edges deck into the harness.

Three names changed. The sensed macro of the static and dynamic benches was
xmac and is now xwl, so their power terms in signoff/wordline.toml read
v.xwl.vs_vdd and so on. The rails bench keeps its 1 kOhm strobe source
resistor, which now sits ahead of the harness's net stb_src (its own source
is stb_pulse). The wells of the sensed benches were included twice, which
ngspice reported as a redefinition, and are now included once.

Every bench was read with the project's netlist reader before and after the
change. The function, startup, edges and model bank benches hold the same
356 leaf instances on the same nets, and the static, dynamic and rails
benches the same ones with the names above.

The benches at tt on b6cbbf5 and after the change are given below, with
mismatch off. The stress, model and paths benches ran on ed4cbdb. The
others ran on the same benches without the block bench change of 5.7,
which touches none of them. The function, startup, edges, dynamic, stress
and paths benches printed every figure unchanged, and no figure of the
static, rails and model benches moved by more than 0.04 %.

==========  ===================  ==========  ==========
Bench       Figure               b6cbbf5     after
==========  ===================  ==========  ==========
function    errors               0           0
function    rail_peak_ma         128.625     128.625
startup     wl_peak_v            0.0655211   0.0655211
startup     supply_peak_ma       1.3394      1.3394
static      power_nw, 27 C       11.9525     11.9525
static      power_nw, 85 C       22.5905     22.5904
dynamic     power_uw             62.3089     62.3089
edges       delay_max_ns         18.213      18.213
edges       edge_read_ns         9.31828     9.31828
rails       delay_max_ns         18.2092     18.2092
rails       vpp_write_droop_mv   5.52599     5.52599
model       delay_error_pct      8.07        8.07
model       read_noise_uv        92.27       92.27
paths       path_ohm             1104.2      1104.2
stress      vgs_max_v            4.7871      4.7871
stress      vds_max_v            7.789       7.789
stress      junction_forward_v   0.6989      0.6989
==========  ===================  ==========  ==========

The model bench also replays the rail_switch bench for its legs, now
without that bench's control block (5.7), and its leg figures and path_ohm
are unchanged.

5.9 Planted VTOP fault seen again on the word line
--------------------------------------------------

The entry vtop_gates_on_vpp (5.3) was not caught from 7ac724b on. In the
sign-off run of .ci/run on a666e04 the row startup failed with the patch
applied, and sign-off asked for the pending row to go. The startup bench with
the patch (schematic bank, extracted row, 1f26a47) gives the figures below.
The slip is seen at ff_hot only, where the three VTOP switches that it turns
on together are strongest against the 800 um leg to HVGND and VTOP rises
further than at the other corners. The row startup_current still catches the
slip at every corner.

==========  ==============  ===================
Corner      wl_peak_v       supply_peak_ma
==========  ==============  ===================
tt          0.046 V         119.4 mA
ss_cold     0.043 V         98.8 mA
ss_hot      0.040 V         90.2 mA
ff_hot      0.706 V         134.7 mA
==========  ==============  ===================

Both entries stay in. The margin of the first is 0.21 V at one corner, so it
may drop out again with a stronger VTOP leg to HVGND, which startup_current
would still see.

5.10 Static erase window inside the y discharge
-----------------------------------------------

The static bench averaged each state over its last microsecond, 3 us after
the state's edge. Since the y hold of 3.3, the erase work edge leaves its
charge on node y, which returns it into VBOT through a subthreshold path at a
current that falls as about 1/t rather than exponentially. The erase-on
window therefore read 15.96 nW at tt, twice every other state, and most of
it was the VBOT term. The bench now holds erase 30 us before its window. The
erase-on state read at three delays after its edge is given below (static
bench, tt, 27 C, extracted row, circuit of 3654ea5, the first two rows from
a 40.5 us run of the same bench).

==============================  ==========
Window after the erase edge     erase_on
==============================  ==========
3 to 4 us                       15.96 nW
9 to 10 us                      7.70 nW
29 to 30 us                     4.49 nW
==============================  ==========

With the longer hold the worst state is write on at 5.21 nW (tt, 27 C) and
21.11 nW (tt, 85 C), and no other state moved. The tail is charge of the
erase edge, not a standing current.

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

6.11 Row at a 12.0 um pitch
---------------------------

A bank row is one cell high, so the driver row was redrawn at a pitch of
12.0 um. At 15.0 um most blocks held two device rows one above the other,
and shifter_neg's work, workb and their VDD shield ran along the top edge
from the input gate at the left to the input PMOS near the right. The
redrawn row keeps the blocks in their wells and changes their placement.

* MNW is eight 2.5 um fingers above the shifter_pos input pair, and XMNF,
  XMNH and XMNO sit beside it, so the HVGND block is two device rows high.
* casc_c joins casc_b, xmno and the mirror in the lower row of the VNN
  p-well, in the order mirror, casc_b, xmno, casc_c. dset and dreset leave
  it on their own tracks with VNN between them and run straight through the
  hold block to the input PMOS.
* The VDD domain of shifter_neg has the input PMOS in its lower row and the
  latch PMOS beside xmpo in its upper row.
* The shifter_neg input gate sits between the VDD domain and the VTOP
  domain, beside the input PMOS that it drives (6.15).
* MPW sits beside MPE in one row, and the y hold plate is 13.7 x 7.6 um in
  place of 10 x 10.4 um, about the same 210 fF.

The blocks from the strobe at the left edge to WL at the right edge are
given in the table below.

=============  ======================================================  ============
x (um)         Contents                                                Well
=============  ======================================================  ============
0.4 to 10.8    shifter_pos input gate                                  VDD, HVGND
10.4 to 23.9   shifter_pos input NMOS, XMNO, XMNF, XMNH, XMNQ, MNW     HVGND
24.3 to 33.6   shifter_pos mirror, keepers and XMPO, xmph              VPP
33.6 to 42.0   MNE and MNWI                                            VBOT
43.0 to 62.2   shifter_neg mirror, keepers, cascodes, latch, xmno      VNN
63.6 to 67.2   dset and dreset holds                                   HVGND
68.1 to 82.2   shifter_neg input PMOS, latch PMOS, xmpo                VDD
83.9 to 94.9   shifter_neg input gate                                  VDD, HVGND
95.5 to 115.8  MPW, MPE and MPEI                                       VTOP
=============  ======================================================  ============

The shared nets run on metal 3 from edge to edge at the places given in
the table below.

=====================================  ================================
Net                                    Bus x (um)
=====================================  ================================
VDD                                    1.05, 68.75 and 84.95
en_pos, park_pos                       1.9, 2.9
HVGND                                  10.6, 83.12 and 94.5
VPP                                    24.85
VISO                                   33.1 and 82.32
VBOT                                   33.9
VMID                                   60.75
VNN                                    62.25
en_neg, park_neg                       87.9, 88.9
VTOP                                   96.04
=====================================  ================================

The nets that cross the row keep to bands at its edges. HVGND and VISO run
on metal 2 and WL on metal 3 and 4 along the bottom edge. strobe and VDD run
on metal 2 and QN and QP on metal 3 and 4 along the top edge. QN, QP and WL
drop to metal 3 under the QN capacitor (11.3 x 8.85 um), because Magic keeps
other metal 4 1.34 um from a MIM plate and the plate fills the row between
the bands. Every other MIM plate lies between the bands.

The figures of the two rows are given in the table below. The 12.0 um row's
come from runs on 59f0daa: `signoff run` of the driver configuration, the
driver bench at tt, and `signoff sim` of the macro benches named, all with
the driver extracted unless the row says schematic. The 15.0 um row's come
from the runs on fac7949 and 1f26a47, except the driver bench and the edge
times (2284848, 6.7) and the static bench, which was run on 1f26a47 beside
the new row.

==================================  ==============  ==============  ==================
Figure                              15.0 um row     12.0 um row     Run
==================================  ==============  ==============  ==================
Pitch, length                       15.0, 92.0 um   12.0, 116.1 um  layout
Area                                1,452.8 um2     1,486.1 um2     signoff run
Wiring capacitance, total           526.45 fF       500.35 fF       signoff run
Wiring on q1, q2                    7.2, 16.1 fF    7.6, 15.7 fF    extraction
Wiring on set, reset                13.1, 13.1 fF   14.0, 14.9 fF   extraction
Wiring on latch, latchb             14.1, 14.1 fF   13.7, 15.5 fF   extraction
Wiring on QP, QN                    35.7, 40.6 fF   38.7, 46.1 fF   extraction
Driver delay, schematic             10.55 ns        10.52 ns        driver, tt
Driver delay, extracted             12.66 ns        12.61 ns        driver, tt
Delay write, read, erase            13.8, 15.7,     13.81, 15.67,   edges, ss_hot
                                    16.2 ns         15.85 ns
Edge write, read, erase             9.64, 11.04,    9.61, 11.04,    edges, ss_hot
                                    10.02 ns        10.32 ns
Static power, 27 and 85 C           15.82,          15.96,          static, tt
                                    30.03 nW        30.19 nW
Write power at 1 MHz                51.9 uW         51.99 uW        dynamic, tt
gate_stress                         4.46 V          4.4645 V        stress, ss_hot
junction_forward_v                  0.351,          0.3518,         stress, ss_hot
                                    0.482 V         0.4833 V        and ss_cold
model_delay                         11.9 %          11.63 %         model, ss_hot
pull_path                           under 1600 Ohm  1429.8 Ohm      paths, ss_hot
==================================  ==============  ==============  ==================

The worst junctions are where they were: shifter_neg's cascode xmcb, its
set node below VNN at VNN power-down (0.483 V at ss_cold), and the bank's
VNN switch cascodes (0.470 V). The static figure is set by erase with the
strobe high, where the bench's window, 3 us after the strobe edge, still
sees node y settle through MPEI into VBOT. The schematic gives 13.1 nW
there for the circuits of both 1f26a47 and 59f0daa (static, tt, schematic),
so the row's layout does not set it.

The coupling between the two sides of each complementary pair is given in
the table below (extractions of 2284848 and 59f0daa). Each of these nodes
still has a rail as its largest neighbour. The new largest pair of signal
nets is QP and QN (6.27 fF), which share the top band. Neither floats while
the other moves, because QN is held at HVGND or VNN while QP switches, and
QP is held at HVGND or VPP while QN switches.

==================  ===========  ===========
Pair                2284848      59f0daa
==================  ===========  ===========
dset, dreset        0.47 fF      0.58 fF
set, reset          1.44 fF      1.47 fF
latch, latchb       1.78 fF      1.11 fF
q1, q2              0.91 fF      0.91 fF
work, work_b        1.44 fF      1.44 fF
work, workb (neg)   1.29 fF      1.36 fF
==================  ===========  ===========

6.12 Tap strips at the row edges
--------------------------------

Each row cell is checked alone by the flow, so an array of three rows was
assembled from the cell's own GDS, as a bank instances it, and checked with
Magic's full rules and the kit's KLayout manufacturing deck on one thread.
Magic found no error. KLayout found 32 items on the 15.0 um row of 1f26a47 and
36 on the first drawing at 12.0 um, before eb7791d, all where two rows meet:
nsdm and psdm spacing (0.38 um) and hvi spacing (0.7 um). The tap strips along
the row edges stopped 0.18 to 0.33 um short of the edge, so the implant and
thick-oxide layers that Magic writes around them left gaps of 0.11 to 0.29 um
to the next row's. Every tap strip and tap column at a row edge now runs to
the edge, with its local interconnect and metal 1, and merges with the next
row's. The n-wells around n-tap strips at an edge reach past it like the deep
n-well ring.

After the wells of 6.13 were cut short, 12 hvi items appeared (8ef39ef)
where the shifter_neg VDD n-well and the VTOP n-well reached 0.4 um into the
row below. Their tap strips now sit 0.55 um inside the edge, so those wells
stay inside the row. Two items remained at the top corner of the HVGND
column beside the shifter_neg VDD n-well, whose thick-oxide layers were
0.315 um apart. Magic bridges such a gap inside a cell, and the bridge ends
in a sliver at the row edge. The VDD domain and everything to its right
moved 0.4 um to the right, so the two are more than 0.7 um apart and no
bridge is drawn. Three rows of 581a8c9 pass both decks with no error. The
spacings to the thick-oxide implant and to the 5 V n-well, which neither deck
checks in full, are given in 6.17.

6.13 Wiring attempt 1: well outlines
------------------------------------

The first 12.0 um cut (eb7791d) extracts 540.06 fF of wiring against
526.45 fF for the 15.0 um row (signoff run of the driver configuration on
1f26a47). Most of it is the area capacitance of the wells to the substrate
(120 aF/um2 in Magic's sky130 tech file for n-well and deep n-well), which
the extraction counts between the well's tie and HVGND. The two 1.8 V
n-wells, the shifter_neg VDD n-well and the VTOP n-well ran the full height
of the row. Each now ends above its devices and gate tracks, with its own
guard ring. The deep n-well, its ring and the VPP stripe keep the full
height, because a deep n-well island per row costs 6.3 um of spacing. The
nodes that moved are given in the table below (signoff runs of the driver
configuration on eb7791d and 993c00d).

=====================  ==========  ==========
Node pair              eb7791d     993c00d
=====================  ==========  ==========
HVGND, VDD             50.49 fF    36.12 fF
HVGND, VTOP            38.25 fF    29.19 fF
Total wiring           540.06 fF   516.29 fF
=====================  ==========  ==========

6.14 Wiring attempt 2: band tracks at minimum width
---------------------------------------------------

The five long tracks of the edge bands (shifter_neg's work and workb with
their VDD shield, the HVGND and VISO links) were 0.32 um of metal 2 at a
0.47 um pitch. Drawn at the 0.14 um minimum, their gap grows from 0.15 to
0.33 um. The nodes that moved are given in the table below (signoff runs of
the driver configuration on 993c00d and 714eaab).

=====================  ==========  ==========
Node pair              993c00d     714eaab
=====================  ==========  ==========
VDD, neg workb         12.59 fF    10.13 fF
VDD, neg work          12.34 fF    10.09 fF
HVGND, VISO             7.03 fF     6.25 fF
Total wiring           516.29 fF   504.43 fF
=====================  ==========  ==========

6.15 Wiring attempt 3: shifter_neg input gate beside its input PMOS
-------------------------------------------------------------------

The shifter_neg input gate sat beside the shifter_pos one at the left end,
so work and workb ran about 77 um along the top edge to the input PMOS,
each with 26 to 30 fF of wiring. The gate now sits between the shifter_neg
VDD domain and the VTOP domain, and work and workb run about 20 um on
either side of a VDD track. strobe crosses the row in their place, on the
top band beside VDD, and the neg_na plate moved over the VDD domain. The
nodes that moved are given in the table below (signoff runs of the driver
configuration on 714eaab and c42aa83).

=====================  ==========  ==========
Node                   714eaab     c42aa83
=====================  ==========  ==========
neg work               26.24 fF    10.64 fF
neg workb              29.73 fF    11.11 fF
strobe                  9.28 fF    21.72 fF
Total wiring           504.43 fF   502.27 fF
=====================  ==========  ==========

The total barely moves, because strobe takes over the long run, but the
erase return edge of the driver bench at tt (extracted, 714eaab and c42aa83)
fell from 13.16 to 12.63 ns, because work and workb, which drive the input
PMOS gates, carry 16 to 19 fF less each. The change is kept.

With the three attempts and the moves of 6.12 the row extracts 500.35 fF
(signoff run of the driver configuration on 59f0daa), so the goal of
400 fF is still missed. Of that, 173.7 fF lies between the well ties and
HVGND or between the wells (HVGND to VPP 68.67, to VDD 36.50 and to VTOP
27.19 fF, VNN to VPP 27.73 and VBOT to VPP 13.58 fF), nearly all the area
capacitance of the deep n-well, its ring and the p-wells in it, which keep
their full height at this pitch. The plates of y and QN bring 17.23 fF to
HVGND and 13.06 fF to VNN, 0.13 to 0.17 fF per um2 of plate as on the
15.0 um row, so the seven MIM plates (279 um2) carry about 40 fF that no
routing removes.

6.16 HVI feedback when the GDS is written
-----------------------------------------

Magic writes the GDS with five feedback entries, each "CIF error in cell
driver, layer HVI: parent and child disagree on CIF", where the thick-oxide
layer of a device cell and of the top cell overlap and their grown shapes
differ. The entries do not stop the script, and the GDS that it writes passes
Magic's rules and the kit's KLayout manufacturing deck in the sign-off run of
.ci/run on 70483ed, and three abutted rows pass both decks (6.12). The layers
have not been changed for it.

6.17 Diffusion and taps beside the high-voltage layers
------------------------------------------------------

Magic writes the thick-oxide implant 0.185 um around every 5 V diffusion and
tap, and widens a piece narrower than 0.84 um to that width about its centre,
so beside a 0.41 um tap column it reaches 0.215 um past the tap. Diff/tap.23
keeps 1.8 V diffusion and taps 0.18 um from the implant (hvdifftap.23 in the
kit's full KLayout deck), and Magic's rules check it only between 1.8 V and
5 V diffusion of one type (0.36 um). The 1.8 V diffusion and taps of both
input gates end at least 0.4 um from the HVGND tap columns beside them. At
the shifter_pos gate the input NMOS and the right side of the VDD n-well sit
as far left as the 0.34 um spacing of n-diffusion to n-well allows, and the
nearest 1.8 V diffusion is 0.185 um from the implant.

The ring of the deep n-well is a 5 V n-well at VPP, and its junctions with
the VBOT and VNN p-wells carry up to 9.45 V in erase at ff_hot. The kit's
rules keep p-taps 0.43 um from such a well (hvdifftap.20) and 5 V n-diffusion
0.43 um from it (hvdifftap.18 and .24). Magic's rules check only 0.13 um from
a p-tap to n-well, 0.76 um from 5 V diffusion inside an n-well to a p-tap and
0.34 um from n-diffusion to n-well, which a p-tap 0.13 um from the well
passes. The ring must lie 1.03 um inside the deep n-well's edge (nwell.5a).
The deep n-well therefore reaches 0.29 um past each row edge, where it merges
with the next row's, and its sides lie 0.3 um further out, so the ring ends
0.43 um from the p-tap rings and still encloses the VPP n-taps by 0.33 um.
Tap columns on both sides of the n-well divider would need 0.44 um more than
the two p-wells leave. The VBOT ring has no column beside the divider and
keeps its taps on the other three sides, within 7 um of MNE. The holds and
the HVGND taps beside them sit 0.39 um further right. The drawn extent is
116.1 x 13.38 um (1,552.9 um2), while the row repeats at 12.0 um, and the row
extracts 504.25 fF of wiring (sign-off run of .ci/run on 70483ed).

The kit's KLayout manufacturing deck, which signoff runs, has no hvdifftap
rule. `make full_drc`, part of `make test`, runs the kit's full KLayout deck
with its front-end rules on and one thread, on the row and on three rows
abutted at 12.0 um, and fails on any hvdifftap item and on a report that
holds no hvdifftap rule. On 70483ed it reports no hvdifftap item, and 56
hvpoly.14 and 6 m4.5ab items on the row and the same 62 on three rows.
Neither is a fault. The kit's rule hvpoly.14 reads "(poly and diff) cannot
straddle Hvi", and the deck flags every poly piece that crosses the implant's
edge. The 56 pieces are gates of 5 V devices whose contact heads reach past
the implant, which Magic writes around the diffusion, and no gate (poly over
diffusion) and no diffusion crosses that edge on the row or on three rows.
The m4.5ab items are edge pairs at zero distance inside one metal 4 shape,
where a finger joins a MIM bottom plate, because the full deck sizes metal 4
down and up by 1.5 um to find wide metal without clipping the result to
metal 4. The manufacturing deck clips it, and with its front-end and back-end
rules on it reports nothing on the row or on three rows.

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

9.5 1.8 V devices past their model range
----------------------------------------

At ff_hot VDD is 1.98 V, 30 mV above the 1.95 V to which the kit's 1.8 V
models are valid, so every 1.8 V device whose gate or drain swings from
HVGND to VDD passes that range by the supply alone. The kit's own standard
cells of the sequencer do too. What the edges add on top of VDD is now at
most 0.27 V. The worst figure of each class at ff_hot is given below (stress
bench, extracted row, 1557158).

================================  ===========  ================================
Class, figure                     Value        Device
================================  ===========  ================================
nfet_01v8 gate-source             2.146 V      row x57 (shifter_neg input gate)
nfet_01v8 drain-source            2.201 V      row x44 (strobe device)
pfet_01v8 gate-source             2.253 V      xtop_gnd.xmpp, at power-up
pfet_01v8 drain-source            2.122 V      xtop_gnd.xmps
pfet_01v8_hvt gate-source         2.023 V      sequencer buffer xb_ready
pfet_01v8_hvt drain-source        2.028 V      sequencer buffer xb_en_neg
================================  ===========  ================================

At tt the strobe and mode edges alone carry three figures past 1.95 V:
2.027 V drain-source on the strobe device of the row's shifter_neg input gate
(x44), 2.045 V gate-source on xmpp of the bank's VTOP gate shifter copy
xtop_vpp, and 1.958 V drain-source on the row's shifter_pos input gate (x34)
(sign-off run of .ci/run on 0a94717). These kicks of up to 0.25 V above VDD
have not been mended. Both ss corners stay within 1.95 V.

Meeting 1.95 V at ff_hot would need thick-oxide (g5v0d10v5) devices in
both input stacks of every shifter and in the rail_select buffers, a change
of the plan that has not been made, and the kit's standard cells of the
sequencer cannot meet it at 1.98 V at all. Every MIM capacitor is
within its 5 V range at ff_hot, the closest being the VISO plate of
rail_switch at 4.963 V, and the largest gate-source of a g5v0d10v5 device is
4.963 V.

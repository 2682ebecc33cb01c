* =============================================================================
* shifter_neg.sp  NMOS Wilson mirror level shifter
* =============================================================================

.subckt shifter_neg strobe en park VDD VPP VNN VMID HVGND QN

* -----------------------------------------------------------------------------
* Input gate, 1.8 V
* -----------------------------------------------------------------------------
* workb = not(park or (strobe and en)), n-well at VDD. L = 0.5 cuts the
* 01v8 leakage at ff_hot by two decades for about 1 ns of delay.

* The PMOS stack has its strobe device at the rail side, so a strobe edge
* reaches workb only through xmpp. The NMOS stack keeps it at the workb side,
* and en at the rail side holds na at HVGND through every strobe edge with
* en high. With en low na floats, and the channel charge of xmna2 as en
* falls, or of xmna1 as a strobe falls at park, would take it below HVGND.
* 3 x 3 um holds that step near 0.1 V and is never charged by an active edge.

* pull-down stack, 1 um per leg drives the 8 um input PMOS gate
xmna1 workb  strobe na     HVGND sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.145 as=0.145 pd=1.29 ps=1.29
xmna2 na     en     HVGND  HVGND sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.145 as=0.29 pd=1.29 ps=2.58
xcna  na     HVGND  sky130_fd_pr__cap_mim_m3_2 w=3 l=3
* 1 um, as one leg of the stack
xmnp  workb  park   HVGND  HVGND sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.145 as=0.145 pd=1.29 ps=1.29

* pull-up stack, 2 um balances the NMOS stack
xmps  pa     strobe VDD    VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpe  pa     en     VDD    VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpp  workb  park   pa     VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.29 pd=4.58 ps=2.29

* work inverter, one input PMOS gate of load
xmni  work   workb  HVGND  HVGND sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
xmpi  work   workb  VDD    VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.29 pd=4.58 ps=2.29

* -----------------------------------------------------------------------------
* Input PMOS and cascodes
* -----------------------------------------------------------------------------
* The input PMOS sit in the VDD n-well because a VPP well raises their
* threshold above the 1.62 V gate drive. The cascode gates on VMID keep set
* and reset below VMID minus a threshold.

* 8 um sets the charging current at ss_cold with 1.62 V of drive. Both are
* drawn as 2 um fingers on one centroid (C C B B B B C C) between dummies.
xmpb  dset   workb  VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
+ nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmpc  dreset work   VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
+ nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmdb1 VDD    VDD    VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=0.29 as=0.29 pd=2.29 ps=2.29
xmdb2 VDD    VDD    VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=0.29 as=0.29 pd=2.29 ps=2.29

* Hold capacitors, HV NMOS gates over grounded channels. When an input PMOS
* turns off, its gate step and channel charge land on dset or dreset, which
* floats at VDD until the mirror flips. The gate oxide holds the 4.725 V that
* the node reaches below HVGND, where a MIM would be at the edge of its range.
xcdset   HVGND dset   HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1.6
+ ad=0.725 as=0 pd=5.58 ps=0
xcdreset HVGND dreset HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1.6
+ ad=0.725 as=0 pd=5.58 ps=0

* 4 um with about 3 V of drive never limits the input PMOS current
xmcb  dset   VMID   set    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2
+ ad=1.16 as=0.58 pd=9.16 ps=4.58
xmcc  dreset VMID   reset  VNN   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2
+ ad=1.16 as=0.58 pd=9.16 ps=4.58

* -----------------------------------------------------------------------------
* Wilson mirror at VNN
* -----------------------------------------------------------------------------
* set is the mirror input and reset its output. Once reset has fallen to the
* diode node the diode carries nothing, so the mirror current stops.

* 2 um, 1:1, a quarter of the input PMOS so the driven side always wins.
* Drawn as 1 um fingers on one centroid (O D M M D O) between dummies.
xmdio diode  diode  VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmir set    diode  VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmout reset  set    diode  VNN   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* end dummies of the mirror, off, sharing the outer reset strips
xmdx1 reset  VNN    VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.145 as=0.145 pd=1.29 ps=1.29
xmdx2 reset  VNN    VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.145 as=0.145 pd=1.29 ps=1.29

* The mirror leaves its low node about a threshold above VNN. A weak
* cross-coupled pair pulls it the rest of the way, so the latch below sees
* a clean VNN and draws no current.

* L = 4 keeps the keeper near a tenth of the input PMOS current at ss_cold
xkset set    reset  VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4
+ ad=0.145 as=0.0725 pd=1.58 ps=0.79
xkrst reset  set    VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4
+ ad=0.145 as=0.0725 pd=1.58 ps=0.79

* -----------------------------------------------------------------------------
* Restoring latch, HVGND to VNN
* -----------------------------------------------------------------------------
* set and reset only reach VMID minus a threshold, which would leave an
* HVGND-sourced PMOS partly on. The latch restores the full swing. Its PMOS
* and the output PMOS sit in the VDD n-well of the input PMOS. A well on
* HVGND, their own source, would forward-bias as soon as latch, latchb or QN
* were lifted above HVGND, as the QN plates do when VNN returns.

* 6 um pull-downs with about 3 V of drive overpower the 2 um PMOS. Each latch
* pair is drawn as quarter-width fingers on one centroid (B B A A A A B B)
* between dummies, so latch and latchb carry equal junctions.
xmlx  latch  set    VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ nf=4 ad=0.87 as=0.87 pd=7.16 ps=7.16
xmly  latchb reset  VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ nf=4 ad=0.87 as=0.87 pd=7.16 ps=7.16
* 2 um, weak enough for the ratioed flip
xmpx  latch  latchb HVGND  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ nf=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
xmpy  latchb latch  HVGND  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ nf=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
xmdl1 VNN    VNN    VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
+ ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xmdl2 VNN    VNN    VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
+ ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xmdp1 HVGND  HVGND  HVGND  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5
+ ad=0.0725 as=0.0725 pd=0.79 ps=0.79
xmdp2 HVGND  HVGND  HVGND  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5
+ ad=0.0725 as=0.0725 pd=0.79 ps=0.79

* -----------------------------------------------------------------------------
* Output inverter
* -----------------------------------------------------------------------------
* 12 um and 6 um drive the MNE and MPE gates (about 150 fF) in under 1 ns
xmpo  QN     latch  HVGND  VDD   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5
+ nf=4 ad=2.61 as=1.74 pd=19.74 ps=13.16
xmno  QN     latch  VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2
+ ad=1.74 as=0.87 pd=13.16 ps=6.58

* While VNN ramps up from 0 V every NMOS at VNN is below threshold for the
* first volt. The capacitor couples QN to VNN so that QN stays at stop until
* the inverter takes over. 11.3 x 8.85 um (about 200 fF) matches the row load.
xcqn  QN     VNN    sky130_fd_pr__cap_mim_m3_2 w=11.3 l=8.85

* With VPP at 0 V the latch could power up at work while VNN ramps. 5 x 5 um
* from latchb to VNN makes latchb follow VNN first and sets the stop state.
xclb  latchb VNN    sky130_fd_pr__cap_mim_m3_2 w=5 l=5

.ends shifter_neg

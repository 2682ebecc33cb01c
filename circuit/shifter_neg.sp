* =============================================================================
* shifter_neg.sp  NMOS Wilson mirror level shifter
* =============================================================================

.subckt shifter_neg strobe en park VDD VPP VNN VMID HVGND QN

* -----------------------------------------------------------------------------
* Input gate, 1.8 V
* -----------------------------------------------------------------------------
* workb = not(park or (strobe and en)), n-well at VDD. L = 0.5 cuts the
* 01v8 leakage at ff_hot by two decades for about 1 ns of delay.

* pull-down stack, 1 um per leg drives the 8 um input PMOS gate
xmna1 workb  strobe na     HVGND sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.145 pd=2.58 ps=1.29
xmna2 na     en     HVGND  HVGND sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.145 as=0.145 pd=1.29 ps=1.29
* single device, so half the stacked width
xmnp  workb  park   HVGND  HVGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-up stack, 2 um balances the NMOS stack
xmpp  pa     park   VDD    VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.29 as=0.29 pd=2.29 ps=2.29
xmps  workb  strobe pa     VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.29 as=0.29 pd=2.29 ps=2.29
xmpe  workb  en     pa     VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.5
+ ad=0.29 as=0.58 pd=2.29 ps=4.58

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
* drawn as 4 um fingers in ABBA order.
xmpb  dset   workb  VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
+ nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
xmpc  dreset work   VDD    VDD   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
+ nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 4 um with about 3 V of drive never limits the input PMOS current
xmcb  dset   VMID   set    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcc  dreset VMID   reset  VNN   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Wilson mirror at VNN
* -----------------------------------------------------------------------------
* set is the mirror input and reset its output. Once reset has fallen to the
* diode node the diode carries nothing, so the mirror current stops.

* 2 um, 1:1, a quarter of the input PMOS so the driven side always wins.
* Drawn as 1 um unit fingers, interdigitated between dummies.
xmdio diode  diode  VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmir set    diode  VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmout reset  set    diode  VNN   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The mirror leaves its low node about a threshold above VNN. A weak
* cross-coupled pair pulls it the rest of the way, so the latch below sees
* a clean VNN and draws no current.

* L = 4 keeps the keeper near a tenth of the input PMOS current at ss_cold
xkset set    reset  VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4
+ ad=0.145 as=0.073 pd=1.58 ps=0.79
xkrst reset  set    VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4
+ ad=0.145 as=0.073 pd=1.58 ps=0.79

* -----------------------------------------------------------------------------
* Restoring latch, HVGND to VNN
* -----------------------------------------------------------------------------
* set and reset only reach VMID minus a threshold, which would leave an
* HVGND-sourced PMOS partly on. The latch restores the full swing. Every PMOS
* of the negative domain sits in an n-well tied to HVGND, its own source, so
* it has no body effect and does not depend on VPP being up.

* 6 um pull-downs with about 3 V of drive overpower the 2 um PMOS. Each latch
* pair is drawn as half-width fingers in ABBA order.
xmlx  latch  set    VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58
xmly  latchb reset  VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 2 um, weak enough for the ratioed flip
xmpx  latch  latchb HVGND  HVGND sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58
xmpy  latchb latch  HVGND  HVGND sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Output inverter
* -----------------------------------------------------------------------------
* 12 um and 6 um drive the MNE and MPE gates (about 150 fF) in under 1 ns
xmpo  QN     latch  HVGND  HVGND sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5
+ nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xmno  QN     latch  VNN    VNN   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* While VNN ramps up from 0 V every NMOS at VNN is below threshold for the
* first volt. The capacitor couples QN to VNN so that QN stays at stop until
* the inverter takes over. 10 x 10 um (about 200 fF) matches the row load.
xcqn  QN     VNN    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* The drawn ABBA fingers give latch about twice the drain junction of latchb,
* so with VPP at 0 V the latch would power up at work while VNN ramps. 5 x 5 um
* from latchb to VNN outweighs that difference and sets the stop state.
xclb  latchb VNN    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends shifter_neg

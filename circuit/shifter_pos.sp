* =============================================================================
* shifter_pos.sp  PMOS Wilson mirror level shifter
* =============================================================================

.subckt shifter_pos strobe en park VDD VPP HVGND QP

* -----------------------------------------------------------------------------
* Input gate, n-well at VDD
* -----------------------------------------------------------------------------

* work_b = not (park or (strobe and en))
* The PMOS stack has its strobe device at the rail side, so a strobe edge
* reaches work_b only through XMPP. pmid never floats: XMPE holds it at VDD
* with en low, and XMPP joins it to work_b with park low.
XMPS  pmid   strobe VDD    VDD    sky130_fd_pr__pfet_01v8      W=1    L=0.5 ad=0.145 as=0.145 pd=1.29  ps=1.29   $ drives two HV gates only
XMPE  pmid   en     VDD    VDD    sky130_fd_pr__pfet_01v8      W=1    L=0.5 ad=0.29 as=0.29  pd=2.58  ps=2.58   $ as XMPS
XMPP  work_b park   pmid   VDD    sky130_fd_pr__pfet_01v8      W=1    L=0.5 ad=0.29 as=0.145 pd=2.58  ps=1.29   $ L=0.5, at 0.15 the gate leaks 0.1 uA at ff_hot

* The NMOS stack keeps its strobe device at the work_b side, and en at the
* rail side holds nmid at HVGND through every strobe edge with en high.
* With en low nmid floats, and the channel charge of XMNE as en falls, or of
* XMNS as a strobe falls at park, would take it below HVGND. 3 x 3 um holds
* that step near 0.1 V and is never charged by an active edge.
XMNP  work_b park   HVGND  HVGND  sky130_fd_pr__nfet_01v8      W=0.65 L=0.5 ad=0.09425 as=0.09425 pd=0.94  ps=0.94   $ near minimum, leakage first
XMNS  work_b strobe nmid   HVGND  sky130_fd_pr__nfet_01v8      W=0.65 L=0.5 ad=0.09425 as=0.09425 pd=0.94  ps=0.94   $ as XMNP
XMNE  nmid   en     HVGND  HVGND  sky130_fd_pr__nfet_01v8      W=0.65 L=0.5 ad=0.09425 as=0.1885 pd=0.94  ps=1.88   $ as XMNP
XCNM  nmid   HVGND  sky130_fd_pr__cap_mim_m3_2 w=3 l=3

* work
XMPI  work   work_b VDD    VDD    sky130_fd_pr__pfet_01v8      W=1    L=0.5 ad=0.29  as=0.145 pd=2.58  ps=1.29   $ one HV gate, leakage first
XMNI  work   work_b HVGND  HVGND  sky130_fd_pr__nfet_01v8      W=0.65 L=0.5 ad=0.1885 as=0.09425 pd=1.88  ps=0.94   $ as XMNP

* -----------------------------------------------------------------------------
* Wilson mirror, n-well at VPP
* -----------------------------------------------------------------------------

* input pair, 2 um fingers on one centroid (N1 N3 N3 N1 N2 N2) between dummies
XMN1  q3     work   HVGND  HVGND  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sets mirror current at VDD 1.62 V
XMN2  q2     work_b HVGND  HVGND  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ overrides XMP4 at VDD 1.62 V
XMD1  HVGND  HVGND  HVGND  HVGND  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ end dummy of the input pair
XMD2  HVGND  HVGND  HVGND  HVGND  sky130_fd_pr__nfet_g5v0d10v5 W=2    L=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ end dummy of the input pair

* mirror, 2 um unit fingers in pairs of XMP2, XMP1, XMP2 between dummies
XMP1  q1     q1     VPP    VPP    sky130_fd_pr__pfet_g5v0d10v5 W=4    L=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode, matched to XMN1 current
XMP2  q2     q1     VPP    VPP    sky130_fd_pr__pfet_g5v0d10v5 W=8    L=0.5 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ gain of 2 into q2
XMD3  VPP    VPP    VPP    VPP    sky130_fd_pr__pfet_g5v0d10v5 W=2    L=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ end dummy of the mirror
XMD4  VPP    VPP    VPP    VPP    sky130_fd_pr__pfet_g5v0d10v5 W=2    L=0.5 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ end dummy of the mirror

* The cut device is an NMOS gated by QP, so the input branch stacks one PMOS
* threshold and still conducts with the supply pin at 2.375 V.
XMN3  q1     QP     q3     HVGND  sky130_fd_pr__nfet_g5v0d10v5 W=4    L=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to XMN1, no extra drop

* q3 floats between XMN3 and XMN1 once a work edge is over, and the channel
* charge of XMN1 as work falls would take it below HVGND. XMNQ joins q3 to QP
* from the moment work_b rises until QP has risen and XMN3 holds q3, and is
* off at work, park and a settled stop.
XMNQ  q3     work_b QP     HVGND  sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ only carries the kick of XMN1

* keeper and mirror reset
* XMP5 pulls q1 to VPP at stop. Left to itself the diode node settles in
* subthreshold, and the mirror gain turns that tail into nanoamperes of VPP current.
XMP4  q2     QP     VPP    VPP    sky130_fd_pr__pfet_g5v0d10v5 W=0.5  L=2   ad=0.145 as=0.0725 pd=1.58  ps=0.79   $ weak, only holds q2 at VPP
XMP5  q1     q2     VPP    VPP    sky130_fd_pr__pfet_g5v0d10v5 W=0.5  L=2   ad=0.145 as=0.0725 pd=1.58  ps=0.79   $ weak against the input branch

* -----------------------------------------------------------------------------
* Output inverter
* -----------------------------------------------------------------------------

* While VPP ramps below the thresholds no device conducts, so q2 and QP
* follow VPP only by coupling. 4 x 4 um each keeps QP at stop within 0.5 V.
XCQ2  q2     VPP    sky130_fd_pr__cap_mim_m3_2 w=4 l=4  $ q2 follows VPP, XMN2 holds it low at stop
XCQP  QP     VPP    sky130_fd_pr__cap_mim_m3_2 w=4 l=4  $ QP follows VPP at stop

* VPP follower
* Once VPP falls below a PMOS threshold XMPO lets go of QP at stop, and QP would
* be left above VPP. XMNF joins QP to VPP whenever VPP is below VDD at stop,
* both ways, and is off at work and park because work_b is low there.
XMNF  VPP    work_b QP     HVGND  sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=0.5 ad=0.145 as=0.0725 pd=1.58 ps=0.79   $ only carries QP's own charge

* park hold
* The park input is up with VDD before any high rail, so XMNH holds a parked
* QP at HVGND while VPP ramps below the thresholds and the mirror cannot.
XMNH  QP     park   HVGND  HVGND  sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79   $ off at stop, no fight at park

XMPO  QP     q2     VPP    VPP    sky130_fd_pr__pfet_g5v0d10v5 W=6    L=0.5 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58  $ MPW and MNW gates, edges under 0.5 ns
XMNO  QP     q2     HVGND  HVGND  sky130_fd_pr__nfet_g5v0d10v5 W=6    L=0.5 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58  $ low trip point for the mirror edge

.ends shifter_pos

* =============================================================================
* rail_switch.sp  Bank switches for VTOP, VBOT and VISO
* =============================================================================
* Fingers are 20 um wide where a device has more than one. Junctions assume
* 0.58 um shared diffusion stripes (ad = 0.29 W, pd = W + 0.58 nf).

.subckt rail_switch sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn
+ sel_bot_gnd sel_iso_vnn VPP VRD VNN VMID HVGND VHI VTOP VBOT VISO

* ---------------------------------------------------------------- VHI selector
* 100 um carries the VTOP gate buffers' charge from VPP at |Vgs| = VPP - VRD
xhi_vpp    VHI VRD VPP VHI sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5
+ ad=29    as=29    pd=102.9  ps=102.9
* 20 um only has to hold VHI while VRD leads VPP, when nothing switches
xhi_vrd    VHI VPP VRD VHI sky130_fd_pr__pfet_g5v0d10v5 w=20  l=0.5 nf=1
+ ad=5.8    as=5.8    pd=40.58  ps=40.58

* Twelve 30 x 30 um plates to each rail (about 22 pF a side) hold VHI within
* a few hundred mV while the VRD switch gate, near 14 pC, is charged from it.
* They are tied to the rails rather than HVGND, so whichever rail moves carries
* VHI along while the two differ by less than a threshold and neither selector
* device conducts. To HVGND they would be charged through the selector's source
* junctions there.
xchi1  VHI VPP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchi2  VHI VPP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchi3  VHI VPP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchi4  VHI VPP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchi5  VHI VPP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchi6  VHI VPP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchi7  VHI VPP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchi8  VHI VPP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchi9  VHI VPP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchi10 VHI VPP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchi11 VHI VPP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchi12 VHI VPP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchr1  VHI VRD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchr2  VHI VRD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchr3  VHI VRD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchr4  VHI VRD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchr5  VHI VRD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchr6  VHI VRD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchr7  VHI VRD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchr8  VHI VRD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchr9  VHI VRD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchr10 VHI VRD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchr11 VHI VRD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchr12 VHI VRD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------- VTOP from VPP
* Two stages into the 560 um gate. The turn-on device is weak on purpose, so
* VTOP rises in about 10 ns: a step of under a nanosecond couples through the
* 64 rows' MPEI gates and lifts VISO above VPP. Once the gate is below VHI/2 a
* strong keeper holds it, because 64 strobed rows pull VTOP down by 2 V in
* 0.3 ns and would kick a weakly held gate below HVGND.
xtvpp_n1   top_vpp_mid  sel_top_vpp  HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
xtvpp_p1   top_vpp_mid  sel_top_vpp  VHI   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5
+ ad=1.16  as=1.16  pd=8.58   ps=8.58
* 1/4 um sets the gate's Miller plateau, and with it the VTOP slew
xtvpp_n2   top_vpp_gate top_vpp_mid  HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=1  l=4
+ ad=0.29  as=0.29  pd=2.58   ps=2.58
* 32 um turns the switch off within the dead time
xtvpp_p2   top_vpp_gate top_vpp_mid  VHI   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5
+ ad=9.28  as=9.28  pd=64.58  ps=64.58

* Keeper sense, 2/4 um
xtvpp_ns   top_vpp_low  top_vpp_gate HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
xtvpp_ps   top_vpp_low  top_vpp_gate VHI   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5
+ ad=1.16  as=1.16  pd=8.58   ps=8.58

* Keeper, 120 um each, holds the gate within 0.3 V of HVGND through the kick
xtvpp_ka   top_vpp_gate top_vpp_mid  top_vpp_keep HVGND sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=6
+ ad=34.8  as=34.8  pd=123.48 ps=123.48
xtvpp_kb   top_vpp_keep top_vpp_low  HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=6
+ ad=34.8  as=34.8  pd=123.48 ps=123.48

* On release the upper device opens first and the middle node floats while
* the sense gate of the lower one falls by VHI. A 20 x 20 um plate (about
* 0.8 pF) to HVGND keeps that kick off the node's junctions. Swapping the two
* gates instead lifted the sense node above VHI through the upper device.
xckeep     top_vpp_keep HVGND sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* 560 um keeps the leg near 12 Ohm at ss_hot with |Vgs| = VPP
xtop_vpp   VTOP top_vpp_gate VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=560 l=0.5 nf=28
+ ad=162.4 as=162.4 pd=576.24 ps=576.24

* ---------------------------------------------------------------- VTOP from VRD
* Two stages, 4/8 then 40/80 um, into about 5 pF of switch gate
xtvrd_n1   top_vrd_mid  sel_top_vrd  HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=4  l=0.5
+ ad=1.16  as=1.16  pd=8.58   ps=8.58
xtvrd_p1   top_vrd_mid  sel_top_vrd  VHI   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=8  l=0.5
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xtvrd_n2   top_vrd_gate top_vrd_mid  HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2
+ ad=11.6  as=11.6  pd=41.16  ps=41.16
xtvrd_p2   top_vrd_gate top_vrd_mid  VHI   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4
+ ad=23.2  as=23.2  pd=82.32  ps=82.32

* |Vgs| is only VRD and the well sits at VHI, so the leg needs 1.4 mm (two
* halves of 700 um) to stay near 13 Ohm at ss_hot.
xtop_vrd_a VTOP top_vrd_gate VRD VHI sky130_fd_pr__pfet_g5v0d10v5 w=700 l=0.5 nf=35
+ ad=203   as=203   pd=720.3  ps=720.3
xtop_vrd_b VTOP top_vrd_gate VRD VHI sky130_fd_pr__pfet_g5v0d10v5 w=700 l=0.5 nf=35
+ ad=203   as=203   pd=720.3  ps=720.3

* ---------------------------------------------------------------- VTOP to HVGND
* Three stages, so an asserted (HVGND) select drives the NMOS gate to VHI.
* 2/4, 8/16 and 40/80 um, taper 4 to 5 and 10 into the 800 um gate.
xtgnd_n1   top_gnd_mid1 sel_top_gnd  HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
xtgnd_p1   top_gnd_mid1 sel_top_gnd  VHI   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5
+ ad=1.16  as=1.16  pd=8.58   ps=8.58
xtgnd_n2   top_gnd_mid2 top_gnd_mid1 HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=8  l=0.5
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xtgnd_p2   top_gnd_mid2 top_gnd_mid1 VHI   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5
+ ad=4.64  as=4.64  pd=32.58  ps=32.58
xtgnd_n3   top_gnd_gate top_gnd_mid2 HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2
+ ad=11.6  as=11.6  pd=41.16  ps=41.16
xtgnd_p3   top_gnd_gate top_gnd_mid2 VHI   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4
+ ad=23.2  as=23.2  pd=82.32  ps=82.32

* 800 um, four times what the 15 Ohm leg needs: when the 64 rows park QP on
* the way into erase, their MPW gates pull about 45 mA out of VTOP in 0.3 ns,
* and the leg must hold VTOP within 0.2 V of HVGND.
xtop_gnd   VTOP top_gnd_gate HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=40
+ ad=232   as=232   pd=823.2  ps=823.2

* ---------------------------------------------------------------- VISO from VPP
* Buffer in the VPP domain, 2/4 then 6/12 um into the 100 um gate. The PMOS
* n-wells are on VHI with the pair's. The pair's gate couples to that well,
* and while VRD ramps with VPP at 0 V it lifts the gate and the buffer's
* middle node, which a well on VPP would take as forward bias.
xivpp_n1   iso_vpp_mid  sel_iso_vpp  HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
xivpp_p1   iso_vpp_mid  sel_iso_vpp  VPP   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5
+ ad=1.16  as=1.16  pd=8.58   ps=8.58
xivpp_n2   iso_vpp_gate iso_vpp_mid  HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w=6  l=0.5
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xivpp_p2   iso_vpp_gate iso_vpp_mid  VPP   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5
+ ad=3.48  as=3.48  pd=24.58  ps=24.58

* 100 um each drives the 64 rows' isolation gates (about 6 pF) in a few ns.
* The lower device's gate sits on HVGND, so neither sees the whole span when
* VISO is at VNN. With both rails up HVGND is within 0.225 V of VMID, and
* unlike VMID it does not rise to VPP/2 when VNN is absent, which left VISO a
* threshold above VMID while VPP fell and the pair's well followed VPP down.
*
* The pair stops conducting about a threshold above HVGND, so a falling VPP
* leaves VISO and iso_p near 1 V on the 44 pF below. The n-well is therefore
* on VHI, which stays above them, rather than on VPP, whose junctions with
* the two p+ nodes would discharge VISO forward-biased.
xiso_vpp   iso_p iso_vpp_gate VPP VHI sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5
+ ad=29    as=29    pd=102.9  ps=102.9
xiso_vmidp VISO  HVGND        iso_p VHI sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5
+ ad=29    as=29    pd=102.9  ps=102.9

* ---------------------------------------------------------------- VBOT from VNN
* Buffer between HVGND and VNN, 2/4 then 10/20 um into the 200 um gate.
*
* With VNN at 0 V the buffer has no drive, and the middle node floats. VNN
* returning lifts it through the gates that it drives, and it stays about
* 0.4 V above HVGND until the next VNN ramp. The first PMOS therefore sits in
* an n-well on VHI, which the VDD precharge holds near 0.6 V while the rails
* are down, so its drain stays reverse biased. In every mode VHI equals VPP,
* and the body effect only weakens the device.
xbvnn_n1   bot_vnn_mid  sel_bot_vnn  VNN   VNN   sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
xbvnn_p1   bot_vnn_mid  sel_bot_vnn  HVGND VHI   sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5
+ ad=1.16  as=1.16  pd=8.58   ps=8.58
xbvnn_n2   bot_vnn_gate bot_vnn_mid  VNN   VNN   sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
+ ad=2.9   as=2.9   pd=20.58  ps=20.58
xbvnn_p2   bot_vnn_gate bot_vnn_mid  HVGND HVGND sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5
+ ad=5.8   as=5.8   pd=40.58  ps=40.58

* 200 um keeps the leg near 12 Ohm at ss_hot with Vgs = -VNN
xbot_vnn   VBOT bot_vnn_gate VNN VNN sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10
+ ad=58    as=58    pd=205.8  ps=205.8

* ---------------------------------------------------------------- VBOT to HVGND
* Three stages, so an asserted (HVGND) select drives the PMOS gate to VNN.
*
* The select comes from a shifter_neg at work, whose output PMOS loses its
* drive in the last volt of a VNN power-down while the shifter's own 200 fF
* to VNN lifts its output. One 30 x 30 um plate (about 1.8 pF) to HVGND keeps
* that lift near 0.1 V, so the shifter's output stays below forward bias.
*
* These PMOS stay in n-wells on HVGND. With xbgnd_p2 on VHI, as in the VBOT
* buffer above, its drain no longer clamped bot_gnd_mid2 when VNN returned,
* and the lift moved on to the drain of xbgnd_p1.
xcbsel     sel_bot_gnd  HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbgnd_n1   bot_gnd_mid1 sel_bot_gnd  VNN   VNN   sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
xbgnd_p1   bot_gnd_mid1 sel_bot_gnd  HVGND HVGND sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5
+ ad=1.16  as=1.16  pd=8.58   ps=8.58
xbgnd_n2   bot_gnd_mid2 bot_gnd_mid1 VNN   VNN   sky130_fd_pr__nfet_g5v0d10v5 w=4  l=0.5
+ ad=1.16  as=1.16  pd=8.58   ps=8.58
xbgnd_p2   bot_gnd_mid2 bot_gnd_mid1 HVGND HVGND sky130_fd_pr__pfet_g5v0d10v5 w=8  l=0.5
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xbgnd_n3   bot_gnd_gate bot_gnd_mid2 VNN   VNN   sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5
+ ad=4.64  as=4.64  pd=32.58  ps=32.58
xbgnd_p3   bot_gnd_gate bot_gnd_mid2 HVGND HVGND sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5
+ ad=9.28  as=9.28  pd=64.58  ps=64.58

* 560 um keeps the leg near 12 Ohm at ss_hot with |Vgs| = -VNN
xbot_gnd   VBOT bot_gnd_gate HVGND HVGND sky130_fd_pr__pfet_g5v0d10v5 w=560 l=0.5 nf=28
+ ad=162.4 as=162.4 pd=576.24 ps=576.24

* ---------------------------------------------------------------- VISO from VNN
* Buffer between HVGND and VNN, 2/4 then 4/8 um into the 60 um gate. Both
* PMOS sit in n-wells on VHI, as xbvnn_p1 does. Besides the lift of the
* middle node, the gate node is kicked up through the 60 um device when VPP
* ramps with VNN at 0 V and VISO pulls iso_n up through xiso_vmidn.
xivnn_n1   iso_vnn_mid  sel_iso_vnn  VNN   VNN   sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5
+ ad=0.58  as=0.58  pd=4.58   ps=4.58
xivnn_p1   iso_vnn_mid  sel_iso_vnn  HVGND VHI   sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5
+ ad=1.16  as=1.16  pd=8.58   ps=8.58
xivnn_n2   iso_vnn_gate iso_vnn_mid  VNN   VNN   sky130_fd_pr__nfet_g5v0d10v5 w=4  l=0.5
+ ad=1.16  as=1.16  pd=8.58   ps=8.58
xivnn_p2   iso_vnn_gate iso_vnn_mid  HVGND VHI   sky130_fd_pr__pfet_g5v0d10v5 w=8  l=0.5
+ ad=2.32  as=2.32  pd=16.58  ps=16.58

* 60 um each roughly matches the PMOS pair's speed into the same 6 pF
xiso_vnn   iso_n iso_vnn_gate VNN   VNN sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=3
+ ad=17.4  as=17.4  pd=61.74  ps=61.74
xiso_vmidn VISO  VMID         iso_n VNN sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=3
+ ad=17.4  as=17.4  pd=61.74  ps=61.74

* ---------------------------------------------------------------- VISO decoupling
* Twenty-four 30 x 30 um plates (about 44 pF) hold VISO within 0.2 V of its
* rail while VTOP, VBOT and the rows' word lines move under the 64 rows'
* isolation gates.
xciso1   VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso2   VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso3   VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso4   VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso5   VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso6   VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso7   VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso8   VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso9   VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso10  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso11  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso12  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso13  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso14  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso15  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso16  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso17  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso18  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso19  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso20  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso21  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso22  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso23  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xciso24  VISO HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------- VBOT hold
* The VBOT switch to HVGND has no gate drive until VNN is up, and the rows'
* deep n-well junctions lift VBOT as VPP ramps. This NMOS, gated by VISO in
* its own VBOT p-well, holds VBOT at HVGND in idle, write and read once VPP
* passes about 2 V, and is off in erase, where VISO and VBOT both sit at VNN.
* VISO reaches VNN before VBOT leaves HVGND and leaves it after VBOT is back,
* so the hold never fights the VNN switch. 40 um carries the ramp current.
xbot_hold  HVGND VISO VBOT VBOT sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2
+ ad=11.6  as=11.6  pd=41.16  ps=41.16

* Twelve 30 x 30 um plates (about 22 pF) hold VBOT below 0.15 V until then
xcbot1    VBOT HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbot2    VBOT HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbot3    VBOT HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbot4    VBOT HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbot5    VBOT HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbot6    VBOT HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbot7    VBOT HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbot8    VBOT HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbot9    VBOT HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbot10   VBOT HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbot11   VBOT HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbot12   VBOT HVGND sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------- wells
* VNN p-well (VBOT and VISO NMOS, negative buffers) estimated at 40 x 30 um
* and the VBOT hold's p-well at 20 x 10 um, inside a deep n-well at VPP of
* about 46 x 48 um. Areas are in m2 and the junction capacitance sits beside
* each diode, because in um2 the kit's well diodes have a series resistance
* near 1e-12 Ohm.
xdpw  VNN   VPP sky130_fd_pr__model__parasitic__diode_pw2dn area=1200p perim=140u
cdpw  VNN   VPP 240f
xdpwb VBOT  VPP sky130_fd_pr__model__parasitic__diode_pw2dn area=200p perim=60u
cdpwb VBOT  VPP 40f
xdsub HVGND VPP sky130_fd_pr__model__parasitic__diode_ps2dn area=2210p perim=188u
cdsub HVGND VPP 440f

.ends rail_switch

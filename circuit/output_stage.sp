* =============================================================================
* output_stage.sp  Six-device word-line output stage
* =============================================================================
* rows scales every width and junction for the bench's aggregate of other rows.
* The deep n-well junctions are in bench/wells.sp, because the drawn cell's
* extraction has no p-well to deep n-well diode to match them.

.subckt output_stage QP QN VTOP VBOT VISO VPP HVGND WL rows=1

* ---------------------------------------------------------------- write and read
* The drawn row has 5 um fingers with shared diffusions, so nf and the junctions
* scale with rows, which keeps the 63-row aggregate inside the model's bins.

* MPW: 30 um keeps the pull-up near 400 Ohm at ss_hot with |Vgs| = VRD
xmpw  WL   QP   VTOP  VTOP  sky130_fd_pr__pfet_g5v0d10v5 w={30*rows} l=0.5 nf={6*rows}
+ ad={5.8*rows} as={4.35*rows} pd={42.32*rows} ps={31.74*rows}

* MNW, MNWI: 20 um each gives about 230 Ohm in series at ss_hot. MNW is drawn
* as eight 2.5 um fingers, so it fits under the shifter_pos input in a 12 um row.
xmnw  x    QP   HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w={20*rows} l=0.5 nf={8*rows}
+ ad={3.625*rows} as={2.9*rows} pd={27.9*rows} ps={22.32*rows}
xmnwi x    VISO WL    VBOT  sky130_fd_pr__nfet_g5v0d10v5 w={20*rows} l=0.5 nf={4*rows}
+ ad={4.35*rows} as={2.9*rows} pd={31.74*rows} ps={21.16*rows}

* x hold
* In erase MNW and MNWI are both off, and the QP park step and the WL edges
* would kick the floating x below HVGND. A PMOS gated by VISO ties x to HVGND
* in erase only. It sits in the VPP n-well of shifter_pos, which is never
* below x or HVGND.
xmph  x    VISO HVGND VPP   sky130_fd_pr__pfet_g5v0d10v5 w={1*rows} l=0.5 nf={rows}
+ ad={0.29*rows} as={0.29*rows} pd={2.58*rows} ps={2.58*rows}

* ---------------------------------------------------------------- erase
* MNE: 20 um, 4.275 V of drive leaves it near 120 Ohm at ss_hot
xmne  WL   QN   VBOT  VBOT  sky130_fd_pr__nfet_g5v0d10v5 w={20*rows} l=0.5 nf={4*rows}
+ ad={2.9*rows} as={2.9*rows} pd={21.16*rows} ps={21.16*rows}

* MPE, MPEI: 40 um each, about 340 Ohm in series at ss_hot
xmpe  y    QN   HVGND VTOP  sky130_fd_pr__pfet_g5v0d10v5 w={40*rows} l=0.5 nf={8*rows}
+ ad={5.8*rows} as={7.25*rows} pd={42.32*rows} ps={52.9*rows}
xmpei WL   VISO y     VTOP  sky130_fd_pr__pfet_g5v0d10v5 w={40*rows} l=0.5 nf={8*rows}
+ ad={5.8*rows} as={5.8*rows} pd={42.32*rows} ps={42.32*rows}

* y hold
* Outside erase both MPE and MPEI are off and y floats. As VISO rises with VPP
* at power-up, or QN parks, the MPEI and MPE gates lift y above a VTOP at
* HVGND. 13.7 x 7.6 um (about 210 fF) is some fifteen times the MPEI gate overlap,
* which keeps the lift under 0.3 V. y stays within 4.725 V of HVGND.
xcy   y    HVGND sky130_fd_pr__cap_mim_m3_2 w={13.7*rows} l=7.6

.ends output_stage

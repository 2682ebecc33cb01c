* =============================================================================
* output_stage.sp  Six-device word-line output stage
* =============================================================================
* rows scales every width and junction for the bench's aggregate of other rows.

.subckt output_stage QP QN VTOP VBOT VISO VPP HVGND WL rows=1

* ---------------------------------------------------------------- write and read
* MPW: 30 um keeps the pull-up near 400 Ohm at ss_hot with |Vgs| = VRD
xmpw  WL   QP   VTOP  VTOP  sky130_fd_pr__pfet_g5v0d10v5 w={30*rows} l=0.5 nf={rows}
+ ad={8.7*rows} as={8.7*rows} pd={60.58*rows} ps={60.58*rows}

* MNW, MNWI: 20 um each gives about 230 Ohm in series at ss_hot
xmnw  x    QP   HVGND HVGND sky130_fd_pr__nfet_g5v0d10v5 w={20*rows} l=0.5 nf={rows}
+ ad={5.8*rows} as={5.8*rows} pd={40.58*rows} ps={40.58*rows}
xmnwi x    VISO WL    VBOT  sky130_fd_pr__nfet_g5v0d10v5 w={20*rows} l=0.5 nf={rows}
+ ad={5.8*rows} as={5.8*rows} pd={40.58*rows} ps={40.58*rows}

* ---------------------------------------------------------------- erase
* MNE: 20 um, 4.275 V of drive leaves it near 120 Ohm at ss_hot
xmne  WL   QN   VBOT  VBOT  sky130_fd_pr__nfet_g5v0d10v5 w={20*rows} l=0.5 nf={rows}
+ ad={5.8*rows} as={5.8*rows} pd={40.58*rows} ps={40.58*rows}

* MPE, MPEI: 40 um each, about 340 Ohm in series at ss_hot
xmpe  y    QN   HVGND VTOP  sky130_fd_pr__pfet_g5v0d10v5 w={40*rows} l=0.5 nf={rows}
+ ad={11.6*rows} as={11.6*rows} pd={80.58*rows} ps={80.58*rows}
xmpei WL   VISO y     VTOP  sky130_fd_pr__pfet_g5v0d10v5 w={40*rows} l=0.5 nf={rows}
+ ad={11.6*rows} as={11.6*rows} pd={80.58*rows} ps={80.58*rows}

* ---------------------------------------------------------------- deep n-well
* VBOT p-well (MNE, MNWI) of 300 um2 and a deep n-well of 1200 um2 at VPP.
* The kit's well diodes are given in m2: in um2 their series resistance falls
* near 1e-12 Ohm and roundoff turns into milliamperes. In m2 their capacitance
* is scaled away, so it is added beside them at about 0.2 fF/um2.
xdpw  VBOT  VPP sky130_fd_pr__model__parasitic__diode_pw2dn area={300p*rows} perim={70u*rows}
cdpw  VBOT  VPP {60f*rows}
xdsub HVGND VPP sky130_fd_pr__model__parasitic__diode_ps2dn area={1200p*rows} perim={140u*rows}
cdsub HVGND VPP {240f*rows}

* ---------------------------------------------------------------- wire estimate
cqp   QP   HVGND {5f*rows}
cqn   QN   HVGND {5f*rows}

.ends output_stage

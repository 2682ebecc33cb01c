* =============================================================================
* wells.sp  Deep n-well junctions of the driver rows
* =============================================================================
* Magic's sky130 extraction gives no p-well to deep n-well diode, so these
* junctions cannot sit in the drawn cell's schematic and are estimated here,
* from the drawn wells, beside the driver in every bench that holds it.
* The kit's well diodes are given in m2: in um2 their series resistance falls
* near 1e-12 Ohm and roundoff turns into milliamperes. In m2 their capacitance
* is scaled away.

* ---------------------------------------------------------------- drawn row
* The extracted driver already holds both junctions as area capacitance
* (about 0.12 fF/um2), so only the diodes' leakage and forward conduction are
* added here. VNN p-well 191 um2, VBOT p-well 84 um2, deep n-well 368 um2.
.subckt wells VBOT VNN VPP HVGND rows=1
xdvnn VNN   VPP sky130_fd_pr__model__parasitic__diode_pw2dn area={191p*rows} perim={58u*rows}
xdbot VBOT  VPP sky130_fd_pr__model__parasitic__diode_pw2dn area={84p*rows} perim={37u*rows}
xdsub HVGND VPP sky130_fd_pr__model__parasitic__diode_ps2dn area={368p*rows} perim={85u*rows}
.ends wells

* ---------------------------------------------------------------- aggregate rows
* The bank's other rows are schematics, so their junction capacitance is added
* beside each diode at about 0.2 fF/um2. Their VNN p-wells sit between two
* bench rails, where they move no figure, and are left out.
.subckt bank_wells VBOT VPP HVGND rows=63
xdbot VBOT  VPP sky130_fd_pr__model__parasitic__diode_pw2dn area={84p*rows} perim={37u*rows}
cdbot VBOT  VPP {17f*rows}
xdsub HVGND VPP sky130_fd_pr__model__parasitic__diode_ps2dn area={368p*rows} perim={85u*rows}
cdsub HVGND VPP {74f*rows}
.ends bank_wells

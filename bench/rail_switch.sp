rail_switch testbench: bank rail legs, gate timing, leakage and VRD-first power-up
* =============================================================================
* rail_switch.sp  Bank rail switch legs, timing and leakage
* =============================================================================

* ---------------------------------------------------------------- settings
* Nominal g5v0d10v5 thresholds, used only to time the switch gates
.param vtn      = 0.8
.param vtp      = 1.0
.param iforce   = 10m
.param vmid_nom = {(vpp+vnn)/2}

* ---------------------------------------------------------------- bench cells
* Stand-in for a bank level shifter's output, 4/8 um like a shifter's last
* stage
.subckt stand_in in out hi lo
xn out in lo lo sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xp out in hi hi sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends stand_in

* The bank's 64 rows on the three rails. The row n-wells on VTOP use the kit's
* substrate to deep n-well junction, the nearest model to a substrate to
* n-well junction, at about 500 um2 and 100 um a row, given in m2 with its
* capacitance beside it as in output_stage. The isolation gates are
* the 64 rows' MNWI (20 um) and MPEI (40 um) as one device each.
.subckt bank_rails VTOP VBOT VISO HVGND
ctop  VTOP HVGND 128p
xnw   HVGND VTOP sky130_fd_pr__model__parasitic__diode_ps2dn area=32000p perim=6400u
cnw   HVGND VTOP 6.4p
cbot  VBOT HVGND 128p
xmnwi HVGND VISO HVGND VBOT sky130_fd_pr__nfet_g5v0d10v5 w=1280 l=0.5 nf=64
+ ad=371.2 as=371.2 pd=1317.12 ps=1317.12
xmpei HVGND VISO HVGND VTOP sky130_fd_pr__pfet_g5v0d10v5 w=2560 l=0.5 nf=64
+ ad=742.4 as=742.4 pd=2597.12 ps=2597.12
.ends bank_rails

* =============================================================================
* Switching run
* =============================================================================

vpp  VPP   0 {vpp}
vrd  VRD   0 {vrd}
vnn  VNN   0 {vnn}
vmid VMID  0 {vmid_nom}

* ---------------------------------------------------------------- pin sense
* VNN stays on an ideal source and its current is taken from the other pins.
vs_vpp  VPP     dut_vpp  0
vs_vrd  VRD     dut_vrd  0
vs_vmid VMID    dut_vmid 0
vs_gnd  0       dut_gnd  0
vs_vhi  dut_vhi VHI      0

* ---------------------------------------------------------------- select inputs
* A high input asserts a positive select, a low input a negative one. Each
* rail opens its old leg 20 ns before the new leg closes.
vin_top_gnd in_top_gnd 0 pwl(0 {vpp}  300n {vpp}  301n 0  870n 0  871n {vpp})
vin_top_vrd in_top_vrd 0 pwl(0 0  320n 0  321n {vpp}  600n {vpp}  601n 0)
vin_top_vpp in_top_vpp 0 pwl(0 0  620n 0  621n {vpp}  850n {vpp}  851n 0)
vin_iso_vpp in_iso_vpp 0 pwl(0 {vpp}  950n {vpp}  951n 0  1420n 0  1421n {vpp})
vin_iso_vnn in_iso_vnn 0 pwl(0 0  970n 0  971n {vnn}  1400n {vnn}  1401n 0)
vin_bot_gnd in_bot_gnd 0 pwl(0 {vnn}  1050n {vnn}  1051n 0  1320n 0  1321n {vnn})
vin_bot_vnn in_bot_vnn 0 pwl(0 0  1070n 0  1071n {vnn}  1300n {vnn}  1301n 0)

xs_top_vpp in_top_vpp sel_top_vpp VHI 0   stand_in
xs_top_vrd in_top_vrd sel_top_vrd VHI 0   stand_in
xs_top_gnd in_top_gnd sel_top_gnd VHI 0   stand_in
xs_iso_vpp in_iso_vpp sel_iso_vpp VPP 0   stand_in
xs_bot_vnn in_bot_vnn sel_bot_vnn 0   VNN stand_in
xs_bot_gnd in_bot_gnd sel_bot_gnd 0   VNN stand_in
xs_iso_vnn in_iso_vnn sel_iso_vnn 0   VNN stand_in

* ---------------------------------------------------------------- block and load
xdut sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn sel_bot_gnd
+ sel_iso_vnn dut_vpp dut_vrd VNN dut_vmid dut_gnd dut_vhi VTOP VBOT VISO rail_switch
xrails VTOP VBOT VISO 0 bank_rails

* ---------------------------------------------------------------- forced currents
* 10 mA pulses while each leg is closed and settled
iforce_top 0 VTOP pwl(0 0  150n 0  151n {iforce}  250n {iforce}  251n 0
+ 450n 0  451n {-iforce}  550n {-iforce}  551n 0
+ 700n 0  701n {-iforce}  800n {-iforce}  801n 0)
iforce_bot 0 VBOT pwl(0 0  150n 0  151n {-iforce}  250n {-iforce}  251n 0
+ 1150n 0  1151n {iforce}  1250n {iforce}  1251n 0)

* =============================================================================
* VRD-first power-up
* =============================================================================
* VRD ramps in 1 us with VPP held at 0 V and every top select released.

vpp_up  VPP_UP  0 0
vrd_up  VRD_UP  0 pwl(0 0  100n 0  1100n {vrd})
vnn_up  VNN_UP  0 {vnn}
vmid_up VMID_UP 0 {vnn/2}

xu_top_vpp 0       up_top_vpp VHI_UP 0      stand_in
xu_top_vrd 0       up_top_vrd VHI_UP 0      stand_in
xu_top_gnd 0       up_top_gnd VHI_UP 0      stand_in
xu_iso_vpp 0       up_iso_vpp VPP_UP 0      stand_in
xu_bot_vnn 0       up_bot_vnn 0      VNN_UP stand_in
xu_bot_gnd VNN_UP  up_bot_gnd 0      VNN_UP stand_in
xu_iso_vnn 0       up_iso_vnn 0      VNN_UP stand_in

xup up_top_vpp up_top_vrd up_top_gnd up_iso_vpp up_bot_vnn up_bot_gnd
+ up_iso_vnn VPP_UP VRD_UP VNN_UP VMID_UP 0 VHI_UP VTOP_UP VBOT_UP VISO_UP rail_switch
xrails_up VTOP_UP VBOT_UP VISO_UP 0 bank_rails

* =============================================================================
* Figures
* =============================================================================

.tran 0.1n 1500n

* ---------------------------------------------------------------- leakage, idle
* Currents into the block's pins. VHI feeds the bench's stand-ins, so its
* outflow is taken off the VPP pin.
.meas tran i_pin_vpp  avg i(vs_vpp)  from=100n to=150n
.meas tran i_pin_vrd  avg i(vs_vrd)  from=100n to=150n
.meas tran i_pin_vmid avg i(vs_vmid) from=100n to=150n
.meas tran i_pin_gnd  avg i(vs_gnd)  from=100n to=150n
.meas tran i_pin_vhi  avg i(vs_vhi)  from=100n to=150n
.meas tran i_vpp_na   param='(i_pin_vpp-i_pin_vhi)*1e9'
.meas tran i_vrd_na   param='i_pin_vrd*1e9'
.meas tran i_vmid_na  param='i_pin_vmid*1e9'
.meas tran i_hvgnd_na param='i_pin_gnd*1e9'
.meas tran i_vnn_na   param='-(i_vpp_na+i_vrd_na+i_vmid_na+i_hvgnd_na)'
* Half the sum of the pin currents' magnitudes, so a path from VPP to VNN
* counts once
.meas tran leak_na    param='(abs(i_vpp_na)+abs(i_vrd_na)+abs(i_vnn_na)+abs(i_vmid_na)+abs(i_hvgnd_na))/2'

* ---------------------------------------------------------------- leg resistance
.meas tran v_top_gnd find v(VTOP)           at=240n
.meas tran v_bot_gnd find v(VBOT)           at=240n
.meas tran v_top_vrd find par('v(VRD)-v(VTOP)') at=540n
.meas tran v_top_vpp find par('v(VPP)-v(VTOP)') at=790n
.meas tran v_bot_vnn find par('v(VBOT)-v(VNN)') at=1240n
.meas tran r_top_gnd_ohm param='v_top_gnd/iforce'
.meas tran r_bot_gnd_ohm param='-v_bot_gnd/iforce'
.meas tran r_top_vrd_ohm param='v_top_vrd/iforce'
.meas tran r_top_vpp_ohm param='v_top_vpp/iforce'
.meas tran r_bot_vnn_ohm param='v_bot_vnn/iforce'

* ---------------------------------------------------------------- rail moves
.meas tran top_move trig v(sel_top_vrd) val={vpp/2} fall=1 targ v(VTOP) val={0.9*vrd} rise=1
.meas tran bot_move trig v(sel_bot_vnn) val={vnn/2} rise=1 targ v(VBOT) val={0.9*vnn} fall=1
.meas tran top_move_ns param='top_move*1e9'
.meas tran bot_move_ns param='bot_move*1e9'

* ---------------------------------------------------------------- gate timing
.meas tran on_top_vpp  trig v(sel_top_vpp) val={vpp/2} fall=1 targ v(xdut.top_vpp_gate) val={vpp-vtp} fall=1
.meas tran off_top_vpp trig v(sel_top_vpp) val={vpp/2} rise=1 targ v(xdut.top_vpp_gate) val={vpp-vtp} rise=1
.meas tran on_top_vrd  trig v(sel_top_vrd) val={vpp/2} fall=1 targ v(xdut.top_vrd_gate) val={vrd-vtp} fall=1
.meas tran off_top_vrd trig v(sel_top_vrd) val={vpp/2} rise=1 targ v(xdut.top_vrd_gate) val={vrd-vtp} rise=1
.meas tran on_top_gnd  trig v(sel_top_gnd) val={vpp/2} fall=1 targ v(xdut.top_gnd_gate) val={vtn}     rise=1
.meas tran off_top_gnd trig v(sel_top_gnd) val={vpp/2} rise=1 targ v(xdut.top_gnd_gate) val={vtn}     fall=1
.meas tran on_iso_vpp  trig v(sel_iso_vpp) val={vpp/2} fall=1 targ v(xdut.iso_vpp_gate) val={vpp-vtp} fall=1
.meas tran off_iso_vpp trig v(sel_iso_vpp) val={vpp/2} rise=1 targ v(xdut.iso_vpp_gate) val={vpp-vtp} rise=1
.meas tran on_bot_vnn  trig v(sel_bot_vnn) val={vnn/2} rise=1 targ v(xdut.bot_vnn_gate) val={vnn+vtn} rise=1
.meas tran off_bot_vnn trig v(sel_bot_vnn) val={vnn/2} fall=1 targ v(xdut.bot_vnn_gate) val={vnn+vtn} fall=1
.meas tran on_bot_gnd  trig v(sel_bot_gnd) val={vnn/2} rise=1 targ v(xdut.bot_gnd_gate) val={-vtp}    fall=1
.meas tran off_bot_gnd trig v(sel_bot_gnd) val={vnn/2} fall=1 targ v(xdut.bot_gnd_gate) val={-vtp}    rise=1
.meas tran on_iso_vnn  trig v(sel_iso_vnn) val={vnn/2} rise=1 targ v(xdut.iso_vnn_gate) val={vnn+vtn} rise=1
.meas tran off_iso_vnn trig v(sel_iso_vnn) val={vnn/2} fall=1 targ v(xdut.iso_vnn_gate) val={vnn+vtn} fall=1

.meas tran t_on_ns param='1e9*max(max(max(on_top_vpp, on_top_vrd), max(on_top_gnd, on_iso_vpp)), max(max(on_bot_vnn, on_bot_gnd), on_iso_vnn))'
.meas tran t_on_min_ns param='1e9*min(min(min(on_top_vpp, on_top_vrd), min(on_top_gnd, on_iso_vpp)), min(min(on_bot_vnn, on_bot_gnd), on_iso_vnn))'
.meas tran t_off_ns param='1e9*max(max(max(off_top_vpp, off_top_vrd), max(off_top_gnd, off_iso_vpp)), max(max(off_bot_vnn, off_bot_gnd), off_iso_vnn))'

* ---------------------------------------------------------------- VISO move
.meas tran iso_move trig v(sel_iso_vnn) val={vnn/2} rise=1 targ v(VISO) val={0.9*vnn} fall=1
.meas tran iso_move_ns param='iso_move*1e9'

* ---------------------------------------------------------------- VHI under load
.meas tran vhi_min min v(VHI) from=150n to=1500n
.meas tran vhi_droop_v param='vpp-vhi_min'

* ---------------------------------------------------------------- VRD first
.meas tran vtop_up_max max v(VTOP_UP) from=0 to=1500n
.meas tran vtop_up_min min v(VTOP_UP) from=0 to=1500n
.meas tran vtop_vrd_first_v param='max(vtop_up_max, -vtop_up_min)'

* ---------------------------------------------------------------- waveforms
* The post step takes every device's stress from these. The quit ends the
* run here, because in batch mode ngspice otherwise repeats the analysis after
* the control block and prints every measure again as failed.
.control
set filetype=binary
run
write block.raw
quit
.endc

.end

shifter_neg testbench
* =============================================================================
* shifter_neg.sp  Negative shifter delay, leakage, ramp and stress
* =============================================================================

.param qmid  = {vnn/2}
.param q10   = {0.9*vnn}
.param q90   = {0.1*vnn}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vddsup   vddsup  0  {vdd}
vbuf     vbuf    0  {vdd}
vppsup   vppsup  0  {vpp}
vnnsup   vnnsup  0  {vnn}

* =============================================================================
* Switching, leakage and logic
* =============================================================================
* Stop until 200 ns, work until 10.2 us, stop until 20.4 us. Leakage is
* averaged over the last 1 us of each state. Then park alone (work) and
* strobe with en low (stop) are checked.

vstrobe  strobe_in 0 pwl(0 0 200n 0 201n {vdd} 10.2u {vdd} 10.201u 0
+                        21.2u 0 21.201u {vdd} 21.6u {vdd} 21.601u 0)
ven      en_in     0 pwl(0 {vdd} 21.0u {vdd} 21.001u 0)
vpark    park_in   0 pwl(0 0 20.4u 0 20.401u {vdd} 20.8u {vdd} 20.801u 0)

xbs  strobe_in 0 0 vbuf vbuf strobe sky130_fd_sc_hd__buf_2
xbe  en_in     0 0 vbuf vbuf en     sky130_fd_sc_hd__buf_2
xbp  park_in   0 0 vbuf vbuf park   sky130_fd_sc_hd__buf_2

* 0 V sense sources on every supply and output pin
vsdd     vddsup    vdd1      0
vsnn     vnnsup    vnn1      0
vspp     vppsup    vpp1      0
vsgnd    hvgnd1    0         0
vsmid    vmid1     vmidpin1  0
vsqn     qnpin1    qn1       0

* protect_bias model, 4.5 MOhm and 10 pF each side
rmidp1   vppsup  vmid1   4.5meg
rmidn1   vmid1   vnnsup  4.5meg
cmidp1   vppsup  vmid1   10p
cmidn1   vmid1   vnnsup  10p

xdut1 strobe en park vdd1 vpp1 vnn1 vmidpin1 hvgnd1 qnpin1 shifter_neg

* VNN p-well junction as estimated in wells.sp, inside the sense sources so
* that its leakage counts. Its capacitance sits between two held rails here.
xdpw1    vnn1    vpp1    sky130_fd_pr__model__parasitic__diode_pw2dn area=191p perim=58u

* wire estimate, shifter to output stage
cwire1   qn1     0       10f

* row load in erase, MNE to VBOT = VNN and MPE to HVGND on a 2 pF word line
xmne1    wl1  qn1  vnnsup vnnsup sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpe1    wl1  qn1  0      0      sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
cwl1     wl1     0       2p

* =============================================================================
* VNN ramp with VPP up
* =============================================================================
* VNN ramps from 0 V in 1 us after VDD with the inputs at stop. VBOT is at
* HVGND in idle, so the MNE source is grounded here.

vnnr2    vnn2    0  pwl(0 0 100n 0 1100n {vnn})

xbs2 0     0 0 vbuf vbuf strobe2 sky130_fd_sc_hd__buf_2
xbe2 vbuf  0 0 vbuf vbuf en2     sky130_fd_sc_hd__buf_2
xbp2 0     0 0 vbuf vbuf park2   sky130_fd_sc_hd__buf_2

rmidp2   vppsup  vmid2   4.5meg
rmidn2   vmid2   vnn2    4.5meg
cmidp2   vppsup  vmid2   10p
cmidn2   vmid2   vnn2    10p

xdut2 strobe2 en2 park2 vddsup vppsup vnn2 vmid2 0 qn2 shifter_neg
cwire2   qn2     0       10f
xmne2    wl2  qn2  0  0  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpe2    wl2  qn2  0  0  sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
cwl2     wl2     0       2p

* =============================================================================
* VNN ramp with VPP at 0 V
* =============================================================================
vnnr3    vnn3    0  pwl(0 0 100n 0 1100n {vnn})

xbs3 0     0 0 vbuf vbuf strobe3 sky130_fd_sc_hd__buf_2
xbe3 vbuf  0 0 vbuf vbuf en3     sky130_fd_sc_hd__buf_2
xbp3 0     0 0 vbuf vbuf park3   sky130_fd_sc_hd__buf_2

rmidp3   0       vmid3   4.5meg
rmidn3   vmid3   vnn3    4.5meg
cmidp3   0       vmid3   10p
cmidn3   vmid3   vnn3    10p

xdut3 strobe3 en3 park3 vddsup 0 vnn3 vmid3 0 qn3 shifter_neg
cwire3   qn3     0       10f
xmne3    wl3  qn3  0  0  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpe3    wl3  qn3  0  0  sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
cwl3     wl3     0       2p

* =============================================================================
* Probes
* =============================================================================
* QN above VNN
berr1    err1    0  v=v(qn1)-v(vnnsup)
berr2    err2    0  v=v(qn2)-v(vnn2)
berr3    err3    0  v=v(qn3)-v(vnn3)

* =============================================================================
* Analysis
* =============================================================================
.tran 1n 21.8u

* delay and edges
.meas tran t_rise    TRIG v(strobe) VAL={vdd/2} RISE=1 TARG v(qn1) VAL=qmid RISE=1
.meas tran t_fall    TRIG v(strobe) VAL={vdd/2} FALL=1 TARG v(qn1) VAL=qmid FALL=1
.meas tran e_rise    TRIG v(qn1) VAL=q10 RISE=1 TARG v(qn1) VAL=q90 RISE=1
.meas tran e_fall    TRIG v(qn1) VAL=q90 FALL=1 TARG v(qn1) VAL=q10 FALL=1
.meas tran delay_rise_ns param='t_rise*1e9'
.meas tran delay_fall_ns param='t_fall*1e9'
.meas tran edge_rise_ns  param='e_rise*1e9'
.meas tran edge_fall_ns  param='e_fall*1e9'
.meas tran edge_ns       param='max(e_rise, e_fall)*1e9'
.meas tran delay_ns      param='max(t_rise, t_fall)*1e9'

* settled levels
.meas tran q_work  AVG v(qn1)  FROM=9.2u  TO=10.2u
.meas tran q_stop  AVG v(err1) FROM=19.2u TO=20.2u
.meas tran qn_high_error_mv param='abs(q_work)*1e3'
.meas tran qn_low_error_mv  param='abs(q_stop)*1e3'

* Static current into each pin, last 1 us of each state. VNN stays on an
* ideal source and its current is taken from the other pins.
.meas tran idd_work  AVG i(vsdd)  FROM=9.2u  TO=10.2u
.meas tran idd_stop  AVG i(vsdd)  FROM=19.2u TO=20.2u
.meas tran ign_work  AVG i(vsgnd) FROM=9.2u  TO=10.2u
.meas tran ign_stop  AVG i(vsgnd) FROM=19.2u TO=20.2u
.meas tran ipp_work  AVG i(vspp)  FROM=9.2u  TO=10.2u
.meas tran ipp_stop  AVG i(vspp)  FROM=19.2u TO=20.2u
.meas tran inn_work  AVG par('-(i(vsdd)+i(vspp)+i(vsmid)-i(vsgnd)-i(vsqn))') FROM=9.2u  TO=10.2u
.meas tran inn_stop  AVG par('-(i(vsdd)+i(vspp)+i(vsmid)-i(vsgnd)-i(vsqn))') FROM=19.2u TO=20.2u
.meas tran ivdd_static_na   param='max(abs(idd_work), abs(idd_stop))*1e9'
.meas tran ivnn_static_na   param='max(abs(inn_work), abs(inn_stop))*1e9'
.meas tran ihvgnd_static_na param='max(abs(ign_work), abs(ign_stop))*1e9'
.meas tran ivpp_static_na   param='max(abs(ipp_work), abs(ipp_stop))*1e9'
.meas tran static_work_nw   param='(idd_work*vdd + ipp_work*vpp + inn_work*vnn)*1e9'
.meas tran static_stop_nw   param='(idd_stop*vdd + ipp_stop*vpp + inn_stop*vnn)*1e9'
.meas tran static_nw        param='max(static_work_nw, static_stop_nw)'

* park alone forces work, en low blocks the strobe
.meas tran q_park    FIND v(qn1) AT=20.7u
.meas tran q_enlow   FIND v(qn1) AT=21.5u
.meas tran logic_errors param='(q_park < qmid) + (q_enlow > qmid)'

* power-up ramps
.meas tran r_vpp   MAX v(err2) FROM=100n TO=21.8u
.meas tran r_novpp MAX v(err3) FROM=100n TO=21.8u
.meas tran ramp_error_vpp_up_v  param='r_vpp'
.meas tran ramp_error_vpp_off_v param='r_novpp'
.meas tran ramp_error_v         param='max(r_vpp, r_novpp)'

* Waveforms for the post step, which takes every device's stress from them.
* The quit ends the run here, because in batch mode ngspice otherwise repeats
* the analysis after the control block and prints every measure again as
* failed.
.control
set filetype=binary
run
write block.raw
quit
.endc

.end

shifter_pos testbench
* =============================================================================
* shifter_pos.sp  PMOS Wilson mirror level shifter testbench
* =============================================================================

* bank use, supply pin on the higher of VPP and VRD at its lowest
.param vlow = 2.375

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

* VDD is up first, VPP ramps from 0 V in 1 us
Vdd       vdd        0          {vdd}
Vpp       vpp        0          PWL(0 0 1u {vpp})
Vlow      vlow       0          {vlow}
Vrd       vrd        0          {vrd}

* sense sources
Vsdd      vdd        vdd_dut    0
Vspp      vpp        vpp_dut    0

* -----------------------------------------------------------------------------
* Input drivers
* -----------------------------------------------------------------------------

Vstrobe   strobe_in  0          PULSE(0 {vdd} 5u 1n 1n 5u 20u)
Vhigh     high_in    0          {vdd}

Xbstrobe  strobe_in  0 0 vdd vdd strobe      sky130_fd_sc_hd__buf_2
Xbstrlow  strobe_in  0 0 vdd vdd strobe_low  sky130_fd_sc_hd__buf_2
Xbhigh    high_in    0 0 vdd vdd high        sky130_fd_sc_hd__buf_2
Xblow     0          0 0 vdd vdd low         sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------

Xdut      strobe high low vdd_dut vpp_dut 0 qp shifter_pos

* output stage gates, row load lumped at the drains
XMPW      wl   qp   vpp  vpp  sky130_fd_pr__pfet_g5v0d10v5 W=30 L=0.5 ad=8.7  as=8.7  pd=60.58 ps=60.58  $ MPW as in output_stage
XMNW      wl   qp   0    0    sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ MNW as in output_stage
Cwl       wl   0    2p

* MPW turn-on level in read, taken at 0.1 uA a square with VTOP at VRD
XMPWr     vrd_on  vrd_on  vrd  vrd  sky130_fd_pr__pfet_g5v0d10v5 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ MPW as in output_stage
Ion       vrd_on  0    6u
Bread     qp_read 0    V=v(qp)-v(vrd_on)

* -----------------------------------------------------------------------------
* Parked copy, at work through the ramp
* -----------------------------------------------------------------------------

Xparked   low low high vdd vpp 0 qp_parked shifter_pos
XMPWp     wlp  qp_parked  vpp  vpp  sky130_fd_pr__pfet_g5v0d10v5 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ MPW as in output_stage
XMNWp     wlp  qp_parked  0    0    sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ MNW as in output_stage
Cwlp      wlp  0    2p

* -----------------------------------------------------------------------------
* Low-supply copy
* -----------------------------------------------------------------------------

Xlowsup   strobe_low high low vdd vlow 0 qp_low shifter_pos
XMPL      inv_low  qp_low  vlow  vlow  sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ light load of the bank use
XMNL      inv_low  qp_low  0     0     sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ light load of the bank use

* -----------------------------------------------------------------------------
* Analysis and figures
* -----------------------------------------------------------------------------

.tran 0.1n 15u 0 10n

* Delay. The work edge counts until QP is one MPW threshold below VRD, where
* the read pull-up starts to conduct; write reaches its own level earlier.
* The stop edge counts to VPP/2.
.meas tran vrd_on_v   AVG v(vrd_on) FROM=4u TO=5u
.meas tran tfall      TRIG v(strobe) VAL={vdd/2} RISE=1 TD=4u  TARG v(qp_read) VAL=0       FALL=1 TD=4u
.meas tran trise      TRIG v(strobe) VAL={vdd/2} FALL=1 TD=9u  TARG v(qp)      VAL={vpp/2} RISE=1 TD=9u
.meas tran delay_fall_ns  param='tfall*1e9'
.meas tran delay_rise_ns  param='trise*1e9'
.meas tran delay_ns       param='max(tfall,trise)*1e9'

* QP 10-90 %
.meas tran efall      TRIG v(qp) VAL={0.9*vpp} FALL=1 TD=4u  TARG v(qp) VAL={0.1*vpp} FALL=1 TD=4u
.meas tran erise      TRIG v(qp) VAL={0.1*vpp} RISE=1 TD=9u  TARG v(qp) VAL={0.9*vpp} RISE=1 TD=9u
.meas tran edge_ns    param='max(efall,erise)*1e9'

* static current, stop after the ramp, work, stop again
.meas tran ipp_stop1  AVG i(Vspp) FROM=3u  TO=5u
.meas tran ipp_work   AVG i(Vspp) FROM=8u  TO=10u
.meas tran ipp_stop2  AVG i(Vspp) FROM=13u TO=15u
.meas tran idd_stop1  AVG i(Vsdd) FROM=3u  TO=5u
.meas tran idd_work   AVG i(Vsdd) FROM=8u  TO=10u
.meas tran idd_stop2  AVG i(Vsdd) FROM=13u TO=15u
.meas tran ivpp_static_na  param='max(max(abs(ipp_stop1),abs(ipp_work)),abs(ipp_stop2))*1e9'
.meas tran ivdd_static_na  param='max(max(abs(idd_stop1),abs(idd_work)),abs(idd_stop2))*1e9'
.meas tran p_stop1    param='idd_stop1*vdd + ipp_stop1*vpp'
.meas tran p_work     param='idd_work*vdd  + ipp_work*vpp'
.meas tran p_stop2    param='idd_stop2*vdd + ipp_stop2*vpp'
.meas tran static_nw  param='max(max(p_stop1,p_work),p_stop2)*1e9'

* QP during the ramp, stop copy against VPP, parked copy against HVGND
.meas tran ramp_stop_v    MAX par('abs(v(vpp)-v(qp))')   FROM=0 TO=2u
.meas tran ramp_parked_v  MAX par('abs(v(qp_parked))')   FROM=0 TO=2u
.meas tran ramp_error_v   param='max(ramp_stop_v,ramp_parked_v)'

* low-supply copy, both edges to half supply
.meas tran lfall      TRIG v(strobe_low) VAL={vdd/2} RISE=1 TD=4u  TARG v(qp_low) VAL={vlow/2} FALL=1 TD=4u
.meas tran lrise      TRIG v(strobe_low) VAL={vdd/2} FALL=1 TD=9u  TARG v(qp_low) VAL={vlow/2} RISE=1 TD=9u
.meas tran delay_low_supply_ns  param='max(lfall,lrise)*1e9'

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

* =============================================================================
* harness.sp  Sequencer, row load and bank around the macro
* =============================================================================
* The bench drives clk_src, rst_src, m1_src, m0_src and stb_src, gives the
* supplies, and places the macro as xwl by macro.sp or sensed.sp.

.include control.sp
.include row_load.sp
.include bank.sp

* ---------------------------------------------------------------- logic inputs
rclk  clk_src clk   1k
rrst  rst_src rst_n 1k
rm1   m1_src  mode1 1k
rm0   m0_src  mode0 1k
xstb  stb_src 0 0 VDD VDD strobe sky130_fd_sc_hd__buf_4

* ---------------------------------------------------------------- sequencer
xctl  clk rst_n mode1 mode0 strobe VDD 0 en_pos en_neg park_pos park_neg
+ sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn sel_bot_gnd sel_iso_vnn
+ ready control

* ---------------------------------------------------------------- row and bank
* The datasheet sweeps scale every row's capacitance and take rows off the
* strobe through these two.
.param row_scale = 1
.param bank_rows = 63

xrow  WL WL_FAR 0 row_load scale={row_scale}
xbank xwl.xrow.qp xwl.xrow.qn VTOP VBOT VISO VPP 0 bank rows={bank_rows} scale={row_scale}

* =============================================================================
* control.sp  Sequencer in d_cosim with kit buffers on its pins
* =============================================================================
* The kit buffers give every analog input a real driver and real edges. The
* bridges are set to 10 ps because their 1 ns default would skew the clock.
* The input bridge has one threshold. Between two it gives an unknown, and a
* clock edge that crosses that band over two time points fires posedge twice.
* The kit's standard cells come from the sign-off runner, by name.

.subckt control clk rst_n mode1 mode0 strobe VDD HVGND en_pos en_neg park_pos
+ park_neg sel_top_vpp sel_top_vrd sel_top_gnd sel_iso_vpp sel_bot_vnn sel_bot_gnd
+ sel_iso_vnn ready

.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model to_logic  adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=200p t_fall=200p)

* ---------------------------------------------------------------- logic side
ain  [clk rst_n mode1 mode0 strobe] [d_clk d_rst_n d_mode1 d_mode0 d_strobe] to_logic
aseq [d_clk d_rst_n d_mode1 d_mode0 d_strobe]
+ [d_en_pos d_en_neg d_park_pos d_park_neg d_top_vpp d_top_vrd d_top_gnd d_iso_vpp
+  d_bot_vnn d_bot_gnd d_iso_vnn d_ready] sequencer_rtl
aout [d_en_pos d_en_neg d_park_pos d_park_neg d_top_vpp d_top_vrd d_top_gnd d_iso_vpp
+  d_bot_vnn d_bot_gnd d_iso_vnn d_ready]
+ [a_en_pos a_en_neg a_park_pos a_park_neg a_top_vpp a_top_vrd a_top_gnd a_iso_vpp
+  a_bot_vnn a_bot_gnd a_iso_vnn a_ready] to_analog

* ---------------------------------------------------------------- pin buffers
xb_en_pos   a_en_pos   HVGND HVGND VDD VDD en_pos      sky130_fd_sc_hd__buf_2
xb_en_neg   a_en_neg   HVGND HVGND VDD VDD en_neg      sky130_fd_sc_hd__buf_2
xb_park_pos a_park_pos HVGND HVGND VDD VDD park_pos    sky130_fd_sc_hd__buf_2
xb_park_neg a_park_neg HVGND HVGND VDD VDD park_neg    sky130_fd_sc_hd__buf_2
xb_top_vpp  a_top_vpp  HVGND HVGND VDD VDD sel_top_vpp sky130_fd_sc_hd__buf_2
xb_top_vrd  a_top_vrd  HVGND HVGND VDD VDD sel_top_vrd sky130_fd_sc_hd__buf_2
xb_top_gnd  a_top_gnd  HVGND HVGND VDD VDD sel_top_gnd sky130_fd_sc_hd__buf_2
xb_iso_vpp  a_iso_vpp  HVGND HVGND VDD VDD sel_iso_vpp sky130_fd_sc_hd__buf_2
xb_bot_vnn  a_bot_vnn  HVGND HVGND VDD VDD sel_bot_vnn sky130_fd_sc_hd__buf_2
xb_bot_gnd  a_bot_gnd  HVGND HVGND VDD VDD sel_bot_gnd sky130_fd_sc_hd__buf_2
xb_iso_vnn  a_iso_vnn  HVGND HVGND VDD VDD sel_iso_vnn sky130_fd_sc_hd__buf_2
xb_ready    a_ready    HVGND HVGND VDD VDD ready       sky130_fd_sc_hd__buf_2
.ends control

* ============================================================================
* fencol_logic.inc  -  SAR logic run in Icarus through d_cosim
* ============================================================================

.subckt fencol_logic clk rst_n start
+ in_word15 in_word14 in_word13 in_word12 in_word11 in_word10 in_word9 in_word8
+ in_word7 in_word6 in_word5 in_word4 in_word3 in_word2 in_word1 in_word0
+ wen
+ wsel15 wsel14 wsel13 wsel12 wsel11 wsel10 wsel9 wsel8
+ wsel7 wsel6 wsel5 wsel4 wsel3 wsel2 wsel1 wsel0
+ wdata dec trip
+ code4 code3 code2 code1 code0 done err busy
+ pre_b rfsh eval samp
+ pos5 pos4 pos3 pos2 pos1 pos0
+ neg5 neg4 neg3 neg2 neg1 neg0
+ cmp_clk wen_c
+ wsel_c15 wsel_c14 wsel_c13 wsel_c12 wsel_c11 wsel_c10 wsel_c9 wsel_c8
+ wsel_c7 wsel_c6 wsel_c5 wsel_c4 wsel_c3 wsel_c2 wsel_c1 wsel_c0
+ wdata_c
+ in_c15 in_c14 in_c13 in_c12 in_c11 in_c10 in_c9 in_c8
+ in_c7 in_c6 in_c5 in_c4 in_c3 in_c2 in_c1 in_c0
+ vdd vss

* ----------------------------------------------------------------------------
* Bridge and logic timing
* ----------------------------------------------------------------------------
* The XSPICE default of 1 ns on every bridge and on d_cosim is replaced. Inputs
* switch at VDD/2 with 1 ps of delay (the least a bridge accepts). Outputs
* leave d_cosim 0.25 ns after the clock and ramp over 0.12 ns, so clock to
* output is about 0.31 ns at half swing, standing for a sky130hd flop at tt.
* Note that clk-gated outputs (cmp_clk, wen_c) get the same delay.

.model fencol_logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1e-12 fall_delay=1e-12
.model fencol_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.12e-9 t_fall=0.12e-9

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* A reset held low from time zero is no event for Icarus, so the registers
* would stay unknown until the first clock edge. A 20 ps power-on pulse is
* ORed into rst_n to give the reset edge.

vpower_on power_on vss pwl(0 {vdd} 10p {vdd} 20p 0)
.model fencol_logic_or d_or rise_delay=1e-12 fall_delay=1e-12
areset [ d_rst_n_pin d_power_on ] d_rst_n fencol_logic_or

ain
+ [ %vd(clk vss) %vd(rst_n vss) %vd(start vss)
+   %vd(in_word15 vss) %vd(in_word14 vss) %vd(in_word13 vss) %vd(in_word12 vss)
+   %vd(in_word11 vss) %vd(in_word10 vss) %vd(in_word9 vss)  %vd(in_word8 vss)
+   %vd(in_word7 vss)  %vd(in_word6 vss)  %vd(in_word5 vss)  %vd(in_word4 vss)
+   %vd(in_word3 vss)  %vd(in_word2 vss)  %vd(in_word1 vss)  %vd(in_word0 vss)
+   %vd(wen vss)
+   %vd(wsel15 vss) %vd(wsel14 vss) %vd(wsel13 vss) %vd(wsel12 vss)
+   %vd(wsel11 vss) %vd(wsel10 vss) %vd(wsel9 vss)  %vd(wsel8 vss)
+   %vd(wsel7 vss)  %vd(wsel6 vss)  %vd(wsel5 vss)  %vd(wsel4 vss)
+   %vd(wsel3 vss)  %vd(wsel2 vss)  %vd(wsel1 vss)  %vd(wsel0 vss)
+   %vd(wdata vss) %vd(dec vss) %vd(trip vss) %vd(power_on vss) ]
+ [ d_clk d_rst_n_pin d_start
+   d_in_word15 d_in_word14 d_in_word13 d_in_word12
+   d_in_word11 d_in_word10 d_in_word9  d_in_word8
+   d_in_word7  d_in_word6  d_in_word5  d_in_word4
+   d_in_word3  d_in_word2  d_in_word1  d_in_word0
+   d_wen
+   d_wsel15 d_wsel14 d_wsel13 d_wsel12 d_wsel11 d_wsel10 d_wsel9 d_wsel8
+   d_wsel7  d_wsel6  d_wsel5  d_wsel4  d_wsel3  d_wsel2  d_wsel1 d_wsel0
+   d_wdata d_dec d_trip d_power_on ]
+ fencol_logic_in

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* Both vectors follow the module's port order, buses most significant bit
* first. signoff inlines this file and resolves $ROOT in sim_args, so a plain
* ngspice run needs the path written out. A second tran in one ngspice session
* gives wrong codes and reset then run hangs, so a bench runs one transient.

alogic
+ [ d_clk d_rst_n d_start
+   d_in_word15 d_in_word14 d_in_word13 d_in_word12
+   d_in_word11 d_in_word10 d_in_word9  d_in_word8
+   d_in_word7  d_in_word6  d_in_word5  d_in_word4
+   d_in_word3  d_in_word2  d_in_word1  d_in_word0
+   d_wen
+   d_wsel15 d_wsel14 d_wsel13 d_wsel12 d_wsel11 d_wsel10 d_wsel9 d_wsel8
+   d_wsel7  d_wsel6  d_wsel5  d_wsel4  d_wsel3  d_wsel2  d_wsel1 d_wsel0
+   d_wdata d_dec d_trip ]
+ [ d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_err d_busy
+   d_pre_b d_rfsh d_eval d_samp
+   d_pos5 d_pos4 d_pos3 d_pos2 d_pos1 d_pos0
+   d_neg5 d_neg4 d_neg3 d_neg2 d_neg1 d_neg0
+   d_cmp_clk d_wen_c
+   d_wsel_c15 d_wsel_c14 d_wsel_c13 d_wsel_c12
+   d_wsel_c11 d_wsel_c10 d_wsel_c9  d_wsel_c8
+   d_wsel_c7  d_wsel_c6  d_wsel_c5  d_wsel_c4
+   d_wsel_c3  d_wsel_c2  d_wsel_c1  d_wsel_c0
+   d_wdata_c
+   d_in_c15 d_in_c14 d_in_c13 d_in_c12 d_in_c11 d_in_c10 d_in_c9 d_in_c8
+   d_in_c7  d_in_c6  d_in_c5  d_in_c4  d_in_c3  d_in_c2  d_in_c1 d_in_c0 ]
+ fencol_sar_cosim

.model fencol_sar_cosim d_cosim simulation="ivlng" delay=0.25e-9
+ sim_args=["$ROOT/build/rtl/fencol_sar.vvp"]

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

aout
+ [ d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_err d_busy
+   d_pre_b d_rfsh d_eval d_samp
+   d_pos5 d_pos4 d_pos3 d_pos2 d_pos1 d_pos0
+   d_neg5 d_neg4 d_neg3 d_neg2 d_neg1 d_neg0
+   d_cmp_clk d_wen_c
+   d_wsel_c15 d_wsel_c14 d_wsel_c13 d_wsel_c12
+   d_wsel_c11 d_wsel_c10 d_wsel_c9  d_wsel_c8
+   d_wsel_c7  d_wsel_c6  d_wsel_c5  d_wsel_c4
+   d_wsel_c3  d_wsel_c2  d_wsel_c1  d_wsel_c0
+   d_wdata_c
+   d_in_c15 d_in_c14 d_in_c13 d_in_c12 d_in_c11 d_in_c10 d_in_c9 d_in_c8
+   d_in_c7  d_in_c6  d_in_c5  d_in_c4  d_in_c3  d_in_c2  d_in_c1 d_in_c0 ]
+ [ %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+   %vd(done vss) %vd(err vss) %vd(busy vss)
+   %vd(pre_b vss) %vd(rfsh vss) %vd(eval vss) %vd(samp vss)
+   %vd(pos5 vss) %vd(pos4 vss) %vd(pos3 vss) %vd(pos2 vss) %vd(pos1 vss) %vd(pos0 vss)
+   %vd(neg5 vss) %vd(neg4 vss) %vd(neg3 vss) %vd(neg2 vss) %vd(neg1 vss) %vd(neg0 vss)
+   %vd(cmp_clk vss) %vd(wen_c vss)
+   %vd(wsel_c15 vss) %vd(wsel_c14 vss) %vd(wsel_c13 vss) %vd(wsel_c12 vss)
+   %vd(wsel_c11 vss) %vd(wsel_c10 vss) %vd(wsel_c9 vss)  %vd(wsel_c8 vss)
+   %vd(wsel_c7 vss)  %vd(wsel_c6 vss)  %vd(wsel_c5 vss)  %vd(wsel_c4 vss)
+   %vd(wsel_c3 vss)  %vd(wsel_c2 vss)  %vd(wsel_c1 vss)  %vd(wsel_c0 vss)
+   %vd(wdata_c vss)
+   %vd(in_c15 vss) %vd(in_c14 vss) %vd(in_c13 vss) %vd(in_c12 vss)
+   %vd(in_c11 vss) %vd(in_c10 vss) %vd(in_c9 vss)  %vd(in_c8 vss)
+   %vd(in_c7 vss)  %vd(in_c6 vss)  %vd(in_c5 vss)  %vd(in_c4 vss)
+   %vd(in_c3 vss)  %vd(in_c2 vss)  %vd(in_c1 vss)  %vd(in_c0 vss) ]
+ fencol_logic_out

.ends fencol_logic

Livqs dll_cosim walking-ones pin check
* ------------------------------------------------------------------------------
* cosim_walk.cir : walking one through every d_cosim pin
* ------------------------------------------------------------------------------

.param vdd=1.8

* ------------------------------------------------------------------------------
* Bridge and co-simulation models
* ------------------------------------------------------------------------------

.model cosim_ctrl d_cosim simulation="../cosim/dll_cosim.so" delay=20p
.model bridge_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

ain [pwdata15 pwdata14 pwdata13 pwdata12 pwdata11 pwdata10 pwdata9 pwdata8 pwdata7 pwdata6 pwdata5
+    pwdata4 pwdata3 pwdata2 pwdata1 pwdata0
+    pwdata31 pwdata30 pwdata29 pwdata28 pwdata27 pwdata26 pwdata25 pwdata24 pwdata23 pwdata22 pwdata21
+    pwdata20 pwdata19 pwdata18 pwdata17 pwdata16
+    test_en test_index7 test_index6 test_index5 test_index4 test_index3 test_index2 test_index1 test_index0
+    presetn clk_ctrl rst_n early q10 q9 q8 q7 q6 q5 q4 q3
+    q2 q1 q0 preset_high pclk psel penable pwrite paddr5 paddr4 paddr3
+    paddr2 paddr1 paddr0]
+   [d_pwdata15 d_pwdata14 d_pwdata13 d_pwdata12 d_pwdata11 d_pwdata10 d_pwdata9 d_pwdata8 d_pwdata7 d_pwdata6 d_pwdata5
+    d_pwdata4 d_pwdata3 d_pwdata2 d_pwdata1 d_pwdata0
+    d_pwdata31 d_pwdata30 d_pwdata29 d_pwdata28 d_pwdata27 d_pwdata26 d_pwdata25 d_pwdata24 d_pwdata23 d_pwdata22 d_pwdata21
+    d_pwdata20 d_pwdata19 d_pwdata18 d_pwdata17 d_pwdata16
+    d_test_en d_test_index7 d_test_index6 d_test_index5 d_test_index4 d_test_index3 d_test_index2 d_test_index1 d_test_index0
+    d_presetn d_clk_ctrl d_rst_n d_early d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3
+    d_q2 d_q1 d_q0 d_preset_high d_pclk d_psel d_penable d_pwrite d_paddr5 d_paddr4 d_paddr3
+    d_paddr2 d_paddr1 d_paddr0]
+   bridge_in

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------

actrl [d_pwdata15 d_pwdata14 d_pwdata13 d_pwdata12 d_pwdata11 d_pwdata10 d_pwdata9 d_pwdata8 d_pwdata7 d_pwdata6 d_pwdata5
+      d_pwdata4 d_pwdata3 d_pwdata2 d_pwdata1 d_pwdata0
+      d_pwdata31 d_pwdata30 d_pwdata29 d_pwdata28 d_pwdata27 d_pwdata26 d_pwdata25 d_pwdata24 d_pwdata23 d_pwdata22 d_pwdata21
+      d_pwdata20 d_pwdata19 d_pwdata18 d_pwdata17 d_pwdata16
+      d_test_en d_test_index7 d_test_index6 d_test_index5 d_test_index4 d_test_index3 d_test_index2 d_test_index1 d_test_index0
+      d_presetn d_clk_ctrl d_rst_n d_early d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3
+      d_q2 d_q1 d_q0 d_preset_high d_pclk d_psel d_penable d_pwrite d_paddr5 d_paddr4 d_paddr3
+      d_paddr2 d_paddr1 d_paddr0]
+     [d_lock d_line_en d_tdc_en d_upd d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2
+      d_c1 d_c0
+      d_prdata31 d_prdata30 d_prdata29 d_prdata28 d_prdata27 d_prdata26 d_prdata25 d_prdata24 d_prdata23 d_prdata22 d_prdata21
+      d_prdata20 d_prdata19 d_prdata18 d_prdata17 d_prdata16
+      d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20
+      d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9
+      d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+      d_fpc4 d_fpc3 d_fpc2 d_fpc1 d_fpc0 d_mode2 d_mode1 d_mode0 d_loss d_underflow d_overflow
+      d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_coarse_pub3 d_coarse_pub2
+      d_coarse_pub1 d_coarse_pub0 d_fine_pub4 d_fine_pub3 d_fine_pub2 d_fine_pub1 d_fine_pub0
+      d_pready d_pslverr d_prdata15 d_prdata14 d_prdata13 d_prdata12 d_prdata11 d_prdata10 d_prdata9 d_prdata8 d_prdata7
+      d_prdata6 d_prdata5 d_prdata4 d_prdata3 d_prdata2 d_prdata1 d_prdata0]
+     cosim_ctrl

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* The bridge outputs are read back directly. The kit buffers of the
* transistor benches add nothing to a pin check.
aout [d_lock d_line_en d_tdc_en d_upd d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2
+     d_c1 d_c0
+     d_prdata31 d_prdata30 d_prdata29 d_prdata28 d_prdata27 d_prdata26 d_prdata25 d_prdata24 d_prdata23 d_prdata22 d_prdata21
+     d_prdata20 d_prdata19 d_prdata18 d_prdata17 d_prdata16
+     d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20
+     d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9
+     d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+     d_fpc4 d_fpc3 d_fpc2 d_fpc1 d_fpc0 d_mode2 d_mode1 d_mode0 d_loss d_underflow d_overflow
+     d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_coarse_pub3 d_coarse_pub2
+     d_coarse_pub1 d_coarse_pub0 d_fine_pub4 d_fine_pub3 d_fine_pub2 d_fine_pub1 d_fine_pub0
+     d_pready d_pslverr d_prdata15 d_prdata14 d_prdata13 d_prdata12 d_prdata11 d_prdata10 d_prdata9 d_prdata8 d_prdata7
+     d_prdata6 d_prdata5 d_prdata4 d_prdata3 d_prdata2 d_prdata1 d_prdata0]
+    [lock line_en tdc_en upd c8 c7 c6 c5 c4 c3 c2
+     c1 c0
+     prdata31 prdata30 prdata29 prdata28 prdata27 prdata26 prdata25 prdata24 prdata23 prdata22 prdata21
+     prdata20 prdata19 prdata18 prdata17 prdata16
+     f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20
+     f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9
+     f8 f7 f6 f5 f4 f3 f2 f1 f0
+     fpc4 fpc3 fpc2 fpc1 fpc0 mode2 mode1 mode0 loss underflow overflow
+     coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 coarse_pub3 coarse_pub2
+     coarse_pub1 coarse_pub0 fine_pub4 fine_pub3 fine_pub2 fine_pub1 fine_pub0
+     pready pslverr prdata15 prdata14 prdata13 prdata12 prdata11 prdata10 prdata9 prdata8 prdata7
+     prdata6 prdata5 prdata4 prdata3 prdata2 prdata1 prdata0]
+    bridge_out

* ------------------------------------------------------------------------------
* Stimulus and run
* ------------------------------------------------------------------------------

.include walk_stimulus.inc

.options method=trap

.control
set num_threads=1
run
wrdata walk.txt
+ v(lock) v(line_en) v(tdc_en) v(upd) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2)
+ v(c1) v(c0)
+ v(prdata31) v(prdata30) v(prdata29) v(prdata28) v(prdata27) v(prdata26) v(prdata25) v(prdata24) v(prdata23) v(prdata22) v(prdata21)
+ v(prdata20) v(prdata19) v(prdata18) v(prdata17) v(prdata16)
+ v(f30) v(f29) v(f28) v(f27) v(f26) v(f25) v(f24) v(f23) v(f22) v(f21) v(f20)
+ v(f19) v(f18) v(f17) v(f16) v(f15) v(f14) v(f13) v(f12) v(f11) v(f10) v(f9)
+ v(f8) v(f7) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0)
+ v(fpc4) v(fpc3) v(fpc2) v(fpc1) v(fpc0) v(mode2) v(mode1) v(mode0) v(loss) v(underflow) v(overflow)
+ v(coarse3) v(coarse2) v(coarse1) v(coarse0) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0) v(coarse_pub3) v(coarse_pub2)
+ v(coarse_pub1) v(coarse_pub0) v(fine_pub4) v(fine_pub3) v(fine_pub2) v(fine_pub1) v(fine_pub0)
+ v(pready) v(pslverr) v(prdata15) v(prdata14) v(prdata13) v(prdata12) v(prdata11) v(prdata10) v(prdata9) v(prdata8) v(prdata7)
+ v(prdata6) v(prdata5) v(prdata4) v(prdata3) v(prdata2) v(prdata1) v(prdata0)
quit
.endc

.end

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

ain [clk rst_n early
+    q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+    preset_high test_en
+    test_index6 test_index5 test_index4 test_index3 test_index2 test_index1 test_index0]
+   [d_clk d_rst_n d_early
+    d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+    d_preset_high d_test_en
+    d_test_index6 d_test_index5 d_test_index4 d_test_index3 d_test_index2 d_test_index1 d_test_index0]
+   bridge_in

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------

actrl [d_clk d_rst_n d_early
+      d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+      d_preset_high d_test_en
+      d_test_index6 d_test_index5 d_test_index4 d_test_index3 d_test_index2 d_test_index1 d_test_index0]
+     [d_lock d_line_en d_tdc_en d_upd
+      d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+      d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20
+      d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10
+      d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+      d_underflow d_overflow d_coarse3 d_coarse2 d_coarse1 d_coarse0
+      d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+      d_coarse_pub3 d_coarse_pub2 d_coarse_pub1 d_coarse_pub0
+      d_fine_pub4 d_fine_pub3 d_fine_pub2 d_fine_pub1 d_fine_pub0]
+     cosim_ctrl

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* The bridge outputs are read back directly. The kit buffers of the
* transistor benches add nothing to a pin check.
aout [d_lock d_line_en d_tdc_en d_upd
+     d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+     d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20
+     d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10
+     d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+     d_underflow d_overflow d_coarse3 d_coarse2 d_coarse1 d_coarse0
+     d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+     d_coarse_pub3 d_coarse_pub2 d_coarse_pub1 d_coarse_pub0
+     d_fine_pub4 d_fine_pub3 d_fine_pub2 d_fine_pub1 d_fine_pub0]
+    [lock line_en tdc_en upd
+     c8 c7 c6 c5 c4 c3 c2 c1 c0
+     f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20
+     f19 f18 f17 f16 f15 f14 f13 f12 f11 f10
+     f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+     underflow overflow coarse3 coarse2 coarse1 coarse0
+     fine4 fine3 fine2 fine1 fine0
+     coarse_pub3 coarse_pub2 coarse_pub1 coarse_pub0
+     fine_pub4 fine_pub3 fine_pub2 fine_pub1 fine_pub0]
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
+ v(lock) v(line_en) v(tdc_en) v(upd)
+ v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(f30) v(f29) v(f28) v(f27) v(f26) v(f25) v(f24) v(f23) v(f22) v(f21) v(f20)
+ v(f19) v(f18) v(f17) v(f16) v(f15) v(f14) v(f13) v(f12) v(f11) v(f10)
+ v(f9) v(f8) v(f7) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0)
+ v(underflow) v(overflow) v(coarse3) v(coarse2) v(coarse1) v(coarse0)
+ v(fine4) v(fine3) v(fine2) v(fine1) v(fine0)
+ v(coarse_pub3) v(coarse_pub2) v(coarse_pub1) v(coarse_pub0)
+ v(fine_pub4) v(fine_pub3) v(fine_pub2) v(fine_pub1) v(fine_pub0)
quit
.endc

.end

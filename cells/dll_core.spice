* ------------------------------------------------------------------------------
* dll_core.spice : Livqs analog top, receiver to detector
* ------------------------------------------------------------------------------
.subckt dll_core pad d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39
+ upd tdc_en rst_n early clk_ctrl q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ clk0_o clk90_o vcc vdd_line vss

* receiver
xrx pad clk0_line clk0_out clk0_pd clk0_aux vcc vss dll_rx

* branch dummies, so each matched branch sees a cell, a buffer and a detector input
xdummy_line_buf clk0_line dummy_line_o vdd_line vss dll_obuf
xdummy_out_turn clk0_out vdd_line dummy_out_turn vdd_line vss dll_nand2
xdummy_out_fwd clk0_out vss dummy_out_fwd vdd_line vss dll_nand2
xdummy_pd_turn clk0_pd vdd_line dummy_pd_turn vdd_line vss dll_nand2
xdummy_pd_fwd clk0_pd vss dummy_pd_fwd vdd_line vss dll_nand2
xdummy_pd_buf clk0_pd dummy_pd_o vdd_line vss dll_obuf

* code registers, bank a on CLK90 and bank b on CLK180 and CLK270
xreg d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 upd clk90_reg clk180_reg clk270_reg
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34 a35 a36 a37 a38 a39
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 vcc vss dll_codereg

* line
xline clk0_line clk0_out a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34 a35 a36 a37 a38 a39
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39
+ clk90 clk180 clk270 clk360 clk360_b clk0_o clk90_o clk90_reg clk180_reg clk270_reg vcc vdd_line vss dll_line

* detector, divider and TDC
xpd clk0_pd clk360 clk360_b early vcc vss dll_bbpd
xdiv clk0_aux rst_n clk_ctrl vcc vss dll_div8
xtdc clk0_aux tdc_en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 vcc vss dll_tdc
.ends dll_core

* ------------------------------------------------------------------------------
* dll_core.spice : Livqs analog top, receiver to detector
* ------------------------------------------------------------------------------
.subckt dll_core pad d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39
+ upd tdc_en line_en rst_n early clk_ctrl q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ clk0_o clk90_o vcc vdd_line vss

* ------------------------------------------------------------------------------
* Floorplan, estimate
* ------------------------------------------------------------------------------
* The line folds once. Cells 1 and 2 run left to right in the upper row and
* cells 3 and 4 return right to left below them, about 25 um a cell, so
* cell 4 ends under cell 1's input. The receiver sits at the left end beside
* cell 1's input, the detector below it beside cell 4's output, and the
* divider and TDC below the detector. The code registers sit at the right
* end, level with cells 2 and 3.
*
* Every route is a plain capacitor of 0.2 fF/um, the kit's met1 at minimum
* width between two neighbours at minimum space (26 aF/um2 down, 105 aF/um to
* each side), as the code line estimates take. Resistance (0.9 ohm/um) is
* left out. On the detector's nets, 25 um or less, it adds under 0.3 ps.
*
*   net                      length   estimate   held in
*   clk0_line, clk0_out      25 um    5 fF       dll_rx, matched
*   clk0_pd                  25 um    5 fF       dll_rx, matched
*   clk0_aux                 40 um    8 fF       dll_rx
*   clk360 to the detector   20 um    4 fF       here
*   code lines a, b          50 um    10 fF      here
*   clk_ctrl_reg             50 um    10 fF      here
*   register clocks          60 um    10 fF      dll_line

* receiver
xrx pad line_en clk0_line clk0_out clk0_pd clk0_aux vcc vss dll_rx

* branch dummies, so each matched branch sees a cell, a buffer and a detector input
xdummy_line_buf clk0_line dummy_line_o vdd_line vss dll_obuf
xdummy_out_turn clk0_out vdd_line dummy_out_turn vdd_line vss dll_nand2
xdummy_out_fwd clk0_out vss dummy_out_fwd vdd_line vss dll_nand2
xdummy_pd_turn clk0_pd vdd_line dummy_pd_turn vdd_line vss dll_nand2
xdummy_pd_fwd clk0_pd vss dummy_pd_fwd vdd_line vss dll_nand2
xdummy_pd_buf clk0_pd dummy_pd_o vdd_line vss dll_obuf

* code registers, cells 1 and 3 on bank a and cells 2 and 4 on bank b
* The storage runs on vcc and the line drivers on vdd_line, so the code
* lines swing to the supply of the cells they load.
xreg d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 upd clk_ctrl_reg clk90_reg clk180_reg clk270_reg clk360_reg vdd_line
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34 a35 a36 a37 a38 a39
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 vcc vss dll_codereg

* register gate clock
* clk_ctrl reaches the registers through a buffer of its own, so the logic's
* clock pin and the register gate do not load each other. The buffer is the
* register clock buffer of the line, whose delay the codereg bench holds.
xctrlbuf clk_ctrl clk_ctrl_reg vcc vss dll_obuf
cw_ctrl_reg clk_ctrl_reg vss 10f $ wire, estimate

* code line route
* The registers sit beside the line, level with cells 2 and 3, and each code
* line runs about 50 um to the two cells it drives.
cw_a0   a0   vss 10f $ wire, estimate
cw_a1   a1   vss 10f $ wire, estimate
cw_a2   a2   vss 10f $ wire, estimate
cw_a3   a3   vss 10f $ wire, estimate
cw_a4   a4   vss 10f $ wire, estimate
cw_a5   a5   vss 10f $ wire, estimate
cw_a6   a6   vss 10f $ wire, estimate
cw_a7   a7   vss 10f $ wire, estimate
cw_a8   a8   vss 10f $ wire, estimate
cw_a9   a9   vss 10f $ wire, estimate
cw_a10  a10  vss 10f $ wire, estimate
cw_a11  a11  vss 10f $ wire, estimate
cw_a12  a12  vss 10f $ wire, estimate
cw_a13  a13  vss 10f $ wire, estimate
cw_a14  a14  vss 10f $ wire, estimate
cw_a15  a15  vss 10f $ wire, estimate
cw_a16  a16  vss 10f $ wire, estimate
cw_a17  a17  vss 10f $ wire, estimate
cw_a18  a18  vss 10f $ wire, estimate
cw_a19  a19  vss 10f $ wire, estimate
cw_a20  a20  vss 10f $ wire, estimate
cw_a21  a21  vss 10f $ wire, estimate
cw_a22  a22  vss 10f $ wire, estimate
cw_a23  a23  vss 10f $ wire, estimate
cw_a24  a24  vss 10f $ wire, estimate
cw_a25  a25  vss 10f $ wire, estimate
cw_a26  a26  vss 10f $ wire, estimate
cw_a27  a27  vss 10f $ wire, estimate
cw_a28  a28  vss 10f $ wire, estimate
cw_a29  a29  vss 10f $ wire, estimate
cw_a30  a30  vss 10f $ wire, estimate
cw_a31  a31  vss 10f $ wire, estimate
cw_a32  a32  vss 10f $ wire, estimate
cw_a33  a33  vss 10f $ wire, estimate
cw_a34  a34  vss 10f $ wire, estimate
cw_a35  a35  vss 10f $ wire, estimate
cw_a36  a36  vss 10f $ wire, estimate
cw_a37  a37  vss 10f $ wire, estimate
cw_a38  a38  vss 10f $ wire, estimate
cw_a39  a39  vss 10f $ wire, estimate
cw_b0   b0   vss 10f $ wire, estimate
cw_b1   b1   vss 10f $ wire, estimate
cw_b2   b2   vss 10f $ wire, estimate
cw_b3   b3   vss 10f $ wire, estimate
cw_b4   b4   vss 10f $ wire, estimate
cw_b5   b5   vss 10f $ wire, estimate
cw_b6   b6   vss 10f $ wire, estimate
cw_b7   b7   vss 10f $ wire, estimate
cw_b8   b8   vss 10f $ wire, estimate
cw_b9   b9   vss 10f $ wire, estimate
cw_b10  b10  vss 10f $ wire, estimate
cw_b11  b11  vss 10f $ wire, estimate
cw_b12  b12  vss 10f $ wire, estimate
cw_b13  b13  vss 10f $ wire, estimate
cw_b14  b14  vss 10f $ wire, estimate
cw_b15  b15  vss 10f $ wire, estimate
cw_b16  b16  vss 10f $ wire, estimate
cw_b17  b17  vss 10f $ wire, estimate
cw_b18  b18  vss 10f $ wire, estimate
cw_b19  b19  vss 10f $ wire, estimate
cw_b20  b20  vss 10f $ wire, estimate
cw_b21  b21  vss 10f $ wire, estimate
cw_b22  b22  vss 10f $ wire, estimate
cw_b23  b23  vss 10f $ wire, estimate
cw_b24  b24  vss 10f $ wire, estimate
cw_b25  b25  vss 10f $ wire, estimate
cw_b26  b26  vss 10f $ wire, estimate
cw_b27  b27  vss 10f $ wire, estimate
cw_b28  b28  vss 10f $ wire, estimate
cw_b29  b29  vss 10f $ wire, estimate
cw_b30  b30  vss 10f $ wire, estimate
cw_b31  b31  vss 10f $ wire, estimate
cw_b32  b32  vss 10f $ wire, estimate
cw_b33  b33  vss 10f $ wire, estimate
cw_b34  b34  vss 10f $ wire, estimate
cw_b35  b35  vss 10f $ wire, estimate
cw_b36  b36  vss 10f $ wire, estimate
cw_b37  b37  vss 10f $ wire, estimate
cw_b38  b38  vss 10f $ wire, estimate
cw_b39  b39  vss 10f $ wire, estimate

* line
xline clk0_line clk0_out a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34 a35 a36 a37 a38 a39
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39
+ clk90 clk180 clk270 clk360 clk0_o clk90_o clk90_reg clk180_reg clk270_reg clk360_reg vcc vdd_line vss dll_line

* detector, divider and TDC
* clk360 returns from cell 4's output to the detector beside the receiver.
xpd clk0_pd clk360 early vcc vss dll_bbpd
cw_clk360 clk360 vss 4f $ wire, estimate
xdiv clk0_aux rst_n clk_ctrl vcc vss dll_div8
* The TDC runs on vdd_line, so its replica measures the line at the line's
* own supply. clk0_aux and tdc_en arrive from vcc and q leaves on vdd_line.
xtdc clk0_aux tdc_en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 vdd_line vss dll_tdc
.ends dll_core

* ------------------------------------------------------------------------------
* dll_line.spice : four cells, output buffers and matched loads
* ------------------------------------------------------------------------------
.subckt dll_line clk0_line clk0_out a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34 a35 a36 a37 a38 a39
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39
+ clk90 clk180 clk270 clk360 clk0_o clk90_o clk90_reg clk180_reg clk270_reg clk360_reg vcc vdd_line vss

* four cells, bank a on cells 1 and 3, bank b on cells 2 and 4
xcell1 clk0_line clk90 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34 a35 a36 a37 a38 a39 vdd_line vss dll_cell
xcell2 clk90 clk180 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 vdd_line vss dll_cell
xcell3 clk180 clk270 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34 a35 a36 a37 a38 a39 vdd_line vss dll_cell
xcell4 clk270 clk360 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 b35 b36 b37 b38 b39 vdd_line vss dll_cell

* CLK0 and CLK90 buffers into capture flops
xobuf0 clk0_out clk0_o vdd_line vss dll_obuf
xobuf90 clk90 clk90_o vdd_line vss dll_obuf
xcap0 clk0_o vss vss vss vcc vcc cap0_q sky130_fd_sc_hd__dfxtp_1
xcap90 clk90_o vss vss vss vcc vcc cap90_q sky130_fd_sc_hd__dfxtp_1
* route to the capture flops, estimate
croute0 clk0_o vss 50f
croute90 clk90_o vss 50f

* code register clocks
* The register clock pins carry about 30 um of gate each, so a buffer of the
* output-buffer size isolates them from the cell outputs. Every cell output
* then drives one cell input and two buffer inputs, real or dummy.
xregbuf90 clk90 clk90_reg vdd_line vss dll_obuf
xregbuf180 clk180 clk180_reg vdd_line vss dll_obuf
xregbuf270 clk270 clk270_reg vdd_line vss dll_obuf
xregbuf360 clk360 clk360_reg vdd_line vss dll_obuf

* register clock route
* The registers sit beside the line, level with cells 2 and 3, so each
* register clock net runs about 60 um from its buffer at the tap.
cw_reg90 clk90_reg vss 10f $ wire, estimate
cw_reg180 clk180_reg vss 10f $ wire, estimate
cw_reg270 clk270_reg vss 10f $ wire, estimate
cw_reg360 clk360_reg vss 10f $ wire, estimate

* dummy buffers, loaded like the real ones (route, estimate)
xdummy180 clk180 dummy180_o vdd_line vss dll_obuf
xdummy270 clk270 dummy270_o vdd_line vss dll_obuf
xdummy360b clk360 dummy360b_o vdd_line vss dll_obuf
cdummy180 dummy180_o vss 50f
cdummy270 dummy270_o vss 50f
cdummy360b dummy360b_o vss 50f

.ends dll_line

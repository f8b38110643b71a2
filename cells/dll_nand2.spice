* ------------------------------------------------------------------------------
* dll_nand2.spice : lvt NAND2 of the coarse line and TDC replica
* ------------------------------------------------------------------------------
.subckt dll_nand2 a b y vdd vss

* pull-down stack, signal a on top for the faster edge
* 1.0 um each, so the stack pulls down about as fast as the 1.8 um pmos pulls
* up, and the gate delay with two gate loads sets the coarse step.
xn1 y   a mid vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27  as=0.145 pd=2.54 ps=1.29
xn2 mid b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.145 as=0.27  pd=1.29 ps=2.54

* pull-up
* The pmos is 1.8 um so that rising and falling outputs take about the same
* time. Both gates added by one coarse step switch the same way, and the steps
* alternate between two rising and two falling delays.
xp1 y   a vdd vdd sky130_fd_pr__pfet_01v8     w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14
xp2 y   b vdd vdd sky130_fd_pr__pfet_01v8     w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14

cw  y   vss 0.5f $ wire, estimate
.ends dll_nand2

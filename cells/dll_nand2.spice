* ------------------------------------------------------------------------------
* dll_nand2.spice : lvt NAND2 of the coarse line and TDC replica
* ------------------------------------------------------------------------------
* Input a is the signal: it drives the top nmos, next to the output, for the
* faster edge. Input b is the code or enable.
.subckt dll_nand2 a b y vdd vss
* pull-down stack, lvt for speed at ss_hot
xn1 y  a mid vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
xn2 mid b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.145 pd=2.54 ps=1.29
* pull-up, regular pfet: pfet_01v8_lvt needs l=0.35 and is slower
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* wire to the next stage, estimate
cw y vss 0.5f
.ends dll_nand2

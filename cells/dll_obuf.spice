* ------------------------------------------------------------------------------
* dll_obuf.spice : clock output buffer into a capture flop
* ------------------------------------------------------------------------------
.subckt dll_obuf in out vdd vss

* input stage, light load on the line tap
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.1755 as=0.1755 pd=1.84 ps=1.84
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 ad=0.351  as=0.351  pd=3.14 ps=3.14

* output stage, 50 fF of route and the flop clock pin
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.54   as=0.54   pd=4.54 ps=4.54
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8     w=4.0  l=0.15 ad=1.08   as=1.08   pd=8.54 ps=8.54

cw  mid vss 1f $ wire, estimate
.ends dll_obuf

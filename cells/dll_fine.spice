* ------------------------------------------------------------------------------
* dll_fine.spice : driver inverter into 31 switched MOS capacitors
* ------------------------------------------------------------------------------
.subckt dll_fine in out f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 vdd vss

* driver
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54

* capacitor units
* Each unit is a pmos whose source and drain sit on its own code line. With the
* line high the channel inverts whenever out is below vdd less |Vtp| and the
* gate capacitance loads out; with the line low it never inverts. The code
* drivers absorb the channel charge, so every unit has one device and no node.
xc0 f0 out f0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc1 f1 out f1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc2 f2 out f2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc3 f3 out f3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc4 f4 out f4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc5 f5 out f5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc6 f6 out f6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc7 f7 out f7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc8 f8 out f8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc9 f9 out f9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc10 f10 out f10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc11 f11 out f11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc12 f12 out f12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc13 f13 out f13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc14 f14 out f14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc15 f15 out f15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc16 f16 out f16 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc17 f17 out f17 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc18 f18 out f18 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc19 f19 out f19 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc20 f20 out f20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc21 f21 out f21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc22 f22 out f22 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc23 f23 out f23 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc24 f24 out f24 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc25 f25 out f25 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc26 f26 out f26 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc27 f27 out f27 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc28 f28 out f28 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc29 f29 out f29 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22
xc30 f30 out f30 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2268 as=0.2268 pd=2.22 ps=2.22

cw out vss 2.0f $ wire, estimate
.ends dll_fine

* ------------------------------------------------------------------------------
* dll_fine.spice : driver inverter and 31 switched MOS capacitors
* ------------------------------------------------------------------------------
.subckt dll_fine in out f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 vdd vss

* driver
* 1.5 / 3.0 um drives the cell's output stage (3.0 um of gate) and the ten
* units on out, with the pmos at twice the nmos for equal edges.
xn  out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
xp  out in vdd vdd sky130_fd_pr__pfet_01v8     w=3.0 l=0.15 ad=0.81  as=0.81  pd=6.54 ps=6.54

* ------------------------------------------------------------------------------
* Capacitor units
* ------------------------------------------------------------------------------
* Each unit is one pmos with source and drain on its own code line, so it
* needs no switch and adds no node. With the line high the channel forms only
* while the gate is below vdd - |Vtp|, so a unit on out loads the rising edge
* of out about twice as much as the falling one. Units 2, 5, 8 ... 29 sit on
* out and the other 21 on in, which swings the other way. The mix keeps the
* fine ranges of rising and falling cell edges within about 10 % of each other.
* Units on in are smaller because the mirror gate driving in is weaker.
* The unit sizes set the fine step, which must stay under 12 ps while the 31
* units span at least 1.2 coarse steps (5.8 ps and 1.53 at tt).
xc0  f0  in  f0  vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc1  f1  in  f1  vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc2  f2  out f2  vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86
xc3  f3  in  f3  vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc4  f4  in  f4  vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc5  f5  out f5  vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86
xc6  f6  in  f6  vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc7  f7  in  f7  vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc8  f8  out f8  vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86
xc9  f9  in  f9  vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc10 f10 in  f10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc11 f11 out f11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86
xc12 f12 in  f12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc13 f13 in  f13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc14 f14 out f14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86
xc15 f15 in  f15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc16 f16 in  f16 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc17 f17 out f17 vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86
xc18 f18 in  f18 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc19 f19 in  f19 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc20 f20 out f20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86
xc21 f21 in  f21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc22 f22 in  f22 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc23 f23 out f23 vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86
xc24 f24 in  f24 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc25 f25 in  f25 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc26 f26 out f26 vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86
xc27 f27 in  f27 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc28 f28 in  f28 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
xc29 f29 out f29 vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86
xc30 f30 in  f30 vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70
.ends dll_fine

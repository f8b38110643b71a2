* ------------------------------------------------------------------------------
* dll_cell.spice : delay cell of coarse line, fine unit, output stage
* ------------------------------------------------------------------------------
.subckt dll_cell in out c0 c1 c2 c3 c4 c5 c6 c7 c8 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 vdd vss

* coarse line and fine unit
xcoarse in  mid  c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss dll_coarse
xfine   mid load f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 vdd vss dll_fine

* output stage, restores non-inverting polarity
* 1.0 / 2.0 um drives the next cell's forward and turn gates and two buffer
* inputs (9.5 um of gate) at a fan-out near three, with the pmos at twice the
* nmos for equal edges.
xn out load vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xp out load vdd vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

cw out vss 1f $ wire, estimate
.ends dll_cell

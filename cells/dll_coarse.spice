* ------------------------------------------------------------------------------
* dll_coarse.spice : nine-stage NAND mirror coarse line
* ------------------------------------------------------------------------------
.subckt dll_coarse in out c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------
* Minimum size: each drives one turn gate input and moves only with the code,
* never with a clock edge.
xcp0 cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcn0 cb0 c0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcp1 cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcn1 cb1 c1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcp2 cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcn2 cb2 c2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcp3 cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcn3 cb3 c3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcp4 cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcn4 cb4 c4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcp5 cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcn5 cb5 c5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcp6 cb6 c6 vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcn6 cb6 c6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcp7 cb7 c7 vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcn7 cb7 c7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcp8 cb8 c8 vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xcn8 cb8 c8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* ------------------------------------------------------------------------------
* Mirror stages
* ------------------------------------------------------------------------------
* The return input takes port a (top nmos) because the edge crosses every
* return gate, and the turn input takes port b because it is crossed once.

* stage 0
xf0 in   c0   x1   vdd vss dll_nand2
xt0 in   cb0  t0   vdd vss dll_nand2
xr0 r1   t0   out  vdd vss dll_nand2

* stage 1
xf1 x1   c1   x2   vdd vss dll_nand2
xt1 x1   cb1  t1   vdd vss dll_nand2
xr1 r2   t1   r1   vdd vss dll_nand2

* stage 2
xf2 x2   c2   x3   vdd vss dll_nand2
xt2 x2   cb2  t2   vdd vss dll_nand2
xr2 r3   t2   r2   vdd vss dll_nand2

* stage 3
xf3 x3   c3   x4   vdd vss dll_nand2
xt3 x3   cb3  t3   vdd vss dll_nand2
xr3 r4   t3   r3   vdd vss dll_nand2

* stage 4
xf4 x4   c4   x5   vdd vss dll_nand2
xt4 x4   cb4  t4   vdd vss dll_nand2
xr4 r5   t4   r4   vdd vss dll_nand2

* stage 5
xf5 x5   c5   x6   vdd vss dll_nand2
xt5 x5   cb5  t5   vdd vss dll_nand2
xr5 r6   t5   r5   vdd vss dll_nand2

* stage 6
xf6 x6   c6   x7   vdd vss dll_nand2
xt6 x6   cb6  t6   vdd vss dll_nand2
xr6 r7   t6   r6   vdd vss dll_nand2

* stage 7
xf7 x7   c7   x8   vdd vss dll_nand2
xt7 x7   cb7  t7   vdd vss dll_nand2
xr7 r8   t7   r7   vdd vss dll_nand2

* stage 8
xf8 x8   c8   x9   vdd vss dll_nand2
xt8 x8   cb8  t8   vdd vss dll_nand2
xr8 r9   t8   r8   vdd vss dll_nand2

* stage 9, always turns
xt9 x9   vdd  t9   vdd vss dll_nand2
xr9 vdd  t9   r9   vdd vss dll_nand2

* dummy forward gate, so x9 carries two gate loads like every other x node
xf9 x9   vss  vdd  vdd vss dll_nand2
.ends dll_coarse

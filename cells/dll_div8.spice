* ------------------------------------------------------------------------------
* dll_div8.spice : TSPC divide-by-8 for the control clock
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* One divide-by-2 stage
* ------------------------------------------------------------------------------
* The stage output q rises on every second rising edge of clk. The TSPC
* output node o is dynamic while clk is low, so it only drives its own D
* input and the output inverter. Reset holds y low rather than o high,
* because that state is also the one the stage holds with clk high, so a
* release during clk high cannot toggle the stage.
.subckt dll_div8_stage clk rst q vdd vss

* input latch, d = o
xp1 n1 o   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xp2 x  clk n1  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xn1 x  o   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41

* precharged evaluate stage
xp7 n5 rst vdd vdd sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xp3 y  clk n5  vdd sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xn2 y  x   n2  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xn6 y  rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41

* output stage
xp4 o  y   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xn4 o  clk n3  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xn5 n3 y   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22

* output inverter
xp6 q  o  vdd vdd sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xn7 q  o  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.56 ps=1.56

* wire, estimate
cwo o vss 0.3f
cwq q vss 0.5f
.ends dll_div8_stage

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
.subckt dll_div8 clk rst_n clk_ctrl vdd vss

* reset inverter
xp0 rst rst_n vdd vdd sky130_fd_pr__pfet_01v8     w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xn0 rst rst_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.56 ps=1.56

* three toggle stages
x1 clk  rst div2 vdd vss dll_div8_stage
x2 div2 rst div4 vdd vss dll_div8_stage
x3 div4 rst q8   vdd vss dll_div8_stage

* output buffer for the logic clock root
xp1 nq8      q8  vdd vdd sky130_fd_pr__pfet_01v8     w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xn1 nq8      q8  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.56 ps=1.56
xp2 clk_ctrl nq8 vdd vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xn2 clk_ctrl nq8 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* wire, estimate
cwr rst      vss 1f
cwn nq8      vss 0.5f
cwc clk_ctrl vss 2f
.ends dll_div8

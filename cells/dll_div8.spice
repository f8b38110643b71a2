* ------------------------------------------------------------------------------
* dll_div8.spice : static divide-by-8 for the control clock
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* One divide-by-2 stage
* ------------------------------------------------------------------------------
* A static master-slave flop with its inverted output fed back, so q rises on
* every second rising edge of clk. The TSPC stage it replaces left o, x and y
* floating whenever the reference stopped, and leakage at 125 C moved them by
* a third of the supply within half a microsecond (doc/notes/div8_reset.rst).
* Reset clears the master through its NOR gate and sets the slave's inverted
* node high, which keeps the NOR out of the path from clk to q. The master
* then holds 0 through clk high, so a release at either clock level waits for
* the next rising edge of clk, as the TSPC stage did.
.subckt dll_div8_stage clk rst rst_n q vdd vss

* local clock inverter
xcn clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41    $ minimum, a wider one loads clk more than it speeds clkb
xcp clkb clk vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22    $ twice the nmos for equal edges

* master, open while clk is low, d = ss
xmip1 mp1 ss   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22  $ stacked, sm has half a period to move
xmip2 sm  clk  mp1 vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22  $ stacked, sm has half a period to move
xmin2 sm  clkb mn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41  $ minimum, sm has half a period to move
xmin1 mn1 ss   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41  $ minimum, sm has half a period to move
xmnp1 mp2 rst  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22  $ NOR with reset, drives the slave input only
xmnp2 m   sm   mp2 vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22  $ NOR with reset, drives the slave input only
xmnn1 m   sm   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41  $ minimum, m has half a period to move
xmnn2 m   rst  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41  $ minimum, reset has many periods
xmfp1 mp3 m    vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41  $ minimum feedback, holds sm only
xmfp2 sm  clkb mp3 vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41  $ minimum feedback, holds sm only
xmfn2 sm  clk  mn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41  $ minimum feedback, holds sm only
xmfn1 mn3 m    vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41  $ minimum feedback, holds sm only

* slave, open while clk is high, q = not ss
* The path from clk rising to q sets the divider's delay, so these are wider.
xsip1 sp1 m    vdd vdd sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06  $ stacked, ss and the master input
xsip2 ss  clkb sp1 vdd sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06  $ stacked, ss and the master input
xsin2 ss  clk  sn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22  $ stacked, clk rising starts ss at once
xsin1 sn1 m    vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22  $ stacked, clk rising starts ss at once
xsrp ss  rst_n vdd vdd sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06  $ reset, beats the feedback nmos stack about two to one
xsop q   ss   vdd vdd sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.34 as=0.34 pd=3.06 ps=3.06  $ next stage's clock gates or the output buffer
xson q   ss   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.17 as=0.17 pd=1.8  ps=1.8   $ half the pmos for equal edges
xsfp1 sp3 q    vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41  $ minimum feedback, holds ss only
xsfp2 ss  clk  sp3 vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41  $ minimum feedback, holds ss only
xsfn2 ss  clkb sn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41  $ minimum feedback, holds ss only
xsfn1 sn3 q    vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41  $ minimum feedback, holds ss only

* wire, estimate
cws ss vss 0.3f
cwq q  vss 0.5f
.ends dll_div8_stage

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
.subckt dll_div8 clk rst_n clk_ctrl vdd vss

* reset inverter
xp0 rst rst_n vdd vdd sky130_fd_pr__pfet_01v8     w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54    $ six reset gates, no timing
xn0 rst rst_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.56 ps=1.56    $ half the pmos

* three toggle stages
x1 clk  rst rst_n div2 vdd vss dll_div8_stage
x2 div2 rst rst_n div4 vdd vss dll_div8_stage
x3 div4 rst rst_n q8   vdd vss dll_div8_stage

* output buffer for the logic clock root
xp1 nq8      q8  vdd vdd sky130_fd_pr__pfet_01v8     w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54    $ one light stage off q8
xn1 nq8      q8  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.56 ps=1.56    $ half the pmos
xp2 clk_ctrl nq8 vdd vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54    $ logic clock root, register gate buffer and 20 fF
xn2 clk_ctrl nq8 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54    $ half the pmos

* wire, estimate
cwr rst      vss 1f
cwn nq8      vss 0.5f
cwc clk_ctrl vss 2f
.ends dll_div8

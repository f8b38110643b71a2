* ------------------------------------------------------------------------------
* dll_rx.spice : CMOS clock receiver with four matched branches
* ------------------------------------------------------------------------------
* clk0_line, clk0_out and clk0_pd must see equal loads. The core adds the
* inputs it has to: a dummy dll_obuf on clk0_line, a dummy cell input on
* clk0_out, and both on clk0_pd. The detector ref input is replicated here.
.subckt dll_rx pad clk0_line clk0_out clk0_pd clk0_aux vdd vss

* input stage, sized for a sharp clk0 edge into four branch gates
xni clk0 pad vss vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54  ps=6.54
xpi clk0 pad vdd vdd sky130_fd_pr__pfet_01v8     w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.54 ps=12.54
cw0 clk0 vss 4f $ wire, estimate

* ------------------------------------------------------------------------------
* Branch drivers, one size for all four
* ------------------------------------------------------------------------------
xnl clk0_line clk0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54
xpl clk0_line clk0 vdd vdd sky130_fd_pr__pfet_01v8     w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
xno clk0_out  clk0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54
xpo clk0_out  clk0 vdd vdd sky130_fd_pr__pfet_01v8     w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
xnp clk0_pd   clk0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54
xpp clk0_pd   clk0 vdd vdd sky130_fd_pr__pfet_01v8     w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
xna clk0_aux  clk0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54
xpa clk0_aux  clk0 vdd vdd sky130_fd_pr__pfet_01v8     w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54

* ------------------------------------------------------------------------------
* Replicas of the dll_bbpd ref input on clk0_line and clk0_out
* ------------------------------------------------------------------------------
* Tail, the four precharge gates merged, and the retiming clock inverter.
* Keep these equal to the ref devices in dll_bbpd.
xtl  vss  clk0_line vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xcl  vdd  clk0_line vdd vdd sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xpil ril  clk0_line vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xnil ril  clk0_line vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41

xto  vss  clk0_out  vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xco  vdd  clk0_out  vdd vdd sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xpio rio  clk0_out  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xnio rio  clk0_out  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
cwrl ril vss 0.5f $ wire, estimate
cwro rio vss 0.5f $ wire, estimate

* wire, estimate, one length for the three matched branches
cwl clk0_line vss 5f
cwo clk0_out  vss 5f
cwp clk0_pd   vss 5f
cwa clk0_aux  vss 8f
.ends dll_rx

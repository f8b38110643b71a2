* ------------------------------------------------------------------------------
* dll_rx.spice : clock receiver with four gated matched branches
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Enable latch, transparent while open is high
* ------------------------------------------------------------------------------
* Every device is the smallest the kit allows: the latch drives one latch or
* one inverter and has a third of a period or more to settle.
.subckt dll_rx_latch d q open openb vdd vss

* clocked input inverter
xip1 ip d     vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xip2 s  openb ip  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.061 pd=1.38 ps=0.71
xin2 s  open  in  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.061 pd=1.38 ps=0.71
xin1 in d     vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.061 as=0.113 pd=0.71 ps=1.38

* output inverter
xop  q  s     vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xon  q  s     vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* clocked feedback inverter
xfp1 fp q     vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.061 as=0.113 pd=0.71 ps=1.38
xfp2 s  open  fp  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.061 pd=1.38 ps=0.71
xfn2 s  openb fn  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.061 pd=1.38 ps=0.71
xfn1 fn q     vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.061 as=0.113 pd=0.71 ps=1.38

* The latches have no reset. Each starts holding a high d, the state that a
* line_en held high leaves after two CLK0 falling edges, so that every deck
* runs the line from its first edge as the core does once reset has run the
* clock. q starts at 1.71 V, a high at every corner. A start above the supply
* (1.9 V) made the uic start of dll_core at ss_hot crawl at sub-ps steps.
.ic v(s)=0 v(q)=1.71
.ends dll_rx_latch

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
* clk0_line, clk0_out and clk0_pd must see equal loads. The core adds the
* inputs it has to: a dummy dll_obuf on clk0_line, a dummy cell input on
* clk0_out, and both on clk0_pd. The detector ref input is replicated here.
.subckt dll_rx pad line_en clk0_line clk0_out clk0_pd clk0_aux vdd vss

* input stage
* clk0 is the inverse of the pad, high while CLK0 is low. The stage is about
* 1.6 times the one that drove four inverters, for the four NOR gates and the
* latch clocks, which holds the pad to clk0_line delay at 89 ps (tt).
xni clk0 pad vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5  l=0.15 ad=1.22 as=1.22 pd=9.54  ps=9.54
xpi clk0 pad vdd vdd sky130_fd_pr__pfet_01v8     w=10.0 l=0.15 ad=2.70 as=2.70 pd=20.54 ps=20.54
cw0 clk0 vss 4f $ wire, estimate

* ------------------------------------------------------------------------------
* Standby enable
* ------------------------------------------------------------------------------
* line_en arrives at any phase of CLK0, so two flops on CLK0 falling retime it
* ahead of the gate latch. A flop is a master open while CLK0 is high and a
* slave open while CLK0 is low.

* latch clock, minimum inverter for ten latch clock gates
xtn clk0_true clk0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xtp clk0_true clk0 vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
cwt clk0_true vss 1f $ wire, estimate

* retiming flops
xmaster1 line_en   sync_mid1 clk0_true clk0      vdd vss dll_rx_latch
xslave1  sync_mid1 sync1     clk0      clk0_true vdd vss dll_rx_latch
xmaster2 sync1     sync_mid2 clk0_true clk0      vdd vss dll_rx_latch
xslave2  sync_mid2 sync2     clk0      clk0_true vdd vss dll_rx_latch

* gate latch, open while CLK0 is low
xgate sync2 run clk0 clk0_true vdd vss dll_rx_latch

* stop drivers
* One per branch, so each NOR sees the same source on its stop input. The
* line's takes the gate latch and the other three are held at run. Minimum
* size: stop has the whole CLK0 low phase to move.
xsln stop_line run vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xslp stop_line run vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xson stop_out  vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsop stop_out  vdd vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xspn stop_pd   vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xspp stop_pd   vdd vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xsan stop_aux  vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xsap stop_aux  vdd vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
cwsl stop_line vss 1f $ wire, estimate
cwso stop_out  vss 1f $ wire, estimate
cwsp stop_pd   vss 1f $ wire, estimate
cwsa stop_aux  vss 1f $ wire, estimate

* ------------------------------------------------------------------------------
* Branch gates, one size for all four
* ------------------------------------------------------------------------------
* Each branch is a NOR of clk0 and its stop line, the NOR form of a NAND of
* CLK0 and the enable. On the inverted clk0 it keeps the branch one gate deep
* with CLK0 polarity, as the inverter it replaces, and stops it low. stop
* moves only while clk0 is high, when the clk0 nmos already holds the branch
* low, so no runt can pass.
*
* The clk0 pmos sits at the output for the faster edge. The pmos pair, 9.0 um
* on stop and 4.5 um on clk0, pulls up as the inverter's 3.0 um did while
* loading clk0 with half of the stop pmos. The stop nmos only holds the
* stopped level, so it is the smallest device.
xnl  clk0_line clk0      vss      vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.41  as=0.41  pd=3.54  ps=3.54
xnls clk0_line stop_line vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38  ps=1.38
xpls line_mid  stop_line vdd      vdd sky130_fd_pr__pfet_01v8     w=9.0  l=0.15 ad=1.31  as=2.43  pd=9.29  ps=18.54
xpl  clk0_line clk0      line_mid vdd sky130_fd_pr__pfet_01v8     w=4.5  l=0.15 ad=1.22  as=0.65  pd=9.54  ps=4.79

xno  clk0_out  clk0      vss      vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.41  as=0.41  pd=3.54  ps=3.54
xnos clk0_out  stop_out  vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38  ps=1.38
xpos out_mid   stop_out  vdd      vdd sky130_fd_pr__pfet_01v8     w=9.0  l=0.15 ad=1.31  as=2.43  pd=9.29  ps=18.54
xpo  clk0_out  clk0      out_mid  vdd sky130_fd_pr__pfet_01v8     w=4.5  l=0.15 ad=1.22  as=0.65  pd=9.54  ps=4.79

xnp  clk0_pd   clk0      vss      vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.41  as=0.41  pd=3.54  ps=3.54
xnps clk0_pd   stop_pd   vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38  ps=1.38
xpps pd_mid    stop_pd   vdd      vdd sky130_fd_pr__pfet_01v8     w=9.0  l=0.15 ad=1.31  as=2.43  pd=9.29  ps=18.54
xpp  clk0_pd   clk0      pd_mid   vdd sky130_fd_pr__pfet_01v8     w=4.5  l=0.15 ad=1.22  as=0.65  pd=9.54  ps=4.79

xna  clk0_aux  clk0      vss      vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.41  as=0.41  pd=3.54  ps=3.54
xnas clk0_aux  stop_aux  vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38  ps=1.38
xpas aux_mid   stop_aux  vdd      vdd sky130_fd_pr__pfet_01v8     w=9.0  l=0.15 ad=1.31  as=2.43  pd=9.29  ps=18.54
xpa  clk0_aux  clk0      aux_mid  vdd sky130_fd_pr__pfet_01v8     w=4.5  l=0.15 ad=1.22  as=0.65  pd=9.54  ps=4.79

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

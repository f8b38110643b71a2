* ------------------------------------------------------------------------------
* dll_codereg.spice : code registers gated by clk_ctrl, one group per cell pair
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* One bit
* ------------------------------------------------------------------------------
.subckt dll_codereg_bit d m mb g13 g24 q13 q24 vdd vdd_line vss

* master, open while clk270 is high and clk360 low
* The master is dynamic and holds its word for at most a period less one
* short cell delay. Its two outputs write the slaves from both sides.
xmtn     d       m       mq      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum, d is settled long before the window
xmtp     d       mb      mq      vdd sky130_fd_pr__pfet_01v8     w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82    $ passes a full high to mq
xmon     mx      mq      vss     vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54           $ pulls one side of both slaves low
xmop     mx      mq      vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ light, the slave pulls its own high side up
xmyn     my      mx      vss     vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54           $ pulls the other side of both slaves low
xmyp     my      mx      vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ light, the slave pulls its own high side up

* slave 13, written low from either side through nmos only
xs13an   mx      g13     s13b    vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54           $ beats the feedback pmos about two to one
xs13bn   my      g13     s13     vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54           $ beats the forward pmos about four to one
xs13fn   s13     s13b    vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ forward inverter, one gate load
xs13fp   s13     s13b    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ forward inverter, loses to the pass nmos
xs13kn   s13b    s13     vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ feedback, holds the driver gate low
xs13kp   s13b    s13     vdd     vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4536 as=0.4536 pd=3.9 ps=3.9      $ feedback, raises the driver gate once s falls
* line driver 13 on vdd_line
* The code line swings to the supply of the cells it loads, so every fine
* capacitor is biased from its own cell's supply and no code line stands
* above the well it enters. s13b swings to vdd.
xq13n    q13     s13b    vss     vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.567 as=0.567 pd=4.74 ps=4.74       $ two cell inputs and 10 fF of route, settles in the idle quarter
xq13p    q13     s13b    vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.134 as=1.134 pd=8.94 ps=8.94   $ twice the nmos for equal edges, own well on vdd_line

* slave 24, written low from either side through nmos only
xs24an   mx      g24     s24b    vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54           $ beats the feedback pmos about two to one
xs24bn   my      g24     s24     vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54           $ beats the forward pmos about four to one
xs24fn   s24     s24b    vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ forward inverter, one gate load
xs24fp   s24     s24b    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ forward inverter, loses to the pass nmos
xs24kn   s24b    s24     vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ feedback, holds the driver gate low
xs24kp   s24b    s24     vdd     vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4536 as=0.4536 pd=3.9 ps=3.9      $ feedback, raises the driver gate once s falls
* line driver 24 on vdd_line
xq24n    q24     s24b    vss     vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.567 as=0.567 pd=4.74 ps=4.74       $ two cell inputs and 10 fF of route, settles in the idle quarter
xq24p    q24     s24b    vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.134 as=1.134 pd=8.94 ps=8.94   $ twice the nmos for equal edges, own well on vdd_line
.ends dll_codereg_bit

* ------------------------------------------------------------------------------
* Register block
* ------------------------------------------------------------------------------
* vdd_line, the supply of the line drivers, comes ahead of the code lines.
* ngspice replaces a node past the hundredth of an instance by the value of
* a parameter of the same name, and the split-supply corners define one.
.subckt dll_codereg d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 upd clk_ctrl clk90 clk180 clk270 clk360 vdd_line
+ q13_0 q13_1 q13_2 q13_3 q13_4 q13_5 q13_6 q13_7 q13_8 q13_9 q13_10 q13_11 q13_12 q13_13 q13_14 q13_15 q13_16 q13_17 q13_18 q13_19 q13_20 q13_21 q13_22 q13_23 q13_24 q13_25 q13_26 q13_27 q13_28 q13_29 q13_30 q13_31 q13_32 q13_33 q13_34 q13_35 q13_36 q13_37 q13_38 q13_39
+ q24_0 q24_1 q24_2 q24_3 q24_4 q24_5 q24_6 q24_7 q24_8 q24_9 q24_10 q24_11 q24_12 q24_13 q24_14 q24_15 q24_16 q24_17 q24_18 q24_19 q24_20 q24_21 q24_22 q24_23 q24_24 q24_25 q24_26 q24_27 q24_28 q24_29 q24_30 q24_31 q24_32 q24_33 q24_34 q24_35 q24_36 q24_37 q24_38 q24_39 vdd vss

* gate, upd and not clk_ctrl
* gub shuts both slave windows directly, and gu feeds the update latch.
xcbn     ctrlb   clk_ctrl vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ one gate load
xcbp     ctrlb   clk_ctrl vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ one gate load
xgan     gub     upd     gmid    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ stacked, twice the inverter nmos
xgbn     gmid    ctrlb   vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ stacked, twice the inverter nmos
xgap     gub     upd     vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ two NOR3 gates and the inverter
xgbp     gub     ctrlb   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ two NOR3 gates and the inverter
xgin     gu      gub     vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ one pass gate
xgip     gu      gub     vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ one pass gate

* master and update latch window, clk270 high and clk360 low
* clk360 rising shuts the nmos pass gates through one gate, and the update
* latch shares the enable, so a word and its upd are sampled together.
xc270n   c270b   clk270  vss     vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4536 as=0.4536 pd=3.9 ps=3.9      $ drives the NOR input, the master opens within 190 ps
xc270p   c270b   clk270  vdd     vdd sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.9072 as=0.9072 pd=7.26 ps=7.26    $ drives the NOR input, the master opens within 190 ps
xman     m       c270b   vss     vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54           $ closing edge is on clk360
xmbn     m       clk360  vss     vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54           $ clk360 rising shuts 41 pass gates
xmap     mmid    c270b   vdd     vdd sky130_fd_pr__pfet_01v8     w=12 l=0.15 ad=3.24 as=3.24 pd=24.54 ps=24.54        $ stacked, opens the master within the 190 ps window at ff_cold
xmbp     m       clk360  mmid    vdd sky130_fd_pr__pfet_01v8     w=12 l=0.15 ad=3.24 as=3.24 pd=24.54 ps=24.54        $ stacked, opens the master within the 190 ps window at ff_cold
xmin     mb      m       vss     vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54           $ 41 pmos pass gates
xmip     mb      m       vdd     vdd sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54           $ 41 pmos pass gates

* update latch
xutn     gu      m       uq      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum, gu settles long before the window
xutp     gu      mb      uq      vdd sky130_fd_pr__pfet_01v8     w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82    $ passes a full high
xuon     ux      uq      vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ feedback and the two enable latch inputs
xuop     ux      uq      vdd     vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4536 as=0.4536 pd=3.9 ps=3.9      $ feedback and the two enable latch inputs
xufp1    ufp     ux      vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum keeper
xufp2    uq      m       ufp     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum keeper, off while open
xufn2    uq      mb      ufn     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum keeper, off while open
xufn1    ufn     ux      vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum keeper

* window enables, sampled while the opening tap is low
* A window opens only on an enable that was latched before its opening tap
* edge, so an update latch that resolves late drops the copy for a period.
xt90n    c90b    clk90   vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ two latch gates
xt90p    c90b    clk90   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ two latch gates
xe13tn   ux      c90b    e13x    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum, ux settles long before
xe13tp   ux      clk90   e13x    vdd sky130_fd_pr__pfet_01v8     w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82    $ passes a full high
xe13on   e13     e13x    vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ feedback only
xe13op   e13     e13x    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ feedback only
xe13fp1  e13fp   e13     vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum keeper
xe13fp2  e13x    c90b    e13fp   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum keeper, off while open
xe13fn2  e13x    clk90   e13fn   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum keeper, off while open
xe13fn1  e13fn   e13     vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum keeper
xt180n   c180b   clk180  vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ two latch gates
xt180p   c180b   clk180  vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ two latch gates
xe24tn   ux      c180b   e24x    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum, ux settles long before
xe24tp   ux      clk180  e24x    vdd sky130_fd_pr__pfet_01v8     w=0.64 l=0.15 ad=0.1728 as=0.1728 pd=1.82 ps=1.82    $ passes a full high
xe24on   e24     e24x    vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ feedback only
xe24op   e24     e24x    vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ feedback only
xe24fp1  e24fp   e24     vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum keeper
xe24fp2  e24x    c180b   e24fp   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum keeper, off while open
xe24fn2  e24x    clk180  e24fn   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum keeper, off while open
xe24fn1  e24fn   e24     vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38    $ minimum keeper

* group 13 window, clk90 high and clk180 low
* h13 is settled before clk90 rises, which opens the window through the
* NAND and the enable inverter.
xh13ap   h13m1   e13x    vdd     vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54           $ stacked, h rises in the idle time
xh13bp   h13m2   gub     h13m1   vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54           $ stacked, h rises in the idle time
xh13cp   h13     clk180  h13m2   vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54           $ stacked, h rises in the idle time
xh13an   h13     e13x    vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ parallel, shuts the window
xh13bn   h13     gub     vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ parallel, shuts the window on clk_ctrl
xh13cn   h13     clk180  vss     vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54           $ closing edge
xg13an   g13b    clk90   g13mid  vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=3.78 as=3.78 pd=28.54 ps=28.54        $ stacked, opening edge into the 50 um enable driver
xg13bn   g13mid  h13     vss     vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=3.78 as=3.78 pd=28.54 ps=28.54        $ stacked, opening edge into the 50 um enable driver
xg13ap   g13b    clk90   vdd     vdd sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54           $ closing edge where the window ends on this tap falling
xg13bp   g13b    h13     vdd     vdd sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54           $ closing edge, the window is at least 190 ps
xg13in   g13     g13b    vss     vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.7 as=2.7 pd=20.54 ps=20.54          $ closing edge, a quarter of the pmos
xg13ip   g13     g13b    vdd     vdd sky130_fd_pr__pfet_01v8     w=40 l=0.15 ad=10.8 as=10.8 pd=80.54 ps=80.54        $ opening edge, 80 nmos pass gates

* group 24 window, clk180 high and clk270 low
* h24 is settled before clk180 rises, which opens the window through the
* NAND and the enable inverter.
xh24ap   h24m1   e24x    vdd     vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54           $ stacked, h rises in the idle time
xh24bp   h24m2   gub     h24m1   vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54           $ stacked, h rises in the idle time
xh24cp   h24     clk270  h24m2   vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54           $ stacked, h rises in the idle time
xh24an   h24     e24x    vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ parallel, shuts the window
xh24bn   h24     gub     vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2268 as=0.2268 pd=2.22 ps=2.22    $ parallel, shuts the window on clk_ctrl
xh24cn   h24     clk270  vss     vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54           $ closing edge
xg24an   g24b    clk180  g24mid  vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=3.78 as=3.78 pd=28.54 ps=28.54        $ stacked, opening edge into the 50 um enable driver
xg24bn   g24mid  h24     vss     vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=3.78 as=3.78 pd=28.54 ps=28.54        $ stacked, opening edge into the 50 um enable driver
xg24ap   g24b    clk180  vdd     vdd sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54           $ closing edge where the window ends on this tap falling
xg24bp   g24b    h24     vdd     vdd sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54           $ closing edge, the window is at least 190 ps
xg24in   g24     g24b    vss     vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.7 as=2.7 pd=20.54 ps=20.54          $ closing edge, a quarter of the pmos
xg24ip   g24     g24b    vdd     vdd sky130_fd_pr__pfet_01v8     w=40 l=0.15 ad=10.8 as=10.8 pd=80.54 ps=80.54        $ opening edge, 80 nmos pass gates

* enable lines along the 40 bits, wire, estimate
cwm      m     vss 20f
cwmb     mb    vss 20f
cwg13    g13   vss 20f
cwg24    g24   vss 20f

* bits 0 to 8 coarse, 9 to 39 fine
xbit0   d0 m mb g13 g24 q13_0 q24_0 vdd vdd_line vss dll_codereg_bit
xbit1   d1 m mb g13 g24 q13_1 q24_1 vdd vdd_line vss dll_codereg_bit
xbit2   d2 m mb g13 g24 q13_2 q24_2 vdd vdd_line vss dll_codereg_bit
xbit3   d3 m mb g13 g24 q13_3 q24_3 vdd vdd_line vss dll_codereg_bit
xbit4   d4 m mb g13 g24 q13_4 q24_4 vdd vdd_line vss dll_codereg_bit
xbit5   d5 m mb g13 g24 q13_5 q24_5 vdd vdd_line vss dll_codereg_bit
xbit6   d6 m mb g13 g24 q13_6 q24_6 vdd vdd_line vss dll_codereg_bit
xbit7   d7 m mb g13 g24 q13_7 q24_7 vdd vdd_line vss dll_codereg_bit
xbit8   d8 m mb g13 g24 q13_8 q24_8 vdd vdd_line vss dll_codereg_bit
xbit9   d9 m mb g13 g24 q13_9 q24_9 vdd vdd_line vss dll_codereg_bit
xbit10  d10 m mb g13 g24 q13_10 q24_10 vdd vdd_line vss dll_codereg_bit
xbit11  d11 m mb g13 g24 q13_11 q24_11 vdd vdd_line vss dll_codereg_bit
xbit12  d12 m mb g13 g24 q13_12 q24_12 vdd vdd_line vss dll_codereg_bit
xbit13  d13 m mb g13 g24 q13_13 q24_13 vdd vdd_line vss dll_codereg_bit
xbit14  d14 m mb g13 g24 q13_14 q24_14 vdd vdd_line vss dll_codereg_bit
xbit15  d15 m mb g13 g24 q13_15 q24_15 vdd vdd_line vss dll_codereg_bit
xbit16  d16 m mb g13 g24 q13_16 q24_16 vdd vdd_line vss dll_codereg_bit
xbit17  d17 m mb g13 g24 q13_17 q24_17 vdd vdd_line vss dll_codereg_bit
xbit18  d18 m mb g13 g24 q13_18 q24_18 vdd vdd_line vss dll_codereg_bit
xbit19  d19 m mb g13 g24 q13_19 q24_19 vdd vdd_line vss dll_codereg_bit
xbit20  d20 m mb g13 g24 q13_20 q24_20 vdd vdd_line vss dll_codereg_bit
xbit21  d21 m mb g13 g24 q13_21 q24_21 vdd vdd_line vss dll_codereg_bit
xbit22  d22 m mb g13 g24 q13_22 q24_22 vdd vdd_line vss dll_codereg_bit
xbit23  d23 m mb g13 g24 q13_23 q24_23 vdd vdd_line vss dll_codereg_bit
xbit24  d24 m mb g13 g24 q13_24 q24_24 vdd vdd_line vss dll_codereg_bit
xbit25  d25 m mb g13 g24 q13_25 q24_25 vdd vdd_line vss dll_codereg_bit
xbit26  d26 m mb g13 g24 q13_26 q24_26 vdd vdd_line vss dll_codereg_bit
xbit27  d27 m mb g13 g24 q13_27 q24_27 vdd vdd_line vss dll_codereg_bit
xbit28  d28 m mb g13 g24 q13_28 q24_28 vdd vdd_line vss dll_codereg_bit
xbit29  d29 m mb g13 g24 q13_29 q24_29 vdd vdd_line vss dll_codereg_bit
xbit30  d30 m mb g13 g24 q13_30 q24_30 vdd vdd_line vss dll_codereg_bit
xbit31  d31 m mb g13 g24 q13_31 q24_31 vdd vdd_line vss dll_codereg_bit
xbit32  d32 m mb g13 g24 q13_32 q24_32 vdd vdd_line vss dll_codereg_bit
xbit33  d33 m mb g13 g24 q13_33 q24_33 vdd vdd_line vss dll_codereg_bit
xbit34  d34 m mb g13 g24 q13_34 q24_34 vdd vdd_line vss dll_codereg_bit
xbit35  d35 m mb g13 g24 q13_35 q24_35 vdd vdd_line vss dll_codereg_bit
xbit36  d36 m mb g13 g24 q13_36 q24_36 vdd vdd_line vss dll_codereg_bit
xbit37  d37 m mb g13 g24 q13_37 q24_37 vdd vdd_line vss dll_codereg_bit
xbit38  d38 m mb g13 g24 q13_38 q24_38 vdd vdd_line vss dll_codereg_bit
xbit39  d39 m mb g13 g24 q13_39 q24_39 vdd vdd_line vss dll_codereg_bit
.ends dll_codereg

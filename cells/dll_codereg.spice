* ------------------------------------------------------------------------------
* dll_codereg.spice : upd-gated code registers, one group per cell pair
* ------------------------------------------------------------------------------
* Every window is taken from two taps one cell apart, so none closes when a
* cell delays half a period. The master and the group 13 window are
* complements in clk90 and clk180, and the master, the upd latch and the
* group 24 window are separated by clk180.

* ------------------------------------------------------------------------------
* One bit
* ------------------------------------------------------------------------------
.subckt dll_codereg_bit d m mb g13 g13b g24 g24b q13 q24 vdd vss
* master, open while clk90 is low and clk180 high
* The master is dynamic. It holds its word for at most a period less one
* short cell delay, until the slaves have copied it, and the slaves
* regenerate a level that a late d edge left between the rails.
xmtn     d       m       mq      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmtp     d       mb      mq      vdd sky130_fd_pr__pfet_01v8     w=0.64 l=0.15 ad=0.173 as=0.173 pd=1.82 ps=1.82
* master output, sized to write both slaves through their pass gates
xmon     mx      mq      vss     vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* pmos 3 um, not 2 um, so mx stays near the rail while both slaves are
* written high against their keepers at ss_cold
xmop     mx      mq      vdd     vdd sky130_fd_pr__pfet_01v8     w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
* slave 13, pmos wide for a fast one
xs13tn   mx      g13     s13b    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs13tp   mx      g13b    s13b    vdd sky130_fd_pr__pfet_01v8     w=1.28 l=0.15 ad=0.346 as=0.346 pd=3.1 ps=3.1
* keeper from the code line, whose driver is the latch's forward inverter
* Short keeper gates keep the load on the line small. The nmos is 1 um long,
* not 0.5 um, so the regular pmos pass gate beats it at ss_cold. Held
* against it there, s13b reaches 1.19 V, 0.44 V over the driver's trip
* point, where 0.5 um left it at 0.55 V.
xs13kn   s13b    q13     vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs13kp   s13b    q13     vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.113 as=0.113 pd=1.38 ps=1.38
* code line driver, two cell inputs and route
xq13n    q13     s13b    vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xq13p    q13     s13b    vdd     vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9
* slave 24, pmos wide for a fast one
xs24tn   mx      g24     s24b    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs24tp   mx      g24b    s24b    vdd sky130_fd_pr__pfet_01v8     w=1.28 l=0.15 ad=0.346 as=0.346 pd=3.1 ps=3.1
* keeper from the code line, nmos 1 um long as in slave 13
xs24kn   s24b    q24     vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs24kp   s24b    q24     vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.113 as=0.113 pd=1.38 ps=1.38
* code line driver, two cell inputs and route
xq24n    q24     s24b    vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xq24p    q24     s24b    vdd     vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9
.ends dll_codereg_bit

* ------------------------------------------------------------------------------
* Register block
* ------------------------------------------------------------------------------
.subckt dll_codereg d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 upd clk90 clk180 clk270 q13_0 q13_1 q13_2 q13_3 q13_4 q13_5 q13_6 q13_7 q13_8 q13_9 q13_10 q13_11 q13_12 q13_13 q13_14 q13_15 q13_16 q13_17 q13_18 q13_19 q13_20 q13_21 q13_22 q13_23 q13_24 q13_25 q13_26 q13_27 q13_28 q13_29 q13_30 q13_31 q13_32 q13_33 q13_34 q13_35 q13_36 q13_37 q13_38 q13_39 q24_0 q24_1 q24_2 q24_3 q24_4 q24_5 q24_6 q24_7 q24_8 q24_9 q24_10 q24_11 q24_12 q24_13 q24_14 q24_15 q24_16 q24_17 q24_18 q24_19 q24_20 q24_21 q24_22 q24_23 q24_24 q24_25 q24_26 q24_27 q24_28 q24_29 q24_30 q24_31 q24_32 q24_33 q24_34 q24_35 q24_36 q24_37 q24_38 q24_39 vdd vss

* update latch, open while clk180 is high
* The group windows lie in clk180 low, which leaves their enables half a
* period to settle where the master window is one short cell delay. The latch
* shuts four inverters after clk180 falls, as the master enable falls, so a
* word is paired with an upd sampled at about the same time.
xc180bn  c180b   clk180  vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xc180bp  c180b   clk180  vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xud1n    ud1     c180b   vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xud1p    ud1     c180b   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xud2n    ud2b    ud1     vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xud2p    ud2b    ud1     vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xud3n    ud3     ud2b    vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xud3p    ud3     ud2b    vdd     vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9
xutn     upd     ud3     uq      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xutp     upd     ud2b    uq      vdd sky130_fd_pr__pfet_01v8     w=0.64 l=0.15 ad=0.173 as=0.173 pd=1.82 ps=1.82
xuon     ux      uq      vss     vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xuop     ux      uq      vdd     vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xufp1    ufp     ux      vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xufp2    uq      ud3     ufp     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xufn2    uq      ud2b    ufn     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xufn1    ufn     ux      vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xusn     upd_s   ux      vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xusp     upd_s   ux      vdd     vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9

* master window, clk90 low and clk180 high
xabn     c90b    clk90   vss     vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xabp     c90b    clk90   vdd     vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xman     mb      c90b    mmid    vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
xmbn     mmid    clk180  vss     vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
xmap     mb      c90b    vdd     vdd sky130_fd_pr__pfet_01v8     w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
* wide pmos: clk180 falling shuts the master as the q24 slaves open
xmbp     mb      clk180  vdd     vdd sky130_fd_pr__pfet_01v8     w=8.0 l=0.15 ad=2.16 as=2.16 pd=16.5 ps=16.5
* master enable driver, 40 pass gates
xmwn     m       mb      vss     vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
xmwp     m       mb      vdd     vdd sky130_fd_pr__pfet_01v8     w=5.0 l=0.15 ad=1.35 as=1.35 pd=10.5 ps=10.5

* group 13 window, clk90 high and clk180 low
* wide pmos: h13 must be high a quarter period after clk180 falls
xh13ap   h13mid  ux      vdd     vdd sky130_fd_pr__pfet_01v8     w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
xh13bp   h13     clk180  h13mid  vdd sky130_fd_pr__pfet_01v8     w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
xh13an   h13     ux      vss     vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xh13bn   h13     clk180  vss     vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* wide nmos, clk90 at the output: this edge starts the update
xg13an   g13b    clk90   g13mid  vss sky130_fd_pr__nfet_01v8_lvt w=10.0 l=0.15 ad=2.7 as=2.7 pd=20.5 ps=20.5
xg13bn   g13mid  h13     vss     vss sky130_fd_pr__nfet_01v8_lvt w=10.0 l=0.15 ad=2.7 as=2.7 pd=20.5 ps=20.5
xg13ap   g13b    clk90   vdd     vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xg13bp   g13b    h13     vdd     vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* wide pmos for the opening edge of the nmos pass gates
xg13in   g13     g13b    vss     vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xg13ip   g13     g13b    vdd     vdd sky130_fd_pr__pfet_01v8     w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.5 ps=12.5

* group 24 window, clk180 low, clk270 high and upd high at the latch and the pin
* The window opens on the clk180 edge that shuts the master. A d change that
* comes with upd falling just before that edge reaches the master output
* before the latched upd has passed two inverters, so the upd pin itself
* holds the window shut.
xh24an   h24b    clk270  h24m1   vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
xh24bn   h24m1   upd_s   h24m2   vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
xh24cn   h24m2   upd     vss     vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
xh24ap   h24b    clk270  vdd     vdd sky130_fd_pr__pfet_01v8     w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
xh24bp   h24b    upd_s   vdd     vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xh24cp   h24b    upd     vdd     vdd sky130_fd_pr__pfet_01v8     w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54
* wide pmos, clk180 at the output: its falling edge starts the update
xg24ap   g24mid  h24b    vdd     vdd sky130_fd_pr__pfet_01v8     w=12.0 l=0.15 ad=3.24 as=3.24 pd=24.5 ps=24.5
xg24bp   g24     clk180  g24mid  vdd sky130_fd_pr__pfet_01v8     w=12.0 l=0.15 ad=3.24 as=3.24 pd=24.5 ps=24.5
xg24an   g24     clk180  vss     vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
xg24bn   g24     h24b    vss     vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
* wide nmos for the opening edge of the pmos pass gates
xg24in   g24b    g24     vss     vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.15 ad=1.35 as=1.35 pd=10.5 ps=10.5
xg24ip   g24b    g24     vdd     vdd sky130_fd_pr__pfet_01v8     w=4.0 l=0.15 ad=1.08 as=1.08 pd=8.54 ps=8.54

* enable lines along the 40 bits, wire, estimate
cwm       m     vss 20f
cwmb      mb    vss 20f
cwg13     g13   vss 20f
cwg13b    g13b  vss 20f
cwg24     g24   vss 20f
cwg24b    g24b  vss 20f

* bits 0 to 8 coarse, 9 to 39 fine
xbit0   d0 m mb g13 g13b g24 g24b q13_0 q24_0 vdd vss dll_codereg_bit
xbit1   d1 m mb g13 g13b g24 g24b q13_1 q24_1 vdd vss dll_codereg_bit
xbit2   d2 m mb g13 g13b g24 g24b q13_2 q24_2 vdd vss dll_codereg_bit
xbit3   d3 m mb g13 g13b g24 g24b q13_3 q24_3 vdd vss dll_codereg_bit
xbit4   d4 m mb g13 g13b g24 g24b q13_4 q24_4 vdd vss dll_codereg_bit
xbit5   d5 m mb g13 g13b g24 g24b q13_5 q24_5 vdd vss dll_codereg_bit
xbit6   d6 m mb g13 g13b g24 g24b q13_6 q24_6 vdd vss dll_codereg_bit
xbit7   d7 m mb g13 g13b g24 g24b q13_7 q24_7 vdd vss dll_codereg_bit
xbit8   d8 m mb g13 g13b g24 g24b q13_8 q24_8 vdd vss dll_codereg_bit
xbit9   d9 m mb g13 g13b g24 g24b q13_9 q24_9 vdd vss dll_codereg_bit
xbit10  d10 m mb g13 g13b g24 g24b q13_10 q24_10 vdd vss dll_codereg_bit
xbit11  d11 m mb g13 g13b g24 g24b q13_11 q24_11 vdd vss dll_codereg_bit
xbit12  d12 m mb g13 g13b g24 g24b q13_12 q24_12 vdd vss dll_codereg_bit
xbit13  d13 m mb g13 g13b g24 g24b q13_13 q24_13 vdd vss dll_codereg_bit
xbit14  d14 m mb g13 g13b g24 g24b q13_14 q24_14 vdd vss dll_codereg_bit
xbit15  d15 m mb g13 g13b g24 g24b q13_15 q24_15 vdd vss dll_codereg_bit
xbit16  d16 m mb g13 g13b g24 g24b q13_16 q24_16 vdd vss dll_codereg_bit
xbit17  d17 m mb g13 g13b g24 g24b q13_17 q24_17 vdd vss dll_codereg_bit
xbit18  d18 m mb g13 g13b g24 g24b q13_18 q24_18 vdd vss dll_codereg_bit
xbit19  d19 m mb g13 g13b g24 g24b q13_19 q24_19 vdd vss dll_codereg_bit
xbit20  d20 m mb g13 g13b g24 g24b q13_20 q24_20 vdd vss dll_codereg_bit
xbit21  d21 m mb g13 g13b g24 g24b q13_21 q24_21 vdd vss dll_codereg_bit
xbit22  d22 m mb g13 g13b g24 g24b q13_22 q24_22 vdd vss dll_codereg_bit
xbit23  d23 m mb g13 g13b g24 g24b q13_23 q24_23 vdd vss dll_codereg_bit
xbit24  d24 m mb g13 g13b g24 g24b q13_24 q24_24 vdd vss dll_codereg_bit
xbit25  d25 m mb g13 g13b g24 g24b q13_25 q24_25 vdd vss dll_codereg_bit
xbit26  d26 m mb g13 g13b g24 g24b q13_26 q24_26 vdd vss dll_codereg_bit
xbit27  d27 m mb g13 g13b g24 g24b q13_27 q24_27 vdd vss dll_codereg_bit
xbit28  d28 m mb g13 g13b g24 g24b q13_28 q24_28 vdd vss dll_codereg_bit
xbit29  d29 m mb g13 g13b g24 g24b q13_29 q24_29 vdd vss dll_codereg_bit
xbit30  d30 m mb g13 g13b g24 g24b q13_30 q24_30 vdd vss dll_codereg_bit
xbit31  d31 m mb g13 g13b g24 g24b q13_31 q24_31 vdd vss dll_codereg_bit
xbit32  d32 m mb g13 g13b g24 g24b q13_32 q24_32 vdd vss dll_codereg_bit
xbit33  d33 m mb g13 g13b g24 g24b q13_33 q24_33 vdd vss dll_codereg_bit
xbit34  d34 m mb g13 g13b g24 g24b q13_34 q24_34 vdd vss dll_codereg_bit
xbit35  d35 m mb g13 g13b g24 g24b q13_35 q24_35 vdd vss dll_codereg_bit
xbit36  d36 m mb g13 g13b g24 g24b q13_36 q24_36 vdd vss dll_codereg_bit
xbit37  d37 m mb g13 g13b g24 g24b q13_37 q24_37 vdd vss dll_codereg_bit
xbit38  d38 m mb g13 g13b g24 g24b q13_38 q24_38 vdd vss dll_codereg_bit
xbit39  d39 m mb g13 g13b g24 g24b q13_39 q24_39 vdd vss dll_codereg_bit
.ends dll_codereg

* ------------------------------------------------------------------------------
* dll_codereg.spice : upd-gated code registers, one group per cell pair
* ------------------------------------------------------------------------------
* Each bit has one front latch and one master, shared by both groups. The
* front latch is open while clk180 is high and samples d and upd when clk180
* falls (the CLK0 edge in lock), far from the d and upd changes that follow
* clk_ctrl. The master copies it over the whole low half of clk90: it opens
* five inverters after clk90 falls, once the q24 slaves are shut, so that a
* new word never reaches them in the busy quarter, and shuts one inverter
* after clk90 rises. The q13 slaves copy the master from clk90 rising to
* clk180 rising and the q24 slaves from clk180 rising to clk90 falling, only
* when upd was sampled high. A master window between clk90 and clk180 alone
* lasts one cell delay and was too short at the line's shortest codes.

* ------------------------------------------------------------------------------
* One bit
* ------------------------------------------------------------------------------
.subckt dll_codereg_bit d k kb m mb g13 g13b g24 g24b q13 q24 vdd vss
* front pass gate, minimum, the d line is a kit buffer
xfpn     d      k       fx     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xfpp     d      kb      fx     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
* front output and master input, minimum, one pass gate to drive
xmin     din    fx      vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmip     din    fx      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
* front clocked feedback, minimum, off while the front latch is open
xffp1    ffp    din     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xffp2    fx     k       ffp    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xffn2    fx     kb      ffn    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xffn1    ffn    din     vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* master pass gate, minimum, no keeper to fight
xmtn     din    m       mx     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmtp     din    mb      mx     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
* master output, sized to write both slaves through their pass gates
xmon     mq     mx      vss    vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xmop     mq     mx      vdd    vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* clocked feedback, off while the master is open and full strength when shut,
* so that a sample taken close to a d edge resolves quickly
xmfp1    mfp    mq      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xmfp2    mx     m       mfp    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xmfn2    mx     mb      mfn    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xmfn1    mfn    mq      vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* slave 13, pmos wide for a fast one, keeper nmos long so it loses
xs13tn   mq     g13     s13    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs13tp   mq     g13b    s13    vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.346 as=0.346 pd=3.1 ps=3.1
xs13fn   s13b   s13     vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs13fp   s13b   s13     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs13kn   s13    s13b    vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs13kp   s13    s13b    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
* code line driver
xq13     s13 vss vss vdd vdd q13 sky130_fd_sc_hd__buf_2
* slave 24, pmos wide for a fast one, keeper nmos long so it loses
xs24tn   mq     g24     s24    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs24tp   mq     g24b    s24    vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.346 as=0.346 pd=3.1 ps=3.1
xs24fn   s24b   s24     vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs24fp   s24b   s24     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs24kn   s24    s24b    vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs24kp   s24    s24b    vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
* code line driver
xq24     s24 vss vss vdd vdd q24 sky130_fd_sc_hd__buf_2
.ends dll_codereg_bit

* ------------------------------------------------------------------------------
* Register block
* ------------------------------------------------------------------------------
.subckt dll_codereg d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 upd clk90 clk180 q13_0 q13_1 q13_2 q13_3 q13_4 q13_5 q13_6 q13_7 q13_8 q13_9 q13_10 q13_11 q13_12 q13_13 q13_14 q13_15 q13_16 q13_17 q13_18 q13_19 q13_20 q13_21 q13_22 q13_23 q13_24 q13_25 q13_26 q13_27 q13_28 q13_29 q13_30 q13_31 q13_32 q13_33 q13_34 q13_35 q13_36 q13_37 q13_38 q13_39 q24_0 q24_1 q24_2 q24_3 q24_4 q24_5 q24_6 q24_7 q24_8 q24_9 q24_10 q24_11 q24_12 q24_13 q24_14 q24_15 q24_16 q24_17 q24_18 q24_19 q24_20 q24_21 q24_22 q24_23 q24_24 q24_25 q24_26 q24_27 q24_28 q24_29 q24_30 q24_31 q24_32 q24_33 q24_34 q24_35 q24_36 q24_37 q24_38 q24_39 vdd vss

* update front latch and master, as a data bit
xufpn    upd    k       ufx    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xufpp    upd    kb      ufx    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xuin     uin    ufx     vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xuip     uin    ufx     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xuffp1   uffp   uin     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xuffp2   ufx    k       uffp   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xuffn2   ufx    kb      uffn   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xuffn1   uffn   uin     vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xutn     uin    m       ux     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xutp     uin    mb      ux     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
* wider output: upd_s drives the bottom nmos of the group 24 enable
xuon     upd_s  ux      vss    vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
xuop     upd_s  ux      vdd    vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
xufp1    ufp    upd_s   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xufp2    ux     m       ufp    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xufn2    ux     mb      ufn    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xufn1    ufn    upd_s   vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xubn     upd_sb upd_s   vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xubp     upd_sb upd_s   vdd    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9

* front latch enable drivers, 41 pass gates and feedback gates each
xkbn     kb     clk180  vss    vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
xkbp     kb     clk180  vdd    vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.35 as=1.35 pd=10.5 ps=10.5
xkn      k      kb      vss    vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
xkp      k      kb      vdd    vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.35 as=1.35 pd=10.5 ps=10.5

* master window delay, five stages so it opens after the q24 slaves close;
* the first stage also drives the wide closing pmos of the window
xd1n     c90d1  clk90   vss    vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xd1p     c90d1  clk90   vdd    vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xd2n     c90d2  c90d1   vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xd2p     c90d2  c90d1   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xd3n     c90d3  c90d2   vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xd3p     c90d3  c90d2   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xd4n     c90d4  c90d3   vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xd4p     c90d4  c90d3   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xd5n     c90d5  c90d4   vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xd5p     c90d5  c90d4   vdd    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.454 as=0.454 pd=3.9 ps=3.9
* master window, clk90 low: opens on the delayed and shuts on the prompt
* inversion of clk90
xman     mb     c90d5   mmid   vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmbn     mmid   c90d1   vss    vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmap     mb     c90d5   vdd    vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* wide pmos: clk90 rising shuts the master as the q13 slaves open
xmbp     mb     c90d1   vdd    vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.35 as=1.35 pd=10.5 ps=10.5
* master enable driver, 41 pass gates and feedback gates
xmwn     m      mb      vss    vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54
xmwp     m      mb      vdd    vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.35 as=1.35 pd=10.5 ps=10.5

* group 13 window, clk90 high and clk180 low
* wide pmos: h13 must be high a quarter period after clk180 falls, also
* in the first cycle of an update
xh13ap   h13mid upd_sb  vdd    vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29
xh13bp   h13    clk180  h13mid vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29
xh13an   h13    upd_sb  vss    vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xh13bn   h13    clk180  vss    vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
* wide nmos, clk90 at the output: this edge starts the update
xg13an   g13b   clk90   g13mid vss sky130_fd_pr__nfet_01v8_lvt w=10.0 l=0.15 ad=1.45 as=1.45 pd=10.3 ps=10.3
xg13bn   g13mid h13     vss    vss sky130_fd_pr__nfet_01v8_lvt w=10.0 l=0.15 ad=1.45 as=1.45 pd=10.3 ps=10.3
xg13ap   g13b   clk90   vdd    vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xg13bp   g13b   h13     vdd    vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* wide pmos for the opening edge of the nmos pass gates
xg13in   g13    g13b    vss    vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xg13ip   g13    g13b    vdd    vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.5 ps=12.5

* group 24 window, clk180 and clk90 high
* wide nmos, clk180 at the output: this edge starts the update
xg24an   g24b   clk180  g24m1  vss sky130_fd_pr__nfet_01v8_lvt w=12.0 l=0.15 ad=1.74 as=1.74 pd=12.3 ps=12.3
xg24bn   g24m1  clk90   g24m2  vss sky130_fd_pr__nfet_01v8_lvt w=12.0 l=0.15 ad=1.74 as=1.74 pd=12.3 ps=12.3
xg24cn   g24m2  upd_s   vss    vss sky130_fd_pr__nfet_01v8_lvt w=12.0 l=0.15 ad=1.74 as=1.74 pd=12.3 ps=12.3
xg24ap   g24b   clk180  vdd    vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* wide pmos: clk90 falling must shut the q24 slaves before the master opens
xg24bp   g24b   clk90   vdd    vdd sky130_fd_pr__pfet_01v8 w=9.0 l=0.15 ad=2.43 as=2.43 pd=18.5 ps=18.5
xg24cp   g24b   upd_s   vdd    vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
* wide nmos, the closing edge of the q24 slaves
xg24in   g24    g24b    vss    vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.15 ad=1.35 as=1.35 pd=10.5 ps=10.5
xg24ip   g24    g24b    vdd    vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.62 as=1.62 pd=12.5 ps=12.5

* enable lines along the 40 bits, wire, estimate
cwk      k    vss 20f
cwkb     kb   vss 20f
cwm      m    vss 20f
cwmb     mb   vss 20f
cwg13    g13  vss 20f
cwg13b   g13b vss 20f
cwg24    g24  vss 20f
cwg24b   g24b vss 20f

* bits 0 to 8 coarse, 9 to 39 fine
xbit0   d0 k kb m mb g13 g13b g24 g24b q13_0 q24_0 vdd vss dll_codereg_bit
xbit1   d1 k kb m mb g13 g13b g24 g24b q13_1 q24_1 vdd vss dll_codereg_bit
xbit2   d2 k kb m mb g13 g13b g24 g24b q13_2 q24_2 vdd vss dll_codereg_bit
xbit3   d3 k kb m mb g13 g13b g24 g24b q13_3 q24_3 vdd vss dll_codereg_bit
xbit4   d4 k kb m mb g13 g13b g24 g24b q13_4 q24_4 vdd vss dll_codereg_bit
xbit5   d5 k kb m mb g13 g13b g24 g24b q13_5 q24_5 vdd vss dll_codereg_bit
xbit6   d6 k kb m mb g13 g13b g24 g24b q13_6 q24_6 vdd vss dll_codereg_bit
xbit7   d7 k kb m mb g13 g13b g24 g24b q13_7 q24_7 vdd vss dll_codereg_bit
xbit8   d8 k kb m mb g13 g13b g24 g24b q13_8 q24_8 vdd vss dll_codereg_bit
xbit9   d9 k kb m mb g13 g13b g24 g24b q13_9 q24_9 vdd vss dll_codereg_bit
xbit10  d10 k kb m mb g13 g13b g24 g24b q13_10 q24_10 vdd vss dll_codereg_bit
xbit11  d11 k kb m mb g13 g13b g24 g24b q13_11 q24_11 vdd vss dll_codereg_bit
xbit12  d12 k kb m mb g13 g13b g24 g24b q13_12 q24_12 vdd vss dll_codereg_bit
xbit13  d13 k kb m mb g13 g13b g24 g24b q13_13 q24_13 vdd vss dll_codereg_bit
xbit14  d14 k kb m mb g13 g13b g24 g24b q13_14 q24_14 vdd vss dll_codereg_bit
xbit15  d15 k kb m mb g13 g13b g24 g24b q13_15 q24_15 vdd vss dll_codereg_bit
xbit16  d16 k kb m mb g13 g13b g24 g24b q13_16 q24_16 vdd vss dll_codereg_bit
xbit17  d17 k kb m mb g13 g13b g24 g24b q13_17 q24_17 vdd vss dll_codereg_bit
xbit18  d18 k kb m mb g13 g13b g24 g24b q13_18 q24_18 vdd vss dll_codereg_bit
xbit19  d19 k kb m mb g13 g13b g24 g24b q13_19 q24_19 vdd vss dll_codereg_bit
xbit20  d20 k kb m mb g13 g13b g24 g24b q13_20 q24_20 vdd vss dll_codereg_bit
xbit21  d21 k kb m mb g13 g13b g24 g24b q13_21 q24_21 vdd vss dll_codereg_bit
xbit22  d22 k kb m mb g13 g13b g24 g24b q13_22 q24_22 vdd vss dll_codereg_bit
xbit23  d23 k kb m mb g13 g13b g24 g24b q13_23 q24_23 vdd vss dll_codereg_bit
xbit24  d24 k kb m mb g13 g13b g24 g24b q13_24 q24_24 vdd vss dll_codereg_bit
xbit25  d25 k kb m mb g13 g13b g24 g24b q13_25 q24_25 vdd vss dll_codereg_bit
xbit26  d26 k kb m mb g13 g13b g24 g24b q13_26 q24_26 vdd vss dll_codereg_bit
xbit27  d27 k kb m mb g13 g13b g24 g24b q13_27 q24_27 vdd vss dll_codereg_bit
xbit28  d28 k kb m mb g13 g13b g24 g24b q13_28 q24_28 vdd vss dll_codereg_bit
xbit29  d29 k kb m mb g13 g13b g24 g24b q13_29 q24_29 vdd vss dll_codereg_bit
xbit30  d30 k kb m mb g13 g13b g24 g24b q13_30 q24_30 vdd vss dll_codereg_bit
xbit31  d31 k kb m mb g13 g13b g24 g24b q13_31 q24_31 vdd vss dll_codereg_bit
xbit32  d32 k kb m mb g13 g13b g24 g24b q13_32 q24_32 vdd vss dll_codereg_bit
xbit33  d33 k kb m mb g13 g13b g24 g24b q13_33 q24_33 vdd vss dll_codereg_bit
xbit34  d34 k kb m mb g13 g13b g24 g24b q13_34 q24_34 vdd vss dll_codereg_bit
xbit35  d35 k kb m mb g13 g13b g24 g24b q13_35 q24_35 vdd vss dll_codereg_bit
xbit36  d36 k kb m mb g13 g13b g24 g24b q13_36 q24_36 vdd vss dll_codereg_bit
xbit37  d37 k kb m mb g13 g13b g24 g24b q13_37 q24_37 vdd vss dll_codereg_bit
xbit38  d38 k kb m mb g13 g13b g24 g24b q13_38 q24_38 vdd vss dll_codereg_bit
xbit39  d39 k kb m mb g13 g13b g24 g24b q13_39 q24_39 vdd vss dll_codereg_bit
.ends dll_codereg

* ------------------------------------------------------------------------------
* dll_codereg.spice : gated code registers for the two cell pairs
* ------------------------------------------------------------------------------
* Every bit is sampled by a shared master while clk90 and clk180 are both
* high, and copied to the q13 slave while clk90 is low and clk180 high, then
* to the q24 slave while both are low. Each copy opens on a falling clock edge,
* where the cells it feeds have just passed their output edge, and the sample
* point sits three quarters of a period after CLK0, far from the d and upd
* changes that follow clk_ctrl.

* ------------------------------------------------------------------------------
* One bit: master, two slaves, two line drivers
* ------------------------------------------------------------------------------
.subckt dll_codereg_bit d m mb g13 g13b g24 g24b q13 q24 vdd vss
* master, input inverter keeps d lines free of latch charge
xmin    din d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xpin    din d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xmtn    din m mx vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmtp    din mb mx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmfn    mq mx vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmfp    mq mx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
* keeper, long channel so the pass gate overrides it at every corner
xmkn    mx mq vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
xmkp    mx mq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
* slave 13, its storage node drives the line buffer
xs13tn  mq g13 s13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs13tp  mq g13b s13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs13fn  s13b s13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs13fp  s13b s13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xs13kn  s13 s13b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs13kp  s13 s13b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
xq13     s13 vss vss vdd vdd q13 sky130_fd_sc_hd__buf_2
* slave 24, its storage node drives the line buffer
xs24tn  mq g24 s24 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs24tp  mq g24b s24 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs24fn  s24b s24 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs24fp  s24b s24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xs24kn  s24 s24b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
xs24kp  s24 s24b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
xq24     s24 vss vss vdd vdd q24 sky130_fd_sc_hd__buf_2
.ends dll_codereg_bit

* ------------------------------------------------------------------------------
* Register block
* ------------------------------------------------------------------------------
.subckt dll_codereg d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 upd clk90 clk180 q13_0 q13_1 q13_2 q13_3 q13_4 q13_5 q13_6 q13_7 q13_8 q13_9 q13_10 q13_11 q13_12 q13_13 q13_14 q13_15 q13_16 q13_17 q13_18 q13_19 q13_20 q13_21 q13_22 q13_23 q13_24 q13_25 q13_26 q13_27 q13_28 q13_29 q13_30 q13_31 q13_32 q13_33 q13_34 q13_35 q13_36 q13_37 q13_38 q13_39 q24_0 q24_1 q24_2 q24_3 q24_4 q24_5 q24_6 q24_7 q24_8 q24_9 q24_10 q24_11 q24_12 q24_13 q24_14 q24_15 q24_16 q24_17 q24_18 q24_19 q24_20 q24_21 q24_22 q24_23 q24_24 q24_25 q24_26 q24_27 q24_28 q24_29 q24_30 q24_31 q24_32 q24_33 q24_34 q24_35 q24_36 q24_37 q24_38 q24_39 vdd vss

* update sample, same master as the data bits
xuin    uin upd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xuip    uin upd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xutn    uin m ux vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xutp    uin mb ux vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xufn    upd_s ux vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xufp    upd_s ux vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xukn    ux upd_s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0 ad=0.113 as=0.113 pd=1.38 ps=1.38
xukp    ux upd_s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.113 as=0.113 pd=1.38 ps=1.38

* master window, clk90 and clk180 high
xman    mb clk90 mmid vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmbn    mmid clk180 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmap    mb clk90 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xmbp    mb clk180 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xmin    m mb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54
xmip    m mb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.81 as=0.81 pd=6.54 ps=6.54

* group 13 window, clk90 low and clk180 high
xh13an  h13b clk180 h13mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13
xh13bn  h13mid upd_s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13
xh13ap  h13b clk180 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xh13bp  h13b upd_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
* clk90 on the pmos at the output, so the stack is charged before it opens
xg13ap  g13 clk90 g13mid vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=0.87 as=0.87 pd=6.29 ps=6.29
xg13bp  g13mid h13b vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=0.87 as=0.87 pd=6.29 ps=6.29
xg13an  g13 clk90 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xg13bn  g13 h13b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xg13in  g13b g13 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xg13ip  g13b g13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54

* group 24 window, clk90 and clk180 low
xc90n   clk90b clk90 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xc90p   clk90b clk90 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xh24an  h24b clk90b h24mid vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13
xh24bn  h24mid upd_s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13
xh24ap  h24b clk90b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xh24bp  h24b upd_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22
xg24ap  g24 clk180 g24mid vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=0.87 as=0.87 pd=6.29 ps=6.29
xg24bp  g24mid h24b vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=0.87 as=0.87 pd=6.29 ps=6.29
xg24an  g24 clk180 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xg24bn  g24 h24b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xg24in  g24b g24 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54
xg24ip  g24b g24 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54

* enable lines along the 40 bits, wire, estimate
cwm     m    vss 20f
cwmb    mb   vss 20f
cwg13   g13  vss 20f
cwg13b  g13b vss 20f
cwg24   g24  vss 20f
cwg24b  g24b vss 20f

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

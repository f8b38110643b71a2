* ------------------------------------------------------------------------------
* dll_tdc.spice : replica line TDC with CLK0 one-shot
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Sampling latch, transparent while sample is low
* ------------------------------------------------------------------------------
.subckt dll_tdc_latch d q sample sampleb vdd vss
* clocked input inverter, data on the rail side, a light load on the tap
* The pmos pair is twice the nmos width so that it overcomes the keeper nmos
* at ff_cold, where a 0.42 um pair left y at 0.6 V and the latch held a 1.
xip1 ip  d       vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22 $ data pmos, twice the nmos to beat the keeper at ff_cold
xip2 y   sample  ip  vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22 $ clock pmos, twice the nmos to beat the keeper at ff_cold
xin2 y   sampleb in  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ minimum, the keeper nmos is long
xin1 in  d       vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ minimum, a light load on the tap
* output to the logic
xon  q   y       vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ minimum, one logic input and 5 fF
xop  q   y       vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22 $ twice the nmos for equal edges
* keeper, long so that the input stack wins
xkn  y   q       vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.0  ad=0.113 as=0.113 pd=1.38 ps=1.38 $ long, loses to the input stack
xkp  y   q       vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1.0  ad=0.113 as=0.113 pd=1.38 ps=1.38 $ long, loses to the input stack
.ends dll_tdc_latch

* ------------------------------------------------------------------------------
* Turn-gate input of a held gate, as a segment load
* ------------------------------------------------------------------------------
* The a-input pair of dll_nand2 with its b input low. The output of such a
* gate is held at vdd, so only the a pair loads the segment node.
.subckt dll_tdc_dummy a vdd vss
xn vdd a mid vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.145 pd=2.54 ps=1.29 $ as the a-input nmos of dll_nand2
xp vdd a vdd vdd sky130_fd_pr__pfet_01v8     w=1.8 l=0.15 ad=0.486 as=0.486 pd=4.14 ps=4.14 $ as the a-input pmos of dll_nand2
.ends dll_tdc_dummy

* dll_core supplies the TDC from vdd_line, so every stage from the one-shot
* flops to the sampling latches runs at the supply of the line it measures.
* clk and en arrive from vcc and q leaves at vdd_line, which leaves each
* input or output 0.18 V from its receiver's supply at most.
.subckt dll_tdc clk en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 vdd vss

* ------------------------------------------------------------------------------
* One-shot
* ------------------------------------------------------------------------------
* launch rises on the first clk rise after en and strobe on the next. Both are
* the same kit flop on the same clk edge, so their clock-to-q delays cancel.
xlaunch  clk    en     vss    vss    vdd    vdd    launch sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, its clock-to-q cancels against the strobe
xstrobe  clk    launch vss    vss    vdd    vdd    strobe sky130_fd_sc_hd__dfxtp_1 $ the same flop as launch, so the clock-to-q cancels

* drivers
xbstart  launch vss    vss    vdd    vdd    start  sky130_fd_sc_hd__buf_2 $ two NAND inputs of the replica and the trim gate
cwstart  start  vss    1f $ wire, estimate

* sample gate
* sample rises at the capture edge and falls only at the next launch, so the
* latches hold q from the capture edge until the next pass. The two gates
* ahead of the strobe inverter delay the capture by about two line gates,
* which centres the tap boundaries on the line in dll_core.
xsd1     strobe  vdd    sd1    vdd vss dll_nand2
xsd2     sd1     vdd    sd2    vdd vss dll_nand2
xsin     strobeb sd2    vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ minimum, one NAND input
xsip     strobeb sd2    vdd   vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22 $ twice the nmos for equal edges
xsgate   launch strobeb sample vdd vss dll_nand2
xsbn     sampleb sample vss   vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ eleven latch clock gates and 5 fF
xsbp     sampleb sample vdd   vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54 $ twice the nmos for equal edges
cwsample sample vss    5f $ wire, estimate
cwsampleb sampleb vss  5f $ wire, estimate

* launch trim, one turn-gate input on start
xtrim    start  vss    trim   vdd    vss    dll_nand2

* ------------------------------------------------------------------------------
* Replica of the line at coarse 0, fine 0
* ------------------------------------------------------------------------------
* Each cell repeats the code-0 path of dll_cell: the forward gate of stage 0
* as a load on the input, the turn and return gates of stage 0, the fine unit
* with every code low and a copy of the output stage. At code 0 every other
* coarse gate is static, so it is left out to keep the loop deck small. A
* leaf block cannot instantiate the dll_cell parent, so a change to its
* output stage, to stage 0 of dll_coarse or to dll_fine must be made here too.
*
* The fine unit is a copy of dll_fine at code 0, with the wiring that Magic
* extracts from the drawn unit (doc/notes/fine_layout.rst) as two capacitors.
* Its idle capacitor units share gate, code line and well, so the 21 units on
* the driver input are one kit pmos with m=21 and the 10 on its output one
* with m=10. ngspice evaluates such a device once, and its charge equals that
* of the separate units.

* cell 1, output stage sized as in dll_cell
xfwd1  start vss fwd1  vdd vss dll_nand2
xturn1 start vdd turn1 vdd vss dll_nand2
xret1  vdd turn1 mid1 vdd vss dll_nand2
xfn1 load1 mid1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54 $ as the driver of dll_fine
xfp1 load1 mid1 vdd vdd sky130_fd_pr__pfet_01v8     w=3.0  l=0.15 ad=0.81  as=0.81  pd=6.54 ps=6.54 $ as the driver of dll_fine
xfi1 vss   mid1  vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70 m=21 $ the 21 idle units of dll_fine on in
xfo1 vss   load1 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86 m=10 $ the 10 idle units of dll_fine on out
cwi1 mid1  vss 9.5f $ wiring of the drawn fine unit on in, as extracted
cwf1 load1 vss 6.8f $ wiring of the drawn fine unit on out, as extracted
xn1 rep1  load1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ as the output stage of dll_cell
xp1 rep1  load1 vdd vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54 $ as the output stage of dll_cell
cw1 rep1  vss   1f $ wire, estimate

* cell 2, output stage sized as in dll_cell
xfwd2  rep1 vss fwd2  vdd vss dll_nand2
xturn2 rep1 vdd turn2 vdd vss dll_nand2
xret2  vdd turn2 mid2 vdd vss dll_nand2
xfn2 load2 mid2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54 $ as the driver of dll_fine
xfp2 load2 mid2 vdd vdd sky130_fd_pr__pfet_01v8     w=3.0  l=0.15 ad=0.81  as=0.81  pd=6.54 ps=6.54 $ as the driver of dll_fine
xfi2 vss   mid2  vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70 m=21 $ the 21 idle units of dll_fine on in
xfo2 vss   load2 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86 m=10 $ the 10 idle units of dll_fine on out
cwi2 mid2  vss 9.5f $ wiring of the drawn fine unit on in, as extracted
cwf2 load2 vss 6.8f $ wiring of the drawn fine unit on out, as extracted
xn2 rep2  load2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ as the output stage of dll_cell
xp2 rep2  load2 vdd vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54 $ as the output stage of dll_cell
cw2 rep2  vss   1f $ wire, estimate

* cell 3, output stage sized as in dll_cell
xfwd3  rep2 vss fwd3  vdd vss dll_nand2
xturn3 rep2 vdd turn3 vdd vss dll_nand2
xret3  vdd turn3 mid3 vdd vss dll_nand2
xfn3 load3 mid3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54 $ as the driver of dll_fine
xfp3 load3 mid3 vdd vdd sky130_fd_pr__pfet_01v8     w=3.0  l=0.15 ad=0.81  as=0.81  pd=6.54 ps=6.54 $ as the driver of dll_fine
xfi3 vss   mid3  vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70 m=21 $ the 21 idle units of dll_fine on in
xfo3 vss   load3 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86 m=10 $ the 10 idle units of dll_fine on out
cwi3 mid3  vss 9.5f $ wiring of the drawn fine unit on in, as extracted
cwf3 load3 vss 6.8f $ wiring of the drawn fine unit on out, as extracted
xn3 rep3  load3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ as the output stage of dll_cell
xp3 rep3  load3 vdd vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54 $ as the output stage of dll_cell
cw3 rep3  vss   1f $ wire, estimate

* cell 4, output stage sized as in dll_cell
xfwd4  rep3 vss fwd4  vdd vss dll_nand2
xturn4 rep3 vdd turn4 vdd vss dll_nand2
xret4  vdd turn4 mid4 vdd vss dll_nand2
xfn4 load4 mid4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.405 as=0.405 pd=3.54 ps=3.54 $ as the driver of dll_fine
xfp4 load4 mid4 vdd vdd sky130_fd_pr__pfet_01v8     w=3.0  l=0.15 ad=0.81  as=0.81  pd=6.54 ps=6.54 $ as the driver of dll_fine
xfi4 vss   mid4  vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 ad=0.157 as=0.157 pd=1.70 ps=1.70 m=21 $ the 21 idle units of dll_fine on in
xfo4 vss   load4 vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5  ad=0.178 as=0.178 pd=1.86 ps=1.86 m=10 $ the 10 idle units of dll_fine on out
cwi4 mid4  vss 9.5f $ wiring of the drawn fine unit on in, as extracted
cwf4 load4 vss 6.8f $ wiring of the drawn fine unit on out, as extracted
xn4 tap0  load4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54 $ as the output stage of dll_cell
xp4 tap0  load4 vdd vdd sky130_fd_pr__pfet_01v8     w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54 $ as the output stage of dll_cell
cw4 tap0  vss   1f $ wire, estimate

* two buffer inputs on every cell output, as in dll_line
xobuf1a  rep1   obuf1a vdd    vss    dll_obuf
xobuf1b  rep1   obuf1b vdd    vss    dll_obuf
xobuf2a  rep2   obuf2a vdd    vss    dll_obuf
xobuf2b  rep2   obuf2b vdd    vss    dll_obuf
xobuf3a  rep3   obuf3a vdd    vss    dll_obuf
xobuf3b  rep3   obuf3b vdd    vss    dll_obuf
xobuf4a  tap0   obuf4a vdd    vss    dll_obuf
xobuf4b  tap0   obuf4b vdd    vss    dll_obuf

* ------------------------------------------------------------------------------
* Taps, four coarse steps apart
* ------------------------------------------------------------------------------
* Each gate stands for a forward or return gate of one coarse step. A node
* with a dummy gate also carries a turn-gate input, as a forward node does.
* The dummies sit on falling and rising nodes alike, because the edge sense
* alternates along the line. Segments to odd taps drop one dummy, because the
* line takes a shorter step to an odd code than to an even one.
* tap 1
xg1_1    tap0   vdd    s1_1   vdd    vss    dll_nand2
xg1_2    s1_1   vdd    s1_2   vdd    vss    dll_nand2
xd1_2    s1_2   vdd    vss    dll_tdc_dummy
xg1_3    s1_2   vdd    s1_3   vdd    vss    dll_nand2
xd1_3    s1_3   vdd    vss    dll_tdc_dummy
xg1_4    s1_3   vdd    s1_4   vdd    vss    dll_nand2
xg1_5    s1_4   vdd    s1_5   vdd    vss    dll_nand2
xg1_6    s1_5   vdd    s1_6   vdd    vss    dll_nand2
xd1_6    s1_6   vdd    vss    dll_tdc_dummy
xg1_7    s1_6   vdd    s1_7   vdd    vss    dll_nand2
xg1_8    s1_7   vdd    tap1   vdd    vss    dll_nand2

* tap 2
xg2_1    tap1   vdd    s2_1   vdd    vss    dll_nand2
xg2_2    s2_1   vdd    s2_2   vdd    vss    dll_nand2
xd2_2    s2_2   vdd    vss    dll_tdc_dummy
xg2_3    s2_2   vdd    s2_3   vdd    vss    dll_nand2
xd2_3    s2_3   vdd    vss    dll_tdc_dummy
xg2_4    s2_3   vdd    s2_4   vdd    vss    dll_nand2
xg2_5    s2_4   vdd    s2_5   vdd    vss    dll_nand2
xg2_6    s2_5   vdd    s2_6   vdd    vss    dll_nand2
xd2_6    s2_6   vdd    vss    dll_tdc_dummy
xg2_7    s2_6   vdd    s2_7   vdd    vss    dll_nand2
xd2_7    s2_7   vdd    vss    dll_tdc_dummy
xg2_8    s2_7   vdd    tap2   vdd    vss    dll_nand2

* tap 3
xg3_1    tap2   vdd    s3_1   vdd    vss    dll_nand2
xg3_2    s3_1   vdd    s3_2   vdd    vss    dll_nand2
xd3_2    s3_2   vdd    vss    dll_tdc_dummy
xg3_3    s3_2   vdd    s3_3   vdd    vss    dll_nand2
xd3_3    s3_3   vdd    vss    dll_tdc_dummy
xg3_4    s3_3   vdd    s3_4   vdd    vss    dll_nand2
xg3_5    s3_4   vdd    s3_5   vdd    vss    dll_nand2
xg3_6    s3_5   vdd    s3_6   vdd    vss    dll_nand2
xd3_6    s3_6   vdd    vss    dll_tdc_dummy
xg3_7    s3_6   vdd    s3_7   vdd    vss    dll_nand2
xg3_8    s3_7   vdd    tap3   vdd    vss    dll_nand2

* tap 4
xg4_1    tap3   vdd    s4_1   vdd    vss    dll_nand2
xg4_2    s4_1   vdd    s4_2   vdd    vss    dll_nand2
xd4_2    s4_2   vdd    vss    dll_tdc_dummy
xg4_3    s4_2   vdd    s4_3   vdd    vss    dll_nand2
xd4_3    s4_3   vdd    vss    dll_tdc_dummy
xg4_4    s4_3   vdd    s4_4   vdd    vss    dll_nand2
xg4_5    s4_4   vdd    s4_5   vdd    vss    dll_nand2
xg4_6    s4_5   vdd    s4_6   vdd    vss    dll_nand2
xd4_6    s4_6   vdd    vss    dll_tdc_dummy
xg4_7    s4_6   vdd    s4_7   vdd    vss    dll_nand2
xd4_7    s4_7   vdd    vss    dll_tdc_dummy
xg4_8    s4_7   vdd    tap4   vdd    vss    dll_nand2

* tap 5
xg5_1    tap4   vdd    s5_1   vdd    vss    dll_nand2
xg5_2    s5_1   vdd    s5_2   vdd    vss    dll_nand2
xd5_2    s5_2   vdd    vss    dll_tdc_dummy
xg5_3    s5_2   vdd    s5_3   vdd    vss    dll_nand2
xd5_3    s5_3   vdd    vss    dll_tdc_dummy
xg5_4    s5_3   vdd    s5_4   vdd    vss    dll_nand2
xg5_5    s5_4   vdd    s5_5   vdd    vss    dll_nand2
xg5_6    s5_5   vdd    s5_6   vdd    vss    dll_nand2
xd5_6    s5_6   vdd    vss    dll_tdc_dummy
xg5_7    s5_6   vdd    s5_7   vdd    vss    dll_nand2
xg5_8    s5_7   vdd    tap5   vdd    vss    dll_nand2

* tap 6
xg6_1    tap5   vdd    s6_1   vdd    vss    dll_nand2
xg6_2    s6_1   vdd    s6_2   vdd    vss    dll_nand2
xd6_2    s6_2   vdd    vss    dll_tdc_dummy
xg6_3    s6_2   vdd    s6_3   vdd    vss    dll_nand2
xd6_3    s6_3   vdd    vss    dll_tdc_dummy
xg6_4    s6_3   vdd    s6_4   vdd    vss    dll_nand2
xg6_5    s6_4   vdd    s6_5   vdd    vss    dll_nand2
xg6_6    s6_5   vdd    s6_6   vdd    vss    dll_nand2
xd6_6    s6_6   vdd    vss    dll_tdc_dummy
xg6_7    s6_6   vdd    s6_7   vdd    vss    dll_nand2
xd6_7    s6_7   vdd    vss    dll_tdc_dummy
xg6_8    s6_7   vdd    tap6   vdd    vss    dll_nand2

* tap 7
xg7_1    tap6   vdd    s7_1   vdd    vss    dll_nand2
xg7_2    s7_1   vdd    s7_2   vdd    vss    dll_nand2
xd7_2    s7_2   vdd    vss    dll_tdc_dummy
xg7_3    s7_2   vdd    s7_3   vdd    vss    dll_nand2
xd7_3    s7_3   vdd    vss    dll_tdc_dummy
xg7_4    s7_3   vdd    s7_4   vdd    vss    dll_nand2
xg7_5    s7_4   vdd    s7_5   vdd    vss    dll_nand2
xg7_6    s7_5   vdd    s7_6   vdd    vss    dll_nand2
xd7_6    s7_6   vdd    vss    dll_tdc_dummy
xg7_7    s7_6   vdd    s7_7   vdd    vss    dll_nand2
xg7_8    s7_7   vdd    tap7   vdd    vss    dll_nand2

* tap 8
xg8_1    tap7   vdd    s8_1   vdd    vss    dll_nand2
xg8_2    s8_1   vdd    s8_2   vdd    vss    dll_nand2
xd8_2    s8_2   vdd    vss    dll_tdc_dummy
xg8_3    s8_2   vdd    s8_3   vdd    vss    dll_nand2
xd8_3    s8_3   vdd    vss    dll_tdc_dummy
xg8_4    s8_3   vdd    s8_4   vdd    vss    dll_nand2
xg8_5    s8_4   vdd    s8_5   vdd    vss    dll_nand2
xg8_6    s8_5   vdd    s8_6   vdd    vss    dll_nand2
xd8_6    s8_6   vdd    vss    dll_tdc_dummy
xg8_7    s8_6   vdd    s8_7   vdd    vss    dll_nand2
xd8_7    s8_7   vdd    vss    dll_tdc_dummy
xg8_8    s8_7   vdd    tap8   vdd    vss    dll_nand2

* tap 9
xg9_1    tap8   vdd    s9_1   vdd    vss    dll_nand2
xg9_2    s9_1   vdd    s9_2   vdd    vss    dll_nand2
xd9_2    s9_2   vdd    vss    dll_tdc_dummy
xg9_3    s9_2   vdd    s9_3   vdd    vss    dll_nand2
xd9_3    s9_3   vdd    vss    dll_tdc_dummy
xg9_4    s9_3   vdd    s9_4   vdd    vss    dll_nand2
xg9_5    s9_4   vdd    s9_5   vdd    vss    dll_nand2
xg9_6    s9_5   vdd    s9_6   vdd    vss    dll_nand2
xd9_6    s9_6   vdd    vss    dll_tdc_dummy
xg9_7    s9_6   vdd    s9_7   vdd    vss    dll_nand2
xg9_8    s9_7   vdd    tap9   vdd    vss    dll_nand2

* tap 10
xg10_1   tap9   vdd    s10_1  vdd    vss    dll_nand2
xg10_2   s10_1  vdd    s10_2  vdd    vss    dll_nand2
xd10_2   s10_2  vdd    vss    dll_tdc_dummy
xg10_3   s10_2  vdd    s10_3  vdd    vss    dll_nand2
xd10_3   s10_3  vdd    vss    dll_tdc_dummy
xg10_4   s10_3  vdd    s10_4  vdd    vss    dll_nand2
xg10_5   s10_4  vdd    s10_5  vdd    vss    dll_nand2
xg10_6   s10_5  vdd    s10_6  vdd    vss    dll_nand2
xd10_6   s10_6  vdd    vss    dll_tdc_dummy
xg10_7   s10_6  vdd    s10_7  vdd    vss    dll_nand2
xd10_7   s10_7  vdd    vss    dll_tdc_dummy
xg10_8   s10_7  vdd    tap10  vdd    vss    dll_nand2

* ------------------------------------------------------------------------------
* Sampling latches
* ------------------------------------------------------------------------------
xq0       tap0   q0    sample sampleb vdd vss dll_tdc_latch
xq1       tap1   q1    sample sampleb vdd vss dll_tdc_latch
xq2       tap2   q2    sample sampleb vdd vss dll_tdc_latch
xq3       tap3   q3    sample sampleb vdd vss dll_tdc_latch
xq4       tap4   q4    sample sampleb vdd vss dll_tdc_latch
xq5       tap5   q5    sample sampleb vdd vss dll_tdc_latch
xq6       tap6   q6    sample sampleb vdd vss dll_tdc_latch
xq7       tap7   q7    sample sampleb vdd vss dll_tdc_latch
xq8       tap8   q8    sample sampleb vdd vss dll_tdc_latch
xq9       tap9   q9    sample sampleb vdd vss dll_tdc_latch
xq10      tap10  q10   sample sampleb vdd vss dll_tdc_latch
.ends dll_tdc

* ------------------------------------------------------------------------------
* dll_bbpd.spice : StrongARM bang-bang phase detector with retiming
* ------------------------------------------------------------------------------
.subckt dll_bbpd ref fb early vdd vss

* ------------------------------------------------------------------------------
* Complement of fb
* ------------------------------------------------------------------------------
* The late fall of fbb cancels the late sampling of the StrongARM, so this
* inverter and its load set the offset. They stay inside the block to keep
* the fbb node at the wire it was characterised with.
xfbp fbb fb vdd vdd sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.54  as=0.54  pd=4.54 ps=4.54 $ strong rise, high trip point
xfbn fbb fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 ad=0.113 as=0.113 pd=1.38 ps=1.38 $ weak, delays the fall by the sampling lag
cw0  fbb vss 0.5f $ wire, estimate

* ------------------------------------------------------------------------------
* Sense amplifier, evaluates on ref rising
* ------------------------------------------------------------------------------
* sa_fb falls when fb is above fbb at the ref edge, that is fb was early.

* tail, sized so the pair regenerates in well under 100 ps at ss_hot
xnt tail ref  vss  vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.54 as=0.54 pd=4.54 ps=4.54

* input pair, wider than the latch so the inputs decide before it regenerates
xn1 da   fb   tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54
xn2 db   fbb  tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.41 as=0.41 pd=3.54 ps=3.54

* cross-coupled latch, two thirds of the pair width at minimum length
xn3 sa_fb  sa_fbb da  vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xn4 sa_fbb sa_fb  db  vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xp1 sa_fb  sa_fbb vdd vdd sky130_fd_pr__pfet_01v8     w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xp2 sa_fbb sa_fb  vdd vdd sky130_fd_pr__pfet_01v8     w=1.0 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54

* precharge, inner nodes too so no charge is left from the last decision
* Half a period to precharge a few fF, so 0.5 um is ample and loads ref less.
xp3 sa_fb  ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.56 ps=1.56
xp4 sa_fbb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.56 ps=1.56
xp5 da     ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.56 ps=1.56
xp6 db     ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.56 ps=1.56

* ------------------------------------------------------------------------------
* SR latch, holds the decision through precharge
* ------------------------------------------------------------------------------
* NAND gates of the kit's 0.84 um, which load sa_fb and sa_fbb with about
* 2 fF each and drive the flop's D pin within a quarter period.
xn5 hold  sa_fb  ns1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.12 as=0.23 pd=1.13 ps=2.22
xn6 ns1   holdb  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.23 as=0.12 pd=2.22 ps=1.13
xp7 hold  sa_fb  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xp8 hold  holdb  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22

xn7 holdb sa_fbb ns2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.12 as=0.23 pd=1.13 ps=2.22
xn8 ns2   hold   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.23 as=0.12 pd=2.22 ps=1.13
xp9 holdb sa_fbb vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xp10 holdb hold  vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22

* ------------------------------------------------------------------------------
* Retiming on ref falling
* ------------------------------------------------------------------------------
* early moves half a ref period after the decision, well clear of the
* divided clock edge that follows ref rising.

* clock inverter, 2:1 for equal edges into one flop clock pin
xp11 refb ref vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.22 ps=2.22
xn9  refb ref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
xff  refb hold vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1 $ smallest kit flop, half a period to settle

* wire, estimate
cw1 sa_fb  vss 0.5f
cw2 sa_fbb vss 0.5f
cw3 hold   vss 0.5f
cw4 holdb  vss 0.5f
cw5 refb   vss 0.5f
.ends dll_bbpd

* Bitlines in one mode: one whose precharge is off, one whose precharge is
* on, one a write driver drives; a NAND stack node between two off devices;
* a flop (two latches) and a sense amplifier (one group) for the latch rule.

.subckt cell bl wl vdd gnd
xn1 q qb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2 qb q gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xa bl wl q gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends cell

.subckt precharge bl en_b vdd
xp bl en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends precharge

.subckt driver din bl en vdd gnd
xpi en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xni en_b en gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpd up din vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpe bl en_b up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xne bl en down gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnd down din gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends driver

.subckt nand2 a b z vdd gnd
xpa z a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpb z b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xna z a mid gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb mid b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends nand2

.subckt flop d q clk vdd gnd
xci clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xcn clkb clk gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master: a clocked inverter from d, transparent with clk low
xm1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm2 m clk p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm3 m clkb n1 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm4 n1 d gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm5 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm6 mb m gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm7 p2 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm8 m clkb p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm9 m clk n2 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm10 n2 mb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave: a clocked inverter from m, transparent with clk high
xs1 p3 m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xs2 s clkb p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xs3 s clk n3 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs4 n3 m gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs5 q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xs6 q s gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs7 p4 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xs8 s clk p4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xs9 s clkb n4 gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs10 n4 q gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends flop

.subckt senseamp bl br en vdd gnd
xt tail en gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa dint dintb tail gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb dintb dint tail gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xc dint dintb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xd dintb dint vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xe bl en dint vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xf dintb en br vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends senseamp

.subckt lines pre_a pre_b wl din en a b z vdd gnd
xca bla wl vdd gnd cell
xcb blb wl vdd gnd cell
xcc blc wl vdd gnd cell
xpa bla pre_a vdd precharge
xpb blb pre_b vdd precharge
xd din blc en vdd gnd driver
xg a b z vdd gnd nand2
.ends lines

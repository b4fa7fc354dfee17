.subckt clk_buffer vdd vss in out

* FIRST STAGE
xan mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xap mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* DRIVER
* About five times the first stage for 50 fF of wire and the clkbuf_8 input.
xbn out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xbp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9

.ends clk_buffer

* two-level netlist for the device labels of doc/noise_split.py
.subckt blk vdd vss bias out
X0 bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X1 out bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X2 out bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X3 bias vdd vss sky130_fd_pr__res_high_po_0p69 l=9.9
.ends blk
.subckt top vdd vss out
xb vdd vss bias out blk
xload out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
.ends top
xcore vdd 0 out top
rsrc vdd supply 1k

* pd_network with Cb1 and Cb2 at 5 nF, so the anode settles over microseconds
.subckt pd_network RFIN RFOUT BIAS VSS
CB1 RFIN A 5n
CB2 A RFOUT 5n
XD1 A VSS sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=40
RB BIAS A 4k
.ends

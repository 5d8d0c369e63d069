.subckt sky130_fd_pr__diode_pd2nw_05v5 a c mult=1
+ area=1 perim=1
.param rs_int = {1e-9}
Dsky130_fd_pr__diode_pd2nw_05v5 a c pdiode area = {area} pj = {perim}
.model pdiode d
+ level = 3
+ tlevc = 1
*
+ cj = {sw_psd_nw_cj*1e-12}
+ mj = 0.3
+ pb = 0.7
+ js = 1e-17
+ jsw = 1e-15
+ n = 1.3.6
+ rs = {rs_int}
+ tref = 30
.ends sky130_fd_pr__diode_pd2nw_05v5

* ----------------------------------------------------------------------------
* small.spice  netlist of known device area
* ----------------------------------------------------------------------------

.subckt area_leaf A B G VSS n=1
xc A B cap_cmim w=9.4e-6 l=9.4e-6 m={2*n}
xm A G B VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.ends area_leaf

.subckt area_top A B G Y VDD VSS
xr    A B VSS rppd w=1e-6 l=18e-6 b=0 m=1
xleaf A B G VSS
+     area_leaf n=3
xinv  Y A VDD VSS sg13g2_inv_1
xbuf  Y A VDD VSS sg13g2_buf_1
cw    A VSS 10f
.ends area_top

* ----------------------------------------------------------------------------
* unknown_model.spice  a kit resistor the estimate has no footprint for
* ----------------------------------------------------------------------------

.subckt area_unknown A B VSS
xr1 A B VSS rppd w=1e-6 l=18e-6 b=0 m=1
xr2 A B VSS rhigh w=1e-6 l=10e-6 b=0 m=1
.ends area_unknown

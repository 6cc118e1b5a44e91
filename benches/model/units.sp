rctune model units: slave resistor and capacitor units at the corner
* ----------------------------------------------------------------------------
* units.sp  rppd unit and cmim unit of the slave
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/rct_filter.spice

* ---------------------------------------------------------------- units at mid-rail
vr  r  0 dc {vdd/2}
xru r  0 0 rct_runit
vc  c  0 dc {vdd/2} ac 1
xcu c  0 cap_cmim w=2.5e-6 l=2.5e-6 m=1

.control
set num_threads=1
op
let r_unit_kohm = -v(r)/i(vr)/1e3
ac lin 1 1meg 1meg
let c_unit_ff = -imag(i(vc))/(2*pi*1e6)*1e15
echo "r_unit_kohm = $&op1.r_unit_kohm"
echo "c_unit_ff = $&c_unit_ff"
.endc
.end

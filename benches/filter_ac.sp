rctune filter_ac: slave filter response and noise at one code
* ----------------------------------------------------------------------------
* filter_ac.sp  slave response and noise at a fixed code
* ----------------------------------------------------------------------------

.param code = 32
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}

.include $ROOT/spice/rct_filter.spice

* ======================================================================
* Supplies and bias
* ======================================================================

VDDB vddb 0 dc {vdd}
VDDF vdda 0 dc {vdd}
XB vddb 0 vbn vcm ibt rct_bias
XIBT ibt vddb vddb rppd w=1e-6 l=400e-6 m=1 b=0

* ======================================================================
* Code drivers, inputs tied to a rail
* ======================================================================

VL5 l5 0 dc {vdd*bit5}
VL4 l4 0 dc {vdd*bit4}
VL3 l3 0 dc {vdd*bit3}
VL2 l2 0 dc {vdd*bit2}
VL1 l1 0 dc {vdd*bit1}
VL0 l0 0 dc {vdd*bit0}
XD5 d5 l5 vdda 0 sg13g2_buf_1
XD4 d4 l4 vdda 0 sg13g2_buf_1
XD3 d3 l3 vdda 0 sg13g2_buf_1
XD2 d2 l2 vdda 0 sg13g2_buf_1
XD1 d1 l1 vdda 0 sg13g2_buf_1
XD0 d0 l0 vdda 0 sg13g2_buf_1

* ======================================================================
* Source, filter and load
* ======================================================================

ECM srcn 0 vcm 0 1
VD srcp srcn dc 0 ac 1 sin(0 10m 100k)
XRSP srcp inp 0 rppd w=1e-6 l=4e-6 m=11 b=0
XRSN srcn inn 0 rppd w=1e-6 l=4e-6 m=11 b=0

XF vdda 0 inp inn outp outn vcm vbn d5 d4 d3 d2 d1 d0 rct_filter

XCLP outp 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
XCLN outn 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
XRL outp outn 0 rppd w=1e-6 l=384e-6 m=1 b=0

.control
op
let ifilter_ua = -i(vddf)*1e6
let vddv = v(vdda)
let vcmv = v(vcm)
let voutcm = (v(outp) + v(outn))/2
echo "supply_ua = $&ifilter_ua"
echo "out_cm_v = $&voutcm"
echo "vcm_v = $&vcmv"
let filter_mw = ifilter_ua*vddv*1e-3
echo "filter_mw = $&filter_mw"

set wr_singlescale
set wr_vecnames
ac dec 200 1k 20meg
let hdiff = v(outp) - v(outn)
wrdata filter_ac.txt hdiff
let gdb = db(v(outp,outn))
meas ac dc_gain_db find gdb at=1k
let fr = real(frequency)
let pass = gdb * (fr lt 1.5e6) - 1000 * (fr ge 1.5e6)
let gmax = vecmax(pass)
let thr = gmax - 0.5
meas ac edge_hz when gdb=thr fall=last
meas ac g4m find gdb at=4meg
let edge_mhz = edge_hz/1e6
let atten_4mhz_db = dc_gain_db - g4m
let dc_gain = 10^(dc_gain_db/20)
echo "dc_gain = $&dc_gain"
echo "ripple_db = $&gmax"
echo "edge_mhz = $&edge_mhz"
echo "atten_4mhz_db = $&atten_4mhz_db"

noise v(outp,outn) VD dec 50 10k 1meg
setplot noise2
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end

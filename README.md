# rctune

rctune is a self-calibrating channel filter macro for the low-IF receiver of a
wearable radio on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C).
A fully differential fourth-order 0.5 dB Chebyshev active-RC low-pass filter
(the slave) is tuned at start-up to a 1.0 MHz ripple-band edge. A master
circuit compares the product of an rppd resistor and a cap_cmim bank with the
period of a 1 MHz tuning clock, using the four-phase discrete scheme with
parasitic-capacitance cancellation and symmetric comparison. A SystemVerilog
SAR engine runs the four phases, computes the final word, latches it into the
slave banks and powers the master down.

```
   rct_bias ──VBN, VCM──> rct_filter (biquad A, gain 4 ─> biquad B) ──> OUTP/OUTN
      │ IBT                     ^ CODE[5:0]
      v                         │
   rct_master  <── M, SW1, SW2, PD_T ── rct_ctrl (SystemVerilog) ──> DONE, CODE
   (iref, tunecore, comp) ── CMP ──────────^
        ^ CLKD = CLK through two equal inverter-RC stages
```

## 1. Results

Leaf cells are xschem schematics, the upper levels are hand-written SPICE, and
the logic runs through d_cosim with Verilator. Every figure below comes from
the schematic netlists with estimated wire loads, in the run
`signoff run signoff/rctune.toml` at the four corners of the specification
(tt, slow_cold, slow_hot, fast_hot) and five fixed-seed mismatch samples at tt.
No layout has been extracted yet. The table gives the value at tt and the
worst value over the corners with the corner where it occurs.

| Row | Bench | Limit | tt | Worst | Where |
|---|---|---|---|---|---|
| ripple-band edge | calib | 0.95 to 1.05 MHz | 1.003 | 0.975 | slow_cold |
| edge, mismatch samples | calib | 0.95 to 1.05 MHz | | 1.031 | tt sample 1 |
| attenuation at 4 MHz | calib | 40 dB min | 55.8 | 55.1 | fast_hot |
| input-referred noise, 10 kHz to 1 MHz | calib | 150 uVrms max | 78.1 | 91.0 | slow_hot |
| DONE after reset release | calib | 30 us max | 27.95 | 27.95 | tt |
| filter power, master powered down | calib | 3.2 mW max | 2.53 | | tt only |
| CLKD window error (own row) | calib | 0.25 ns max | 0.01 | 0.04 | fast_hot |
| transient tone gain after the ramp (own row) | calib | 11 to 13.5 dB | 12.06 | 12.03 | slow_hot |
| output common mode against VCM (own row) | calib | 50 mV max | 14.4 | 17.6 | slow_cold |
| op-amp A unity-gain frequency | loop | 40 MHz min | 84.8 | 63.7 | slow_hot |
| op-amp B unity-gain frequency | loop | 40 MHz min | 77.4 | 58.8 | slow_hot |
| op-amp A phase margin in its biquad | loop | 55 deg min | 66.9 | 65.2 | fast_hot |
| op-amp B phase margin in its biquad | loop | 55 deg min | 84.4 | 84.4 | tt |
| CMFB A phase margin | loop | 45 deg min | 59.0 | 57.3 | fast_hot |
| CMFB B phase margin | loop | 45 deg min | 59.0 | 57.0 | fast_hot |
| reference loop phase margin | iref | 45 deg min | 67.5 | 66.8 | fast_hot |
| reference start-up to 0.1 LSB | iref | 2.0 us max | 1.00 | 1.59 | slow_hot |
| bias start-up | bias | 10 us max | 2.0 | 2.0 | tt |
| master off-current (stretch) | calib | 1 uA max | | 0.41 | fast_hot |
| edge within 3 % (stretch) | calib | 0.97 to 1.03 MHz | 1.003 | 0.975 | slow_cold |

All rows come from one run of .ci/run on a clean clone (`make check`, 8 min 45 s
on eight cores). The bias start-up is counted from the start of the supply ramp,
which is earlier than the 1.08 V crossing. The logic's rows (rtl failures and
unknown outputs after reset) are 0 in `make rtl_bench`. At tt the master
decides the words 19, 19, 25 and 25, so the latched code is 31, and the
calibrated response is plotted against the ideal in doc/response_tt.png
(`make plots`, from the run that `make calib` leaves).

The model of tuning errors, the logic's OpenROAD flow, the master core's
layout and the crossing runs are not built yet. They stand in signoff/pending
with their reasons, so `signoff run` ends SIGNOFF OPEN and prints them.

One calib run (about 52 us of transient, then .ac and .noise, one thread) took
the following wall-clock times in that run, with nine such runs sharing the
eight cores.

| Corner | Time |
|---|---|
| tt | 297 s |
| slow_cold | 282 s |
| slow_hot | 274 s |
| fast_hot | 286 s |
| tt mismatch samples | 257 to 291 s |

## 2. Use

The main job is a calibration at the typical corner on the schematic
netlists. It prints the four words (m1 to m4), the final word (code), the
ripple-band edge (edge_mhz) and DONE's time after reset release (done_us):

    make calib

The tests build everything from source, run pytest and run `signoff run` on
each configuration in signoff/:

    make check

## 3. Tools

The project needs ngspice with XSPICE and d_cosim, xschem, Verilator, Icarus
Verilog, Yosys, the IHP SG13G2 kit under PDK_ROOT, Python with numpy, scipy,
pytest and matplotlib, and `signoff`, the sign-off command. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## 4. Ports

RST_N must stay low for at least 10 us after VDDA reaches 1.08 V, so that the
bias that feeds the master OTA has settled before calibration starts. The
calib bench releases it at exactly that minimum. VCM is a reference: the
driving stage must sense it with a high-impedance input (for example the
reference of its own CMFB) and draw no DC current from it.

| Pin | Dir | Function |
|---|---|---|
| VDDA | supply | filter, bias and code drivers |
| VDDT | supply | master tuning circuit and its drivers |
| VSS | ground | |
| INP, INN | in | differential input at VCM, 4.95 kohm per side, source impedance 100 ohm or less |
| OUTP, OUTN | out | differential output, DC gain 4, load up to 1 pF per side and 100 kohm differential |
| VCM | out | VDDA/2 from an rppd divider, decoupled, reference only |
| CLK | in | tuning clock, 1 MHz, 50 % duty |
| RST_N | in | asynchronous reset, active low, release starts calibration |
| RECAL | in | a rising edge restarts calibration |
| DONE | out | high once the word is latched and the master is powered down |
| CODE[5:0] | out | the latched word, 32 before the first result |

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
the logic runs through d_cosim with Verilator. The master core (rct_tunecore)
is drawn by layout/rct_tunecore.py and every whole-circuit run uses its
extraction (capacitance only); every other cell is simulated from its
schematic. The figures below come from one run of .ci/run on a clean clone
(`make check`, 36 min 12 s on eight cores), which ran `signoff run` on
signoff/rct_tunecore.toml (SIGNOFF PASS) and on signoff/rctune.toml
(SIGNOFF OPEN, 23 of 31 rows met, the 8 open rows being the model and flow
rows that are not built). The clone had no ../shared beside it, so the lock
check read not applicable there. The
corners are tt, slow_cold, slow_hot and fast_hot, and the mismatch samples are
five fixed-seed samples at tt. Each row is given at its worst corner, and the
margin is the distance to the nearer limit.

| Row | Bench | Limit | Worst | Where | Margin |
|---|---|---|---|---|---|
| ripple-band edge | calib | 0.95 to 1.05 MHz | 1.029 MHz (0.982 at slow_hot) | tt | 0.021 MHz |
| edge, mismatch samples | calib | 0.95 to 1.05 MHz | 1.028 MHz (0.989 to 1.028) | tt sample 2 | 0.022 MHz |
| attenuation at 4 MHz | calib | 40 dB min | 54.9 dB | tt | 14.9 dB |
| input-referred noise, 10 kHz to 1 MHz | calib | 150 uVrms max | 93.7 uVrms | slow_hot | 56.3 uVrms |
| DONE after reset release | calib | 30 us max | 27.95 us | tt | 2.05 us |
| filter power, master powered down | calib | 3.2 mW max | 2.53 mW | tt only | 0.67 mW |
| transient tone gain after the ramp (own row) | calib | 11 to 13.5 dB | 12.04 dB | slow_hot | 1.04 dB |
| output common mode against VCM (own row) | calib | -50 to 50 mV | 17.6 mV | slow_cold | 32.4 mV |
| CLKD window error (own row) | calib | -0.25 to 0.25 ns | 0.04 ns | fast_hot | 0.21 ns |
| control settled before VINT's reset opens (own row) | calib | 1 ns min | 3.76 ns | fast_hot | 2.76 ns |
| control moves inside a charge window (own row) | calib | 0 max | 0 | every corner | 0 |
| op-amp A unity-gain frequency | loop | 40 MHz min | 63.7 MHz | slow_hot | 23.7 MHz |
| op-amp B unity-gain frequency | loop | 40 MHz min | 58.8 MHz | slow_hot | 18.8 MHz |
| op-amp A phase margin in its biquad | loop | 55 deg min | 65.2 deg | fast_hot | 10.2 deg |
| op-amp B phase margin in its biquad | loop | 55 deg min | 84.4 deg | tt | 29.4 deg |
| CMFB A phase margin | loop | 45 deg min | 57.3 deg | fast_hot | 12.3 deg |
| CMFB B phase margin | loop | 45 deg min | 57.0 deg | fast_hot | 12.0 deg |
| reference loop phase margin | iref | 45 deg min | 68.9 deg | fast_hot | 23.9 deg |
| reference start-up to 0.1 LSB | iref | 2.0 us max | 1.58 us | slow_hot | 0.42 us |
| bias start-up | bias | 10 us max | 2.0 us | tt | 8.0 us |
| core DNL, extracted core (rct_tunecore) | core | 0.25 LSB max | 0.086 LSB | slow_hot | 0.164 LSB |
| logic bench failures and unknowns after reset | rtl | 0 max | 0 | | 0 |
| edge within 3 % (stretch) | calib | 0.97 to 1.03 MHz | 1.029 MHz | tt | 0.001 MHz |
| master off-current (stretch) | calib | 1 uA max | 0.69 uA | fast_hot | 0.31 uA |

The master decides the words 31, 31, 30 and 30 at tt, so the latched code is
29 (18 at slow_cold and slow_hot, 46 at fast_hot). The calibrated edge spans
0.982 to 1.029 MHz over the corners, so the spread between corners rather
than the centring sets the margin. The bias start-up is counted from the
start of the supply ramp. The calibrated response at tt is plotted against
the ideal in doc/response_tt.png, drawn by doc/plot_response.py from that CI
run's tt folder (`make plots` draws it from the run that `make calib`
leaves).

The drawn core is 111.1 um by 131.1 um (14,566 um2) and is shown in
doc/layout_tunecore.png. On its extraction the core bench gives 12.55 fF per
code at tt, against 11.15 fF on the per-unit schematic, and the master's R2
and R1 were scaled to 26 and 18 units for it. The design notes give the
failures met on the way, doc/design_review.rst the review runs (20 fF on VINT,
RECAL, a master powered from the start, fast_cold), doc/noise_budget.rst the
noise by source at slow_hot and doc/crossings.rst the crossing runs. The
model, the logic's OpenROAD flow and the other items in signoff/pending are
not built or not met yet, and `signoff run` prints them.

One calib run (about 52 us of transient, then .ac and .noise, one thread)
took 13.4 to 14.0 minutes of wall-clock time in that run with eight runs
sharing the eight cores, and the ninth (tt sample 5) 12.1 minutes. A calib run
alone takes about 10.7 CPU minutes at tt. The core bench took about 10 minutes
for its four corners running at once.

## 2. Use

The main job is a calibration at the typical corner, with the extracted
master core and the schematics of the other cells. It prints the four words
(m1 to m4), the final word (code), the ripple-band edge (edge_mhz) and DONE's
time after reset release (done_us):

    make calib

The tests build everything from source, run pytest and run `signoff run` on
each configuration in signoff/:

    make check

The review runs are kept out of CI and record their results in doc/:

| Target | Runs | Recorded in |
|---|---|---|
| `make review-calib` | calib with 20 fF on VINT, with RECAL, with the master powered from the start, and at fast_cold | doc/design_review.rst |
| `make crossings` | loop, iref, bias and headroom at the crossing corners | doc/crossings.rst |
| `make crossings-core` | the core bench at the crossing corners | doc/crossings.rst |
| `make noise-budget` | noise by source at slow_hot at its calibrated word | doc/noise_budget.rst |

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

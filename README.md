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
schematic. The Python model (model/) predicts the calibrated word and edge
from block simulations at each corner, and the logic goes through the kit's
OpenROAD flow (flow/). doc/datasheet.rst gives every row of the
specification at its worst corner with its margin, the run that made it and
whether it comes from the model, the schematic or the extracted core, and
also the area, the cutoff before and after calibration, the noise, the CLK
duty-cycle sensitivity and the model's parameters.

In short, on this tree: the calibrated edge spans 0.969 MHz (slow_cold) to
1.009 MHz (slow_hot) over the corners, the model's tuning error is at most
3.10 % against 4 % and it gives the transistors' code at every corner, the
noise is at most 89.1 uVrms, DONE comes 27.95 us after reset release, and
the logic meets timing at both flow corners with a 5 % derate. The 3 %
stretch row for the edge is missed at slow_cold by 1 kHz. The items of
signoff/pending are printed by `signoff run`; they are listed with their
reasons and best figures in that file.

The design notes (doc/design_notes.rst) give the failures met on the way,
doc/design_review.rst the review cases and runs, doc/noise_budget.rst the
noise by source, and doc/crossings.rst the crossing runs.

Run times, one thread each: a calib run takes about 10.7 CPU minutes at tt, a
model bench run about 19 minutes (8 of them the core bench and 7 the master's
calibration), and the core bench about 8 minutes. One clean-clone run of
.ci/run took 70.6 minutes on eight cores, against the 30 minutes aimed for;
the planted model fault repeats the model bench at every corner.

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
| `make spread-code32` | the slave alone at code 32 at five corners and in five mismatch samples | doc/datasheet.rst |
| `make plots CALIB_RUN=...` | the datasheet's response and calibration plots from a run's calib folder | doc/*.png |

The model's study of design changes that are not built runs on the corner
files that the model bench leaves in its run folders:

    python3 -m model.whatif build/signoff/rctune/spec/model/*/model_corner.json

## 3. Tools

The project needs ngspice with XSPICE and d_cosim, xschem, Verilator, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, KLayout,
the IHP SG13G2 kit under PDK_ROOT, Python with numpy, scipy, pytest and
matplotlib, and `signoff`, the sign-off command. Only a last line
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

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

Every row of the specification is listed below at its worst corner, with its
margin to the nearer limit. The figures are those of the clean-clone CI run
of commit c8d70a0 (both configurations, four corners and five fixed-seed
mismatch samples at tt). The master core is simulated from its extracted
layout (capacitance only) and every other cell from its schematic, so a
transistor figure is marked "extracted core" when the run includes the core.

| Row | Limit | Worst | Where | Margin | Source | Run |
|---|---|---|---|---|---|---|
| ripple-band edge, every corner | 0.95 to 1.05 MHz | 1.015 MHz | slow_hot | 0.035 MHz | extracted core | CI, calib, four corners |
| ripple-band edge, typical | 0.95 to 1.05 MHz | 1.002 MHz | tt | 0.048 MHz | extracted core | CI, calib, four corners |
| ripple-band edge, mismatch samples | 0.95 to 1.05 MHz | 1.028 MHz | tt sample 1 | 0.022 MHz | extracted core | CI, calib, five samples |
| attenuation at 4 MHz | 40 dB min | 54.04 dB | slow_hot | 14.04 dB | extracted core | CI, calib, four corners |
| passband ripple, DC to the edge | 0.5 dB max | 0.500 dB | every corner | 0 | extracted core | CI, calib, four corners |
| input-referred noise (.noise estimate) | 150 uVrms max | 82.41 uVrms | slow_hot | 67.59 uVrms | extracted core | CI, calib, four corners |
| DONE after reset release | 30 us max | 27.95 us | tt | 2.05 us | extracted core | CI, calib, four corners |
| filter power | 3.2 mW max | 2.54 mW | tt only | 0.66 mW | extracted core | CI, calib, four corners |
| op-amp A unity-gain frequency | 40 MHz min | 59.18 MHz | slow_hot | 19.18 MHz | schematic | CI, loop, four corners |
| op-amp B unity-gain frequency | 40 MHz min | 58.05 MHz | slow_hot | 18.05 MHz | schematic | CI, loop, four corners |
| op-amp A phase margin | 55 deg min | 65.32 deg | fast_hot | 10.32 deg | schematic | CI, loop, four corners |
| op-amp B phase margin | 55 deg min | 85.53 deg | tt | 30.53 deg | schematic | CI, loop, four corners |
| CMFB A phase margin | 45 deg min | 58.29 deg | fast_hot | 13.29 deg | schematic | CI, loop, four corners |
| CMFB B phase margin | 45 deg min | 58.46 deg | fast_hot | 13.46 deg | schematic | CI, loop, four corners |
| reference loop phase margin | 45 deg min | 68.94 deg | fast_hot | 23.94 deg | schematic | CI, iref, four corners |
| reference start-up | 2.0 us max | 1.57 us | slow_hot | 0.43 us | schematic | CI, iref, four corners |
| bias start-up | 10 us max | 2.00 us | tt | 8.00 us | schematic | CI, bias, four corners |
| core DNL (rct_tunecore) | 0.25 LSB max | 0.076 LSB | fast_hot | 0.174 LSB | extracted core | CI, core bench, four corners |
| bank B step against bank A (own row) | 0.8 to 1.2 | 0.928 | fast_hot | 0.128 | extracted core | CI, banks bench, four corners |
| two-tone IM3 of the slave (own row) | -60 dBc max | -71.56 dBc | slow_hot | 11.56 dB | schematic | CI, linearity, four corners |
| tuning error, model sweep | 4 % max | 3.10 % | slow_hot | 0.90 % | model | CI, model, four corners |
| model against transistors | 2 % max | 1.06 % | fast_hot | 0.94 % | model, extracted core | CI, model, four corners |
| logic bench failures | 0 max | 0 | | 0 | RTL | CI |
| unknown outputs after reset | 0 max | 0 | | 0 | RTL | CI |
| setup slack, slow corner | 0 ns min | 3.81 ns | | 3.81 ns | flow, routed | CI, flow |
| setup slack, fast corner | 0 ns min | 4.38 ns | | 4.38 ns | flow, routed | CI, flow |
| hold slack, slow corner | 0 ns min | 0.381 ns | | 0.381 ns | flow, routed | CI, flow |
| hold slack, fast corner | 0 ns min | 0.133 ns | | 0.133 ns | flow, routed | CI, flow |
| route violations | 0 max | 0 | | 0 | flow, routed | CI, flow |
| derate in the flow's timing | 5 % min | 5 % | | 0 | flow, routed | CI, flow |
| edge within 3 % (stretch) | 0.97 to 1.03 MHz | 1.015 MHz | slow_hot | 0.015 MHz | extracted core | CI, calib, four corners |
| master off-current (stretch) | 1 uA max | 0.69 uA | fast_hot | 0.31 uA | extracted core | CI, calib, four corners |

The passband ripple is the largest less the smallest gain from 10 kHz to
the edge. The edge is where the gain has fallen 0.5 dB below its largest
value, so the figure reads exactly 0.500 dB whenever the low-frequency level
and the valley stay inside the ripple. Their margin shows in the ripple up
to the last peak (ripple_inner_db), 0.366 to 0.440 dB over the corners and
0.379 to 0.408 dB in the mismatch samples of that run. Through a 0 ohm
source in place of 100 ohm it is 0.389 to 0.438 dB (calib by hand at the
four corners, rctune design notes, section 18).

The 3 % stretch row for the edge is met at every corner (0.990 to 1.015
MHz) and in the five mismatch samples (0.990 to 1.028 MHz). The filter power
row holds at tt only, and the filter draws 4.11 mW at fast_hot. The items of
signoff/pending are printed by `signoff run`, and that file gives each with
its reason and best figure.

Leaf cells are xschem schematics, the upper levels are SPICE netlists, and
the logic runs through d_cosim with Verilator. The master core (rct_tunecore)
is drawn by layout/rct_tunecore.py, and every whole-circuit run uses its
extraction. The Python model (model/) predicts the calibrated word and edge
from block simulations at each corner, and the logic goes through the kit's
OpenROAD flow (flow/). The documents are in doc/. The rctune datasheet also
gives the area, the cutoff before and after calibration, the noise, the CLK
duty-cycle sensitivity and the model's parameters. The rctune design notes
give the failures met on the way, and the rctune design review gives the
review cases with their runs. The rctune noise budget splits the noise by
source, and rctune crossing runs records the block benches at the crossing
corners.

One clean-clone run of .ci/run on commit c8d70a0 took 58.5 minutes of wall
time on eight cores and 447.0 CPU minutes (bash's time for the build and the
tests, user plus sys; both configurations SIGNOFF PASS, every planted fault
caught). Both miss the 30 and 120 minutes aimed for, so they are on the
pending list. That host runs one calib run at tt in 1220 CPU seconds, with
the present biquad counts and with the earlier ones alike, where the host
of the earlier records took 466 s (rctune design notes, section 17), and
the calib, model and core benches have a 90-minute limit for it.

## 2. Tools

The project needs ngspice with XSPICE and d_cosim, xschem, Verilator, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, KLayout,
the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk, as set in the Makefile),
Python with numpy, scipy and pytest, matplotlib for `make plots`, and
`signoff`, the sign-off command. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## 3. Use

The main job is a calibration at the typical corner, with the extracted
master core and the schematics of the other cells. It runs for about 20
minutes on one core of the host of section 1 and prints the latched word
(code), the four phase words (m1 to m4), the ripple-band edge (edge_mhz) and
DONE's time after reset release (done_us) among its first figures, then the
other figures of the calib bench:

    make calib

Its run is left in build/signoff/rctune.sim.calib, and `make plots` then
redraws the response and calibration plots at tt from it. The corners plot
needs a whole run's calib folder (`make plots
CALIB_RUN=build/signoff/rctune/spec/calib`).

The tests build everything from source, run pytest and run `signoff run` on
each configuration in signoff/, both configurations at once:

    make check

A benchmark, not a test, runs one calib run and one model bench run at tt on
one thread each and prints the CPU time of each (bash's time for signoff and
its simulators together):

    make bench-time

The review runs are kept out of CI and record their results in the documents
listed below.

| Target | Runs | Recorded in |
|---|---|---|
| `make review-calib` | calib with 20 fF on VINT, with RECAL, with the master powered from the start, and at fast_cold | rctune design review, section 4 |
| `make crossings` | loop, iref, bias and headroom at the crossing corners | rctune crossing runs, sections 2 and 3 |
| `make crossings-core` | the core bench at the crossing corners | rctune crossing runs, section 4 |
| `make noise-budget` | noise by source at slow_hot at its calibrated word | rctune noise budget |
| `make spread-code32` | the slave alone at code 32 at five corners and in five mismatch samples | rctune datasheet, section 6 |
| `make cm-window` | the linearity bench at slow_cold with the driver's common mode at VCM - 50 mV, VCM and VCM + 50 mV | rctune datasheet, section 12 |
| `make mismatch-comparator` | the comparator deck in 30 mismatch samples at tt, seed 7 | rctune datasheet, section 12 |
| `make mismatch-calib` | calib in 10 mismatch samples at slow_cold, seed 7 | rctune datasheet, section 12 |
| `make plots CALIB_RUN=...` | the datasheet's response and calibration plots from a run's calib folder | rctune datasheet, section 11 |

The model's study of design changes that are not built runs on the corner
files that the model bench leaves in its run folders:

    python3 -m model.whatif build/signoff/rctune/spec/model/*/model_corner.json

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
| INP, INN | in | differential input, common mode VCM +-50 mV, 4.95 kohm per side, source impedance 100 ohm or less |
| OUTP, OUTN | out | differential output, DC gain 4, load up to 1 pF per side and 100 kohm differential |
| VCM | out | VDDA/2 from an rppd divider, decoupled, reference only |
| CLK | in | tuning clock, 1 MHz, 50 % duty |
| RST_N | in | asynchronous reset, active low, release starts calibration |
| RECAL | in | a rising edge restarts calibration |
| DONE | out | high once the word is latched and the master is powered down |
| CODE[5:0] | out | the latched word, 32 before the first result |

.. ---------------------------------------------------------------------------
.. datasheet.rst  rctune self-calibrating channel filter
.. ---------------------------------------------------------------------------

=============================================
rctune, self-calibrating 1 MHz channel filter
=============================================

1. Design
=========

rctune is a fully differential fourth-order 0.5 dB Chebyshev active-RC
low-pass filter for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to
85 C). Its ripple-band edge is tuned at start-up to 1.0 MHz without a tester
trim. The filter (the slave) is biquad A (DC gain 4) followed by biquad B,
each a multiple-feedback section around a two-stage Miller op-amp. Every
slave capacitor is a code-driven bank of copies of the master's unit, and
every slave resistor a series-parallel set of one 4.95 kohm rppd unit.
Op-amp A's finite DC gain and the source resistance lower the gain below
about 200 kHz, so both sections' Q is set a little under the ideal 0.5 dB
Chebyshev's. The low-frequency level and the valley then stay inside the
0.5 dB ripple with the peaks, at every corner and with any source of 0 to
100 ohm per side.

The master measures the product of an rppd resistor (R2) and a cap_cmim bank
against half the period of the 1 MHz tuning clock. A mirror leg charges the
bank from zero for CLKD's low time, and a comparator decides whether VINT has
passed VCOMP = I2 R2. Four phases cancel the node's parasitic capacitance
(bank B and a redundant mirror leg are added in phases 3 and 4) and the
comparator's offset (its inputs and output are swapped in phases 2 and 4).
The control logic (rct_ctrl, SystemVerilog) runs a 6-bit SAR in each phase,
computes the final word, latches it into the slave banks and powers the
master down. The op-amps' bias comes from a constant-gm cell on rppd and
their Miller capacitors are banks on the same word, so their bandwidth
tracks the tuned RC. Every slave and Miller bank unit is switched by a
transmission gate (an NMOS on the word bit and a PMOS on its complement),
because an NMOS alone is below threshold at VCM at ss, 1.08 V and -20 C.

2. Operation
============

RST_N must stay low for at least 10 us after VDDA reaches 1.08 V. Its
release powers the master up at once, and the logic starts the first phase
after two synchroniser cycles and one settling cycle. Each phase takes six
cycles, one bit a cycle from 100000, and the logic samples the comparator at
CLK's falling edge. The final word is

    s = 2 (m3 + m4) - (m1 + m2),    CODE = clamp((s + 1) >> 1, 0, 63)

and DONE rises when CODE is latched, 28 cycles after the release. CODE holds
32 until the first result. A rising edge on RECAL repeats the calibration
with three settling cycles, and the old word stays until the new one is
latched.

The integration window is CLKD's low time, so CLK must come from a divider
with 50 % duty (section 8).

3. Ports
========

The macro has the pins below. Both supplies are at the same level and are
separate only so that the filter's power and the master's current can be
measured.

=========== ====== =========================================================================
Pin         Dir    Function
=========== ====== =========================================================================
VDDA        supply filter, bias and code drivers, 1.08 to 1.32 V
VDDT        supply master and its drivers, at the level of VDDA
VSS         ground
INP, INN    in     differential input, common mode VCM +-50 mV, 4.95 kohm per side, source 100 ohm or less
OUTP, OUTN  out    differential output, DC gain 4, load up to 1 pF per side and 100 kohm differential
VCM         out    VDDA / 2 from an rppd divider, decoupled, reference only (no DC load)
CLK         in     tuning clock, 1 MHz, 50 % duty
RST_N       in     asynchronous reset, active low, its release starts calibration
RECAL       in     a rising edge restarts calibration
DONE        out    high once the word is latched and the master is powered down
CODE[5:0]   out    the latched word, 32 before the first result
=========== ====== =========================================================================

4. Results
==========

Every row of the specification is listed below at its worst corner with its
margin to the nearer limit. The corners are tt (1.2 V, 27 C), slow_cold and
slow_hot (ss, 1.08 V, -20 and 85 C, resistors and capacitors at wcs) and
fast_hot (ff, 1.32 V, 85 C, bcs), and the mismatch samples are five
fixed-seed samples at tt. The master core is simulated from its extracted
layout (capacitance only) and every other cell from its schematic, so the
transistor figures are labelled "extracted core". The figures are those of
the clean-clone CI run of commit c8d70a0, which met every row below and
caught all four planted faults (miller_no_rz, truncate_round,
layout_bit_swap and select_msb_swap). The core DNL is the figure of the core
bench that signoff/rct_tunecore.toml runs on the extracted core.

================================== ========= ================ =========== ============ =========== =====================
Row                                Bench     Limit            Worst       Where        Margin      Source
================================== ========= ================ =========== ============ =========== =====================
ripple-band edge, every corner     calib     0.95 to 1.05 MHz 1.015 MHz   slow_hot     0.035 MHz   extracted core
ripple-band edge, typical          calib     0.95 to 1.05 MHz 1.002 MHz   tt           0.048 MHz   extracted core
ripple-band edge, mismatch samples calib     0.95 to 1.05 MHz 1.028 MHz   tt sample 1  0.022 MHz   extracted core, see the note below
attenuation at 4 MHz               calib     40 dB min        54.04 dB    slow_hot     14.04 dB    extracted core
passband ripple, DC to the edge    calib     0.5 dB max       0.500 dB    every corner 0           extracted core, see the note below
input-referred noise               calib     150 uVrms max    82.41 uVrms slow_hot     67.59 uVrms extracted core
DONE after reset release           calib     30 us max        27.95 us    tt           2.05 us     extracted core
filter power                       calib     3.2 mW max       2.54 mW     tt only      0.66 mW     extracted core
op-amp A unity-gain frequency      loop      40 MHz min       59.18 MHz   slow_hot     19.18 MHz   schematic
op-amp B unity-gain frequency      loop      40 MHz min       58.05 MHz   slow_hot     18.05 MHz   schematic
op-amp A phase margin              loop      55 deg min       65.32 deg   fast_hot     10.32 deg   schematic
op-amp B phase margin              loop      55 deg min       85.53 deg   tt           30.53 deg   schematic
CMFB A phase margin                loop      45 deg min       58.29 deg   fast_hot     13.29 deg   schematic
CMFB B phase margin                loop      45 deg min       58.46 deg   fast_hot     13.46 deg   schematic
reference loop phase margin        iref      45 deg min       68.94 deg   fast_hot     23.94 deg   schematic
reference start-up                 iref      2.0 us max       1.57 us     slow_hot     0.43 us     schematic
bias start-up                      bias      10 us max        2.00 us     tt           8.00 us     schematic
core DNL (rct_tunecore)            core      0.25 LSB max     0.076 LSB   fast_hot     0.174 LSB   extracted core
two-tone IM3 (own row)             linearity -60 dBc max      -71.56 dBc  slow_hot     11.56 dB    schematic
tuning error, model sweep          model     4 % max          3.10 %      slow_hot     0.90 %      model
model against transistors          model     2 % max          1.06 %      fast_hot     0.94 %      model, extracted core
logic bench failures               rtl       0 max            0                        0           RTL
unknown outputs after reset        rtl       0 max            0                        0           RTL
setup slack, slow corner           flow      0 ns min         3.81 ns                  3.81 ns     flow
setup slack, fast corner           flow      0 ns min         4.38 ns                  4.38 ns     flow
hold slack, slow corner            flow      0 ns min         0.381 ns                 0.381 ns    flow
hold slack, fast corner            flow      0 ns min         0.133 ns                 0.133 ns    flow
route violations                   flow      0 max            0                        0           flow
derate in the flow's timing        flow      5 % min          5 %                      0           flow
edge within 3 % (stretch)          calib     0.97 to 1.03 MHz 1.015 MHz   slow_hot     0.015 MHz   extracted core
master off-current (stretch)       calib     1 uA max         0.69 uA     fast_hot     0.31 uA     extracted core
================================== ========= ================ =========== ============ =========== =====================

The mismatch samples overstate the slave's capacitor mismatch. The units of
a slave bank are m= copies of one instance, so every unit of one bit shares
one mismatch draw where a drawn bank would have independent units. Separate
instances (about 15,600 units) were not tried, because of the calib bench's
run time.

The passband ripple is the largest less the smallest gain from 10 kHz to
the edge. Because the edge is where the gain has fallen 0.5 dB below its
largest value, the figure reads exactly 0.500 dB whenever the low-frequency
level and the valley stay inside the ripple, and their margin shows in the
ripple up to the last peak, given in the table of words below. Through a
0 ohm source in place of 100 ohm that figure is 0.389 to 0.438 dB (calib by
hand at the four corners, rctune design notes, section 18).

The stretch row for a 3 % edge is met at every corner and in the five
mismatch samples. The filter power row holds at tt only; at fast_hot the
filter draws 4.11 mW.

The master's words, the latched code, the edge and the ripple up to the last
peak at each corner are given below, with the model's prediction beside
them.

========== ================ ===== ========= ============== ================ ====== =========
Corner     Words m1 to m4   Code  Edge MHz  Ripple to the  Model words      Model  Model MHz
                                            last peak, dB
========== ================ ===== ========= ============== ================ ====== =========
tt         34, 34, 34, 34   34    1.0018    0.406          34, 34, 34, 34   34     1.0018
slow_cold  24, 24, 23, 23   22    0.9898    0.366          24, 24, 23, 23   22     0.9898
slow_hot   23, 23, 21, 21   19    1.0150    0.440          23, 23, 21, 21   19     1.0150
fast_hot   42, 41, 46, 46   51    0.9947    0.388          42, 42, 46, 46   50     1.0052
========== ================ ===== ========= ============== ================ ====== =========

At fast_hot the model's second word is 42 where the circuit's is 41, so its
code is 50 against 51 and its edge 1.06 % higher, inside the 2 % of its row.

5. Area
=======

The master core is drawn (layout/rct_tunecore.py) and the control logic goes
through the kit's OpenROAD flow. The rest of the macro is not drawn, and its
area is an estimate of the devices' own footprint from doc/macro_area.py
(``python3 doc/macro_area.py --flow-core 16903``, run on this tree). The
script walks rct_ana down to every MIM capacitor, rppd resistor, MOS device
and kit standard cell, and places each on its layout pitch without routing.
A standard cell takes its size from the kit's LEF (sg13g2_stdcell), and a
device of a model with no footprint stops the script. The slave's bank
switches can sit under the MIM capacitors, so the MOS column of the slave is
an upper bound. Most of the slave's MOS column (79,256 um2) is the banks'
transmission gates.

The area of each part is listed below.

=============================================== ========== ===========================================
Part                                              Area um2 Source
=============================================== ========== ===========================================
master core, rct_tunecore (111.1 x 131.1 um)        14,566 drawn
control logic, flow core (131.5 x 128.5 um)         16,903 flow bench, 30 % utilisation
slave banks, op-amps and resistors                 231,775 device estimate (MIM 145,888, MOS 79,256)
bias and VCM                                        11,689 device estimate
master reference                                     6,822 device estimate
delayed clock, rct_clkd                                941 device estimate (kit cells 49)
comparator                                             136 device estimate (kit cells 78)
drivers and gates of the upper levels                  699 device estimate, kit cells of rct_ana, rct_tune and rct_master
whole macro, without routing                       283,530 script's device total (252,061) and the drawn parts
=============================================== ========== ===========================================

6. Cutoff before and after calibration
======================================

Before the first result CODE holds 32. The edge of the slave alone at code
32 at the four corners is the model bench's figure (edge_code32_mhz, the
model's slave deck) from the CI run of section 4, and is listed below
beside the calibrated edge from the calib bench of the same run. Over the
four corners the edge at code 32 spans 0.844 to 1.241 MHz (-16 % to +24 %),
and calibration brings it to 0.990 to 1.015 MHz.

The fast_cold row and the mismatch samples at code 32 come from ``make
spread-code32`` on commit d1dbd05, on the earlier biquad counts, and were
not rerun. Those samples are other mismatch draws than the CI run's, whose
words differ although the master is the same, so the two columns of a
sample do not belong to one draw. In that run sample 4's slave deck at code
32 needed ngspice's transient fallback, which the deck counts as a failure,
so it has no figure there. The calibration at fast_cold was not rerun on
this design (1.0066 MHz on the design before the transmission gates, rctune
crossing runs, section 4).

================== ===================== ======================
Corner or sample   Edge at code 32, MHz  Calibrated edge, MHz
================== ===================== ======================
tt                 1.0277                1.0018
slow_cold          0.8606                0.9898
slow_hot           0.8439                1.0150
fast_hot           1.2409                0.9947
fast_cold          1.2686                not rerun
tt sample 1        1.0268                1.0278
tt sample 2        1.0260                0.9898
tt sample 3        1.0226                1.0002
tt sample 4        no figure             1.0130
tt sample 5        1.0273                0.9897
================== ===================== ======================

7. Noise
========

The input-referred noise from 10 kHz to 1 MHz is an estimate from .noise at
the latched word with the master powered down, because ngspice has no
periodic noise analysis and its devices are silent in transient. The calib
bench gives 71.2 to 82.4 uVrms over the corners (82.4 at slow_hot, against
150, the CI run of section 4). The noise budget run (rctune noise budget,
section 1), made on the design before the transmission gates and the
present biquad counts and not rerun, splits the slow_hot figure of that
design by source at word 19: the slave's resistors gave 90 % of the noise
power and R3 of biquad B alone 66 %. The model's estimate from the
resistors alone, with ideal op-amps, is given below beside the calib
bench's total, both from the CI run of section 4.

========== ========== ================== ===================== ================
Corner     Code       Model, resistors   B.R3 share (model)    calib .noise
========== ========== ================== ===================== ================
tt         34         63.13 uVrms        68.8 %                73.13 uVrms
slow_cold  22         61.37 uVrms        69.5 %                71.19 uVrms
slow_hot   19         70.51 uVrms        67.3 %                82.41 uVrms
fast_hot   51         66.36 uVrms        69.2 %                77.79 uVrms
========== ========== ================== ===================== ================

8. Duty cycle of CLK
====================

The integration window is CLK's low time, so a duty-cycle error moves the
tuned capacitance. Both figures below are given per 1 % of CLK duty above
50 %, where CLK's high time is longer and the window shorter, so the word
falls and the edge rises. The model bench shifts the window by 1 % of the
period each way and prints the unquantized word's shift
(duty_word_lsb_per_pct) and the slave's edge change (duty_edge_pct_per_pct).
The figures are from the model bench runs of the CI run of section 4.

The sensitivity at each corner is listed below.

========== =================== ======================
Corner     Word per 1 % duty   Edge per 1 % duty
========== =================== ======================
tt         -1.78 LSB           +2.23 %
slow_cold  -1.51 LSB           +2.20 %
slow_hot   -1.46 LSB           +2.24 %
fast_hot   -2.18 LSB           +2.28 %
========== =================== ======================

With the tuning error at 3.1 % against 4 %, a duty error of 0.4 % takes the
margin, so CLK must come from a divider.

9. Tuning model
===============

The model (model/) computes the master's four phase words from its charge
balance, the final word with the logic's rounding, and the slave's edge at
that word. Its parameters come from block simulations at each corner in the
model bench: the core's charge time with SW1 low and high at code 0, the six
single bits, the fifteen pairs and code 63, from which the table of 64 codes
follows (capacitance per code, node parasitic, bank B's fixed part, plate
lag and so the series switches' Ron C), the mirror currents and the leakage
off VINT with VINT held at VCOMP, the comparator's offset and aperture on
the real ramp, the whole master's charge time at word 0 (the comparator's
load on VINT and the charge start), and the slave's response at every word
that the model reaches. The transistors' word that the model is held to
comes from a calibration of the master through the logic. The tuning error
is the worst edge error over a sweep of the comparator's offset by +-40 mV
and of parasitic capacitance on VINT and on bank B's net, each up to 10 % of
bank B at the calibrated word (14,553 points). The parameters at each
corner are listed below, from the model bench runs of the clean-clone CI
run of section 4.

============================ =========== =========== =========== ===========
Parameter                             tt   slow_cold    slow_hot    fast_hot
============================ =========== =========== =========== ===========
bank A per code, fF                12.51       13.41       13.43       11.59
bank B per code, fF                11.42       12.31       12.34       10.77
bank B fixed part, fF              613.7       655.6       658.0       586.2
node parasitic on VINT, fF         393.4       395.1       398.3       392.0
mirror legs I3 / I1              1.00008     1.00000     0.99999     1.00000
net I3 / I1 with leakage          1.0012      1.0000      1.0015      1.0871
leakage, SW1 low, nA                1.38        0.05        1.42      110.05
leakage, SW1 high, nA               1.47        0.13        1.42      109.83
series switch Ron C, ns            0.198       1.749       0.663       0.074
comparator offset, mV             -0.030      +0.119      +0.133      -1.166
comparator aperture, ns           -0.005      +0.061      +0.001      +0.130
window with start delay, ns       498.15      497.96      498.24      498.45
sweep codes                     32 to 35    20 to 22    18 to 21    48 to 51
tuning error, %                     2.77        2.01        3.10        2.70
============================ =========== =========== =========== ===========

Bank B's increment per code, taken with SW1 high less bank A's, is 9 % below
bank A's at every corner. In phases 3 and 4 a bank B unit switches in beside
bank A units that are already on VINT, so the coupling between their plates
adds nothing, which would give a difference of this kind; it was not
separated from other causes.

The series switches' Ron C at slow_cold (1.749 ns) is above the 1 ns that
the architecture sets for them, and this stays open (design review, case
R4). The model carries the measured value, so its words still match the
transistors there.

The mirror deck holds VINT at VCOMP through about 1 kohm of rppd from a
source that one operating-point trim sets. With the mirror on it takes the
net current into VINT with SW1 low (I1) and high (I1 + I3), and with the
reference powered down the leakage that leaves VINT through the off
minimum-length switches, with SW1 low and high. The model carries that
leakage as its own term, and the legs' own ratio as the mirror ratio, which
is 1.00000 within 0.00008 at every corner. The row net I3 / I1 with leakage
is the ratio that an earlier model took as the mirror's. At fast_hot the
leakage is 110.05 nA with SW1 low and 109.83 nA with SW1 high (the CI run of
section 4), so the part that depends on SW1, which the four phases do not
cancel, is 0.22 nA, 0.017 % of I1. The series switches' Ron C and this
leakage trade through the switches' length. The core was not redrawn, so
the Ron C stays open and the leakage stays below 0.1 % of I1.

The study of design changes that are not built (``python3 -m model.whatif``)
is described in the design notes.

10. Control logic
=================

rct_ctrl goes through the kit's stock OpenROAD flow (flow/) at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 %
on-chip-variation derate on cell and net delays, each corner timed alone on
the routed database. It has 352 cells after synthesis (52 registers) and is
routed without violations. The flow's ``make lvs`` fails as installed and is
not run, and the flow's DRC is not run.

11. Figures
===========

The figures are drawn by committed scripts from the calib runs of section 4
(``make plots CALIB_RUN=...`` on the run's calib folder):
doc/response_corners.png shows the calibrated response at every corner
against the ideal (doc/plot_corners.py), doc/calibration_tt.png the SAR
words, SW1, SW2, CMP and DONE at tt (doc/plot_calibration.py), and
doc/response_tt.png the response at tt alone (doc/plot_response.py).
doc/layout_tunecore.png shows the drawn core (doc/plot_layout.py).

12. Linearity and input common mode
===================================

Every slave and Miller bank unit is switched by a transmission gate, so a
unit's series resistance stays low over the whole signal swing. The headroom
bench (``signoff sim signoff/review/rctune.toml headroom``, run on commit
d1dbd05) sweeps one gate's channel from 0 V to VDDA and gives the worst
Ron C of a unit listed below. At fast_hot_lowv the bench's own operating
point failed, and a DC deck of the gate alone there gave 4.2 kohm at worst
(0.04 ns).

============ ================== ==================
Corner       Worst Ron C, ns    At level, V
============ ================== ==================
tt           0.058              0.66
slow_cold    0.892              0.55
slow_hot     0.195              0.56
fast_hot     0.020              0.82
fast_cold    0.023              0.77
slow_lowrc   0.161              0.56
fast_highrc  0.028              0.77
============ ================== ==================

The linearity bench finds the word whose edge lies nearest 1.0 MHz by .ac
and then applies two tones at 0.8 and 0.9 MHz, 0.25 V peak-to-peak
differential each at the output, through 100 ohm per side with the calib
bench's output load. IM3 is the larger third-order product against the mean
tone. THD is taken over harmonics 2 to 5 of one tone at 333 kHz, 0.5 V
peak-to-peak differential at the output. The figures of the CI run of
section 4 are listed below.

========== ====== ========= ============ ==========
Corner     Word   Edge MHz  IM3, dBc     THD, dB
========== ====== ========= ============ ==========
tt         34     1.0010    -82.60       -80.74
slow_cold  21     1.0040    -77.40       -78.89
slow_hot   20     0.9988    -71.56       -72.03
fast_hot   50     1.0046    -82.73       -82.41
========== ====== ========= ============ ==========

With the NMOS switches alone the same bench gave -58.2 dBc and -54.5 dB at
slow_cold (word 20).

The driving stage's common mode may lie within VCM +-50 mV. Op-amp A's input
pair sits in an isolated p-well on its tail node, so its tail keeps its
headroom when the driver's common mode is low. ``make cm-window`` runs the
linearity bench at slow_cold with the source's common mode moved, and runs
at slow_hot were made by hand with the same bench (all on commit d1dbd05,
on the earlier biquad counts). The tail's margin is its drain-source
voltage above saturation. On the present counts the run at slow_hot with
the offset at -50 mV, by hand, gave a tail margin of -6.19 mV, an edge of
0.9988 MHz and IM3 of -71.56 dBc (rctune design notes, section 18). Biquad
A's R1 and R2, which set op-amp A's input common mode, are the same in both
designs.

========== ========== ============== ========= ============ ==========
Corner     Offset mV  Tail A, mV     Edge MHz  IM3, dBc     THD, dB
========== ========== ============== ========= ============ ==========
slow_cold  -50        11.3           1.0045    -77.81       -77.88
slow_cold  0          50.3           1.0046    -76.75       -79.17
slow_cold  +50        89.3           1.0046    -77.70       -78.42
slow_hot   -50        -6.2           0.9982    -70.31       -72.33
slow_hot   +50        71.5           0.9982    -70.24       -72.04
========== ========== ============== ========= ============ ==========

At slow_hot the tail leaves saturation about 42 mV below VCM, while the edge
and the distortion do not move. That is on the pending list.

A second draw of mismatch samples (seed 7, not CI's) was run on commit
d1dbd05. The comparator deck at tt (``make mismatch-comparator``, 30
samples) measured 24 of them with a mean offset of -3.0 mV and a standard
deviation of 12.9 mV, so the mean less three deviations is -41.6 mV, just
outside the +-40 mV of the model's sweep (design notes, section 15). The
whole calibration at slow_cold (``make mismatch-calib``, 10 samples) gave
the edges listed below. Sample 8 has no figure, because its .ac operating
point needed ngspice's transient fallback, which calib_post counts as a
failure.

========== ================ ===== =========
Sample     Words m1 to m4   Code  Edge MHz
========== ================ ===== =========
corner     24, 24, 23, 23   22    0.9904
1          20, 26, 18, 24   19    1.0372
2          27, 23, 25, 21   21    1.0058
3          27, 23, 25, 21   21    0.9998
4          28, 20, 26, 18   20    1.0193
5          25, 24, 24, 23   23    0.9722
6          23, 21, 21, 19   18    1.0559
7          26, 25, 24, 23   22    0.9887
8          no figure        22    no figure
9          26, 27, 24, 25   23    0.9781
10         23, 27, 22, 26   23    0.9742
========== ================ ===== =========

Over the nine samples with a figure the edge has a mean of 1.0034 MHz and a
standard deviation of 2.9 %, so three deviations reach 0.916 and
1.091 MHz. Sample 6 lies outside the 5 % of the edge row (1.0559 MHz). Its
four words are all one to four codes below the corner's, so the master, not
the comparator's offset, moved its word, and the cause was not separated.
This is on the pending list.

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
the clean-clone CI run of commit 5299c11, which met every row below. The
core DNL is the figure of the core bench that signoff/rct_tunecore.toml
runs on the extracted core. In that run all four planted faults were
caught: miller_no_rz, truncate_round, layout_bit_swap and the select fault
(select_msb_swap), which the banks bench catches at every corner now that
its charge window is 1 us (design notes, section 12).

================================== ===== ================ =========== ============ =========== =====================
Row                                Bench Limit            Worst       Where        Margin      Source
================================== ===== ================ =========== ============ =========== =====================
ripple-band edge, every corner     calib 0.95 to 1.05 MHz 0.969 MHz   slow_cold    0.019 MHz   extracted core
ripple-band edge, typical          calib 0.95 to 1.05 MHz 0.999 MHz   tt           0.049 MHz   extracted core
ripple-band edge, mismatch samples calib 0.95 to 1.05 MHz 1.025 MHz   tt sample 3  0.025 MHz   extracted core, see the note below
attenuation at 4 MHz               calib 40 dB min        55.56 dB    slow_hot     15.56 dB    extracted core
input-referred noise               calib 150 uVrms max    89.13 uVrms slow_hot     60.87 uVrms extracted core
DONE after reset release           calib 30 us max        27.95 us    tt           2.05 us     extracted core
filter power                       calib 3.2 mW max       2.53 mW     tt only      0.67 mW     extracted core
op-amp A unity-gain frequency      loop  40 MHz min       63.70 MHz   slow_hot     23.70 MHz   schematic
op-amp B unity-gain frequency      loop  40 MHz min       58.66 MHz   slow_hot     18.66 MHz   schematic
op-amp A phase margin              loop  55 deg min       66.10 deg   fast_hot     11.10 deg   schematic
op-amp B phase margin              loop  55 deg min       85.22 deg   tt           30.22 deg   schematic
CMFB A phase margin                loop  45 deg min       57.27 deg   fast_hot     12.27 deg   schematic
CMFB B phase margin                loop  45 deg min       57.08 deg   fast_hot     12.08 deg   schematic
reference loop phase margin        iref  45 deg min       68.94 deg   fast_hot     23.94 deg   schematic
reference start-up                 iref  2.0 us max       1.57 us     slow_hot     0.43 us     schematic
bias start-up                      bias  10 us max        2.00 us     tt           8.00 us     schematic
core DNL (rct_tunecore)            core  0.25 LSB max     0.077 LSB   fast_hot     0.173 LSB   extracted core
tuning error, model sweep          model 4 % max          3.10 %      slow_cold    0.90 %      model
model against transistors          model 2 % max          0.00 %      every corner 2.00 %      model, extracted core
logic bench failures               rtl   0 max            0                        0           RTL
unknown outputs after reset        rtl   0 max            0                        0           RTL
setup slack, slow corner           flow  0 ns min         3.81 ns                  3.81 ns     flow
setup slack, fast corner           flow  0 ns min         4.38 ns                  4.38 ns     flow
hold slack, slow corner            flow  0 ns min         0.381 ns                 0.381 ns    flow
hold slack, fast corner            flow  0 ns min         0.133 ns                 0.133 ns    flow
route violations                   flow  0 max            0                        0           flow
derate in the flow's timing        flow  5 % min          5 %                      0           flow
edge within 3 % (stretch)          calib 0.97 to 1.03 MHz 0.969 MHz   slow_cold    -0.001 MHz  extracted core
master off-current (stretch)       calib 1 uA max         0.69 uA     fast_hot     0.31 uA     extracted core
================================== ===== ================ =========== ============ =========== =====================

The mismatch samples overstate the slave's capacitor mismatch. The units of
a slave bank are m= copies of one instance, so every unit of one bit shares
one mismatch draw where a drawn bank would have independent units. Separate
instances (about 15,600 units) were not tried, because of the calib bench's
run time.

The stretch row for a 3 % edge is missed at slow_cold by 1 kHz; it gates
nothing. The filter power row holds at tt only; at fast_hot the filter draws
4.10 mW.

The master's words and the latched code at each corner are given below, with
the model's prediction beside them.

========== ================ ===== ========= ================ ====== =========
Corner     Words m1 to m4   Code  Edge MHz  Model words      Model  Model MHz
========== ================ ===== ========= ================ ====== =========
tt         34, 34, 34, 34   34    0.9991    34, 34, 34, 34   34     0.9991
slow_cold  24, 24, 23, 23   22    0.9690    24, 24, 23, 23   22     0.9690
slow_hot   23, 23, 21, 21   19    1.0092    23, 23, 21, 21   19     1.0092
fast_hot   42, 41, 46, 46   51    0.9948    42, 41, 46, 46   51     0.9948
========== ================ ===== ========= ================ ====== =========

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
an upper bound.

The area of each part is listed below.

=============================================== ========== ===========================================
Part                                              Area um2 Source
=============================================== ========== ===========================================
master core, rct_tunecore (111.1 x 131.1 um)        14,566 drawn
control logic, flow core (131.5 x 128.5 um)         16,903 flow bench, 30 % utilisation
slave banks, op-amps and resistors                 207,987 device estimate (MIM 155,828, MOS 47,175)
bias and VCM                                        11,689 device estimate
master reference                                     6,822 device estimate
delayed clock, rct_clkd                                941 device estimate (kit cells 49)
comparator                                             136 device estimate (kit cells 78)
drivers and gates of the upper levels                  633 device estimate, kit cells of rct_ana, rct_tune and rct_master
whole macro, without routing                       259,676 script's device total (228,207) and the drawn parts
=============================================== ========== ===========================================

6. Cutoff before and after calibration
======================================

Before the first result CODE holds 32. The edge of the slave alone at code
32 (``make spread-code32``, the model bench's slave deck) is listed below
beside the calibrated edge from the calib bench of section 4 (fast_cold from
the review run in rctune crossing runs, section 4). Over the four
corners the edge at code 32 spans 0.836 to 1.245 MHz (-16 % to +25 %), and
calibration brings it to 0.969 to 1.009 MHz.

================== ===================== ======================
Corner or sample   Edge at code 32, MHz  Calibrated edge, MHz
================== ===================== ======================
tt                 1.0256                0.9991
slow_cold          0.8375                0.9690
slow_hot           0.8356                1.0092
fast_hot           1.2450                0.9948
fast_cold          1.2723                1.0066
tt sample 1        1.0242                0.9872
tt sample 2        1.0214                0.9990
tt sample 3        1.0264                1.0110
tt sample 4        no figure             1.0080
tt sample 5        1.0268                1.0252
================== ===================== ======================

In sample 4 the slave deck's operating point at code 32 needs ngspice's
transient fallback, which the deck counts as a failure, so that sample has
no figure at code 32. The same deck with a 10 Gohm node shunt in place of
1 Tohm converged in all five samples (1.0241 MHz in sample 4) and moved the
other samples by up to 0.03 %; the deck keeps 1 Tohm, as the calib bench's
.ac does.

7. Noise
========

The input-referred noise from 10 kHz to 1 MHz is an estimate from .noise at
the latched word with the master powered down, because ngspice has no
periodic noise analysis and its devices are silent in transient. The calib
bench gives 77.8 to 89.1 uVrms over the corners (89.1 at slow_hot, against
150). The noise budget run (rctune noise budget, section 1) splits the
slow_hot figure by source at word 19: the slave's resistors give 90 % of the
noise power and R3 of biquad B alone 66 %. The model's estimate from the
resistors alone, with ideal op-amps, is given below beside the calib bench's
total. At slow_hot it reads 8 % below the resistors' part on transistors
(84.8 uVrms in the noise budget run).

========== ========== ================== ===================== ================
Corner     Code       Model, resistors   B.R3 share (model)    calib .noise
========== ========== ================== ===================== ================
tt         34         69.61 uVrms        71.4 %                78.74 uVrms
slow_cold  22         68.25 uVrms        72.4 %                77.81 uVrms
slow_hot   19         77.91 uVrms        70.2 %                89.13 uVrms
fast_hot   51         72.85 uVrms        71.5 %                82.97 uVrms
========== ========== ================== ===================== ================

8. Duty cycle of CLK
====================

The integration window is CLK's low time, so a duty-cycle error moves the
tuned capacitance. Both figures below are given per 1 % of CLK duty above
50 %, where CLK's high time is longer and the window shorter, so the word
falls and the edge rises. The model bench shifts the window by 1 % of the
period each way and prints the unquantized word's shift
(duty_word_lsb_per_pct) and the slave's edge change (duty_edge_pct_per_pct).
The figures are from the model bench runs of section 4. Those runs printed
the word's shift per 1 % of longer window, and it is given here with its
sign reversed.

The sensitivity at each corner is listed below.

========== =================== ======================
Corner     Word per 1 % duty   Edge per 1 % duty
========== =================== ======================
tt         -1.78 LSB           +2.28 %
slow_cold  -1.50 LSB           +2.30 %
slow_hot   -1.47 LSB           +2.32 %
fast_hot   -2.18 LSB           +2.29 %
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
bank A per code, fF                12.57       13.45       13.47       11.62
bank B per code, fF                11.45       12.33       12.35       10.79
bank B fixed part, fF              617.5       658.8       659.6       589.8
node parasitic on VINT, fF         396.3       397.5       399.5       394.9
mirror legs I3 / I1              0.99999     1.00000     0.99999     1.00000
net I3 / I1 with leakage          1.0011      1.0000      1.0015      1.0871
leakage, SW1 low, nA                1.38        0.05        1.42      110.05
leakage, SW1 high, nA               1.47        0.13        1.42      109.83
series switch Ron C, ns            0.198       1.743       0.663       0.074
comparator offset, mV             -0.030      +0.119      +0.133      -1.166
comparator aperture, ns           -0.005      +0.061      +0.001      +0.130
window with start delay, ns       499.38      499.07      498.93      499.98
sweep codes                     32 to 35    20 to 22    18 to 21    48 to 51
tuning error, %                     2.56        3.10        2.57        2.75
============================ =========== =========== =========== ===========

Bank B's increment per code, taken with SW1 high less bank A's, is 9 % below
bank A's at every corner. In phases 3 and 4 a bank B unit switches in beside
bank A units that are already on VINT, so the coupling between their plates
adds nothing, which would give a difference of this kind; it was not
separated from other causes.

The series switches' Ron C at slow_cold (1.743 ns) is above the 1 ns that
the architecture sets for them, and this stays open (design review, case
R4). The model carries the measured value, so its words still match the
transistors there.

The mirror deck holds VINT at VCOMP. With the mirror on it takes the net
current into VINT with SW1 low (I1) and high (I1 + I3), and with the
reference powered down it takes the leakage that leaves VINT through the off
minimum-length switches, with SW1 low and high. The model carries that
leakage as its own term, and the legs' own ratio as the mirror ratio, which
is 1.00000 within 0.00001 at every corner. The row net I3 / I1 with leakage is the ratio
that an earlier model took as the mirror's (1.068 at fast_hot). Until this
release the deck left bank B's bit 5 units floating with SW1 low, where the
master's select logic grounds them, and then read 98.6 nA with SW1 low
against 110.2 nA with SW1 high at fast_hot. With the units grounded the two
are 110.05 and 109.83 nA (the CI run of section 4), so the part that depends on SW1, which the four phases do
not cancel, is 0.22 nA.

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

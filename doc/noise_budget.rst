.. ---------------------------------------------------------------------------
.. noise_budget.rst  slave input-referred noise by source
.. ---------------------------------------------------------------------------

=====================
rctune noise budget
=====================

1. Noise at the worst corner
============================

The slave's input-referred noise from 10 kHz to 1 MHz comes almost entirely
from the resistors of the two biquads, and R3 of biquad B alone gives two
thirds of the noise power. The worst corner is slow_hot, where the master
settles on word 18. There the total is 93.72 uVrms against the
specification's limit of 150 uVrms, a margin of 56.3 uVrms or 38 % of the
limit, where 10 % is required.

The subtotals at slow_hot and word 18 are listed below. Each share is a share
of the integrated noise power, so the shares add up to 100 %, and each uVrms
figure is the noise that the group would give alone.

================================  =====  =======
Source                            uVrms  Share %
================================  =====  =======
slave resistors, biquads A and B  89.25    90.67
op-amp A                          20.05     4.58
op-amp B                          20.27     4.68
slave bank switches                1.01     0.01
bias cell, drivers and master      0.00     0.00
bench source, load and others      2.31     0.06
sum of the groups                 93.72   100.00
total (inoise_total)              93.72   100.00
================================  =====  =======

The noise budget in rctune: architecture and budgets (section 5.2) allows
about 80 uVrms for the resistors and 110 uVrms in all at slow_hot. The
resistors give 89.3 uVrms, and the two op-amps together 28.5 uVrms, well
inside what the budget leaves for them.

2. Noise by device group
========================

The table below splits the same run by biquad resistor, by op-amp device
group and by the blocks around the slave. Device names are those of the
rct_opamp schematic and of rct_filter.spice.

============================================================  =====  =======
Source                                                        uVrms  Share %
============================================================  =====  =======
biquad A R1                                                   14.69     2.46
biquad A R2                                                    7.53     0.65
biquad A R3                                                   39.69    17.94
biquad A bank switches and MIM series resistance               0.59     0.00
op-amp A, input pair (XMIP, XMIN)                             10.54     1.27
op-amp A, input cascodes (XMKP, XMKN)                          4.47     0.23
op-amp A, first-stage loads (XMLP, XMLN, XMFP, XMFN)          16.43     3.07
op-amp A, tail (XMT)                                           0.00     0.00
op-amp A, second stage (XMOP, XMON, XMSP, XMSN, XMRP, XMRN)    0.79     0.01
op-amp A, Miller banks and nulling resistors (XRZ, XMW, XCC)   0.07     0.00
op-amp A, CMFB (XRS, XCS, XMCT, XMC1, XMC2, XMD1, XMD2)        0.01     0.00
op-amp A, own bias (XMB1 to XMB4)                              0.00     0.00
op-amp A, common-mode start-up (XMU)                           0.03     0.00
biquad B R1                                                    7.18     0.59
biquad B R2                                                    7.19     0.59
biquad B R3                                                   77.55    68.46
biquad B bank switches and MIM series resistance               0.82     0.01
op-amp B, input pair (XMIP, XMIN)                             11.72     1.56
op-amp B, input cascodes (XMKP, XMKN)                          4.82     0.26
op-amp B, first-stage loads (XMLP, XMLN, XMFP, XMFN)          15.79     2.84
op-amp B, tail (XMT)                                           0.00     0.00
op-amp B, second stage (XMOP, XMON, XMSP, XMSN, XMRP, XMRN)    0.92     0.01
op-amp B, Miller banks and nulling resistors (XRZ, XMW, XCC)   0.10     0.00
op-amp B, CMFB (XRS, XCS, XMCT, XMC1, XMC2, XMD1, XMD2)        0.02     0.00
op-amp B, own bias (XMB1 to XMB4)                              0.00     0.00
op-amp B, common-mode start-up (XMU)                           0.04     0.00
bias cell, VCM divider (XRDT, XRDB)                            0.00     0.00
bias cell, constant-gm core and start-up                       0.00     0.00
slave word drivers and readout buffers                         0.00     0.00
master and CLKD delay, powered down                            0.00     0.00
source resistance, 100 ohm per side (bench)                    2.31     0.06
output load, 1 pF and 100 kohm (bench)                         0.02     0.00
other bench devices (clock input, lone unit)                   0.00     0.00
sum of the groups                                             93.72   100.00
total (inoise_total)                                          93.72   100.00
============================================================  =====  =======

In each op-amp the first-stage loads give more noise than the input pair.
The tail, the op-amp's own bias, the CMFB and the bias cell drive both sides
of the circuit alike, so they reach the differential output only through
mismatch, which a schematic run without mismatch samples does not contain.
Their entries therefore read zero or nearly zero here and say nothing about
the noise that mismatch lets through.

3. Testbench
============

The testbench noise_budget (benches/noise_budget.sp) contains the whole
macro as the calib bench leaves it for its .noise: the slave word on static
levels at the logic outputs, DONE and PD high, and VDDT off. It uses the same
source, load, output (OUTP against OUTN), input source (vinp), band and
points (50 a decade from 10 kHz to 1 MHz), and it reads the same
inoise_total. ngspice's per-generator summary adds the integrated
input-referred noise of every generator, and benches/noise_budget.py sorts
the generators into the groups above and fails unless the groups add up to
inoise_total within 0.1 %.

Note that ngspice-45 stores each OSDI device's output-referred total in the
same place as the input-referred figure of that device's first generator
(body thermal noise of rppd, drain-current noise of the PSP devices). The
script takes the output total back out of that figure, and the exact sum
against inoise_total confirms the correction.

Every one of the 46 slave resistor units shows body thermal noise. A lone
unit in the same run, loaded by a noiseless resistor, gives 1.0001 times
sqrt(4kTR) at 1 MHz, and the flicker noise of the slave's rppd units is
below 0.01 % of the total.

The word is a parameter of the deck (word, 17 by default, 18 in ``make noise-budget``) and can be set
with ``--at word=N``. The deck prints the word read back from the slave's
lines only where it equals the parameter. The totals at the four CI corners,
each at the word that the master chose there, are compared below with the
calib figures of the CI run on a clean clone (extracted core).

=========  ====  ============  ============  ==========
Corner     Word  noise_budget  calib         Difference
=========  ====  ============  ============  ==========
tt         29    74.550        74.5501       under 0.001 %
slow_cold  18    74.857        74.8572       under 0.001 %
slow_hot   18    93.723        93.7228       under 0.001 %
fast_hot   46    79.263        79.2634       under 0.001 %
=========  ====  ============  ============  ==========

4. Runs
=======

The tables of sections 1 and 2 come from ``make noise-budget`` on 2026-12-22
(UTC), which runs the following command from the project's root at slow_hot
and word 18, and prints both tables:

::

    signoff sim signoff/review/rctune.toml noise_budget --corner slow_hot --at word=18 -j 1 --out build/review/noise_budget

The comparison at the other corners used the same command with
``--corner tt --at word=29``, ``--corner slow_cold --at word=18`` and
``--corner fast_hot --at word=46``. The slave is simulated from schematics:
the xschem netlists of rct_bias, rct_opamp and rct_fbank with the hand-written
rct_filter.spice and rct_ana.spice. The powered-down master is
rct_master.spice with the netlists of rct_iref and rct_comp and the
extracted rct_tunecore (capacitance only).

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
settles on word 17. There the total is 90.96 uVrms against the
specification's limit of 150 uVrms, a margin of 59.0 uVrms or 39 % of the
limit, where 10 % is required.

The subtotals at slow_hot and word 17 are listed below. Each share is a share
of the integrated noise power, so the shares add up to 100 %, and each uVrms
figure is the noise that the group would give alone.

================================  =====  =======
Source                            uVrms  Share %
================================  =====  =======
slave resistors, biquads A and B  86.54    90.52
op-amp A                          19.90     4.79
op-amp B                          19.54     4.61
slave bank switches                0.96     0.01
bias cell, drivers and master      0.00     0.00
bench source, load and others      2.31     0.06
sum of the groups                 90.96   100.00
total (inoise_total)              90.96   100.00
================================  =====  =======

The noise budget in rctune: architecture and budgets (section 5.2) allows
about 80 uVrms for the resistors and 110 uVrms in all at slow_hot. The
resistors give 86.5 uVrms, and the two op-amps together 27.9 uVrms, well
inside what the budget leaves for them.

2. Noise by device group
========================

The table below splits the same run by biquad resistor, by op-amp device
group and by the blocks around the slave. Device names are those of the
rct_opamp schematic and of rct_filter.spice.

============================================================  =====  =======
Source                                                        uVrms  Share %
============================================================  =====  =======
biquad A R1                                                   14.68     2.61
biquad A R2                                                    7.53     0.68
biquad A R3                                                   39.38    18.74
biquad A bank switches and MIM series resistance               0.57     0.00
op-amp A, input pair (XMIP, XMIN)                             10.45     1.32
op-amp A, input cascodes (XMKP, XMKN)                          4.44     0.24
op-amp A, first-stage loads (XMLP, XMLN, XMFP, XMFN)          16.33     3.22
op-amp A, tail (XMT)                                           0.00     0.00
op-amp A, second stage (XMOP, XMON, XMSP, XMSN, XMRP, XMRN)    0.78     0.01
op-amp A, Miller banks and nulling resistors (XRZ, XMW, XCC)   0.06     0.00
op-amp A, CMFB (XRS, XCS, XMCT, XMC1, XMC2, XMD1, XMD2)        0.01     0.00
op-amp A, own bias (XMB1 to XMB4)                              0.00     0.00
op-amp A, common-mode start-up (XMU)                           0.03     0.00
biquad B R1                                                    7.03     0.60
biquad B R2                                                    7.04     0.60
biquad B R3                                                   74.62    67.30
biquad B bank switches and MIM series resistance               0.77     0.01
op-amp B, input pair (XMIP, XMIN)                             11.28     1.54
op-amp B, input cascodes (XMKP, XMKN)                          4.64     0.26
op-amp B, first-stage loads (XMLP, XMLN, XMFP, XMFN)          15.24     2.81
op-amp B, tail (XMT)                                           0.00     0.00
op-amp B, second stage (XMOP, XMON, XMSP, XMSN, XMRP, XMRN)    0.89     0.01
op-amp B, Miller banks and nulling resistors (XRZ, XMW, XCC)   0.09     0.00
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
sum of the groups                                             90.96   100.00
total (inoise_total)                                          90.96   100.00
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

The word is a parameter of the deck (word, 17 by default) and can be set
with ``--at word=N``. The deck prints the word read back from the slave's
lines only where it equals the parameter. The totals at the four CI corners,
each at the word that the master chose there, are compared below with the
calib figures of the last whole signoff run.

=========  ====  ============  ============  ==========
Corner     Word  noise_budget  calib         Difference
=========  ====  ============  ============  ==========
tt         31    78.1465       78.1465       0.0000 %
slow_cold  19    77.0842       77.0842       0.0000 %
slow_hot   17    90.9597       90.9597       0.0000 %
fast_hot   46    79.2636       79.2636       0.0000 %
=========  ====  ============  ============  ==========

4. Runs
=======

The tables of sections 1 and 2 come from ``make noise-budget`` on 2026-12-22
(UTC), which runs the following command from the project's root at slow_hot
and word 17, the deck's default, and prints both tables:

::

    signoff sim signoff/review/rctune.toml noise_budget --corner slow_hot -j 1 --out build/review/noise_budget

The comparison at the other corners used the same command with
``--corner tt --at word=31``, ``--corner slow_cold --at word=19`` and
``--corner fast_hot --at word=46``. Every run used the schematic netlists:
the xschem netlists of rct_bias, rct_opamp and rct_fbank with the hand-written
rct_filter.spice and rct_ana.spice for the slave, and rct_master.spice with
the netlists of rct_iref, rct_comp and rct_tunecore for the powered-down
master. The schematics carry estimated wire loads and no layout is
extracted.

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
settles on word 19. There the total is 89.13 uVrms against the
specification's limit of 150 uVrms, a margin of 60.9 uVrms or 41 % of the
limit, where 10 % is required.

The subtotals at slow_hot and word 19 are listed below. Each share is a share
of the integrated noise power, so the shares add up to 100 %, and each uVrms
figure is the noise that the group would give alone.

================================  =====  =======
Source                            uVrms  Share %
================================  =====  =======
slave resistors, biquads A and B  84.75    90.41
op-amp A                          19.81     4.94
op-amp B                          19.06     4.57
slave bank switches                0.99     0.01
bias cell, drivers and master      0.00     0.00
bench source, load and others      2.31     0.07
sum of the groups                 89.13   100.00
total (inoise_total)              89.13   100.00
================================  =====  =======

The noise budget in rctune: architecture and budgets (section 5.2) allows
about 80 uVrms for the resistors and 110 uVrms in all at slow_hot. The
resistors give 84.8 uVrms, and the two op-amps together 27.5 uVrms, well
inside what the budget leaves for them.

2. Noise by device group
========================

The table below splits the same run by biquad resistor, by op-amp device
group and by the blocks around the slave. Device names are those of the
rct_opamp schematic and of rct_filter.spice.

============================================================  =====  =======
Source                                                        uVrms  Share %
============================================================  =====  =======
biquad A R1                                                   14.68     2.71
biquad A R2                                                    7.52     0.71
biquad A R3                                                   39.16    19.31
biquad A bank switches and MIM series resistance               0.60     0.00
op-amp A, input pair (XMIP, XMIN)                             10.39     1.36
op-amp A, input cascodes (XMKP, XMKN)                          4.42     0.25
op-amp A, first-stage loads (XMLP, XMLN, XMFP, XMFN)          16.26     3.33
op-amp A, tail (XMT)                                           0.00     0.00
op-amp A, second stage (XMOP, XMON, XMSP, XMSN, XMRP, XMRN)    0.78     0.01
op-amp A, Miller banks and nulling resistors (XRZ, XMW, XCC)   0.07     0.00
op-amp A, CMFB (XRS, XCS, XMCT, XMC1, XMC2, XMD1, XMD2)        0.01     0.00
op-amp A, own bias (XMB1 to XMB4)                              0.00     0.00
op-amp A, common-mode start-up (XMU)                           0.03     0.00
biquad B R1                                                    6.93     0.60
biquad B R2                                                    6.94     0.61
biquad B R3                                                   72.67    66.47
biquad B bank switches and MIM series resistance               0.79     0.01
op-amp B, input pair (XMIP, XMIN)                             10.99     1.52
op-amp B, input cascodes (XMKP, XMKN)                          4.52     0.26
op-amp B, first-stage loads (XMLP, XMLN, XMFP, XMFN)          14.87     2.78
op-amp B, tail (XMT)                                           0.00     0.00
op-amp B, second stage (XMOP, XMON, XMSP, XMSN, XMRP, XMRN)    0.87     0.01
op-amp B, Miller banks and nulling resistors (XRZ, XMW, XCC)   0.09     0.00
op-amp B, CMFB (XRS, XCS, XMCT, XMC1, XMC2, XMD1, XMD2)        0.02     0.00
op-amp B, own bias (XMB1 to XMB4)                              0.00     0.00
op-amp B, common-mode start-up (XMU)                           0.04     0.00
bias cell, VCM divider (XRDT, XRDB)                            0.00     0.00
bias cell, constant-gm core and start-up                       0.00     0.00
slave word drivers and readout buffers                         0.00     0.00
master and CLKD delay, powered down                            0.00     0.00
source resistance, 100 ohm per side (bench)                    2.31     0.07
output load, 1 pF and 100 kohm (bench)                         0.02     0.00
other bench devices (clock input, lone unit)                   0.00     0.00
sum of the groups                                             89.13   100.00
total (inoise_total)                                          89.13   100.00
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

The word is a parameter of the deck (word, 17 by default, 19 in ``make noise-budget``) and can be set
with ``--at word=N``. The deck prints the word read back from the slave's
lines only where it equals the parameter. At slow_hot and word 19 it gives
89.13 uVrms, as the calib bench did there (89.132 uVrms, rctune datasheet,
section 4). Before R2 and the slave's fixed part were changed, the
totals at the four CI corners matched the calib figures of that design
within 0.001 %, each at the word that the master chose there.

4. Runs
=======

The tables of sections 1 and 2 come from ``make noise-budget`` on 2026-12-23
(UTC), which runs the following command from the project's root at slow_hot
and word 19, and prints both tables:

::

    signoff sim signoff/review/rctune.toml noise_budget --corner slow_hot --at word=19 -j 1 --out build/review/noise_budget

The comparison at the other corners, on the earlier design, used the same
command with ``--corner tt --at word=29``, ``--corner slow_cold --at
word=18`` and ``--corner fast_hot --at word=46``. The slave is simulated from schematics:
the xschem netlists of rct_bias, rct_opamp and rct_fbank with the SPICE
netlists rct_filter.spice and rct_ana.spice. The powered-down master is
rct_master.spice with the netlists of rct_iref and rct_comp and the
extracted rct_tunecore (capacitance only).

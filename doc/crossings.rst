.. ---------------------------------------------------------------------------
.. crossings.rst  block benches at the crossing corners
.. ---------------------------------------------------------------------------

======================
rctune crossing runs
======================

1. Crossing corners
===================

The specification's corners pair slow transistors at 1.08 V with high-RC
(wcs) passives and fast transistors at 1.32 V with low-RC (bcs) passives. The
crossing corners below break these pairs, and each block's shortest bench is
run at them outside CI from the review configuration. The lowest RC is at fast_cold (bcs passives at -20 C). The
fifth crossing, slow_cold, is a CI corner, and its block figures come from
the CI run.

=============  =======  ======  ======  ========
Corner         Process  VDD     Temp    Passives
=============  =======  ======  ======  ========
fast_hot_lowv  ff       1.08 V  85 C    bcs
fast_cold      ff       1.32 V  -20 C   bcs
slow_lowrc     ss       1.08 V  85 C    bcs
fast_highrc    ff       1.32 V  -20 C   wcs
=============  =======  ======  ======  ========

2. Block benches
================

The op-amps (bench loop), the master reference (iref) and the bias cell
(bias) meet every row of the specification at fast_cold, slow_lowrc and
fast_highrc. The reference and the bias cell meet theirs at fast_hot_lowv as
well. The lowest common-mode margin is that of op-amp A at slow_lowrc,
49.0 deg against the limit of 45 deg, where the CI corners give 57.0 deg or
more.

The loop bench fails at fast_hot_lowv. Its first operating point (word 0,
op-amp A) fails Newton, gmin stepping and source stepping from the bench's
mid-rail guesses, so that analysis is lost and every loop row reads "not
measured". The op-amps do not seem to be the cause. A second operating point
taken from where the failed one stopped converges by gmin stepping, with
both op-amps' outputs at 0.544 V (VDD/2 is 0.540 V), and the remaining
analyses of the same run converge. A copy of the run's deck with two ``op``
commands ahead of its loop, run by hand with ngspice, gave the figures below.
This hand run is not part of the table or of any configuration.

=========================  ==========  ============
Figure                     Hand run    Limit
=========================  ==========  ============
ugf_a_mhz                  88.60       40 MHz min
pm_a_deg                   65.42       55 deg min
ugf_b_mhz                  80.46       40 MHz min
pm_b_deg                   84.78       55 deg min
pm_cm_a_deg                55.85       45 deg min
pm_cm_b_deg                56.09       45 deg min
=========================  ==========  ============

The table below lists every figure that each run printed, with the
specification's limit and signoff's verdict where a row exists. Repeated
measures inside a bench are given as their range.

.. begin crossing table

=====  =============  ===============  ===================================  ==========  =========================================================================================================================
Bench  Corner         Figure           Value                                Limit       Status
=====  =============  ===============  ===================================  ==========  =========================================================================================================================
loop   fast_hot_lowv  (run)            none                                             failed, exit status 1: ngspice: Error: The operating point could not be simulated successfully., ac simulation(s) aborted
loop   fast_hot_lowv  fu               1.3193e+07 to 7.1456e+07 (7 values)              no row
loop   fast_hot_lowv  phu              -124.15 to -84.781 (7 values)                    no row
loop   fast_hot_lowv  fa               8.0461e+07 to 1.1021e+08 (3 values)              no row
loop   fast_hot_lowv  ugf_b_mhz        80.461                               40 MHz min  opamp_b_ugf: not measured
loop   fast_hot_lowv  pm_b_deg         84.781                               55 deg min  opamp_b_pm: not measured
loop   fast_hot_lowv  pm_cm_a_deg      55.851                               45 deg min  cmfb_a_pm: not measured
loop   fast_hot_lowv  pm_cm_b_deg      56.088                               45 deg min  cmfb_b_pm: not measured
loop   fast_hot_lowv  ugf_a_mhz        none                                 40 MHz min  opamp_a_ugf: not measured
loop   fast_hot_lowv  pm_a_deg         none                                 55 deg min  opamp_a_pm: not measured
loop   fast_cold      fu               1.8253e+07 to 1.5474e+08 (8 values)              no row
loop   fast_cold      phu              -123.31 to -83.82 (8 values)                     no row
loop   fast_cold      fa               1.0406e+08 to 1.7484e+08 (4 values)              no row
loop   fast_cold      ugf_a_mhz        116.55                               40 MHz min  opamp_a_ugf: met on the schematic
loop   fast_cold      pm_a_deg         62.753                               55 deg min  opamp_a_pm: met on the schematic
loop   fast_cold      ugf_b_mhz        104.06                               40 MHz min  opamp_b_ugf: met on the schematic
loop   fast_cold      pm_b_deg         82.913                               55 deg min  opamp_b_pm: met on the schematic
loop   fast_cold      pm_cm_a_deg      57.003                               45 deg min  cmfb_a_pm: met on the schematic
loop   fast_cold      pm_cm_b_deg      56.693                               45 deg min  cmfb_b_pm: met on the schematic
loop   fast_cold      op_fallbacks     0                                                no row
loop   slow_lowrc     fu               1.1612e+07 to 1.08e+08 (8 values)                no row
loop   slow_lowrc     phu              -131.02 to -84.966 (8 values)                    no row
loop   slow_lowrc     fa               7.4657e+07 to 1.2804e+08 (4 values)              no row
loop   slow_lowrc     ugf_a_mhz        82.844                               40 MHz min  opamp_a_ugf: met on the schematic
loop   slow_lowrc     pm_a_deg         65.406                               55 deg min  opamp_a_pm: met on the schematic
loop   slow_lowrc     ugf_b_mhz        74.657                               40 MHz min  opamp_b_ugf: met on the schematic
loop   slow_lowrc     pm_b_deg         84.669                               55 deg min  opamp_b_pm: met on the schematic
loop   slow_lowrc     pm_cm_a_deg      48.984                               45 deg min  cmfb_a_pm: met on the schematic
loop   slow_lowrc     pm_cm_b_deg      52.62                                45 deg min  cmfb_b_pm: met on the schematic
loop   slow_lowrc     op_fallbacks     0                                                no row
loop   fast_highrc    fu               1.3707e+07 to 1.2962e+08 (8 values)              no row
loop   fast_highrc    phu              -117.48 to -79.789 (8 values)                    no row
loop   fast_highrc    fa               8.543e+07 to 1.4229e+08 (4 values)               no row
loop   fast_highrc    ugf_a_mhz        93.612                               40 MHz min  opamp_a_ugf: met on the schematic
loop   fast_highrc    pm_a_deg         68.832                               55 deg min  opamp_a_pm: met on the schematic
loop   fast_highrc    ugf_b_mhz        85.43                                40 MHz min  opamp_b_ugf: met on the schematic
loop   fast_highrc    pm_b_deg         85.213                               55 deg min  opamp_b_pm: met on the schematic
loop   fast_highrc    pm_cm_a_deg      62.697                               45 deg min  cmfb_a_pm: met on the schematic
loop   fast_highrc    pm_cm_b_deg      62.522                               45 deg min  cmfb_b_pm: met on the schematic
loop   fast_highrc    op_fallbacks     0                                                no row
iref   fast_hot_lowv  loop_dc_db       32.393                                           no row
iref   fast_hot_lowv  loop_fc_hz       8.2415e+05                                       no row
iref   fast_hot_lowv  phase_fc         -107.2                                           no row
iref   fast_hot_lowv  pm_deg           72.802                               45 deg min  iref_pm: met on the schematic
iref   fast_hot_lowv  t_pd             1.0012e-06                                       no row
iref   fast_hot_lowv  i2_final         4.5173e-06                                       no row
iref   fast_hot_lowv  vc_final         0.5293                                           no row
iref   fast_hot_lowv  vm_final         0.5293                                           no row
iref   fast_hot_lowv  idd_off          5.1107e-05                                       no row
iref   fast_hot_lowv  idd_on           4.276e-05                                        no row
iref   fast_hot_lowv  t_out            2.2164e-06                                       no row
iref   fast_hot_lowv  err_end          8.3054e-08                                       no row
iref   fast_hot_lowv  settle_us        1.2151                               2.0 us max  iref_startup: met on the schematic
iref   fast_hot_lowv  i2_ua            4.5173                                           no row
iref   fast_hot_lowv  vcomp_v          0.5293                                           no row
iref   fast_hot_lowv  master_vcomp_v   0.5293                                           no row
iref   fast_hot_lowv  master_on_ua     42.76                                            no row
iref   fast_hot_lowv  master_off_ua    51.107                                           no row
iref   fast_hot_lowv  op_fallbacks     0                                                no row
iref   fast_cold      loop_dc_db       40.097                                           no row
iref   fast_cold      loop_fc_hz       1.2254e+06                                       no row
iref   fast_cold      phase_fc         -112.18                                          no row
iref   fast_cold      pm_deg           67.82                                45 deg min  iref_pm: met on the schematic
iref   fast_cold      t_pd             1.0012e-06                                       no row
iref   fast_cold      i2_final         5.5384e-06                                       no row
iref   fast_cold      vc_final         0.63866                                          no row
iref   fast_cold      vm_final         0.63866                                          no row
iref   fast_cold      idd_off          3.3694e-08                                       no row
iref   fast_cold      idd_on           4.1298e-05                                       no row
iref   fast_cold      t_out            1.9131e-06                                       no row
iref   fast_cold      err_end          3.7247e-08                                       no row
iref   fast_cold      settle_us        0.91195                              2.0 us max  iref_startup: met on the schematic
iref   fast_cold      i2_ua            5.5384                                           no row
iref   fast_cold      vcomp_v          0.63866                                          no row
iref   fast_cold      master_vcomp_v   0.63866                                          no row
iref   fast_cold      master_on_ua     41.298                                           no row
iref   fast_cold      master_off_ua    0.033694                                         no row
iref   fast_cold      op_fallbacks     0                                                no row
iref   slow_lowrc     loop_dc_db       35.659                                           no row
iref   slow_lowrc     loop_fc_hz       6.4934e+05                                       no row
iref   slow_lowrc     phase_fc         -103.6                                           no row
iref   slow_lowrc     pm_deg           76.396                               45 deg min  iref_pm: met on the schematic
iref   slow_lowrc     t_pd             1.0014e-06                                       no row
iref   slow_lowrc     i2_final         4.4698e-06                                       no row
iref   slow_lowrc     vc_final         0.52397                                          no row
iref   slow_lowrc     vm_final         0.52397                                          no row
iref   slow_lowrc     idd_off          1.3452e-08                                       no row
iref   slow_lowrc     idd_on           3.5388e-05                                       no row
iref   slow_lowrc     t_out            2.5131e-06                                       no row
iref   slow_lowrc     err_end          7.4233e-08                                       no row
iref   slow_lowrc     settle_us        1.5116                               2.0 us max  iref_startup: met on the schematic
iref   slow_lowrc     i2_ua            4.4698                                           no row
iref   slow_lowrc     vcomp_v          0.52397                                          no row
iref   slow_lowrc     master_vcomp_v   0.52397                                          no row
iref   slow_lowrc     master_on_ua     35.388                                           no row
iref   slow_lowrc     master_off_ua    0.013452                                         no row
iref   slow_lowrc     op_fallbacks     0                                                no row
iref   fast_highrc    loop_dc_db       41.23 to 41.231 (2 values)                       no row
iref   fast_highrc    loop_fc_hz       1.203e+06                                        no row
iref   fast_highrc    phase_fc         -114.33                                          no row
iref   fast_highrc    pm_deg           65.668                               45 deg min  iref_pm: met on the schematic
iref   fast_highrc    t_pd             1.0012e-06                                       no row
iref   fast_highrc    i2_final         4.5396e-06                                       no row
iref   fast_highrc    vc_final         0.63789                                          no row
iref   fast_highrc    vm_final         0.63789                                          no row
iref   fast_highrc    idd_off          3.3694e-08                                       no row
iref   fast_highrc    idd_on           3.2759e-05                                       no row
iref   fast_highrc    t_out            2.3393e-06                                       no row
iref   fast_highrc    err_end          5.4914e-08                                       no row
iref   fast_highrc    settle_us        1.3381                               2.0 us max  iref_startup: met on the schematic
iref   fast_highrc    i2_ua            4.5396                                           no row
iref   fast_highrc    vcomp_v          0.63789                                          no row
iref   fast_highrc    master_vcomp_v   0.63789                                          no row
iref   fast_highrc    master_on_ua     32.759                                           no row
iref   fast_highrc    master_off_ua    0.033694                                         no row
iref   fast_highrc    op_fallbacks     0                                                no row
bias   fast_hot_lowv  t_valid          1.9998e-06                                       no row
bias   fast_hot_lowv  ivbn_final       1.4345e-05                                       no row
bias   fast_hot_lowv  ibt_final        2.85e-06                                         no row
bias   fast_hot_lowv  supply_valid_us  1.9998                                           no row
bias   fast_hot_lowv  ivbn_ua          14.345                                           no row
bias   fast_hot_lowv  ibt_ua           2.85                                             no row
bias   fast_hot_lowv  settle_us        1.8128                               10 us max   bias_startup: met on the schematic
bias   fast_hot_lowv  vcm_settle_us    1.0128                                           no row
bias   fast_hot_lowv  op_fallbacks     0                                                no row
bias   fast_cold      t_valid          1.6362e-06                                       no row
bias   fast_cold      ivbn_final       9.7853e-06                                       no row
bias   fast_cold      ibt_final        1.8924e-06                                       no row
bias   fast_cold      supply_valid_us  1.6362                                           no row
bias   fast_cold      ivbn_ua          9.7853                                           no row
bias   fast_cold      ibt_ua           1.8923                                           no row
bias   fast_cold      settle_us        2.001                                10 us max   bias_startup: met on the schematic
bias   fast_cold      vcm_settle_us    1.0011                                           no row
bias   fast_cold      op_fallbacks     0                                                no row
bias   slow_lowrc     t_valid          1.9998e-06                                       no row
bias   slow_lowrc     ivbn_final       1.4196e-05                                       no row
bias   slow_lowrc     ibt_final        2.6885e-06                                       no row
bias   slow_lowrc     supply_valid_us  1.9998                                           no row
bias   slow_lowrc     ivbn_ua          14.196                                           no row
bias   slow_lowrc     ibt_ua           2.6885                                           no row
bias   slow_lowrc     settle_us        1.9084                               10 us max   bias_startup: met on the schematic
bias   slow_lowrc     vcm_settle_us    1.0128                                           no row
bias   slow_lowrc     op_fallbacks     0                                                no row
bias   fast_highrc    t_valid          1.6362e-06                                       no row
bias   fast_highrc    ivbn_final       7.3991e-06                                       no row
bias   fast_highrc    ibt_final        1.424e-06                                        no row
bias   fast_highrc    supply_valid_us  1.6362                                           no row
bias   fast_highrc    ivbn_ua          7.3991                                           no row
bias   fast_highrc    ibt_ua           1.424                                            no row
bias   fast_highrc    settle_us        2.0061                               10 us max   bias_startup: met on the schematic
bias   fast_highrc    vcm_settle_us    0.92108                                          no row
bias   fast_highrc    op_fallbacks     0                                                no row
=====  =============  ===============  ===================================  ==========  =========================================================================================================================

.. end crossing table

3. Headroom at mid-rail
=======================

The headroom testbench (headroom) sweeps one master series switch
(sg13_lv_nmos 0.5u/0.13u, gate at VDD, bulk at VSS) from 0 to 0.7 V and
takes Ron C with one bank unit (cap_cmim 2.5 um by 2.5 um) at the corner. It
also sweeps the source common mode of the slave by 100 mV either side of VCM
and reads the tail VDS and VDSsat of each op-amp, and the margin of the upper
device of its self-cascode input pair (XMKP).

At fast_cold the switch is far from its limits, with Ron C of 0.09 ns at
mid-rail and 0.13 ns at most up to 0.7 V. At slow_cold it is not. Ron rises
from 1.9 kohm at 0 V to 479 kohm at 0.54 V (VDD/2, the level of VCOMP) and
233 Mohm at 0.7 V, so Ron C is 5.1 ns at VCOMP and reaches 1 ns at 0.49 V.
rctune: architecture and budgets (section 3) asks for Ron C under 1 ns for
every series switch at slow_cold. The likely cause is body effect. With its
source at 0.54 V the switch's threshold is 0.58 V at ss and -20 C (an
operating point by hand at that level), so the 1.08 V gate leaves it in weak
inversion. The first-cut check in that document (an NMOS at W/L = 10
conducting 1 uA with about 0.27 V VGS) does not cover a source at mid-rail.
The effect on the calibrated edge has not been simulated.

The op-amp tails keep 31 mV (op-amp A) and 43 mV (op-amp B) above VDSsat at
slow_cold and 190 mV and 203 mV at fast_cold. At slow_cold the tail of op-amp
A leaves saturation once the source common mode is about 45 mV below VCM
(by hand from the same sweep), and it is 39 mV below VDSsat at 100 mV below.
The upper pair devices keep at least 167 mV over the sweep at both corners.

The headroom runs printed the following figures.

.. begin headroom table

=========  ==================  ==========  =======
Corner     Figure              Value       Failure
=========  ==================  ==========  =======
slow_cold  unit_ff             10.711
slow_cold  ron_mid_kohm        478.86
slow_cold  ron_end_kohm        2.3298e+05
slow_cold  ronc_mid_ns         5.1289
slow_cold  ronc_1ns_v          0.4869
slow_cold  ron_zero_kohm       1.8717
slow_cold  ronc_max_ns         2495.4
slow_cold  vcm_v               0.54
slow_cold  opamp_a_in_v        0.54324
slow_cold  opamp_b_in_v        0.55677
slow_cold  tail_vds_a_mv       167.12
slow_cold  tail_vds_b_mv       178.78
slow_cold  tail_vdsat_a_mv     135.87
slow_cold  tail_vdsat_b_mv     135.87
slow_cold  tail_margin_a_mv    31.246
slow_cold  tail_margin_b_mv    42.907
slow_cold  pair_margin_a_mv    237.34
slow_cold  pair_margin_b_mv    225.77
slow_cold  tail_margin_min_mv  -38.887
slow_cold  pair_margin_min_mv  167.72
slow_cold  op_fallbacks        0
fast_cold  unit_ff             8.836
fast_cold  ron_mid_kohm        9.9193
fast_cold  ron_end_kohm        14.534
fast_cold  ronc_mid_ns         0.087647
fast_cold  ron_zero_kohm       1.1717
fast_cold  ronc_max_ns         0.12842
fast_cold  vcm_v               0.66
fast_cold  opamp_a_in_v        0.66334
fast_cold  opamp_b_in_v        0.67705
fast_cold  tail_vds_a_mv       338.86
fast_cold  tail_vds_b_mv       350.92
fast_cold  tail_vdsat_a_mv     148.4
fast_cold  tail_vdsat_b_mv     148.4
fast_cold  tail_margin_a_mv    190.46
fast_cold  tail_margin_b_mv    202.53
fast_cold  pair_margin_a_mv    350.96
fast_cold  pair_margin_b_mv    339.03
fast_cold  tail_margin_min_mv  119.14
fast_cold  pair_margin_min_mv  280.52
fast_cold  op_fallbacks        0
=========  ==================  ==========  =======

.. end headroom table

4. Core and whole-circuit calibration
=====================================

The whole circuit, with the extracted core, was calibrated at fast_cold by
``make review-calib`` (2026-12-22). The master decided the words 45, 44, 46
and 46 and the code 48, and the ripple-band edge was 1.020 MHz, inside the
specification's 0.95 to 1.05 MHz and the 3 % stretch row. DONE came at
27.1 us, attenuation at 4 MHz was 55.2 dB, noise 65.7 uVrms, filter power
3.05 mW, the window error 0.03 ns, and the controls settled 3.70 ns before
VINT's reset opened.

.. begin core table

The core bench (core) was run on the extracted core at the crossing corners
by ``make crossings-core`` (2026-12-22), with the command
``signoff sim signoff/review/rct_tunecore.toml core --corner
fast_hot_lowv,fast_cold,slow_lowrc,fast_highrc -j 4 --out
build/review/crossings-core``. The row core_dnl (0.25 LSB max) is met at
every crossing corner.

=============  =======  =========  =========  ==============  ==============
Corner         dnl_lsb  c_code_ff  lsb_ns     lag A / B, mV   ronc_error_pct
=============  =======  =========  =========  ==============  ==============
fast_hot_lowv  0.0769   11.607     5.785      0.155 / 0.158   0.0005
fast_cold      0.0765   11.624     5.354      0.104 / 0.101   -0.0005
slow_lowrc     0.0757   11.570     5.429      0.706 / 0.691   -0.0029
fast_highrc    0.0662   13.485     7.572      0.088 / 0.085   -0.0006
=============  =======  =========  =========  ==============  ==============

.. end core table

5. Runs
=======

``make crossings`` runs each bench at each corner with its own ``--out``
folder, one at a time, and then benches/crossings.py rewrites the tables of
sections 2 and 3 and the record below. Signoff refuses a second run in a
folder that is in use, so ``make -j2 crossings`` can run two at once. The
loop, bias and headroom benches use schematic netlists only. The iref runs
were made again, four at once, after the master core was drawn, and they
include its extraction.

.. begin run record

The runs below were made on 2026-12-22 (UTC), each from the project's root,
and 7 table entries are failures or missed rows.

::

    signoff sim signoff/review/rctune.toml loop --corner fast_hot_lowv -j 1 --out build/review/crossings/loop.fast_hot_lowv    # exit status 1
    signoff sim signoff/review/rctune.toml loop --corner fast_cold -j 1 --out build/review/crossings/loop.fast_cold    # exit status 0
    signoff sim signoff/review/rctune.toml loop --corner slow_lowrc -j 1 --out build/review/crossings/loop.slow_lowrc    # exit status 0
    signoff sim signoff/review/rctune.toml loop --corner fast_highrc -j 1 --out build/review/crossings/loop.fast_highrc    # exit status 0
    signoff sim signoff/review/rctune.toml iref --corner fast_hot_lowv -j 1 --out build/review/crossings/iref.fast_hot_lowv    # exit status 0
    signoff sim signoff/review/rctune.toml iref --corner fast_cold -j 1 --out build/review/crossings/iref.fast_cold    # exit status 0
    signoff sim signoff/review/rctune.toml iref --corner slow_lowrc -j 1 --out build/review/crossings/iref.slow_lowrc    # exit status 0
    signoff sim signoff/review/rctune.toml iref --corner fast_highrc -j 1 --out build/review/crossings/iref.fast_highrc    # exit status 0
    signoff sim signoff/review/rctune.toml bias --corner fast_hot_lowv -j 1 --out build/review/crossings/bias.fast_hot_lowv    # exit status 0
    signoff sim signoff/review/rctune.toml bias --corner fast_cold -j 1 --out build/review/crossings/bias.fast_cold    # exit status 0
    signoff sim signoff/review/rctune.toml bias --corner slow_lowrc -j 1 --out build/review/crossings/bias.slow_lowrc    # exit status 0
    signoff sim signoff/review/rctune.toml bias --corner fast_highrc -j 1 --out build/review/crossings/bias.fast_highrc    # exit status 0
    signoff sim signoff/review/rctune.toml headroom --corner slow_cold -j 1 --out build/review/crossings/headroom.slow_cold    # exit status 0
    signoff sim signoff/review/rctune.toml headroom --corner fast_cold -j 1 --out build/review/crossings/headroom.fast_cold    # exit status 0

.. end run record

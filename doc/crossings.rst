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
(bias) meet every row of the specification at all four crossing corners. The
lowest common-mode margin is that of op-amp A at slow_lowrc, 49.1 deg
against the limit of 45 deg, where the CI corners give 57.0 deg or more.

The loop bench's first operating point at fast_hot_lowv (word 0, op-amp A)
failed Newton, gmin stepping and source stepping while the bench's node
shunt was 1 Tohm. With 10 Gohm it converges, and every loop row holds there
(design notes, crossing runs).

The table below lists every figure that each run printed, with the
specification's limit and signoff's verdict where a row exists. Repeated
measures inside a bench are given as their range.

.. begin crossing table

=====  =============  ===============  ===================================  ==========  ==================================
Bench  Corner         Figure           Value                                Limit       Status
=====  =============  ===============  ===================================  ==========  ==================================
loop   fast_hot_lowv  fu               1.3204e+07 to 1.1715e+08 (8 values)              no row
loop   fast_hot_lowv  phu              -124.13 to -84.64 (8 values)                     no row
loop   fast_hot_lowv  fa               8.0291e+07 to 1.408e+08 (4 values)               no row
loop   fast_hot_lowv  ugf_a_mhz        88.606                               40 MHz min  opamp_a_ugf: met on the schematic
loop   fast_hot_lowv  pm_a_deg         66.256                               55 deg min  opamp_a_pm: met on the schematic
loop   fast_hot_lowv  ugf_b_mhz        80.291                               40 MHz min  opamp_b_ugf: met on the schematic
loop   fast_hot_lowv  pm_b_deg         85.682                               55 deg min  opamp_b_pm: met on the schematic
loop   fast_hot_lowv  pm_cm_a_deg      55.869                               45 deg min  cmfb_a_pm: met on the schematic
loop   fast_hot_lowv  pm_cm_b_deg      56.17                                45 deg min  cmfb_b_pm: met on the schematic
loop   fast_hot_lowv  op_fallbacks     0                                                no row
loop   fast_cold      fu               1.8263e+07 to 1.5157e+08 (8 values)              no row
loop   fast_cold      phu              -123.25 to -83.708 (8 values)                    no row
loop   fast_cold      fa               1.038e+08 to 1.7419e+08 (4 values)               no row
loop   fast_cold      ugf_a_mhz        116.55                               40 MHz min  opamp_a_ugf: met on the schematic
loop   fast_cold      pm_a_deg         63.639                               55 deg min  opamp_a_pm: met on the schematic
loop   fast_cold      ugf_b_mhz        103.8                                40 MHz min  opamp_b_ugf: met on the schematic
loop   fast_cold      pm_b_deg         83.778                               55 deg min  opamp_b_pm: met on the schematic
loop   fast_cold      pm_cm_a_deg      57.011                               45 deg min  cmfb_a_pm: met on the schematic
loop   fast_cold      pm_cm_b_deg      56.745                               45 deg min  cmfb_b_pm: met on the schematic
loop   fast_cold      op_fallbacks     0                                                no row
loop   slow_lowrc     fu               1.1631e+07 to 1.0578e+08 (8 values)              no row
loop   slow_lowrc     phu              -130.91 to -84.843 (8 values)                    no row
loop   slow_lowrc     fa               7.4496e+07 to 1.2756e+08 (4 values)              no row
loop   slow_lowrc     ugf_a_mhz        82.838                               40 MHz min  opamp_a_ugf: met on the schematic
loop   slow_lowrc     pm_a_deg         66.203                               55 deg min  opamp_a_pm: met on the schematic
loop   slow_lowrc     ugf_b_mhz        74.496                               40 MHz min  opamp_b_ugf: met on the schematic
loop   slow_lowrc     pm_b_deg         85.616                               55 deg min  opamp_b_pm: met on the schematic
loop   slow_lowrc     pm_cm_a_deg      49.085                               45 deg min  cmfb_a_pm: met on the schematic
loop   slow_lowrc     pm_cm_b_deg      52.839                               45 deg min  cmfb_b_pm: met on the schematic
loop   slow_lowrc     op_fallbacks     0                                                no row
loop   fast_highrc    fu               1.3713e+07 to 1.2706e+08 (8 values)              no row
loop   fast_highrc    phu              -117.44 to -79.738 (8 values)                    no row
loop   fast_highrc    fa               8.5244e+07 to 1.4182e+08 (4 values)              no row
loop   fast_highrc    ugf_a_mhz        93.615                               40 MHz min  opamp_a_ugf: met on the schematic
loop   fast_highrc    pm_a_deg         69.579                               55 deg min  opamp_a_pm: met on the schematic
loop   fast_highrc    ugf_b_mhz        85.244                               40 MHz min  opamp_b_ugf: met on the schematic
loop   fast_highrc    pm_b_deg         85.916                               55 deg min  opamp_b_pm: met on the schematic
loop   fast_highrc    pm_cm_a_deg      62.698                               45 deg min  cmfb_a_pm: met on the schematic
loop   fast_highrc    pm_cm_b_deg      62.565                               45 deg min  cmfb_b_pm: met on the schematic
loop   fast_highrc    op_fallbacks     0                                                no row
iref   fast_hot_lowv  loop_dc_db       32.388                                           no row
iref   fast_hot_lowv  loop_fc_hz       8.2392e+05                                       no row
iref   fast_hot_lowv  phase_fc         -107.2                                           no row
iref   fast_hot_lowv  pm_deg           72.803                               45 deg min  iref_pm: met on the schematic
iref   fast_hot_lowv  t_pd             1.0012e-06                                       no row
iref   fast_hot_lowv  i2_final         4.5182e-06                                       no row
iref   fast_hot_lowv  vc_final         0.50888                                          no row
iref   fast_hot_lowv  vm_final         0.50888                                          no row
iref   fast_hot_lowv  idd_off          4.9235e-07                                       no row
iref   fast_hot_lowv  idd_on           4.28e-05                                         no row
iref   fast_hot_lowv  t_out            2.2034e-06                                       no row
iref   fast_hot_lowv  err_end          5.2634e-08                                       no row
iref   fast_hot_lowv  settle_us        1.2022                               2.0 us max  iref_startup: met on the schematic
iref   fast_hot_lowv  i2_ua            4.5182                                           no row
iref   fast_hot_lowv  vcomp_v          0.50888                                          no row
iref   fast_hot_lowv  master_vcomp_v   0.50888                                          no row
iref   fast_hot_lowv  master_on_ua     42.8                                             no row
iref   fast_hot_lowv  master_off_ua    0.49235                                          no row
iref   fast_hot_lowv  op_fallbacks     0                                                no row
iref   fast_cold      loop_dc_db       40.089                                           no row
iref   fast_cold      loop_fc_hz       1.2252e+06                                       no row
iref   fast_cold      phase_fc         -112.17                                          no row
iref   fast_cold      pm_deg           67.827                               45 deg min  iref_pm: met on the schematic
iref   fast_cold      t_pd             1.0012e-06                                       no row
iref   fast_cold      i2_final         5.5395e-06                                       no row
iref   fast_cold      vc_final         0.61402                                          no row
iref   fast_cold      vm_final         0.61401                                          no row
iref   fast_cold      idd_off          7.7559e-08                                       no row
iref   fast_cold      idd_on           4.1351e-05                                       no row
iref   fast_cold      t_out            1.8724e-06                                       no row
iref   fast_cold      err_end          7.0267e-08                                       no row
iref   fast_cold      settle_us        0.8712                               2.0 us max  iref_startup: met on the schematic
iref   fast_cold      i2_ua            5.5395                                           no row
iref   fast_cold      vcomp_v          0.61402                                          no row
iref   fast_cold      master_vcomp_v   0.61401                                          no row
iref   fast_cold      master_on_ua     41.351                                           no row
iref   fast_cold      master_off_ua    0.077559                                         no row
iref   fast_cold      op_fallbacks     0                                                no row
iref   slow_lowrc     loop_dc_db       35.65                                            no row
iref   slow_lowrc     loop_fc_hz       6.4917e+05                                       no row
iref   slow_lowrc     phase_fc         -103.61                                          no row
iref   slow_lowrc     pm_deg           76.394                               45 deg min  iref_pm: met on the schematic
iref   slow_lowrc     t_pd             1.0014e-06                                       no row
iref   slow_lowrc     i2_final         4.4707e-06                                       no row
iref   slow_lowrc     vc_final         0.50375                                          no row
iref   slow_lowrc     vm_final         0.50375                                          no row
iref   slow_lowrc     idd_off          4.9345e-08                                       no row
iref   slow_lowrc     idd_on           3.5427e-05                                       no row
iref   slow_lowrc     t_out            2.5015e-06                                       no row
iref   slow_lowrc     err_end          9.5823e-08                                       no row
iref   slow_lowrc     settle_us        1.5                                  2.0 us max  iref_startup: met on the schematic
iref   slow_lowrc     i2_ua            4.4707                                           no row
iref   slow_lowrc     vcomp_v          0.50375                                          no row
iref   slow_lowrc     master_vcomp_v   0.50375                                          no row
iref   slow_lowrc     master_on_ua     35.427                                           no row
iref   slow_lowrc     master_off_ua    0.049344                                         no row
iref   slow_lowrc     op_fallbacks     0                                                no row
iref   fast_highrc    loop_dc_db       41.221                                           no row
iref   fast_highrc    loop_fc_hz       1.2029e+06                                       no row
iref   fast_highrc    phase_fc         -114.32                                          no row
iref   fast_highrc    pm_deg           65.678                               45 deg min  iref_pm: met on the schematic
iref   fast_highrc    t_pd             1.0012e-06                                       no row
iref   fast_highrc    i2_final         4.5406e-06                                       no row
iref   fast_highrc    vc_final         0.61326                                          no row
iref   fast_highrc    vm_final         0.61326                                          no row
iref   fast_highrc    idd_off          7.7559e-08                                       no row
iref   fast_highrc    idd_on           3.2812e-05                                       no row
iref   fast_highrc    t_out            2.2916e-06                                       no row
iref   fast_highrc    err_end          6.8875e-08                                       no row
iref   fast_highrc    settle_us        1.2904                               2.0 us max  iref_startup: met on the schematic
iref   fast_highrc    i2_ua            4.5406                                           no row
iref   fast_highrc    vcomp_v          0.61326                                          no row
iref   fast_highrc    master_vcomp_v   0.61325                                          no row
iref   fast_highrc    master_on_ua     32.812                                           no row
iref   fast_highrc    master_off_ua    0.077559                                         no row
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
=====  =============  ===============  ===================================  ==========  ==================================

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
source at 0.54 V the switch's threshold is 0.58 V at ss and -20 C, so the
1.08 V gate leaves it in weak inversion. That threshold comes from an
operating point of the switch at that level, whose run is not recorded in
the project. The first-cut check in that document (an NMOS at W/L = 10
conducting 1 uA with about 0.27 V VGS) does not cover a source at mid-rail.
Since R2 became 25 units VCOMP is 0.50 V at slow_cold (iref bench), and the
model's Ron C per unit, taken from the core bench's plate lag at that level,
is 1.7 ns. Both banks see it, and the model, which carries it, gives the
transistors' code at every corner. The 1 ns asked for is therefore not met
at slow_cold, and this stays open (design review, case R4).

The op-amp tails keep 31 mV (op-amp A) and 43 mV (op-amp B) above VDSsat at
slow_cold and 190 mV and 203 mV at fast_cold. At slow_cold the tail of op-amp
A leaves saturation once the source common mode is about 45 mV below VCM,
and it is 39 mV below VDSsat at 100 mV below. The bench prints only the
second figure (tail_margin_min_mv). The first was read from the same
sweep's data, and that reading is not recorded in the project.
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
the review configuration's calib bench (2026-12-23, ``signoff sim
signoff/review/rctune.toml calib --corner tt_recal,tt_powered,fast_cold
--samples 0 -j 3 --out build/review/calib2``). The master decided the words
48, 48, 50 and 50 and the code 52, and the ripple-band edge was 1.007 MHz,
inside the specification's 0.95 to 1.05 MHz and the 3 % stretch row. DONE
came at 27.1 us, attenuation at 4 MHz was 55.7 dB, noise 67.4 uVrms, filter
power 3.05 mW, the window error 0.03 ns, and the controls settled 3.69 ns
before VINT's reset opened.

.. begin core table

The core bench (core) was run on the extracted core at the crossing corners
by ``make crossings-core`` (2026-12-23), with the command
``signoff sim signoff/review/rct_tunecore.toml core --corner
fast_hot_lowv,fast_cold,slow_lowrc,fast_highrc -j 4 --out
build/review/crossings-core``. The row core_dnl (0.25 LSB max) is met at
every crossing corner.

=============  =======  =========  =========  ==============  ==============
Corner         dnl_lsb  c_code_ff  lsb_ns     lag A / B, mV   ronc_error_pct
=============  =======  =========  =========  ==============  ==============
fast_hot_lowv  0.0769   11.611     5.557      0.128 / 0.130   0.0004
fast_cold      0.0761   11.626     5.148      0.087 / 0.085   -0.0004
slow_lowrc     0.0761   11.581     5.224      0.492 / 0.481   -0.0023
fast_highrc    0.0662   13.490     7.283      0.074 / 0.071   -0.0005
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

The runs below were made on 2026-12-23 (UTC), each from the project's root,
and 0 table entries are failures or missed rows.

::

    signoff sim signoff/review/rctune.toml loop --corner fast_hot_lowv -j 1 --out build/review/crossings/loop.fast_hot_lowv    # exit status 0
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

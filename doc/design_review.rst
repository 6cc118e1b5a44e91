.. ---------------------------------------------------------------------------
.. design_review.rst  review findings and their coverage
.. ---------------------------------------------------------------------------

=====================
rctune design review
=====================

1. Review of the architecture
=============================

The architecture (rctune: architecture and budgets) was examined before
design work by reading and by arithmetic, some of it in Python, with no
simulation. Each finding is listed below with its fix and the run that covers
it. A run marked pending is on the sign-off pending list.

==== ============================================== ======== ============================================================ =====================================================
Ref  Failing case                                   Severity Fix                                                          Test or run
==== ============================================== ======== ============================================================ =====================================================
R1   Unity-gain biquads give 354 to 407 uVrms        high     Biquad A first with a DC gain of 4, lower impedances          calib .noise at every corner (row noise); model's noise by resistor (datasheet section 7)
R2   Final-word quantization reaches 2 LSB           high     Quarter-LSB centring in the slave banks                       rtl bench rounding cases, model tests of this alignment and of offsets, model sweep (row tuning_error)
R3   Bank B's net not cancelled, A's not copied     high     Bank B's net on VINT in every phase, slave copies the unit    whole run on the extracted core; 20 fF on VINT leaves the word at 34 (section 4), the model's unquantized word moves by 0.16 LSB
R4   S1's resistance gives an uncancelled error      high     Ron C under 1 ns, always-on copy of S1 in bank A's path.     core bench plate lag at every corner, taken by the model as Ron C
                                                              Open. At slow_cold Ron C is 1.743 ns in the model
                                                              (datasheet, section 9) and 5.1 ns at 0.54 V in the
                                                              headroom run (crossing runs, section 3).
R5   Controls change after the charge has started    medium   CLKD delayed by two inverter-RC stages (7.5 to 13 ns)         own rows control_settle and control_window_moves
R6   Reference cannot settle in one cycle            high     PD_T released on RST_N, three settling cycles on RECAL        row iref_startup, RECAL and powered-master runs (section 4)
R7   Slave corner error far above its budget         high     Constant-gm bias on rppd, CODE-driven Miller banks             loop bench, bias bench, calib edge at every corner
R8   Headroom at mid-rail                            medium   Switches sized on the NMOS alone at slow_cold                 headroom sweeps in the crossing runs (see crossings)
R9   Mirror mismatch above its budget                medium   Units of 200 um2 or more, 0.6 % in the budget                  edge_mismatch row (five fixed-seed samples)
R10  Lowest RC is at fast and cold                   note     Fast and cold is a crossing run                               calib at fast_cold (section 4)
==== ============================================== ======== ============================================================ =====================================================

2. Second review of the architecture
====================================

These cases were found later by reading the architecture. The last column
gives the run that shows each case, or says that none is recorded.

==== ============================================== ======== ============================================================ =====================================================
Case Failing case                                   Severity Fix                                                          Test or run
==== ============================================== ======== ============================================================ =====================================================
S1   Filter latches off at power-up                  high     VCM carries no DC load (the driving stage senses it), and     calib rows startup_tone and startup_cm after the ramp
                                                              each op-amp has a common-mode start-up. Without it the
                                                              filter stayed latched at slow_cold (tone gain 0.026)
S2   MP3's drain capacitance on VINT in two phases   high     MP3 steered by two equal cascodes that stay on their nets     no recorded run. An AC deck that is not committed gave 0.45 to 1.01 fF
                                                                                                                            against 2.4 fF (design notes, section 6)
S3   Copied straps do not copy their capacitance     high     Master R2 scaled to the extracted capacitance per code        whole run on the extracted core (design notes, master core)
S4   Calibration before the bias has settled         high     RST_N held low 10 us after VDDA reaches 1.08 V                calib releases RST_N at exactly that minimum
==== ============================================== ======== ============================================================ =====================================================

3. Review of the first landed circuit
=====================================

The first landed tree was run at tt, and each case below gives what was seen,
the fix and the run that covers it.

==== ============================================== ======== ============================================================ =====================================================
Case Failing case                                   Severity Fix                                                          Test or run
==== ============================================== ======== ============================================================ =====================================================
L1   Calibration transient took 22 minutes           high     Two inverter-RC stages in place of sixteen delay cells, KLU    calib run times in the README; about 10.7 CPU minutes with the extracted core (pending)
L2   Transient stopped at 17.7506 us with 50 ns      high     The sixteen-cell chain removed (see design notes)              calib with its stated largest step at every corner
L3   loop and iref benches errored, files missing    high     set variables, $ROOT, circuit vectors, files committed        every transistor row gives a value at every corner
L4   Slave not centred, edge 0.765 MHz at code 32    high     Master R2 of 30 units, biquads sized from fitted f0 and Q      edge_typical, plot of the calibrated response
L5   Reference overshoots after power-down           medium   Start-up path of the reference mended                         row iref_startup at every corner
L6   One RC delay skews the integration window       high     Two equal stages, three inverters between them                 own row window_error (0.25 ns) at every corner
L7   Core DNL read the wrong quantity                high     Row core_dnl takes the time VINT needs to reach VCOMP          core_dnl on the extracted core at every corner
L8   Resistors of no whole unit                      medium   Every tracking resistor a series-parallel set of one unit     calib edge at every corner
L9   Filter had no operating point of its own       high     Fewer, longer resistors, mid-rail guesses and a 1 Tohm shunt op_check on calib, loop, iref and bias logs
==== ============================================== ======== ============================================================ =====================================================

4. Review runs
==============

The calib runs below used the extracted core (capacitance only) and the
schematics of every other cell, on the design with R2 of 25 units and a slave
fixed part of 44.5 units per n. The reference is the calib bench's tt run of
the datasheet's results. The 20 fF run was made with ``signoff sim
signoff/review/rctune.toml calib --corner tt_vint20f``, and the other three
together with ``--corner tt_recal,tt_powered,fast_cold`` (2026-12-23).

============================== ============ ===================== ====== ========= =================================
Run                            Corner       Words m1 to m4        Code   Edge MHz  Outcome
============================== ============ ===================== ====== ========= =================================
Reference                      tt           34, 34, 34, 34        34     0.9991
20 fF added on VINT (R3)       tt_vint20f   32, 32, 33, 33        34     0.9991    same word as the reference
RECAL at 45 us (R6)            tt_recal     34, 34, 34, 34        34     0.9991    same word, DONE 30.75 us after RECAL
Master powered from the start  tt_powered   34, 34, 34, 34        34     0.9991    same word as the reference
Lowest RC (R10)                fast_cold    48, 48, 50, 50        52     1.0066    edge within 3 %
============================== ============ ===================== ====== ========= =================================

The 20 fF on VINT lowers the first two words by two codes and the last two
by one, and in the final word, (m3 + m4) - (m1 + m2)/2, these shifts cancel.
The model gives the same words for this case, and its unquantized word moves
by 0.16 LSB. On the design before (R2 of 26 units) the same run moved the
word from 29 to 31, which the model also gave (words 29, 29, 30, 30) with an
unquantized shift of 0.075 LSB, so that step was the final word's
quantization and not an uncancelled parasitic.

In the run with the master powered from the start, the master's controls
and VINT's reset also move during the supply ramp, so its rows
control_settle (0.008 ns) and control_window_moves (1) read the ramp, and
its master_off figure reads the forced power-down line. The RECAL run meets
both control rows in every charge window.

A planted 20 fF on bank B's net is the same run as the one on VINT, because
bank B's series switches sit on VINT in every phase.


5. Review of the third landing
==============================

The third landing (commit d001794) was examined with a clean-clone CI run,
``make calib`` from a clean clone, the calibrated responses against an ideal
Chebyshev, a DC deck of one bank switch at slow_cold, two-tone IM3 of the
slave alone at each corner's calibrated word, and a reading of the circuits,
the measurement code and the documents. None of these runs is recorded in
the project, and their figures are given below as found. T1's wall time,
T2, T4, T5 and T6 are fixed, T1's CPU time, T3's switch lengths and T7's
comparator offset and slow_cold spread stay open (pending list).

Each case is listed below with its severity, its fix and the test or run
that is to cover it.

==== ============================================== ======== ============================================================ =====================================================
Case Failing case                                   Severity Fix                                                          Test or run
==== ============================================== ======== ============================================================ =====================================================
T1   CI takes 97 min against the 30 aimed for       high     Dummy switches out of the core, a 23-code table deck in the  clean-clone CI run of 5299c11: 26.1 min wall,
                                                             model bench, the select fault on the short banks bench,      162.5 CPU min, so the CPU time stays open (pending
                                                             both configurations at once (design notes, section 12)       list); ``make bench-time`` prints calib's and the model's
                                                                                                                          CPU time
T2   Bank switches below threshold at slow_cold     high     Transmission gates in every slave and Miller bank unit       own row im3 (linearity bench) at every corner in CI; IM3 at
                                                             (design notes, section 13), and a project row for IM3 at     slow_cold -58.2 dBc before and -76.8 dBc after, by the
                                                             -60 dBc                                                      linearity bench by hand
T3   Leakage off VINT read as a mirror ratio        medium   The model carries the leakage as its own term (datasheet,    the mirror deck's leakage at every corner in the model
                                                             section 9). The mirror deck now holds VINT through rppd,     bench (CI run); the switches' Ron C of 1.743 ns at slow_cold
                                                             and grounds bank B with SW1 low, as the master does. The     stays open (pending list)
                                                             trade of switch length against Ron C is open
T4   No input common-mode window at slow_cold       medium   A stated window of VCM +-50 mV. Op-amp A's input pair sits   ``make cm-window`` (datasheet, section 12): op-amp A's tail
                                                             in an isolated p-well on its tail node, so its tail stays    11 mV above saturation at VCM - 50 mV, IM3 and edge held
                                                             saturated 50 mV below VCM at slow_cold
T5   Ideal sources in four benches                  medium   Kit cells and the real next stages in the core, mirror,      the core bench at every corner (row core_dnl), the model
                                                             loop and bias benches and in the model's table deck          bench, the loop and bias benches at every corner (CI run)
                                                             (design notes, section 14)
T6   Measurement code that no test checks           medium   Known-answer tests for each measurement, and the figures     pytest: tests/test_calib_post.py, test_model_run.py,
                                                             that the decks computed moved into tested post scripts       test_review.py, test_loop_post.py, test_startup_post.py,
                                                                                                                          test_core_post.py, test_waveform.py, test_core_table.py,
                                                                                                                          test_master_windows.py, test_banks_post.py and the model
                                                                                                                          and flow tests, each failing under its planted slip
T7   Comparator offset beyond the model's sweep,    medium   A comparator offset within +-40 mV at three standard         ``make mismatch-comparator``: mean -3.0 mV, deviation
     and the edge's spread at slow_cold                      deviations, and centring that keeps the slow_cold spread     12.9 mV over 24 of 30 samples, so -41.6 mV at three
                                                             inside 5 %. Both are open (pending list)                     deviations; ``make mismatch-calib``: 0.972 to 1.056 MHz,
                                                                                                                          deviation 2.9 %, one sample of nine outside 5 %
                                                                                                                          (datasheet, section 12)
T8   Ripple 0.67 to 0.80 dB once the level below    medium   Both sections' Q set under the ideal's (design notes,        row ripple (calib) at every corner; 0 ohm by hand at the
     the first peak counts                                   section 18)                                                  four corners
==== ============================================== ======== ============================================================ =====================================================

What was seen in each case is given below.

- T1. The clean-clone CI run took 97 min 10 s. Of this, rct_tunecore took
  658 s, rctune's rows 2,566 s and its planted faults 2,573 s, because
  select_msb_swap repeats the 19-minute model bench. A calib run accepts
  23,757 time points at about 27 ms each.
- T2. One 1.3u/0.13u sg13_lv NMOS with its gate at 1.08 V and its source at
  0.54 V has 113 kohm at ss and -20 C (8.1 kohm at tt). The switches of the
  slave's banks and of the Miller banks sit at that level. Two-tone IM3 at
  0.25 Vpp differential per tone at the output is -56.1 dBc at slow_cold
  against -67.6 to -70.6 dBc at the other corners. Op-amp A's unity-gain
  frequency is 101 MHz at slow_cold against 64 MHz at slow_hot, because part
  of its Miller bank hangs behind switches of about 200 kohm, so the op-amps'
  bandwidth stops tracking the tuned RC where the edge is lowest. No row sees
  this, since every row is taken at rest. The master's series switches of
  case R4 are the same effect.
- T3. With VINT held at VCOMP at fast_hot, the two mirror legs deliver
  1.37626 and 1.37628 uA, and 98.6 nA (SW1 low) and 110.2 nA (SW1 high)
  leave VINT through off minimum-length switches (datasheet, section 9). The
  11.6 nA that depends on SW1 is not cancelled by the four phases. It moves
  the edge by about 1 % at fast_hot, and more as the temperature rises.
- T4. At slow_cold op-amp A's tail is 31 mV above its saturation voltage and
  leaves saturation once the source's common mode is 45 mV below VCM
  (crossing runs, section 3). The port table gives the driving stage no
  common-mode window.
- T5. The core bench drives the core's controls from B-sources and a switch
  element, and both feed core_dnl and the model. The mirror deck holds VINT
  with a VCVS, which hid the leakage of T3. The loop bench copies VCM with
  VCVSs, and the bias bench loads the cell with a VCVS.
- T6. Eight slips planted in copies of the measurement code passed the 69
  pytest tests of that tree: words sampled after the edge or on rising
  edges, bit order reversed, delay columns swapped, every parsed figure
  doubled, the early derate ignored, the aperture's sign reversed, and 8kT
  in place of 4kT. The model bench's parser also skipped a value that it
  could not read.
- T7. A second draw of mismatch samples (16 at tt, 8 at slow_cold) gave
  phase words m1 and m2 up to 16 LSB apart, a comparator offset of about
  55 mV and a spread of about 21 mV (about 3 LSB), so the model's +-40 mV
  covers about two standard deviations. The edge's standard deviation is
  1.6 % at tt and 1.1 % at slow_cold, where the mean (0.980 MHz) less three
  deviations is below 0.95 MHz. CI's five samples run at tt only.

The calibrated responses held against an ideal 0.5 dB Chebyshev at the same
edge. Attenuation at 4 MHz was 55.6 to 56.5 dB against 55.9 to 57.1 dB for
the ideal, ripple 0.51 to 0.56 dB between the peaks and the valley (the
level below the first peak was left out, case T8), and DC gain 11.67 to
11.71 dB against 12.04 dB, because the 100 ohm rppd source is about 125 ohm
with its heads.

6. Review of the bank switches
==============================

The choice of transmission gates for the bank switches (design notes,
section 13) was examined before it was built, against the specification and
the changed plan, with DC, AC and loop decks on copies of the cells. The plan
then had a PMOS of 2.6u. Each failing case is listed below with its fix and
the run that covers it.

==== ============================================== ======== ============================================================ =====================================================
Case Failing case                                   Severity Fix                                                          Test or run
==== ============================================== ======== ============================================================ =====================================================
B1   The C1 banks' step per code rises against the   medium   PMOS of 1.3u in place of 2.6u. The slave's fixed part         calib edge at every corner and in the mismatch samples
     master's, because an on unit's switch hangs on           re-centred from the four corners' calib runs (44.5 to 43      (rows edge, edge_mismatch, edge_3pct), and the model's
     the other X node (1.044 to 1.095 of a unit for           units per n). The master keeps its NMOS switches, so the      slave table at every corner (row model_agreement)
     the 2.6u gate against 1.008 to 1.027), so one            remaining tracking term is measured, in the slave table
     fixed offset leaves -2.0 to +1.3 % of C1 over            that the model takes at every corner
     codes 17 to 48
B2   The Miller banks' PMOS costs op-amp A 10 deg    medium   PMOS of 1.3u                                                  loop bench at every corner (rows opamp_a_pm, opamp_b_pm,
     at word 0 (69.1 to 59.6 deg at slow_cold) and                                                                          cmfb_a_pm, cmfb_b_pm); ff, 1.08 V and -20 C by hand
     GBW at word 63 (101 to 66 MHz)                                                                                         (design notes, section 13)
B3   The loop bench finds no operating point at ff,  low      A PMOS of 1.3u. The loop bench converges there with no        loop bench at ff, 1.08 V and -20 C by hand:
     1.08 V and -20 C with the 2.6u gates                     transient fallback                                            op_fallbacks 0
==== ============================================== ======== ============================================================ =====================================================

The reviewer also found the transmission gate's resistance within 57 kohm
for the 2.6u PMOS from 0 V to VDDA at eleven corners and crossings, the worst
at ss, 1.08 V and -20 C, and every other corner at 25 kohm or less.

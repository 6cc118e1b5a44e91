.. ---------------------------------------------------------------------------
.. design_review.rst  review findings and their coverage
.. ---------------------------------------------------------------------------

=====================
rctune design review
=====================

1. Review of the plan
=====================

The plan was reviewed before design work by reading and hand or Python
arithmetic. Each finding is listed below with its fix and the run that covers
it. A run marked pending is on the sign-off pending list.

==== ============================================== ======== ============================================================ =====================================================
Ref  Failing case                                   Severity Fix                                                          Test or run
==== ============================================== ======== ============================================================ =====================================================
R1   Unity-gain biquads give 354 to 407 uVrms        high     Biquad A first with a DC gain of 4, lower impedances          calib .noise at every corner (row noise); model's noise by resistor (datasheet section 7)
R2   Final-word quantization reaches 2 LSB           high     Quarter-LSB centring in the slave banks                       rtl bench rounding cases, model tests of this alignment and of offsets, model sweep (row tuning_error)
R3   Bank B's net not cancelled, A's not copied     high     Bank B's net on VINT in every phase, slave copies the unit    whole run on the extracted core; 20 fF on VINT leaves the word at 34 (section 4), the model's unquantized word moves by 0.16 LSB
R4   S1's resistance gives an uncancelled error      high     Ron C under 1 ns, always-on copy of S1 in bank A's path        core bench plate lag at every corner (section 4), taken by the model as Ron C
R5   Controls change after the charge has started    medium   CLKD delayed by two inverter-RC stages (7.5 to 13 ns)         own rows control_settle and control_window_moves
R6   Reference cannot settle in one cycle            high     PD_T released on RST_N, three settling cycles on RECAL        row iref_startup, RECAL and powered-master runs (section 4)
R7   Slave corner error far above its budget         high     Constant-gm bias on rppd, CODE-driven Miller banks             loop bench, bias bench, calib edge at every corner
R8   Headroom at mid-rail                            medium   Switches sized on the NMOS alone at slow_cold                 headroom sweeps in the crossing runs (see crossings)
R9   Mirror mismatch above its budget                medium   Units of 200 um2 or more, 0.6 % in the budget                  edge_mismatch row (five fixed-seed samples)
R10  Lowest RC is at fast and cold                   note     Fast and cold is a crossing run                               calib at fast_cold (section 4)
==== ============================================== ======== ============================================================ =====================================================

2. Second review of the plan
============================

These cases were found later by reading the plan. The status column gives the
outcome of the shortest run that shows each case.

==== ============================================== ======== ============================================================ =====================================================
Case Failing case                                   Severity Fix                                                          Test or run
==== ============================================== ======== ============================================================ =====================================================
S1   Filter latches off at power-up                  high     VCM carries no DC load (the driving stage senses it), and     calib rows startup_tone and startup_cm after the ramp
                                                              each op-amp has a common-mode start-up. Without it the
                                                              filter stayed latched at slow_cold (tone gain 0.026)
S2   MP3's drain capacitance on VINT in two phases   high     MP3 steered by two equal cascodes that stay on their nets     iref designer's steering deck (see design notes)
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

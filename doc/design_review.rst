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
R1   Unity-gain biquads give 354 to 407 uVrms        high     Biquad A first with a DC gain of 4, lower impedances          calib .noise at every corner (row noise)
R2   Final-word quantization reaches 2 LSB           high     Quarter-LSB centring in the slave banks                       rtl bench rounding cases, measure tests of the word
R3   Bank B's net not cancelled, bank A's not copied high     Bank B's net on VINT in every phase, slave copies the unit    whole run on the extracted core; 20 fF on VINT moved the word 31 to 30 (listed miss, section 4)
R4   S1's resistance gives an uncancelled error      high     Ron C under 1 ns, always-on copy of S1 in bank A's path        core bench plate lag at every corner (section 4)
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
L9   Filter had no operating point of its own        high     Fewer, longer resistors, mid-rail guesses and a 1 Tohm shunt   op_check on calib, loop, iref and bias logs
==== ============================================== ======== ============================================================ =====================================================

4. Review runs
==============

The calib runs below used the extracted core (capacitance only) and the
schematics of every other cell. They were made with ``make review-calib``,
which runs the review configuration's tt variants and fast_cold, on the same
tree as the clean-clone CI run whose tt run is the reference.

============================== ============ ===================== ====== ========= =================================
Run                            Corner       Words m1 to m4        Code   Edge MHz  Outcome
============================== ============ ===================== ====== ========= =================================
Reference (CI run)             tt           31, 31, 30, 30        29     1.0290
20 fF added on VINT (R3)       tt_vint20f   29, 29, 30, 30        31     1.0026    word moved by 2 LSB (listed miss)
RECAL at 45 us (R6)            tt_recal     31, 31, 30, 30        29     1.0290    same word, DONE 30.75 us after RECAL
Master powered from the start  tt_powered   31, 31, 30, 30        29     1.0290    same word as the reference
Lowest RC (R10)                fast_cold    45, 44, 46, 46        48     1.0201    edge within 5 %
============================== ============ ===================== ====== ========= =================================

The 20 fF on VINT lowers the first two words by 1.6 units and the last two
by 0.8 units, and in the final word, (m3 + m4) - (m1 + m2)/2, these shifts
cancel. The run still moved the word by 2 LSB, because m1 and m2 crossed
two steps where m3 and m4 crossed none, and the final word's quantization
error spans about 3 LSB (design review R2). On the per-unit schematic, before
the layout, the same run left the word unchanged. The shift of the
unquantized word cannot be read from the transistor runs, so the case stays
listed as missed until the model gives it.

In the run with the master powered from the start, the master's controls
and VINT's reset also move during the supply ramp, so its rows
control_settle (0.008 ns) and control_window_moves (1) read the ramp, and
its master_off figure reads the forced power-down line. The RECAL run meets
both control rows in all 56 charge windows.

A planted 20 fF on bank B's net is the same run as the one on VINT, because
bank B's series switches sit on VINT in every phase.

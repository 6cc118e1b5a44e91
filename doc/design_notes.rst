.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

====================
rctune design notes
====================

Each note gives what was seen, the cause and the fix. Runs are schematic runs
unless stated, either through ``signoff sim`` or of ngspice alone on a copy
of a deck. A run of ngspice alone is not recorded in the project, and its
figures are kept here only as notes. The redrawn bias, op-amp and
reference schematics were placed by throw-away drawing scripts and are kept
and edited as schematics; no generator is kept for them.

1. Logic and cosim
==================

- Verilator's cosim build through vlnggen, given only SystemVerilog files,
  writes a library named ``.so`` and can exit with status 0 after a failed
  build. The make rule renames the library and checks that it exists.
- A RECAL edge that rises before the reset synchroniser releases was not seen.
  This is now the stated behaviour, because the calibration that follows
  reset starts after it anyway.
- Icarus does not accept a negative delay or an ``always_comb`` clamp in this
  form. The testbench uses positive delays and the clamp is a conditional
  assign.

2. Top level and calib bench
============================

- xschem returns a non-zero status after netlisting warnings although the
  netlist is complete. The make rule checks the fresh netlist for its
  ``.subckt`` and ``.ends`` lines instead.
- Bench passives that are kit subcircuits need an ``x`` instance. Written as
  ``r`` elements, ngspice stopped with an unknown parameter.
- ``alter`` does not take ``$&`` variables. Vectors are used in the
  ``@device[param] = vector`` form.
- The first calib run took 22 minutes at tt. About 800 accepted time steps
  fell in the 7 ns after each CLK edge, where the edge rippled through sixteen
  ``sg13g2_dlygate4sd3`` cells. CLKD now comes from two equal stages of an
  inverter driving 28 kohm and 190 fF. The whole calib at tt then took 6.0 to
  6.8 CPU minutes with the first-cut reference cell still in it, in runs of
  ngspice alone that are not recorded in the project.
- A first delay of one inverter-RC pair per stage (41.6 kohm) gave a window
  error of 0.11 to 0.22 ns over the corners, because the second RC was driven
  by an inverter whose input was the first RC's slow ramp. Three inverters
  between the stages give the second RC a sharp edge, as the first gets, and
  the isolated delay then gave 0.06 to 0.09 ns (7.5 ns at fast_hot to 13.3 ns
  at slow_cold).
- With a largest step of 50 ns the first-cut calib stopped with "Timestep too
  small; time = 1.77506e-05, timestep = 6.25e-20: cause unrecorded" (KLU),
  which was reproduced here. It still stopped with the filter replaced by two
  resistors, so the filter is not involved. The sixteen-cell chain alone, with
  the clock through its adc_bridge, ran 30 us at 50 ns without a failure, and
  the master with the RC delay ran past the same edge at 50 ns. The failure
  therefore needs the chain and the master switching together at that CLK
  fall; ngspice names no node for it, and the mechanism inside its time-step
  control was not isolated. The chain is gone, and the deck runs with a
  largest step of 20 ns.
- ``let b5 = c5 > vhalf`` wrote an empty file named ``vhalf``, because ``>``
  redirects output in ngspice's control language, and b5 was never made. The
  deck compares with ``gt``.
- ``option interp`` with ``linearize`` gave clock samples of -116 V and 274 V
  near the edges, and RST_N appeared to rise at 2.9 us. The deck writes the
  simulator's own points and the post script interpolates.
- ``linearize`` and every analysis make a new current plot, so vectors made
  before them were gone. The figures are printed while the transient plot is
  current.
- ``noise`` wrote "no data saved for Noise analysis; analysis not run",
  because the transient's ``save`` list stays in force. The deck saves all
  before the noise analysis.
- ``wrdata`` writes a complex vector as two columns of one name, which a read
  into a dictionary collapsed. The post script reads the response by column.
- The .ac and .noise of the first new calib run read a DC gain of -11 dB and
  an edge of 0.045 MHz. The powered-down master's DC point (gates, hold
  latch, switches that are off on both sides of a node) fails Newton, gmin and
  source stepping, with singular-matrix warnings at VINT, VCOMP and SW2, and
  ngspice's transient fallback then starts from the supply ramp's first point,
  0 V. The master's supply is switched off after the transient, and both
  supplies get flat waveforms, so every operating point converges by itself.
  The post script fails a run whose log shows the fallback.

3. Slave filter
===============

- Every filter resistor is now a series-parallel set of one rppd unit of
  4951 ohm (w 1 um, l 19 um). The slave's operating point still failed
  Newton, gmin and source stepping at tt, with singular matrices inside the
  units. Mid-rail guesses on the main nodes, ``itl1=500`` and a 1 Tohm shunt
  on every node (``rshunt``) make it converge in the calib and loop benches.
- With the sizes of an ideal op-amp, the response at code 31 had its edge at
  0.942 MHz and 1.03 dB of ripple (tt). Fitting two second-order sections and
  a delay to the simulated response gave the op-amps' effect on each biquad
  (f0 of A 0.963 times, Q 1.035 times; f0 of B 0.930 to 0.939 times, Q 1.02 to
  1.03 times). The sizes chosen against those factors gave an edge of
  1.003 MHz and 0.54 dB of ripple between the peaks and the valley at
  code 31. The level below the first peak was not counted (section 18).

4. Op-amp
=========

- The first loop bench stopped with "no such vector nphase", since ``let``
  vectors belong to the plot that was current. Loop variables are ``set``
  variables. ``<`` and ``>`` inside ``let`` and ``if`` are read as
  redirections, so the bench uses ``gt`` and ``lt``.
- A break at the op-amp output never sees the CMFB loop, which closes inside
  the op-amp (that loop gain peaked at 0.09 to 0.25). The common-mode figure
  combines the CMFB return ratio at the sense pair's gate with the output
  break.
- At slow_hot the op-amps' output common mode moved the shared VBN node by up
  to 10 %. Each op-amp now regenerates its own bias from one VBN gate.
- Loads of a length other than the CMFB diode's gave 54 mV of common-mode
  offset. Their lengths are equal.
- The CMFB pair and tail left saturation at tt and slow_cold. The pair is wide
  and runs in weak inversion.
- A nulling resistor of 1.6 kohm put the zero below crossover (pm_a 50 deg at
  word 63). It is 685 ohm.
- Without the common-mode start-up, the filter stayed latched at slow_cold
  after the supply ramp, with biquad B's outputs at 0 V and a tone gain of
  0.026. The start-up pulls the first-stage outputs down while the sensed
  output common mode is far below VCM, and its node sits under 59 uV in
  normal operation at every corner.

5. Bias
=======

- gm R moved by about 10 % over corners (1.03 to 1.14), because MN2's drain
  followed VDDA and the 1 um devices' DIBL changed the ratio. Cascodes hold
  MN2's drain near VBN.
- One 16 um device for MN2 gave 50 % more current than four 4 um units, since
  the kit's threshold depends on width. MN2 and the IBT sink are separate unit
  devices.
- The start-up pull-up drew 0.3 to 0.7 uA all the time. Its gate is on VBN
  and it is 20 um long.
- The bias settles before VDDA reaches 1.08 V at the slow corners, so a time
  counted from that crossing came out negative. The bench counts from the
  start of the ramp, which can only read high against the row.

6. Master reference
===================

- With R2 of 33 units and R1 of 22, the whole calib at tt gave the words 12,
  12, 18 and 18 and code 24, where 31 was expected from the unit values
  ((47 + m) x 9.775 fF x 163 kohm = 125 ns). The charge that the master
  integrates per unit is about 9 % below the ideal. R2 and R1 are now 30 and
  20 units, and the master picks code 31 (19, 19, 25, 25) with the slave's
  edge at 1.003 MHz. The cause of the 9 % (switch junctions per unit, mirror
  ratio, comparator timing) has not been separated yet.
- The iref bench's operating point failed at slow_cold in the whole run
  (singular matrices inside the R1 units, then the transient fallback stopped
  on a time step). Mid-rail guesses on the reference nodes, ``itl1=500`` and
  the 1 Tohm shunt make it converge at every corner.

- After PD fell, the old booster pulled the mirror gate down until VR1 passed
  about 0.2 V, but VR1 lags the gate, and the mirror's channel charge pulled
  the cascode source nodes to -2.4 to -3.7 V. The booster drove the gate to
  0.35 V against a final 0.71 V, and the OTA needed about 3 us to slew the
  30 pF gate back. A probe PMOS on the gate now stops the booster short of
  its target at every corner.
- The old OTA's output swing ended near VREF + VSG, so at fast_hot the loop
  gain was 15 dB and VCOMP sat at 0.84 V against 0.66 V. The OTA is now a
  symmetrical one with a push-pull output.
- The first symmetrical OTA had 39 deg of phase margin at fast_hot, because
  of the mirror units' low f_T and a right-half-plane zero. The pair runs at
  W/L 1 in strong inversion and the tail at four times IBT.
- The iref bench's operating point failed at slow_cold with tie cells and a
  floating VINT. The bench drives its controls from buffers with tied inputs
  and holds CLKD high, so RSTI holds VINT at zero.
- The cascode source nodes still swing to about -2.3 V for about 100 ns at
  enable and delay I2 by 0.1 to 0.15 us. The cause is in the tunecore's
  mirror and has not been changed.
- With bank B's selects held off, VINT's capacitance differed by 0.45 to
  1.01 fF between SW1 low and high (MP3's two steering cascodes, VINT at VDD/2
  and VDD/6, four corners), against 2.4 fF allowed. These figures come from an
  AC deck that is not committed, and its run is not recorded in the project.
  No committed bench or CI run measures this difference.

7. Master core
==============

- The core had one series and one ground switch for each bit, a device of
  2^k fingers whose plate net ran to every unit of the bit. In a
  common-centroid array that net crosses the array, and its strap differs from
  bit to bit. Every unit now has its own series and ground switch (0.5 um each)
  beside it, and only its gate line depends on the bit, so every unit carries
  the same junctions and strap. The wire-load estimates on VINT and VR1 were
  removed, because the extracted layout now gives them.
- With the per-unit switches the schematic calib at tt moved from code 31
  (words 19, 19, 25, 25) to code 28 (16, 16, 22, 22), and the edge from 1.003
  to 1.043 MHz. Each unit's plate now carries two junctions of its own, where
  the 2^k-finger devices shared their diffusions, so the master sees more
  capacitance per code than the slave, whose switches sit at the virtual
  ground or the X nodes.
- The calib transient at tt took 9 min 31 s of CPU with the per-unit
  switches, against about 5 min before. The 440 switch transistors of the
  banks are now the larger part of the bench's transistors. The bench's time
  limit was raised to 30 minutes.
- The first drawn core, with bank A's 47 fixed units, extracted to 12.01 fF
  per code and 444 fF on VINT beyond the fixed units (capacitance at VINT by a
  1 MHz AC probe with SW1 low at codes 0 and 63, tt, mirror off). The probe
  deck is not committed, and none of its runs in this note is recorded in
  the project. The same probe gave the per-unit schematic 11.17 fF and
  134 fF, and the per-bit one 10.83 fF and 104 fF. VINT
  reaches all 220 series switches through a strap across the array, and 290 fF
  of that is wiring (142 fF to VSS, the rest to gate lines, VR1 and VDDT). In
  the first two phases the word is K/c - F_A - Cp/c, where F_A is bank A's
  fixed count and Cp the node's own capacitance, so with Cp/c near 37 the
  first word would fall below zero at every corner. The final word,
  (I3/I1) K/c - F_B, does not contain F_A, so bank A now keeps 14 fixed
  units and the 33 others are dummies. With 14 fixed units the extracted core
  gives 12.50 fF per code (more units now border a grounded dummy) and Cp of
  384 fF.
- The master's R2 and R1 were scaled by the extracted capacitance per code,
  12.50 against the 10.83 fF for which 30 and 20 units centred code 31, to 26
  and 18 units. Scaling the slave instead would leave the master's word near
  13 at tt and near 5 at slow_hot, where the phase words approach their lower
  end. Both choices give the same master-to-slave ratio, because the tuned
  product is R2 C.
- With bank A's 33 spare fixed units simply drawn as dummies, the extracted
  core gave core_dnl of 0.24 to 0.28 LSB (0.275 at fast_hot, against 0.25).
  Neighbouring top plates couple by 0.32 fF above and below and 0.18 fF
  beside, and a pair adds to VINT only when one plate is on VINT and the
  other grounded, so a unit beside a fixed unit adds less when it switches in
  than one beside a dummy. A model of that coupling gave 0.25 and 0.19 LSB
  for the two SW1 states of that placement, close to the extraction. A local
  search over which 7 pairs of fixed units to keep brought the model to 0.07
  LSB in both states.
- With the new placement the core extracted to 12.55 fF per code at tt, and
  the clean-clone CI run calibrated to code 29 at tt (words 31, 31, 30, 30),
  where the placement before it gave 31. The edges over the corners span
  0.982 (slow_hot) to 1.029 MHz (tt), which is about centred on 1 MHz, so R2
  was left at 26 units. One unit less would lower every edge by about 3.8 %
  and put slow_hot below 0.95 MHz.

8. Model of tuning errors
=========================

- The master's words were first predicted from the core bench's charge times
  and the CLKD low time alone. At tt the model gave words 32, 32, 31 and 31
  and code 30, where the master on transistors (the model bench's tune deck)
  gave 31, 31, 30, 30 and code 29. The core bench has no comparator on VINT.
  The comparator's input switches and pair, taken by .ac from zero to VCOMP,
  add 7.2 fF, and in the whole master at a static word the charge reached
  VCOMP 5.2 ns later than in the core bench with SW1 low and 2.6 ns later
  with SW1 high. The master deck (start.sp) now runs the whole master at word
  0 with both states of SW1, and the model splits the difference into a
  capacitance on VINT (10 fF at tt, its time scales with 1/I) and a delay of
  the charge start (under 0.1 ns). With it the model gives the transistors'
  words at tt.
- In the clean-clone CI run, the planted select fault was not counted as
  caught: the agreement row failed at tt (33.5 %) and fast_hot (2.1 %), but
  at slow_cold and slow_hot the master deck's first operating point failed
  Newton, gmin and source stepping, so those runs gave no value. The fault
  only moves one gate input, which is at the same level at word 0, so the
  point was marginal in the unpatched deck as well. The deck now starts
  VCOMP at its own level (25/54 of VDD) and carries the 10 Gohm node shunt
  of the iref and loop benches.
- The master deck at word 32 gave no charge time at any corner whose
  crossing comes after CLKC's rising edge, because the comparator then
  decides and resets VINT before it reaches VCOMP. Word 0 crosses near 300 ns
  at every corner.
- The comparator deck first referred its flip to the VCOMP source, so the
  kickback's shift of VCOMP counted in the aperture, and it counted again in
  the master deck, which measures against the VCOMP node. The flip is now
  referred to the node. The first version of that change also moved the
  placement of the fine sweeps, which then found no flip at slow_cold and
  slow_hot. The sweeps are placed against the source as before.
- At tt the third phase word's crossing lies 0.08 LSB above 30, so an error
  of 0.5 ns in the model's window would move m3 and m4 together and the code
  by two. The model's agreement therefore rests on the master deck, which
  places the charge start and the window in the whole master.
- The slave's resistor noise with ideal op-amps was compared with ngspice
  on the same ideal half circuit with plain resistors and capacitors (56.1
  against 55.9 uVrms for one half at word 29 and 10.8 fF per unit). That
  ngspice deck is not committed and its run is not recorded in the project.
  In the first model bench run, with the cmim unit of 9.78 fF and the rppd
  unit at each corner, it gave 66.3 uVrms at tt and 81.6 uVrms at
  slow_hot, where the calib bench's .noise on transistors gave 74.6 and
  93.7 uVrms in all and the noise budget run put 89.3 uVrms of the slow_hot
  figure on the resistors. The ideal-op-amp estimate therefore reads about
  9 % low. Its cause was not looked into.
- The cascode of the redundant leg (MK3A) drawn 0.5/1 where its twins are
  5/1 lowered I3/I1 by 2.5 % at tt, and was first planted as the fault for
  the tuning error row. That row is missed without the fault (section 11),
  so a fault on it would prove nothing, and the planted fault is now a slip
  in bank B's MSB select, which the agreement row must catch.

9. Logic flow
=============

- The first run of the flow script stopped with a UTF-8 decode error, because
  its check for the final database read the binary file as text. It now
  checks only that the file exists.
- An infinite slack was refused as an unparsed line rather than as a value
  that is not finite. Either way the bench failed; the number check itself
  now refuses it.
- The output budget of 5 ns after the launching edge binds the setup slack
  (about 4 ns at both corners), and the hold slack at the fast corner (0.13
  ns) is on the code registers that hold their value through their enable
  multiplexer.
- The flow's ``make lvs`` fails as installed and is not called, and the
  flow's KLayout DRC is not run, so the logic's GDS has had neither. The
  flow's figures are its timing after detailed routing and the router's
  violation count.

10. Crossing runs
=================

- The loop bench's first operating point (word 0, op-amp A) failed Newton,
  gmin stepping and source stepping at fast_hot_lowv (ff, 1.08 V, 85 C).
  Three changes to the bench's DC start were tried at that corner: 100 gmin
  and source steps (failed), a VBN guess scaled with the supply (converged
  there, but then failed at slow_hot and slow_lowrc), and a 10 Gohm node
  shunt in place of 1 Tohm. The last converges at all eight corners, and at
  the four CI corners its figures are within 0.1 degree and 0.05 MHz of the
  clean-clone CI run with 1 Tohm, so the bench keeps it.

11. Centring the slave over the corners
=======================================

- The model bench's first run on the design with R2 of 26 units and a slave
  fixed part of 47.25 units per n gave tuning errors of 4.27 % at tt,
  4.03 % at slow_cold, 3.02 % at slow_hot and 4.17 % at fast_hot, against 4 %.
  It agreed with the transistors within 1.6 %. The master's unquantized word
  lay 0.8 LSB below the slave's ideal word at tt, 1.5 below at fast_hot, and
  1.3 and 0.3 above at slow_cold and slow_hot, and the final word's
  quantization adds up to 1.75 LSB either way. Moving the slave's fixed part
  alone shifts every corner by about the same number of codes, and R2 alone
  by the same fraction, so neither can close the spread. R2 scales the
  master's whole capacitance, fixed part included, while the slave's fixed
  part adds codes, so together they move the corners differently.
- The model's study of those changes (``python3 -m model.whatif --r2 26`` on
  that run's corner files, the slave taken as 1 / (a + b m) fitted to its own
  simulated words) gave a worst tuning error of 2.90 % for R2 of 25 units
  with the slave's fixed part 2.75 units per n smaller. R2 is now 25 units
  (R2/R1 = 25/18) and the slave's fixed part 44.5 units per n (44 units and
  two quarter units).
- With the change built, the model bench (four corners, extracted core) gives
  tuning errors of 2.56 % at tt, 3.10 % at slow_cold, 2.57 % at slow_hot and
  2.75 % at fast_hot, and agreed with the transistors within 1.07 %
  (fast_hot, model code 50 against 51) before the comparator deck was moved
  to the master's VCOMP (below). The calib bench calibrates to codes
  34, 22, 19 and 51 with edges of 0.999, 0.969, 1.009 and 0.995 MHz, so the
  3 % stretch row is now missed at slow_cold by 1 kHz where it was met at
  every corner before (1.029 MHz at tt). The lower VCOMP (25/18 of VREF, 0.56
  V at tt) also shortened the series switches' Ron C at slow_cold from 3.1 to
  1.7 ns in the model's figures.
- With R2 of 25 units the iref bench's first operating point failed at
  slow_cold (Newton, gmin and source stepping, then the transient operating
  point stopped on the bias start-up node). The bench's node shunt went from
  1 Tohm to 10 Gohm, as in the loop bench, and it converges again.
- The comparator deck first held VCOMP at VDD/2 and ramped VINT to it in
  500 ns. With R2 of 25 units VCOMP is 25/54 of VDD, and at that level the
  comparator's aperture moved from -0.13 to -0.01 ns at tt. The deck now uses
  the master's VCOMP and slope, and the model then gives the transistors'
  code at fast_hot (51) where it gave 50 before.

12. Simulation time
===================

A clean-clone CI run took 97 minutes of wall time and 353 CPU minutes on
eight cores. Profiles of the calib deck (ngspice's rusage and perf, run at
tt outside CI) put 75 % of its time in the PSP evaluation of the MOS devices
and 88 % of its transient in the matrix load, with 3.2 Newton iterations per
time point and 26 % of the time points rejected. The cost per point follows
the device count, and the transient, not .ac or .noise (2 s of 586 s), is
the whole run. The changes below keep every corner, sample, row and fault,
and keep reltol=1e-4 and gear.

- The 101 dummy units of the core each carried the unit's switch pair with
  every terminal on VSS, 202 of the 602 extracted transistors. The dummy
  now keeps the unit's shell (capacitor, plate sheet, strap, gate pads and
  ties) without the two transistors. DRC and LVS pass, and the core bench at
  tt gives the same figures (DNL 0.0704 against 0.0706 LSB, c_zero 561.65
  against 561.67 fF, the same LSB and plate lag), so the real units see the
  same surroundings. A calib run at tt went from 586 to 465 CPU seconds
  (run by hand with the two netlists).
- The model bench ran the core bench's 130 charges again (8 minutes). Its
  table deck now simulates code 0, the six single bits, the fifteen pairs
  and code 63 in each SW1 state. Plate coupling between neighbours makes a
  code's charge time the sum of its bits plus one term for each pair of bits
  that are both on, so these 23 codes give the 64. Against the full sweep at
  tt the table is within 0.013 LSB with SW1 low and 0.030 LSB with SW1 high,
  and the calibration and plate lag agree to four digits. A sum of single
  bits alone missed code 63 by 1.35 LSB.
- The two start decks of the model bench (word 0 with SW1 low and high, 4
  windows each from the operating point) are one run of 6 windows. The
  charge times agree with the separate runs to 0.02 ns.
- The core bench's slots follow their code, from 0.55 us at code 0 to 1 us
  at code 63, in place of 1 us each. The calibration capacitor of the core
  and table decks went from 320 to 160 fF, so that a calibration charge at
  code 0 ends inside its slot at the slow corners.
- The iref bench's transient had no largest step, so ngspice took its
  print step of 1 ns for both copies of the master. With 10 ns the figures
  are unchanged (settling 0.7831 against 0.7822 us at tt), and the run went
  from 4.7 to 1.8 minutes.
- The planted select fault reran the whole model bench at every corner. It
  is now caught by the banks bench (the whole master at words 0 and 16 with
  SW1 low and high, 8 windows). Its first version stepped to word 32, which
  gave 0.961 at tt and 0.492 with the fault, but in the clean-clone CI run at
  slow_cold and slow_hot VINT stayed below VCOMP through the window at word
  32 (the master calibrates near word 20 there), the reset never opened and
  the bench gave no value, so the fault could catch nothing. Word 16 charges
  within the window at every corner, but the fault gives bank B word 48 at
  word 16 with SW1 high, and in the clean-clone CI run of b5bb8e9 that charge
  overran the 500 ns window at slow_cold and slow_hot, so the row gave no
  value there rather than failing. The bench's clock is now low for 1 us of
  a 1.5 us period (VINT's reset keeps its 0.5 us), so the window is 1 us.
  At slow_cold (signoff sim banks, one thread) the charges are 317.3 ns
  (word 0) and 436.3 ns (word 16) with SW1 low and 451.0 and 336.3 ns with
  SW1 high, a step ratio of 0.964, in 98.6 CPU seconds (84 with the 1 us
  clock); with the fault applied to a copy the same run gives 1.886, outside
  0.8 to 1.2.
- The two sign-off configurations run at once.
- The core bench's largest step went from 5 to 20 ns, with a step probe: an
  ideal switch that no node of the circuit sees, controlled by 30 times
  VINT - VCOMP, so that ngspice shortens the steps as each charge nears
  VCOMP. At slow_cold (signoff sim core, one thread, outside CI) every charge
  time moved by 23 ps or less (0.003 LSB), the DNL went from 0.06809 to
  0.06810 LSB, and the run took 286 in place of 321 s, with 21,937 accepted
  points in place of 34,266. At tt it took 321 in place of 358 s (DNL 0.06980
  against 0.06983 LSB). The points that 20 ns steps save are cheap ones on
  the ramps; the cost lies at the slot edges.

A transistor calibration of the master from static controls was tried in
place of the logic: each phase's SAR was replayed on the trial words that
the model predicts, with the controls moving where the logic's do. At tt it
gave words 34, 34, 33, 33 where the run through the logic gives 34 in every
phase, because VINT meets VCOMP in phases 3 and 4 at word 34 within 5 uV of
the threshold (VINT - VCOMP = -0.00 mV at the compare edge). Both phases move
together, since the offset is near zero, so the final word moves by two
codes and the edge by about 2.5 %, beyond the agreement row. The model bench
keeps the calibration through the logic, which the calib bench also uses.

Three further changes were tried by hand, outside CI, and not kept:

- Control edges of 20 ns in place of 1 ns in the core bench (the reset
  holds VINT for 80 ns after each slot starts): 282 against 286 s at
  slow_cold, and the DNL with SW1 high moved from 0.0681 to 0.0661 LSB.
- A largest step of 20 ns in the model bench's comparator deck: 44 against
  83 s, but the two flip points moved by 24 and 6 uV (offset -0.045 against
  -0.030 mV), and the master at tt meets VCOMP within 5 uV in phases 3 and 4,
  so the deck keeps 5 ns.
- ngspice's truncation tolerance in the decks that run the logic. A
  profile with ngspice's rusage of the model bench's master deck (six
  windows from sources) showed why the decks that calibrate through the
  logic take about twice the time points per window of the decks that drive
  the master from sources (the model bench's tune deck 733 against 383):
  with any XSPICE device in a circuit, ngspice lowers trtol from its default
  7 to 1 for the whole circuit (its log says "Reducing trtol to 1 for xspice
  'A' devices"). The master deck alone took 2,666 accepted and 1,005
  rejected points and 14,182 Newton iterations in 79 s of analysis. With an
  adc_bridge on a constant node, a dac_bridge on a pull-up, or both added,
  it took 4,634 accepted points; with both, 1,835 rejected points and 21,192
  iterations in 111 s. The calib and tune decks therefore run at trtol=1, every other bench
  at 7. A calib run at tt with ngspice's `set xtrtol=7`, which restores the
  default there, took 327 in place of 466 CPU seconds (13,983 accepted
  points in place of 23,739) and gave the same word, phase words, edge,
  noise, DONE time and filter power; CLKD's delays moved by 20 ps, the
  window error from 0.0146 to 0.0151 ns and the master's current off from
  16.79 to 16.77 nA. It is not kept, because it loosens the
  truncation tolerance at which these two decks run, and the calib, model
  and CI CPU times stay on the pending list.

Without that change the calib run at tt takes 466 CPU seconds and the model
bench 595 (`make bench-time` on this machine, nothing else running; in the
model bench the tune deck takes 333 s, the table deck 122, the master deck
66, the comparator deck 60, the mirror deck 4 and the rest 4). At these tt
figures the nine calib runs (four corners and five mismatch samples) take
about 70 CPU minutes, the tune decks of the four model bench runs 22, the
four core bench runs 21 and the eight banks runs (four corners for its row,
four for the select fault) 12: about 125 CPU minutes before any other bench
runs, against the 120 aimed for.

The mirror deck of the model grounded none of bank B's bit 5 units with SW1
low (both of its switches were off, so the plates floated at 41.7 mV at
fast_hot), where the master's select logic grounds them. With the units
grounded the leakage off VINT at fast_hot is 110.05 nA with SW1 low and
109.83 nA with SW1 high (a run of the deck with the fix, outside CI), so the
SW1-dependent part of about 11.6 nA came from the deck.

The second clean-clone CI run (b5bb8e9) met every row, in 24.8 minutes of
wall time and 157.5 CPU minutes. Its banks bench at tt had first stopped at
5.259 us with the default sparse solver (timestep too small at the bias
start-up node) and runs through on KLU. The select fault was not caught in
it, for the window overrun described above, which the bench's 1.5 us clock
removes.

The third clean-clone CI run (5299c11, with the banks bench's 1.5 us clock
and the core bench's step probe) met every row and caught all four planted
faults, the select fault among them, in 26.1 minutes of wall time and 162.5
CPU minutes. rct_tunecore's rows took 495 s (658 s before), rctune's rows
1,371 s and its faults 178 s. The banks bench's longer run added more CPU
time than the core bench's probe saved.

13. Bank switches over the signal
=================================

- Every slave and Miller bank unit was a cmim unit behind one sg13_lv NMOS
  of 1.3u/0.13u with its gate on VDDA and its channel at VCM. At ss, 1.08 V
  and -20 C that device is below threshold there (DC decks of single
  devices): 113 kohm at 0.54 V, 492 kohm at 0.58 V and 2.35 Mohm at
  0.62 V. The linearity bench at slow_cold, with the slave at the word whose
  edge is nearest 1.0 MHz (word 20), gave two-tone IM3 of -58.2 dBc and THD
  of -54.5 dB.
- The same decks compared the candidates over 0.36 to 0.72 V at slow_cold.
  An NMOS whose bulk follows its source is 24 kohm at 0.54 V but still
  224 kohm at 0.62 V. A transmission gate with the PMOS bulk on VDDA peaks
  at one level and falls on both sides: 82 kohm at 0.56 V for a PMOS of
  1.3u, 57 kohm at 0.54 V for 2.6u. A PMOS in a well tied to the signal
  node would put about 1 pF of well on each of biquad B's X nodes, a lower
  common mode needs a new op-amp input stage, and a boosted gate rail needs
  a pump clock near the band.
- Every bank unit is now a transmission gate of the NMOS 1.3u/0.13u on the
  word bit and a PMOS 1.3u/0.13u on its complement, bulk on VDDA, so a
  unit's Ron C is 0.80 ns or less at every level at slow_cold. The
  complement lines come from six sg13g2_inv_4 on VDDA beside the word
  drivers.
- The review of this choice (design review, section 5) measured the first
  plan's PMOS of 2.6u. Its junctions cost op-amp A 10 deg of loop margin at
  word 0 and moved the C1 banks' step per code. The PMOS is 1.3u.
- With the transmission gates the calibrated edges fell by 1.4 to 1.7 % at
  tt, slow_hot and fast_hot and stayed at slow_cold, where the NMOS had left
  part of every bank open. The slave's fixed part went from 44.5 to 43 units
  per n (42 units and four quarter units). Calib runs at the four corners
  then gave 1.002, 0.990, 1.015 and 0.995 MHz at the master's unchanged
  words 34, 22, 19 and 51, against 0.999, 0.969, 1.009 and 0.995 before.
- At slow_cold op-amp A's tail left saturation once the driver's common mode
  was 45 mV below VCM (a DC sweep of the linearity bench's source, 31 mV
  above saturation at VCM, 3.9 mV below it at -50 mV). A tail biased from a
  diode of its own at a quarter of VBL's density stopped every operating
  point of the linearity bench from converging, and so did the same branch
  at half and at equal density, although the last is the same circuit. The
  input pair now sits in an isolated p-well on NTAIL, so that it has no
  body effect. The tail is then 50 mV above saturation at VCM and 11 mV at
  VCM - 50 mV. With the isolation n-well on VDDA its 1.08 pF to the p-well
  cut op-amp A's common-mode margin to 39.9 deg at ff, 1.08 V and -20 C. On
  NTAIL it adds 77 fF, and that margin is 56.7 deg.
- The linearity bench's operating point at VCM - 50 mV failed Newton, gmin
  and source stepping with op-amp A's tail guessed at 0.2 V. The guess now
  follows the driver's common mode.

14. Benches with real parts
===========================

- The core bench and the model's table deck drove the core's selects from
  B-sources and made RSTI with two ideal switches that closed VINT's reset
  as soon as VINT passed VCOMP. Both now drive the core through copies of
  rct_master's kit cells, and RSTI comes from rct_comp on a clock through
  100 ohm. The real reset closes only at the clock edge, so VINT overshoots
  VCOMP, and each slot's low time grows with the code (375 to 830 ns, sized
  with 5 % of margin at slow_hot, the slowest corner).
- The first cut stopped at slot 129 (code 0 with SW1 high, after code 63).
  The word changes about 2 ns before the reset closes, and that kick took the
  overshooting VINT below VCOMP and back, so the crossing was found before
  the release. The crossing is sought from the release on.
- Against the ideal drive, the charge times at slow_cold are 4.8 ns (code 0)
  to 4.1 ns (code 63) longer with SW1 low and 2.2 to 1.7 ns with SW1 high,
  c_zero_ff is 9.6 fF higher and the DNL 0.072 LSB (0.068 before). The
  reset releases VINT 2 to 3 mV below zero after its charge injection. The
  bench takes 550 CPU seconds at slow_cold against 290, with 632
  transistors against 448.
- The mirror deck held VINT with a VCVS. VINT is now held through about
  1 kohm of rppd from a source that one operating-point trim sets to VCOMP,
  and the current is read at VINT's end of the resistor, because the rppd
  leaks about 2 pA to the substrate. At tt the figures moved by under
  0.01 %, and the leakage's SW1-dependent part (0.083 nA) is printed.
- The loop bench handed each op-amp VCM through a VCVS copy. The CMFB
  injection is now a series source in VCM from the bias cell. The bias
  bench loaded VBN with two transistors on a VCVS, and now loads it with the
  slave at word 32 and IBT with rct_iref.

15. Comparator offset in mismatch
=================================

- The model's comparator deck swept +-30 mV around VCOMP, and a mismatch
  sample whose offset lay outside stopped the deck. For a mismatch draw the
  coarse sweep is widened to +-100 mV with the same step (61 decisions).
  A first try with five passes in place of four put the finest step at
  10 uV, where half of the samples failed to bracket the flip.
- The draw of 30 samples at tt (seed 7) measured 24. Their offset has a mean
  of -3.0 mV and a standard deviation of 12.9 mV, so the mean less three
  deviations is -41.6 mV, just outside the -40 mV of the model's sweep. In
  two of the other samples the comparator left 31 and 46 of the 61 coarse
  decisions undecided 300 ns after the clock edge. That was not analysed,
  and it may be a latch that does not resolve under that mismatch, which the
  master would meet too. Two left 6 decisions undecided in a fine sweep,
  and two did not bracket the flip in the finest one. The input pair is
  2u/0.26u and the latch devices 0.5u and 1u at 0.13u, so a larger pair and
  latch are the next step. This stays on the pending list.

16. Device order and the banks bench
====================================

- With rct_comp's schematic wired, xschem writes the same 23 devices in
  another order. The banks bench then stopped at fast_hot at 7.76 us on a
  timestep too small at the bias cell's start-up node NST, in the clean-clone
  CI run of commit 2755aff, and ran through with the old netlist in place of
  the new. A 10 fF wire estimate on NST moved the stop to tt at 6.76 us.
  rct_comp's instances are kept in the order of the netlist before the
  wiring, which gives that netlist byte for byte, and the banks bench passes
  at every corner again. The bench stays sensitive to the solver's path near
  NST, which was not resolved.

17. CI time with the real benches
=================================

- The clean-clone CI run of commit 2755aff took 34.0 minutes of wall time
  and 217.8 CPU minutes. Its banks bench stopped at fast_hot (section 16).
  rctune's nine calib runs took eight slots for 965 to 1025 s, because
  rct_tunecore's four core bench runs shared the cores, the ninth ran to
  1573 s, and the model bench started at 1040 s and ran alone to 1876 s
  (tune deck 363 s, table deck 312 s, comparator deck 72 s at slow_cold,
  one after another).
- The model bench now runs its decks side by side (one single-threaded
  ngspice each, in folders of their own), and rctune's sign-off gets ten
  slots. The run of commit d1dbd05 met every row and caught every fault in
  30.3 minutes of wall time (1816.5 s by the script's own timer) and 217.0
  CPU minutes. Its calib runs ended by 1261 s, and three model bench runs
  that started at about 1150 s ran on to 1654 s.
- At about 217 CPU minutes on eight cores the run cannot end before about
  27 minutes, and the planted faults add 143 s after the rows. rctune's
  sign-off gets sixteen slots, so that the model bench starts with the
  calib runs.
- The run of commit 0c31383, with sixteen slots, ended in 26.5 minutes of
  wall time and 203.1 CPU minutes with every rctune row met, but the four
  core bench runs of rct_tunecore, which took about 550 s each alone, shared
  the cores with about thirty processes and passed the bench's 20-minute
  limit. The core bench's limit is 30 minutes, as the calib and model
  benches' are.
- The run of commit 6610f82 met every row in both configurations and caught
  every planted fault in 28.3 minutes of wall time and 216.2 CPU minutes.
- The clean-clone CI run of commit 3537990 took 40.1 minutes and gave no
  calib figure. Every calib run, three of the four model bench runs and
  every core bench run ran past the 30-minute limit. On this host one calib
  run at tt takes 1221 CPU seconds with the earlier biquad counts and 1218 s
  with the present ones (the bench-time command, both at once, by hand),
  against 466 s on the host of the earlier records, so the host is about
  2.6 times slower and the change of counts costs nothing. The calib, model
  and core benches, and the model bench's own decks, have a 90-minute limit.
- The run of commit c8d70a0 met every row in both configurations and caught
  every planted fault in 58.5 minutes of wall time and 447.0 CPU minutes.

18. Passband ripple
===================

- Once calib printed the passband ripple (largest less smallest gain from
  10 kHz to the edge), its run at tt (``signoff sim signoff/rctune.toml
  calib --corner tt``, before the change) gave 0.774 dB at code 34 against
  the 0.5 dB of the specification: DC 11.71 dB, peaks 12.37 and 12.47 dB at
  408 and 924 kHz, valley 11.92 dB. The slave alone at each corner's
  calibrated word gave 0.70 to 0.82 dB through 100 ohm per side and 0.68 dB
  at tt through 0 ohm. Between the second peak and the valley alone those
  decks gave 0.51 to 0.56 dB.
- The cause is the level below about 200 kHz. Op-amp A's finite DC gain in
  biquad A's noise gain of 6.6, and the source in series with R1, take 0.1
  to 0.3 dB off the low-frequency gain, while the high-Q peak is where the
  sizes put it. The deficit was largest at slow_hot. The sizes had been
  pre-distorted for the edge and the peaks only, and neither the edge nor
  the attenuation at 4 MHz sees the low-frequency level.
- Both sections' Q is now set under the ideal 0.5 dB Chebyshev's, so that
  the DC level and the valley stay inside the ripple with the peaks. C1 of
  biquad A went from 19 to 16 n per bank and C1 of biquad B from 45 to 44,
  biquad A's R3 from 2.5 to 2.55 units, biquad B's R1 and R2 from 4/3 to
  7/6 units and its R3 from 6 to 6.9 units. R1 and R2 of biquad A are
  unchanged, so the input resistance and op-amp A's input common mode stay
  as they were. The counts were chosen with .ac decks of the slave alone
  (ngspice by hand, schematic, not recorded), at each corner's calibrated
  word through 0 and 100 ohm per side: a fit of continuous scales on each
  resistor's units first, then a search over series-parallel sets near it.
  The set kept holds the second peak above the first at every corner, so
  that each corner's edge at its word stays within 0.1 % of the earlier
  design's. With a first peak above the second, the edge fell by up to
  0.5 % at slow_cold and rose by 0.4 % at slow_hot. Op-amp A's DC gain was
  not raised, because the op-amp serves both sections and carries the loop
  and common-mode rows.
- Checks by hand on the change, one bench at one corner each: calib at
  slow_hot through 100 ohm gave a ripple of 0.500 dB with 0.440 dB up to
  the last peak (the figure that shows the margin), edge 1.0150 MHz, 54.04
  dB at 4 MHz and 82.4 uVrms. The loop bench at fast_hot gave op-amp A
  65.3 deg (65.1 before). The linearity bench at slow_hot with the driver's
  common mode at VCM - 50 mV gave op-amp A's tail 6.19 mV below saturation
  (6.2 before) and IM3 -71.6 dBc. The slave alone at slow_cold at code 18,
  the code of the worst mismatch sample of the slow_cold draw, gives
  1.0524 MHz against 1.0528 before.
- In the CI run of commit c8d70a0 the ripple up to the last peak is 0.366
  to 0.440 dB over the corners and 0.379 to 0.408 dB in the five mismatch
  samples. The samples' words differ from the earlier run's although the
  master is the same, so the changed netlist gave them other mismatch
  draws, and their edges (0.990 to 1.028 MHz) are not an effect of the
  counts.
- calib through 0 ohm per side was run once by hand at the four corners, on
  a copy of the tree whose calib deck had the source resistors replaced by
  0 V sources. It gave a ripple of 0.500 dB at every corner, 0.389 to 0.438
  dB up to the last peak, edges of 0.9906 to 1.0158 MHz at the same codes
  as through 100 ohm, 54.04 to 54.94 dB at 4 MHz and 70.3 to 81.4 uVrms.

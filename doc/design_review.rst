Design review
=============

The plan of fuslc was reviewed before any design work by reviewers who had no part in it. Each
worked concrete cases through the plan against the requirements and the locked specification,
some of them with short ngspice runs, and reported only faults with a failing case. Every fault
was fixed in the plan. A second set of cases was found later by reading the plan (rows 12 to 14),
and each change to the architecture since then gets one reviewer who sees only the requirements
and the change (rows 15 onwards).

The last column names the test or run that covers each fix. "Not built yet" means that the part
is still on the pending list, and the rule is part of that part's description.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A w = 4 um, ng = 4 varactor unit reads 7.88 fF in the schematic at VTUNE = 0.1 V
       (rfmode = 1, 60 GHz), but Magic extracts it as four ng = 1 devices that read 10.98 fF
       (+39 %, +15 % at 1.9 V). A tank centred at 60 GHz in the schematic lands near 56.6 GHz
       after extraction, below the 57 GHz floor. LVS merges parallel devices and cannot see it.
     - high
     - The schematic writes one device per finger, the form Magic extracts, and the tank study
       uses that form. The varactor bench compares an extracted unit with its schematic at
       60 GHz (C and Q within 5 %).
     - The one-device-a-finger schematic is built (tests/test_cells.py). Our own extraction
       keeps rfmode = 1, and the 5 % compare of its finger with the schematic fails and is a
       listed miss (tests/test_extract.py). QVCO tune after extraction is not built yet.
   * - 2
     - CI on 2 cores. 256 single-finger varactors with 12 HBTs and 1,500 capacitors took 44.9 s
       per ns of transient (10.7 s with 64 devices). At 3 ns or more per tuning point, 45 tune
       runs need 24 to 100 CPU minutes where 19 were budgeted.
     - high
     - One transient for the tune bench, with a VTUNE staircase and one start. The varactor
       device count is part of the budget, which is measured on 2 cores with a netlist of the
       extracted size at each review.
     - Not built yet (QVCO benches). See also row 14.
   * - 3
     - The LDO and primitives limits were written with every row stretch, and the sign-off
       refuses an analog configuration in which no binding row is measured. Neither
       configuration could ever pass.
     - high
     - The LDO's HBT breakdown rows and the primitives' mirror accuracy and pair offset are
       binding rows.
     - The primitives' sign-off run measures hbt_pair_offset (met, benches/hbt_pair.sp). Mirror
       accuracy comes with the current mirror bench. The LDO is not built yet.
   * - 4
     - The guard ring fault drops the I core's outer ring, but the pair, varactor and mirror keep
       their own rings, so every device is still inside a closed ring and a check that only asks
       for an enclosing ring passes.
     - high
     - Each block keeps a committed list of its rings and the devices each must enclose, written
       apart from the drawing code, and the check holds the GDS to it. A test removes the outer
       ring and keeps the inner ones.
     - The guard ring check and its list of the primitives' rings are built
       (tests/test_ringcheck.py removes an outer ring and keeps the inner ones; ``make rings``;
       the primitives' fault diff_pair_ring_dropped). The QVCO's list and its fault
       guard_ring_removed are not built yet.
   * - 5
     - A buffer with its base at VCB = VBE + 0.35 V puts its tail near 0.35 V, so its DC VCE is
       VCCB - 0.35 V, 1.65 V at tt and 1.75 V at fast_cold before any load drop. BVCEO is 1.4 V.
     - high
     - The buffer bases are DC coupled from the tank collectors, so the emitters sit near
       VCC - VBE. The load drop and swing are sized at fast_cold with bcs rppd so that
       VCCB (2.1 V) minus the lowest emitter voltage plus the swing stays at 1.3 V or less.
     - Not built yet (QVCO tune, hbt_vce at fast_cold).
   * - 6
     - At slow_cold (ss, wcs, 1.9 V, -40 C) VBE = 0.968 V puts the Colpitts emitters at 0.932 V.
       With the tail at 0.35 V and 0.5 V for the coupling transistor only 0.08 V remain for the
       emitter swing, and the coupling pair saturates. No CI corner covered it.
     - high
     - VCB = VBE + 0.25 V, a tail VDSAT of 0.15 V or less at ss and -40 C, the stack written out
       with its swings, and slow_cold a CI corner in every locked limits file.
     - slow_cold runs in the primitives' sign-off. QVCO tune at slow_cold is not built yet.
   * - 7
     - With VB from a VCC divider at 0.9 V it falls to 0.855 V at slow_hot, and at VTUNE = 1.9 V
       the varactor sees 1.045 V plus a measured 0.33 V to 0.38 V of swing, 1.38 V at tt,
       above the 1.32 V thin-oxide limit.
     - medium
     - VB = 0.52 VCC within 3 %, the gate swing measured at vtune_max and slow_hot, and VB no
       longer a tuning lever.
     - The varactor bench biases its gates at 0.52 vdd. QVCO tune lv_mos_v at every corner is
       not built yet.
   * - 8
     - The sign-off rewrites a probe ``v(xdut.xcore_i.xpair.e1)`` to
       ``v(xdut.xcore_i_xpair_e1)``, but our own Magic netlist keeps names such as
       ``a_123_456#``, so every stress probe fails with "no such vector" and voids every tune
       run.
     - medium
     - Every probed net is labelled in the top cell with its flattened schematic name, and a test
       checks that each probe name of each bench exists in the extracted netlist.
     - Our own extraction names every port and inductor net from its top cell label, and the
       probe-name test runs on every bench whose cell uses it and on a hand-made bench
       (tests/test_extract.py). QVCO tune is not built yet.
   * - 9
     - VB follows VCC, so supply pushing is about half of KVCO, 1.7 GHz/V to 4.5 GHz/V. With
       100 nV/rtHz from the LDO this alone gives -78 to -70 dBc/Hz at 1 MHz against the
       -80 dBc/Hz stretch row.
     - medium
     - VB and VCB are low-pass filtered to VSS with a corner near 100 kHz, and phase noise is
       measured once with the LDO feeding the QVCO.
     - Not built yet (characterisation run with the LDO).
   * - 10
     - The LDO pass device, about 760 um of hv pMOS with 1.5 pF of gate, slewed by 0.25 mA takes
       about 3 ns, so a 1 ns load step loses about 0.6 V on 50 pF.
     - low
     - The gate is driven through a buffer with dynamic bias, or the step rows stay listed with
       their figures.
     - Not built yet (LDO step bench).
   * - 11
     - A miss found at a crossing corner and listed under ``qvco:spec:ROW`` fails CI, because CI
       does not run that corner and the sign-off fails a pending row under which nothing fails.
     - low
     - Crossing misses are listed as ``scope:crossings:BLOCK:ROW``.
     - Not built yet (crossing runs).

Second set of cases on the plan
-------------------------------

These cases were found by reading the plan and the specification. They concern the QVCO, which
is not built yet, so none of them could be run on the block. The arithmetic of each was
repeated and holds for the plan, so each rule below is part of the QVCO's description and the
case stands under ``scope:block:qvco`` in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - Wire inductance and resistance are not extracted. A 20 um lead from coil to collector at
       about 0.6 pH/um adds 12 pH to a 50 pH half coil and moves 60 GHz to about 54 GHz. The
       coupling wires between cores one coil diameter apart are about 140 um long, about 80 pH
       (+j30 Ohm at 60 GHz), in series with a coupling base of about 50 fF (-j53 Ohm), which more
       than doubles the capacitance the tank sees. Coil-to-coil coupling is missing too. Centre
       frequency, tuning range and phase error could pass the sign-off and fail on silicon.
     - high
     - A project run holds the binding rows (centre_frequency, tuning_range, phase_error) with
       series R and L on the coil-to-collector leads and the coupling wires and the mutual M of
       the two coils, computed from the drawn geometry, with a skin-effect R at the oscillation
       frequency. The inductor model covers the coil between its terminal stubs only, so each
       lead is counted once (rows 21 and 25). A datasheet note does not replace it.
     - Not built yet (inductor model, QVCO leads run).
   * - 13
     - The series coupling allows two modes. With the planned wiring,
       (Y - gm) VI = -gc VQ and (Y - gm) VQ = gc VI, so Y - gm = +j gc or -j gc, giving
       VQ = -j VI or +j VI at two different frequencies. Only the phase shift in the coupling
       path favours Q lagging, and no row measures that margin. The tune bench starts once from
       vtune_min and the startup bench reports only a time, so a part powered up at
       VTUNE = 1.9 V may settle with Q leading (a 180 degree error) while every row passes.
     - high
     - At every corner and at both VTUNE ends a run holds the cores in the +90 degree state by
       quadrature injection (or sets the inductor currents of that state), releases them, and must
       settle at -90 degrees. The phase at release is reported and must lie within 10 degrees of
       +90, and the phase error after settling counts in the phase_error row (row 20). The
       coupling phase shift is sized for this margin in the tank study (60GHz Quadrature
       Voltage-Controlled Oscillator for Radar Application, sections 2.3.3 and 3.4).
     - Not built yet (QVCO mode runs, tank study).
   * - 14
     - The CI budget uses the 64-device speed for a netlist of 256 varactor devices (64 fingers a
       side, two sides, two cores). At 44.9 s per ns, 16 tune runs of 4 ns take 48 CPU minutes,
       not 16. Scaled by the same ratio (44.9 / 10.7), startup and pnoise grow from 8 to about
       34 CPU minutes, and the doubled-finger fault (384 devices, about 67 s per ns) from 9 to
       about 18. The total is 118 to 128 CPU minutes, 68 to 73 minutes on 2 cores at the plan's
       own ratio of wall time to CPU time, above the 60-minute CI limit.
     - high
     - The finger width and count per side are chosen in the tank study on Q and tuning range
       with rfmode = 1, and against a timed extracted netlist of full size (two cores, both
       sides, one device per finger) on 2 cores. The CI budget is recomputed from that run, and
       the tune runs start from a preset steady state (rows 18 and 19). The 64-finger array
       stays in the primitives' sign-off as the first-cut characterisation cell.
     - Not built yet (tank study, CI time record).

First primitives and three rules for the QVCO
----------------------------------------------

The change reviewed here is the first two primitives (the HBT cross-coupled pair and the MOS
varactor array, with their bench) and the rules of rows 12 to 14 as first written. The review
worked its cases with short ngspice, Magic, netgen and KLayout runs in a scratch folder. Its
description of the change said that the sign-off's extraction drops rfmode = 1, which the
extracted netlists of the varactor runs show to be untrue, and rows 16 and 17 rest on that.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - The kit's npn13G2 PCell at Nx = 1 and at Nx = 2, extracted by Magic alone, gives the same
       single device without Nx. Every bench on such a netlist would run the Nx = 2 core as
       Nx = 1 (fT 289 GHz instead of 350 GHz at 5.3 mA, tt).
     - high
     - Already handled in the sign-off's extraction, whose netlists give ``nx=2`` and ``nx=1``
       for the two pairs (``signoff extract`` at commit ff4b1c5). Our own extraction, which
       comes with the inductor, must carry Nx the same way.
     - Sign-off LVS of the pairs. Our own extraction gives the sign-off's npn13G2 lines for
       three pairs (tests/test_extract.py).
   * - 16
     - The extraction drops rfmode = 1, so the varactor rows would be measured without gate
       resistance and q_min would read 13.5 where the RF model gives about 4.5.
     - high
     - None. The sign-off's extraction keeps rfmode = 1 on every finger and adds
       pre_layout = 0. The remaining difference between extracted and schematic fingers comes
       from pre_layout and the wiring (doc/primitives.rst), and the 5 % compare stays open.
     - Varactor bench, extracted and schematic runs in doc/primitives.rst.
   * - 17
     - The extracted ratios (1.86 for one finger, 2.11 for 64) exceed the 1.68 that the model
       without rfmode allows, and the per-finger Cmin falls 23 % from 1 to 64 fingers.
     - medium
     - None. With rfmode = 1 and pre_layout = 0 one finger alone has a ratio of 2.40, and
       0.84 fF of fixed wiring capacitance (buses and ring) brings it to 1.86. The 64-finger
       array shares the same buses over more fingers.
     - Varactor bench, doc/primitives.rst.
   * - 18
     - Choosing the finger width against CI time cannot see the loss if the model has no gate
       resistance. With rfmode = 1 the lowest Q of one finger is 4.51, 4.56, 3.80 and 2.28 at
       w = 1, 2, 4 and 8 um.
     - medium
     - The tank study sizes the varactor on Q and tuning range with rfmode = 1 and gives a table
       of q_min against finger width (row 14).
     - Not built yet (tank study).
   * - 19
     - The smallest QVCO set (4 corners, the +90 degree starts at both VTUNE ends and 12
       mismatch samples) is about 40 runs. At 4 ns each and 44.9 s per ns that is 60 minutes
       on 2 cores before DRC, LVS, extraction, the primitives, the LDO and phase noise, and the
       extracted netlist will be slower than the schematic one that was timed.
     - high
     - The tune runs start from a preset steady state (about 1.5 ns each), and the budget is
       timed on the extracted netlist at one thread per run (row 14).
     - Not built yet (QVCO benches, CI time record).
   * - 20
     - A +90 degree preset made from node voltages alone does not set the mode. Three such
       presets reached -90 degrees within 0.5 ns whatever their start, while a true +90 degree
       state (inductor currents set) held for 20 ns at coupling phase shifts of 0 to 30 degrees
       (58.8 GHz against 61.1 GHz). A voltage-only start passes a design that can lock with Q
       leading.
     - high
     - The +90 degree state is forced by quadrature injection or by the inductor currents,
       the phase at release is reported and checked, and a planted case with no coupling phase
       shift must fail that run (row 13).
     - Not built yet (QVCO mode runs and their planted case).
   * - 21
     - A TopMetal2 coil under the IND marker extracts in Magic as one net, so the extracted tank
       has no inductor. If the coil model and the leads run both carry the leads, they count
       twice (a 50 um by 5 um TopMetal2 lead pair is about 31 pH differential).
     - high
     - Our own extraction cuts the winding at its electrical midpoint, so Magic's wiring
       capacitance of the coil stays on its pins, and puts the model between the pins. Since row
       30 the leads up to the pins are drawn in the coil cell and carried by its model, so the
       leads run adds only what lies beyond the pins. Each coil model must appear once and the
       lead L must equal the geometry sum.
     - tests/test_extract.py (the cut splits a loop, the inductor line appears once as in the
       schematic, a missing pin label fails); tests/test_inductor_model.py (lead L against a hand
       bar). The leads run is not built yet (QVCO).
   * - 22
     - The E1 and E2 Metal3 straps of the pair were 0.66 um wide and 0.21 um apart over more
       than 1 um, against the 0.24 um of Mn.e. The kit's KLayout deck gave no marker, and
       hbt_xpair_nx10_n4_s0 passed DRC in that form.
     - medium
     - The straps are 0.25 um apart. fuslc.wide_spacing holds every cell's painted Metal2 to
       Metal5 to Mn.e where both lines are wide, and the deck's miss is a ``tool:`` row in
       signoff/pending.
     - tests/test_wide_spacing.py, the primitives' DRC.
   * - 23
     - With the gate at 0.52 vdd and T from 0.1 V to 1.9 V the bench covers +0.99 V to -0.81 V
       of gate-to-channel voltage at fast_cold, not the -0.9 V to 0.9 V that defines the
       varactor rows. At VTUNE = 0.1 V the DC \|VGS\| of 0.99 V leaves 0.33 V of peak swing
       below the 1.32 V thin-oxide row.
     - medium
     - The gates stay at 0.52 vdd and T follows them, so the gate-to-channel voltage runs from
       -0.9 V to 0.9 V at every corner. The swing at VTUNE = 0.1 V is bounded in the tank study.
     - Varactor bench. Not built yet for the swing (tank study, QVCO lv_mos_v).
   * - 24
     - With two or more devices a side, ABBA with side 2 turned puts side 1 at both row ends and
       side 2 in the middle. Edge and thermal effects then become a systematic offset, which
       the mismatch samples do not show.
     - low
     - End dummy devices for both pairs come with the differential pair's dummies. The QVCO's
       first cut uses one device a side, whose layout maps onto itself under the 180-degree turn.
     - Both pairs take end dummies (``dummies``, sign-off cells ``hbt_xpair_nx2_n1_s0_d1``,
       ``hbt_dpair_nx2_n1_side_d1`` and the range edges), tests/test_pairs_and_rings.py. The
       QVCO's choice of dummies is made with its layout.
   * - 25
     - At 60 GHz the skin depth of TopMetal2 is 0.37 um, so a 5 um by 3 um lead has about 2.5
       times its DC resistance.
     - low
     - The leads run uses a skin-effect R at the oscillation frequency (row 12).
     - Not built yet (QVCO leads run).

The other primitives and the guard ring check
---------------------------------------------

The change reviewed here is step 2 of the plan at commit fb1aed6: the guard ring as a placed cell
with its sample cells, the HBT differential pair and end dummies for both pairs, the MIM and rppd
arrays, the current mirrors, the guard ring check with the ring list of the sign-off cells and its
planted fault, and the benches hbt_pair, mirror, cap_array and res_array. One reviewer who had no
part in it got the issue, the plan and the locked limits, and worked cases with a clean-clone
.ci/run on 2 cores, DRC and LVS of about 400 accepted parameter sets outside the sign-off list,
the benches through ``signoff sim``, its own ngspice deck of the kit npn13G2 and the ring check on
edited GDS. It reported four faults. Each was checked and fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 26
     - The ring check never reported an npn13G2 without a guard ring. With the instance ``ring``
       deleted from ``hbt_dpair_nx2_n1_side_d1`` and ``hbt_xpair_nx2_n1_s0_d1`` and no ring
       listed, it printed PASS, because the kit's npn13G2 cell holds a closed frame of substrate
       ties around its own TRANS shape.
     - medium
     - An npn13G2 stands for the outline of the cell that holds its TRANS shape, which its own
       frame cannot enclose. The same two edited GDS now give every device (8 faults). A frame
       drawn in a cell above TRANS is still blind, and stays a listed miss.
     - tests/test_ringcheck.py (kit-like npn with and without its ring, the listed miss)
   * - 27
     - Accepted ring widths drew M1.c1 markers at the outer corners: 1.2, 2.58 and 3.67 um, both
       kinds and both metals, 3 of 32 widths tried. A random draw found 1.285 and 2.81 um too.
     - medium
     - Metal1 covers the whole tie diffusion, so every contact has 0.14 um of Metal1 around it.
       The five widths, both kinds and both metals, were drawn again and passed DRC and LVS.
     - Sign-off cells at 1.2 um (n-well), 1.285 um and 2.81 um (substrate);
       tests/test_pairs_and_rings.py
   * - 28
     - ``metal = 2`` at a ring width of 0.58 to 0.595 um drew Metal2 with no Via1, because the
       0.30 um contact strip less the via insets leaves 0.18 um. The Metal2 floated and a block
       that joined SUB on Metal2 only would have been open.
     - low
     - Metal2 and its Via1 take the whole ring width. The 0.58 um ring with Metal2 holds 24 Via1
       cuts.
     - Sign-off cell ``sample_guard_ring_sub_2p5x2p5_w058_m2``; tests/test_pairs_and_rings.py
   * - 29
     - ``VaractorArray(w=0.3, l=10.0, fingers=64, per_row=64, dummies=0)`` was accepted and then
       failed in ``build`` on the guard ring's 500 um box after kit files were written. The same
       set built and passed at c2ffe62, before the ring became a cell.
     - low
     - The array estimates its ring box from its parameters and refuses one over 500 um before
       any file is written, as the pairs and mirrors do.
     - Sign-off cell ``varactor_w03_l10_f47_d0_r47`` (491.6 um box); tests/test_cells.py refuses
       48 fingers a row

Checked and sound in the same turn: the clean-clone .ci/run ended SIGNOFF OPEN with only
mirror_accuracy open and listed; every bench figure in doc/primitives.rst was reproduced by
``signoff sim``; the hand compares catch a factor of 2 and a swapped sense; fT by extrapolation
agrees at 20, 50 and 100 GHz (327.6 to 333.0 GHz for the kit device) while |h21| = 1 lies at
405 GHz; the extracted first-cut pair carries 0.30 fF between B1 and B2; the committed views equal
fresh ones; the pending list only drops or narrows locked rows. The offset of the LDO's pair at
slow_hot with the same 12 seeds reaches -2.72 mV, inside 3 mV with little margin (the row is held
at tt).

Review of the changed plan, second turn
---------------------------------------

The plan was changed after the first primitives landed: the coupling mode and its phase shift,
the leads run, the varactor model notes and a new CI budget. One reviewer who had no part in the
change got the requirements and the whole plan, worked cases by reading and with short ngspice
runs of one varactor finger, and reported four faults, lettered A to D in the plan's own record.
They take rows 30 to 33 here.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 30 (A)
     - The sign-off holds centre_frequency on a netlist without leads and the leads run holds it
       with them. With 12 pH of lead on a 50 pH half coil the two differ by a factor of 1.114,
       more than the whole 57 GHz to 63 GHz window (1.105).
     - high
     - The inductor cell covers the coil and its leads to the pins, and its model carries them
       through the instance parameters ``lead_l``, ``lead_w``, ``tap_l`` and ``tap_w``, written
       the same way in the schematic and in our extraction. What stays outside (the coupling
       wires) is bounded by the floorplan rule of the plan, a frequency ratio of 1.069 or less.
     - The inductor cells with leads and the tank test cell pass drc, lvs and pex on our
       extraction (``signoff run signoff/primitives.toml``); tests/test_inductor_model.py (lead L
       against a hand-calculated bar); tests/test_extract.py (the instance line keeps the lead
       parameters); tests/test_tank.py runs the tank bench at tt and holds the open-tap resonance
       to 1/(2 pi sqrt(L C)) with the leads in L, and fails without them. The sign-off itself
       does not run the tank bench, because no locked row uses it. The floorplan rule and the
       leads run are not built yet (QVCO).
   * - 31 (B)
     - Our own extraction wrote sg13_lv_nmos without pre_layout, so the model kept its default of
       1 and counted the overlap and fringe capacitance twice. One w = 2 um finger read 4.61 fF
       and 2.12 fF against 3.27 fF and 1.36 fF at pre_layout = 0, and the first-cut band fell by
       about 5.7 %.
     - high
     - Our extraction writes pre_layout = 0 on every sg13 MOS and rfmode = 1 on every finger
       whose schematic device has it, as the sign-off's own does.
     - tests/test_extract.py: one finger and an 8-finger array against ``signoff extract`` of
       the same cell, C and Q at 60 GHz within 2 % (equal to four digits), and the same compare
       failing with rfmode removed.
   * - 32 (C)
     - The faults line of the CI budget (6 CPU minutes) cannot hold the doubled-finger fault,
       which re-runs phase_error at four corners with 1.5 times the varactor devices.
     - medium
     - Each fault is budgeted as the rows it re-runs at its own device count plus its rebuild,
       15 CPU minutes for the three, and the table is fitted to 81 CPU minutes on 2 cores.
     - Not built yet (CI budget of step 5).
   * - 33 (D)
     - VB and VCB are filtered near 100 kHz, so from a 100 ps supply ramp the coupling bases wait
       microseconds, a thousand times the 2 ns start-up row.
     - low
     - The start-up bench starts from the tail enable with VB and VCB settled, or the filters
       carry a power-on bypass, and the bench reports VB and VCB when it measures.
     - Not built yet (start-up bench).

The inductor, its model and our own extraction
----------------------------------------------

The change reviewed here is step 3 of the plan at commit bb34aee: the spiral inductor with its
leads, its lumped model and the generated model file, our own Magic extraction with its mends,
the tank test cell composed of our own cells with its bench, and the build of a cell after the
cells it places. One reviewer who had no part in it got the issue, the plan, the locked limits and
the project's rules. It worked cases with a clean-clone .ci/run on 2 cores (8 min 46 s, 10.3 CPU
minutes, SIGNOFF OPEN on the listed mirror row only), the whole sign-off, 20,000 random inductor
parameter sets given to the primitive and the model, DRC, LVS and pex of ten random accepted
coils, its own ngspice decks of the model and of the tank, and planted errors in copies of the
model and the netlist. It reported four faults. Each was checked and fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 34
     - Our extraction lost most of the coil's capacitance. Magic reads the keep-out's nofill
       layers as obstructions that shield the winding, and pre_layout = 0 had zeroed the
       model's oxide capacitance. The QVCO coil's LA half read 2.19 fF to SUB against 8.62 fF
       without nofill and 10.26 fF in the model, and the tank ran 3.9 % high (61.03 GHz against
       58.64 GHz at tt), the size of row 31.
     - high
     - Our extraction drops every nofill layer (datatype 23) before Magic reads the layout. The
       hand-made coil of the tests carries the nofill layers.
     - tests/test_extract.py (the hand-made loop gives the same LA to SUB capacitance with and
       without nofill, within 1 %; the QVCO coil's LA to SUB capacitance against the model's
       oxide capacitance at LA, within 20 %)
   * - 35
     - With the tap grounded the tank's differential resonance (61.03 GHz) lay 1 % from its
       common-mode one (61.66 GHz), and the varactor's junctions on N coupled the two. The
       bench's Q (16.95) was not the tank's (13.8 by 1/(1/Q_C + 1/Q_L), 13.70 with the tap
       open) and swung from 11.0 to 24.2 over the corners. Q had no hand compare, and the
       coupled mode is what hid the leads from the 3 % band.
     - medium
     - The bench runs three copies: tap grounded (the QVCO's case), tap open (the plain
       differential tank) and the common mode. The hand compares hold the open copy's
       resonance to 1/(2 pi sqrt(L C)) and its Q to 1/(1/Q_C + 1/Q_L).
     - tests/test_tank.py (57.830 GHz against 57.860 GHz, Q 14.16 against 14.41; both fail with
       L doubled, the leads left out or a lossless coil); the tap-grounded leads case stays a
       listed miss
   * - 36
     - The sign-off never ran the tank bench ("not run, as no row uses them: tank"), while the
       notes named it as covering the resonance and printed figures without their command.
     - low
     - The notes say that the sign-off does not run the bench and why, and give the figures of
       ``signoff sim`` with the commit. tests/test_tank.py runs the deck on every test run.
     - doc/primitives.rst (Tank test cell), row 30
   * - 37
     - tests/test_tank_measure.py skipped its ngspice case when ngspice was missing, so a check
       that could not run passed.
     - low
     - The case fails when ngspice is not on PATH.
     - tests/test_tank_measure.py

Checked and sound in the same turn: the model accepts every one of 5,548 accepted coils out of
20,000 random draws; ten random accepted coils passed drc, lvs and pex; the SPICE model equals
the Python equations to four digits; every figure in doc/inductor_model.rst was reproduced by
``python -m fuslc.inductor_model --report``; the tank compare catches a swapped tap or lead
coupling, a doubled half coil and dropped leads, while a coil left at pre_layout = 1 is caught by
the extraction tests instead; the unit tests take 4 min 13 s on 2 cores, 80 s of it the refit of
the tap coupling.

Review of the changed plan, third turn
--------------------------------------

The plan was changed after the inductor, its model and our own extraction landed: the tail
mirror's reference follows the tail's mean, the inductor model gives L and R at its operating
frequency, and step 6 was split. One reviewer who had no part in the change got the
requirements, the whole plan and the drafts of the next work items, and reported five faults,
lettered E to I in the plan's own record. Row H concerns the inductor model and takes row 38 here;
rows E, F, G and I belong to the tail mirror and to step 6 and are recorded with them.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 38 (H)
     - The inductor repair asked the unit tests to hold the SPICE file against a 60 GHz filament
       solve at the edge cells. A whole-coil solve of the three-turn d = 133.67 um edge coil has
       about 12,600 unknowns, a day of CPU in pure Python, and that coil is not lumped at 60 GHz
       (about 1.96 mm of winding, 0.8 of a wavelength in the oxide).
     - medium
     - ``make models`` runs the solves outside CI (fuslc/filament.py in numpy, the grid graded
       to the least skin depth at which each coil is solved, 106 CPU minutes for 1420 coils and
       the named ones) and commits them as tables with their generator named.
       The fit at a frequency takes only coils whose conductor is at most a tenth of a wavelength
       in the oxide there. Python refuses the figures of a coil where it is not lumped, and the
       long edge coils are held at the highest sample frequency where they are (that
       three-turn coil at 5 GHz, 2740 filaments).
     - tests/test_inductor_model.py (the SPICE file against the committed solves of every named
       coil; the fit of the committed table equals the committed coefficients; the lumped bound
       and the fit's frequency range refused); tests/test_inductor_solve.py (one small coil solved
       in the test run against its committed row; the solve refuses a coil that is not lumped);
       tests/test_filament.py (the solver against hand cases)

The inductor model at its operating frequency
---------------------------------------------

The change reviewed here is the repair of the inductor model at commit 2cb9774: the filament
solver, the solves and the fit that ``make models`` commits, the model's ranges narrowed to the
drawn coil, the lumped bound, and the tank rerun on the new model. One reviewer who had no part
in it got the issue and the change. It ran the model's tests, hand cases of its own (a closed
square loop, a coaxial line with and without an offset, the QVCO coil turned, mirrored and with
every bar reversed), 75 coils drawn apart from the fit at 60 GHz, ngspice against Python at 57
and 63 GHz and at -40 C, and the fit with 1, 2 and 4 BLAS threads. It reported eight faults.
Each was checked and fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 39
     - A long coil was neither refused nor given a frequency where it is lumped. The sign-off
       cell ``ind2_d133p67_w20_s2_n3_l20_lw20`` at its default of 60 GHz read -2.64 Ohm and
       1.75 nH in ngspice, where the solve at 5 GHz gives 3.42 Ohm and 2.05 nH; six of the ten
       sign-off coils are not lumped at 60 GHz.
     - high
     - The primitive writes ``frequency`` on the instance line at the top of the coil's lumped
       band, rounded down to three digits, where that is under 60 GHz. The SPICE file holds R at
       or above the DC resistance, where a fit far outside its samples could fall below it.
     - tests/test_inductor_model.py (every sign-off coil is lumped at its instance frequency;
       the three-turn edge coil left at 60 GHz reads its DC R)
   * - 40
     - R missed the 10 % bar inside the accepted range: the three-turn d = 133.67 um coil read
       -13.7 % at 7.3 GHz and -40 C, and -7.1 % at 27 C, because the samples stopped at the
       highest sample frequency and at 27 C, and cold acts as a higher frequency.
     - medium
     - Every sample coil is also solved at the top of its lumped band at 27 C and -40 C and at
       1 GHz and 125 C, and every named coil at its check frequency at -40 C and 125 C.
     - tests/test_inductor_model.py (the named coils at -40 C and 125 C)
   * - 41
     - The notes' weaknesses still named effects that the model could apply: the common-mode R
       was not fitted (-17.6 % on a coil apart from the fit), and L of inductor2 stayed at its
       27 C skin depth although only the K element of inductor3 had stopped ngspice.
     - medium
     - The common-mode R is fitted and realised in the tap branch, down to a floor where the
       passive network cannot go lower. L follows the temperature on both devices; only the
       coupling factor of the halves keeps the features of 27 C.
     - tests/test_inductor_model.py (the common-mode R of the tapped named coils within 10 %;
       the QVCO coil's L and R against the solve at -40 C and 125 C)
   * - 42
     - A named coil could drop out of the check table with no test failing, because the cases
       were built from the table itself.
     - medium
     - A test holds the table's rows to the named coils times their check points, geometry and
       all, and a copy of the table with one row taken out fails it.
     - tests/test_inductor_model.py
   * - 43
     - The model took multi-turn coils that the primitive refuses and the solve cannot describe
       (130 of 6000 random draws), because its crossing check was looser than the drawn
       crossing's via pads.
     - low
     - The model checks the crossing's pads and the tap with its extraction cuts as the coil
       draws them.
     - tests/test_inductor_model.py (600 random draws: every coil the primitive draws is
       accepted, and every other coil the model accepts is refused by the primitive for its
       keep-out or guard ring only)
   * - 44
     - Several pytest.approx calls in henries and farads kept the default absolute tolerance of
       1e-12, so they accepted almost any value.
     - medium
     - Those comparisons are made in pH and aF with abs = 0.
     - tests/test_inductor_model.py
   * - 45
     - The strict xfail of the 20 um skin resistance named no exception.
     - low
     - It names AssertionError.
     - tests/test_inductor_model.py
   * - 46
     - The notes no longer recorded a whole sign-off run after the change.
     - low
     - doc/primitives.rst names the run and its commit.
     - doc/primitives.rst (Tank test cell)

Checked and sound in the same turn: the solver against a closed square loop (298.46 pH against
298.63 pH) and a coaxial line at a / delta = 10, concentric and offset (+0.32 % and +0.58 %);
the QVCO coil turned by 30 or 90 degrees, mirrored or with every bar reversed gives the same
figures to 2e-13; 75 coils drawn apart from the fit at 60 GHz were within 2.2 % in L, 2.3 % in R
and 3.4 % in the common-mode L; the QVCO coil at 57, 63, 45 and 2.5 GHz within 0.73 % in L and
1.1 % in R; ngspice equals Python at 57 and 63 GHz and at -40 C; the fit gives the same text with
1, 2 and 4 BLAS threads, and ``sample_plan()`` regenerates every case of the table.

Tests that could not fail
-------------------------

Thirty small bugs were planted one at a time in copies of the measurement code, the guard ring
check, the wide-spacing check, the mends of our extraction and the inductor model (a score with
a fixed seed, not a gate), and the unit tests caught 25. The five survivors and the fault in the
tests that let them through take the rows below. The five bugs that survived are kept as patches
in tests/faults/unit/. tests/test_planted_bugs.py applies each to a copy of the project and
requires every test that its header names to fail there, and to pass in an unpatched copy.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 47
     - 68 pytest.approx calls in tests/ gave no absolute tolerance. They kept the default 1e-12,
       which accepts any value in farads or henries. The QVCO coil's LA to SUB capacitance
       against the model (the test of the nofill fix of row 34) and the varactor's extracted
       capacitance against its schematic took 0 F.
     - high
     - Every approx call states abs: abs = 0 for SI figures and for figures in fF, GHz, kOhm,
       percent and Q, abs = 1e-6 for lengths in um. The whole unit suite was then run, and every
       case that passed before still passed, so no case became a listed miss.
     - tests/test_suite_rules.py fails on any approx call in tests/ or fuslc/ with no abs, and
       on any numpy allclose or isclose with no atol. tests/cases/tolerance_faults.py gives it
       nine marked faults and six correct calls.
   * - 48
     - Three strict xfails named no exception, so any error passed as the listed miss. One of
       them is the label off its metal (tests/test_tools.py). A non-strict xfail would pass
       either way.
     - medium
     - Each names the exception of its miss: AssertionError, or pytest's Failed where
       pytest.raises saw no error.
     - tests/test_suite_rules.py fails on an xfail that is not strict or names no exception,
       whether it is a mark, a mark on a pytest.param or pytest.xfail() in a test body.
   * - 49
     - The range-corner sweep of the inductor model could raise a ParameterError and still pass
       as the listed miss of ``test_coil_formula_at_range_corners``.
     - medium
     - The four corner xfails name AssertionError (since issue 16). The planted bug is kept.
     - tests/faults/unit/range_corner_diameter.patch
   * - 50
     - An emitter window with no Metal1 net over it gave an IndexError where the net count
       check was loosened to ``> 1``; no test fed that case.
     - medium
     - Two cases feed the mend an npn13G2 whose emitter label is on no node, or on a node with
       no net of the cell. Both must give the ToolError that names the device and the window.
       One further case takes the emitter net through to the device line.
     - tests/test_extract.py; tests/faults/unit/emitter_window_without_net.patch
   * - 51
     - ``right_kohm`` of the resistor array bench divided by 1e6 passed, since no test read that
       figure.
     - medium
     - A hand case: 1.5 V across 150 kOhm and 50 kOhm, each side, the mean and the mismatch
       (100 %).
     - tests/test_passive_measure.py; tests/faults/unit/res_right_kohm_scale.patch
   * - 52
     - The measure modules' figures printed with three significant digits passed. signoff judges
       the printed value, so rounding can move a figure across a limit: a cv_ratio of 1.7951
       prints as 1.8 against its minimum of 1.8. Six digits can also be up to 5e-6 off.
     - high
     - The measure modules print ten significant digits. Each module's printed figures are read
       back and held to its computed figures within 1e-6, on inputs that six digits do not
       hold (varactor, tank and resistor array).
     - tests/test_passive_measure.py, tests/test_varactor_measure.py,
       tests/test_tank_measure.py; tests/faults/unit/printed_three_digits.patch
   * - 53
     - The HBT pair bench printed fT, offset and collector current with ngspice's ``echo
       $&vector``, which rounds to six significant digits. This case came from the search of
       this repair.
     - medium
     - The bench prints them with ``print``, which gives seven digits.
     - tests/test_hbt_pair_bench.py reads each printed figure back against a 12-digit print of
       the same vector. tests/test_bench_printing.py fails on any bench line that echoes a
       vector, and shows on ngspice that ``print`` holds 123.456789 within 1e-6 and ``echo``
       does not.
   * - 54
     - A drawn MOS that carries rfmode kept it where the line read rfmode instead of removing
       it. Today this is equivalent, because the kit's Magic extraction writes no rfmode.
     - low
     - Two cases: a drawn finger with rfmode = 1 takes exactly the schematic's rfmode, which is
       one rfmode = 1 or none.
     - tests/test_extract.py; tests/faults/unit/drawn_rfmode_kept.patch

Searched in the same repair: fuslc/ and tests/ hold no numpy allclose or isclose. math.isclose
is not used. The product code's own tolerances were read; each states its absolute part in its
own unit, such as 1 pm on Magic's npn le and we, and 1e-9 um on grid snapping. benches/mirror.sp
prints its figures with ``print``, seven digits, and no readback of its own was added. The
inductor model's and the fit's reports round their figures for the notes. signoff judges none of
them, and the committed tables keep every digit. They are left as they are.

The tail servo
--------------

Rows E, F and G of the third review of the plan concern the QVCO's tail mirror. The repair that
answers them is the tail servo (doc/primitives.rst, Tail servo), and each row takes its fix and
what covers it here.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - E
     - While the QVCO oscillates the coupling pair's tail follows the higher of its bases, so its
       mean rises to 0.30 V at tt and 0.32 V at fast_cold for 0.2 V on each base, where a plain
       mirror gives +3.7 % and +6.7 %. The mirror bench held the outputs at a static 0.25 V.
     - high
     - The reference unit's drain is held at the tails' mean by a pMOS pair through a cascode,
       so the tails carry 60 times IBIAS whatever their voltage. The mirror bench judges
       mirror_accuracy at 0.25 V, 0.30 V, 0.35 V and 0.40 V.
     - benches/mirror.sp at every CI corner: -1.38 % to +0.71 %, extracted. The tune bench's
       tail voltage and core power with the oscillation running are step 6a's.
   * - F
     - The gate bus of 121 units (49 pF) was driven by the diode's 1.7 mS, a 29 ns time constant,
       so a short tune run read core power on an unsettled bias and a start-up from the tail
       enable took about 140 ns.
     - high
     - The units are 20/0.5 instead of 80/1 (about 8 pF of gate bus), and an npn follower on
       IBIAS drives the bus with four pull-down units of the array (about 45 Ohm at tt). The
       bench prints the time for the tails to settle within 1 % after a 50 mV step, held to
       1 ns by the project's row mirror_settle.
     - benches/mirror.sp and fuslc/measure/mirror.py: 1.10 ns to 1.52 ns, extracted, so the row
       is missed and stands in signoff/pending with three attempts recorded in
       doc/primitives.rst. The settling is now in nanoseconds rather than tens of them, but the
       tune and start-up benches must still preset the gate bus (step 6a and 6b).
   * - G
     - With the reference gate taken from the top of a cascode, the reference drain sits below
       its gate, so at ff, 125 C and 1.9 V (VGS 0.193 V) it cannot reach 0.25 V: +5.4 %.
     - medium
     - The servo's reference drain is set by the pair through the cascode, apart from the gate,
       so it sits above or below the gate as the tail needs.
     - The crossing ff, bcs, 125 C, 1.9 V, run once outside CI with the same bench: -0.25 % to
       +0.19 % over the four tail voltages, settling 1.10 ns (doc/primitives.rst, Tail servo).

The change was reviewed by one reviewer who saw only the requirements of the repair and the
change at its first commit (3ac38b0), and who worked cases with ngspice runs of the extracted
servo. The faults take the rows below.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 55
     - The tails settle in 1.02 ns to 1.54 ns at the CI corners and 1.10 ns at the crossing
       against the 1 ns that the repair asks, so the whole sign-off run cannot pass.
     - high
     - Not fixed. The row mirror_settle stands in signoff/pending with its figures, the
       crossing's among them, and doc/primitives.rst records three attempts and why they fall
       short.
     - ``signoff run signoff/primitives.toml`` (SIGNOFF OPEN)
   * - 56
     - The settling time was read against the current at the end of the 4 ns hold. A current
       1.5 % low that creeps back with 29 ns read 0.0005 ns, and at slow_hot the end of the hold
       was still 0.4 % from the operating point.
     - high
     - The bench writes the operating point at each tail voltage, and the settling is read
       against the point that the step reaches. A current still outside 1 % in the last quarter
       of the hold fails the run.
     - tests/test_mirror_measure.py (the 29 ns creep fails; a hold that ends 0.5 % off its
       point reads the longer time by hand; a missing or doubled point fails)
   * - 57
     - The crossing's settling miss was not listed, and the pending row gave 1.00 ns for
       1.02 ns.
     - medium
     - The pending row of mirror_settle carries the crossing's figure, because the locked
       pending list takes no new scope:crossings row; its figures are corrected.
     - signoff/pending
   * - 58
     - Rows E, F and G were not in this record.
     - medium
     - Written above, after the reviewed commit.
     - this record
   * - 59
     - doc/primitives.rst named its run as "commit COMMIT", and the only run had failed the
       rebuilt check.
     - medium
     - The figures are those of a whole sign-off run at a named commit, whose rebuilt check
       passed.
     - doc/primitives.rst (Tail servo)
   * - 60
     - The servo accepted an array with eight pull-down units, whose current through the fixed
       collector resistor saturates the follower (VCE 0.12 V, -8.84 % at slow_cold). No sign-off
       cell sat at an edge of its parameter.
     - medium
     - The servo refuses any pull-down but four units. The smallest array it accepts (5.3 um by
       0.13 um units, ratios 1, 1 and 4, one row on straps) is a sign-off cell.
     - tests/test_tail_servo.py;
       ``servo_mirror_lvn_w5p3_l013_f2_r1x1x4_id_d0_p7_s_o`` in the sign-off
   * - 61
     - The pMOS pair's gate sits 1.85 V below its n-well (on VCC) at fast_cold, and the
       cascode's drain 1.35 V above its bulk at slow_cold.
     - low
     - Left as drawn. The thin-oxide row of the specification holds peak VGS and VGD of every lv
       MOS to 1.32 V, and in the servo they stay at 0.71 V or less. The pair's channel is
       inverted in operation, so its oxide sees VGS; the cascode's drain to bulk is a junction.
     - doc/primitives.rst (Tail servo)
   * - 62
     - No test held the bench's own arithmetic: with the alter of the second output taken out,
       OUT2 stayed at 0.25 V at every point and everything still passed.
     - medium
     - The bench runs with stand-ins of known current: both outputs move with their own tail,
       one sits at +3.01 %, and IBIAS and the added current read known values.
     - tests/test_mirror_bench.py
   * - 63
     - The added power at fast_cold was given as 1.04 mW for 1.03 mW, and the undershoot as
       about 1.2 % where it runs from 0.9 % to 2.1 %.
     - low
     - Both corrected from the named run.
     - doc/primitives.rst (Tail servo)
   * - 64
     - Found after the review: the documents held the follower under BVCEO without requiring
       IBIAS, the accuracy without both tails at one voltage, and 0.08 V without slow_cold being
       the only corner swept.
     - medium
     - Stated.
     - doc/primitives.rst (Tail servo)

Checked and sound in the same review: the double-injection formula and its signs, the phase
margin at the first unity crossing, each injection breaking its loop once; both loops broken
inside the flat extracted servo gave 85 to 112 degrees at every CI corner at 0.25 V and 0.40 V
and 84 degrees at the crossing, with unity-gain frequencies below the bench's parts copy (the
diode loop 142 MHz against 175 MHz at tt); the highest HBT VCE, 1.23 V at fast_cold and 0.40 V;
the hand calculation's two terms; five open-reference mirrors outside the sign-off list and a
servo on a 1:1:1 array, which is now refused, drew clean.

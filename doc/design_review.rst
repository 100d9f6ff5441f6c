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
     - The one-device-a-finger schematic is built (tests/test_cells.py). The 5 % compare needs
       our own extraction with rfmode = 1 and is not built yet. QVCO tune after extraction is
       not built yet.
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
     - The primitives' sign-off run reads its configuration (SIGNOFF OPEN with both binding rows
       listed until their benches exist). The LDO is not built yet.
   * - 4
     - The guard ring fault drops the I core's outer ring, but the pair, varactor and mirror keep
       their own rings, so every device is still inside a closed ring and a check that only asks
       for an enclosing ring passes.
     - high
     - Each block keeps a committed list of its rings and the devices each must enclose, written
       apart from the drawing code, and the check holds the GDS to it. A test removes the outer
       ring and keeps the inner ones.
     - Not built yet (guard ring check, fault guard_ring_removed).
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
     - Not built yet (our own extraction, probe-name test).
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
     - The inductor cell's lumped model includes the leads up to the collector pins. A project
       run holds the binding rows (centre_frequency, tuning_range, phase_error) with series R and
       L on the coupling wires and the mutual M of the two coils, computed from the drawn
       geometry. A datasheet note does not replace it.
     - Not built yet (inductor model, QVCO leads run).
   * - 13
     - The series coupling allows two modes. With the planned wiring,
       (Y - gm) VI = -gc VQ and (Y - gm) VQ = gc VI, so Y - gm = +j gc or -j gc, giving
       VQ = -j VI or +j VI at two different frequencies. Only the phase shift in the coupling
       path favours Q lagging, and no row measures that margin. The tune bench starts once from
       vtune_min and the startup bench reports only a time, so a part powered up at
       VTUNE = 1.9 V may settle with Q leading (a 180 degree error) while every row passes.
     - high
     - At every corner and at both VTUNE ends a run starts the cores preset to +90 degrees and
       must settle at -90 degrees; its phase error counts in the phase_error row. The coupling
       phase shift is sized for this margin in the tank study (60GHz Quadrature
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
     - The finger width and count per side are chosen in the tank study against a timed
       full-size netlist (two cores, both sides, one device per finger) on 2 cores, and the CI
       budget is recomputed from that run. Fewer, wider fingers (for example 32 of 2 um a side)
       are weighed against Q and tuning range. The 64-finger array stays in the primitives'
       sign-off as the first-cut characterisation cell.
     - Not built yet (tank study, CI time record).

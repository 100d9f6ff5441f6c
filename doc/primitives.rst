Primitives
==========

Each primitive is a frozen Python dataclass. Its fields fully define the cell, and its name
carries every field that changes the drawing. ``build(folder)`` writes the Magic Tcl, runs Magic
to get the .mag and GDS, writes the xschem symbol and schematic and netlists the schematic with
the kit's xschemrc. The kit's own devices are never copied into the repository. The npn13G2 comes
from KLayout's SG13_dev PCell, written to build/kit at build time and read into Magic with
``gds readonly true``. MOS rows come from Magic's sg13g2 generator, called in the cell's own Tcl.

Every figure below names the run that made it. "Extracted" means the sign-off's own Magic
extraction of the layout, "schematic" means the xschem netlist of the same cell.

HBT cross-coupled pair
----------------------

The pair is two sides of npn13G2 devices in one row, each side's collector driving the other
side's base. Side 1 devices are upright and side 2 devices are turned by 180 degrees, so the
base bar of a side 2 device lies at the top next to the collector bar of a side 1 device. The two
cross connections are then two straight straps across the row, C1 at the top and C2 at the
bottom, and no wire crosses another. With more than one device a side the order is ABBA repeated,
which puts the centroids of both sides at the middle of the row.

- The straps are Metal1. Metal2 doubles a strap wherever it keeps 0.25 um from the emitter Metal2
  (rule M2.e), which holds for Nx = 2 and leaves Nx = 1 with Metal1 only.
- The emitters of each side are joined by a Metal3 strap in the emitter band, E1 in its lower half
  and E2 in its upper half, each with Via2 only onto its own side's emitter Metal2.
- A ring of substrate ties 1 um outside the device outlines is the SUB port and keeps the cell
  clean of LU.b.
- The PCell's pSD layer is exactly its outline. Two devices therefore either abut, which merges
  their pSD, or stand at least 0.31 um apart (pSD.b). A spacing between 0 and 0.31 um left a pSD
  notch in the kit's deck (7 markers in ``hbt_xpair_nx1_n4_s025``) and is refused. Spacings
  above 5 um are refused too, because no sign-off cell holds them.

.. list-table:: Parameters
   :header-rows: 1

   * - field
     - meaning
     - accepted range
   * - ``nx``
     - npn13G2 emitter count Nx of every device
     - 1 to 10 (the PCell's range)
   * - ``per_side``
     - devices on each side
     - 1 to 8
   * - ``spacing``
     - gap between device outlines, um
     - 0, or 0.31 to 5 on the 5 nm grid

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - C1
     - side 1 collectors and side 2 bases (Metal1)
   * - C2
     - side 2 collectors and side 1 bases (Metal1)
   * - E1, E2
     - emitters of side 1 and side 2 (Metal3)
   * - SUB
     - substrate ring (Metal1)

Every cell below is in signoff/primitives.toml and passed DRC, LVS and extraction in the
clean-clone run of .ci/run at commit 43c960e, which gave the areas. These cells hold the edges of
each range, and tests/test_cells.py holds a case just past each edge, which must raise
``ParameterError`` before any file is written.

.. list-table:: Sign-off cells of the pair
   :header-rows: 1

   * - cell
     - area (um2)
     - holds
   * - ``hbt_xpair_nx2_n1_s0``
     - 221.5
     - the QVCO's first cut
   * - ``hbt_xpair_nx1_n1_s0``
     - 181.4
     - smallest Nx and per_side, spacing 0
   * - ``hbt_xpair_nx10_n4_s0``
     - 2064.5
     - largest Nx, ABBABBAB abutted
   * - ``hbt_xpair_nx1_n4_s031``
     - 641.5
     - smallest spacing above 0
   * - ``hbt_xpair_nx10_n8_s031``
     - 4143.6
     - largest Nx and per_side at the smallest spacing above 0
   * - ``hbt_xpair_nx2_n1_s5``
     - 275.8
     - largest spacing

The pair has no bench yet. Its transit frequency and offset rows belong to the HBT differential
pair, which comes next.

MOS varactor array
------------------

The array is accumulation-mode sg13_lv_nmos fingers with both source and drain on the tuning node
T and the gate on G. Each row is one generated device with nf equal to the fingers in the row, so
the fingers share their diffusions, and Magic extracts one device for each finger. The schematic
writes exactly that form, one instance of w, l, ng = 1 for each finger, and every instance carries
rfmode = 1 so that the kit's model includes the gate resistance.

- The generator's gate strap (Metal1 and Metal2) runs along the top of each row and goes left to a
  Metal3 bus, the G port.
- Sources and drains stay on the generator's Metal1 columns, which run down past the gate ends to
  a Metal1 bar below the row. The bar goes right to a Via1 and Via2 pad on a second Metal3 bus, the
  T port. No metal of T lies over the gates, so the only fixed capacitance between G and T is the
  device's own and the columns' fringe.
- The generator is called with its source and drain vias off. Its own Via1 columns came within
  0.15 um of its Metal2 gate strap for l of 0.42 um and more and for w under 0.58 um (M2.b), and a
  Metal2 plate on them was too thin for a Via2 at w = 0.5 um, which left each row of
  ``varactor_w05_l035_f12_d1_r4`` apart from T.
- The dummies are poly stripes at the gate pitch, 0.07 um beyond each end of each row's diffusion
  (Gat.d), over the full row height so that the smallest finger keeps Gat.e. They lie on field
  oxide, so they keep the outer fingers' poly surroundings without adding a device to the
  netlist. They float and appear in the extracted netlist as small nets.
- A ring of substrate ties 0.6 um outside the buses is the SUB port.

.. list-table:: Parameters
   :header-rows: 1

   * - field
     - meaning
     - accepted range
   * - ``w``
     - finger width, um
     - 0.3 to 10 on the 10 nm grid
   * - ``l``
     - finger length, um
     - 0.13 to 10 on the 10 nm grid
   * - ``fingers``
     - active fingers
     - 1 to 512, whole rows when more than one row
   * - ``dummies``
     - dummy poly stripes at each end of each row
     - 0 to 4
   * - ``per_row``
     - fingers in a full row
     - 1 to 64

Three limits come from the layout rather than from the kit's model range.

- A finger narrower than 0.3 um cannot hold a source and drain contact with its diffusion
  enclosure (Cnt.a and Cnt.c), and the generator then draws a dogbone diffusion.
- The generator draws each finger about its centre, so w and l must lie on the 10 nm grid. With
  w = 0.305 um and l = 0.415 um it drew 0.31 um and 0.42 um, and LVS failed on the sizes.
- The middle of the array must lie within 20 um of its substrate ring (LU.b). The cell estimates
  that distance from w, l, fingers a row, dummies and rows before it draws anything, and checks it
  again on the generated row. A reach of exactly 20 um is accepted. The kit's deck only reports
  a diffusion that lies wholly beyond 20 um of a tie, so a long row passes it either way
  (signoff/pending, scope:drc:latchup_reach).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - G
     - gates (Metal3 bus on the left)
   * - T
     - sources and drains, the tuning node (Metal3 bus on the right)
   * - SUB
     - substrate ring (Metal1)

Every cell below passed DRC, LVS and extraction in the same run. The last five were drawn
with DRC or LVS errors before the source and drain comb replaced the Metal2 plate, and are kept
as cells.

.. list-table:: Sign-off cells of the varactor array
   :header-rows: 1

   * - cell
     - area (um2)
     - holds
   * - ``varactor_w2_l013_f64_d1_r16``
     - 214.1
     - the QVCO's first cut, four rows of 16
   * - ``varactor_w2_l013_f1_d1_r16``
     - 36.9
     - one finger, the bench's unit
   * - ``varactor_w2_l013_f128_d1_r16``
     - 392.7
     - eight rows of 16
   * - ``varactor_w03_l035_f1_d0_r1``
     - 22.6
     - smallest w, l = 0.35 um, one finger a row, no dummies
   * - ``varactor_w10_l1_f1_d0_r1``
     - 87.1
     - largest w, l = 1 um, one finger a row, no dummies
   * - ``varactor_w03_l10_f2_d4_r1``
     - 531.0
     - largest l, most dummies, two rows
   * - ``varactor_w03_l013_f512_d4_r64``
     - 588.0
     - smallest w and l, most fingers, fingers a row and dummies
   * - ``varactor_w10_l035_f196_d0_r49``
     - 1920.1
     - the LU.b edge across the rows, middle 19.74 um from the ring (one more finger a row gives
       20.10 um)
   * - ``varactor_w8p54_l10_f16_d0_r4``
     - 1919.2
     - the LU.b edge along the bus, middle 19.98 um from the ring (w = 8.56 um gives 20.02 um)
   * - ``varactor_w05_l035_f12_d1_r4``
     - 69.8
     - once: 15 of M2.b, rows not joined to T
   * - ``varactor_w1p9_l1_f8_d0_r8``
     - 88.9
     - once: 9 of M2.b
   * - ``varactor_w3p2_l1_f32_d1_r16``
     - 334.1
     - once: 34 of M2.b
   * - ``varactor_w5p8_l05_f10_d1_r5``
     - 183.0
     - once: 12 of M2.b
   * - ``varactor_w9p7_l1_f1_d1_r1``
     - 122.0
     - once: 2 of M2.b

Bench
~~~~~

benches/varactor.sp biases both gates at 0.52 vdd, as the QVCO does, and drives each with its
own AC source. The tuning node T follows the gate bias through a controlled source, so the
gate-to-channel voltage steps from -0.9 V to 0.9 V in 0.1 V steps at every supply, which is how
the specification defines the varactor rows. At tt this puts T at 0.14 V to 1.94 V, within
0.04 V of the QVCO's VTUNE range. SUB is at ground. At each step the bench writes the admittance
Y seen by each gate at 60 GHz. The measurement (``fuslc.measure.varactor``) takes the
parallel-equivalent capacitance C = Im(Y) / (2 pi f) and Q = Im(Y) / Re(Y), and reports
cv_ratio = Cmax / Cmin and q_min, the lowest Q over the steps, for the 64-finger array. The same
figures of the single finger are printed with the prefix ``unit_``. The measurement is checked
against the hand result of a series RC (tests/test_varactor_measure.py).

Results
~~~~~~~

Extracted, from ``signoff run signoff/primitives.toml`` in the clean-clone run of .ci/run at
commit 43c960e, which also gave the areas above. Both rows are stretch rows of the specification
(cv_ratio at least 1.8, q_min at least 4), and both are met. The Metal1 comb lowered Cmin by about
5 % against the Metal2 plate that it replaced (109.1 fF at tt at commit 7b90340), which raised
cv_ratio, and the smaller lossless wiring capacitance lowered q_min a little.

.. list-table:: varactor_w2_l013_f64_d1_r16, extracted
   :header-rows: 1

   * - corner
     - Cmax (fF)
     - Cmin (fF)
     - cv_ratio
     - q_min
     - gate-to-channel V at q_min
   * - tt
     - 225.4
     - 104.1
     - 2.165
     - 6.75
     - 0.6
   * - slow_hot
     - 213.6
     - 101.7
     - 2.100
     - 7.23
     - 0.6
   * - fast_cold
     - 237.8
     - 106.4
     - 2.234
     - 5.94
     - 0.5
   * - slow_cold
     - 221.1
     - 102.1
     - 2.165
     - 5.64
     - 0.6

Schematic, from ``signoff sim signoff/primitives.toml varactor --schematic`` at commit 07457b3.
The schematic did not change with the layout, and the figures equal those at commit 7b90340. On
the schematic q_min is only 0.05 above its limit at slow_cold.

.. list-table:: varactor_w2_l013_f64_d1_r16, schematic
   :header-rows: 1

   * - corner
     - Cmax (fF)
     - Cmin (fF)
     - cv_ratio
     - q_min
     - gate-to-channel V at q_min
   * - tt
     - 292.7
     - 134.6
     - 2.174
     - 4.57
     - 0.6
   * - slow_hot
     - 277.1
     - 131.2
     - 2.112
     - 4.86
     - 0.6
   * - fast_cold
     - 308.9
     - 137.9
     - 2.240
     - 4.28
     - 0.5
   * - slow_cold
     - 286.9
     - 131.9
     - 2.175
     - 4.05
     - 0.6

Extracted finger against its schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The single-finger cell was compared at tt and 60 GHz in the same two runs. A third run, at
commit 7b90340, repeated
the schematic run's deck with ``pre_layout=0`` added to the device, which is the model form that
the sign-off's extraction writes.

.. list-table:: varactor_w2_l013_f1_d1_r16 at tt
   :header-rows: 1

   * - netlist
     - Cmax (fF)
     - Cmin (fF)
     - q_min
   * - schematic (rfmode = 1, pre_layout = 1)
     - 4.57
     - 2.10
     - 4.57
   * - schematic with pre_layout = 0
     - 3.25
     - 1.35
     - 6.13
   * - extracted (rfmode = 1, pre_layout = 0, wiring capacitance)
     - 4.02
     - 2.13
     - 7.89

The extracted finger is 12 % below its schematic at Cmax, 1 % above it at Cmin, and its Q is
73 % higher, so the two do not agree within the 5 % that the varactor compare asks for. Note that
the sign-off's extraction keeps rfmode = 1 on every varactor finger and adds ``pre_layout=0``.
With pre_layout = 0 the kit's model drops the overlap and fringe capacitance that it adds for a
pre-layout schematic, and the extraction adds Magic's wiring capacitance instead (0.54 fF from G
to SUB and 0.18 fF from G to T for the single finger, mostly the buses and the ring). That wiring
capacitance is lossless, which raises the Q. For the 64-finger array the extracted Cmax and Cmin
are both 23 % below the schematic.

The tank study must therefore take the varactor from the extracted form, not from the schematic.
The compare within 5 % stays open until our own extraction exists, and is listed under
``scope:primitive:inductor`` in signoff/pending.

Current mirror
--------------

The mirror is one diode-connected input unit and one or more outputs, each a whole number of
units of the same size. A unit is ``fingers`` gates of width w and length l on one diffusion. Its
drains are the odd columns inside it and its sources are the even columns, which it shares with
its neighbours, so a row of units is a single device from Magic's generator with nf equal to the
fingers in the row. The generator is called with the same options as for the varactor, so
sources and drains stay on Metal1 columns and the gates of the row are joined by a Metal2 strap
along its top. Every gate in the cell is on IN, and the gate strap of every row runs right on
Metal2 to the IN bus, which closes the diode connection.

The columns reach their nets in one of two ways.

- Tracks (the default). Below each row lies a Metal2 track for every net in the row, 0.3 um wide
  at a 0.55 um pitch. Each Metal1 column runs down to its own net's track and meets it with a
  single Via1. The tracks run right to Metal3 buses, one a net (S, IN, then OUT1 to OUTN),
  0.6 um wide and 0.4 um apart. This suits small currents.
- Straps (``straps=True``). Over each row lies a band for every net in the row, Metal2 to Metal5
  with vias all along, and each column meets its own band with a column of Via1. The bands share
  the height between the columns' ends and 0.6 um below the gate strap in proportion to the
  current that they carry, so S takes about half, and none is narrower than 0.62 um. The bands run
  right to TopMetal1 buses, 3 um wide and 1.64 um apart, and meet their own bus with TopVia1. The
  rows stand 1 um apart and need no tracks. This is for the QVCO's tail, whose rows carry 4 mA
  each.

The rest is common to both.

- The dummies are poly stripes at the gate pitch beyond each end of each row's diffusion, 0.07 um
  from it (Gat.d). They span the gates' height and are lengthened downwards to 0.1 um2 where a
  short l would leave them under Gat.e. They lie on field oxide and add no device.
- The library's guard ring, placed as the instance ``ring``, lies 0.6 um outside everything. It is
  the substrate kind for nMOS and the n-well kind for pMOS, and its net is the B port.
- The schematic writes one instance for each unit, with w equal to fingers times the finger width,
  ng equal to fingers and m = 1. LVS merges the parallel fingers that Magic extracts.

Units are placed on a grid of ``per_row`` units a row, filled from the bottom.

- interdigitated: the input unit takes the middle place of the array (middle row, middle column).
  The outputs fill the other places in an order that places each output whenever it lags its share
  of the units placed so far the most, row by row, every other row right to left.
- common_centroid: half of each output's units in that order, then the input unit, then the same
  half reversed. The array is then point symmetric about the input unit at its centre. It needs
  full rows and an even ratio on every output.

A 1:1 mirror has a single unit on each side, so it can only be interdigitated, as two units side
by side.

.. list-table:: Parameters
   :header-rows: 1

   * - field
     - meaning
     - accepted range
   * - ``device``
     - the kit device
     - sg13_lv_nmos, sg13_hv_nmos, sg13_lv_pmos, sg13_hv_pmos
   * - ``w``
     - finger width, um
     - 0.3 to 10 on the 10 nm grid
   * - ``l``
     - finger length, um
     - from 0.13 (lv), 0.45 (hv nMOS) or 0.40 (hv pMOS) to 10, on the 10 nm grid
   * - ``fingers``
     - fingers of each unit
     - even, 2 to 16
   * - ``ratios``
     - units of each output, one whole number an output
     - 1 to 4 outputs, each 1 to 64
   * - ``pattern``
     - unit placement
     - interdigitated, or common_centroid with even ratios and full rows
   * - ``dummies``
     - dummy poly stripes at each end of each row
     - 0 to 4
   * - ``per_row``
     - units in a full row
     - 1 to 64, and no more than the units
   * - ``straps``
     - bands over the rows instead of tracks
     - False, or True where every row holds its bands

The lengths and the upper widths are the model ranges of the kit's ngspice corner files. The other
edges come from the layout or are the largest values that a sign-off cell holds.

- A finger narrower than 0.3 um cannot hold a source and drain contact with its diffusion
  enclosure (Cnt.a and Cnt.c). This narrows the lv devices, whose model starts at 0.15 um.
- The generator draws each finger about its centre, so w and l must lie on the 10 nm grid, as for
  the varactor.
- An odd number of fingers would leave a unit's last drain column shared with its neighbour.
- Every point of diffusion must lie within 20 um of the ring, which is LU.b for the nMOS
  diffusion and the substrate ties and LU.a for the pMOS diffusion and the n-well ties. The cell
  works out the whole plan from its parameters and the generator's margins before it draws
  anything, and checks it again with the generated rows. A reach of exactly 20 um is accepted.
  The kit's deck does not catch a long row (signoff/pending, scope:drc:latchup_reach), and it
  does not run LU.a.
- The ring's box is at most 500 um a side, the guard ring's own range.
- With straps, each row needs w - 0.595 um for its bands, 0.62 um for each net in the row and
  0.4 um between them. The smallest TopVia1 with its Metal5 enclosure sets the 0.62 um (TV1.a,
  TV1.c). Two nets need w of at least 2.24 um and six nets 6.32 um.
- The upper limits of fingers, outputs, ratio, dummies and per_row are not rules of the kit. They
  are the largest values held by the sign-off cells below.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - IN
     - input: every gate and the input unit's drain
   * - OUT1 to OUTN
     - drains of each output's units
   * - S
     - sources
   * - B
     - guard ring: substrate for nMOS, n-well for pMOS (Metal1)

IN, OUT1 to OUTN and S are buses on Metal3, or on TopMetal1 with straps.

Every cell below passed DRC, LVS and extraction in ``signoff run signoff/primitives.toml`` at
commit 9bcaf07, which gave the areas. tests/test_current_mirror.py holds a case just past each
edge, which must raise ``ParameterError`` before any file is written.

.. list-table:: Sign-off cells of the mirror
   :header-rows: 1

   * - cell
     - area (um2)
     - holds
   * - ``mirror_lvn_w10_l1_f8_r60x60_id_d1_p41_s``
     - 17466
     - the QVCO's tail mirror, on straps
   * - ``mirror_hvp_w5_l2_f4_r1_id_d1_p2``
     - 320.4
     - the LDO error amplifier's load
   * - ``mirror_lvn_w03_l013_f2_r1_id_d0_p1``
     - 47.7
     - smallest lv nMOS: w, l, fingers, ratio, outputs, dummies and per_row
   * - ``mirror_lvn_w10_l10_f2_r1x1x1x1_id_d4_p5``
     - 3200
     - largest lv nMOS: w, l, four outputs, four dummies
   * - ``mirror_hvn_w03_l045_f2_r1_id_d0_p1``
     - 57.5
     - smallest hv nMOS
   * - ``mirror_hvn_w10_l10_f16_r2_cc_d4_p1``
     - 9837.6
     - largest hv nMOS: w, l, 16 fingers, common centroid, four dummies
   * - ``mirror_lvp_w03_l013_f2_r1_id_d0_p1``
     - 60.3
     - smallest lv pMOS
   * - ``mirror_lvp_w10_l013_f2_r64_id_d4_p64``
     - 2066.4
     - largest lv pMOS: w, ratio 64, 64 units a row, four dummies
   * - ``mirror_hvp_w03_l04_f2_r1_id_d0_p1``
     - 79.3
     - smallest hv pMOS
   * - ``mirror_hvp_w10_l10_f2_r2x2x2x2_cc_d4_p9``
     - 4877.9
     - largest hv pMOS: w, l, four outputs in a common centroid, four dummies
   * - ``mirror_lvn_w10_l8p47_f2_r7_id_d0_p2``
     - 2108.4
     - the LU.b edge across the rows, 20.00 um (l = 8.48 um gives 20.02 um)
   * - ``mirror_hvp_w10_l8p16_f2_r7_id_d0_p2``
     - 2262.5
     - the LU.a edge across the rows, 20.00 um (l = 8.17 um gives 20.02 um)
   * - ``mirror_lvn_w10_l1_f8_r60x60_id_d1_p41``
     - 18744
     - the tail on tracks, the LU.b edge along the rows: three rows in a 460 um by 39.3 um box,
       19.65 um (40 units a row gives four rows and 25.7 um)
   * - ``mirror_lvp_w2p24_l013_f2_r1_id_d0_p1_s``
     - 183.1
     - the smallest straps, two nets a row (w = 2.23 um is refused)
   * - ``mirror_hvp_w6p32_l04_f2_r1x1x1x1_id_d1_p5_s``
     - 432.5
     - straps for six nets in a row (w = 6.31 um is refused)
   * - ``mirror_hvn_w10_l045_f16_r2x2_cc_d1_p5_s``
     - 1206.2
     - straps on hv nMOS in a common centroid

The largest cells are kept moderate for CI time, so no cell holds every upper edge at once. On
this machine the sixteen cells took 48 s to build from a fresh build folder with two jobs, and
``signoff run signoff/primitives.toml`` took 34.8 s against 7.9 s for a scratch copy of the
configuration without them (2.2 CPU minutes more, with the build). Both tails, 968 fingers
each, take most of it.

Sizing for the blocks
~~~~~~~~~~~~~~~~~~~~~

The QVCO's tail mirror takes the IBIAS pin's 100 uA into one unit, and its two outputs of 60
units each carry the 6 mA tail of each core. Each unit is 8 fingers of 10 um by 1 um
(W/L = 80/1), and the rows are on straps.

- Headroom. The tail node sits near 0.25 V, so the tail must have a VDSAT of 0.15 V or less at ss
  and -40 C. The model's saturation voltage (PSP vdss) of an output unit there is 0.108 V.
- Accuracy. The outputs sit at 0.25 V while the diode sits at its VGS, so each output carries
  less current by its output conductance times the difference. At 1 um, gds/Id is about 0.7 /V.
  The error is small where the diode's VGS is near 0.25 V (0.275 V to 0.288 V at tt, slow_hot
  and fast_cold) and large at slow_cold, where the VGS is 0.363 V.
- Area. A wider or longer unit lowers the slow_cold error only slowly, and the array must fit
  the guard ring, with one side within 40 um for LU.b and the other within 500 um. Units of 80/1
  fill 474 um by 35.5 um on straps. The same W with l = 1.5 um or 2 um does not fit.

A scratch ngspice sweep of one input and one output unit, with the kit's corner files, gave the
figures below. The sweep ran outside the repository and no commit repeats it.

.. list-table:: Error of one output unit at 0.25 V, scratch sweep
   :header-rows: 1

   * - unit W/L (um)
     - tt (%)
     - slow_hot (%)
     - fast_cold (%)
     - slow_cold (%)
     - vdss at slow_cold (V)
   * - 40/1
     - -4.55
     - -4.17
     - -4.15
     - -8.86
     - 0.125
   * - 80/1 (chosen)
     - -2.65
     - -1.62
     - -2.37
     - -8.40
     - 0.108
   * - 80/2
     - -2.82
     - -2.44
     - -2.54
     - -6.28
     - 0.124
   * - 160/1
     - -0.17
     - +1.72
     - -0.17
     - -7.52
     - 0.098
   * - 160/4
     - -1.75
     - -1.37
     - -1.59
     - -4.46
     - 0.124
   * - 640/4
     - +2.07
     - +3.74
     - +1.79
     - -2.53
     - 0.098

No size that fits the ring meets 3 % at slow_cold. A cascode needs headroom that the tail does
not have, so the fix belongs to the QVCO's bias (a diode held at the tail's voltage) rather than
to this primitive.

The LDO's error amplifier is an npn13G2 pair whose tail takes the LDO's 20 uA IBIAS, so each side
of its hv pMOS load carries 10 uA at balance. Each unit is 4 fingers of 5 um by 2 um
(W/L = 20/2). Its VSG is 0.91 V at tt and 1.00 V at slow_cold, well within the 3.3 V input, and
its vdss is 0.21 V at tt. The two units sit side by side on tracks with one dummy stripe at each
end.

Bench
~~~~~

benches/mirror.sp runs both block mirrors. The QVCO's tail mirror takes 100 uA into IN from an
ideal source hung from VCC at {vdd}, as in the QVCO's testbench, and both outputs are held at
0.25 V. The LDO's load has its sources and n-well at 3.3 V at every corner, 10 uA is drawn from
IN, and OUT1 is held at IN's voltage by a unity-gain source, as at the amplifier's balance. The
bench prints ``ratio_error_pct`` = 100 (Iout / (N Iin) - 1) once for each of the three outputs,
and the currents, the tail's VGS and the load's VSG under their own names.

Results
~~~~~~~

Extracted, from ``signoff run signoff/primitives.toml`` and ``signoff sim
signoff/primitives.toml mirror --samples 12`` at commit 9bcaf07. The schematic gave the same
figures within 0.001 % (``--schematic``, same commit). The accuracy row is missed at slow_cold
and stays in signoff/pending with its figure.

.. list-table:: Block mirrors, extracted
   :header-rows: 1

   * - corner
     - tail IOUT1, IOUT2 (mA)
     - tail VGS (V)
     - tail error (%)
     - load IOUT (uA)
     - load VSG (V)
     - load error (%)
   * - tt
     - 5.841
     - 0.2875
     - -2.650
     - 10.000
     - 0.9055
     - 0.000
   * - slow_hot
     - 5.903
     - 0.2755
     - -1.620
     - 10.000
     - 0.8826
     - 0.000
   * - fast_cold
     - 5.858
     - 0.2804
     - -2.374
     - 10.000
     - 0.8888
     - 0.000
   * - slow_cold
     - 5.496
     - 0.3632
     - -8.400
     - 10.000
     - 1.0018
     - 0.000

Over 12 mismatch samples at tt the tail's errors spread from -3.53 % to -1.54 % (sigma 0.53 %)
on OUT1 and from -3.60 % to -1.52 % (sigma 0.57 %) on OUT2, and the load's from -0.31 % to
+2.18 % (sigma 0.75 %). Eleven of the 36 values lie outside 3 %, all on the tail, so the stretch
row mirror_matching is missed. The tail's spread comes mostly from its single input unit. On the
schematic the spread was -3.32 % to -2.09 % on the tail and -1.08 % to +0.89 % on the load, with
5 values outside.

Hand calculation
~~~~~~~~~~~~~~~~

The tail's error is predicted from the operating point as
(0.25 V - VGS) (gds_in + gds_out) / 2 / Id, with gds of the input unit at its VGS and of an
output unit at 0.25 V. tests/test_mirror_hand.py runs one input and one output unit with the
kit's models, and holds the simulated error to that prediction within 10 % at tt and at
slow_cold, and to a negative sign. The figures below are its operating points at commit
0a77577, whose unit is the same, against the bench's extracted figure at 9bcaf07.

.. list-table:: Tail error by hand and from the bench
   :header-rows: 1

   * - corner
     - VGS (V)
     - gds in, out (uS)
     - by hand (%)
     - bench, extracted (%)
   * - tt
     - 0.2875
     - 69.7, 71.4
     - -2.649
     - -2.650
   * - slow_cold
     - 0.3632
     - 71.7, 76.5
     - -8.392
     - -8.400

Wire resistance
~~~~~~~~~~~~~~~

The sign-off extracts capacitance only (parasitics = "c"), so the figures above leave out the
resistance of the wiring. Two scratch copies of the configuration gave the bench cells
parasitics = "rc" and ran ``signoff sim ... mirror --samples 0``.

.. list-table:: Tail error with wire resistance (OUT1, OUT2)
   :header-rows: 1

   * - corner
     - tracks, commit 0a77577 (%)
     - straps, commit 9bcaf07 (%)
   * - tt
     - -16.0, -14.5
     - -1.59, -1.55
   * - slow_hot
     - -25.2, -24.0
     - -0.89, -0.86
   * - fast_cold
     - -7.8, -6.0
     - -0.99, -0.93
   * - slow_cold
     - -10.5, -8.7
     - -7.18, -7.13

- On tracks each row of the tail carries about 4 mA of source current along 450 um of 0.3 um
  Metal2, which lifted the diode's VGS to 0.454 V at tt. By hand the output tracks also drop up
  to about 0.15 V at the far end of a row. Near 0.25 V, 1 mV of source difference moves a unit's
  current by about 2 %. This is why the tail is drawn on straps.
- On straps the diode's VGS rises by 6.8 mV at tt, because its source sits in the middle of the
  middle row's S band. The outputs gain about 1 % against the capacitance-only figures.
- The LDO's load on tracks stayed within 0.04 % of its figures above.
- The rc extraction of the tail took about 4 minutes, so the sign-off keeps "c". The straps and
  buses are not sized for electromigration, which nothing here checks.

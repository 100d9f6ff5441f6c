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
- A guard ring of substrate ties 1 um outside the device outlines is the SUB port and keeps the
  cell clean of LU.b. It is the library's guard ring cell, placed as the instance ``ring``.
- End dummies (design review row 24) are whole upright devices, one pitch beyond each end of the
  row, with collector, base and emitter strapped to the ring. With every terminal on SUB they
  are shorted devices, which LVS drops from both netlists. A cell without dummies keeps its old
  name, and one with dummies ends in ``_dN``.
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
   * - ``dummies``
     - dummy devices at each end of the row
     - 0 to 2, with the row at most 500 um inside its ring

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
   * - ``hbt_xpair_nx2_n1_s0_d1``
     - 407.3
     - the first cut with one end dummy a side (run of 5f3f6d7)
   * - ``hbt_xpair_nx10_n8_s031_d2``
     - 5171.4
     - largest Nx, per_side and dummies (run of 5f3f6d7)
   * - ``hbt_xpair_nx2_n1_s5_d2``
     - 864.5
     - largest spacing with two dummies (run of 5f3f6d7)

The cross-coupled pair has no bench of its own. The transit frequency of its device at the
QVCO's bias is measured on the differential pair, which uses the same npn13G2 at the same
current, with its own wiring.

HBT differential pair
---------------------

The pair is two sides of upright npn13G2 devices in one row with all emitters joined. Side by side
(``side``) puts every side 1 device left of every side 2 device. Common centroid (``cc``) repeats
ABBA, which needs an even number of devices a side and puts both centroids at the middle of the
row.

- Every collector bar has a Metal1 stub up to its side's Metal3 track above the row, and every
  base bar a stub down to its side's track below. Side 1 takes the inner track. The tracks are
  0.6 um wide and 2.1 um apart, centre to centre, and run only between the outermost active
  devices. In the first drawing they ran 0.5 um apart over the whole row, dummies included, and
  the extracted first-cut pair carried 2.9 fF between B1 and B2 and 2.9 fF between C1 and C2. Now
  it carries 0.30 fF each, and its extracted fT at tt rose from 259 GHz to 302 GHz.
- The emitters are joined by one Metal3 strap over the emitter Metal2 of the active devices.
- End dummies are whole devices at each row end with every terminal strapped to the ring, as in
  the cross-coupled pair, so LVS drops them. They are named ``QD1`` and up.
- The guard ring of substrate ties lies 1 um outside the devices and tracks and is the SUB port.

.. list-table:: Parameters
   :header-rows: 1

   * - field
     - meaning
     - accepted range
   * - ``nx``
     - npn13G2 emitter count Nx of every device
     - 1 to 10
   * - ``per_side``
     - devices on each side
     - 1 to 32, even for ``cc``
   * - ``pattern``
     - ``side`` or ``cc``
     - either
   * - ``dummies``
     - dummy devices at each end of the row
     - 0 to 2

The row, with its ring gaps, must fit in the 500 um box that the guard ring accepts. The cell
checks this from the kit PCell's outline (6.7 um at Nx = 1 and 1.85 um for each further emitter)
before any file is written, and again on the drawn outline.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - B1, B2
     - bases of side 1 and side 2 (Metal3 tracks below the row)
   * - C1, C2
     - collectors of side 1 and side 2 (Metal3 tracks above the row)
   * - E
     - joined emitters (Metal3)
   * - SUB
     - substrate ring (Metal1)

Every cell below passed DRC, LVS and extraction in the whole sign-off run of commit 5f3f6d7,
which gave the areas, and tests/test_pairs_and_rings.py holds a case just past each edge.

.. list-table:: Sign-off cells of the differential pair
   :header-rows: 1

   * - cell
     - area (um2)
     - holds
   * - ``hbt_dpair_nx2_n1_side_d1``
     - 630.4
     - the QVCO's first-cut coupling pair (Nx = 2, one device a side) with end dummies
   * - ``hbt_dpair_nx1_n32_cc_d1``
     - 7488.9
     - the LDO's error-amplifier pair
   * - ``hbt_dpair_nx1_n1_side_d0``
     - 280.7
     - smallest Nx and per_side, no dummies
   * - ``hbt_dpair_nx1_n2_cc_d0``
     - 506.0
     - smallest common-centroid row
   * - ``hbt_dpair_nx10_n8_cc_d2``
     - 7905.7
     - largest Nx with most devices and dummies that fit the ring
   * - ``hbt_dpair_nx1_n32_cc_d2``
     - 7714.1
     - largest per_side and dummies
   * - ``hbt_dpair_nx10_n1_side_d0``
     - 840.5
     - largest Nx side by side

Bench
~~~~~

benches/hbt_pair.sp holds two pairs.

- The QVCO's coupling pair (``hbt_dpair_nx2_n1_side_d1``) is biased as the Colpitts devices sit
  in the first cut: 3 mA a device from a 6 mA tail, bases and collectors at 0.9 V, so VCB is near
  0 and VCE near one VBE. The emitters are held at AC ground and side 1's base is driven with an
  AC current, so the collector current is the common-emitter gain h21. ``ft_ghz`` is 50 GHz times
  |h21| at 50 GHz, where |h21| still falls at 20 dB a decade (in the kit device alone, 20 GHz and
  50 GHz give the same product within 0.5 %, while |h21| = 1 is reached only at 409 GHz).
- The LDO's pair (``hbt_dpair_nx1_n32_cc_d1``) has a 20 uA tail and its collectors 0.5 V below
  the supply. A DC sweep of the input difference finds where both collector currents are equal,
  and ``offset_mv`` is that difference.

The kit's mismatch model draws the area of each npn13G2 with a 10 % sigma whatever its Nx, so the
offset sigma of a pair is VT sqrt(2) 0.1 / sqrt(N) for N devices a side (0.65 mV at N = 32).
Only more devices lower it, which is why the LDO's pair has 32 a side. With 16 a side the 3 sigma
figure was 2.83 mV on the extracted netlist, against the 3 mV limit.

.. list-table:: hbt_pair, extracted and schematic, commit 5f3f6d7
   :header-rows: 1

   * - corner
     - ft_ghz extracted
     - ft_ghz schematic
     - offset_mv, nominal devices
   * - tt
     - 302.4
     - 328.9
     - below 0.0001
   * - slow_hot
     - 213.4
     - 229.5
     - below 0.0001
   * - fast_cold
     - 421.6
     - 463.0
     - below 0.0001
   * - slow_cold
     - 290.2
     - 317.5
     - below 0.0001

Over 12 mismatch samples at tt the extracted offset has a mean of -0.15 mV and a sigma of
0.62 mV, so 3 sigma about the mean reaches -2.02 mV and 1.71 mV, and hbt_pair_offset (within
3 mV) is met. The schematic gives a sigma of 0.73 mV (3 sigma 2.38 mV). hbt_pair_ft asks 250 GHz
and is a stretch row. It is missed at slow_hot, by the extracted netlist (213 GHz) and by the
schematic (230 GHz), so the device itself falls short at 125 C at this bias. The figures come
from ``signoff sim signoff/primitives.toml hbt_pair`` with and without ``--schematic``.

Two compares in tests/test_hbt_pair_bench.py run the bench's own lines on kit devices in place
of the cells:

- With Nx = 2 on side 1 and Nx = 1 on side 2 of the LDO pair, the offset must be
  -NF VT ln 2 = -18.25 mV within 0.3 mV (NF = 1.018 in the kit's npn13G2 card, whose IS is
  linear in Nx). The bench gave -18.47 mV. A swapped sense or a factor of 2 falls outside.
- fT against gm / (2 pi (Cbe + Cbc + Cbep + Cbcp)) from the operating point. The formula leaves out
  the emitter and collector resistances and the excess phase, and reads about 1.4 times the bench
  at this bias (466 GHz against 330 GHz for the kit device alone). The test holds the ratio between
  1 and 2, so a bench that read twice or half the true figure would fail.
- A pair whose offset lies beyond the bench's 20 mV sweep must give no offset figure.

Guard ring
----------

The guard ring is a closed ring of ties around a box whose lower left corner is the ring cell's
origin. The substrate kind is pSD diffusion with a contact strip, and the n-well kind is nSD
diffusion with a contact strip in an n-well that covers the ring and the box, because what it
encloses sits in that well. The contact strip is 0.14 um inside each edge of the diffusion, and
Metal1 covers it. With ``metal = 2`` a Metal2 strip with Via1 lies over the Metal1.

A primitive places the ring as its own cell instance named ``ring`` and labels the ring's net on a
Metal1 patch of its own, so that the label belongs to the parent. The instance name is what the
guard ring check reads.

.. list-table:: Parameters
   :header-rows: 1

   * - field
     - meaning
     - accepted range
   * - ``width``, ``height``
     - enclosed box, um
     - 2.5 to 500 on the 5 nm grid
   * - ``kind``
     - ``substrate`` or ``nwell``
     - either
   * - ``ring_width``
     - diffusion width, um
     - 0.58 to 5 on the 5 nm grid
   * - ``metal``
     - top metal of the ring
     - 1 or 2

A ring narrower than 0.58 um leaves no room for a contact with its diffusion enclosure (Cnt.a,
Cnt.c). The smallest box is set by the sample cells below, and a 0.5 um box gave a pSD.l marker
(enclosed pSD area) in the kit's deck.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - SUB
     - substrate ring (Metal1), substrate kind
   * - NW
     - n-well ring (Metal1), n-well kind

The sign-off refuses a schematic that holds no device ("the schematic holds no device"), so a
bare ring cannot be a sign-off cell. The edges of the ring's ranges are held by
``GuardRingSample`` cells instead. Each is the ring around one small MOS of its kind (w = 0.3 um,
l = 0.13 um) at the inner lower left corner, an sg13_lv_nmos in a substrate ring and an
sg13_lv_pmos in an n-well ring, with ports D, G, S and the ring's net. Their names start with
``sample_``.

.. list-table:: Sign-off cells of the guard ring, whole sign-off run of commit 5f3f6d7
   :header-rows: 1

   * - cell
     - area (um2)
     - holds
   * - ``sample_guard_ring_sub_2p5x2p5_w058_m1``
     - 13.8
     - smallest box and ring width, substrate, Metal1
   * - ``sample_guard_ring_nw_2p5x2p5_w058_m1``
     - 17.1
     - the same, n-well
   * - ``sample_guard_ring_sub_500x500_w5_m2``
     - 260160
     - largest box and ring width, substrate, Metal2
   * - ``sample_guard_ring_nw_500x500_w5_m2``
     - 260590
     - the same, n-well
   * - ``sample_guard_ring_nw_2p5x500_w062_m2``
     - 2117.3
     - a narrow tall box, n-well, Metal2

Every ring of the other primitives is this cell, drawn at the default width of 0.62 um with
Metal1, so the sign-off cells of the pairs and the varactor arrays hold it as placed.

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

Guard ring check
----------------

``python -m fuslc.ringcheck LIST GDS [GDS ...]`` holds each GDS to the entry for its top cell in
a ring list. The list is written by hand, apart from the drawing code, so a drawing that loses a
ring cannot drop it from the list at the same time. Rings are found by instance path, using the
instance names that Magic writes as GDS property 61 on each SREF and AREF. A path such as
``left/ring`` is instance ``ring`` inside the cell of instance ``left``, counted from the top cell.

For every listed ring the check reports a fault when:

- No instance sits at the ring's path, or it holds no tie diffusion of the ring's kind.
- The ring is open, as set out in the gap rule below.
- A device listed in ``encloses`` has no instance, has nothing drawn, or has a bounding box that
  is not inside the ring's hole.

Over the flattened layout it then reports every npn13G2 (a TRANS shape) and every MOS gate
(GatPoly over Activ) that is not inside a closed ring of either kind. That step uses all tie
diffusion of the layout, listed or not. A substrate tie is Activ under pSD and outside NWell, and
an n-well tie is Activ inside NWell and outside pSD. pSD and NWell are taken from the whole
layout, and Activ from the ring's own instance.

.. list-table:: Exit status
   :header-rows: 1

   * - status
     - meaning
   * - 0
     - no fault, last line ``ringcheck: PASS, N GDS``
   * - 1
     - one line per fault, last line ``ringcheck: FAIL, N faults in M GDS``
   * - 2
     - an input could not be checked, one line ``ringcheck: ERROR reason`` on stderr

A missing or unreadable GDS, a GDS with more than one top cell, a missing or garbled list, a top
cell that the list does not name and any exception inside the check all end with status 2.

Ring list
~~~~~~~~~

.. code-block:: toml

   max_gap_um = 0.3

   [[cell]]
   name = "hbt_xpair_nx2_n1_s0"        # a GDS top cell
   [[cell.ring]]
   name = "ring"                       # instance path of the ring
   kind = "substrate"                  # "substrate" or "nwell"
   encloses = ["Q1_1", "Q2_1"]         # instance paths of the devices inside it

A ``[[cell]]`` with no ring is allowed, for a cell with no device that needs one. Its devices are
still held by the flattened step. A missing or unknown key, a kind other than the two, an empty
``encloses``, an empty level in a path and a cell or ring listed twice are errors.
``max_gap_um`` must not be negative, and half of it must be a whole number of the GDS's database
units.

Gap rule
~~~~~~~~

The ring's tie diffusion is grown by ``max_gap_um / 2`` and merged. The ring is closed when the
result has a hole, and the hole, grown back by the same amount, is the area that the ring
encloses. A straight break of up to ``max_gap_um`` therefore counts as closed, and one 0.01 um
wider is open. The rule is there because a ring can be made of pieces that are drawn apart,
such as the sides of a ring cell or the rings of two abutted cells. Two Activ pieces must be
either merged or at least 0.21 um apart (SG13G2 Layout Rules, Act.b), so the narrowest legal
break is 0.21 um, and 0.3 um leaves room for that with a margin. We have not shown how a break
of that width changes what the ring collects. The growth bevels 90 degree corners, so a diagonal break across a
corner closes at the same width as a straight one. At other angles the growth is an octagon, and
a break up to about 8 % wider than ``max_gap_um`` can count as closed.

What it does not check
~~~~~~~~~~~~~~~~~~~~~~

- The kit's npn13G2 cell carries its own closed frame of Activ under pSD around the device. Every
  npn13G2 therefore counts as enclosed in the flattened step, and only a listed ring catches a
  lost guard ring around an HBT. The test of this case is an expected failure.
- The flattened step holds only the TRANS shape or the gate to the ring, not the whole device.
  The listed step holds the instance's whole bounding box.
- Devices other than npn13G2 and MOS (resistors, diodes, MIM capacitors) are not recognised, and a
  listed ``encloses`` path is not required to hold a device.
- Ring width, contacts, Metal1 over the ring and the ring's connection to a port are not checked.

Sign-off cells
~~~~~~~~~~~~~~

signoff/primitives.rings.toml lists the ring of every sign-off cell and the device instances it
must enclose. ``make rings`` checks the GDS of every cell in the library against it, and
``make test`` runs it before the sign-off, so CI fails on a lost ring. The sign-off's fault
``diff_pair_ring_dropped`` applies tests/faults/diff_pair_ring_dropped.patch, which draws the
differential pair without its ring, rebuilds two pairs and runs ``make rings``. In the run of
commit 5f3f6d7 the check reported both pairs with ``ring ring is missing`` and the fault counted
as caught. The clean cells gave ``ringcheck: PASS, 35 GDS``.

Runs
~~~~

``.venv/bin/python -m pytest -q tests/test_ringcheck.py`` at commit 0cba900 gave 83 passed and 1
expected failure. The test layouts are written by KLayout into pytest's temporary folder.

At the same commit the check was run on five sign-off cells built from commit c86353c with
``python -m fuslc build``, against a list that names each of them with no ring. The GDS files
carry the instance names Q1_1, Q2_1 and row1 to row3 as property 61. We then removed the top
cell's Activ, which holds only the flat substrate ring, and ran the check again.

.. list-table:: Ring check on built sign-off cells, commit 0cba900
   :header-rows: 1

   * - cell
     - devices found
     - as built
     - top cell Activ removed
   * - hbt_xpair_nx2_n1_s0
     - 2
     - pass
     - pass
   * - hbt_xpair_nx10_n8_s031
     - 16
     - pass
     - pass
   * - varactor_w2_l013_f1_d1_r16
     - 1
     - pass
     - 1 gate reported
   * - varactor_w05_l035_f12_d1_r4
     - 12
     - pass
     - 12 gates reported
   * - varactor_w03_l013_f512_d4_r64
     - 512
     - pass
     - 512 gates reported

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

signoff judges each bench figure as it is printed. The measure modules print ten significant
digits. The HBT pair and mirror benches use ngspice's ``print``, which gives seven by default;
``echo $&vector`` gives six and is not used. The tests read the printed figures of each measure
module and of the HBT pair bench back against their full values within 1e-6 (design review rows
52 and 53).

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
Metal1 covers the whole diffusion. With ``metal = 2`` a Metal2 strip with Via1 lies over the
contact strip. A random draw of sample rings found M1.c1 markers at the corners of substrate rings
1.285 um and 2.81 um wide while the Metal1 was only the contacts' own, so those two rings are
sign-off cells.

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
Cnt.c). Metal2 and its Via1 take the whole ring width, so the narrowest ring has room for its
vias (design review row 28). The smallest box is set by the sample cells below, and a 0.5 um box gave a pSD.l marker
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
   * - ``sample_guard_ring_sub_24p73x4p045_w1p285_m2``
     - 182.6
     - once drawn with M1.c1 markers at its corners
   * - ``sample_guard_ring_sub_29p79x57p885_w2p81_m1``
     - 2254.7
     - once drawn with M1.c1 markers at its corners
   * - ``sample_guard_ring_nw_2p5x2p5_w1p2_m1``
     - 28.9
     - once drawn with M1.c1 markers at its corners (design review row 27)
   * - ``sample_guard_ring_sub_2p5x2p5_w058_m2``
     - 13.8
     - narrowest ring with Metal2, once without Via1 (design review row 28)

The last four rows and every cell after the guard ring's Metal1 change passed DRC, LVS and
extraction in the whole sign-off run of commit 104c142.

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

Four limits come from the layout rather than from the kit's model range.

- A finger narrower than 0.3 um cannot hold a source and drain contact with its diffusion
  enclosure (Cnt.a and Cnt.c), and the generator then draws a dogbone diffusion.
- The generator draws each finger about its centre, so w and l must lie on the 10 nm grid. With
  w = 0.305 um and l = 0.415 um it drew 0.31 um and 0.42 um, and LVS failed on the sizes.
- The middle of the array must lie within 20 um of its substrate ring (LU.b). The cell estimates
  that distance from w, l, fingers a row, dummies and rows before it draws anything, and checks it
  again on the generated row. A reach of exactly 20 um is accepted. The kit's deck only reports
  a diffusion that lies wholly beyond 20 um of a tie, so a long row passes it either way
  (signoff/pending, scope:drc:latchup_reach).
- The box inside the guard ring must stay within the ring's 500 um. The cell estimates it from
  the same parameters and refuses a longer row before any file is written (design review row 29).
  ``varactor_w03_l10_f47_d0_r47`` holds the edge with a 491.6 um box, and 48 fingers a row are
  refused.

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
   * - ``varactor_w03_l10_f47_d0_r47``
     - 1944.3
     - the longest row inside a guard ring (whole run at commit 104c142)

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
Our own extraction (below) gives the finger exactly the sign-off's figures, so the compare within
5 % fails there for the same reason. It is kept as a listed miss
(``tests/test_extract.py::test_extracted_finger_matches_its_schematic``), because pre_layout = 0
moves the overlap capacitance out of the gate resistance's path.

Own extraction
--------------

A cell that holds an inductor cannot use the sign-off's extraction, because Magic does not
extract the kit's inductor. The sign-off then simulates a netlist that we write, named in the
cell's ``[[cell]]`` entry as ``extracted = "build/own/CELL.spice"``. ``make build`` writes every
such netlist after the views, reading the list from signoff/primitives.toml, and
``.venv/bin/python -m fuslc.extract --out build/own CELL ...`` writes chosen sign-off cells.
The step runs on every sign-off cell, not only on those with an inductor.

For one cell the step does the following.

- KLayout reads build/gds/CELL.gds, drops every text below the top cell, the prBoundary layer
  and the nofill layers (datatype 23), and flattens everything except the coil cells that
  ``Cell.coil_cuts()`` names. Magic reads nofill as obstructions that shield the metal above
  them from the substrate, and a coil's keep-out is covered with it. Magic builds an
  rppd from its body and the EXTBlock that is added over it in another cell, and it joins such
  layers only within one cell, so it must read a flat layout. It also reports a second
  prBoundary shape in one cell as a read error.
- Magic reads that layout and erases TopMetal2 in each cut box inside its coil cell, so that the
  winding falls into its LA, LB and tap parts. It then flattens the top cell, labels each npn13G2
  emitter window and extracts. Nothing is saved, so the cut never reaches a file that another
  step reads.
- The ext2spice netlist is read line by line, mended, held against the schematic netlist
  build/spice/CELL.spice and written as one flat ``.subckt CELL`` with the schematic's ports.

.. list-table:: Magic settings
   :header-rows: 1

   * - setting
     - reason
   * - ``extract no resistance``
     - parasitics "c", as the sign-off extracts the cells that we compare with; Magic's
       resistance extraction can fail on varactors and on cells with no MOS
   * - ``extract do capacitance``, ``extract do coupling``
     - capacitance to the substrate and between nets
   * - ``extract do aliases``
     - the .ext file keeps every label of a node, so each label can be traced to the name that
       ext2spice writes
   * - ``ext2spice cthresh 0``
     - no capacitor is dropped as small; a large array is many small couplings, and the
       sign-off asks for at least half of Magic's capacitance
   * - ``ext2spice merge none``
     - every varactor finger stays its own device, as the schematic writes it
   * - ``ext2spice hierarchy off``, ``subcircuit top on``, ``format ngspice``
     - one flat subcircuit

Mends
~~~~~

The sign-off makes these mends only in its own extraction, so we make them here.

- npn13G2. Magic takes one emitter window of the device as its emitter, on a layer (gec) that
  the kit's technology file does not connect to Metal1. The emitter is left unconnected, the
  other windows are not counted, and le and we come out as 70 nm and 0.9 um, the window's sides
  exchanged (design review row 15). We place a label on gec and one on Metal1 at each emitter
  window before extraction. The emitter becomes the Metal1 net over the windows of that
  npn13G2 cell, which must be one net, and Nx becomes the number of windows. le and we are
  dropped, as the schematic leaves them, because the kit's model reads only Nx. A device with
  another le or we is refused.
- sg13 MOS. Every device gets pre_layout = 0, so that the model leaves out the overlap and
  fringe capacitance which Magic's wiring already holds.
- Varactor fingers. rfmode is taken from the schematic. Each extracted MOS belongs to a group
  of model, finger width and length, and takes rfmode = 1 when the schematic's devices of that
  group carry it. A group whose schematic devices carry both values fails.
- Inductors. Their lines are copied from the schematic netlist, which is flattened with the
  sign-off's naming (x1/n becomes x1_n), and pre_layout = 0 is appended. An inductor with
  ``m=`` fails.
- Names. Every port and every net of an inductor line takes its schematic name from a label in
  the top cell. A device that matches exactly one schematic device in model, size and nets keeps
  that device's name (``XQ1_1``), and the others keep Magic's. A substrate with no tie and no
  port is node 0. A net that reaches no device and no port, such as a dummy poly stripe, gets
  1e15 Ohm to node 0, so that ngspice finds a DC path.

Every fault stops the step with a message, and no netlist is left behind.

.. list-table:: Faults
   :header-rows: 1

   * - fault
     - message names
   * - no GDS, no schematic netlist, a GDS that KLayout cannot read
     - the file
   * - Magic not on PATH, an error in its log, no end mark, no .ext or netlist written
     - the tool and the log line
   * - a device line or capacitor line that does not parse, a model we do not know
     - the line
   * - an npn13G2 whose emitter windows lie on two nets or on none
     - the device
   * - devices of a model and size counted differently from the schematic (MOS by finger)
     - model, size and both counts
   * - a port or inductor net with no label, two such nets joined, one net on two pieces
     - the net

Results
~~~~~~~

Our netlists were held against ``signoff extract signoff/primitives.toml CELL`` by
tests/test_extract.py at commit 0c0ae4c (``.venv/bin/python -m pytest -s tests/test_extract.py``).
The varactor cells were simulated with the kit's tt models at 60 GHz, one ngspice thread, gates
at 1.04 V and T set for a gate-to-channel voltage of +0.9 V and -0.9 V, as benches/varactor.sp
does. The test asks for C and Q within 2 %, and both netlists gave the same figures to the
printed digits.

.. list-table:: Own extraction against the sign-off's, tt, 60 GHz
   :header-rows: 1

   * - cell
     - gate-to-channel V
     - C, own (fF)
     - C, sign-off (fF)
     - Q, own
     - Q, sign-off
   * - ``varactor_w2_l013_f1_d1_r16``
     - +0.9
     - 4.038
     - 4.038
     - 9.22
     - 9.22
   * - ``varactor_w2_l013_f1_d1_r16``
     - -0.9
     - 2.143
     - 2.143
     - 26.27
     - 26.27
   * - ``varactor_w1p9_l1_f8_d0_r8``
     - +0.9
     - 75.76
     - 75.76
     - 1.08
     - 1.08
   * - ``varactor_w1p9_l1_f8_d0_r8``
     - -0.9
     - 20.30
     - 20.30
     - 2.52
     - 2.52

- The same test drops rfmode from our finger, and that netlist must fall outside the 2 % band,
  so the compare can see a missing gate resistance.
- The npn13G2 lines of ``hbt_xpair_nx2_n1_s0``, ``hbt_xpair_nx10_n4_s0`` and
  ``hbt_dpair_nx1_n1_side_d0`` equal the sign-off's in model, terminal nets, Nx, le and we.
- A scratch run at commit 0c0ae4c put all 70 sign-off cells through the step and through
  ``signoff extract``. Every cell extracted without a fault. The device lines agreed, except that
  the sign-off's MIM lines name inner nets of its "rc" extraction, and the total wiring
  capacitance agreed within 0.1 % (largest in the HBT cells). That run was a script outside the
  repository and is not a test.
- A scratch copy of signoff/primitives.toml under build/ named our netlist as the extracted
  form of ``varactor_w2_l013_f1_d1_r16``. ``signoff run SCRATCH --only lvs,pex`` at commit
  0c0ae4c passed both checks for it ("1 devices and 3 ports match", "1.984 fF and 2 resistors of
  wiring" in its own copy of our netlist), and ``signoff sim SCRATCH varactor --corner tt`` gave
  the unit figures of the run without our netlist (unit_c_max_ff 4.0381, unit_c_min_ff 2.1426,
  unit_q_min 7.9268).

The inductor path was first run on hand-made layouts, before any sign-off cell held an
inductor. tests/cases/coil_layouts.py writes a 30 um TopMetal2 loop, open at the bottom, in a coil
cell with its leads, a substrate tie and labels in the top cell, and a second loop with a tap at
the top. One cut splits the first loop into LA and LB, and two cuts split the second into LA, LB
and the tap net ``x1_C``. The inductor lines come out with pre_layout = 0, and an uncut loop or a
missing LB label fails. A probe check (``fuslc.extract.missing_probes``) reads every ``v()`` and
``i()`` of a bench into an instance of a cell with its own netlist and looks the flattened name
up there. It runs on every bench of ``signoff/*.toml`` whose cell names our netlist, which is now the
tank bench, and on a hand-made bench of the tapped loop. The hand-made coil is also drawn with the
kit's nofill layers over its keep-out, and its LA to SUB capacitance must stay within 1 % of the
same coil without them. The ten inductor cells and the tank test cell are signed off on this
step (Spiral inductor, Tank test cell).

Limits
~~~~~~

- The cut removes the TopMetal2 of its box and adds a coupling capacitance across its own gap.
  In a scratch run on the hand-made loop (3 um line) at commit 0c0ae4c, cuts of 0.5 um, 2 um
  and 4 um gave 1.12 fF, 1.01 fF and 0.95 fF between LA and LB and 4.45 fF, 4.40 fF and 4.34 fF
  from each half to SUB. The tapped loop, whose two cuts lie beside the tap, gives 0.84 fF
  between LA and LB, so most of that figure is the coupling of the two leads and the loop ends.
- Magic extracts no wire inductance, and with parasitics "c" no wire resistance.
- rfmode is matched by model and size, not by device, so a schematic that gives one size both
  values fails rather than being sorted out.
- An npn13G2 is read only as a placed kit cell, with its emitter windows on EmWind. npn13G2L and
  npn13G2V are unknown models.
- Labels below the top cell are dropped, so a net that is labelled only there takes a name of
  Magic's, and a probe of it fails the probe check.
- The probe check reads ``v()`` and ``i()`` only, not device probes such as ``@q...[ic]``.

MIM capacitor array
-------------------

The array is a grid of cap_cmim units, each drawn by the kit's Magic generator with ``nx 1 ny 1``
and placed by the cell. Every row has the same number of active units, with dummy units at both
of its ends. The units are 1.3 um apart, which keeps neighbouring TopMetal1 plates at least 1.64 um
apart (TM1.b) at every size, because the generator draws the top plate 0.2 um inside the MIM, or
1.64 um wide at w or l = 2 um.

- One Metal5 plate under all units is MINUS. It reaches 0.6 um beyond the outer MIM edges
  (MIM.c) and down under a TopMetal1 bar 1.5 um below the lowest row. A row of TopVia1 joins
  that bar to the plate, so MINUS is on both Metal5 and TopMetal1.
- Each active column has a TopMetal1 strap as wide as its top plates, from the lowest plate up
  to a TopMetal1 bar 1.5 um above the highest row. That bar is PLUS.
- Each dummy column has the same strap, run down to the MINUS bar instead, so both plates of
  every dummy are on MINUS. LVS drops them as shorted dummies, and the schematic holds them as
  ``MINUS MINUS`` instances. They keep the outer active units' surroundings along each row
  only. The top and bottom rows have no dummies above or below them.
- Every unit is its own cap_cmim instance in the schematic, with the top plate (PLUS) first.

.. list-table:: Parameters
   :header-rows: 1

   * - field
     - meaning
     - accepted range
   * - ``w``
     - unit width along the rows, um
     - 2 to 30 on the 10 nm grid
   * - ``l``
     - unit length along the columns, um
     - 2 to 30 on the 10 nm grid
   * - ``rows``
     - rows of units
     - 1 to 8
   * - ``columns``
     - active units in each row
     - 1 to 8
   * - ``dummies``
     - dummy units at each end of each row
     - 0 to 2

The kit's own range for a MIM is wider (MIM.a allows 1.14 um, MIM.g 5625 um2). The cell takes the
range of the Magic generator instead, 2 um to 30 um, because the generator clamps any other size
without a message and LVS would then fail on the drawn size. The generator draws each unit about
its centre, so w and l lie on the 10 nm grid. Rows, columns and dummies stop at the largest
sign-off cell.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - PLUS
     - top plates of the active units (TopMetal1 bar above the array)
   * - MINUS
     - bottom plates and the dummies (Metal5 plate, and the TopMetal1 bar below the array)

Every cell below passed DRC, LVS and extraction in ``make test`` at commit 06b5b63, which gave
the areas. The sign-off extracts the MIM cells with ``parasitics = "rc"``, so that the
bench's Q includes the resistance of the straps, the bars and the TopVia1 row.

.. list-table:: Sign-off cells of the MIM array
   :header-rows: 1

   * - cell
     - area (um2)
     - holds
   * - ``cmim_w7_l7_r1_c1_d0``
     - 116.4
     - the QVCO's C2
   * - ``cmim_w14_l14_r1_c1_d0``
     - 322.2
     - the QVCO's varactor coupling capacitor
   * - ``cmim_w2_l2_r1_c1_d0``
     - 29.4
     - smallest w, l, rows and columns, no dummies
   * - ``cmim_w30_l30_r8_c8_d2``
     - 96241
     - largest w, l, rows, columns and dummies (96 units)
   * - ``cmim_w2_l2_r8_c8_d2``
     - 1275.8
     - smallest unit in the largest array
   * - ``cmim_w30_l2_r1_c8_d1``
     - 2878.7
     - widest and shortest unit, one row
   * - ``cmim_w2_l30_r8_c1_d1``
     - 2511.7
     - narrowest and longest unit, one column

Extraction of all 34 sign-off cells of the library, the 96-unit cell among them, took 7 s in
that run, far from the 2 to 3 minutes that the sign-off's notes give for 256 MIM units. Eight rows
and columns were kept as the limit anyway, so that the library's run stays short.

Bench
~~~~~

benches/cap_array.sp drives the top plate of each first-cut cell with an AC source at 60 GHz and
grounds its bottom plate. The top plates sit at vdd. The kit's cap_cmim has no voltage
coefficient, so the bias only ties the bench to the corner's supply. The measurement
(``fuslc.measure.cap_array``) takes the parallel-equivalent C = Im(Y) / (2 pi f) and
Q = Im(Y) / Re(Y) of each cell and prints ``q_60ghz``, the lower Q of the two, for the mim_q row.
The capacitances and Qs of each cell are printed as ``c2_ff``, ``c2_q``, ``couple_ff`` and
``couple_q``.

Results
~~~~~~~

Extracted, from ``signoff sim signoff/primitives.toml cap_array`` at commit 06b5b63. The mim_q
row (Q of at least 20, stretch) is met at every corner. The lower Q is always the 14 um unit's.

.. list-table:: First-cut MIM cells at 60 GHz, extracted
   :header-rows: 1

   * - corner
     - C2 (fF)
     - C2 Q
     - coupling C (fF)
     - coupling Q
     - q_60ghz
   * - tt
     - 77.10
     - 120.8
     - 300.88
     - 45.46
     - 45.46
   * - slow_hot
     - 84.48
     - 110.0
     - 330.36
     - 41.34
     - 41.34
   * - fast_cold
     - 69.74
     - 134.1
     - 271.46
     - 50.49
     - 50.49
   * - slow_cold
     - 84.43
     - 110.0
     - 330.16
     - 41.36
     - 41.36

Schematic, from ``signoff sim signoff/primitives.toml cap_array --schematic`` at the same commit.
Here the only loss is the model's own 55 mOhm.

.. list-table:: First-cut MIM cells at 60 GHz, schematic
   :header-rows: 1

   * - corner
     - C2 (fF)
     - C2 Q
     - coupling C (fF)
     - coupling Q
   * - tt
     - 74.62
     - 646
     - 296.23
     - 162.8
   * - slow_hot
     - 82.00
     - 588
     - 325.75
     - 148.1
   * - fast_cold
     - 67.25
     - 717
     - 266.77
     - 180.8
   * - slow_cold
     - 81.95
     - 589
     - 325.55
     - 148.1

Hand calculation
~~~~~~~~~~~~~~~~

The kit's cap_cmim is 1.5 fF/um2 of area (cap_carea at the typical corner, 0.9 and 1.1 times
that at bcs and wcs) plus 40 aF/um of perimeter, in series with 55 mOhm. For 7 um x 7 um that is
73.50 + 1.12 = 74.62 fF, and for 14 um x 14 um 294.00 + 2.24 = 296.24 fF. With 55 mOhm alone,
Q = 1 / (2 pi f R C) is 646.3 and 162.8. The schematic run above gives the same four numbers,
and ``tests/test_passive_measure.py::test_cap_bench_on_the_kit_model_matches_the_area_and_perimeter``
holds the bench on the kit's model to them within 0.1 %. The QVCO's architecture gives C2 as
about 60 fF for 7 um x 7 um, but the kit's model gives 74.6 fF for that size (73.5 fF of area
alone), and 6.3 um x 6.3 um would give 60.5 fF. The QVCO notes must settle the size or the value.

The extracted C2 is 2.48 fF above the hand value, which is the extraction's wiring capacitance
(1.37 fF from PLUS to MINUS and 1.12 fF from PLUS to the substrate). Its extracted netlist adds
17 mOhm in PLUS and 223 mOhm in MINUS to the model's 55 mOhm. With 0.295 Ohm and 77.10 fF the
hand Q is 116.8 against 120.8 simulated, and for the 14 um cell (0.197 Ohm, 300.88 fF) 44.7
against 45.5. Part of the wiring capacitance is not behind that resistance, which is why the
simulated Q is a little higher.

Note that the cap_cmim model has no inductance. The kit's RF model of a MIM of the same size,
cap_rfcmim with a 2 um feed (a different device, drawn with its own guard ring), was run once at
tt and 60 GHz with ngspice-45 on this deck, after the kit's cornerCAP.lib cap_typ, printing
Im(Y) / (2 pi f) and Im(Y) / Re(Y) of each source::

   X7 p7 0 0 cap_rfcmim w=7u l=7u wfeed=2u
   X14 p14 0 0 cap_rfcmim w=14u l=14u wfeed=2u
   V7 p7 0 dc 0 ac 1
   V14 p14 0 dc 0 ac 1
   .control
   ac lin 1 60e9 60e9
   .endc

It gave 85.5 fF with a Q of 42 for 7 um x 7 um, and 777 fF with a Q of 4.0 for 14 um x 14 um.
Under that model the 14 um unit is close to its self-resonance at 60 GHz. The mim_q figure above
therefore only says that the drawn wiring leaves the cap_cmim model's Q above 20. The tank study
must take the coupling capacitor from an RF model or an EM run, and a 14 um unit is not a safe
choice for the coupling capacitor until it has.

rppd resistor array
-------------------

The array is a single row of rppd segments, each drawn by the kit's Magic generator with
``bar 0`` (square contacts, for CntB.h1), ``guard 0`` and no vias, and placed 0.48 um apart, the
generator's own rppd spacing. The active segments lie in the middle of the row, with dummy
segments at both ends.

- In series, Metal1 links join the segments' ends alternately at the bottom and the top, so the
  chain runs from PLUS at the bottom of the first active segment to MINUS at the free end of the
  last one (at the top for an odd count, at the bottom for an even one).
- In parallel, one Metal1 bar across the tops is PLUS and one across the bottoms is MINUS.
- A ring of substrate ties 0.6 um outside the segments is SUB. Each dummy segment runs in Metal1
  from both of its ends to that ring, so it is shorted to SUB and LVS drops it. The schematic
  holds the dummies as ``SUB SUB`` instances.
- The kit's rppd subcircuit has a third terminal, bn, for the substrate under the poly. Its xschem
  symbol has no pin for it, only a ``body`` attribute. The cell gives every segment
  ``body=SUB``, so bn is the SUB port and the model's substrate capacitance goes to the ring.
- Magic writes rppd without EXTBlock (111/0). After Magic has written the GDS, the cell adds one
  EXTBlock rectangle over all segments with KLayout, 0.18 um beyond the poly (Rppd.d), through
  the ``finish_gds`` step of ``Cell.build``. The .mag views do not carry it.

.. list-table:: Parameters
   :header-rows: 1

   * - field
     - meaning
     - accepted range
   * - ``w``
     - segment width, um
     - 0.5 to 10 on the 10 nm grid
   * - ``l``
     - length of each segment's body (its SalBlock), um
     - 0.5 to 100 on the 10 nm grid
   * - ``segments``
     - active segments
     - 1 to 32
   * - ``connection``
     - ``"series"`` or ``"parallel"``
     - either (one segment is named as series)
   * - ``dummies``
     - dummy segments at each end of the row
     - 0 to 2

The lower edges are the kit's. A segment narrower than 0.5 um breaks Rppd.a, and a shorter one
breaks Rppd.e (a SalBlock of at least 0.5 um). The kit's PCell allows up to 1 mm in w and l. Our
upper edges are the largest sign-off cells, chosen to keep the cells to a size that a QVCO bias
network can use. The generator draws each segment about its centre, so w and l lie on the 10 nm
grid.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - PLUS
     - first end of the array (Metal1)
   * - MINUS
     - second end of the array (Metal1)
   * - SUB
     - substrate ring, the rppd body and the dummies (Metal1)

VB divider
~~~~~~~~~~

The QVCO's first cut takes VB = 0.52 VCC from a divider of 25 equal segments, 12 from VCC to VB
and 13 from VB to ground. The ratio is then 13 / 25 = 0.52 by count, and only mismatch moves
it. The segment is 1 um x 30 um, about 7.78 kOhm at tt.

- The whole divider is 194 kOhm, so it takes 10.3 uA from 2.0 V. VB feeds only the varactor
  gates, which take no DC current, so the divider is not loaded.
- One 13-segment leg has 390 um2 of poly. The hand estimate below puts the 3-sigma mismatch of
  two such legs at 0.38 %, within the +-1 % of rppd_matching with room for the spread of a
  12-sample estimate.
- Its source resistance at VB is 12 x 13 / 25 segments, 48.5 kOhm. A low-pass corner near
  100 kHz at VB (design review, row 9) then needs about 33 pF at VB. A larger segment would
  lower that capacitor at the cost of rppd area. That choice belongs to the QVCO.
- One dummy at each end of each leg keeps the outer segments' surroundings.

Every cell below passed DRC, LVS and extraction in ``make test`` at commit 06b5b63, which gave
the areas.

.. list-table:: Sign-off cells of the rppd array
   :header-rows: 1

   * - cell
     - area (um2)
     - holds
   * - ``rppd_w1_l30_s13_d1``
     - 834.7
     - the VB divider's lower leg, the bench's cell
   * - ``rppd_w1_l30_s12_d1``
     - 784.5
     - the VB divider's upper leg (an even series chain)
   * - ``rppd_w05_l05_s1_d0``
     - 15.0
     - smallest w, l and segments, no dummies
   * - ``rppd_w10_l100_p32_d2``
     - 39469
     - largest w, l, segments and dummies, in parallel
   * - ``rppd_w05_l05_s32_d2``
     - 168.0
     - smallest segment, most segments in series, most dummies
   * - ``rppd_w10_l05_s1_d0``
     - 57.4
     - widest and shortest segment
   * - ``rppd_w05_l100_p2_d1``
     - 655.0
     - narrowest and longest segment, two in parallel

Bench
~~~~~

benches/res_array.sp holds two instances of ``rppd_w1_l30_s13_d1`` with 0.52 vdd across each, as
across the divider's lower leg, and SUB grounded. The measurement (``fuslc.measure.res_array``)
takes R = V / I of each and prints ``mismatch_pct`` = 100 (R1 - R2) / mean, the mean as
``r_kohm``, and each one as ``left_kohm`` and ``right_kohm``. Without mismatch both are equal and
``mismatch_pct`` is 0. The rppd_matching row judges it over 12 mismatch samples. Each figure is
held to a hand case: 1.5 V across 150 kOhm and 50 kOhm gives 150, 50 and 100 kOhm and a
mismatch of 100 % (tests/test_passive_measure.py::test_each_side_by_hand).

Results
~~~~~~~

Extracted, from ``signoff sim signoff/primitives.toml res_array --corner CORNER --samples 0``
(nominal) and ``... --samples 12`` (mismatch) at commit 06b5b63. The sign-off extracts these
cells without wiring resistance, so the extracted resistance equals the schematic's. The
mismatch samples use the same 12 seeds at every corner, which is why the spread barely moves.

.. list-table:: rppd_w1_l30_s13_d1, extracted
   :header-rows: 1

   * - corner
     - R (kOhm)
     - mismatch mean (%)
     - mismatch sigma (%)
     - mean - 3 sigma to mean + 3 sigma (%)
   * - tt
     - 101.11
     - 0.052
     - 0.100
     - -0.248 to 0.352
   * - slow_hot
     - 113.30
     - 0.052
     - 0.100
     - -0.249 to 0.352
   * - fast_cold
     - 90.28
     - 0.051
     - 0.100
     - -0.248 to 0.351
   * - slow_cold
     - 110.13
     - 0.052
     - 0.100
     - -0.249 to 0.352

On the schematic (``signoff sim signoff/primitives.toml res_array --schematic --samples 12``)
the band at tt is -0.358 % to 0.423 % (sigma 0.130 %). The extracted netlist numbers its devices
in another order, so the same seeds draw other samples.

Hand calculation
~~~~~~~~~~~~~~~~

The kit's rppd is 260 Ohm/sq at tt over a width of w + 0.012 um (0.006 um in the subcircuit and
0.006 um in the model), plus 35 Ohm um / w at each end. One segment of 1 um x 30 um is
260 x 30 / 1.012 + 2 x 35 = 7777.5 Ohm, and 13 of them are 101.11 kOhm, which the tt row above
gives. ``tests/test_passive_measure.py::test_res_bench_on_the_kit_model_matches_sheet_and_end_resistance``
holds the bench on the kit's model to it within 0.2 %.

The model's local variation is 1.5 % um of sheet resistance, 0.01 um^1.5 of width and
0.01 um^1.5 of length. For one segment that is a relative sigma of
sqrt(1.5^2 / 30.2 + (0.01 / sqrt(30) / 1.012)^2 + (0.01 / 30)^2) = 0.329 % of its body, or 0.326 %
of the segment with its ends. Over 13 segments and for the difference of two arrays the hand
sigma of ``mismatch_pct`` is 0.326 x sqrt(2 / 13) = 0.128 %. The 12 samples of the schematic
gave 0.130 %, and
``tests/test_passive_measure.py::test_res_mismatch_spread_matches_the_kit_mismatch_coefficients``
runs the same 12 seeds on the kit's model and asks for 0.6 to 1.5 times the hand value. Note
that the kit draws each number of standard deviations from a distribution with a mean of 1, not
0, so every sample reads high on its own (0.13 % by hand, 0.15 % over the 12 samples), which
cancels in the difference.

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
   * - ``diode``
     - input unit diode connected; False gives its drain its own port, REF
     - True or False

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
   * - REF
     - with ``diode=False`` only: the input unit's drain, which then leaves IN
   * - S
     - sources
   * - B
     - guard ring: substrate for nMOS, n-well for pMOS (Metal1)

IN, OUT1 to OUTN, REF and S are buses on Metal3, or on TopMetal1 with straps. With an open
reference the input unit keeps its place in the middle of the array, and its drain columns meet
their own track or band and the REF bus, which is the last bus on the right.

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
     - the first cut of the QVCO's tail mirror, on straps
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
   * - ``mirror_lvn_w10_l05_f2_r60x60x4_id_d1_p42_s_o``
     - 3844.7
     - the QVCO's tail array in the tail servo: open reference, on straps
   * - ``mirror_lvn_w5p3_l013_f2_r1x1x4_id_d0_p7_s_o``
     - 328.7
     - the smallest servo's array: open reference on straps, five bands a row
   * - ``mirror_lvn_w03_l013_f2_r1_id_d0_p1_o``
     - 54.6
     - the smallest open reference, on tracks
   * - ``mirror_lvn_w1_l1_f2_r1_id_d1_p1``
     - 89.6
     - the tail servo's amplifier load

MOS pair
~~~~~~~~

A MOS pair is two equal devices with a common source, S, and each with its own gate and drain
(G1, D1 and G2, D2), for a differential input or, wired in parallel by its parent, one device of
twice the width. It is drawn by the mirror's code with one generated row a device, so its
tracks, straps, buses, dummies, ring and accepted ranges are the mirror's. Each row's gate strap
runs to that row's own gate bus. It takes no ratios, pattern, per_row or open reference, and a
ParameterError names any of them that is given. The buses are S, D1, D2, G1 and G2 from the left.

.. list-table:: Sign-off cells of the MOS pair
   :header-rows: 1

   * - cell
     - area (um2)
     - holds
   * - ``mospair_lvp_w5_l05_f2_d1``
     - 190.5
     - the tail servo's input pair
   * - ``mospair_lvn_w5_l05_f2_d1``
     - 176.0
     - the tail servo's cascode, both devices in parallel
   * - ``mospair_lvn_w03_l013_f2_d0``
     - 61.5
     - the smallest: w, l, fingers and dummies
   * - ``mospair_hvp_w10_l10_f16_d4``
     - 7216.6
     - the largest: w, l, 16 fingers, four dummies
   * - ``mospair_hvn_w2p24_l045_f2_d1_s``
     - 272.3
     - straps, two nets a row (w = 2.23 um is refused)

The largest cells are kept moderate for CI time, so no cell holds every upper edge at once. On
this machine the sixteen cells took 48 s to build from a fresh build folder with two jobs, and
``signoff run signoff/primitives.toml`` took 34.8 s against 7.9 s for a scratch copy of the
configuration without them (2.2 CPU minutes more, with the build). Both tails, 968 fingers
each, take most of it.

Sizing for the blocks
~~~~~~~~~~~~~~~~~~~~~

The QVCO's tail is the array of the tail servo below: one reference unit on REF, two outputs of
60 units for the 6 mA of each core and four pull-down units on OUT3. Each unit is 2 fingers of
10 um by 0.5 um (W/L = 20/0.5) on straps, three rows of 42 units in a 103 um by 35 um box.

- Headroom. The tail node sits near 0.25 V, so the tail must have a VDSAT of 0.15 V or less at ss
  and -40 C. The model's saturation voltage (PSP vdss) of a unit there is 0.127 V.
- Gate bus. The 125 gates load the bus with about 8 pF, against 49 pF for the first cut's 80/1
  units, and the servo's follower must move the bus within a nanosecond.
- Accuracy. A plain mirror of any unit that fits the ring misses 3 % at slow_cold, because its
  diode sits at its own VGS and the outputs at the tail's voltage (the scratch sweep below, made
  for the first cut). The servo holds the reference drain at the tails' voltage instead, so the
  unit's gds/Id (about 0.7 /V at 0.5 um) acts only on what the servo leaves.

A scratch ngspice sweep of one input and one output unit, with the kit's corner files, gave the
figures below. The sweep ran outside the repository and no commit repeats it.

.. list-table:: Error of one plain-mirror output unit at 0.25 V, scratch sweep
   :header-rows: 1

   * - unit W/L (um)
     - tt (%)
     - slow_hot (%)
     - fast_cold (%)
     - slow_cold (%)
     - vdss at slow_cold (V)
   * - 20/0.5 (the servo's)
     - -7.54
     - -7.20
     - -6.97
     - -12.52
     - 0.127
   * - 80/1 (first cut)
     - -2.65
     - -1.62
     - -2.37
     - -8.40
     - 0.108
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

The LDO's error amplifier is an npn13G2 pair whose tail takes the LDO's 20 uA IBIAS, so each side
of its hv pMOS load carries 10 uA at balance. Each unit is 4 fingers of 5 um by 2 um
(W/L = 20/2). Its VSG is 0.91 V at tt and 1.00 V at slow_cold, well within the 3.3 V input, and
its vdss is 0.21 V at tt. The two units sit side by side on tracks with one dummy stripe at each
end.

Tail servo
----------

The QVCO's tail mirror must hold 3 % over the tail voltages that the block gives it, 0.25 V at
rest and up to 0.40 V while the cores oscillate, because the coupling pair's tail follows the
higher of its bases. It must also follow a change of the tails' mean within a nanosecond, so
that a tune run reads core power on a settled bias. The tail servo does both.

- The array's reference unit is not diode connected. Its drain, d, is fed with IBIAS through a
  cascode pair in parallel, whose gate, vc, is driven by a pMOS pair. The pair compares d with
  tf, the mean of the two tails sensed through two rppd of 1 kOhm, and its nMOS mirror load
  turns the difference into vc. The reference drain therefore sits at the tails' voltage, above
  or below its gate as the tail needs, and the outputs carry the reference's current whatever
  the tail voltage.
- IBIAS enters at the cascode's drain, which is also the base of an npn13G2 follower. The
  follower's emitter is the gate bus, g, and the array's four OUT3 units, diode connected on g,
  are its pull-down (about 0.4 mA). The gate bus is driven from the follower's emitter and the
  pull-down, about 45 Ohm at tt, instead of from the 1.7 mS of the first cut's diode.
- The diode loop (g, the reference unit, the cascode, the follower's base) is compensated by an
  rppd of 1.4 kOhm and a 1.5 pF cap_cmim from the base to VSS. A 0.3 pF cap_cmim from tf to vc
  lets vc follow a fast step of the tails before the pair does. The follower's collector takes
  an rppd of 1.5 kOhm from VCC, so that its VCE stays under the 1.4 V of BVCEO while IBIAS
  flows. IBIAS must flow whenever VCC is up, and VCC must rise over microseconds with IBIAS
  flowing. Without IBIAS the follower's base is open and its VCE is nearly the whole of VCC,
  above BVCEO.
- The pair's tail current comes from VCC through 23 kOhm of rppd. The follower's second device
  is held off, its base on its emitter, so that the base node carries one device.

Every resistor is rppd, every capacitor cap_cmim, and every part is one of the library's
signed-off cells. The cell is ``TailServo``, whose one parameter is the array. It refuses with a
ParameterError an array that is not sg13_lv_nmos, has a diode-connected reference, has other
than three outputs or has no straps, because the amplifier is sized for the 100 uA of IBIAS and
the wiring reaches the array's TopMetal1 buses. The other parts are fixed.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - IBIAS
     - 100 uA reference current in, flowing whenever VCC is up; about 1.1 V to 1.4 V over the
       corners
   * - OUT1, OUT2
     - the two tails, 60 times IBIAS each
   * - VCC
     - the amplifier, the follower and its pull-down (about 0.45 mA)
   * - VSS
     - the array's sources and every ring but the pMOS pair's, which is on VCC

.. list-table:: Parts
   :header-rows: 1

   * - instance
     - cell
     - role
   * - xarray
     - ``mirror_lvn_w10_l05_f2_r60x60x4_id_d1_p42_s_o``
     - reference, two tails and the follower's pull-down
   * - xfollower
     - ``hbt_dpair_nx1_n1_side_d0``
     - gate bus follower; the second device held off
   * - xcascode
     - ``mospair_lvn_w5_l05_f2_d1``
     - feeds IBIAS to the reference drain, both devices in parallel
   * - xzero, xzerocap
     - ``rppd_w2_l10p6_s1_d1``, ``cmim_w22p2_l22p2_r1_c2_d0``
     - the diode loop's zero
   * - xpair, xload
     - ``mospair_lvp_w5_l05_f2_d1``, ``mirror_lvn_w1_l1_f2_r1_id_d1_p1``
     - the amplifier
   * - xfeed
     - ``cmim_w14_l14_r1_c1_d0``
     - tf to vc
   * - xsense1, xsense2
     - ``rppd_w2_l7p5_s1_d1``
     - the tails' mean
   * - xbias
     - ``rppd_w1_l29_s3_d1``
     - the pair's tail
   * - xcollector
     - ``rppd_w2_l11p3_s1_d1``
     - the follower's collector

The layout places the parts in one row with their lower edges level and wires them in two
channels of Metal5 tracks, one above the row and one below, a track a net. Each port rises to its
track on the layer of its bus (Metal3 for the MOS pairs, TopMetal1 for the array and the
capacitors) or on Metal4 (the follower's and the resistors' ends, and one via stack on each
ring's lower side). A net in both channels is joined at the right end by a Metal4 jumper. The
gate bus and the follower's base are kept short by placing the follower and the cascode next to
the array. OUT1, OUT2 and VSS are labelled on the array's own TopMetal1 buses, which carry the
tails' current; IBIAS and VCC at the right end of their tracks. Every part keeps its own guard
ring.

.. list-table:: Sign-off cells of the tail servo
   :header-rows: 1

   * - cell
     - area (um2)
     - holds
   * - ``servo_mirror_lvn_w10_l05_f2_r60x60x4_id_d1_p42_s_o``
     - 27209.7
     - the QVCO's tail
   * - ``servo_mirror_lvn_w5p3_l013_f2_r1x1x4_id_d0_p7_s_o``
     - 20434.3
     - the smallest array it accepts: one row of 5.3 um by 0.13 um units on straps (5.29 um
       cannot hold the row's five bands)

Both passed DRC, LVS and extraction in the run named below, and their arrays are sign-off cells
of their own (Current mirror). The servo refuses an OUT3 of other than four units, because the
follower's collector resistor is sized for their current: with eight, the follower saturates at
slow_cold.

Bench
~~~~~

benches/mirror.sp runs the servo and the LDO's load. The servo takes 100 uA into IBIAS from an
ideal source hung from VCC at {vdd}, as in the QVCO's testbench.

- At 0.25 V, 0.30 V, 0.35 V and 0.40 V on both outputs it prints ``ratio_error_pct`` =
  100 (Iout / (60 IBIAS) - 1) for each output, judged as mirror_accuracy, with the output
  currents, the IBIAS pin voltage (``tail_ibias_v``) and the current that the servo adds from VCC
  (``tail_added_ma``), which counts in the QVCO's core power.
- A transient from 0.25 V steps both outputs up by 50 mV at 0.5 ns and back down at 4.5 ns, each
  edge 20 ps long, and writes the tail voltage and both currents. fuslc/measure/mirror.py prints
  ``settle_ns``, the longest time over both outputs and both steps from the last sample before
  the edge until the current stays within 1 % of its operating point at the new tail voltage,
  and the same for each step. The operating points come from the bench's own DC runs above,
  written to a file of their own. A current still outside 1 % in the last quarter of a 4 ns hold
  fails the run. The project's row mirror_settle holds the figure to 1 ns.
- The two loops are opened in ``tail_servo_loop``, the same wiring built of the parts in the
  bench, with a zero-volt source and a zero current source at the follower's base and at the
  pair's reference input. Middlebrook's double injection gives each loop gain from two AC runs,
  with the outputs at 0.25 V. fuslc/measure/mirror.py prints each loop's unity-gain frequency
  and phase margin, and ``loop_pm_deg``, the least of the two, which the project's row
  mirror_loop_margin holds to 45 degrees. tests/test_tail_servo.py holds the bench's wiring to
  the cell's schematic.
- The LDO's load has its sources and n-well at 3.3 V at every corner, 10 uA is drawn from IN, and
  OUT1 is held at IN's voltage by a unity-gain source, as at the amplifier's balance.

Results
~~~~~~~

Extracted, from ``signoff run signoff/primitives.toml`` at commit e391247. The loop figures are
those of the parts in the bench's own wiring, which leaves out the capacitance of the servo's
tracks.

.. list-table:: Tail servo, extracted
   :header-rows: 1

   * - corner
     - error at 0.25, 0.30, 0.35, 0.40 V (%)
     - IBIAS pin (V)
     - added (mA)
     - settle (ns)
     - diode loop (MHz, deg)
     - servo loop (MHz, deg)
   * - tt
     - -0.185, -0.023, +0.114, +0.230
     - 1.210
     - 0.479
     - 1.475
     - 175, 107.5
     - 98, 87.3
   * - slow_hot
     - -1.384, -1.203, -1.042, -0.899
     - 1.142
     - 0.463
     - 1.102
     - 90, 112.0
     - 65, 88.0
   * - fast_cold
     - +0.301, +0.464, +0.599, +0.710
     - 1.237
     - 0.490
     - 1.517
     - 272, 99.7
     - 140, 86.5
   * - slow_cold
     - -0.010, +0.146, +0.278, +0.389
     - 1.354
     - 0.495
     - 1.483
     - 286, 98.9
     - 95, 89.2

- Both outputs read alike at each point. mirror_accuracy holds at every corner and voltage, so
  its pending row is gone. The largest error is -1.38 % at slow_hot.
- The reference drain follows the tails' mean, so these figures hold with both tails at one
  voltage, as in the QVCO. A tail away from the other's voltage moves off 60 times IBIAS.
- The added current is at most 0.495 mA (slow_cold); at fast_cold's 2.1 V it is 0.490 mA,
  1.03 mW.
- mirror_settle is missed at every corner and stands in signoff/pending with its figures.
- The LDO's load reads 10.000 uA and 0.000 % at every corner, with VSG 0.906 V at tt and
  1.002 V at slow_cold.

Over 12 mismatch samples at tt the tail's errors spread from -3.19 % to +4.14 %, and 11 of 108
values lie outside 3 %, so the stretch row mirror_matching is missed (same run). The reference is
one unit of 10 um2 against 80 um2 in the first cut, whose tail spread from -3.53 % to -1.54 %.

The crossing of review row G was run once outside CI with the same bench: ``signoff sim`` on a
scratch copy of signoff/primitives.toml with a corner at ff, bcs, 125 C and 1.9 V added, at
commit 11eb27f, whose servo is the one above. The errors were -0.244 %, -0.074 %, +0.065 % and
+0.184 % at the four voltages, the IBIAS pin sat at 1.005 V to 1.017 V, the loop margin was
85.5 degrees and the settling time 1.11 ns. The crossing meets mirror_accuracy, and its settling
time is carried in the pending row of mirror_settle.

A scratch sweep of the output voltage on the extracted servo with the kit's corner files, made
outside the repository, gave the lowest working output at slow_cold, the only corner swept:
within 3 % down to 0.08 V (-2.01 %), and -7.0 % at 0.05 V. At 0.08 V the output is outside 3 % at
tt and slow_hot (scratch runs at that voltage alone, also outside the repository).

Settling time
~~~~~~~~~~~~~

A 50 mV step of the tails couples through the outputs' Cgd into the gate bus and raises the
current by about 14 % (3.5 % of it from gds); the servo then lowers the bus by about 2 mV. The
kick decays with the bus's own time constant under the follower and the pull-down, about 8 pF
over 22 mS at tt (0.37 ns), and the diode loop's zero leaves an undershoot below the operating
point that recovers in the next half nanosecond. Three attempts were made, each run on extracted parts.

.. list-table:: Attempts on mirror_settle
   :header-rows: 1

   * - attempt
     - settle over the corners (ns)
   * - parts wired in the bench, the follower's two devices in parallel (zero 2.4 kOhm, 1 pF)
     - 1.16 to 1.74
   * - parts wired in the bench, one follower device (zero 1.4 kOhm, 1.5 pF)
     - 0.92 to 0.94 in a scratch sweep; 1.09 to 1.68 once drawn with long tracks
   * - the drawn servo with short tracks (commit e391247)
     - 1.10 to 1.52 against the operating points (1.02 to 1.54 against the end of each hold,
       as first read); a scratch sweep of the zero (8 to 13 um of rppd, 18 to 27 um cap_cmim) and
       the feed capacitor gave 1.41 at best, and two or four more pull-down units 1.32 at best,
       both against the end of each hold; against the operating points, a zero capacitor of two
       30 um units gave 1.45 at worst (8 um of rppd), and four or eight such units left the
       tails more than 1 % off at the end of the hold

Doubling the follower's current did not reach 1 ns either, and it would cost 0.84 mW at
fast_cold, where the core power row leaves about 1 mW. The hot corners settle overdamped and the
cold ones undershoot, because the diode loop's gain falls with temperature with the follower's
and the reference's gm. A compensation that tracks temperature, or a gate bus of less
capacitance (shorter units, which widen the mismatch spread), is the next attempt.

Hand calculation
~~~~~~~~~~~~~~~~

The servo's error is predicted from its operating point: the reference unit carries IBIAS less
the follower's base current, and an output unit carries the reference's current plus gds times
the drain voltage that the servo leaves between them,
100 ((0.25 V - Vd) (gds_ref + gds_out) / 2 / Id - Ib / IBIAS). tests/test_mirror_hand.py runs the
servo's committed schematic at tt with its outputs at 0.25 V and holds the simulated error to
that prediction within a third, with the base current positive and Vd below the tail. At commit
e391247 the two read -0.1845 % and -0.1822 %: +0.38 % from the 5.5 mV that the servo leaves and
-0.56 % from 0.56 uA of base current. A swapped sign of either term reads wrong by more than a
third.

Wire resistance
~~~~~~~~~~~~~~~

The sign-off extracts capacitance only (parasitics = "c"). The first cut's tail was run with
parasitics = "rc" in two scratch copies of the configuration (``signoff sim ... mirror
--samples 0``).

.. list-table:: First-cut tail error with wire resistance (OUT1, OUT2)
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
  Metal2, which lifted the diode's VGS to 0.454 V at tt. This is why the tail is drawn on straps.
- On straps the diode's VGS rose by 6.8 mV at tt, because its source sits in the middle of the
  middle row's S band.
- The servo has not been run with wire resistance. Its reference source still sits in the middle
  of the S band, and the servo does not correct a source difference, so a few mV of it would
  move the tails by about 1 % a mV.
- The LDO's load on tracks stayed within 0.04 % of its figures above.

Spiral inductor
---------------

The inductor is a symmetric octagonal spiral on TopMetal2 with TopMetal1 underpasses at its
crossings. Both ends lie on the bottom flat of the outer turn, and two straight end leads run
down from them to their pin lines. The untapped coil is the kit's inductor2 with 1 to 3 turns.
The tapped coil is inductor3 with one turn, whose tap leaves the top centre of the turn, the
electrical midpoint, and runs straight up. The lead and tap lengths are not read by LVS. They go
to our lumped model as instance parameters (``lead_l``, ``lead_w``, ``tap_l``, ``tap_w``), written
the same way in the schematic and in our extraction.

The winding, its leads, the IND marker and the keep-out layers form their own cell,
``coil_<cell name>``. Magic draws it from Tcl with ``polygon`` for the 45 degree edges and writes
its GDS. KLayout (``klayout.db``) then adds what Magic cannot write: the IND pin boxes (27/2), the
IND texts LA, LB and LC (27/25) and the device text inductor2 or inductor3 (63/0). The primitive
reads that GDS after ``gds readonly true``, places it as instance ``coil``, and draws in its own
cell a 2 um TopMetal2 stub beyond each pin line with the port's label, and the library's guard
ring (instance ``ring``) 1 um outside the keep-out and the stubs.

- The turns are octagons about one centre. The flats of turn i (counted from the inside) lie at
  d/2 + i (w + s) and w further out. Each diagonal lies on a line x + y = c with c on the 5 nm
  grid, stepped outwards by w and s times the square root of two, rounded up. Every vertex is on
  the 5 nm grid, every diagonal is exactly 45 degrees, and no diagonal is narrower or closer than
  the flats.
- Crossings alternate, the outermost at the top, the next one at the bottom. At each one a
  TopMetal2 bridge joins the outer turn's left half to the inner turn's right half. The other two
  ends stop square, at least s from the bridge, on w by w pads that a TopMetal1 underpass of
  width w joins through TopVia2. Magic fills each pad with 0.9 um squares, 1.06 um apart and
  0.5 um inside. Ends cut parallel to the bridge would leave 45 degree corners, which the deck's
  angle check refuses. An earlier, uncommitted drawing had such ends, and with w = 4 um the deck
  read w as 0.774 um there.
- The end leads have their inner edges s apart, in line with the ends of the turn, and end 1 um
  beyond the pin line under the outer half of the pin box. In the tapped coil the last lead_w of
  each lead is TopMetal2 over TopMetal1, joined by TopVia2, because the deck wants the inductor3
  ports LA and LB on TopMetal1.
- The keep-out follows the kit's PCell, with IND, PWell block and the nofill layers 30 um around
  the winding. Magic's ``inductor`` layer writes IND, NoRCX and the nine nofill layers as one shape,
  and the PWell block is drawn on the same outline. A channel below the pin line of the leads and a
  tab down to it put the marker's edge through the pins for any lead length.
- The electrical midpoint is on the innermost turn, at the top for an odd number of turns and at
  the bottom for an even one. ``coil_cuts()`` returns one 1 um box across the turn there, and for
  inductor3 one on each side of the tap, in the coil cell's coordinates.

How the kit's deck reads the coil
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck marks as the device all TopMetal1 and TopMetal2 inside IND, and a port is an IND pin box
on that metal which touches the marker's edge. It reads w as the least TopMetal2 width in the
marked metal, s as the least TopMetal2 space, and d from the extent of the marked metal. Only
the extent's edges that touch no port are used, less 2 w per turn and 2 s per gap. The number of
turns is the number of TopMetal2 pieces. Only w, s and d are compared, within 5 %.

We first drew the leads inside the marker, with the pins on its edge at the end of each lead.
The deck reads every such untapped coil right, for lead lengths from 0 to 100 um, inside and
past the 30 um margin, and for 1, 2 and 3 turns. So the leads stay inside the coil cell and
inside the marker. Three drawings were read wrong:

- A lead narrower than the turn sets the least width. With w = 5 um and lead_w = 2 um the deck
  read w = 2 um and d = 56 um for a d of 50 um, so lead_w is refused under w.
- With the tap inside the marker and LC at its end, ports touch both the top and the bottom of
  the extent, no edge is left, and the deck read d = 0 for the QVCO coil. The tap lead therefore
  leaves through a slot in the keep-out and is plain TopMetal2. The slot's floor lies 5 nm inside
  the turn, so LC sits on the marker's edge below the top of the marked metal. The price is 5 nm
  of w, which the deck reads as 4.995 um for w = 5 um.
- The slot's walls, 5 nm high, are read as a space as wide as the tap. With tap_w = 2 um and
  s = 2.1 um the deck read s = 2 um, so tap_w is refused under s.

The deck sorts the ports by their left edges, so LC must start right of LA, which needs tap_w
under s + 2 lead_w.

These three drawings came from a scratch script at commit bae3634 that writes the planned shapes
to GDS with ``klayout.db`` and runs the kit's ``run_lvs.py --net_only``. The script is not in the
repository. The table gives what the deck read from the sign-off cells in
``signoff run signoff/primitives.toml --only drc,lvs`` at the same commit.

.. list-table:: Drawn and read by the kit's deck, at commit bae3634
   :header-rows: 1

   * - cell
     - drawn w, s, d (um), turns
     - read w, s, d (um), nr_r
   * - ``ind3_d50_w5_s2p1_n1_l20_lw5_t10_tw5``
     - 5, 2.1, 50, 1
     - 4.995, 2.1, 50.01, 1
   * - ``ind2_d15p48_w2_s2p1_n1_l30_lw2``
     - 2, 2.1, 15.48, 1
     - 2, 2.1, 15.48, 1
   * - ``ind2_d10p47_w2_s2_n1_l0_lw2``
     - 2, 2, 10.47, 1
     - 2, 2, 10.47, 1
   * - ``ind2_d21p31_w2_s2_n3_l100_lw2``
     - 2, 2, 21.31, 3
     - 2, 2, 21.31, 3
   * - ``ind2_d300_w2_s10_n1_l50_lw20``
     - 2, 10, 300, 1
     - 2, 10, 300, 1
   * - ``ind2_d133p67_w20_s2_n3_l20_lw20``
     - 20, 2, 133.67, 3
     - 20, 2, 133.67, 3
   * - ``ind2_d106p56_w10_s10_n2_l30_lw10``
     - 10, 10, 106.56, 2
     - 10, 10, 106.56, 2
   * - ``ind3_d10p47_w2_s2_n1_l0_lw2_t0_tw2``
     - 2, 2, 10.47, 1
     - 1.995, 2, 10.48, 1
   * - ``ind3_d200_w20_s10_n1_l100_lw20_t100_tw20``
     - 20, 10, 200, 1
     - 19.995, 10, 200.01, 1
   * - ``ind3_d19p28_w2_s2_n1_l100_lw2_t100_tw5p99``
     - 2, 2, 19.28, 1
     - 1.995, 2, 19.29, 1

Parameters
~~~~~~~~~~

.. list-table:: Parameters
   :header-rows: 1

   * - field
     - meaning
     - accepted range
   * - ``d``
     - inner diameter, flat to flat inside the innermost turn, um
     - the least that fits (below) to 300, on the 10 nm grid
   * - ``w``
     - width of the turns, um
     - 2 to 20, on the 10 nm grid
   * - ``s``
     - space between turns and between the two ends, um
     - 2 to 10, on the 10 nm grid
   * - ``turns``
     - turns (SPICE nr_r)
     - 1 to 3, and 1 with a tap
   * - ``tap``
     - centre tap (inductor3)
     - ``True`` or ``False``
   * - ``lead_l``
     - end lead length, from the outer edge of the outer turn to the pin line, um
     - 0 to 100, on the 5 nm grid
   * - ``lead_w``
     - end lead width, um
     - w to 20, on the 10 nm grid
   * - ``tap_l``
     - tap length, from the outer edge of the turn to its pin line, um
     - 0 to 100, on the 5 nm grid
   * - ``tap_w``
     - tap width, um
     - s to 20 and under s + 2 lead_w, on the 10 nm grid

The lower edges of w and s are TM2.a and TM2.b. Above 20 um the 45 degree bends, which are 8 %
wider than their band, and the lead and crossing junctions come near the 30 um over which Slt.c
asks slits in TopMetal1 and TopMetal2. A scratch sign-off run of an uncommitted first range
drew ``ind2_d196p1_w30_s2_n3_l20_lw30`` and got 14 Slt.c.TM2 and 2 Slt.c.TM1 markers, so w,
lead_w and tap_w stop at 20 um. The same cell broke GFil.i with its 444 um keep-out, so the
keep-out must stay within 400 um each way, the largest GatPoly:nofill extent. The upper edges of
s, d and the lead lengths are the largest sign-off cells.
Sizes drawn about the winding's centre are on the 10 nm grid, so that every half lies on the
5 nm grid.

The least d is where the drawing still fits on the flats. The leads and the gap between them
must lie on the outer turn's bottom flat, each crossing's pads on the flat of its inner turn,
and the tap with the cuts beside it on the turn's inner flat. ``ParameterError`` names the least
d that fits the other parameters. For w = s = 2 um and lead_w = 2 um it is 10.47 um for one turn
and 21.31 um for two or three.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - LA
     - left end lead (TopMetal2; TopMetal2 over TopMetal1 at the pin in inductor3)
   * - LB
     - right end lead (as LA)
   * - LC
     - centre tap of inductor3 (TopMetal2)
   * - SUB
     - substrate ring and the inductor's substrate terminal (Metal1)

The schematic instantiates the kit's symbols ``inductor`` (pins p, m and the substrate pin XXX)
and ``inductor3`` (LA, LC, LB, B) with an instance ``format``, so that the netlist line carries the
lead parameters and no m, for example
``XL1 LA LB SUB inductor2 w=2u s=2.1u d=15.48u nr_r=1 lead_l=30u lead_w=2u``.

Sign-off cells
~~~~~~~~~~~~~~

Every cell below passed DRC and LVS in ``signoff run signoff/primitives.toml --only drc,lvs`` at
commit bae3634, which gave the areas, and the guard ring check in ``make rings``. Extraction was
not run. It needs our own extracted netlist (``build/own/CELL.spice``) and the lumped model in
``[spice] include``, which are built apart from this cell.

.. list-table:: Sign-off cells of the spiral inductor
   :header-rows: 1

   * - cell
     - area (um2)
     - holds
   * - ``ind3_d50_w5_s2p1_n1_l20_lw5_t10_tw5``
     - 15203
     - the QVCO candidate
   * - ``ind2_d15p48_w2_s2p1_n1_l30_lw2``
     - 7018.1
     - the kit's default inductor2 with the PCell's 30 um leads
   * - ``ind2_d10p47_w2_s2_n1_l0_lw2``
     - 6048.2
     - least d of one turn, least w, s, lead_l and lead_w
   * - ``ind2_d21p31_w2_s2_n3_l100_lw2``
     - 18475
     - most turns at their least d, longest lead
   * - ``ind2_d300_w2_s10_n1_l50_lw20``
     - 142990
     - largest d and s, widest lead, lead past the margin
   * - ``ind2_d133p67_w20_s2_n3_l20_lw20``
     - 105610
     - largest w with three turns at their least d
   * - ``ind2_d106p56_w10_s10_n2_l30_lw10``
     - 53295
     - two turns (midpoint at the bottom) with the largest s at their least d
   * - ``ind3_d10p47_w2_s2_n1_l0_lw2_t0_tw2``
     - 6048.2
     - least d of inductor3, shortest lead and tap, narrowest tap
   * - ``ind3_d200_w20_s10_n1_l100_lw20_t100_tw20``
     - 135670
     - inductor3 with the largest w, s, lead and tap
   * - ``ind3_d19p28_w2_s2_n1_l100_lw2_t100_tw5p99``
     - 19964
     - widest tap against s + 2 lead_w, at its least d

Limits and open points
~~~~~~~~~~~~~~~~~~~~~~

- The channel below the lead pins and the tap's slot are open in the nofill layers and the PWell
  block as well as in IND. Fill may be placed between the leads and beside the tap, and the
  p-well is not blocked under them.
- The tap lead is outside the marker, so its TopMetal2 is ordinary wiring to the deck. TM2.bR
  (5 um to lines over 5 um wide and 50 um long) applies to it in a parent cell.
- The deck names the port nets from the IND texts LA, LB and LC. A parent with two coils has
  these names twice, so its nets must be labelled on metal, as the other ports are.
- Only three parameter sets of the tapped coil and seven of the untapped coil went through DRC
  and LVS. Sets between the edges are held by the geometry rules above, not by a run.

Tank test cell
--------------

The tank test cell carries the inductor's path through the sign-off on a small composed cell
before the QVCO is laid out. It holds the QVCO's candidate coil, a varactor array across the
coil and one C2 capacitor from each side to VSS, as C2 sits in the QVCO core. The parts are our
own sign-off cells. ``TankCell`` reads their finished GDS after ``gds readonly true``, so the
coil keeps its IND pins and texts, and a cell that places our own cells is built after them.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - net
   * - P
     - coil LA, varactor gates, C2 of the P side
   * - N
     - coil LB, varactor sources and drains, C2 of the N side
   * - C
     - coil tap LC
   * - VSS
     - C2 bottom plates, the substrate rings

.. list-table:: Parts of ``tank_ind3_d50_w5_s2p1_n1_l20_lw5_t10_tw5_varactor_w2_l013_f10_d1_r10_cmim_w7_l7_r1_c1_d0``
   :header-rows: 1

   * - part
     - cell
   * - coil
     - ``ind3_d50_w5_s2p1_n1_l20_lw5_t10_tw5`` (one turn, 20 um by 5 um leads, 10 um tap)
   * - varactor
     - ``varactor_w2_l013_f10_d1_r10``, ten fingers of 2 um, gates on P
   * - C2
     - ``cmim_w7_l7_r1_c1_d0``, twice

The varactor and the two capacitors sit in a row under the coil's pins, inside a 2 um substrate
ring on Metal2 that carries VSS. P and N run down from the coil's stubs on 2 um TopMetal1 and
out along TopMetal1 bars to the capacitors' top plates. Each varactor bus comes up to TopMetal1
through a via stack at its top end. A TopMetal1 bar under the row joins the bottom plates and
drops to the ring through two via stacks. These wires lie beyond the coil's pins, so the model
does not carry their inductance.

The cell is signed off on our own extraction (``extracted`` in signoff/primitives.toml). The
tank bench (benches/tank.sp) drives three copies of the cell with 1 A of AC current from 30 GHz
to 110 GHz, and ``fuslc.measure.tank`` reads for each the resonance where the reactance turns
from inductive to capacitive, the resistance there, and Q as the resonance over the half-power
bandwidth. Every node sits at 0 V, so the varactor's gate-to-channel voltage is 0 V.

.. list-table:: Copies in the tank bench
   :header-rows: 1

   * - copy
     - tap
     - drive
     - figures
   * - ``Xtank``
     - grounded, as the QVCO holds it at VCC
     - P against N
     - ``f0_ghz``, ``q``, ``rp_ohm``
   * - ``Xopen``
     - open (1 GOhm to ground for DC)
     - P against N
     - ``open_f0_ghz``, ``open_q``, ``open_rp_ohm``
   * - ``Xcm``
     - grounded
     - P and N together
     - ``cm_f0_ghz``, ``cm_q``, ``cm_rp_ohm``

The sign-off runs no bench that no row uses, and the locked limits hold no tank row, so
``signoff run`` reports the bench as not run. The figures below come from
``signoff sim signoff/primitives.toml tank --corner CORNER`` (with ``--schematic`` for the
schematic form) at commit efa01ba, with the inductor model fitted to our filament solves
(doc/inductor_model.rst), and tests/test_tank.py runs the same deck at tt on every test run.
``signoff run signoff/primitives.toml`` at the same commit passed drc, lvs and pex for the tank
and all ten coils (82 of 82 cells each) and rebuilt for all 164 views, and ended SIGNOFF OPEN on
the listed mirror_accuracy row only.

.. list-table:: Tank resonance (GHz) and Q over the corners
   :header-rows: 1

   * - corner
     - tap grounded, extracted
     - tap open, extracted
     - common mode, extracted
     - tap grounded, schematic
     - tap open, schematic
     - common mode, schematic
   * - tt
     - 62.50, Q 12.6
     - 62.47, Q 11.8
     - 52.72
     - 62.69, Q 11.2
     - 62.52, Q 10.1
     - 56.15
   * - slow_hot
     - 60.71, Q 11.1
     - 60.69, Q 10.4
     - 50.58
     - 60.97, Q 10.2
     - 60.84, Q 9.3
     - 53.61
   * - fast_cold
     - 64.33, Q 13.9
     - 64.28, Q 12.9
     - 55.10
     - 64.44, Q 12.0
     - 64.21, Q 10.6
     - 59.05
   * - slow_cold
     - 61.23, Q 13.7
     - 61.20, Q 12.8
     - 50.87
     - 61.43, Q 12.1
     - 61.31, Q 11.1
     - 53.90

The earlier model, with a uniform current in the coil, put the open tap at 57.83 GHz with Q 14.2
at tt. The fitted model has 14 % less L and 30 % more R at 60 GHz, and its common-mode L carries
the mutuals of the leads and the tap, which add in that mode. The common mode of the extracted
tank now lies 14.3 % (fast_cold) to 16.9 % (slow_cold) below its tap-grounded differential
resonance, and 8.4 % to 12.3 % below it in the schematic form, where it sat within 1.4 % before.
With the two apart, the tap-grounded resonance follows the open one within 0.1 %, and its Q no
longer swings over the corners. A test holds the common mode more than 10 % below the
differential resonance at tt.

The hand compares (tests/test_tank.py, at tt) take L and R from the model at its 60 GHz
``frequency`` parameter, as the netlist holds them (97.41 pH and 1.723 Ohm at pre_layout = 0),
and the admittance from our extracted netlist with the coil line taken out, read at the
resonance.

.. list-table:: Hand compares at tt, commit efa01ba
   :header-rows: 1

   * - figure
     - simulated
     - hand
     - band
   * - open-tap resonance, 1/(2 pi sqrt(L C))
     - 62.465 GHz
     - 62.529 GHz
     - 3 %
   * - open-tap Q, 1/(1/Q_C + 1/Q_L), Q_C = 25.55 without the coil, Q_L = w0 L / R = 22.19
     - 11.75
     - 11.88
     - 5 %
   * - tap-grounded resonance
     - 62.502 GHz
     - 62.529 GHz
     - 3 %

The compares fail, as they must, with L doubled, with the coil's leads left out of L, and with a
lossless coil in the Q compare. The tap-grounded compare now sees the leads too, so the listed
miss that stood for it is gone.

The first whole run of this cell found that our extraction lost most of the coil's capacitance.
Magic reads the nofill layers of the keep-out as obstructions that shield the winding from the
substrate, so the QVCO coil's LA half read 2.19 fF to SUB against 8.62 fF without them, and the
tank resonated 4 % high (61.03 GHz at tt with the tap grounded). Our extraction now drops the
nofill layers (Own extraction), and a test holds the coil's LA to SUB capacitance to the
model's oxide capacitance at LA (8.62 fF against 10.26 fF, inside 20 %).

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

Over the flattened layout it then reports every npn13G2 (the outline of the cell that holds its
TRANS shape) and every MOS gate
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

- The kit's npn13G2 cell carries its own closed frame of Activ under pSD around the device, in
  the same cell as its TRANS shape. The first form of the check held only the TRANS shape, which
  that frame always enclosed, so no npn13G2 was ever reported (found in the design review). An
  npn13G2 now stands for the outline of the cell that holds its TRANS, which the frame cannot
  enclose. A frame drawn in a cell above the one that holds TRANS still counts as a ring, and the
  test of that case is an expected failure.
- The flattened step holds only the cell outline of an npn13G2 or the gate of a MOS to the ring,
  not the whole MOS. The listed step holds the instance's whole bounding box.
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
as caught. The clean-clone run of .ci/run at commit fb1aed6, on 2 cores, gave
``ringcheck: PASS, 65 GDS`` and the fault again counted as caught.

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

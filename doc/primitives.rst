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

.. list-table:: Parameters
   :header-rows: 1

   * - field
     - meaning
     - range
   * - ``nx``
     - npn13G2 emitter count Nx of every device
     - 1 to 10 (the PCell's range)
   * - ``per_side``
     - devices on each side
     - 1 to 8
   * - ``spacing``
     - gap between device outlines, um
     - 0 or more, on the 5 nm grid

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

Signed-off instances are ``hbt_xpair_nx2_n1_s0`` (the QVCO's first cut, 221.5 um2),
``hbt_xpair_nx1_n1_s0`` (181.4 um2) and ``hbt_xpair_nx10_n4_s0`` (the largest, ABBABBAB with
Nx = 10, 2064.5 um2). All three pass DRC, LVS and extraction in the sign-off run.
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
- A Metal2 plate over the source and drain columns of each row goes right to a second Metal3 bus,
  the T port. It stops 0.25 um below the gate strap (M2.e).
- The dummies are poly stripes at the gate pitch, 0.07 um beyond each end of each row's diffusion
  (Gat.d). They lie on field oxide, so they keep the outer fingers' poly surroundings without adding
  a device to the netlist. They float and appear in the extracted netlist as two small nets.
- A ring of substrate ties 0.6 um outside the buses is the SUB port.

.. list-table:: Parameters
   :header-rows: 1

   * - field
     - meaning
     - range
   * - ``w``, ``l``
     - finger width and length, um
     - w 0.15 to 10, l 0.13 to 10, on the 5 nm grid
   * - ``fingers``
     - active fingers
     - 1 to 512, whole rows when more than one row
   * - ``dummies``
     - dummy poly stripes at each end of each row
     - 0 to 4
   * - ``per_row``
     - fingers in a full row
     - 1 to 64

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

Signed-off instances are ``varactor_w2_l013_f64_d1_r16`` (the QVCO's first cut, four rows of 16,
197.1 um2), ``varactor_w2_l013_f1_d1_r16`` (33.0 um2) and ``varactor_w2_l013_f128_d1_r16``
(eight rows of 16, 364.4 um2).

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

Extracted, from ``signoff run signoff/primitives.toml`` at commit 7b90340. Both rows are stretch
rows of the specification (cv_ratio at least 1.8, q_min at least 4), and both are met.

.. list-table:: varactor_w2_l013_f64_d1_r16, extracted
   :header-rows: 1

   * - corner
     - Cmax (fF)
     - Cmin (fF)
     - cv_ratio
     - q_min
     - gate-to-channel V at q_min
   * - tt
     - 230.4
     - 109.1
     - 2.112
     - 6.93
     - 0.6
   * - slow_hot
     - 218.6
     - 106.7
     - 2.049
     - 7.43
     - 0.6
   * - fast_cold
     - 242.8
     - 111.4
     - 2.179
     - 6.12
     - 0.5
   * - slow_cold
     - 226.1
     - 107.1
     - 2.111
     - 5.81
     - 0.6

Schematic, from ``signoff sim signoff/primitives.toml varactor --schematic`` at commit 7b90340.
On the schematic q_min is only 0.05 above its limit at slow_cold.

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

The single-finger cell was compared at tt and 60 GHz in the same two runs. A third run repeated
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
     - 4.11
     - 2.21
     - 8.07

The extracted finger is 10 % below its schematic at Cmax, 5 % above it at Cmin, and its Q is
77 % higher, so the two do not agree within the 5 % that the varactor compare asks for. Note that
the sign-off's extraction keeps rfmode = 1 on every varactor finger and adds ``pre_layout=0``.
With pre_layout = 0 the kit's model drops the overlap and fringe capacitance that it adds for a
pre-layout schematic, and the extraction adds Magic's wiring capacitance instead (0.54 fF from G
to SUB and 0.30 fF from G to T for the single finger, mostly the buses and the ring). That wiring
capacitance is lossless, which raises the Q. For the 64-finger array the extracted Cmax is 21 %
and Cmin 19 % below the schematic.

The tank study must therefore take the varactor from the extracted form, not from the schematic.
The compare within 5 % stays open until our own extraction exists, and is listed under
``scope:primitive:inductor`` in signoff/pending.

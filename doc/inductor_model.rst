Inductor model
==============

The spiral inductors that the library draws are simulated with a lumped model of our own. It
has not been verified by field simulation, and no measured coil stands behind it. Every figure
below comes from closed-form equations and from a segment sum that we wrote, so a datasheet that
uses the model must say so. The two subcircuits are the only place in the project where ideal R,
L, C and K elements appear, in the same way as the kit's own device models.

``fuslc/inductor_model.py`` holds the equations in Python and writes ``models/inductors.spice``
(``make models``). The SPICE file takes the instance parameters and computes every element value
with ngspice expressions from coefficients that the writer inserts, so one file serves every
geometry. The sign-off loads it through ``[spice] include``.

Subcircuits
-----------

.. list-table::
   :header-rows: 1

   * - subcircuit
     - pins
     - defaults
   * - ``inductor2``
     - LA, LB, SUB
     - w=2u s=2.1u d=15.48u nr_r=1 lead_l=0 lead_w=2u pre_layout=1 frequency=60g
   * - ``inductor3``
     - LA, LC, LB, B
     - w=2u s=2.1u d=25.84u nr_r=2 lead_l=0 lead_w=2u tap_l=0 tap_w=2u pre_layout=1
       frequency=60g

The pin order is that of the kit's xschem symbols. ``d`` is the inner diameter, flat to flat,
``w`` the winding width, ``s`` the spacing and ``nr_r`` the number of turns. The outer diameter
is d + 2 nr_r w + 2 (nr_r - 1) s. ``lead_l`` and ``lead_w`` are the drawn length and width of
each end lead, from the outer edge of the coil to its pin. The two end leads run side by side
with their inner edges s apart, so their centres are s + lead_w apart on both subcircuits.
``tap_l`` and ``tap_w`` are the length and width of the centre tap lead of inductor3, which
leaves the electrical midpoint of the winding. The drawn primitive offers the tap on one turn
only, where it runs straight up from the top of the turn. The kit's default inductor3 has two
turns, so the model also takes two and four turns and treats the tap lead as a straight bar of
the given size there.

The schematic writes the lead and tap parameters on the instance line, and our extraction copies
that line with ``pre_layout=0`` appended, so both netlists carry the same leads. ``frequency``
sets the skin depth of every resistor and must be positive. No ``m`` is accepted.

Where the leads are
-------------------

The coil cell holds the end leads inside its IND marker, with the pins on the marker's edge at
the end of each lead, as the kit's own PCell draws its 30 um leads. We tried this first, and the
kit's LVS deck reads w, s, d and nr_r of every untapped sign-off coil right for leads of 0 to
100 um (doc/primitives.rst, Spiral inductor). Only a tap inside the marker made the deck read
d = 0, so the tap lead leaves through a slot in the keep-out as plain TopMetal2. The deck reads
no lead length, and Magic extracts no inductance, so the lengths reach the model only as the
instance parameters above. The netlist that the sign-off judges therefore carries the coil and
its leads up to the pins (design review row 30). What lies beyond the pins, such as the wires of
the tank test cell or the QVCO's coupling wires, is outside the model.

Topology
--------

.. list-table::
   :header-rows: 1

   * - element
     - nodes
     - value
   * - ``Llead_a``, ``Llead_b``
     - pin to lead node
     - partial self inductance of one end lead
   * - ``Klead``
     - the two end leads
     - mutual over self inductance of the parallel leads
   * - ``Ra``, ``Rb``
     - lead node to coil end
     - one lead plus half of the winding and underpasses, at ``frequency``
   * - ``Lcoil`` (inductor2)
     - coil end to coil end
     - the ring formula for one turn, modified Wheeler for more
   * - ``Lhalf_a``, ``Lhalf_b``, ``Khalf`` (inductor3)
     - coil ends to ``middle``
     - L_coil / (2 (1 + k)) each, coupled by the fitted k
   * - ``Ltap``, ``Rc`` (inductor3)
     - LC to ``middle``
     - the tap lead, length tap_l, width tap_w
   * - ``Cinter``
     - LA to LB
     - lead to lead coupling and underpass overlap, times pre_layout
   * - ``Coxide_*``
     - pin to its substrate node
     - oxide capacitance of the winding part and lead at that pin, times pre_layout
   * - ``Rsub_*``, ``Csub_*``
     - substrate node to SUB or B
     - the footprint's spreading resistance and capacitance, shared by oxide capacitance

The leads are in series with the winding, so the LA to LB inductance with the tap open is
L_coil + 2 (L_lead - M_lead) exactly. The tap lead carries no current in the differential mode
and is counted once, with its own self inductance and no mutual to the end leads or the
winding. The oxide network is split the way our extraction splits the cut coil. LC takes the
tap lead and the piece of the turn between the two cuts beside the tap (w wide, tap_w long),
and LA and LB each take half of the rest of the winding and their own lead.

Note that ngspice folds node names to lower case, so the internal nodes must not repeat a pin
name in another case (``la`` is LA).

Equations
---------

Inductance of the winding
~~~~~~~~~~~~~~~~~~~~~~~~~

One turn is a ring. We use the high-frequency form of the thin circular ring,
L = mu0 a (ln(8a/rho) - 2), with the wire radius rho replaced by the geometric mean distance of
the rectangular section, g = 0.2235 (w + t), as Grover gives it for a circular ring of
rectangular cross-section ("Inductance Calculations"). The equivalence is by perimeter: a is
the radius of the circle whose circumference is the mean perimeter of the octagonal turn,
8 tan(22.5 deg) d_avg, with d_avg = d + w, so 2 pi a = 8 tan(22.5 deg) d_avg. The ring is closed
over the gap between the two ends. The end leads then enter as a two-wire line, which is the
L_lead - M_lead term above.

Note that with g taken over the whole section the expression equals Grover's ring of any small
section with a uniform current, so it keeps the internal inductance of the conductor, as the
segment sum does. At 60 GHz most of that is gone (see Weaknesses).

Two or more turns keep the modified Wheeler formula of Mohan et al.,
L = K1 mu0 n^2 d_avg / (1 + K2 rho_fill), with d_avg the mean of the inner and outer diameters
and rho_fill their difference over their sum.

The ring replaced Wheeler for one turn because Wheeler has no term for the 3 um thickness of
TopMetal2. For the QVCO-like one-turn coil it reads 20 % above our segment sum, and for the
kit's smallest inductor2 50 %, while the ring reads 5 % and 8 % above it. A 16 % error in L is
an 8 % error in frequency, more than the whole 57 GHz to 63 GHz window of the QVCO.

Leads and tap
~~~~~~~~~~~~~

- A lead or the tap lead is a straight bar of partial self inductance
  (mu0 / 2 pi) (l asinh(l/g) - sqrt(l^2 + g^2) + g), with g = 0.2235 (width + thickness). For a
  long bar this is Grover's 2e-7 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l), and it falls to zero
  with l. A lead or tap drawn with no length is given 1 nm, so the K element stays defined.
- The two end leads are parallel filaments at their centre spacing s + lead_w, with the same
  expression and g replaced by that spacing. They carry opposite currents in the differential
  mode.
- inductor3: the halves are L_half = L_coil / (2 (1 + k)), and k comes from the fit below.

Resistance
~~~~~~~~~~

- The TopMetal2 length of the winding is the centre line of every turn, 8 tan(22.5 deg) n d_avg,
  less the gap between the end leads and less (2 - sqrt 2)(w + s) at each of the n - 1
  crossings. A test holds it equal to the summed length of the drawn segments.
- Each crossing adds a TopMetal1 underpass of sqrt 2 (w + s) and two TopVia2 arrays of
  floor((w - 1 um + 1.06 um) / 1.96 um)^2 vias each. That via count assumes the coil packs its
  arrays at the minimum pitch with a 0.5 um enclosure.
- Every wire is R = rho l / A, where A is the cross-section within an exponential skin depth of
  each of its four faces: A = w t - (w - 2 delta_w)(t - 2 delta_t), with
  delta_x = delta (1 - exp(-x / 2 delta)) and delta = sqrt(rho / (pi f mu0)). This is the
  exponential form of Yue and Wong applied to all four faces. It gives the DC value as f falls.
- rho follows temper through the sheet resistance's temperature coefficient.

The SPICE resistors hold the value at ``frequency`` only, so at DC they read about twice the true
resistance for w = 2 um and more than three times for w = 10 um. The model is meant for the tank
near 60 GHz, and a DC drop through the coil reads high by that factor.

Capacitance and substrate
~~~~~~~~~~~~~~~~~~~~~~~~~

- Oxide capacitance per length of a line of width W is
  eps_ox (1.15 W/h + 2.80 (t/h)^0.222) (Sakurai and Tamaru), with h the height of the bottom of
  TopMetal2 over the silicon. The winding is taken as one ring of width n w + (n - 1) s along its
  mean perimeter, and each lead as its own line.
- The end leads couple by eps_ox (0.03 W/h + 0.83 t/h - 0.07 (t/h)^0.222) (s/h)^-1.34 per length
  (Sakurai and Tamaru). Each underpass overlaps the crossing turn by w^2 across the TopMetal1 to
  TopMetal2 oxide.
- The substrate under the coil is a disc of the same area as the octagon and the lead strips,
  diameter D, on a half space of resistivity rho_sub. Its spreading resistance is rho_sub / 2D
  and its capacitance 2 eps_si D. Each pin takes a share of both in proportion to its oxide
  capacitance.

.. list-table:: Coefficients
   :header-rows: 1

   * - coefficient
     - value
     - source
   * - K1, K2 (octagon)
     - 2.25, 3.55
     - Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral
       inductances", IEEE JSSC 34(10), 1999, table of modified Wheeler coefficients
   * - TopMetal2 sheet resistance, temperature coefficient
     - 11 mOhm, 3800 ppm/K
     - SG13G2 Process Specification Rev. 1.2, section 2.13 (RSTM2, TC1RSTM2)
   * - TopMetal1 sheet resistance, temperature coefficient
     - 18 mOhm, 3700 ppm/K
     - same, section 2.13 (RSTM1, TC1RSTM1)
   * - TopVia2 resistance
     - 1.1 Ohm per via
     - same, section 2.14 (RTV2)
   * - TopMetal2 and TopMetal1 thickness, oxide between them
     - 3.0 um, 2.0 um, 2.8 um
     - same, section 2.16 (TTM2, TTM1, TILTM2)
   * - height of TopMetal2 over the silicon
     - 11.23 um
     - sum of section 2.16 from TSTI to TILTM2, with every metal below replaced by oxide
   * - oxide permittivity
     - 4.1
     - same, section 1.1, figures 1.1.1 and 1.1.2
   * - substrate resistivity
     - 50 Ohm cm
     - same, section 2.13 (RSBLK)
   * - TopVia2 size, spacing, TopMetal1 enclosure
     - 0.9 um, 1.06 um, 0.5 um
     - SG13G2 Layout Rules, section 5.24 (TV2.a, TV2.b, TV2.c), as the kit's KLayout DRC deck
       holds them
   * - section GMD factor
     - 0.2235
     - Grover, "Inductance Calculations", rectangular bar
   * - line and coupling capacitance factors
     - 1.15, 2.80, 0.222 and 0.03, 0.83, 0.07, 1.34
     - Sakurai and Tamaru, "Simple formulas for two- and three-dimensional capacitances", IEEE
       Trans. Electron Devices 30(2), 1983
   * - silicon permittivity
     - 11.9
     - common value

The kit's parasitic stack (``sg13g2_typ`` ITF) gives the same sheet resistances and thicknesses.
Its layers sum to 11.63 um under TopMetal2 because it keeps both a field oxide and a trench layer
of 0.4 um, and we used the process specification.

pre_layout
----------

With ``pre_layout=1`` (the schematic) the model holds the oxide capacitance, the lead coupling and
the underpass overlap. With ``pre_layout=0`` (our extraction) those capacitors are zero, because
Magic extracts the capacitance of the cut coil as wiring, and L and R stay. The substrate
resistors stay as well, but with no oxide capacitor in front of them they carry no current. This
mirrors what ``pre_layout=0`` does on the kit's MOS models.

The two forms hold about the same capacitance. For the QVCO candidate coil
(``ind3_d50_w5_s2p1_n1_l20_lw5_t10_tw5``) Magic gives 8.62 fF from LA to SUB and 1.94 fF from LA
to LB, where the model holds 10.26 fF of oxide capacitance at LA and 1.26 fF between the leads
(tests/test_extract.py at commit b74e760 holds the first pair within 20 %). Magic reaches these
figures only with the keep-out's nofill layers dropped before it reads the layout. It takes them
as obstructions that shield the winding, and with them the LA half read 2.19 fF. The extracted
form loses the substrate resistance, so its coil loss is a little optimistic.

Tap coupling
------------

A SPICE expression cannot run a segment sum, so k between the halves of inductor3 is fitted to
the segment sum, one row of six coefficients for each number of turns:

k = c0 + c1 x + c2 x^2 + c3 y + c4 x y + c5 gap, with x = (w + s) / d_avg,
y = ln((w + s) / (w + t)) and gap = (s + lead_w) / d_avg.

The fit grid is d of 10, 15, 20, 30, 45, 60, 80, 100, 125, 150, 200, 250 and 300 um, w of 2, 4,
6, 10, 15 and 20 um, s of 2, 3.5, 5, 7.5 and 10 um, and lead_w equal to w or 20 um. Every
geometry of that grid that the model accepts is a sample (412 for one turn). For one turn the
halves are the left and right halves of the loop, and k is small and negative, from -0.083 to
-0.018 over the grid. The earlier three-term form, a + b / ln(d_avg / (w + s)) + c y, reached
an error of 0.045 in k for two turns once the grid was widened to these ranges, so the form was
changed. The bars of the test (0.02 in k, 1.5 % in L_half) did not change.

.. list-table::
   :header-rows: 1

   * - turns
     - c0, c1, c2, c3, c4, c5
     - worst error in k
     - at w, s, d, lead_w (um)
     - worst error in L_half
   * - 1
     - -0.016445, -0.200323, 0.239660, 0.003479, 0.073129, -0.092787
     - 0.0040
     - 2, 10, 30, 2
     - 0.42 %
   * - 2
     - 0.728555, -2.296229, 4.005095, -0.155985, 0.083481, -0.046971
     - 0.0180
     - 2, 3.5, 20, 2
     - 1.28 %
   * - 4
     - 0.857844, -2.077949, 2.827108, -0.120605, -0.249513, -0.020436
     - 0.0132
     - 2, 3.5, 20, 2
     - 0.83 %

A test refits and holds the committed rows to the fit, and three geometries off the grid are
held within 0.02 of the segment sum.

Second calculations
-------------------

The segment sum draws the symmetric octagonal spiral of the coil as straight centre-line
segments, with both ends on the outer turn at the bottom, a 45 degree jog at every crossing and
the underpass of the LB half on TopMetal1 below. Each segment has the bar self inductance above.
Every pair of segments adds its mutual inductance: parallel and antiparallel pairs in closed form
with the geometric mean distance of two strips (Greenhouse, "Design of planar rectangular
microelectronic inductors", IEEE Trans. Parts, Hybrids and Packaging, 1974), and every other pair
by a Neumann integral, exact along one segment and by Gauss-Legendre along the other. Filaments
meeting at 45 degrees agree with Grover's closed form to 1e-4, and a square loop with its partial
inductances to 0.2 %. The winding alone is drawn with the gap between its ends open, and the
leads can be added.

For more than one turn a third figure comes from concentric rings. Each turn is a closed ring of
its own mean perimeter by the formula above, and each pair adds Maxwell's mutual inductance of
two coplanar circles, mu0 sqrt(a1 a2) ((2/k - k) K(k) - (2/k) E(k)) with
k^2 = 4 a1 a2 / (a1 + a2)^2. A test holds the mutual to a direct Neumann sum to 1e-6.

Ranges
------

.. list-table::
   :header-rows: 1

   * - parameter
     - accepted
   * - d
     - 10 to 300 um
   * - w
     - 2 to 20 um
   * - s
     - 2 to 10 um
   * - nr_r
     - 1 to 4 (inductor2), 1, 2 or 4 (inductor3)
   * - lead_l, tap_l
     - 0 to 500 um
   * - lead_w, tap_w
     - 2 to 20 um

The end leads with their gap must fit the outer turn's bottom side, d_out tan(22.5 deg), and a
one-turn tap must fit its top side. With more than one turn the inner turn's side,
d tan(22.5 deg), must hold w + s + sqrt 2 w for the crossing. These checks allow 0.1 um, because
the drawn coil rounds its diagonals up to its grid and its flats come out up to some tens of nm
longer. Python raises ``ParameterError`` outside these ranges and for input that is not a finite
number, and for a tap given to inductor2. The SPICE file does not check them. In SPICE, an
inductor3 with nr_r under 1.5 takes the one-turn row of k, under 3 the two-turn row, and the
four-turn row above.

The ranges hold every geometry that the drawn primitive accepts. We checked this with a grid of
5504 parameter sets given to ``SpiralInductor`` on branch ind-coil at commit 6f3f050 (w from 2
to 20 um in eight steps, s from 2 to 10 um in six, one to three turns and the tapped turn, lead_w
from w to 20 um, lead_l and tap_l of 0 and 100 um, tap_w across its range, d at the smallest
value the primitive takes and at 150 and 300 um). The primitive accepted 2616 of them, and the
model at commit 124208e accepted all 2616. That scan was a script run outside the repository,
because the primitive is not on this branch. The primitive's edge cells are held as a test
here.

Results
-------

The figures come from ``.venv/bin/python -m fuslc.inductor_model --report`` at commit 124208e,
and the tests from ``.venv/bin/python -m pytest -q -rx tests/test_inductor_model.py`` at the same
commit (84 passed, 8 expected failures, all of them listed misses in the README).

Kit estimates
~~~~~~~~~~~~~

The kit PCell draws 30 um end leads of width w inside its marker, and its rEstim matches the DC
resistance of the winding and those leads. Both of its figures are therefore compared with the
model's coil and those leads, at the centre spacing the PCell draws (w + s for inductor2 and
2 (w + s) for inductor3). Neither contains the underpass vias. The bar is 15 %.

.. list-table::
   :header-rows: 1

   * - geometry
     - quantity
     - model
     - kit
     - difference
   * - inductor2, w 2, s 2.1, d 15.48, 1 turn
     - L, LA to LB
     - 39.82 pH
     - 33.303 pH
     - +19.6 % (listed miss)
   * - inductor2
     - DC R
     - 0.6260 Ohm
     - 0.5777 Ohm
     - +8.4 %
   * - inductor3, w 2, s 2.1, d 25.84, 2 turns
     - L, LA to LB
     - 236.58 pH
     - 221.5 pH
     - +6.8 %
   * - inductor3
     - DC R
     - 1.4359 Ohm
     - 1.386 Ohm
     - +3.6 %

The segment sum of that inductor2 with the PCell's leads drawn gives 39.69 pH, so both of our
calculations stand about 19 % above the kit's figure. The one underpass of that inductor3 adds
2.25 Ohm at DC, almost all of it in its two single vias, which the kit's figure leaves out.

Coil formulas against the segment sum
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bar is 10 %, and every figure is for the winding alone.

.. list-table::
   :header-rows: 1

   * - geometry
     - segment sum
     - model
     - Wheeler
     - concentric rings
   * - small: inductor2, w 2, s 2.1, d 15.48, 1 turn
     - 23.45 pH
     - ring 25.37 pH (+8.2 %)
     - 35.15 pH (+49.9 %, listed miss)
     -
   * - QVCO-like: inductor2, w 5, s 2.1, d 43.35, 1 turn
     - 83.63 pH
     - ring 87.70 pH (+4.9 %)
     - 100.00 pH (+19.6 %, listed miss)
     -
   * - kit inductor3: w 2, s 2.1, d 25.84, 2 turns
     - 172.59 pH
     - Wheeler
     - 215.28 pH (+24.7 %)
     - 180.27 pH (+4.5 %)
   * - large: inductor3, w 10, s 5, d 150, 4 turns
     - 4564.86 pH
     - Wheeler
     - 4749.95 pH (+4.1 %)
     - 4641.66 pH (+1.7 %)

The kit inductor3 row is not a test of Wheeler. It shows that the concentric rings agree with
the segment sum where Wheeler does not.

Range corners
~~~~~~~~~~~~~

Every corner of w (2 and 20 um), s (2 and 10 um), lead_w (w and 20 um) and d (the smallest
accepted and 300 um) was compared with 100 um leads, twelve corners for each number of turns.
The winding column compares the coil formula with the segment sum of the winding alone (the
test, bar 10 %). The last column compares the whole LA to LB inductance of the model with the
segment sum with the leads drawn.

.. list-table::
   :header-rows: 1

   * - turns
     - worst, winding alone
     - at w, s, d, lead_w (um)
     - worst, with the leads
     - at w, s, d, lead_w (um)
   * - 1 (ring)
     - +16.6 % (listed miss)
     - 2, 10, 29.56, 2
     - +7.8 %
     - 2, 10, 116.48, 20
   * - 2 (Wheeler)
     - +27.3 % (listed miss)
     - 2, 2, 16.25, 2
     - +16.9 %
     - 2, 2, 16.25, 2
   * - 3 (Wheeler)
     - +17.6 % (listed miss)
     - 2, 2, 16.25, 2
     - +14.1 %
     - 2, 2, 81.16, 20
   * - 4 (Wheeler)
     - +14.3 % (listed miss)
     - 2, 2, 73.16, 20
     - +12.9 %
     - 2, 2, 73.16, 20

The ring reads high against the winding alone by the part of the loop that it closes over the
gap between the ends, which is largest for small d and wide gaps. With the leads drawn, that
gap is bridged by the two-wire line of the leads, and the ring stays within 8 % at every corner.
Wheeler reads high for small coils of 2 um lines, where the 3 um thickness matters most.

The QVCO coil
~~~~~~~~~~~~~

For the QVCO's tapped one-turn coil (inductor3, d 50 um, w 5 um, s 2.1 um, leads 20 um by 5 um,
tap 10 um by 5 um) at 27 C and 60 GHz the model gives the following figures. LA to LB is driven
with LB and B grounded and LC open, and LA to LC with LC and B grounded and LB open. No bar is
set on them.

.. list-table::
   :header-rows: 1

   * - form
     - port
     - L
     - R
     - Q
   * - pre_layout = 1
     - LA to LB
     - 124.25 pH
     - 1.691 Ohm
     - 27.70
   * - pre_layout = 1
     - LA to LC
     - 70.33 pH
     - 0.831 Ohm
     - 31.90
   * - pre_layout = 0
     - LA to LB
     - 113.60 pH
     - 1.326 Ohm
     - 32.30
   * - pre_layout = 0
     - LA to LC
     - 67.04 pH
     - 0.724 Ohm
     - 34.88

The segment sum of this coil with its end leads drawn gives 109.47 pH LA to LB, 3.8 % below the
model's 113.60 pH. Its halves couple by k = -0.0524 by the segment sum and -0.0518 by the fit.
ngspice on the generated file gives the same Q to four digits (test ``test_qvco_coil_q``).

Other second calculations
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - second calculation
   * - 20 um lead, 2 um by 3 um
     - 10.53 pH self, 5.89 pH mutual at 4.1 um
     - 10.54 pH and 5.89 pH by hand (Grover, long bar)
   * - ring of the kit's inductor2
     - 25.37 pH
     - 25.37 pH by hand
   * - R of TopMetal2 at 60 GHz over DC, w 2, 5, 10, 20 um
     - 1.97, 2.80, 3.32, 3.67
     - 2.20, 3.34, 4.22, 5.07 from a filament solve of the bar's cross-section (the 20 um
       case, 28 % apart, is a listed miss against the 25 % bar)
   * - internal inductance lost by a 3 um square bar with the current at its surface
     - 0.049 pH/um at 6 THz by the filament solve
     - 0.0555 pH/um from its conformal radius over its GMD (bar 15 %)
   * - 2 um TopMetal2 line to the substrate
     - 83.3 aF/um
     - 68.8 aF/um from the kit's Magic area and perimeter rules
   * - two lines 2.1 um apart
     - 60.0 aF/um
     - 56.9 aF/um from the kit's Magic sidewall rule
   * - L and R at 60 GHz of inductor2 (one and two turns) and inductor3 (one and two turns,
       LA to LB and LA to LC), pre_layout 1 and 0, and inductor3 at 125 C
     - Python
     - ngspice on the generated file, within the test's 1 %

Weaknesses
----------

- Wheeler reads high for small coils of two or more turns with narrow lines, by up to 27 % at
  the corners of the range and by 25 % for the kit's default inductor3, where the concentric
  rings agree with the segment sum to 4.5 %. The kit's own estimate sits near Wheeler, so it
  cannot tell them apart. Two or more turns keep Wheeler all the same, and a tank built on such
  a coil will run above the frequency the schematic predicts.
- The ring closes the gap between the winding's ends. For a one-turn coil with very short leads
  and a wide gap it reads up to 17 % above the segment sum of the winding alone. For the QVCO
  coil with its leads the difference is 3.8 %.
- The ring, the bars and the segment sum all assume a uniform current, so they keep the
  conductor's internal inductance. The filament solve loses 0.026 pH/um (w = 2 um) and about
  0.035 pH/um (w = 5 um to 20 um) of it at 60 GHz, which is 7.7 pH of the QVCO coil's 114 pH
  (215 um of winding and end leads). L is high by about that much at 60 GHz, so a tank built on
  the coil would run about 3 % above the frequency that the model predicts.
- The model leaves out the mutual inductance between the leads and the winding, and between the
  tap lead and the rest.
- The skin resistance is 10 % to 28 % below the filament solve of an isolated bar (2 um to 20 um),
  and neither has the proximity effect of the neighbouring turns, so Q is an upper estimate.
- The turn to turn capacitance is not in the model. In the cut coil of our extraction, adjacent
  turns of the two halves appear as LA to LB capacitance at the full differential voltage.
- The substrate network is a spreading estimate of our own. No second calculation covers it.
- The TopVia2 count and the TopMetal1 length of an underpass are assumed, not read from the drawn
  coil.
- For two and four turns the tap lead is a straight bar of the given size. The library draws no
  such coil, so its route from the midpoint to its pin is unknown to the model. The kit's
  inductor3 PCell places its end leads 2 (w + s) apart and draws them in TopMetal1 under the
  outer turn, while the model uses s + lead_w and TopMetal2.
- The one-turn k is fitted with the halves meeting at a point. The drawn tap junction is tap_w
  wide.
- The check that the model takes every drawn geometry is a recorded run against the other
  branch, not a test of this repository.
- The refit of the tap coupling takes about 90 s of every unit run.

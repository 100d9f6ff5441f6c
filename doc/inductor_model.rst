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
     - w=2u s=2.1u d=25.84u nr_r=2 lead_l=0 lead_w=2u pre_layout=1 frequency=60g

The pin order is that of the kit's xschem symbols. ``d`` is the inner diameter, flat to flat,
``w`` the winding width, ``s`` the spacing and ``nr_r`` the number of turns. The outer diameter
is d + 2 nr_r w + 2 (nr_r - 1) s. ``lead_l`` and ``lead_w`` are the drawn length and width of
each end lead, from the outer edge of the coil to its pin. The schematic writes them on the
instance line, and our extraction copies that line with ``pre_layout=0`` appended, so both
netlists carry the same leads. ``frequency`` sets the skin depth of every resistor. It was added
to the shared interface with a default of 60 GHz and must be positive. No ``m`` is accepted.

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
     - modified Wheeler
   * - ``Lhalf_a``, ``Lhalf_b``, ``Khalf`` (inductor3)
     - coil ends to ``middle``
     - Wheeler / (2 (1 + k)) each, coupled by the fitted k
   * - ``Ltap``, ``Rc`` (inductor3)
     - LC to ``middle``
     - the tap lead, length lead_l + (nr_r - 1)(w + s), width w
   * - ``Coxide_*``
     - pin to its substrate node
     - oxide capacitance of the coil half and lead at that pin, times pre_layout
   * - ``Rsub_*``, ``Csub_*``
     - substrate node to SUB or B
     - the footprint's spreading resistance and capacitance, shared by oxide capacitance
   * - ``Cinter*``
     - between pins
     - lead to lead coupling and underpass overlap, times pre_layout

The leads are in series with the winding, so the LA to LB inductance with the tap open is the
Wheeler value plus 2 (L_lead - M_lead) exactly. The tap lead carries no current in the
differential mode and is counted once, with its own self inductance and no mutual to the end
leads. The oxide network is split the way our extraction splits the cut coil: each end pin takes
half of the winding and its lead, and LC takes the tap lead.

Note that ngspice folds node names to lower case, so the internal nodes must not repeat a pin
name in another case (``la`` is LA).

Equations
---------

Inductance
~~~~~~~~~~

- Winding: L = K1 mu0 n^2 d_avg / (1 + K2 rho), with d_avg the mean of the inner and outer
  diameters and rho their difference over their sum.
- A lead or the tap lead is a straight bar of partial self inductance
  (mu0 / 2 pi) (l asinh(l/g) - sqrt(l^2 + g^2) + g), with g = 0.2235 (width + thickness). For a
  long bar this is Grover's 2e-7 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l), and it falls to zero
  with l. A lead drawn with no length is given 1 nm, so the K element stays defined.
- The two end leads are parallel filaments at their centre spacing D, s + lead_w for inductor2
  and 2s + w + lead_w for inductor3, with the same expression and g replaced by D. They carry
  opposite currents in the differential mode.
- inductor3: the halves are L_half = L_Wheeler / (2 (1 + k)), and k comes from the fit below.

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
- Neighbouring leads couple by eps_ox (0.03 W/h + 0.83 t/h - 0.07 (t/h)^0.222) (s/h)^-1.34 per
  length (Sakurai and Tamaru). Each underpass overlaps the crossing turn by w^2 across the
  TopMetal1 to TopMetal2 oxide.
- The substrate under the coil is a disc of the same area as the octagon and the lead strip,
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
   * - bar GMD factor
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
Magic extracts the same capacitance as wiring of the cut coil, and L and R stay. The substrate
resistors stay as well, but with no oxide capacitor in front of them they carry no current. This
mirrors what ``pre_layout=0`` does on the kit's MOS models.

Tap coupling
------------

A SPICE expression cannot run a segment sum, so k between the halves of inductor3 is fitted to
the segment sum over the model's range (d 10 to 150 um, w 2 to 10 um, s 2.1 to 5 um, 2 and 4
turns, 85 accepted geometries each):

k = a + b / ln(d_avg / (w + s)) + c ln((w + s) / (w + t))

.. list-table::
   :header-rows: 1

   * - turns
     - a
     - b
     - c
     - worst error in k
     - worst error in L_half
   * - 2
     - 0.874062
     - -0.782055
     - -0.166979
     - 0.0135
     - 0.99 %
   * - 4
     - 1.028900
     - -0.816034
     - -0.150804
     - 0.0095
     - 0.52 %

A test refits and holds the committed coefficients to the fit.

Segment sum
-----------

The second calculation draws the symmetric octagonal spiral of the coil as straight centre-line
segments, with both ends on the outer turn at the bottom, a 45 degree jog at every crossing and
the underpass of the LB half on TopMetal1 below. Each segment has the bar self inductance above.
Every pair of segments adds its mutual inductance: parallel and antiparallel pairs in closed form
with the geometric mean distance of two strips (Greenhouse, "Design of planar rectangular
microelectronic inductors", IEEE Trans. Parts, Hybrids and Packaging, 1974), and every other pair by a Neumann integral, exact along one segment and by
Gauss-Legendre along the other. Filaments meeting at 45 degrees agree with Grover's closed form
to 1e-4, and a square loop with its partial inductances to 0.2 %.

Ranges
------

.. list-table::
   :header-rows: 1

   * - parameter
     - accepted
   * - d
     - 10 to 150 um
   * - w
     - 2 to 10 um
   * - s
     - 2.1 to 5 um
   * - nr_r
     - 1 to 4 (inductor2), 2 or 4 (inductor3)
   * - lead_l
     - 0 to 500 um
   * - lead_w
     - 2 to 20 um

The end leads with their gap must fit the outer turn's bottom side, d_out tan(22.5 deg), and with
more than one turn the inner turn's side, d tan(22.5 deg), must hold w + s + sqrt 2 w for the
crossing. Python raises ``ParameterError`` outside these ranges and for input that is not a
finite number. The SPICE file does not check them.

Results
-------

The figures come from ``.venv/bin/python -m fuslc.inductor_model --report`` at commit 5d9f278
and from ``.venv/bin/python -m pytest -q -rx tests/test_inductor_model.py`` at commit 2fb5975
(47 passed, 2 expected failures). The model's code is the same in both commits.

The kit PCell's own estimates are matched like with like. Its lEstim agrees with the winding
alone by Wheeler, and its rEstim with the DC resistance of the winding and the two 30 um end
leads that the PCell draws from its pins to the coil. Neither contains the underpass vias.

.. list-table:: Against the kit's estimates (bar 15 %)
   :header-rows: 1

   * - geometry
     - quantity
     - model
     - kit
     - difference
   * - inductor2, w 2, s 2.1, d 15.48, 1 turn
     - winding L
     - 35.15 pH
     - 33.303 pH
     - +5.5 %
   * - inductor2
     - DC R, winding and leads
     - 0.6260 Ohm
     - 0.5777 Ohm
     - +8.4 %
   * - inductor3, w 2, s 2.1, d 25.84, 2 turns
     - winding L
     - 215.28 pH
     - 221.5 pH
     - -2.8 %
   * - inductor3
     - DC R, winding and leads
     - 1.4359 Ohm
     - 1.386 Ohm
     - +3.6 %

The one underpass of that inductor3 adds 2.25 Ohm at DC, almost all of it in its two single
vias, which the kit's figure leaves out.

.. list-table:: Wheeler against the segment sum (bar 10 %)
   :header-rows: 1

   * - geometry
     - segment sum
     - Wheeler
     - difference
   * - small: inductor2, w 2, s 2.1, d 15.48, 1 turn
     - 23.45 pH
     - 35.15 pH
     - -33.3 % (listed miss)
   * - QVCO-like: inductor2, w 5, s 2.1, d 43.35, 1 turn
     - 83.63 pH
     - 100.00 pH
     - -16.4 % (listed miss)
   * - large: inductor3, w 10, s 5, d 150, 4 turns
     - 4523 pH
     - 4750 pH
     - -4.8 %

.. list-table:: Other second calculations
   :header-rows: 1

   * - figure
     - model
     - second calculation
   * - 20 um lead, 2 um by 3 um
     - 10.53 pH self, 5.89 pH mutual at 4.1 um
     - 10.54 pH and 5.89 pH by hand (Grover, long bar)
   * - R of TopMetal2 at 60 GHz over DC, w 2, 5, 10 um
     - 1.97, 2.80, 3.32
     - 2.20, 3.34, 4.27 from a filament solve of the bar's cross-section
   * - 2 um TopMetal2 line to the substrate
     - 83.3 aF/um
     - 68.8 aF/um from the kit's Magic area and perimeter rules
   * - two lines 2.1 um apart
     - 60.0 aF/um
     - 56.9 aF/um from the kit's Magic sidewall rule
   * - L and R at 60 GHz, inductor2 and inductor3 (LA to LB and LA to LC), pre_layout 1 and 0,
       and inductor3 at 125 C
     - Python
     - ngspice on the generated file, within the test's 1 % (the printed Q agrees to four digits)

For the QVCO-like coil with 20 um leads of 5 um, at 27 C and 60 GHz, the model gives the
following figures (no bar is set on them):

.. list-table::
   :header-rows: 1

   * - form
     - L
     - R
     - Q
   * - pre_layout = 1
     - 118.19 pH
     - 1.481 Ohm
     - 30.09
   * - pre_layout = 0
     - 109.14 pH
     - 1.190 Ohm
     - 34.58

Weaknesses
----------

- Wheeler reads high for coils of one thick turn. The segment sum of the QVCO-like coil is 16 %
  below it, and the kit's smallest coil 33 % below it. Wheeler has no term for the 3 um metal
  thickness. The kit's own estimate is close to Wheeler, so it cannot tell the two apart.
- The segment sum and the bar formulas use a uniform current. At 60 GHz the internal inductance
  is mostly gone, which a filament solve puts at 0.026 pH/um (w = 2 um) to 0.036 pH/um
  (w = 5 um) of conductor, about 6 pH on the QVCO-like coil and its leads.
- The model leaves out the mutual inductance between the leads and the winding. With the leads
  drawn, the segment sum adds 12.18 pH for the QVCO-like coil where the model adds 9.14 pH.
- The skin resistance is 10 % to 22 % below the filament solve of an isolated bar, and neither
  has the proximity effect of the neighbouring turns, so Q is an upper estimate.
- The turn to turn capacitance is not in the model. In the cut coil of our extraction, adjacent
  turns of the two halves appear as LA to LB capacitance at the full differential voltage.
- The substrate network is a spreading estimate of our own. No second calculation covers it.
- The TopVia2 count of an underpass is assumed, not read from the drawn coil.

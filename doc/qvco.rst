QVCO
====

The QVCO is two differential Colpitts cores on npn13G2, series coupled so that Q lags I by
90 degrees (60GHz Quadrature Voltage-Controlled Oscillator for Radar Application, sections 2.3.3
and 3.4). It is not built yet. The rules below come from the design review
(doc/design_review.rst) and are part of the block's description, so the block is not signed off
until each holds. Its open items stand under ``scope:block:qvco`` in signoff/pending.

Tank and leads
--------------

- The tank study takes the varactor in its extracted form. The sign-off's extraction writes the
  fingers with rfmode = 1 and pre_layout = 0 and adds the wiring capacitance, and the 64-finger
  first-cut array then reads about 20 % less capacitance than its schematic (doc/primitives.rst).
- The finger width and count per side are chosen on Q and tuning range with rfmode = 1, and
  against the run time of an extracted netlist of full size (two cores, both sides, one device a
  finger), timed on 2 cores at one thread per run. The CI budget is recomputed from that run.
- The coil cell covers the winding and its leads up to the collector pins, and the model carries
  the leads through ``lead_l``, ``lead_w``, ``tap_l`` and ``tap_w`` (doc/inductor_model.rst), so
  the netlist that the sign-off judges holds them. The core's floorplan puts the collectors at
  the lead pins. Only the coupling wires and any wire beyond a pin lie outside the model, and
  the frequency ratio between the sign-off's netlist and the leads run must stay at 1.069 or
  less at every corner.
- A project run holds centre_frequency, tuning_range and phase_error with series R and L on the
  coupling wires and every wire beyond a coil pin and the mutual M of the two coils, all
  computed from the drawn geometry, with a skin-effect R at the oscillation frequency. A check
  confirms that each coil model appears once in that netlist and that the added inductance
  equals the sum over the drawn segments.
- One turn is the coil of choice. The candidate ``ind3_d50_w5_s2p1_n1_l20_lw5_t10_tw5`` has
  97.4 pH from LA to LB with its leads and Q = 21.3 at 60 GHz in its extracted form (pre_layout =
  0), 105.1 pH with Q = 19.0 in its schematic form, and 47.5 pH from LA and LB together to the tap
  (doc/inductor_model.rst, at commit 934d4e7). The model's L and R are fitted to our own filament
  solves of the drawn coil at its ``frequency``, so the internal inductance lost at 60 GHz, the
  current crowding to the inner edge and the proximity of the lead pair are in them. The earlier
  uniform-current model read 113.6 pH and Q = 32. The coil conducts 220 um from LA to LB and is
  lumped up to 67.3 GHz. At 63 GHz, the top of the window, the model holds at most 235 um of
  conductor, so the QVCO's coil cannot grow much in d or in its leads.
- The tank test cell (doc/primitives.rst) puts this coil with ten 2 um fingers and two 7 um C2
  capacitors at 60.71 GHz to 64.33 GHz over the four corners after our extraction, with the tap
  grounded (``signoff sim signoff/primitives.toml tank`` at commit efa01ba). Its common mode lies
  14 % to 17 % below the differential resonance, at 50.6 GHz to 55.1 GHz, so the two no longer
  couple through the varactor's junctions on N. The QVCO's tank study must still place its own
  common mode, with its own varactor and C2, away from the oscillation.
- The varactor gate swing at VTUNE = 0.1 V is bounded in the tank study, because the DC |VGS| is
  close to 1 V at fast_cold and the thin-oxide row allows 1.32 V.

Coupling sense
--------------

The series coupling has a second mode with Q leading I at another frequency, and only the phase
shift of the coupling path favours the wanted one. At every corner and at both VTUNE ends a run
holds the cores in the +90 degree state by quadrature injection (or by setting the inductor
currents of that state), releases them and must settle at -90 degrees. Node voltages alone do
not set the mode. The phase at release is reported and must lie within 10 degrees of +90, and
the phase error after settling counts in the phase_error row. A planted case with no phase shift
in the coupling path must fail this run. The tank study sizes the coupling phase shift for the
margin.

Run time
--------

The tune runs start from a preset steady state rather than from a kick. The review estimated
about 1.5 ns of transient for such a run against about 4 ns from a kick.

Bias and passives
-----------------

The tail is the tail servo (doc/primitives.rst, Tail servo). A pMOS pair holds the reference
unit's drain at the mean of the two tails through a cascode, so the tails carry 60 times IBIAS
from 0.25 V to 0.40 V, and an npn follower on IBIAS drives the gate bus. Extracted, the tails are
within -1.38 % to +0.71 % at the four CI corners and within -0.25 % to +0.19 % at ff, 125 C and
1.9 V, and hold 3 % down to 0.08 V at slow_cold. The servo adds at most 0.49 mA from VCC
(1.03 mW at fast_cold), which counts in core power with IBIAS. Its current settles in 1.10 ns to
1.52 ns after a 50 mV step of the tails, against the 1 ns that a tune run needs, and that row
stands in signoff/pending. The tune bench must therefore preset the gate bus with the other
bias nodes (design review row F).

The primitives' characterisation (doc/primitives.rst) left three further points that the tank
and bias study must settle before the QVCO's layout.

- C2 of 7 um by 7 um is 74.6 fF in the kit's cap_cmim model, not the 60 fF of the first cut
  (6.3 um by 6.3 um gives 60.5 fF). The study takes the value from the model.
- The cap_cmim model has no series inductance. The kit's RF MIM model, run once, puts a 14 um by
  14 um unit close to its self-resonance at 60 GHz (Q of 4). The varactor coupling capacitor is
  therefore sized with the RF model or split into smaller units, and its Q is given with the
  model that made it.
- The coupling pair's transit frequency at its first-cut bias is 213 GHz at slow_hot after
  extraction and 230 GHz in its schematic, below the 250 GHz stretch row. The start-up margin at
  slow_hot is computed with the extracted figure.

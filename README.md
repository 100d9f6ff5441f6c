# fuslc

fuslc is a Python library of parameterised layout primitives for the IHP SG13G2 process. Each
primitive is a frozen set of parameters that writes three views: the Magic Tcl that draws its
layout, an xschem symbol and an xschem schematic. The schematic is drawn from the same
parameters as the layout and is never derived from it. The library is proven by a 60 GHz
series-coupled quadrature VCO and the capless LDO that supplies it, both still to be built. A
tank test cell, composed of the library's own cells, signs off the inductor's path through LVS
and our own extraction ahead of the QVCO.

## Cells

| primitive | class | built on | parameters | ports |
| --- | --- | --- | --- | --- |
| HBT cross-coupled pair | `HbtCrossPair` | npn13G2 (kit PCell) | `nx`, `per_side`, `spacing`, `dummies` | C1, C2, E1, E2, SUB |
| HBT differential pair | `HbtDiffPair` | npn13G2 (kit PCell) | `nx`, `per_side`, `pattern`, `dummies` | B1, B2, C1, C2, E, SUB |
| guard ring | `GuardRing` | substrate or n-well ties | `width`, `height`, `kind`, `ring_width`, `metal` | SUB or NW |
| guard ring sample | `GuardRingSample` | a guard ring around one small MOS | as `GuardRing` | D, G, S, SUB or NW |
| MOS varactor array | `VaractorArray` | sg13_lv_nmos (Magic generator) | `w`, `l`, `fingers`, `dummies`, `per_row` | G, T, SUB |
| MIM capacitor array | `CapArray` | cap_cmim (Magic generator) | `w`, `l`, `rows`, `columns`, `dummies` | PLUS, MINUS |
| rppd resistor array | `ResArray` | rppd (Magic generator, EXTBlock added by KLayout) | `w`, `l`, `segments`, `connection`, `dummies` | PLUS, MINUS, SUB |
| current mirror | `CurrentMirror` | sg13_lv_nmos, sg13_hv_nmos, sg13_lv_pmos, sg13_hv_pmos (Magic generator) | `device`, `w`, `l`, `fingers`, `ratios`, `pattern`, `dummies`, `per_row`, `straps`, `diode` | IN, OUT1 to OUTN, REF (open reference only), S, B |
| MOS pair | `MosPair` | as the current mirror, one row a device | `device`, `w`, `l`, `fingers`, `dummies`, `straps` | D1, G1, D2, G2, S, B |
| spiral inductor | `SpiralInductor` | TopMetal2 coil with TopMetal1 crossings, drawn by Magic; IND pins and texts added by KLayout | `d`, `w`, `s`, `turns`, `tap`, `lead_l`, `lead_w`, `tap_l`, `tap_w` | LA, LB, LC (tapped only), SUB |
| tank test cell | `TankCell` | a centre-tapped `SpiralInductor`, a `VaractorArray` from P to N and one `CapArray` from each side to VSS, placed from their own GDS | `inductor`, `varactor`, `capacitor` | P, N, C, VSS |
| tail servo | `TailServo` | a `CurrentMirror` array with an open reference, held at its tails' mean by a `MosPair` amplifier through a cascode, its gate bus driven by an `HbtDiffPair` follower, with `ResArray` and `CapArray` parts, placed from their own GDS | `array` | IBIAS, OUT1, OUT2, VCC, VSS |

A cell's name carries every parameter that changes the drawing, for example
`varactor_w2_l013_f64_d1_r16` (w = 2 um, l = 0.13 um, 64 fingers, one dummy at each row end, 16
fingers a row). Parameters outside a cell's accepted range, or a kit other than ihp-sg13g2, raise
`ParameterError` before any file is written. Each range is the kit's, narrowed where the layout
would break a rule of the kit's deck. doc/primitives.rst describes each cell, its ranges, the
sign-off cells at their edges and its figures.

```python
from fuslc import VaractorArray

cell = VaractorArray(w=2.0, l=0.13, fingers=64)
cell.build("build")   # build/tcl, build/mag, build/gds, build/xschem, build/spice
```

## Commands

On a fresh machine, from the top of a clone:

| command | what it does |
| --- | --- |
| `make` | installs the package in .venv, builds every view of the sign-off cells from source and runs `signoff run signoff/primitives.toml` |
| `make test` | unit tests, every view from source, the guard ring check, the whole sign-off run of the primitives, and the pending list |
| `make rings` | the guard ring check of every sign-off cell's GDS against signoff/primitives.rings.toml |
| `make views` | rewrites the committed xschem views in xschem/ after a generator change |
| `.venv/bin/python -m fuslc.extract --out build/own CELL ...` | our own Magic extraction of chosen sign-off cells; `make build` runs it for every cell whose `extracted` netlist lies in build/own |
| `make models` | runs the filament solves of the drawn coils (about 106 CPU minutes), fits the inductor model to them and rewrites models/inductor_solves.tsv, models/inductor_checks.tsv, fuslc/inductor_coefficients.py and models/inductors.spice; outside CI |

`make test` is the test command that CI runs (.ci/run). The committed xschem views are held to
the rebuilt ones by the sign-off's `rebuilt` check, so a generator change needs `make views` and
a commit of xschem/.

## Tools

The flow needs these tools on the machine. None of them is copied into the repository.

| tool | used for |
| --- | --- |
| Magic | drawing the layouts from the generated Tcl, writing .mag and GDS |
| KLayout | the kit's npn13G2 PCell, reading generated device geometry |
| xschem | netlisting the generated schematics with the kit's xschemrc |
| ngspice | the benches and the measurement tests |
| netgen | LVS inside the sign-off |
| `signoff` | the project's sign-off (DRC, LVS, extraction, benches over corners) |
| `klayout` Python module | reading GDS in the guard ring check (`python -m fuslc.ringcheck`), the inductor's shapes and the IND pins and texts of its coil |
| `numpy` Python module | the inductor's filament solve (fuslc/filament.py) and the fit of its model |
| `patch` | planting the unit tests' deliberate bugs in a copy of the project (tests/test_planted_bugs.py); .ci/run installs it where it is missing |

The PDK is read from `$PDK_ROOT/ihp-sg13g2`. Sign-off is `signoff run signoff/NAME.toml`, and its
last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which `make test` prints. That list also holds every block,
cell, row and fault of the specification that is not built yet.

## Layout

| folder | contents |
| --- | --- |
| fuslc/ | the library: kit limits, Magic and xschem writers, cells, measurement code |
| xschem/ | committed symbols and schematics, generated by the library |
| benches/ | ngspice decks run by the sign-off |
| signoff/ | sign-off configuration, the locked limits, the ring list of the sign-off cells and the pending list |
| doc/ | design review, the primitives' notes, the inductor model and the QVCO's design rules |
| models/ | the generated SPICE models of our own devices and the filament solves they are fitted to |
| tests/ | unit tests; tests/cases holds inputs written for them, tests/faults the patches that the sign-off plants, tests/faults/unit the deliberate bugs that tests/test_planted_bugs.py plants in a copy, each with the tests that must fail on it |

## Listed misses

Test cases that fail stay in the suite as expected failures and do not fail CI. Each is a strict
xfail that names the exception of its miss, and each pytest.approx states its absolute tolerance;
tests/test_suite_rules.py fails on any that does not.

| test | what it shows |
| --- | --- |
| `tests/test_tools.py::test_magic_catches_a_label_off_its_metal[label_off_metal.tcl]` | a port label on Metal2 with no Metal2 under it passes the Magic runner |
| `tests/test_tools.py::test_magic_catches_a_label_off_its_metal[label_bad_layer.tcl]` | a label on a layer name the kit does not have passes the Magic runner |
| `tests/test_extract.py::test_extracted_finger_matches_its_schematic` | our extracted varactor finger is 12 % low at Cmax and its Q is 75 % high against its schematic at 60 GHz, where 5 % is asked, because pre_layout = 0 moves the overlap capacitance out of the gate resistance's path (the sign-off's extraction gives the same figures) |
| `tests/test_ringcheck.py::test_device_inside_its_own_tie_frame_only_is_reported` | an npn whose closed substrate tie frame is drawn in a cell above the one that holds its TRANS shape counts as enclosed with no guard ring around it (the kit's npn13G2 draws both in one cell, which the check reports) |
| `tests/test_inductor_model.py::test_inductance_with_pcell_leads_against_kit_estimate[inductor2]` | the kit's default inductor2 with the PCell's 30 um leads is 38.9 pH at 1 GHz by the model and 38.5 pH by our filament solve, 16.7 % above the kit's 33.3 pH and outside the 15 % bar; the kit's figure is a fixed default of the PCell |
| `tests/test_inductor_model.py::test_wheeler_against_segment_sum[small]` | the kit's default inductor2 (one turn, d = 15.48 um, w = 2 um) sums to 23.5 pH by segments against 35.2 pH by Wheeler, 33 % below and outside the 10 % bar; Wheeler is only a base of the fit |
| `tests/test_inductor_model.py::test_wheeler_against_segment_sum[qvco]` | a one-turn inductor2 of 100 pH by Wheeler (d = 43.35 um, w = 5 um) sums to 81.5 pH by segments, 19 % below |
| `tests/test_inductor_model.py::test_coil_formula_at_range_corners[1]` | at w = 2 um, s = 10 um and the smallest d the uniform-current ring is 16.6 % above the segment sum of the winding, whose ends are left open |
| `tests/test_inductor_model.py::test_coil_formula_at_range_corners[2]` | Wheeler is 26.1 % above the segment sum for two turns at w = 2 um, s = 2 um and the smallest d, 21.08 um |
| `tests/test_inductor_model.py::test_coil_formula_at_range_corners[3]` | Wheeler is 17.5 % above the segment sum for three turns at the same corner |
| `tests/test_inductor_model.py::test_skin_resistance_against_filament_solve[20]` | the skin formula gives a 20 um TopMetal2 line 28 % less resistance at 60 GHz than the filament solve, outside the 25 % bar |

A port label with no metal under it leaves the port unconnected in the extracted layout, which the sign-off's LVS should report. No such cell was put through LVS here.

from .cells import (CapArray, CurrentMirror, GuardRingSample, HbtCrossPair, HbtDiffPair,
                    MosPair, ResArray, SpiralInductor, TailServo, VaractorArray)
from .cells import tail_servo as servo
from .cells.tank import TankCell
from .kit import ParameterError

QVCO_COIL = SpiralInductor(d=50.0, w=5.0, s=2.1, tap=True, lead_l=20.0, lead_w=5.0, tap_l=10.0,
                           tap_w=5.0)
TANK_VARACTOR = VaractorArray(w=2.0, l=0.13, fingers=10, dummies=1, per_row=10)
C2 = CapArray(w=7.0, l=7.0)

# QVCO TAIL SERVO
TAIL_SERVO = TailServo()
TAIL_ARRAY = TAIL_SERVO.array
SMALL_SERVO = TailServo(CurrentMirror("sg13_lv_nmos", w=5.3, l=0.13, fingers=2, ratios=(1, 1, 4),
                                      dummies=0, per_row=7, straps=True, diode=False))

# SIGN-OFF CELLS
# The QVCO's first cut, the edges of each accepted parameter range, and the parameter sets that
# were once drawn with DRC or LVS errors.
PRIMITIVES = (
    HbtCrossPair(nx=2, per_side=1),
    HbtCrossPair(nx=1, per_side=1),
    HbtCrossPair(nx=10, per_side=4),
    HbtCrossPair(nx=1, per_side=4, spacing=0.31),
    HbtCrossPair(nx=10, per_side=8, spacing=0.31),
    HbtCrossPair(nx=2, per_side=1, spacing=5.0),
    HbtCrossPair(nx=2, per_side=1, dummies=1),
    HbtCrossPair(nx=10, per_side=8, spacing=0.31, dummies=2),
    HbtCrossPair(nx=2, per_side=1, spacing=5.0, dummies=2),

    HbtDiffPair(nx=2, per_side=1, pattern="side", dummies=1),
    HbtDiffPair(nx=1, per_side=32, pattern="cc", dummies=1),
    HbtDiffPair(nx=1, per_side=1, pattern="side", dummies=0),
    HbtDiffPair(nx=1, per_side=2, pattern="cc", dummies=0),
    HbtDiffPair(nx=10, per_side=8, pattern="cc", dummies=2),
    HbtDiffPair(nx=1, per_side=32, pattern="cc", dummies=2),
    HbtDiffPair(nx=10, per_side=1, pattern="side", dummies=0),

    VaractorArray(w=2.0, l=0.13, fingers=64, dummies=1, per_row=16),
    VaractorArray(w=2.0, l=0.13, fingers=1, dummies=1, per_row=16),
    VaractorArray(w=2.0, l=0.13, fingers=128, dummies=1, per_row=16),
    VaractorArray(w=0.3, l=0.35, fingers=1, dummies=0, per_row=1),
    VaractorArray(w=10.0, l=1.0, fingers=1, dummies=0, per_row=1),
    VaractorArray(w=0.3, l=10.0, fingers=2, dummies=4, per_row=1),
    VaractorArray(w=0.3, l=0.13, fingers=512, dummies=4, per_row=64),
    VaractorArray(w=10.0, l=0.35, fingers=196, dummies=0, per_row=49),
    VaractorArray(w=8.54, l=10.0, fingers=16, dummies=0, per_row=4),

    VaractorArray(w=0.5, l=0.35, fingers=12, dummies=1, per_row=4),
    VaractorArray(w=1.9, l=1.0, fingers=8, dummies=0, per_row=8),
    VaractorArray(w=3.2, l=1.0, fingers=32, dummies=1, per_row=16),
    VaractorArray(w=5.8, l=0.5, fingers=10, dummies=1, per_row=5),
    VaractorArray(w=9.7, l=1.0, fingers=1, dummies=1, per_row=1),
    VaractorArray(w=0.3, l=10.0, fingers=47, dummies=0, per_row=47),

    GuardRingSample(width=2.5, height=2.5, kind="substrate", ring_width=0.58, metal=1),
    GuardRingSample(width=2.5, height=2.5, kind="nwell", ring_width=0.58, metal=1),
    GuardRingSample(width=500.0, height=500.0, kind="substrate", ring_width=5.0, metal=2),
    GuardRingSample(width=500.0, height=500.0, kind="nwell", ring_width=5.0, metal=2),
    GuardRingSample(width=2.5, height=500.0, kind="nwell", ring_width=0.62, metal=2),
    GuardRingSample(width=24.73, height=4.045, kind="substrate", ring_width=1.285, metal=2),
    GuardRingSample(width=29.79, height=57.885, kind="substrate", ring_width=2.81, metal=1),
    GuardRingSample(width=2.5, height=2.5, kind="substrate", ring_width=0.58, metal=2),
    GuardRingSample(width=2.5, height=2.5, kind="nwell", ring_width=1.2, metal=1),

    CapArray(w=7.0, l=7.0),
    CapArray(w=14.0, l=14.0),
    CapArray(w=2.0, l=2.0),
    CapArray(w=30.0, l=30.0, rows=8, columns=8, dummies=2),
    CapArray(w=2.0, l=2.0, rows=8, columns=8, dummies=2),
    CapArray(w=30.0, l=2.0, rows=1, columns=8, dummies=1),
    CapArray(w=2.0, l=30.0, rows=8, columns=1, dummies=1),

    ResArray(w=1.0, l=30.0, segments=13, connection="series", dummies=1),
    ResArray(w=1.0, l=30.0, segments=12, connection="series", dummies=1),
    ResArray(w=0.5, l=0.5, segments=1, dummies=0),
    ResArray(w=10.0, l=100.0, segments=32, connection="parallel", dummies=2),
    ResArray(w=0.5, l=0.5, segments=32, connection="series", dummies=2),
    ResArray(w=10.0, l=0.5, segments=1, dummies=0),
    ResArray(w=0.5, l=100.0, segments=2, connection="parallel", dummies=1),

    CurrentMirror("sg13_lv_nmos", w=10.0, l=1.0, fingers=8, ratios=(60, 60), per_row=41,
                  straps=True),
    CurrentMirror("sg13_hv_pmos", w=5.0, l=2.0, fingers=4, ratios=(1,), per_row=2),
    CurrentMirror("sg13_lv_nmos", w=0.3, l=0.13, fingers=2, ratios=(1,), dummies=0),
    CurrentMirror("sg13_lv_nmos", w=10.0, l=10.0, fingers=2, ratios=(1, 1, 1, 1), dummies=4,
                  per_row=5),
    CurrentMirror("sg13_hv_nmos", w=0.3, l=0.45, fingers=2, ratios=(1,), dummies=0),
    CurrentMirror("sg13_hv_nmos", w=10.0, l=10.0, fingers=16, ratios=(2,),
                  pattern="common_centroid", dummies=4, per_row=1),
    CurrentMirror("sg13_lv_pmos", w=0.3, l=0.13, fingers=2, ratios=(1,), dummies=0),
    CurrentMirror("sg13_lv_pmos", w=10.0, l=0.13, fingers=2, ratios=(64,), dummies=4,
                  per_row=64),
    CurrentMirror("sg13_hv_pmos", w=0.3, l=0.4, fingers=2, ratios=(1,), dummies=0),
    CurrentMirror("sg13_hv_pmos", w=10.0, l=10.0, fingers=2, ratios=(2, 2, 2, 2),
                  pattern="common_centroid", dummies=4, per_row=9),
    CurrentMirror("sg13_lv_nmos", w=10.0, l=8.47, fingers=2, ratios=(7,), dummies=0, per_row=2),
    CurrentMirror("sg13_hv_pmos", w=10.0, l=8.16, fingers=2, ratios=(7,), dummies=0, per_row=2),
    CurrentMirror("sg13_lv_nmos", w=10.0, l=1.0, fingers=8, ratios=(60, 60), per_row=41),
    CurrentMirror("sg13_lv_pmos", w=2.24, l=0.13, fingers=2, ratios=(1,), dummies=0,
                  straps=True),
    CurrentMirror("sg13_hv_pmos", w=6.32, l=0.4, fingers=2, ratios=(1, 1, 1, 1), per_row=5,
                  straps=True),
    CurrentMirror("sg13_hv_nmos", w=10.0, l=0.45, fingers=16, ratios=(2, 2),
                  pattern="common_centroid", per_row=5, straps=True),

    TAIL_ARRAY,
    servo.PAIR,
    servo.LOAD,
    servo.CASCODE,
    servo.COLLECTOR,
    servo.ZERO,
    servo.BIAS,
    servo.SENSE,
    servo.ZERO_CAP,
    TAIL_SERVO,
    SMALL_SERVO.array,
    SMALL_SERVO,
    CurrentMirror("sg13_lv_nmos", w=0.3, l=0.13, fingers=2, ratios=(1,), dummies=0, diode=False),
    MosPair("sg13_lv_nmos", w=0.3, l=0.13, fingers=2, dummies=0),
    MosPair("sg13_hv_pmos", w=10.0, l=10.0, fingers=16, dummies=4),
    MosPair("sg13_hv_nmos", w=2.24, l=0.45, fingers=2, straps=True),

    QVCO_COIL,
    SpiralInductor(d=15.48, w=2.0, s=2.1, lead_l=30.0, lead_w=2.0),
    SpiralInductor(d=10.47, w=2.0, s=2.0, lead_l=0.0, lead_w=2.0),
    SpiralInductor(d=21.31, w=2.0, s=2.0, turns=3, lead_l=100.0, lead_w=2.0),
    SpiralInductor(d=300.0, w=2.0, s=10.0, lead_l=50.0, lead_w=20.0),
    SpiralInductor(d=133.67, w=20.0, s=2.0, turns=3, lead_l=20.0, lead_w=20.0),
    SpiralInductor(d=106.56, w=10.0, s=10.0, turns=2, lead_l=30.0, lead_w=10.0),
    SpiralInductor(d=10.47, w=2.0, s=2.0, tap=True, lead_l=0.0, lead_w=2.0, tap_l=0.0,
                   tap_w=2.0),
    SpiralInductor(d=200.0, w=20.0, s=10.0, tap=True, lead_l=100.0, lead_w=20.0, tap_l=100.0,
                   tap_w=20.0),
    SpiralInductor(d=19.28, w=2.0, s=2.0, tap=True, lead_l=100.0, lead_w=2.0, tap_l=100.0,
                   tap_w=5.99),

    TANK_VARACTOR,
    TankCell(QVCO_COIL, TANK_VARACTOR, C2),
)


def cell_names(cells=PRIMITIVES):
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise ValueError(f"two cells share a name: {names}")
    return names


def sign_off_cells(names):
    """The sign-off cells of these names, in library order; every name must be one."""
    unknown = sorted(set(names) - set(cell_names()))
    if unknown:
        raise ParameterError(f"not sign-off cells: {unknown}")
    return [cell for cell in PRIMITIVES if cell.name in names]

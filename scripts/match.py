"""Series-coil L-match between a 50 ohm source and the rectifier input.

The rectifier input is Rp in parallel with Cin. The coil Lm (quality factor
qcoil, series loss) is in series with the source and Cm is across the pins.
"""
import math

F_RF = 915e6
R_SOURCE = 50.0
Q_COIL = 50.0


def available_power(pav_dbm):
    return 1e-3 * 10 ** (pav_dbm / 10)


def source_amplitude(pav_dbm):
    """Open-circuit amplitude of a 50 ohm source with pav_dbm available."""
    return math.sqrt(8 * R_SOURCE * available_power(pav_dbm))


def loaded_q(rp):
    """Loaded Q of a lossless match from the source to rp."""
    if rp <= R_SOURCE:
        raise ValueError(f"rp {rp} ohm is not above the source resistance")
    return math.sqrt(rp / R_SOURCE - 1)


def conjugate(rp, qcoil=Q_COIL):
    """Series resistance r that the shunt branch must show, and its Q.

    The source sees r plus the coil's loss, which together must equal 50 ohm."""
    loaded_q(rp)
    r = R_SOURCE
    for _ in range(100):
        q = math.sqrt(rp / r - 1)
        r = R_SOURCE - r * q / qcoil
        if r <= 0:
            raise ValueError(f"rp {rp} ohm needs a coil better than Q {qcoil}")
    return r, math.sqrt(rp / r - 1)


def match_efficiency(rp, qcoil=Q_COIL):
    """Share of the available power that reaches rp through a matched coil."""
    r, _ = conjugate(rp, qcoil)
    return r / R_SOURCE


def max_input_capacitance(rp, freq=F_RF, qcoil=Q_COIL):
    """Largest Cin that the series coil can still match at rp."""
    _, q = conjugate(rp, qcoil)
    return q / (2 * math.pi * freq * rp)


def design(rp, cin, freq=F_RF, qcoil=Q_COIL):
    """Lm and Cm that match rp || cin to the source, coil loss included.

    Returns (lm, cm). Raises ValueError when cin is too large to match."""
    w = 2 * math.pi * freq
    r, q = conjugate(rp, qcoil)
    ctot = q / (w * rp)
    lm = r * q / w
    cm = ctot - cin
    if cm < 0:
        raise ValueError(f"cin {cin:.3e} F exceeds the matchable {ctot:.3e} F at rp {rp:.0f} ohm")
    return lm, cm


def load_voltage(pav_dbm, lm, cm, rp, cin, freq=F_RF, qcoil=Q_COIL):
    """Differential amplitude across rp || cin behind the board match."""
    w = 2 * math.pi * freq
    vs = source_amplitude(pav_dbm)
    zload = 1 / complex(1 / rp, w * (cin + cm))
    zseries = complex(R_SOURCE + w * lm / qcoil, w * lm)
    return abs(vs * zload / (zseries + zload))


def delivered_power(pav_dbm, lm, cm, rp, cin, freq=F_RF, qcoil=Q_COIL):
    """Power that reaches rp through the board match."""
    return load_voltage(pav_dbm, lm, cm, rp, cin, freq, qcoil) ** 2 / (2 * rp)


def balanced_cm(pav_dbm, lm, corners, offsets=None, cm_range=(40e-15, 200e-15), step=1e-15):
    """Cm that gives the highest worst-corner PCE for a given coil.

    corners maps a corner name to (rp, cin, conversion) of the macro's pins at pav_dbm,
    conversion being output power over pin power; offsets (PCE points) are the other
    blocks' draw at each corner. Returns (cm, {corner: predicted PCE in %})."""
    offsets = offsets or {}
    pav = available_power(pav_dbm)

    def pce(cm):
        return {name: 100 * delivered_power(pav_dbm, lm, cm, rp, cin) / pav * conv - offsets.get(name, 0.0)
                for name, (rp, cin, conv) in corners.items()}

    best = None
    cm = cm_range[0]
    while cm <= cm_range[1] + step / 2:
        figures = pce(cm)
        if best is None or min(figures.values()) > min(best[1].values()):
            best = (cm, figures)
        cm += step
    return best

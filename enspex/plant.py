"""Analog side of the swing loop as equations: swing DAC, main path, replica, reference and comparator."""
import json
from dataclasses import asdict, dataclass, fields
from pathlib import Path


@dataclass
class PlantParams:
    """Block figures of one corner or sample, all plain numbers.

    Slopes are fractions of the value per unit (per degree C or per volt), taken about
    temp_ref_c and the nominal supplies. Currents are in mA or uA, resistances in ohm and
    voltages in mV as the names say. The defaults are the architecture's budgets at tt.

    The single slopes (dac_*, main_gain_*, replica_gain_*, iref_temp_per_c) serve hand-made
    plants. A characterised plant leaves them at zero and carries its slopes on each DAC line
    (main and replica) and on IREF instead. Their temperature slopes hold from temp_ref_c down
    to temp_cold_c and up to temp_hot_c, so the plant is piecewise linear through the three
    temperatures it was characterised at. Their supply slopes have one value above the
    nominal supply (up) and one below (down), each taken at temp_cold_c and at temp_hot_c and
    interpolated in between.
    """

    # conditions the slopes refer to
    temp_ref_c: float = 27.0
    vcc_nominal_v: float = 2.5
    vdd_nominal_v: float = 1.2

    # swing DAC: stage 2 main tail in mA, 0.6 to 1.4 times 6 mA over the 7-bit code
    dac_zero_ma: float = 3.6
    dac_lsb_ua: float = 37.8
    dac_temp_per_c: float = 0.0
    dac_vdd_per_v: float = 0.0

    # main path: pad current over stage 2 tail current, into the back termination and the load
    main_gain: float = 2.0
    main_gain_temp_per_c: float = 0.0
    main_gain_vcc_per_v: float = 0.0
    rterm_ohm: float = 50.0
    rload_ohm: float = 50.0
    rppd_tc_per_c: float = 170e-6

    # replica: its own code on the same DAC, current ratio, gain and rppd loads
    replica_ratio: float = 0.125
    replica_gain: float = 2.0
    replica_gain_temp_per_c: float = 0.0
    replica_gain_vcc_per_v: float = 0.0
    replica_rterm_ohm: float = 400.0
    replica_rload_ohm: float = 400.0
    replica_offset_mv: float = 0.0

    # reference drop IREF x R_ref, R_ref in rppd
    iref_ua: float = 50.0
    iref_temp_per_c: float = 0.0
    rref_ohm: float = 6000.0

    # comparator: divider taps, input offset and rms noise after the taps
    tap_replica: float = 0.5
    tap_reference: float = 0.5
    comparator_offset_mv: float = 0.0
    comparator_noise_mv: float = 0.0

    # characterised temperature segments of each line and of IREF
    temp_cold_c: float = 0.0
    temp_hot_c: float = 100.0
    main_line_temp_cold_per_c: float = 0.0
    main_line_temp_hot_per_c: float = 0.0
    replica_line_temp_cold_per_c: float = 0.0
    replica_line_temp_hot_per_c: float = 0.0
    iref_temp_cold_per_c: float = 0.0
    iref_temp_hot_per_c: float = 0.0

    # characterised supply slopes of each line, up and down, at temp_cold_c and temp_hot_c
    main_line_vcc_up_cold_per_v: float = 0.0
    main_line_vcc_up_hot_per_v: float = 0.0
    main_line_vcc_down_cold_per_v: float = 0.0
    main_line_vcc_down_hot_per_v: float = 0.0
    main_line_vdd_up_cold_per_v: float = 0.0
    main_line_vdd_up_hot_per_v: float = 0.0
    main_line_vdd_down_cold_per_v: float = 0.0
    main_line_vdd_down_hot_per_v: float = 0.0
    replica_line_vcc_up_cold_per_v: float = 0.0
    replica_line_vcc_up_hot_per_v: float = 0.0
    replica_line_vcc_down_cold_per_v: float = 0.0
    replica_line_vcc_down_hot_per_v: float = 0.0
    replica_line_vdd_up_cold_per_v: float = 0.0
    replica_line_vdd_up_hot_per_v: float = 0.0
    replica_line_vdd_down_cold_per_v: float = 0.0
    replica_line_vdd_down_hot_per_v: float = 0.0


def load(source):
    """PlantParams from a dict or a JSON file; an unknown or non-numeric entry is an error."""
    if isinstance(source, PlantParams):
        return source
    if not isinstance(source, dict):
        source = json.loads(Path(source).read_text())
    names = {field.name for field in fields(PlantParams)}
    unknown = set(source) - names
    if unknown:
        raise ValueError(f"unknown plant parameters: {sorted(unknown)}")
    for name, value in source.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"plant parameter {name} is not a number: {value!r}")
    return PlantParams(**{name: float(value) for name, value in source.items()})


def dump(params):
    return asdict(params)


def parallel(a, b):
    return a * b / (a + b)


def rppd_factor(p, temp_c):
    return 1.0 + p.rppd_tc_per_c * (temp_c - p.temp_ref_c)


def segment(p, temp_c, cold, hot):
    """Factor of a quantity with slope cold below temp_ref_c and slope hot above it."""
    offset = temp_c - p.temp_ref_c
    return 1.0 + (cold if offset < 0.0 else hot) * offset


def supply_slope(p, line, supply, offset, temp_c):
    """Slope of one line on one supply, on the side of the nominal that offset lies on."""
    side = "up" if offset > 0.0 else "down"
    cold = getattr(p, f"{line}_{supply}_{side}_cold_per_v")
    hot = getattr(p, f"{line}_{supply}_{side}_hot_per_v")
    weight = (temp_c - p.temp_cold_c) / (p.temp_hot_c - p.temp_cold_c)
    weight = min(max(weight, 0.0), 1.0)
    return cold + weight * (hot - cold)


def line_factor(p, line, temp_c, vcc, vdd):
    """Characterised factor of the main or replica DAC line against temp_ref_c and the nominals."""
    factor = segment(p, temp_c, getattr(p, f"{line}_temp_cold_per_c"),
                     getattr(p, f"{line}_temp_hot_per_c"))
    for supply, value, nominal in (("vcc", vcc, p.vcc_nominal_v), ("vdd", vdd, p.vdd_nominal_v)):
        offset = value - nominal
        factor *= 1.0 + supply_slope(p, line, supply, offset, temp_c) * offset
    return factor


def dac_ma(p, code, temp_c, vdd):
    """Stage 2 tail current at a swing code, before the factor of its own line."""
    base = p.dac_zero_ma + 1e-3 * p.dac_lsb_ua * code
    return base * dac_scale(p, temp_c, vdd)


def dac_scale(p, temp_c, vdd):
    return ((1.0 + p.dac_temp_per_c * (temp_c - p.temp_ref_c))
            * (1.0 + p.dac_vdd_per_v * (vdd - p.vdd_nominal_v)))


def main_gain(p, temp_c, vcc):
    return (p.main_gain * (1.0 + p.main_gain_temp_per_c * (temp_c - p.temp_ref_c))
            * (1.0 + p.main_gain_vcc_per_v * (vcc - p.vcc_nominal_v)))


def replica_gain(p, temp_c, vcc):
    return (p.replica_gain * (1.0 + p.replica_gain_temp_per_c * (temp_c - p.temp_ref_c))
            * (1.0 + p.replica_gain_vcc_per_v * (vcc - p.vcc_nominal_v)))


def swing_mvppd(p, code, temp_c, vcc, vdd):
    """Low-frequency differential pad swing, peak to peak, in mV.

    Each side switches the pad current into the back termination (rppd) in parallel with
    its half of the fixed 100 ohm load, so the swing is 2 x I_pad x (Rterm || Rload).
    """
    rterm = p.rterm_ohm * rppd_factor(p, temp_c)
    pad_ma = (main_gain(p, temp_c, vcc) * dac_ma(p, code, temp_c, vdd)
              * line_factor(p, "main_line", temp_c, vcc, vdd))
    return 2.0 * pad_ma * parallel(rterm, p.rload_ohm)


def replica_load(p, temp_c):
    factor = rppd_factor(p, temp_c)
    return parallel(p.replica_rterm_ohm * factor, p.replica_rload_ohm * factor)


def replica_mv(p, code, one, temp_c, vcc, vdd):
    """Static differential replica output in mV, positive for input one, with its offset."""
    out_ma = (replica_gain(p, temp_c, vcc) * p.replica_ratio * dac_ma(p, code, temp_c, vdd)
              * line_factor(p, "replica_line", temp_c, vcc, vdd))
    sign = 1.0 if one else -1.0
    return sign * out_ma * replica_load(p, temp_c) + p.replica_offset_mv


def reference_mv(p, temp_c):
    """Reference drop IREF x R_ref in mV."""
    iref_ma = (1e-3 * p.iref_ua * (1.0 + p.iref_temp_per_c * (temp_c - p.temp_ref_c))
               * segment(p, temp_c, p.iref_temp_cold_per_c, p.iref_temp_hot_per_c))
    return iref_ma * p.rref_ohm * rppd_factor(p, temp_c)


def comparator_input_mv(p, code, one, cross, temp_c, vcc, vdd):
    """Differential input of the latch: replica tap minus reference tap, after the crossing.

    The reference drop follows the replica input's polarity, so with input zero both are
    negative. Crossing swaps the comparator's inputs.
    """
    sign = 1.0 if one else -1.0
    tapped = (p.tap_replica * replica_mv(p, code, one, temp_c, vcc, vdd)
              - p.tap_reference * sign * reference_mv(p, temp_c))
    return -tapped if cross else tapped


def decide(p, code, one, cross, temp_c, vcc, vdd, rng=None):
    """Comparator bit (0 or 1) as the latch gives it, before the logic undoes the crossing."""
    value = comparator_input_mv(p, code, one, cross, temp_c, vcc, vdd) + p.comparator_offset_mv
    if p.comparator_noise_mv > 0.0:
        if rng is None:
            raise ValueError("comparator noise needs a seeded generator")
        value += p.comparator_noise_mv * rng.standard_normal()
    return 1 if value > 0.0 else 0


def balance_code(p, temp_c, vcc, vdd):
    """Real-valued code at which the offset-free replica output equals the reference at the taps."""
    target_ma = (p.tap_reference * reference_mv(p, temp_c) / p.tap_replica
                 / (replica_gain(p, temp_c, vcc) * p.replica_ratio * replica_load(p, temp_c)))
    scale = dac_scale(p, temp_c, vdd) * line_factor(p, "replica_line", temp_c, vcc, vdd)
    return (target_ma / scale - p.dac_zero_ma) / (1e-3 * p.dac_lsb_ua)

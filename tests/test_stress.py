"""Figures of the stage 4 stress bench on small tables with known answers."""
import numpy as np
import pytest

from enspex import plant, stress
from enspex.stress import StressError, Terminal

STAGE4 = ["xdrv.xq4p0", "xdrv.xq4n0"]

# internal Vbc over five points: the p device peaks once at 0.52 V, the n device twice near 0.48 V
VBC = {
    "xdrv.xq4p0": [0.10, 0.52, 0.10, 0.10, 0.10],
    "xdrv.xq4n0": [0.45, 0.10, 0.48, 0.10, 0.10],
    "xdrv.xq2": [0.30, 0.30, 0.30, 0.30, 0.30],
    "xpre.xq1": [0.20, 0.44, 0.20, 0.20, 0.20],
}

NETS = {
    "tail": [0.50, 0.50, 0.60, 0.50, 0.50],
    "coln": [1.90, 1.95, 2.00, 1.80, 1.90],
    "colp": [1.90, 1.85, 2.02, 1.80, 1.90],
    "basep": [1.40, 1.45, 1.40, 1.40, 1.40],
    "basen": [1.40, 1.40, 1.48, 1.40, 1.40],
    "col2": [1.00, 1.00, 1.00, 1.00, 1.00],
    "base2": [0.80, 0.80, 0.80, 0.80, 0.80],
    "col1": [1.85, 1.85, 1.85, 1.85, 1.85],
    "base1": [1.15, 1.15, 1.15, 1.15, 1.15],
    "emit1": [0.30, 0.30, 0.30, 0.30, 0.30],
    "gate": [1.25, 1.25, 1.25, 1.25, 1.25],
}

NPN = {
    "xdrv.xq4p0": ("coln", "basep", "tail"),
    "xdrv.xq4n0": ("colp", "basen", "tail"),
    "xdrv.xq2": ("col2", "base2", "0"),
    "xpre.xq1": ("col1", "base1", "emit1"),
}

LV = {"xdrv.xm1": ("tail", "gate", "0", "0"), "xdrv.xm2": ("base2", "col2", "0", "0")}

CURRENT_P = [0.020, 0.036, 0.010, 0.020]
CURRENT_N = [0.020, 0.004, 0.030, 0.020]

LEVELS = {"swing": 0.6, "stage2_swing": 0.3, "drift": 0.2e-3, "pad_peak": 0.81, "stage2_peak": 0.45,
          "fast_stage2": 0.1, "gain": 4.0, "fast_pads": 0.3, "slow_pads": 0.25}


def tables(order=None):
    """The Vbc and net tables as the bench reads them, columns in the given device order."""
    names = list(VBC) if order is None else order
    vbc = stress.internal_vbc(stress.table_columns(names, np.array([VBC[name] for name in names]).T))
    nets = list(NETS)
    voltages = stress.table_columns(nets, np.array([NETS[net] for net in nets]).T)
    npn = {name: NPN[name] for name in names}
    return vbc, stress.terminal_extremes(voltages, npn), stress.lv_terminal_max(voltages, LV)


def figures(corner="tt", order=None, stage4=STAGE4, levels=LEVELS):
    vbc, terminal, lv = tables(order)
    return stress.stage4_figures(vbc, terminal, lv, stage4, CURRENT_P, CURRENT_N, levels, corner)


# whole bench

def test_every_figure_of_a_known_case():
    got = figures()
    expected = {
        "vbc_internal_max_v": 0.52,
        "vce_max_v": 1.45,
        "vbe_max_v": 0.95,
        "steering_max": 0.8,
        "compression_db": 20 * np.log10(0.4 / 0.3),
        "peak_shortfall_db": 20 * np.log10(0.45 * 2 / 0.81),
        "peak_ratio": 2.7,
        "boost_top_db": 20 * np.log10(0.3 / 0.25),
        "swing_mvppd": 600.0,
        "slow_drift_mv": 0.2,
        "tail_ma": 40.0,
        "stage2_peak_ratio": 3.0,
        "others_vbc_internal_max_v": 0.44,
        "others_vce_max_v": 1.55,
        "others_vbe_max_v": 0.85,
        "lv_terminal_max_v": 1.25,
        "stage4_limit_misses": 2,
        "others_limit_misses": 0,
        "devices_checked": 6,
    }
    assert list(got) == list(expected)
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, rel=1e-9), name


def test_peak_limit_counts_at_ss_cold_only():
    assert figures("tt")["stage4_limit_misses"] == 2
    assert figures("ss_cold")["stage4_limit_misses"] == 3


def test_figures_do_not_hang_on_the_device_order():
    forward = figures()
    for order in (list(VBC)[::-1], ["xpre.xq1", "xdrv.xq4n0", "xdrv.xq2", "xdrv.xq4p0"]):
        assert figures(order=order) == forward
    assert figures(stage4=STAGE4[::-1]) == forward


def test_figures_need_every_level():
    for name in stress.LEVELS:
        with pytest.raises(StressError):
            figures(levels={key: value for key, value in LEVELS.items() if key != name})
    with pytest.raises(StressError):
        figures(levels=dict(LEVELS, drift=float("nan")))
    with pytest.raises(StressError):
        figures(levels=dict(LEVELS, swing=0.0))


# internal Vbc

def test_internal_vbc_is_the_largest_sample_not_the_mean():
    found = stress.internal_vbc({"q1": [0.10, 0.52, 0.10, 0.10], "q2": [0.48, 0.47, 0.46, 0.45]})
    assert found == pytest.approx({"q1": 0.52, "q2": 0.48})


@pytest.mark.parametrize("first, second", [("xdrv.xq4p0", "xdrv.xq4n0"), ("xdrv.xq4n0", "xdrv.xq4p0")])
def test_stage4_vbc_takes_the_worst_device_in_either_order(first, second):
    vbc = {first: 0.52, second: 0.48, "xdrv.xq2": 0.3}
    terminal = {name: Terminal(1.0, 0.9) for name in vbc}
    assert stress.npn_figures(vbc, terminal, [first, second])["vbc_internal_max_v"] == 0.52
    assert stress.npn_figures(vbc, terminal, [second, first])["vbc_internal_max_v"] == 0.52


def test_internal_vbc_refuses_a_missing_or_garbled_table():
    with pytest.raises(StressError):
        stress.internal_vbc({})
    with pytest.raises(StressError):
        stress.internal_vbc({"q1": [0.1, float("nan")]})
    with pytest.raises(StressError):
        stress.internal_vbc({"q1": []})
    with pytest.raises(StressError):
        stress.internal_vbc({"q1": ["0.1", "garbage"]})
    vbc, terminal, _ = tables()
    del vbc["xdrv.xq4n0"]
    with pytest.raises(StressError):
        stress.npn_figures(vbc, terminal, STAGE4)


def test_table_columns_refuse_a_garbled_table():
    good = np.array([[0.1, 0.2], [0.3, 0.4]])
    assert stress.table_columns(["a", "b"], good)["b"] == pytest.approx([0.2, 0.4])
    for names, table in ((["a"], good), (["a", "b", "c"], good), (["a", "a"], good), (["a", "b"], np.zeros((0, 2))),
                         (["a", "b"], np.array([0.1, 0.2])), (["a", "b"], np.array([[0.1, np.inf]])),
                         (["a", "b"], [["0.1", "x"]])):
        with pytest.raises(StressError):
            stress.table_columns(names, table)


# terminal Vce and Vbe

def test_terminal_vce_is_collector_less_emitter():
    voltages = {"c": np.array([1.0, 1.7, 1.2]), "b": np.array([0.9, 0.8, 1.0]), "e": np.array([0.1, 0.2, 0.3])}
    result = stress.terminal_extremes(voltages, {"q1": ("c", "b", "e"), "q2": ("e", "b", "0")})
    assert result["q1"] == pytest.approx((1.5, 0.8))
    assert result["q1"].vce == pytest.approx(1.5)
    assert result["q2"].vce == pytest.approx(0.3)
    assert result["q2"].vbe == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [("xdrv.xq4p0", "xdrv.xq4n0"), ("xdrv.xq4n0", "xdrv.xq4p0")])
def test_stage4_vce_and_vbe_take_the_worst_device_in_either_order(first, second):
    vbc = {first: 0.3, second: 0.3, "xdrv.xq2": 0.3}
    terminal = {first: Terminal(1.45, 0.80), second: Terminal(1.30, 0.95), "xdrv.xq2": Terminal(1.58, 1.1)}
    for stage4 in ([first, second], [second, first]):
        found = stress.npn_figures(vbc, terminal, stage4)
        assert found["vce_max_v"] == 1.45
        assert found["vbe_max_v"] == 0.95
        assert found["others_vce_max_v"] == 1.58
        assert found["others_vbe_max_v"] == 1.1


def test_terminal_extremes_refuse_a_missing_or_garbled_table():
    voltages = {"c": np.array([1.0, 1.7]), "b": np.array([0.9, 0.8]), "e": np.array([0.1, 0.2])}
    with pytest.raises(StressError):
        stress.terminal_extremes(voltages, {"q1": ("c", "b", "missing")})
    with pytest.raises(StressError):
        stress.terminal_extremes(dict(voltages, e=np.array([0.1, np.nan])), {"q1": ("c", "b", "e")})
    with pytest.raises(StressError):
        stress.terminal_extremes(dict(voltages, e=np.array([0.1, 0.2, 0.3])), {"q1": ("c", "b", "e")})
    with pytest.raises(StressError):
        stress.terminal_extremes(voltages, {"q1": ("c", "b")})
    with pytest.raises(StressError):
        stress.terminal_extremes(voltages, {})


# sg13_lv devices

def test_lv_terminal_max_over_every_pair():
    voltages = {"d": np.array([0.2, 1.4]), "g": np.array([0.6, 0.6]), "s": np.array([0.0, 0.1])}
    result = stress.lv_terminal_max(voltages, {"m1": ("d", "g", "s", "0"), "m2": ("g", "s", "0", "0"),
                                               "m3": ("s", "s", "d", "s")})
    assert result == pytest.approx({"m1": 1.4, "m2": 0.6, "m3": 1.3})


def test_lv_terminal_max_refuses_a_missing_or_garbled_table():
    voltages = {"d": np.array([0.2, 1.4]), "g": np.array([0.6, 0.6]), "s": np.array([0.0, 0.1])}
    with pytest.raises(StressError):
        stress.lv_terminal_max(voltages, {"m1": ("d", "x", "s", "0")})
    with pytest.raises(StressError):
        stress.lv_terminal_max(dict(voltages, g=np.array([0.6, np.nan])), {"m1": ("d", "g", "s", "0")})
    with pytest.raises(StressError):
        stress.lv_terminal_max(voltages, {"m1": ("d", "g", "s")})
    with pytest.raises(StressError):
        stress.lv_terminal_max(voltages, {})


# rule breaches outside stage 4

def breaches(vbc=0.3, vce=1.0, vbe=0.8, lv=(1.2, 0.9)):
    devices = {"xdrv.xq4p0": (0.3, 1.0, 0.8), "xdrv.xq4n0": (0.3, 1.0, 0.8), "xdrv.xq2": (vbc, vce, vbe),
               "xpre.xq1": (0.2, 1.1, 0.85)}
    lv_worst = {f"xdrv.xm{index}": value for index, value in enumerate(lv)}
    return stress.others_limit_misses({name: value[0] for name, value in devices.items()},
                                      {name: Terminal(*value[1:]) for name, value in devices.items()},
                                      lv_worst, STAGE4)


def test_others_count_the_lv_devices_in_either_order():
    assert breaches() == 0
    assert breaches(lv=(1.40, 1.20)) == 1
    assert breaches(lv=(1.20, 1.40)) == 1
    assert breaches(lv=(1.40, 1.33)) == 2
    assert breaches(lv=(1.32, 1.0)) == 0


def test_others_hold_internal_vbc_to_half_a_volt():
    assert breaches(vbc=0.6) == 1
    assert breaches(vbc=0.51) == 1
    assert breaches(vbc=0.5) == 0
    assert breaches(vbc=0.49) == 0


def test_others_count_each_rule_once():
    assert breaches(vce=1.61) == 1
    assert breaches(vce=1.6) == 0
    assert breaches(vbe=1.61) == 1
    assert breaches(vbc=0.6, vce=1.7, vbe=1.7, lv=(1.4, 1.4)) == 5


def test_stage4_devices_are_not_counted_with_the_others():
    devices = {"xdrv.xq4p0": Terminal(1.9, 1.9), "xdrv.xq4n0": Terminal(1.0, 0.8), "xdrv.xq2": Terminal(1.0, 0.8)}
    vbc = {"xdrv.xq4p0": 0.9, "xdrv.xq4n0": 0.3, "xdrv.xq2": 0.3}
    assert stress.others_limit_misses(vbc, devices, {"xdrv.xm0": 1.0}, STAGE4) == 0


def test_others_refuse_a_missing_table():
    vbc, terminal, _ = tables()
    with pytest.raises(StressError):
        stress.others_limit_misses(vbc, terminal, {}, STAGE4)
    with pytest.raises(StressError):
        stress.others_limit_misses({name: vbc[name] for name in STAGE4}, terminal, {"m": 1.0}, STAGE4)
    with pytest.raises(StressError):
        stress.others_limit_misses(vbc, {name: terminal[name] for name in STAGE4}, {"m": 1.0}, STAGE4)
    with pytest.raises(StressError):
        stress.others_limit_misses(vbc, terminal, {"m": 1.0}, [])


def test_closest_others_rank_by_the_nearer_limit():
    vbc = {"xdrv.xq4p0": 0.49, "xdrv.xq4n0": 0.49, "a": 0.45, "b": 0.20, "c": 0.30}
    terminal = {"xdrv.xq4p0": Terminal(1.59, 0.9), "xdrv.xq4n0": Terminal(1.59, 0.9), "a": Terminal(1.0, 0.9),
                "b": Terminal(1.58, 0.9), "c": Terminal(1.2, 0.9)}
    assert stress.closest_others(vbc, terminal, STAGE4) == ["b", "a", "c"]
    assert stress.closest_others(vbc, terminal, STAGE4, count=1) == ["b"]


# steering

def test_steering_is_the_worst_sample_on_either_side():
    current_p = np.array([0.020, 0.036, 0.010])
    current_n = np.array([0.020, 0.004, 0.030])
    assert stress.steering_max(current_p, current_n) == pytest.approx(0.8)
    assert stress.steering_max(current_n, current_p) == pytest.approx(0.8)
    assert stress.steering_max(current_p[::-1], current_n[::-1]) == pytest.approx(0.8)
    assert stress.steering_max([0.03, 0.01], [0.01, 0.03]) == pytest.approx(0.5)
    assert stress.steering_max([0.01, 0.03], [0.03, 0.01]) == pytest.approx(0.5)


def test_tail_current_is_the_mean_of_both_sides():
    assert stress.tail_current([0.020, 0.036, 0.010], [0.020, 0.004, 0.032]) == pytest.approx(0.0406667, rel=1e-5)


def test_steering_refuses_garbled_currents():
    for current_p, current_n in (([0.01, 0.02], [0.01]), ([0.01, -0.02], [0.01, 0.01]), ([], []),
                                 ([0.01, np.nan], [0.01, 0.01])):
        with pytest.raises(StressError):
            stress.steering_max(current_p, current_n)
    with pytest.raises(StressError):
        stress.tail_current([0.01, 0.02], [0.01])


# compression, peak and boost

def test_compression_is_positive_when_the_pads_fall_short():
    assert stress.compression_db(0.1, 4.0, 0.3) == pytest.approx(2.4988, abs=1e-4)
    assert stress.compression_db(0.1, 4.0, 0.5) == pytest.approx(-1.9382, abs=1e-4)
    assert stress.compression_db(0.2, 2.0, 0.4) == pytest.approx(0.0, abs=1e-12)


def test_compression_refuses_a_missing_amplitude():
    for values in ((0.0, 4.0, 0.3), (0.1, -4.0, 0.3), (0.1, 4.0, 0.0), (float("nan"), 4.0, 0.3)):
        with pytest.raises(StressError):
            stress.compression_db(*values)


def test_peak_ratio_and_shortfall():
    assert stress.peak_ratio(0.81, 0.6) == pytest.approx(2.7)
    assert stress.peak_shortfall_db(0.45, 0.3, 0.81, 0.6) == pytest.approx(0.9151, abs=1e-4)
    assert stress.peak_shortfall_db(0.3, 0.3, 0.81, 0.6) == pytest.approx(-2.6067, abs=1e-4)
    assert stress.boost_db(0.3, 0.25) == pytest.approx(1.5836, abs=1e-4)
    assert stress.boost_db(0.25, 0.3) == pytest.approx(-1.5836, abs=1e-4)
    with pytest.raises(StressError):
        stress.peak_ratio(0.8, 0.0)
    with pytest.raises(StressError):
        stress.boost_db(0.0, 0.3)


def test_stage4_limit_misses_at_the_edges():
    passing = {"vbc_internal_max_v": 0.5, "vce_max_v": 1.6, "steering_max": 0.88, "compression_db": 1.0,
               "peak_ratio": 2.6}
    assert stress.stage4_limit_misses(passing, "ss_cold") == 0
    for name, value in (("vbc_internal_max_v", 0.501), ("vce_max_v", 1.61), ("steering_max", 0.881),
                        ("compression_db", 1.01)):
        assert stress.stage4_limit_misses(dict(passing, **{name: value}), "tt") == 1
    assert stress.stage4_limit_misses(dict(passing, peak_ratio=2.61), "ss_cold") == 1
    assert stress.stage4_limit_misses(dict(passing, peak_ratio=2.61), "tt") == 0
    with pytest.raises(StressError):
        stress.stage4_limit_misses({"vce_max_v": 1.0}, "tt")


# swing bound of the stage 4 rating

def test_random_share_is_the_root_sum_of_squares():
    assert stress.random_share({"a": 3.0, "b": 4.0}) == pytest.approx(0.05, rel=1e-12)
    assert stress.random_share({"a": 4.0, "b": 3.0}) == pytest.approx(0.05, rel=1e-12)
    expected = np.sqrt(0.8 ** 2 + 2.1 ** 2 + 1.8 ** 2 + 1.0 ** 2 + 1.0 ** 2) / 100
    assert stress.random_share() == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("lines", [None, {}, {"a": -1.0}, {"a": float("nan")}, {"a": "x"}])
def test_random_share_refuses_a_missing_or_garbled_line(lines):
    with pytest.raises(StressError):
        stress.random_share(lines)


def test_calibrated_swing_of_the_budget_plant():
    # 50 uA over 6 kOhm against an eighth of the tail into 200 Ohm at gain 2 balances at 6 mA,
    # code (6 - 3.6) / 0.0378, and 2 x 2 x 6 mA into 25 Ohm is 600 mVppd
    swing, step, balance = stress.calibrated_swing(plant.PlantParams(), 27.0, 2.5, 1.2)
    assert balance == pytest.approx(2.4 / 0.0378, rel=1e-9)
    assert swing == pytest.approx(600.0, rel=1e-9)
    assert step == pytest.approx(3.78, rel=1e-9)


def test_calibrated_swing_follows_the_step_and_the_termination():
    swing, step, balance = stress.calibrated_swing(plant.PlantParams(dac_lsb_ua=75.6), 27.0, 2.5, 1.2)
    assert (swing, step, balance) == pytest.approx((600.0, 7.56, 2.4 / 0.0756), rel=1e-9)
    swing, step, _ = stress.calibrated_swing(plant.PlantParams(rterm_ohm=100.0), 27.0, 2.5, 1.2)
    assert (swing, step) == pytest.approx((800.0, 5.04), rel=1e-9)


def test_calibrated_swing_refuses_a_missing_plant_or_a_balance_off_the_code_range():
    with pytest.raises(StressError):
        stress.calibrated_swing(None, 27.0, 2.5, 1.2)
    with pytest.raises(StressError):
        stress.calibrated_swing(plant.PlantParams(rref_ohm=20000.0), 27.0, 2.5, 1.2)
    with pytest.raises(StressError):
        stress.calibrated_swing(plant.PlantParams(rref_ohm=2000.0), 27.0, 2.5, 1.2)


def test_swing_bound_adds_every_part():
    parts = stress.swing_bound(600.0, 4.0, random=0.03, supply_pct=2.0)
    assert parts["nominal_swing_mvppd"] == pytest.approx(600.0)
    assert parts["random_3sigma_mvppd"] == pytest.approx(18.0)
    assert parts["dac_step_mvppd"] == pytest.approx(4.0)
    assert parts["supply_step_mvppd"] == pytest.approx(12.0)
    assert parts["swing_bound_mvppd"] == pytest.approx(634.0)


def test_swing_bound_of_the_budget():
    parts = stress.swing_bound(500.0, 3.0, stress.random_share(), stress.SUPPLY_STEP_PCT)
    assert parts["random_3sigma_mvppd"] == pytest.approx(500.0 * stress.random_share())
    assert parts["supply_step_mvppd"] == pytest.approx(500.0 * stress.SUPPLY_STEP_PCT / 100)
    assert parts["swing_bound_mvppd"] == pytest.approx(500.0 * (1.02 + stress.random_share()) + 3.0)


@pytest.mark.parametrize("arguments", [(None, 4.0, 0.03, 2.0), (600.0, None, 0.03, 2.0), (-600.0, 4.0, 0.03, 2.0),
                                       (600.0, 0.0, 0.03, 2.0), (600.0, float("nan"), 0.03, 2.0),
                                       (600.0, 4.0, None, 2.0), (600.0, 4.0, -0.01, 2.0), (600.0, 4.0, 0.03, None),
                                       (600.0, 4.0, 0.03, float("inf")), (600.0, 4.0, 0.03, "2%")])
def test_swing_bound_refuses_a_missing_or_garbled_part(arguments):
    with pytest.raises(StressError):
        stress.swing_bound(*arguments)


# stimulus of the stage 4 rating

def test_line_tails_take_the_devices_with_their_base_on_the_line():
    terminals = {"xdrv.xq2t1": ("emit2", "imain", "t1"), "xdrv.xq2t0": ("emit2", "imain", "t0"),
                 "xdrv.xqd": ("imain", "imain", "d"), "xdrv.xqat0": ("emit_a", "iemph_a", "ta"),
                 "xdrv.xqf": ("vcc", "imain_x", "imain")}
    assert stress.line_tails(terminals, "imain") == ["xdrv.xq2t0", "xdrv.xq2t1"]
    assert stress.line_tails(dict(reversed(list(terminals.items()))), "imain") == ["xdrv.xq2t0", "xdrv.xq2t1"]
    assert stress.line_tails(terminals, "iemph_a") == ["xdrv.xqat0"]


def test_line_tails_refuse_a_line_without_tails_or_garbled_terminals():
    with pytest.raises(StressError):
        stress.line_tails({"xdrv.xq1": ("c", "imain", "e")}, "iemph_b")
    with pytest.raises(StressError):
        stress.line_tails({}, "imain")
    with pytest.raises(StressError):
        stress.line_tails({"xdrv.xq1": ("c", "imain")}, "imain")


def test_emphasis_ratio_of_the_top_index_and_the_floor():
    assert stress.emphasis_ratio((31, 31)) == pytest.approx(63 / 32, rel=1e-12)
    assert stress.emphasis_ratio((31, 0)) == pytest.approx(32 / 32, rel=1e-12)
    assert stress.emphasis_ratio((0, 31)) == pytest.approx(1.0, rel=1e-12)
    assert stress.emphasis_ratio((0, 0)) == pytest.approx(1 / 32, rel=1e-12)
    assert stress.emphasis_ratio((15,), units=16) == pytest.approx(15.5 / 16, rel=1e-12)


@pytest.mark.parametrize("codes", [(), (32, 31), (-1, 31), (31.0, 31), (True, 31), None])
def test_emphasis_ratio_refuses_a_missing_or_garbled_code(codes):
    with pytest.raises(StressError):
        stress.emphasis_ratio(codes)

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import modulator_post as post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 200e-9
VDD = 1.8
ENABLE = 2.25 * PERIOD
CLOCKS = 178


def rise(n):
    """Time of rising edge n after EN (n from 1)."""
    return (n + 1.5) * PERIOD


def clock_of(time):
    """Clock n runs from the falling edge before rising edge n, as UP and DN do."""
    return np.floor((time - rise(1) + PERIOD / 2) / PERIOD).astype(int) + 1


def build(up=None, dn=None, idd=1e-3, settle=None):
    time = np.arange(0, CLOCKS * PERIOD, PERIOD / 100)
    phase = np.mod(time - PERIOD / 2, PERIOD)
    table = {
        "time": time,
        "clk": np.where(phase < PERIOD / 2, VDD, 0.0),
        "en": np.where(time > ENABLE, VDD, 0.0),
        "idd": np.full_like(time, idd),
    }
    clock = clock_of(time)
    for name, pattern in (("up", up), ("dn", dn)):
        values = np.zeros(CLOCKS + 2) if pattern is None else pattern
        table[name] = VDD * values[np.clip(clock, 0, len(values) - 1)]
    settle = settle or {}
    for name in post.COMMON_MODES:
        last = settle.get(name, 0)
        table[name] = np.where(clock <= last, 0.05, 0.002)
    for name in post.CURRENTS:
        last = settle.get(name, 0)
        table[name] = np.where(clock <= last, 5e-6, 10e-6)
    return table


def write(path, table):
    names = list(post.COLUMNS)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def pattern(values):
    """Level of a signal in each clock, indexed by clock number."""
    result = np.zeros(CLOCKS + 2)
    result[1:len(values) + 1] = values
    return result


def test_edges_are_rising_and_counted_from_enable():
    _, edges, _ = post.clock_edges(build())
    assert edges[0] == pytest.approx(rise(1), abs=2e-9)
    assert edges[15] == pytest.approx(rise(16), abs=2e-9)
    assert len(edges) == post.RUN_CLOCKS


def test_mean_of_alternating_up():
    table = build(up=pattern([n % 2 for n in range(1, 177)]))
    assert post.figures(table)["mean"] == pytest.approx(0.5)


def test_mean_sign_and_both_high():
    up = pattern([1 if n % 4 == 0 else 0 for n in range(1, 177)])
    dn = pattern([1 if n % 2 == 1 else 0 for n in range(1, 177)])
    result = post.figures(build(up=up, dn=dn))
    assert result["mean"] == pytest.approx(0.25 - 0.5)
    assert result["both_high"] == 0

    both = pattern([1] * 176)
    assert post.figures(build(up=both, dn=both))["both_high"] == 176


def test_decision_read_at_rising_edge_only():
    # up is high around each rising edge and low around each falling edge
    table = build()
    phase = np.mod(table["time"] - PERIOD / 2, PERIOD)
    near_rise = (phase < PERIOD / 4) | (phase > 3 * PERIOD / 4)
    table["up"] = np.where(near_rise, VDD, 0.0)
    assert post.figures(table)["mean"] == pytest.approx(1.0)


def test_window_is_clocks_16_to_175():
    values = np.zeros(176)
    values[15:175] = 1
    assert post.figures(build(up=pattern(values)))["mean"] == pytest.approx(1.0)
    values[15] = 0
    assert post.figures(build(up=pattern(values)))["mean"] == pytest.approx(159 / 160)


def test_supply_current_scales():
    assert post.figures(build(idd=1.2e-3))["idd_ma"] == pytest.approx(1.2, rel=1e-3)
    assert post.figures(build(idd=0.3e-3))["idd_ma"] == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("first, second", [("ota1_in_cm", "bias"), ("bias", "ota1_in_cm")])
def test_wake_takes_latest_criterion_in_either_order(first, second):
    table = build(settle={first: 6, second: 3})
    assert post.figures(table)["wake_clocks"] == 7


def test_wake_counts_negative_common_mode_error():
    table = build()
    clock = clock_of(table["time"])
    table["ota2_out_cm"] = np.where(clock <= 9, -0.03, 0.0)
    assert post.figures(table)["wake_clocks"] == 10


def test_wake_never_settled_exceeds_run():
    table = build(settle={"ota2_in_cm": 500})
    assert post.figures(table)["wake_clocks"] == post.RUN_CLOCKS + 1


def test_report_clocks_read_before_edge():
    result = post.figures(build(settle={"bias": 8}))
    assert result["bias_ua_8"] == pytest.approx(5.0)
    assert result["bias_ua_16"] == pytest.approx(10.0)
    assert result["ota1_out_cm_mv_4"] == pytest.approx(2.0)


@pytest.mark.parametrize("name, other", [("ota1_in_cm", "ota2_out_cm"), ("ota2_out_cm", "ota1_in_cm")])
def test_static_error_is_mean_of_last_clocks(name, other):
    table = build()
    clock = clock_of(table["time"])
    table[name] = np.where(clock > post.RUN_CLOCKS - 4, -0.006, -0.002)
    result = post.figures(table)
    assert result[f"{name}_mv_end"] == pytest.approx(-4.0)
    assert result[f"{other}_mv_end"] == pytest.approx(2.0)


def test_round_trip_through_file(tmp_path):
    write(tmp_path / "modulator.dat", build(up=pattern([1] * 176)))
    assert post.main(["post", str(tmp_path)]) == 0


def test_missing_file_fails(tmp_path):
    assert post.main(["post", str(tmp_path)]) == 1


@pytest.mark.parametrize("case", ["modulator_garbled", "modulator_missing_column", "modulator_empty"])
def test_bad_input_fails(case, tmp_path):
    source = os.path.join(CASES, case + ".dat")
    with open(source) as handle:
        (tmp_path / "modulator.dat").write_text(handle.read())
    assert post.main(["post", str(tmp_path)]) == 1


def test_too_few_clocks_fails():
    table = build()
    keep = table["time"] < 100 * PERIOD
    with pytest.raises(post.MeasureError):
        post.figures({name: values[keep] for name, values in table.items()})


def class_table(up_values, dn_values, offsets, name="ota1_out_cm"):
    """Common mode set by the decision at each edge and the one before, from a table of offsets."""
    table = build(up=pattern(up_values), dn=pattern(dn_values))
    code = np.array(up_values) - np.array(dn_values)
    clock = clock_of(table["time"])
    level = np.zeros(CLOCKS + 2)
    for n in range(2, 177):
        level[n] = offsets[(code[n - 1], code[n - 2])]
    table[name] = level[np.clip(clock, 0, CLOCKS + 1)]
    return table


def cycle(values, count=176):
    return [values[n % len(values)] for n in range(count)]


UP_CYCLE = cycle([1, 1, 0, 0, 0, 0])
DN_CYCLE = cycle([0, 0, 0, 1, 0, 0])


def test_class_means_of_known_pattern():
    offsets = {(1, 1): 4e-3, (1, 0): 1e-3, (0, 1): -2e-3, (0, 0): 0.0, (-1, 0): -3e-3, (0, -1): 2e-3}
    result = post.figures(class_table(UP_CYCLE, DN_CYCLE, offsets))
    assert result["ota1_out_cm_mv_up_after_up"] == pytest.approx(4.0)
    assert result["ota1_out_cm_mv_up_after_zero"] == pytest.approx(1.0)
    assert result["ota1_out_cm_mv_zero_after_up"] == pytest.approx(-2.0)
    assert result["ota1_out_cm_mv_down_after_zero"] == pytest.approx(-3.0)
    assert result["ota1_out_cm_mv_zero_after_down"] == pytest.approx(2.0)
    assert result["ota1_out_cm_class_spread_mv"] == pytest.approx(7.0)
    assert result["ota2_in_cm_class_spread_mv"] == pytest.approx(0.0)
    assert "ota1_out_cm_mv_down_after_up" not in result


def test_class_means_follow_swapped_decisions():
    offsets = {(1, 1): 4e-3, (1, 0): 1e-3, (0, 1): -2e-3, (0, 0): 0.0, (-1, 0): -3e-3, (0, -1): 2e-3}
    swapped = {(-a, -b): value for (a, b), value in offsets.items()}
    result = post.figures(class_table(DN_CYCLE, UP_CYCLE, swapped, "ota2_out_cm"))
    assert result["ota2_out_cm_mv_down_after_down"] == pytest.approx(4.0)
    assert result["ota2_out_cm_mv_up_after_zero"] == pytest.approx(-3.0)
    assert result["ota2_out_cm_class_spread_mv"] == pytest.approx(7.0)


def test_class_spread_doubles_with_ripple():
    offsets = {(1, 1): 4e-3, (1, 0): 1e-3, (0, 1): -2e-3, (0, 0): 0.0, (-1, 0): -3e-3, (0, -1): 2e-3}
    double = {key: 2 * value for key, value in offsets.items()}
    single = post.figures(class_table(UP_CYCLE, DN_CYCLE, offsets))["ota1_out_cm_class_spread_mv"]
    twice = post.figures(class_table(UP_CYCLE, DN_CYCLE, double))["ota1_out_cm_class_spread_mv"]
    assert twice == pytest.approx(2 * single)


def test_class_needs_decision_columns(tmp_path):
    table = class_table(UP_CYCLE, DN_CYCLE, {key: 0.0 for key in
                                             [(1, 1), (1, 0), (0, 1), (0, 0), (-1, 0), (0, -1)]})
    names = [name for name in post.COLUMNS if name != "dn"]
    data = np.column_stack([table[name] for name in names])
    with open(tmp_path / "modulator.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)
    assert post.main(["post", str(tmp_path)]) == 1

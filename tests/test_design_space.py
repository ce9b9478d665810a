import math

import pytest

from model import budget, design_space

SIZING = budget.Sizing(wn=50e-6, l=0.2e-6, rf_length=70e-6, rd_length=36e-6, pair_width=56e-6)


def point(bw, noise, power=5e-3, zt=62.0, q_low=0.6, q_high=0.75, held=True, bw_min=None):
    return {"sizing": SIZING, "bw": bw, "noise": noise, "noise_corner": "ss_hot", "power": power, "zt": zt,
            "zt_corner": "ss_bcs_cold", "q_low": q_low, "q_high": q_high, "held": held,
            "bw_min": bw if bw_min is None else bw_min, "bw_corner": "ss_hot", "ro_av": 90.0,
            "stages": {"tia_f3db": 1.2e9, "pair_pole": 5e9, "follower_f3db": 4.7e9}}


# FRONT
def test_pareto_front_known_answer():
    points = [point(1.0e9, 300e-9), point(1.2e9, 350e-9), point(1.1e9, 360e-9), point(0.9e9, 310e-9),
              point(1.3e9, 420e-9), point(1.3e9, 400e-9)]
    front = design_space.pareto_front(points)
    assert [(p["bw"], p["noise"]) for p in front] == [(1.0e9, 300e-9), (1.2e9, 350e-9), (1.3e9, 400e-9)]


def test_pareto_front_both_orders():
    points = [point(1.0e9, 300e-9), point(1.2e9, 350e-9), point(0.9e9, 400e-9)]
    forward = design_space.pareto_front(points)
    backward = design_space.pareto_front(list(reversed(points)))
    assert [p["bw"] for p in forward] == [p["bw"] for p in backward] == [1.0e9, 1.2e9]


@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_pareto_front_rejects_garbled_figures(bad):
    with pytest.raises(ValueError):
        design_space.pareto_front([point(1.0e9, 300e-9), point(bad, 310e-9)])


def test_pareto_front_rejects_missing_figure():
    broken = point(1.0e9, 300e-9)
    del broken["noise"]
    with pytest.raises(KeyError):
        design_space.pareto_front([point(1.1e9, 320e-9), broken])


# BEST UNDER LIMITS
def test_best_under_both_orders():
    slow, fast = point(1.0e9, 300e-9), point(1.2e9, 350e-9)
    assert design_space.best_under([slow, fast], design_space.LIMITS) is fast
    assert design_space.best_under([fast, slow], design_space.LIMITS) is fast


@pytest.mark.parametrize("changes", [{"noise": 401e-9}, {"power": 10.1e-3}, {"zt": 59.9}, {"q_high": 0.81},
                                     {"q_low": 0.54}, {"held": False}, {"bw_min": 0.89e9}])
def test_best_under_skips_each_broken_limit(changes):
    good = point(1.0e9, 300e-9)
    faster = {**point(1.3e9, 300e-9), **changes}
    assert design_space.best_under([faster, good], design_space.LIMITS) is good
    assert design_space.best_under([good, faster], design_space.LIMITS) is good
    relaxed_key = {"q_high": "q", "q_low": "q", "bw_min": "bw_floor"}.get(next(iter(changes)), next(iter(changes)))
    assert design_space.best_under([good, faster], design_space.relaxed(design_space.LIMITS, relaxed_key)) is faster


def test_best_under_none_when_nothing_meets():
    assert design_space.best_under([point(1.0e9, 450e-9)], design_space.LIMITS) is None


def test_best_under_rejects_garbled_point():
    with pytest.raises(ValueError):
        design_space.best_under([point(1.0e9, math.nan)], design_space.LIMITS)
    with pytest.raises(ValueError):
        design_space.best_under([point(1.0e9, 300e-9, held="yes")], design_space.LIMITS)


# CALIBRATION
MODEL = {"tt": {"bw": 1.5e9, "noise": 280e-9, "zt": 65.6}, "ss_hot": {"bw": 1.0e9, "noise": 320e-9, "zt": 67.0}}
MEASURED = {"tt": {"bw": 1.2e9, "noise": 294e-9, "zt": 65.0}, "ss_hot": {"bw": 1.1e9, "noise": 304e-9, "zt": 67.5}}


def test_calibration_known_answer():
    factors = design_space.calibration(MODEL, MEASURED)
    assert factors["tt"]["bw"] == pytest.approx(0.8)
    assert factors["ss_hot"]["bw"] == pytest.approx(1.1)
    assert factors["tt"]["noise"] == pytest.approx(1.05)
    assert factors["ss_hot"]["noise"] == pytest.approx(0.95)
    assert factors["tt"]["zt"] == pytest.approx(-0.6)
    assert factors["ss_hot"]["zt"] == pytest.approx(+0.5)
    calibrated = design_space.apply_calibration(MODEL, factors)
    for corner in MODEL:
        for key in ("bw", "noise", "zt"):
            assert calibrated[corner][key] == pytest.approx(MEASURED[corner][key])


def test_calibration_rejects_missing_corner():
    with pytest.raises(ValueError, match="no measured figures at ss_hot"):
        design_space.calibration(MODEL, {"tt": MEASURED["tt"]})


@pytest.mark.parametrize("bad", [math.nan, None, -1.0, 0.0])
def test_calibration_rejects_garbled_figure(bad):
    model = {corner: dict(values) for corner, values in MODEL.items()}
    model["tt"]["bw"] = bad
    with pytest.raises(ValueError):
        design_space.calibration(model, MEASURED)


def test_calibration_rejects_empty_model():
    with pytest.raises(ValueError):
        design_space.calibration({}, MEASURED)


# WORST CORNER
def corner_values(noise_tt, noise_hot, zt_tt, zt_hot):
    return {"tt": {"bw": 1.4e9, "noise": noise_tt, "zt": zt_tt, "q": 0.70, "held": True, "power": 4e-3,
                   "ro_av": 50.0},
            "ss_hot": {"bw": 1.0e9, "noise": noise_hot, "zt": zt_hot, "q": 0.72, "held": True, "power": 2e-3,
                       "ro_av": 90.0, "tia_f3db": 1.1e9, "pair_pole": 4.8e9, "follower_f3db": 4.7e9}}


def test_summary_picks_worst_corner_both_orders():
    factors = {"tt": {"bw": 1.0, "noise": 1.0, "zt": 0.0}, "ss_hot": {"bw": 0.9, "noise": 1.1, "zt": -0.5}}
    first = design_space.summarise(SIZING, corner_values(300e-9, 310e-9, 61.0, 64.0), factors, 0.1e-3)
    assert first["noise_corner"] == "ss_hot" and first["noise"] == pytest.approx(341e-9)
    assert first["zt_corner"] == "tt" and first["zt"] == pytest.approx(61.0)
    second = design_space.summarise(SIZING, corner_values(360e-9, 300e-9, 64.0, 61.0), factors, 0.1e-3)
    assert second["noise_corner"] == "tt" and second["noise"] == pytest.approx(360e-9)
    assert second["zt_corner"] == "ss_hot" and second["zt"] == pytest.approx(60.5)
    assert first["bw"] == pytest.approx(0.9e9)
    assert first["power"] == pytest.approx(4.1e-3)
    assert first["q_low"] == pytest.approx(0.70) and first["q_high"] == pytest.approx(0.72)


def test_summary_rejects_non_finite_figure():
    factors = {"tt": {"bw": 1.0, "noise": 1.0, "zt": 0.0}, "ss_hot": {"bw": 1.0, "noise": 1.0, "zt": 0.0}}
    with pytest.raises(ValueError):
        design_space.summarise(SIZING, corner_values(math.nan, 300e-9, 61.0, 64.0), factors, 0.0)


# ANSWER
def test_answer_short_of_stretch_names_the_binding_limit(monkeypatch):
    monkeypatch.setattr(design_space, "LIMITS", {"noise": 400e-9, "power": 10e-3})
    points = [point(1.0e9, 350e-9), point(1.2e9, 450e-9)]
    best = design_space.best_under(points, design_space.LIMITS)
    text = design_space.answer(points, best)
    assert "not reachable" in text and "0.400 GHz" in text
    assert "The limit that binds is noise at most 400 nA (1.200 GHz without it)." in text
    assert "so the TIA sets the bandwidth" in text
    assert "no limit at all the grid's fastest point reads 1.200 GHz, still short of 1.4 GHz" in text


def test_stage_text_names_the_slowest_stage():
    slow_pair = point(1.0e9, 300e-9)
    slow_pair["stages"] = {"tia_f3db": 2.0e9, "pair_pole": 1.5e9, "follower_f3db": 4.0e9}
    assert design_space.stage_text(slow_pair).endswith("so the pair pole sets the bandwidth.")
    slow_follower = point(1.0e9, 300e-9)
    slow_follower["stages"] = {"tia_f3db": 2.0e9, "pair_pole": 3.0e9, "follower_f3db": 1.2e9}
    assert design_space.stage_text(slow_follower).endswith("so the follower sets the bandwidth.")


def test_answer_reachable(monkeypatch):
    monkeypatch.setattr(design_space, "LIMITS", {"noise": 400e-9, "power": 10e-3})
    points = [point(1.45e9, 390e-9), point(1.0e9, 300e-9)]
    text = design_space.answer(points, design_space.best_under(points, design_space.LIMITS))
    assert text.startswith("The stretch bandwidth of 1.4 GHz at ss_hot is reachable")
    assert "1.450 GHz" in text


def test_grid_holds_the_built_design():
    built = budget.BUILT
    assert any(math.isclose(s.wn, built.wn) and math.isclose(s.l, built.l)
               and math.isclose(s.rf_length, built.rf_length) and math.isclose(s.rd_length, built.rd_length)
               and math.isclose(s.pair_width, built.pair_width) for s in design_space.grid())


def test_peaking_of_second_order():
    assert design_space.peaking_at(1 / math.sqrt(2)) == 0.0
    assert design_space.peaking_at(0.5) == 0.0
    assert design_space.peaking_at(1.0) == pytest.approx(20 * math.log10(2 / math.sqrt(3)))


def test_render_rejects_empty_grid():
    with pytest.raises(ValueError, match="no design points"):
        design_space.render([], point(1.0e9, 300e-9), {}, 0.0, "design_space.png")

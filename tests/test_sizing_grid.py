import json
from pathlib import Path

from sizing import amp

RESULT = json.loads((Path(__file__).resolve().parent.parent / "sizing" / "result.json").read_text())


def nudged(values, factor):
    return {name: value * factor for name, value in values.items()}


def test_solutions_apart_below_the_grid_draw_the_same_design():
    values = RESULT["design_values"]
    low, high = amp.on_grid(nudged(values, 1 - 1e-9)), amp.on_grid(nudged(values, 1 + 1e-9))

    assert low == high == amp.on_grid(values)
    assert amp.drawn(low) == amp.drawn(high)


def test_a_step_of_the_grid_moves_the_design():
    values = amp.on_grid(RESULT["design_values"])
    moved = dict(values, w_stage=values["w_stage"] + 0.05)

    assert amp.on_grid(moved) != values
    assert amp.drawn(moved)[0]["XM6"]["w"] == round(values["w_stage"] + 0.05, 2)


def test_grid_steps_by_kind():
    values = {name: (low + high) / 2 + 0.0123456 for name, (low, high) in amp.VARIABLES.items()}
    snapped = amp.on_grid(values)

    assert snapped["w_pair"] == round(values["w_pair"] / 0.05) * 0.05
    assert snapped["i_half"] == round(values["i_half"], 3)
    assert snapped["c_miller"] == round(values["c_miller"])
    assert snapped["r_zero"] == round(values["r_zero"], 1)
    assert snapped["r_filter"] == round(values["r_filter"], 3)


def test_grid_keeps_values_inside_their_bounds():
    low = {name: bounds[0] * 0.999 for name, bounds in amp.VARIABLES.items()}
    high = {name: bounds[1] * 1.001 for name, bounds in amp.VARIABLES.items()}

    assert all(amp.on_grid(low)[name] >= bounds[0] for name, bounds in amp.VARIABLES.items())
    assert all(amp.on_grid(high)[name] <= bounds[1] for name, bounds in amp.VARIABLES.items())

import pytest

from txpll import bands, ngspice


def test_fill_replaces_only_the_named_placeholders():
    deck = "vdd vdd 0 {vdd}\nvctl control 0 {vctrl}\n.tran {step} 1n\n"
    text = ngspice.fill(deck, {"vctrl": "0.6000", "step": "2.5e-12"})
    assert text == "vdd vdd 0 {vdd}\nvctl control 0 0.6000\n.tran 2.5e-12 1n\n"


def test_fill_fails_on_a_value_without_a_placeholder():
    with pytest.raises(ngspice.SimulationError):
        ngspice.fill("vctl control 0 {vctrl}\n", {"vctrl": 0.6, "vdd": 1.2})


def test_code_levels_follow_the_thermometer_and_binary_lines():
    levels = bands.code_levels(13, 1.2)
    assert [levels[f"t{index}"] for index in range(7)] == [1.2, 1.2, 1.2, 0, 0, 0, 0]
    assert (levels["b1"], levels["b0"]) == (0, 1.2)
    top = bands.code_levels(0, 1.2)
    assert all(level == 0 for level in top.values())
    assert sum(level > 0 for level in bands.code_levels(31, 1.2).values()) == 9


@pytest.mark.parametrize("code", [-1, 32, 2.5, float("nan")])
def test_a_code_outside_the_bank_fails(code):
    with pytest.raises(ValueError):
        bands.code_levels(code, 1.2)


def test_code_sources_write_one_source_a_line():
    lines = bands.code_sources(6, 1.0).splitlines()
    assert lines[0] == "vt0 t0 0 1.0000"
    assert "vt1 t1 0 0.0000" in lines and "vb1 b1 0 1.0000" in lines and "vb0 b0 0 0.0000" in lines
    assert len(lines) == 9

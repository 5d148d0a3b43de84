from pathlib import Path

import pytest

from irtile.characterise.session import Corner
from irtile.study import ratio
from irtile.study.ratio import RatioError
from irtile.tiler import timing
from irtile.tiler.timing import GRID

CASES = Path(__file__).resolve().parent / "cases" / "ratio"
LOG = CASES / "ripple.txt"
TT = Corner("tt_025C_1v80", "tt", 25.0, 1.8)

# CI to CO at the bench's 40 ps, the second slew of the grid, written as rise and fall tables that are flat in
# the slew and rise linearly with the load, so that 5 fF reads halfway between 2 fF and 8 fF
RISE = {"rca8_fb": (1.8, 2.0), "rca8_cfa": (1.5, 1.6), "rca8_fb_ci0": (1.8, 1.9)}
FALL = {"rca8_fb": (2.1, 2.2), "rca8_cfa": (1.2, 1.4), "rca8_fb_ci0": (2.0, 2.2)}


def lines():
    return LOG.read_text().splitlines()


def write_library(folder, macro, pin):
    """A Liberty of one arc from pin to CO, with the two columns either side of 5 fF set from RISE and FALL."""
    def table(pair):
        row = [pair[0] - 0.1, pair[0], pair[1], pair[1] + 0.2, pair[1] + 0.4]
        return [list(row) for _ in GRID.slews]

    arcs = {(pin, "CO"): {"sense": "positive_unate", "cell_rise": table(RISE[macro]), "cell_fall": table(FALL[macro]),
                          "rise_transition": table((0.05, 0.06)), "fall_transition": table((0.05, 0.06))}}
    text = timing.liberty(macro, TT, 1.0, {pin: 0.004}, arcs, {"CO": pin})
    (folder / f"{macro}__{TT.name}.lib").write_text(text)


@pytest.fixture
def libraries(tmp_path):
    for macro, pin in ratio.ARCS.items():
        write_library(tmp_path, macro, pin)
    return tmp_path


def test_the_bench_log_is_read():
    found = ratio.measured(LOG.read_text(), LOG)
    assert found["rca8_cfa_co_fall"] == 1.2738e-9 and len(found) == 6


@pytest.mark.parametrize("change, message", [
    (lambda text: [line for line in text if not line.startswith("rca8_cfa_co_rise")], "no rca8_cfa_co_rise"),
    (lambda text: text + ["rca8_fb_co_rise = 1.9e-09"], "a second rca8_fb_co_rise"),
    (lambda text: [line.replace("1.806000e-09", "failed") for line in text], "cannot read"),
    (lambda text: [line.replace("2.121500e-09", "-2.1e-09") for line in text], "not a delay"),
])
def test_a_missing_repeated_or_garbled_measurement_fails(change, message):
    with pytest.raises(RatioError, match=message):
        ratio.measured("\n".join(change(lines())), LOG)


def test_each_ratio_is_the_liberty_over_the_bench(libraries):
    found = ratio.ratios(ratio.measured(LOG.read_text(), LOG), libraries, TT.name)
    assert found["rca8_fb_co_rise_ratio"] == pytest.approx(1.9 / 1.916)
    assert found["rca8_fb_co_fall_ratio"] == pytest.approx(2.15 / 2.1215)
    assert found["rca8_cfa_co_rise_ratio"] == pytest.approx(1.55 / 1.5406)
    assert found["rca8_cfa_co_fall_ratio"] == pytest.approx(1.3 / 1.2738)
    assert found["rca8_fb_ci0_co_rise_ratio"] == pytest.approx(1.85 / 1.806)
    assert found["rca8_fb_ci0_co_fall_ratio"] == pytest.approx(2.1 / 2.1081)


def test_a_liberty_without_the_arc_fails(libraries):
    write_library(libraries, "rca8_fb_ci0", "CI")
    with pytest.raises(RatioError, match="no arc from B\\[0\\] to CO"):
        ratio.ratios(ratio.measured(LOG.read_text(), LOG), libraries, TT.name)


def test_the_command_prints_each_ratio(libraries, capsys):
    assert ratio.main(["--log", str(LOG), "--corner", TT.name, "--lib", str(libraries)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(printed) == 6 and float(printed["rca8_cfa_co_fall_ratio"]) == pytest.approx(1.3 / 1.2738, abs=1e-4)


def test_the_command_without_its_log_or_corner_fails(libraries, tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert ratio.main(["--lib", str(libraries)]) == 1
    assert ratio.main(["--log", str(tmp_path / "run.log"), "--corner", TT.name, "--lib", str(libraries)]) == 1
    assert ratio.main(["--log", str(LOG), "--corner", "nokit_corner", "--lib", str(libraries)]) == 1
    assert "missing" in capsys.readouterr().err

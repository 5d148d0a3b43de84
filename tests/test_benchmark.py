import re
import shutil
from pathlib import Path

import pytest

from irtile.cells import CELLS
from irtile.characterise import benchmark, session

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def quick(monkeypatch):
    """A session that returns at once and counts its runs."""
    runs = []

    def run(jobs, folder):
        runs.append(len(jobs))
        return [{} for _ in jobs]

    monkeypatch.setattr(session, "run", run)
    return runs


@pytest.mark.parametrize("count, lines", [(9, [9]), (10, [10]), (11, [10, 11]), (20, [10, 20]), (21, [10, 20, 21])])
def test_apart_runs_print_every_tenth_run_and_the_last(tmp_path, capsys, quick, count, lines):
    benchmark.apart(list(range(count)), tmp_path)
    printed = capsys.readouterr().out.splitlines()
    assert [int(re.fullmatch(rf"one session a run, (\d+) of {count} runs: \d+ s", line)[1]) for line in printed] == lines
    assert quick == [1] * count


def test_command_prints_its_progress_before_the_ratio(tmp_path, capsys, quick):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(ROOT / "cells" / "inv_2.spice", extracted)
    code = benchmark.main(["inv_2", "--extracted", str(extracted), "--out", str(tmp_path / "bench")])
    printed = capsys.readouterr().out.splitlines()
    assert code == 0
    assert printed[0] == "inv_2 at tt_025C_1v80: 98 transients and 2 operating points"
    assert re.fullmatch(r"one session: \d+\.\d s", printed[1])
    assert [line.split(":")[0] for line in printed[2:]] == [
        *(f"one session a run, {done} of 100 runs" for done in range(10, 101, 10)), "one session a run", "ratio"]
    assert quick == [100] + [1] * 100


def test_command_names_an_unknown_cell_and_the_drawn_ones(tmp_path, capsys):
    code = benchmark.main(["nand2_1", "--extracted", str(tmp_path), "--out", str(tmp_path / "bench")])
    output = capsys.readouterr()
    assert (code, output.out) == (1, "")
    assert output.err == f"bench-char: unknown cell nand2_1: irtile draws {', '.join(CELLS)}\n"

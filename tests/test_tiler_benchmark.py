import json
import re
import sys

import pytest

from irtile.tiler import benchmark
from irtile.tiler.benchmark import BenchmarkError


def record(bits, seconds, start, peak, width=10.0, height=3.33, cells=4):
    return {"bits": bits, "seconds": seconds, "start_kib": start, "peak_kib": peak, "width": width, "height": height,
            "cells": cells}


class Clock:
    def __init__(self):
        self.now = 100.0

    def read(self):
        return self.now


@pytest.mark.parametrize("durations", [(1.0, 2.0, 5.0), (5.0, 2.0, 1.0), (2.0, 5.0, 1.0), (1.0, 5.0, 2.0)])
def test_median_time_takes_the_middle_build_in_any_order(monkeypatch, durations):
    clock = Clock()
    monkeypatch.setattr(benchmark.time, "perf_counter", clock.read)
    waits = iter(durations)

    def work():
        clock.now += next(waits)

    assert benchmark.median_time(work, len(durations)) == pytest.approx(2.0)
    assert next(waits, None) is None


def test_ratios_take_the_larger_size_over_the_smaller():
    small = record(8, 0.5, 50_000, 52_000)
    large = record(32, 2.5, 50_000, 60_000)
    assert benchmark.ratios(small, large) == pytest.approx((4.0, 5.0, 5.0, 60_000 / 52_000))
    assert benchmark.ratios(large, small) == pytest.approx((0.25, 0.2, 0.2, 52_000 / 60_000))


def test_comparisons_pair_each_size_with_the_next():
    records = [record(8, 0.5, 50_000, 51_000), record(32, 1.5, 50_000, 54_000), record(128, 7.5, 50_000, 66_000)]
    assert benchmark.comparisons(records) == [
        "8 to 32 bits, 4.0 times the bits: 3.00 times the time, 4.00 times the growth and 1.06 times the peak",
        "32 to 128 bits, 4.0 times the bits: 5.00 times the time, 4.00 times the growth and 1.22 times the peak"]


def test_a_size_that_grew_nothing_gives_no_memory_ratio():
    with pytest.raises(BenchmarkError, match="8-bit build grew the resident set by nothing"):
        benchmark.comparisons([record(8, 0.5, 50_000, 50_000), record(32, 1.5, 50_000, 54_000)])


def test_table_gives_one_row_a_size():
    records = [record(8, 0.30612, 50_000, 52_224, 63.36, 3.33, 12),
               record(32, 1.2319, 51_000, 56_320, 251.52, 3.33, 44)]
    assert benchmark.table(records) == [
        "| bits | width (um) | height (um) | cells | time (s) | peak (MiB) | growth (MiB) |",
        "|---|---|---|---|---|---|---|",
        "| 8 | 63.36 | 3.33 | 12 | 0.306 | 51.0 | 2.2 |",
        "| 32 | 251.52 | 3.33 | 44 | 1.232 | 55.0 | 5.2 |"]


def test_parsed_reads_the_line_of_figures():
    figures = record(8, 0.3, 50_000, 52_000)
    assert benchmark.parsed(json.dumps(figures) + "\n", 8) == figures


@pytest.mark.parametrize("text, message", [
    ("", "printed '', not one line of figures"),
    ("time 0.3 s, peak 51 MiB", "not one line of figures"),
    (json.dumps(record(8, 0.3, 50_000, 52_000)) * 2, "not one line of figures"),
    (json.dumps(record(8, 0.3, 50_000, 52_000)) + "\nwarning\n", "not one line of figures"),
    (json.dumps([8, 0.3, 50_000, 52_000]), "not the fields"),
    (json.dumps({key: value for key, value in record(8, 0.3, 50_000, 52_000).items() if key != "cells"}),
     "not the fields"),
    (json.dumps(record(8, 0.0, 50_000, 52_000)), "seconds = 0.0, not a positive number"),
    (json.dumps(record(8, "0.3", 50_000, 52_000)), "seconds = '0.3', not a positive number"),
    (json.dumps(record(8, 0.3, 50_000, 52_000, cells=True)), "cells = True, not a positive number"),
    (json.dumps(record(8, 0.3, 50_000, None)), "peak_kib = None, not a positive number"),
    (json.dumps(record(32, 0.3, 50_000, 52_000)), "gave figures for 32 bits"),
    (json.dumps(record(8, 0.3, 52_000, 50_000)), "peak of 50000 KiB, below its 52000 KiB"),
])
def test_parsed_refuses_a_garbled_line(text, message):
    with pytest.raises(BenchmarkError, match=f"the 8-bit child .*{re.escape(message)}"):
        benchmark.parsed(text, 8)


def child(monkeypatch, script):
    monkeypatch.setattr(benchmark, "command", lambda bits, folder: [sys.executable, "-c", script])


def run(tmp_path, capsys, sizes):
    code = benchmark.main(["--sizes", *map(str, sizes), "--out", str(tmp_path / "bench")])
    output = capsys.readouterr()
    return code, output.out, output.err


def test_a_child_that_fails_stops_the_benchmark(tmp_path, capsys, monkeypatch):
    child(monkeypatch, "import sys; print('half a line'); sys.exit('kit not found')")
    assert run(tmp_path, capsys, [8, 32]) == (1, "", "bench-tiler: the 8-bit child exited with 1: kit not found\n")


def test_a_child_that_prints_a_garbled_line_stops_the_benchmark(tmp_path, capsys, monkeypatch):
    child(monkeypatch, "print('time 0.3 s, peak 51 MiB')")
    assert run(tmp_path, capsys, [8]) == (
        1, "", "bench-tiler: the 8-bit child printed 'time 0.3 s, peak 51 MiB', not one line of figures\n")


def test_a_child_that_writes_no_views_stops_the_benchmark(tmp_path, capsys, monkeypatch):
    child(monkeypatch, f"print({json.dumps(json.dumps(record(8, 0.3, 50_000, 52_000)))})")
    code, out, err = run(tmp_path, capsys, [8])
    assert (code, out) == (1, "")
    assert err == (f"bench-tiler: the 8-bit child wrote no rca8_fb.gds, rca8_fb.lef, rca8_fb.v, rca8_fb.spice "
                   f"in {tmp_path / 'bench' / 'rca8_fb'}\n")


def test_a_child_refusing_its_bit_count_stops_the_benchmark(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, [0])
    assert (code, out) == (1, "")
    assert err.startswith("bench-tiler: the 0-bit child exited with 1: ")
    assert err.endswith("bit count 0 is not a whole number of 1 or more\n")


def test_a_small_macro_goes_through_its_child(tmp_path, capsys):
    # The test process holds 256 MiB while the child runs, so that a peak carried over from it would show.
    held = b"\1" * (256 << 20)
    code, out, err = run(tmp_path, capsys, [2])
    assert (code, err, len(held)) == (0, "", 256 << 20)
    lines = out.splitlines()
    assert lines[0].startswith("fa_fb_1 macros of the stack form with the carry-in as a pin, at 2 bits")
    assert f"the median of {benchmark.REPEATS} builds" in lines[1]
    cells = lines[-1].split(" | ")
    assert cells[:4] == ["| 2", "16.32", "3.33", "4"]
    seconds, peak, growth = (float(cell.strip(" |")) for cell in cells[4:])
    assert seconds > 0 and 0 < growth < peak < 256
    assert sorted(path.name for path in (tmp_path / "bench" / "rca2_fb").iterdir()) == [
        "blackbox", "rca2_fb.gds", "rca2_fb.lef", "rca2_fb.spice", "rca2_fb.v"]

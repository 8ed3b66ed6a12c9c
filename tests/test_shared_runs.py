"""Runs shared between the benches of one sign-off pass: a deck run once, its output taken by the others."""

import os
import stat
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core_runs  # noqa: E402
from core_runs import BenchError, Setting  # noqa: E402

# A stand-in for ngspice on PATH: it counts its runs in a file, writes the deck's wrdata file and prints
# a line, or fails where the deck says so
SIMULATOR = """#!/usr/bin/env python3
import re, sys, time
deck = open(sys.argv[-1]).read()
with open({count!r}, "a") as count:
    count.write(sys.argv[-1] + "\\n")
time.sleep(0.2)
if "fail here" in deck:
    print("Error: a planted failure")
    sys.exit(1)
value = re.search(r"(?m)^\\* value (\\S+)", deck).group(1)
for name in re.findall(r"(?m)^wrdata (\\S+)", deck):
    open(name, "w").write("time v(x)\\n0 " + value + "\\n1e-9 2\\n")
print("ran " + value)
"""


@pytest.fixture
def signoff_pass(tmp_path, monkeypatch):
    """Two bench folders of one pass, each with the same header and netlist, and the stand-in simulator."""
    tools = tmp_path / "tools"
    tools.mkdir()
    count = tmp_path / "runs.txt"
    simulator = tools / "ngspice"
    simulator.write_text(SIMULATOR.format(count=str(count)))
    simulator.chmod(simulator.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folders = []
    for bench in ("loop", "freqstep"):
        folder = tmp_path / "pll" / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(".temp 27\n")
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n.subckt cell a b\nr1 a b 1k\n.ends\n")
        folders.append(folder)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    def setting(index):
        monkeypatch.setenv("SIGNOFF_DIR", str(folders[index]))
        monkeypatch.setenv("SIGNOFF_HEADER", str(folders[index] / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(folders[index] / "cells.spice"))
        return Setting("tt", [], None)

    return setting, folders, count


def deck(setting, value="1", extra="", name="probe"):
    return "\n".join([f"{name} in {setting.folder.parent.name}", *setting.includes()[:2], f"* value {value}", extra,
                      ".control", f"wrdata {name}.txt v(x)", ".endc", ".end", ""])


def runs(count):
    return count.read_text().split() if count.exists() else []


def test_second_bench_takes_the_first_run(signoff_pass):
    setting, folders, count = signoff_pass
    first, second = setting(0), setting(1)
    _, first_cpu = first.simulate("probe", deck(first))
    waves, second_cpu = second.simulate("probe", deck(second))
    assert len(runs(count)) == 1
    assert second_cpu == 0.0 and second.cpu_s == 0.0
    assert waves == folders[1] / "probe.txt"
    assert waves.read_text() == (folders[0] / "probe.txt").read_text()
    assert "ran 1" in (folders[1] / "probe.log").read_text()


def test_run_of_another_name_takes_the_same_deck(signoff_pass):
    setting, folders, count = signoff_pass
    first, second = setting(0), setting(1)
    first.simulate("search_b6", deck(first, name="search_b6"))
    waves, used = second.simulate("vcm_b66", deck(second, name="vcm_b66"))
    assert len(runs(count)) == 1 and used == 0.0
    assert waves == folders[1] / "vcm_b66.txt"
    assert waves.read_text() == (folders[0] / "search_b6.txt").read_text()


def test_later_run_in_the_first_folder_leaves_the_kept_files(signoff_pass):
    setting, folders, count = signoff_pass
    first, second = setting(0), setting(1)
    first.simulate("probe", deck(first))
    first.simulate("probe", deck(first, value="7"))
    assert "0 7" in (folders[0] / "probe.txt").read_text()
    second.simulate("probe", deck(second))
    assert len(runs(count)) == 2
    assert "0 1" in (folders[1] / "probe.txt").read_text()
    assert "ran 1" in (folders[1] / "probe.log").read_text()


def test_other_text_or_included_file_runs_again(signoff_pass):
    setting, folders, count = signoff_pass
    first, second = setting(0), setting(1)
    first.simulate("probe", deck(first))
    second.simulate("probe", deck(second, value="2"))
    assert len(runs(count)) == 2
    (folders[1] / "header.spice").write_text(".temp 125\n")
    second.simulate("probe", deck(second))
    assert len(runs(count)) == 3
    (folders[1] / "cells.spice").write_text("* The cells of bench freqstep\n.subckt cell a b\nr1 a b 2k\n.ends\n")
    second.simulate("probe", deck(second))
    assert len(runs(count)) == 4


def test_failed_run_fails_the_other_bench_without_running(signoff_pass):
    setting, folders, count = signoff_pass
    first, second = setting(0), setting(1)
    with pytest.raises(BenchError) as original:
        first.simulate("probe", deck(first, extra="* fail here"))
    with pytest.raises(BenchError) as taken:
        second.simulate("probe", deck(second, extra="* fail here"))
    assert len(runs(count)) == 1
    assert str(taken.value) == str(original.value) and "planted failure" in str(taken.value)
    assert second.cpu_s == 0.0
    # the same bench with another deck still runs
    second.simulate("probe", deck(second))
    assert len(runs(count)) == 2


def test_benches_at_once_run_the_deck_once(signoff_pass):
    setting, folders, count = signoff_pass
    settings = [setting(0), setting(1)]
    results = []
    threads = [threading.Thread(target=lambda s=s: results.append(s.simulate("probe", deck(s))[1]))
               for s in settings]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(runs(count)) == 1
    assert sorted(results)[0] == 0.0


def test_no_sharing_outside_a_pass(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert core_runs.shared_runs(tmp_path / "spec" / "loop" / "tt") is None
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_runs.shared_runs(tmp_path / "elsewhere" / "loop" / "tt") is None
    assert core_runs.shared_runs(tmp_path / "pll" / "spec" / "loop" / "tt") == tmp_path / "pll" / "shared_runs"
    assert core_runs.shared_runs(tmp_path / "pll" / "spec" / "spur" / "tt_sample_3" / "nominal") == \
        tmp_path / "pll" / "shared_runs"
    assert core_runs.shared_runs(tmp_path / "pll" / "spec" / "loop") is None


def test_deck_writing_outside_its_folder_is_not_shared(tmp_path):
    assert core_runs.deck_key(tmp_path, "title\nwrdata /tmp/elsewhere.txt v(x)\n", "probe") is None
    assert core_runs.deck_key(tmp_path, "title\nwrdata here.txt v(x)\n", "probe") is not None

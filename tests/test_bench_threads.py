"""Benches that run several decks of one Setting at once: each run made once, each thread's own
operating-point method, and the running vn that later free runs start from."""

import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import core_runs  # noqa: E402
import model_bench  # noqa: E402
from core_runs import Setting  # noqa: E402


def asked_from_threads(ask, keys, threads=8):
    """Call ask(key) for every key from each of several threads at once, and return their answers."""
    answers = [None] * threads

    def run(index):
        answers[index] = [ask(key) for key in keys]

    workers = [threading.Thread(target=run, args=(index,)) for index in range(threads)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    return answers


def test_band_cache_runs_each_band_once(monkeypatch):
    calls = []

    def frequency(setting, name, band, vctrl, without=(), hold=None):
        calls.append(band)
        time.sleep(0.05)
        return 1e6 * band

    monkeypatch.setattr(model_bench, "frequency", frequency)
    ask = model_bench.band_cache(object(), 0.9)
    answers = asked_from_threads(ask, [66, 34, 50, 66])
    assert sorted(calls) == [34, 50, 66]
    assert all(answer == [66e6, 34e6, 50e6, 66e6] for answer in answers)


def test_pump_cache_runs_each_code_and_level_once(monkeypatch):
    calls = []

    def pump_currents(setting, vctrl, code):
        calls.append((vctrl, code))
        time.sleep(0.05)
        return code * 1e-6, code * 1.01e-6

    monkeypatch.setattr(model_bench, "pump_currents", pump_currents)
    pump = model_bench.pump_cache(object())
    answers = asked_from_threads(lambda key: pump(*key), [(0.9, 32), (0.90001, 32), (0.95, 32), (0.9, 31)])
    assert sorted(calls) == [(0.9, 31), (0.9, 32), (0.95, 32)]
    assert all(answer[0] == answer[1] for answer in answers)


def test_each_thread_keeps_its_operating_point_method(tmp_path):
    setting = Setting("tt", [], tmp_path / "bench")
    assert setting.op_method == "defaults"
    setting.op_method = "source stepping"
    seen = {}

    def own():
        setting.op_method = "detector left free"
        time.sleep(0.05)
        seen["own"] = setting.op_method

    def other():
        time.sleep(0.02)
        seen["other before"] = setting.op_method
        setting.op_method = "ring and detector left free"
        time.sleep(0.06)
        seen["other"] = setting.op_method

    workers = [threading.Thread(target=own), threading.Thread(target=other)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    assert seen == {"own": "detector left free", "other before": "detector left free",
                    "other": "ring and detector left free"}
    # this thread set its own before, and keeps it; a Setting that forgets starts again from the defaults
    assert setting.op_method == "source stepping"
    setting.forget()
    assert setting.op_method == "defaults"


def test_kvco_count_side_by_side_keeps_the_high_runs_vn(tmp_path, monkeypatch):
    setting = Setting("tt", [], tmp_path / "bench")

    def frequency(setting, name, band, vctrl, without=(), hold=None, keep_vn=True):
        # the high run ends first, so the low one would overwrite its vn if it kept its own
        time.sleep(0.1 if hold == "low" else 0.01)
        if keep_vn:
            setting.running_vn[band] = {"low": 0.80, "high": 0.85}[hold]
        return {"low": 740e6, "high": 850e6}[hold]

    monkeypatch.setattr(core_runs, "frequency", frequency)
    together = core_runs.counted_code(setting, 42, 16, together=True)
    kept = setting.running_vn[42]
    setting.running_vn.clear()
    alone = core_runs.counted_code(setting, 42, 16)
    assert together == alone
    assert kept == setting.running_vn[42] == 0.85


def test_a_core_file_is_written_only_when_it_changes(tmp_path):
    path = tmp_path / "core.spice"
    core_runs.write_if_changed(path, "first\n")
    before = path.stat().st_mtime_ns
    time.sleep(0.01)
    core_runs.write_if_changed(path, "first\n")
    assert path.stat().st_mtime_ns == before
    core_runs.write_if_changed(path, "second\n")
    assert path.read_text() == "second\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["core.spice"]


def test_next_trials_follow_the_logic_search():
    assert model_bench.next_trials(0b1000010) == [0b1100010, 0b0100010]
    assert model_bench.next_trials(0b0100010) == [0b0110010, 0b0010010]
    assert model_bench.next_trials(0b0101110) == []


def test_search_ahead_keeps_the_search_and_runs_each_band_once(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    from pll import model

    calls = []

    def frequency(setting, name, band, vctrl, without=(), hold=None):
        calls.append(band)
        time.sleep(0.02)
        return 500e6 + 6e6 * band

    monkeypatch.setattr(model_bench, "frequency", frequency)
    alone = model.band_search(model_bench.band_cache(object(), 0.9), 800e6)
    asked = list(calls)
    calls.clear()
    pool = ThreadPoolExecutor(8)
    ahead = model.band_search(model_bench.band_cache(object(), 0.9, pool), 800e6)
    pool.shutdown()
    assert ahead == alone
    assert set(asked) <= set(calls)
    assert len(calls) == len(set(calls))

import importlib.util
import math

import numpy as np
import pytest

from tatrom import timing
from tatrom.image import ROOT, load_hex
from tatrom.measure import MeasureError

spec = importlib.util.spec_from_file_location("pattern", ROOT / "scripts" / "pattern.py")
pattern = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pattern)

SUPPLY = 1.8
META = {"vdd_dc": SUPPLY, "sae_count": 2, "reads": 2, "ft": 0, "pd_start": 0, "shift": 0.0}


def ramp(time, at, width=0.2):
    return SUPPLY * np.clip((time - at) / width + 0.5, 0, 1)


def two_reads(access=(12.9, 13.4, 13.1, 12.7), stuck_bit=None, falling=False):
    """A read of 0x0 and then of 0xF, each DOUT bit rising access ns after rise 0 of the second."""
    time = np.arange(0, timing.stop_time(2) + 0.001, 0.01)
    phase = np.mod(time, timing.CLOCK_NS)
    waves = {"v(clk)": SUPPLY * np.clip(np.where(phase < 2.5, phase / 0.2, (2.7 - phase) / 0.2), 0, 1)}
    start = timing.read_start(1)
    for b in range(4):
        dout = ramp(time, start + access[b])
        if falling:
            dout = SUPPLY - dout
        if stuck_bit == b:
            dout = np.zeros_like(time)
        waves[f"v(dout{b})"] = dout
    return time * 1e-9, waves


def order_zero_then_ones():
    words = load_hex(ROOT / "data" / "image.hex")
    return words, [words.index(0x0), words.index(0xF)]


def test_every_word_follows_its_complement_in_runs_of_sixteen():
    words = load_hex(ROOT / "data" / "image.hex")
    runs = pattern.plan_runs(words)
    assert all(len(run) <= 16 for run in runs)
    assert len(runs) == 7
    judged = pattern.judged_reads(words, runs)
    assert sorted(judged) == list(range(64))
    for address, (number, position) in judged.items():
        run = runs[number - 1]
        before = words[run[position - 1]] if position else 0x0
        assert before ^ words[address] == 0xF


def test_without_a_complement_the_widest_contrast_is_used():
    words = [0xF, 0x5, 0xF, 0x5] + [0xF] * 4
    runs = pattern.plan_runs(words, length=4)
    judged = pattern.judged_reads(words, runs)
    assert sorted(judged) == list(range(8))
    for address, (number, position) in judged.items():
        run = runs[number - 1]
        before = words[run[position - 1]] if position else 0x0
        assert pattern.ones(before ^ words[address]) == pattern.best_contrast(words, words[address])
    assert pattern.best_contrast(words, 0x5) == 2


def test_a_subset_plans_only_its_words():
    words = load_hex(ROOT / "data" / "image.hex")
    runs = pattern.plan_runs(words, [0, 1, 7, 15])
    assert runs == [[0, 15, 7, 1, 7]]


def test_known_access_and_word():
    words, order = order_zero_then_ones()
    time, waves = two_reads()
    results = pattern.read_results(time, waves, META, words, order)
    assert [r["got"] for r in results] == [0x0, 0xF]
    assert [r["bad_bits"] for r in results] == [0, 0]
    assert math.isnan(results[0]["access_ns"])
    assert results[1]["access_ns"] == pytest.approx(13.4, abs=0.02)
    assert results[1]["changed_bits"] == 4


def test_a_stuck_bit_and_a_wrong_edge_are_errors():
    words, order = order_zero_then_ones()
    time, waves = two_reads(stuck_bit=2)
    results = pattern.read_results(time, waves, META, words, order)
    assert results[1]["got"] == 0xB
    assert results[1]["bad_bits"] == 1
    assert results[1]["access_ns"] == pytest.approx(13.4, abs=0.02)
    time, waves = two_reads(falling=True)
    results = pattern.read_results(time, waves, META, words, order)
    assert results[0]["bad_bits"] == 4
    assert results[1]["bad_bits"] == 4


def test_the_benchs_own_figures_must_agree():
    words, order = order_zero_then_ones()
    time, waves = two_reads()
    results = pattern.read_results(time, waves, META, words, order)
    assert pattern.consistent(results, {"bit_errors": 0, "access_ns": 13.4}) == []
    assert pattern.consistent(results, {"bit_errors": 1, "access_ns": 13.4})
    assert pattern.consistent(results, {"bit_errors": 0, "access_ns": 6.7})
    assert pattern.consistent(results, {})


def test_a_read_count_that_differs_from_the_order_fails():
    words, order = order_zero_then_ones()
    time, waves = two_reads()
    with pytest.raises(MeasureError):
        pattern.read_results(time, waves, dict(META, reads=3), words, order)
    del waves["v(dout1)"]
    with pytest.raises(MeasureError):
        pattern.read_results(time, waves, META, words, order)


def test_a_missing_or_garbled_run_gives_a_reason(tmp_path):
    words, order = order_zero_then_ones()
    results, reason, _ = pattern.collect(tmp_path, "tt", 1, words, order)
    assert results is None and "0 waveform files" in reason
    run = tmp_path / "spec" / "pattern_1" / "tt"
    run.mkdir(parents=True)
    (run / "read_waves.txt").write_text("time v(clk)\n0 0\n1e-9 abc\n")
    (run / "read_meta.txt").write_text("vdd_dc 1.8\nsae_count 2\nreads 2\n")
    results, reason, _ = pattern.collect(tmp_path, "tt", 1, words, order)
    assert results is None and "unreadable" in reason


def test_printed_figures():
    figures = pattern.printed_figures("read 0 ...\nbit_errors = 0\naccess_ns = 13.02\nnote = nan\n")
    assert figures["bit_errors"] == 0 and isinstance(figures["bit_errors"], int)
    assert figures["access_ns"] == pytest.approx(13.02)
    assert math.isnan(figures["note"])


def test_commit_from_loose_and_packed_refs(tmp_path):
    git = tmp_path / ".git"
    (git / "refs" / "heads").mkdir(parents=True)
    (git / "HEAD").write_text("ref: refs/heads/main\n")
    (git / "refs" / "heads" / "main").write_text("a" * 40 + "\n")
    assert pattern.commit_of(tmp_path) == "a" * 40
    (git / "refs" / "heads" / "main").unlink()
    (git / "packed-refs").write_text("# pack-refs\n" + "b" * 40 + " refs/heads/main\n")
    assert pattern.commit_of(tmp_path) == "b" * 40
    (git / "packed-refs").write_text("")
    with pytest.raises(ValueError):
        pattern.commit_of(tmp_path)


def test_sequencer_fingerprint():
    deck = "* title\n.subckt sequencer CLK Q\nX0 CLK Q inv\n.ends sequencer\n.end\n"
    same = deck.replace("* title", "* other title")
    changed = deck.replace("X0 CLK Q inv", "X0 CLK Q buf")
    assert pattern.sequencer_fingerprint(deck) == pattern.sequencer_fingerprint(same)
    assert pattern.sequencer_fingerprint(deck) != pattern.sequencer_fingerprint(changed)
    assert pattern.sequencer_fingerprint("* no sequencer\n") == "none"

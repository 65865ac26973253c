#!/usr/bin/env python3
"""Read every word of the image at transistor level and record each read in doc/pattern.rst."""

import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tatrom import read_post  # noqa: E402
from tatrom.deck_1k import expanded  # noqa: E402
from tatrom.image import BITS, GROUPS, load_hex, load_order  # noqa: E402
from tatrom.measure import MeasureError, load_waves, wave  # noqa: E402
from tatrom.stimulus import SIZES, size_path, stimulus, words_of  # noqa: E402

NS = 1e-9
RUN_LENGTH = 16
RESET_WORD = 0x0
CORNERS = ("tt", "fs")
DRAWN = ("colmux4", "conveyor", "refmirror", "latch")
STIMULUS_LINE = ".include $ROOT/build/spice/read_stimulus.spice"
# the 1-kbit macro's configuration, stimulus and record, and a run's minutes: sixteen
# reads of the 1-kbit macro cost about 1.5 times the 256-bit time points
KBIT = {"config": "signoff/tatrom_1k.toml", "stimulus": ".include $ROOT/build/spice/read_stimulus_1k.spice",
        "out": "build/pattern_1k", "record": "doc/pattern_1k.rst", "minutes": 45}
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.MULTILINE)


def ones(word):
    return bin(word).count("1")


def best_contrast(words, word):
    """Most bits in which some word of the image differs from this one."""
    return max(ones(other ^ word) for other in set(words))


def plan_runs(words, targets=None, length=RUN_LENGTH):
    """Reads in runs of at most length, each target read once after a word that differs
    from it in as many bits as the image allows.

    Each run starts from reset, where DOUT is 0. A primer read is put ahead of a target
    that no pending target can precede, taken from the least-read address that holds
    the contrasting word.
    """
    pending = list(range(len(words))) if targets is None else list(targets)
    best = {a: best_contrast(words, words[a]) for a in pending}
    reads = {a: 0 for a in range(len(words))}
    runs = []
    while pending:
        run = []
        previous = RESET_WORD

        def take(address):
            nonlocal previous
            if address in pending and ones(words[address] ^ previous) == best[address]:
                pending.remove(address)
            run.append(address)
            reads[address] += 1
            previous = words[address]

        while pending and len(run) < length:
            direct = [a for a in pending if ones(words[a] ^ previous) == best[a]]
            if direct:
                take(min(direct, key=lambda a: (reads[a], a)))
                continue
            if len(run) + 2 > length:
                break
            # the target whose word most pending addresses share, so chains stay long
            target = max(pending, key=lambda a: (sum(words[b] == words[a] for b in pending), -a))
            primers = [a for a in range(len(words)) if ones(words[a] ^ words[target]) == best[target]]
            take(min(primers, key=lambda a: (reads[a], a)))
            take(target)
        if not run:
            raise ValueError(f"no read can be planned for {pending}")
        runs.append(run)
    return runs


def judged_reads(words, runs):
    """For each address, the run and position of the read that follows its best contrast."""
    judged = {}
    for number, run in enumerate(runs, 1):
        previous = RESET_WORD
        for position, address in enumerate(run):
            if address not in judged and ones(words[address] ^ previous) == best_contrast(words, words[address]):
                judged[address] = (number, position)
            previous = words[address]
    return judged


def read_results(time_s, waves, meta, words, order):
    """Each read's word, wrong bits and access, judged as the read testbench judges them."""
    supply = meta["vdd_dc"]
    sae_count = meta["sae_count"]
    if int(meta["reads"]) != len(order):
        raise MeasureError(f"the run made {int(meta['reads'])} reads, the order lists {len(order)}")
    clock = wave(waves, "v(clk)")
    dout = [wave(waves, f"v(dout{b})") for b in range(BITS)]
    results = []
    previous = RESET_WORD
    for i, address in enumerate(order):
        expected = words[address]
        word = read_post.judge_word(time_s, clock, dout, supply, i, len(order), sae_count, expected, previous,
                                    shift=read_post.shift_ns(meta), flow_through=bool(meta.get("ft", 0)))
        access = word["access"]
        results.append({"address": address, "expected": expected, "got": word["got"],
                        "bad_bits": word["bad"], "invalid_bits": word["invalid"],
                        "changed_bits": ones(expected ^ previous),
                        "access_ns": max(access) if access else math.nan})
        previous = expected
    return results


def consistent(results, figures):
    """The read testbench's own figures agree with the per-read ones."""
    errors = sum(r["bad_bits"] for r in results)
    access = [r["access_ns"] for r in results if not math.isnan(r["access_ns"])]
    problems = []
    if figures.get("bit_errors") != errors:
        problems.append(f"bit_errors {figures.get('bit_errors')} printed, {errors} counted")
    printed = figures.get("access_ns", math.nan)
    if access and not (isinstance(printed, float) and abs(printed - max(access)) < 1e-3):
        problems.append(f"access_ns {printed} printed, {max(access):.4f} found")
    return problems


def printed_figures(text):
    figures = {}
    for name, value in FIGURE_LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            figures[name] = value
            continue
        figures[name] = int(number) if name == "bit_errors" and number.is_integer() else number
    return figures


def netlist_source(cells_text):
    """Which drawn blocks a run took from their extractions."""
    extracted = [cell for cell in DRAWN if f"* {cell}, extracted by Magic" in cells_text]
    if len(extracted) == len(DRAWN):
        return "extracted sense path"
    if not extracted:
        return "schematic"
    return "extracted " + ", ".join(extracted)


def sequencer_fingerprint(deck):
    """A short hash of the sequencer subcircuit that a run simulated."""
    found = re.search(r"^\.subckt sequencer(_1k)? .*?^\.ends", deck, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        return "none"
    return hashlib.sha1(found.group(0).encode()).hexdigest()[:8]


def commit_of(root):
    """HEAD's commit, read from the repository's files."""
    git = Path(root) / ".git"
    head = (git / "HEAD").read_text().strip()
    if not head.startswith("ref: "):
        return head
    ref = head.removeprefix("ref: ")
    loose = git / ref
    if loose.exists():
        return loose.read_text().strip()
    packed = git / "packed-refs"
    if packed.exists():
        for line in packed.read_text().splitlines():
            parts = line.split()
            if len(parts) == 2 and parts[1] == ref:
                return parts[0]
    raise ValueError(f"{ref} not found under {git}")


def write_inputs(folder, runs, read_deck, size="256", place="build/pattern"):
    kbit = size != "256"
    line = KBIT["stimulus"] if kbit else STIMULUS_LINE
    source = "benches/read_1k.sp" if kbit else "benches/read.sp"
    if read_deck.count(line) != 1:
        raise SystemExit(f"{source} has no single line {line!r}")
    title, body = read_deck.split("\n", 1)
    config = ["# generated by scripts/pattern.py (make pattern); rewritten on every run",
              f'include = "{KBIT["config"] if kbit else "signoff/tatrom.toml"}"', ""]
    post = f"python3 -m tatrom.read_post{' --size ' + size if kbit else ''}"
    for number, run in enumerate(runs, 1):
        name = f"pattern_{number}"
        (folder / f"order_{number}.txt").write_text(
            f"# {name}, generated by scripts/pattern.py\n" + "".join(f"{a}\n" for a in run))
        (folder / f"stimulus_{number}.spice").write_text(stimulus(run, size=size))
        deck = body.replace(line, f".include $ROOT/{place}/stimulus_{number}.spice")
        (folder / f"{name}.sp").write_text(
            f"* tatrom pattern run {number}: {len(run)} words of the image under supply ripple\n"
            f"* generated by scripts/pattern.py from {source}\n{deck}")
        config += ["[[bench]]", f'name = "{name}"', f'deck = "{place}/{name}.sp"',
                   f'post = "{post} --order {place}/order_{number}.txt"',
                   f"minutes = {KBIT['minutes'] if kbit else 20}", "",
                   "[[spec]]", f'name = "{name}_errors"', f'figure = "{name}.bit_errors"', "max = 0",
                   f'about = "Pattern run {number}: wrong or invalid bits"', "",
                   "[[spec]]", f'name = "{name}_access"', f'figure = "{name}.access_ns"', "max = 15",
                   'unit = "ns"', f'about = "Pattern run {number}: access time"', ""]
    (folder / "pattern.toml").write_text("\n".join(config))


def command_of(corner, number, out):
    return ["signoff", "sim", f"{out}/pattern.toml", f"pattern_{number}", "--corner", corner,
            "-j", "1", "--out", f"{out}/{corner}_{number}"]


def collect(folder, corner, number, words, order):
    """The reads of one run, or the reason that it has none."""
    points = sorted((folder / "spec" / f"pattern_{number}").glob(f"{corner}*/read_waves.txt"))
    if len(points) != 1:
        return None, f"{len(points)} waveform files in {folder}", {}
    run = points[0].parent
    try:
        time_s, waves = load_waves(run / "read_waves.txt")
        meta = read_post.load_meta(run / "read_meta.txt")
        results = read_results(time_s, waves, meta, words, order)
        post = run / "post.log"
        figures = printed_figures(post.read_text()) if post.exists() else {}
    except (OSError, MeasureError, ValueError) as error:
        return None, str(error), {}
    problems = consistent(results, figures)
    if problems:
        return None, "; ".join(problems), figures
    cells = run / "cells.spice"
    source = netlist_source(cells.read_text()) if cells.exists() else "unknown netlist"
    for read in results:
        read["netlist"] = source
    deck = run / "run.sp"
    figures = dict(figures, sequencer=sequencer_fingerprint(deck.read_text()) if deck.exists() else "none")
    return results, None, figures


def run_all(jobs, corners, runs, out):
    queue = [(corner, number) for corner in corners for number in range(1, len(runs) + 1)]
    running = {}
    status = {}
    total = len(queue)
    while queue or running:
        while queue and len(running) < jobs:
            corner, number = queue.pop(0)
            command = command_of(corner, number, out)
            log = open(ROOT / out / f"{corner}_{number}.log", "w")
            print(f"make pattern: start {corner} run {number} ({len(runs[number - 1])} reads): "
                  f"{' '.join(command)}", flush=True)
            process = subprocess.Popen(["nice", "-n", "5"] + command, cwd=ROOT, stdout=log,
                                       stderr=subprocess.STDOUT)
            running[(corner, number)] = (process, log, time.time())
        time.sleep(2)
        for key, (process, log, started) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[key]
            status[key] = process.returncode
            print(f"make pattern: {key[0]} run {key[1]} ended with status {process.returncode} after "
                  f"{(time.time() - started) / 60:.1f} minutes ({len(status)} of {total} done)", flush=True)
    return status


def corner_text(name):
    limits = tomllib.loads((ROOT / "signoff" / "tatrom.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            centre = corner["vdd"] + corner.get("params", {}).get("ripple_dc", 0.0)
            return f"{name} ({corner['vdd']:g} V, {corner['temp']:g} C, ripple centred on {centre:.2f} V)"
    raise SystemExit(f"no corner {name} in signoff/tatrom.limits.toml")


def number(value, digits=2):
    return "n/a" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.{digits}f}"


def record(path, words, runs, judged, outcome, commands, stamp, image="data/image.hex"):
    corners = list(outcome)
    reads = sum(len(r) for r in runs)
    sources = sorted({r["netlist"] for c in corners for results, _, _ in outcome[c].values() if results
                      for r in results})
    if sources == ["extracted sense path"]:
        netlists = ("colmux4, conveyor, refmirror and latch were simulated from their extracted layouts "
                    "and the other blocks from their schematics.")
    else:
        netlists = f"The runs used these netlists: {', '.join(sources) or 'none'}."
    lines = ["Pattern read", "============", "",
             "Generated by ``scripts/pattern.py`` (``make pattern``) from the runs named below. Do not edit.",
             "",
             f"Every word of ``{image}`` was read at transistor level by the read testbench, "
             f"under its supply ripple and with sense enable at 10 ns (SAE_DLY = 2), at "
             f"{' and '.join(corner_text(c) for c in corners)}. {netlists} The {reads} reads of each corner were split into "
             f"{len(runs)} run{'s' if len(runs) > 1 else ''} of at most {RUN_LENGTH}, each starting from "
             f"reset. Every word is "
             f"judged on a read that follows a word differing from it in every bit, because a "
             f"primer read of the complement was put ahead of it where no other word could be. "
             f"DOUT is cleared by reset, so the first read of a run counts as following 0x0. Bit "
             f"errors count on every read, primers included, and access is measured on the bits "
             f"that change.", "",
             f"{stamp}. Each run was started as ``{commands[0]}``, with the corner and run number "
             f"changed.", ""]

    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Reads", "     - Runs failed", "     - Bit errors",
              "     - Worst access (ns)", "     - At address"]
    for corner in corners:
        done = [r for results in outcome[corner].values() if results[0] for r in results[0]]
        failed = [n for n, (results, _, _) in outcome[corner].items() if results is None]
        errors = sum(r["bad_bits"] for r in done)
        timed = [r for r in done if not math.isnan(r["access_ns"])]
        worst = max(timed, key=lambda r: r["access_ns"]) if timed else None
        lines += [f"   * - {corner}", f"     - {len(done)} of {reads}", f"     - {len(failed)}",
                  f"     - {errors}", f"     - {number(worst['access_ns'] if worst else None)}",
                  f"     - {worst['address'] if worst else 'n/a'}"]
    lines.append("")

    for corner in corners:
        for n, (results, reason, _) in sorted(outcome[corner].items()):
            if results is None:
                lines += [f"Run {n} at {corner} gave no reads: {reason}.", ""]

    lines += ["The read testbench's own figures for each run (X dip and rise against VCLAMP on bits "
              "that read 1 and 0, latch output ahead of the DOUT edge, average supply current):", "",
              ".. list-table::", "   :header-rows: 1", ""]
    names = [("bit_errors", "Bit errors", 0), ("access_ns", "Access (ns)", 2), ("x_dip_mv", "X dip (mV)", 1),
             ("x_rise_mv", "X rise (mV)", 1), ("q_slack_ns", "Q ahead (ns)", 2), ("idd_ma", "Supply (mA)", 3)]
    lines += ["   * - Corner", "     - Run", "     - Reads"] + [f"     - {title}" for _, title, _ in names]
    lines.append("     - Sequencer netlist")
    for corner in corners:
        for n, (results, _, figures) in sorted(outcome[corner].items()):
            lines += [f"   * - {corner}", f"     - {n}", f"     - {len(runs[n - 1])}"]
            for name, _, digits in names:
                value = figures.get(name)
                lines.append(f"     - {value}" if isinstance(value, int) else f"     - {number(value, digits)}")
            lines.append(f"     - {figures.get('sequencer', 'none')}")
    lines.append("")
    versions = {figures.get("sequencer") for c in corners for _, _, figures in outcome[c].values()}
    if len(versions) > 1:
        lines += ["The sequencer's SPICE subcircuit was written anew by the build while these runs went "
                  "on, so the runs did not all simulate the same version of it. The last column gives a "
                  "short hash of the subcircuit that each run simulated.", ""]

    lines += ["Each word on its judged read:", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Address", "     - Row", "     - Group", "     - Word"]
    for corner in corners:
        lines += [f"     - Read at {corner}", f"     - Access at {corner} (ns)"]
    for address in sorted(judged):
        n, position = judged[address]
        lines += [f"   * - {address}", f"     - {address // GROUPS}", f"     - {address % GROUPS}",
                  f"     - 0x{words[address]:X}"]
        for corner in corners:
            results = outcome[corner].get(n, (None, None, {}))[0]
            if results is None:
                lines += ["     - not run", "     - n/a"]
                continue
            read = results[position]
            mark = "" if read["bad_bits"] == 0 else f" ({read['bad_bits']} wrong)"
            lines += [f"     - 0x{read['got']:X}{mark}", f"     - {number(read['access_ns'])}"]
    lines.append("")

    lines += ["Reads of each run, in order (primers included):", ""]
    for n, run in enumerate(runs, 1):
        lines.append(f"- run {n}: " + ", ".join(f"{a} (0x{words[a]:X})" for a in run))
    lines.append("")
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, each on one core")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--addresses", help="read only these addresses, with commas between them")
    parser.add_argument("--size", choices=SIZES, default="256")
    parser.add_argument("--out", help="build/pattern, or build/pattern_1k for the 1-kbit macro")
    parser.add_argument("--record", help="doc/pattern.rst, or doc/pattern_1k.rst for the 1-kbit macro")
    parser.add_argument("--record-only", action="store_true",
                        help="write the record from the runs already in the output folder")
    args = parser.parse_args()
    if not 1 <= args.jobs <= (os.cpu_count() or 1):
        parser.error(f"--jobs runs from 1 to the {os.cpu_count()} cores")
    corners = args.corners.split(",")
    kbit = args.size != "256"
    args.out = args.out or (KBIT["out"] if kbit else "build/pattern")
    args.record = args.record or (KBIT["record"] if kbit else "doc/pattern.rst")

    image = size_path(args.size, "image")
    words = load_hex(image, words_of(args.size))
    targets = None
    if args.addresses:
        targets = [int(a) for a in args.addresses.split(",")]
        if any(not 0 <= a < len(words) for a in targets):
            parser.error(f"addresses run from 0 to {len(words) - 1}")
    runs = plan_runs(words, targets)
    judged = judged_reads(words, runs)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    print(f"make pattern: {len(judged)} words in {sum(len(r) for r in runs)} reads, "
          f"{len(runs)} run{'s' if len(runs) > 1 else ''} at each of {', '.join(corners)}", flush=True)

    if not args.record_only:
        read_deck = expanded("read") if kbit else (ROOT / "benches" / "read.sp").read_text()
        write_inputs(out, runs, read_deck, args.size, args.out)
        started = datetime.now(timezone.utc)
        first = commit_of(ROOT)[:7]
        status = run_all(args.jobs, corners, runs, args.out)
        last = commit_of(ROOT)[:7]
        moved = f", which moved to {last} while the runs went on" if last != first else ""
        stamp = (f"Run in a working tree at commit {first}{moved}, started {started:%Y-%m-%d %H:%M} UTC and "
                 f"finished {datetime.now(timezone.utc):%H:%M} UTC")
        (out / "stamp.txt").write_text(stamp + "\n")
    else:
        status = {}
        stamp_file = out / "stamp.txt"
        if not stamp_file.exists():
            raise SystemExit(f"no runs in {args.out}; run make pattern first")
        stamp = stamp_file.read_text().strip()

    outcome = {}
    worst_status = max(status.values(), default=0)
    for corner in corners:
        outcome[corner] = {}
        for n, run in enumerate(runs, 1):
            order_file = out / f"order_{n}.txt"
            if order_file.exists() and load_order(order_file, len(words)) != run:
                raise SystemExit(f"{order_file} no longer matches the plan; run make pattern again")
            results, reason, figures = collect(out / f"{corner}_{n}", corner, n, words, run)
            if reason is None and status.get((corner, n), 0) != 0:
                reason = f"signoff sim exited {status[(corner, n)]}, see {args.out}/{corner}_{n}.log"
                results = None
            outcome[corner][n] = (results, reason, figures)
            if results is None:
                print(f"make pattern: {corner} run {n}: no reads, {reason}", flush=True)
                worst_status = max(worst_status, 1)
                continue
            errors = sum(r["bad_bits"] for r in results)
            access = max((r["access_ns"] for r in results if not math.isnan(r["access_ns"])), default=math.nan)
            print(f"make pattern: {corner} run {n}: {errors} bit errors, worst access {number(access)} ns",
                  flush=True)
            if errors:
                worst_status = max(worst_status, 1)

    commands = [" ".join(command_of(corners[0], 1, args.out))]
    record(ROOT / args.record, words, runs, judged, outcome, commands, stamp, image.relative_to(ROOT).as_posix())
    for corner in corners:
        done = [r for results, _, _ in outcome[corner].values() if results for r in results]
        timed = [r["access_ns"] for r in done if not math.isnan(r["access_ns"])]
        print(f"make pattern: {corner}: {len(done)} reads, {sum(r['bad_bits'] for r in done)} bit errors, "
              f"worst access {number(max(timed) if timed else math.nan)} ns", flush=True)
    print(f"make pattern: record written to {args.record}", flush=True)
    return worst_status


if __name__ == "__main__":
    sys.exit(main())

"""Read timing of the testbench: clock, reads and the supply ripple."""

import math
import re
from pathlib import Path

CLOCK_NS = 5.0
EDGE_NS = 0.2
READ_CLOCKS = 8
READ_NS = READ_CLOCKS * CLOCK_NS
FIRST_READ_CLOCK = 4
RESET_RELEASE_NS = 13.5
RIPPLE_HZ = 13e6
RIPPLE_EDGE_NS = 1.0
HALF_RIPPLE_NS = 0.5e9 / RIPPLE_HZ
RIPPLE_NS = 2 * HALF_RIPPLE_NS
SEQUENCER_RTL = Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv"

# power-down start of the reads under ripple
SYNC_CLOCKS = 2
ACCEPT_AFTER_WAKE_CLOCKS = 1
STANDBY_SETTLE_NS = 40.0


def rise(n):
    """50% point of rising clock edge n."""
    return n * CLOCK_NS + EDGE_NS / 2


def fall(n):
    return n * CLOCK_NS + CLOCK_NS / 2 + EDGE_NS / 2


def effective_k(sae_count):
    return max(1, int(sae_count))


def change(n):
    """Midpoint of a logic input's edge ahead of rising edge n, 1 ns after the falling edge before it."""
    return fall(n - 1) + 1.0


def read_start(i, shift_ns=0.0):
    """Rise 0 of read i."""
    return rise(FIRST_READ_CLOCK + READ_CLOCKS * i) + shift_ns


def read_events(i, sae_count, shift_ns=0.0):
    """Rise 0, fall k-1, rise k and fall k of read i, in ns."""
    k = effective_k(sae_count)
    n = FIRST_READ_CLOCK + READ_CLOCKS * i
    return {"rise0": rise(n) + shift_ns, "lrst_fall": fall(n + k - 1) + shift_ns,
            "sae_rise": rise(n + k) + shift_ns, "dout_edge": fall(n + k) + shift_ns}


def wordline_launch(i, sae_count, shift_ns=0.0):
    """Rising edge of read i at which WLEN rises, two cycles ahead of SAE, in ns."""
    k = effective_k(sae_count)
    return rise(FIRST_READ_CLOCK + READ_CLOCKS * i + max(0, k - 2)) + shift_ns


def stop_time(reads, shift_ns=0.0):
    return read_start(reads, shift_ns) + CLOCK_NS + 1.0


def wake_clocks(path=SEQUENCER_RTL):
    """N_WAKE of the sequencer's RTL."""
    found = re.findall(r"^\s*localparam\s+int\s+N_WAKE\s*=\s*(\d+)\s*;", Path(path).read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one 'localparam int N_WAKE = <n>;', found {len(found)}")
    return int(found[0])


def shifted_ripple_delay(delay_ns, shift_ns):
    """Ripple delay that keeps the ripple's phase against reads moved by shift_ns."""
    return math.fmod(delay_ns + shift_ns, RIPPLE_NS)


def power_down_start(n_wake, ripple_delay_ns, standby_window=True):
    """Clock plan of reads that begin in power-down with the clock running.

    PD falls 1 ns after falling edge pd_clock, so the synchroniser's second flop
    takes the fall at rising edge pd_clock + 2. WAKE falls at the rising edge
    N_WAKE clocks later, which still sees it high, so READ is first taken at the
    edge after. READ is raised once while PD is high, after RST_N's release, and
    again halfway through the wake-up count.

    With standby_window the standby window is one ripple period that starts after
    the settling time and after the ripple's own delay, so it holds exactly one
    period of the square wave, and the first READ follows it. Without it PD falls
    as soon as a READ can be ignored after reset, from the power-down state that
    the operating point leaves.
    """
    for pd_clock in range(SYNC_CLOCKS + 1, 10000):
        accept = pd_clock + SYNC_CLOCKS + n_wake + ACCEPT_AFTER_WAKE_CLOCKS
        shift = (accept - FIRST_READ_CLOCK) * CLOCK_NS
        delay = shifted_ripple_delay(ripple_delay_ns, shift)
        ignored = pd_clock - 1
        raised = change(ignored) - EDGE_NS / 2
        if raised < RESET_RELEASE_NS + EDGE_NS:
            continue
        window = max(STANDBY_SETTLE_NS, delay)
        if standby_window and raised < window + RIPPLE_NS:
            continue
        plan = {"shift_ns": shift, "ripple_delay_ns": delay,
                "read_in_standby_clock": ignored, "pd_fall_ns": fall(pd_clock) + 1.0,
                "read_in_wake_clock": pd_clock + SYNC_CLOCKS + n_wake // 2,
                "accept_clock": accept}
        if standby_window:
            plan.update(standby_from_ns=window, standby_to_ns=window + RIPPLE_NS)
        return plan
    raise ValueError("no power-down start fits")


def ripple_edges(delay_ns, until_ns):
    """Midpoints of the ripple's edges and their polarity (+1 rising, -1 falling)."""
    edges = []
    n = 0
    while True:
        t = delay_ns + RIPPLE_EDGE_NS / 2 + n * HALF_RIPPLE_NS
        if t > until_ns:
            return edges
        edges.append((t, +1 if n % 2 == 0 else -1))
        n += 1


def ripple_phases(delay_ns, reads, sae_count=2, shift_ns=0.0):
    """For each read, the nearest rising and falling edge to each event, signed, in ns."""
    edges = ripple_edges(delay_ns, stop_time(reads, shift_ns) + HALF_RIPPLE_NS)
    table = []
    for i in range(reads):
        row = {}
        for name, t in read_events(i, sae_count, shift_ns).items():
            for polarity in (+1, -1):
                near = min((e - t for e, p in edges if p == polarity), key=abs)
                row[(name, polarity)] = near
        table.append(row)
    return table


def phase_coverage(delay_ns, reads, sae_count=2, shift_ns=0.0):
    """Worst over events and polarities of the closest edge over all reads."""
    table = ripple_phases(delay_ns, reads, sae_count, shift_ns)
    worst = 0.0
    for key in table[0]:
        worst = max(worst, min(abs(row[key]) for row in table))
    return worst


def best_ripple_delay(reads, sae_count=2, step_ns=0.01):
    best = None
    steps = int(2 * HALF_RIPPLE_NS / step_ns)
    for j in range(steps):
        delay = j * step_ns
        worst = phase_coverage(delay, reads, sae_count)
        if best is None or worst < best[1] - 1e-9:
            best = (delay, worst)
    return best

"""Read timing of the testbench: clock, reads and the supply ripple."""

CLOCK_NS = 5.0
EDGE_NS = 0.2
READ_CLOCKS = 8
READ_NS = READ_CLOCKS * CLOCK_NS
FIRST_READ_CLOCK = 4
RESET_RELEASE_NS = 13.5
RIPPLE_HZ = 13e6
RIPPLE_EDGE_NS = 1.0
HALF_RIPPLE_NS = 0.5e9 / RIPPLE_HZ


def rise(n):
    """50% point of rising clock edge n."""
    return n * CLOCK_NS + EDGE_NS / 2


def fall(n):
    return n * CLOCK_NS + CLOCK_NS / 2 + EDGE_NS / 2


def effective_k(sae_count):
    return max(1, int(sae_count))


def read_start(i):
    """Rise 0 of read i."""
    return rise(FIRST_READ_CLOCK + READ_CLOCKS * i)


def read_events(i, sae_count):
    """Rise 0, fall k-1, rise k and fall k of read i, in ns."""
    k = effective_k(sae_count)
    n = FIRST_READ_CLOCK + READ_CLOCKS * i
    return {"rise0": rise(n), "lrst_fall": fall(n + k - 1), "sae_rise": rise(n + k),
            "dout_edge": fall(n + k)}


def wordline_launch(i, sae_count):
    """Rising edge of read i at which WLEN rises, two cycles ahead of SAE, in ns."""
    k = effective_k(sae_count)
    return rise(FIRST_READ_CLOCK + READ_CLOCKS * i + max(0, k - 2))


def stop_time(reads):
    return read_start(reads) + CLOCK_NS + 1.0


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


def ripple_phases(delay_ns, reads, sae_count=2):
    """For each read, the nearest rising and falling edge to each event, signed, in ns."""
    edges = ripple_edges(delay_ns, stop_time(reads) + HALF_RIPPLE_NS)
    table = []
    for i in range(reads):
        row = {}
        for name, t in read_events(i, sae_count).items():
            for polarity in (+1, -1):
                near = min((e - t for e, p in edges if p == polarity), key=abs)
                row[(name, polarity)] = near
        table.append(row)
    return table


def phase_coverage(delay_ns, reads, sae_count=2):
    """Worst over events and polarities of the closest edge over all reads."""
    table = ripple_phases(delay_ns, reads, sae_count)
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

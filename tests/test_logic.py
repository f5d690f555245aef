# ============================================================================
# test_logic.py  cdc_logic sequencer checks in Icarus Verilog
# ============================================================================

import random
import subprocess
import sys
from dataclasses import dataclass, field, replace
from itertools import groupby
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))

import spice_netlist  # noqa: E402

SOURCES = [
    ROOT / "rtl" / "cell_models.sv",
    ROOT / "rtl" / "cdc_logic.sv",
    ROOT / "tests" / "logic_tb.sv",
]

SAMPLES = 1000
CHOP_BLOCKS = [25] + [50] * 19 + [25]
MIN_EXCHANGE_GAP_NS = 2.0
MIN_STEP_NS = 2.0
MAX_SEQUENCE_NS = 60.0
FIRST_BIT = 0
MIN_PHASE_GAP_NS = 1.0
MAX_FOLLOW_NS = 1.0

SIMULATED_SAMPLES = 2050
TRIM_SAMPLE = 1500
WARMUP = 16
TRIM_VALUE = 0b01011
TRIM_RESET = 16
PATTERN_SEED = 20

# one word of each T line, in order: name and width
TICK_FIELDS = [
    ("phases", 4), ("isl", 1), ("lclk", 1), ("rst", 1), ("exchange", 2), ("excitation", 4),
    ("b", 1), ("bs", 1), ("pa", 1), ("pb", 1), ("fa", 1), ("fb", 1), ("th", 1),
    ("trim", 5), ("ready", 1),
]

# phase states in order, from the start of phase 1
PHASE_CYCLE = [
    (1, 0, 1, 0), (0, 0, 1, 0), (0, 0, 0, 0), (0, 1, 0, 0),
    (0, 1, 0, 1), (0, 0, 0, 1), (0, 0, 0, 0), (1, 0, 0, 0),
]


class RecordError(Exception):
    """The simulator output is missing, incomplete or unreadable."""


class CheckError(AssertionError):
    """A record breaks a rule of the sequencer."""


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Tick:
    ph1: int
    ph2: int
    ph1d: int
    ph2d: int
    isl: int
    lclk: int
    rst: int
    xa: int
    xb: int
    e1u_n: int
    e1d: int
    e2u_n: int
    e2d: int
    b: int
    bs: int
    pa: int
    pb: int
    fa: int
    fb: int
    th: int
    trim: int
    ready: int


@dataclass
class Record:
    unknown: int
    ticks: list = field(default_factory=list)     # Tick in the middle of every tick
    edges: list = field(default_factory=list)     # (frame, bs) at every rising edge
    edge_ticks: list = field(default_factory=list)  # tick record that each edge ends
    phases: list = field(default_factory=list)    # (ns, ph1, ph2, ph1d, ph2d, isl, rst)
    exchange: list = field(default_factory=list)  # (ns, xa, xb)
    switches: list = field(default_factory=list)  # (ns, pa, fa, e1u_n, e1d, e2u_n, e2d)


def word_bits(word, width):
    if len(word) != width or set(word) - {"0", "1"}:
        raise RecordError(f"'{word}' is not {width} known bits")
    return [int(character) for character in word]


def parse_tick(words):
    if len(words) != len(TICK_FIELDS):
        raise RecordError(f"tick line has {len(words)} fields")
    values = {}
    for (name, width), word in zip(TICK_FIELDS, words):
        bits = word_bits(word, width)
        values[name] = bits if name in ("phases", "exchange", "excitation") else int(word, 2)
    ph1, ph2, ph1d, ph2d = values.pop("phases")
    xa, xb = values.pop("exchange")
    e1u_n, e1d, e2u_n, e2d = values.pop("excitation")
    return Tick(ph1=ph1, ph2=ph2, ph1d=ph1d, ph2d=ph2d, xa=xa, xb=xb,
                e1u_n=e1u_n, e1d=e1d, e2u_n=e2u_n, e2d=e2d, **values)


def parse(text):
    """Read the testbench output; anything unexpected raises RecordError."""
    record = None
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind, rest = words[0], words[1:]
        try:
            if finished:
                if "$finish" in line:
                    continue
                raise RecordError("output after the end line")
            if kind == "U" and len(rest) == 1 and record is None:
                record = Record(unknown=int(rest[0]))
            elif record is None:
                raise RecordError(f"unexpected line '{line}' before the reset test")
            elif kind == "T":
                record.ticks.append(parse_tick(rest))
            elif kind == "R" and len(rest) == 2:
                if not record.ticks:
                    raise RecordError("edge record before the first tick record")
                record.edges.append((*word_bits(rest[0], 1), *word_bits(rest[1], 1)))
                record.edge_ticks.append(len(record.ticks) - 1)
            elif kind == "P" and len(rest) == 4:
                record.phases.append((float(rest[0]), *word_bits(rest[1], 4), *word_bits(rest[2], 1),
                                      *word_bits(rest[3], 1)))
            elif kind == "X" and len(rest) == 2:
                record.exchange.append((float(rest[0]), *word_bits(rest[1], 2)))
            elif kind == "L" and len(rest) == 3:
                record.switches.append((float(rest[0]), *word_bits(rest[1], 2), *word_bits(rest[2], 4)))
            elif kind == "D" and not rest:
                finished = True
            else:
                raise RecordError(f"unexpected line '{line}'")
        except ValueError as error:
            raise RecordError(f"line {number}: {error}") from None
        except RecordError as error:
            raise RecordError(f"line {number}: {error}") from None
    if record is None:
        raise RecordError("no reset test line")
    if not finished:
        raise RecordError("the simulation did not reach its end line")
    if not (record.ticks and record.edges and record.phases and record.exchange and record.switches):
        raise RecordError("a part of the record is empty")
    return record


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def split_samples(ticks):
    """Group mid-tick records into samples of four ticks.

    The first sample may open with extra tick-0 records while the reset
    release passes the synchroniser. An incomplete last sample is dropped.
    Returns the samples and, for each tick record, its (sample, tick) or None.
    """
    runs = [(lclk, len(list(group))) for lclk, group in groupby(ticks, key=lambda tick: tick.lclk)]
    if not runs or runs[0][0] != 0:
        raise CheckError("the record does not start in tick 0")
    samples, positions, start = [], [], 0
    for index in range(0, len(runs), 2):
        zeros = runs[index][1]
        ones = runs[index + 1][1] if index + 1 < len(runs) else 0
        if ones < 3 and index + 2 >= len(runs):
            break
        if ones != 3 or (samples and zeros != 1):
            raise CheckError(f"sample {len(samples)} has {zeros} ticks with lclk low "
                             f"and {ones} with lclk high")
        number = len(samples)
        positions += [None] * (zeros - 1) + [(number, tick) for tick in range(4)]
        samples.append(ticks[start + zeros - 1:start + zeros + 3])
        start += zeros + 3
    positions += [None] * (len(ticks) - len(positions))
    return samples, positions


def check_tick_phases(samples):
    for number, sample in enumerate(samples):
        for index, tick in enumerate(sample):
            expected = (1, 0, 1, 0) if index < 2 else (0, 1, 0, 1)
            if (tick.ph1, tick.ph2, tick.ph1d, tick.ph2d) != expected:
                raise CheckError(f"sample {number} tick {index}: phases "
                                 f"{(tick.ph1, tick.ph2, tick.ph1d, tick.ph2d)}")


def check_reset(samples):
    """rst is high in ticks 0 and 1 of the first sample of each conversion only."""
    if len(samples) <= SAMPLES:
        raise CheckError("the record does not reach a second conversion")
    for number, sample in enumerate(samples):
        for index, tick in enumerate(sample):
            expected = int(number % SAMPLES == 0 and index < 2)
            if tick.rst != expected:
                raise CheckError(f"sample {number} tick {index}: rst {tick.rst}")


def check_reset_edges(events):
    """rst is never high while ph1 is low, at any time in the record."""
    for time, ph1, _ph2, _ph1d, _ph2d, _isl, rst in collapse(events):
        if rst and not ph1:
            raise CheckError(f"rst high without ph1 at {time} ns")


def chop_states(samples):
    """Chopper state of each sample, read from the excitation gates."""
    states = []
    for number, sample in enumerate(samples):
        chop = sample[1].e1d
        for index, tick in enumerate(sample):
            if index < 2:
                expected = (chop, chop, 1 - chop, 1 - chop)
            else:
                expected = (1, 0, 1, 0)
            if (tick.e1u_n, tick.e1d, tick.e2u_n, tick.e2d) != expected:
                raise CheckError(f"sample {number} tick {index}: excitation gates "
                                 f"{(tick.e1u_n, tick.e1d, tick.e2u_n, tick.e2d)}")
        states.append(chop)
    return states


def check_chop(states):
    """One conversion of chopper states: blocks and CoI2-weighted sum."""
    if len(states) != SAMPLES:
        raise CheckError(f"{len(states)} chopper states, expected {SAMPLES}")
    blocks = [(state, len(list(group))) for state, group in groupby(states)]
    lengths = [length for _state, length in blocks]
    if lengths != CHOP_BLOCKS or blocks[0][0] != 0:
        raise CheckError(f"chopper blocks {blocks[:3]} ... {blocks[-2:]}")
    weighted = sum((SAMPLES - k) * (1 if state else -1) for k, state in enumerate(states))
    if weighted != 0:
        raise CheckError(f"CoI2-weighted chopper sum is {weighted}")


def check_exchange_ticks(samples, states):
    for number, (sample, chop) in enumerate(zip(samples, states)):
        for index, tick in enumerate(sample):
            expected = (1 - chop, chop)
            if (tick.xa, tick.xb) != expected:
                raise CheckError(f"sample {number} tick {index}: xa, xb = {(tick.xa, tick.xb)}")


def check_exchange_gaps(events):
    """Break before make: the smallest time from one pair opening to the other closing."""
    opened = {0: None, 1: None}
    state = None
    gaps = []
    for time, xa, xb in collapse(events):
        if xa and xb:
            raise CheckError(f"xa and xb both closed at {time} ns")
        if state is not None:
            for side, value in ((0, xa), (1, xb)):
                if state[side] and not value:
                    opened[side] = time
                if not state[side] and value:
                    other = opened[1 - side]
                    if other is None:
                        raise CheckError(f"switch {side} closed at {time} ns with no opening before")
                    gaps.append(time - other)
        state = (xa, xb)
    if not gaps:
        raise CheckError("no capacitor exchange in the record")
    smallest = min(gaps)
    if smallest < MIN_EXCHANGE_GAP_NS:
        raise CheckError(f"exchange gap {smallest} ns")
    return smallest


def check_plates(samples, states):
    """Plate levels and decisions in the middle of every tick.

    The plates sit at their phase-1 level in ticks 0 and 1 and at their
    phase-2 level in ticks 2 and 3. The feedback plate takes its phase-2
    level only when BS, the decision of this sample, is 1. READY falls with
    a load that changes the code and rises with FRAME in the next sample 0.
    """
    loaded_at = None
    previous = FIRST_BIT
    for number, (sample, chop) in enumerate(zip(samples, states)):
        decision = FIRST_BIT if number % SAMPLES == 0 else sample[1].b
        for index, tick in enumerate(sample):
            if tick.trim != (TRIM_RESET if loaded_at is None else TRIM_VALUE):
                if (loaded_at is None and tick.trim == TRIM_VALUE and index == 1
                        and number == TRIM_SAMPLE - WARMUP):
                    loaded_at = number
                else:
                    raise CheckError(f"sample {number} tick {index}: trim code {tick.trim}")
            late = index >= 2
            plate = chop if late else 1 - chop
            feedback = chop if late and decision else 1 - chop
            restart = None if loaded_at is None else (loaded_at // SAMPLES + 1) * SAMPLES
            waiting = restart is not None and (number, index) <= (restart, 1)
            expected = dict(pa=plate, pb=1 - plate, fa=feedback, fb=1 - feedback,
                            bs=decision if late else previous, th=1, ready=int(not waiting))
            wrong = {name: getattr(tick, name) for name, value in expected.items()
                     if getattr(tick, name) != value}
            if wrong:
                raise CheckError(f"sample {number} tick {index}: {wrong}")
        previous = decision
    if loaded_at is None:
        raise CheckError("the trim code was never loaded")


def merged_states(phase_events, switch_events):
    """One time line of (ns, ph1, ph2, ph1d, ph2d, isl, pa, fa) after every event."""
    state = {"phase": None, "switch": None}
    merged = []
    for time, kind, values in sorted([(event[0], "phase", event[1:6]) for event in phase_events]
                                     + [(event[0], "switch", event[1:3]) for event in switch_events],
                                     key=lambda item: item[0]):
        state[kind] = values
        if state["phase"] is not None and state["switch"] is not None:
            merged.append((time, *state["phase"], *state["switch"]))
    return collapse(merged)


def check_gap_sequence(phase_events, switch_events):
    """The ordered steps between the phases, and where the plates may move.

    From phase 1 to phase 2: ph1 falls, ph1d falls, isl rises, the plates
    move, ph2 rises, each at least MIN_STEP_NS after the one before and the
    plates within MAX_SEQUENCE_NS of ph1 falling. From phase 2 to phase 1:
    ph2 falls, ph2d falls, isl falls, ph1 rises, ph1d rises, and the plates
    may return only after ph1d, with the top plates back on the tap.
    Returns the smallest step in ns.
    """
    timeline = merged_states(phase_events, switch_events)
    marks = {name: [] for name in ("ph1_fall", "ph1d_fall", "isl_rise", "ph2_rise",
                                   "ph2_fall", "ph2d_fall", "isl_fall", "ph1_rise", "ph1d_rise")}
    moves = []
    for (time, *now), (_before, *then) in zip(timeline[1:], timeline):
        ph1, ph2, ph1d, ph2d, isl, pa, fa = now
        old_ph1, old_ph2, old_ph1d, old_ph2d, old_isl, old_pa, old_fa = then
        for name, new, old in (("ph1", ph1, old_ph1), ("ph2", ph2, old_ph2), ("ph1d", ph1d, old_ph1d),
                               ("ph2d", ph2d, old_ph2d), ("isl", isl, old_isl)):
            if new != old:
                key = f"{name}_{'rise' if new else 'fall'}"
                if key in marks:
                    marks[key].append(time)
        if pa != old_pa or fa != old_fa:
            moves.append((time, now))

    def next_after(name, time):
        later = [mark for mark in marks[name] if mark > time]
        return later[0] if later else None

    steps = []
    for start in marks["ph1_fall"]:
        chain = [start]
        for name in ("ph1d_fall", "isl_rise"):
            chain.append(next_after(name, chain[-1]))
            if chain[-1] is None:
                break
        end = next_after("ph2_rise", start)
        if chain[-1] is None or end is None:
            continue
        inside = [time for time, _state in moves if start <= time < end]
        if len(inside) != 1:
            raise CheckError(f"{len(inside)} plate moves between ph1 falling at {start} ns and ph2")
        chain += [inside[0], end]
        steps += [later - earlier for earlier, later in zip(chain, chain[1:])]
        if inside[0] - start > MAX_SEQUENCE_NS:
            raise CheckError(f"plates moved {inside[0] - start} ns after ph1 fell at {start} ns")
    for start in marks["ph2_fall"]:
        chain = [start]
        for name in ("ph2d_fall", "isl_fall", "ph1_rise", "ph1d_rise"):
            chain.append(next_after(name, chain[-1]))
            if chain[-1] is None:
                break
        if chain[-1] is not None:
            steps += [later - earlier for earlier, later in zip(chain, chain[1:])]
    for time, (ph1, ph2, ph1d, _ph2d, isl, _pa, _fa) in moves:
        in_gap = not ph1 and not ph2 and not ph1d and isl
        in_phase1 = ph1 and ph1d and not isl
        if not (in_gap or in_phase1):
            raise CheckError(f"plates moved at {time} ns outside their steps")
        anchor = [mark for mark in marks["isl_rise" if in_gap else "ph1d_rise"] if mark <= time]
        if not anchor or time - anchor[-1] < MIN_STEP_NS:
            raise CheckError(f"plates moved at {time} ns, too close to the step before")
    if not steps:
        raise CheckError("no complete gap sequence in the record")
    smallest = min(steps)
    if smallest < MIN_STEP_NS:
        raise CheckError(f"gap sequence step of {smallest} ns")
    return smallest


def check_exchange_in_phase1(exchange_events, phase_events):
    """Every exchange edge falls in phase 1, after ph2d and before ph1 ends."""
    times = edge_times(exchange_events, 1) + edge_times(exchange_events, 2)
    if not times:
        raise CheckError("no capacitor exchange in the record")
    phases = collapse(phase_events)
    for time in times:
        state = [event for event in phases if event[0] <= time]
        if not state:
            raise CheckError(f"exchange at {time} ns before any phase record")
        _when, ph1, ph2, _ph1d, ph2d, _isl, _rst = state[-1]
        if not ph1 or ph2 or ph2d:
            raise CheckError(f"exchange at {time} ns outside phase 1")


def check_no_overlap(events):
    """Phase 1 and its delayed copy never meet phase 2 or its copy; returns the
    smallest time from one pair going low to the other rising, in ns."""
    events = collapse(events)
    last_low = {"one": None, "two": None}
    gaps = []
    for (time, ph1, ph2, ph1d, ph2d, _isl, _rst), previous in zip(events[1:], events):
        one, two = ph1 or ph1d, ph2 or ph2d
        if one and two:
            raise CheckError(f"phases overlap at {time} ns")
        old_one = previous[1] or previous[3]
        old_two = previous[2] or previous[4]
        if old_one and not one:
            last_low["one"] = time
        if old_two and not two:
            last_low["two"] = time
        if one and not old_one and last_low["two"] is not None:
            gaps.append(time - last_low["two"])
        if two and not old_two and last_low["one"] is not None:
            gaps.append(time - last_low["one"])
    if not gaps:
        raise CheckError("no phase change in the record")
    return min(gaps)


def edge_times(events, column):
    """Times at which one column of an event list changes."""
    events = collapse(events)
    return [event[0] for event, previous in zip(events[1:], events)
            if event[column] != previous[column]]


def check_follows(moves, edges, name):
    """Each time in moves lies at most MAX_FOLLOW_NS after one in edges."""
    if len(moves) < 2 or not edges:
        raise CheckError(f"{name} never moves")
    for time in moves:
        before = [edge for edge in edges if edge <= time]
        if not before or time - before[-1] > MAX_FOLLOW_NS:
            raise CheckError(f"{name} moved at {time} ns, away from its phase edge")


def check_switch_edges(switch_events, phase_events):
    """Excitation gates move only on ph1d edges."""
    for column, name in enumerate(("e1u_n", "e1d", "e2u_n", "e2d"), 3):
        check_follows(edge_times(switch_events, column), edge_times(phase_events, 3), name)


def collapse(events):
    """Keep the last event of each time step, so delta-cycle states drop out."""
    result = []
    for event in events:
        if result and result[-1][0] == event[0]:
            result[-1] = event
        else:
            result.append(event)
    return result


def check_phase_order(events):
    """Phases follow the non-overlapping cycle; returns the smallest gap in ns."""
    events = collapse(events)
    first = next((index for index, event in enumerate(events) if tuple(event[1:5]) == PHASE_CYCLE[0]), None)
    if first is None or any(any(event[1:5]) and tuple(event[1:5]) != (1, 0, 0, 0) for event in events[:first]):
        raise CheckError("the phases do not start from all low into phase 1")
    events = events[first:]
    if len(events) < 2 * len(PHASE_CYCLE):
        raise CheckError("the phase record is short")
    position, last_change, gaps = 0, events[0][0], []
    for time, *values in events[1:]:
        state = tuple(values[:4])
        if state == PHASE_CYCLE[position]:
            continue
        if (state[0] or state[2]) and (state[1] or state[3]):
            raise CheckError(f"phases overlap at {time} ns: {state}")
        previous = PHASE_CYCLE[position]
        position = (position + 1) % len(PHASE_CYCLE)
        if state != PHASE_CYCLE[position]:
            raise CheckError(f"phase step {previous} -> {state} at {time} ns")
        gaps.append(time - last_change)
        last_change = time
    smallest = min(gaps)
    if smallest < MIN_PHASE_GAP_NS:
        raise CheckError(f"phase gap {smallest} ns")
    return smallest


def read_bitstream(edges):
    """Tester view: BS at the first edge with FRAME high, then every fourth edge."""
    first = next((index for index, (frame, _bs) in enumerate(edges) if frame), None)
    if first is None:
        raise CheckError("FRAME never rises")
    return [bs for _frame, bs in edges[first::4]]


def expected_bits(pattern):
    """The latch pattern as BS reports it, from sample 0 of the first conversion."""
    return [FIRST_BIT if index % SAMPLES == 0 else bit for index, bit in enumerate(pattern)]


def check_bitstream(edges, pattern, minimum=SAMPLES):
    recovered = read_bitstream(edges)
    if len(recovered) < minimum:
        raise CheckError(f"only {len(recovered)} bits recovered")
    expected = expected_bits(pattern)
    if recovered != expected[:len(recovered)]:
        first = next(k for k, (got, sent) in enumerate(zip(recovered, expected)) if got != sent)
        raise CheckError(f"bit {first} differs from the pattern")
    return len(recovered)


def check_frames(edges, edge_positions):
    """FRAME is first seen at the edge that starts tick 3 of every first sample.

    edge_positions gives the (sample, tick) that ends at each edge.
    """
    starts = [index for index, (frame, _bs) in enumerate(edges)
              if frame and (index == 0 or not edges[index - 1][0])]
    if len(starts) < 2:
        raise CheckError(f"{len(starts)} frames in the record")
    for start in starts:
        position = edge_positions[start]
        if position is None or position[0] % SAMPLES != 0 or position[1] != 2:
            raise CheckError(f"FRAME first seen at the end of (sample, tick) {position}")
        length = 0
        while start + length < len(edges) and edges[start + length][0]:
            length += 1
        if length != 4:
            raise CheckError(f"FRAME lasts {length} edges")


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def make_pattern(count, seed=PATTERN_SEED):
    generator = random.Random(seed)
    return [generator.getrandbits(1) for _ in range(count)]


def simulate(folder, pattern, samples=SIMULATED_SAMPLES, reset_at=None):
    pattern_file = folder / "pattern.mem"
    pattern_file.write_text("".join(f"{bit}\n" for bit in pattern))
    binary = folder / "logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-o", str(binary)] + [str(source) for source in SOURCES],
                   check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(
        ["vvp", "-n", str(binary), f"+pattern={pattern_file}", f"+bits={len(pattern)}",
         f"+samples={samples}",
         f"+trim_sample={TRIM_SAMPLE if reset_at is None else -1}", f"+trim_value={TRIM_VALUE:05b}"]
        + ([] if reset_at is None else [f"+reset_at={reset_at}"]),
        check=True, capture_output=True, text=True, timeout=300)
    return result.stdout


@pytest.fixture(scope="module")
def pattern():
    bits = make_pattern(SIMULATED_SAMPLES + 10)
    for start in range(WARMUP, len(bits), SAMPLES):
        bits[start] = 1 - FIRST_BIT
    return bits


@pytest.fixture(scope="module")
def record(tmp_path_factory, pattern):
    return parse(simulate(tmp_path_factory.mktemp("logic"), pattern))


@pytest.fixture(scope="module")
def split(record):
    return split_samples(record.ticks)


@pytest.fixture(scope="module")
def samples(split):
    """The samples from the first conversion on, numbered from its sample 0."""
    return split[0][WARMUP:]


@pytest.fixture(scope="module")
def warmup(split):
    return split[0][:WARMUP]


@pytest.fixture(scope="module")
def edge_positions(record, split):
    positions = [None if position is None else (position[0] - WARMUP, position[1])
                 for position in split[1]]
    return [positions[tick] for tick in record.edge_ticks]


# ----------------------------------------------------------------------------
# Tests on the RTL
# ----------------------------------------------------------------------------

def test_outputs_known_in_reset(record):
    assert record.unknown == 0


def test_chop_pattern(samples):
    states = chop_states(samples)
    check_chop(states[:SAMPLES])
    check_chop(states[SAMPLES:2 * SAMPLES])


def test_bitstream_recovered(record, pattern, edge_positions):
    check_frames(record.edges, edge_positions)
    assert check_bitstream(record.edges, pattern[WARMUP:]) >= SIMULATED_SAMPLES - WARMUP - 2


def test_warmup_resets_without_frame(warmup, record, edge_positions):
    """Before the first conversion the integrators are reset in every phase 1."""
    if len(warmup) != WARMUP:
        raise CheckError(f"{len(warmup)} warm-up samples")
    for number, sample in enumerate(warmup):
        for index, tick in enumerate(sample):
            if tick.rst != int(index < 2):
                raise CheckError(f"warm-up sample {number} tick {index}: rst {tick.rst}")
    early = [frame for (frame, _bs), position in zip(record.edges, edge_positions)
             if position is not None and position[0] < 0]
    assert early and not any(early)


def test_reset_only_in_first_phase(samples, record):
    check_reset(samples)
    check_reset_edges(record.phases)


def test_phases_never_overlap(samples, record):
    check_tick_phases(samples)
    assert check_phase_order(record.phases) > MIN_PHASE_GAP_NS


def test_capacitor_exchange(samples, record):
    states = chop_states(samples)
    check_exchange_ticks(samples, states)
    assert check_exchange_gaps(record.exchange) >= MIN_EXCHANGE_GAP_NS
    check_exchange_in_phase1(record.exchange, record.phases)


def test_gap_sequence(record):
    assert check_gap_sequence(record.phases, record.switches) >= MIN_STEP_NS


def test_first_bit_is_fixed(record, pattern):
    """The latch says 1 in every sample 0, and BS still reads FIRST_BIT there."""
    recovered = read_bitstream(record.edges)
    firsts = recovered[::SAMPLES]
    assert len(firsts) >= 2 and all(pattern[WARMUP + index * SAMPLES] != FIRST_BIT
                                    for index in range(len(firsts)))
    assert firsts == [FIRST_BIT] * len(firsts)


# RST_N asserted in each tick of a running sample, 20 us after release
@pytest.mark.parametrize("tick", [0, 1, 2, 3])
def test_reset_in_any_tick_keeps_phase_order(tmp_path, tick):
    record = parse(simulate(tmp_path, make_pattern(60), samples=40, reset_at=20000 + 250 * tick + 60))
    assert check_no_overlap(record.phases) >= MIN_PHASE_GAP_NS
    check_reset_edges(record.phases)
    for time, xa, xb in collapse(record.exchange):
        assert not (xa and xb), f"exchange pairs both closed at {time} ns"
    restarted = [event[0] for event in collapse(record.phases) if event[0] > 20000 + 1000 and event[1]]
    assert restarted, "phase 1 never returned after the reset"


def test_dac_plates_and_trim(samples):
    check_plates(samples, chop_states(samples))


def test_switches_move_on_delayed_phases_only(record):
    check_switch_edges(record.switches, record.phases)


# ----------------------------------------------------------------------------
# Tests of the checks
# ----------------------------------------------------------------------------

def ideal_chop():
    return [((k + 25) // 50) % 2 for k in range(SAMPLES)]


def test_chop_check_accepts_ideal():
    check_chop(ideal_chop())


@pytest.mark.parametrize("states", [
    [((k + 50) // 100) % 2 for k in range(SAMPLES)],   # blocks twice as long
    [((k + 24) // 50) % 2 for k in range(SAMPLES)],    # toggles a sample early
    [((k + 26) // 50) % 2 for k in range(SAMPLES)],    # toggles a sample late
    [1 - state for state in ideal_chop()],             # inverted
    ideal_chop()[:-1],                                 # short
])
def test_chop_check_rejects(states):
    with pytest.raises(CheckError):
        check_chop(states)


def shifted_bs(edges, by):
    bs = [edge[1] for edge in edges]
    bs = [0] * by + bs[:len(bs) - by] if by > 0 else bs[-by:] + [0] * -by
    return [(edge[0], value) for edge, value in zip(edges, bs)]


def shifted_frame(edges, by):
    frame = [edge[0] for edge in edges]
    frame = [0] * by + frame[:len(frame) - by] if by > 0 else frame[-by:] + [0] * -by
    return [(value, edge[1]) for edge, value in zip(edges, frame)]


def test_bitstream_check_accepts_record(record, pattern):
    assert check_bitstream(record.edges, pattern[WARMUP:]) > SAMPLES


# BS holds for four edges from the one where FRAME is first seen, so a reader
# one edge early, or data one edge late, must fail.
@pytest.mark.parametrize("bs_shift, frame_shift", [(1, 0), (4, 0), (0, -1), (0, 4)])
def test_bitstream_check_rejects_shifted_record(record, pattern, bs_shift, frame_shift):
    edges = shifted_frame(shifted_bs(record.edges, bs_shift), frame_shift)
    with pytest.raises(CheckError):
        check_bitstream(edges, pattern[WARMUP:])


def test_bitstream_check_rejects_other_pattern(record):
    with pytest.raises(CheckError):
        check_bitstream(record.edges, make_pattern(SIMULATED_SAMPLES + 10, seed=PATTERN_SEED + 1)[WARMUP:])


def test_frame_check_rejects_half_period(record, edge_positions):
    edges = list(record.edges)
    first = next(index for index, (frame, _bs) in enumerate(edges) if frame)
    middle = first + 2 * SAMPLES
    for index in range(middle, middle + 4):
        edges[index] = (1, edges[index][1])
    with pytest.raises(CheckError):
        check_frames(edges, edge_positions)


@pytest.mark.parametrize("by", [1, -1])
def test_frame_check_rejects_moved_frame(record, edge_positions, by):
    with pytest.raises(CheckError):
        check_frames(shifted_frame(record.edges, by), edge_positions)


def test_follow_check_rejects_move_at_clock_edge():
    phases = [(0.0, 1, 0, 1, 0, 0, 0), (500.0, 0, 1, 0, 1, 0, 0), (1000.0, 0, 0, 0, 1, 0, 0),
              (1005.0, 0, 0, 0, 0, 0, 0)]
    ph2d = edge_times(phases, 4)
    check_follows(edge_times([(0.0, 1), (500.1, 0), (1005.1, 1)], 1), ph2d, "e1d")
    with pytest.raises(CheckError):
        check_follows(edge_times([(0.0, 1), (500.1, 0), (1000.1, 1)], 1), ph2d, "e1d")


def test_reset_check_rejects_wrong_tick(samples):
    moved = [[replace(tick, rst=int(index in (1, 2) and number % SAMPLES == 0))
              for index, tick in enumerate(sample)] for number, sample in enumerate(samples)]
    with pytest.raises(CheckError):
        check_reset(moved)


def test_reset_check_rejects_half_period(samples):
    doubled = [[replace(tick, rst=int(index < 2 and number % (SAMPLES // 2) == 0))
                for index, tick in enumerate(sample)] for number, sample in enumerate(samples)]
    with pytest.raises(CheckError):
        check_reset(doubled)


def test_reset_edge_check_rejects_late_release():
    events = [(0.0, 1, 0, 1, 0, 0, 1), (10.0, 0, 0, 1, 0, 0, 1), (12.0, 0, 0, 1, 0, 0, 0)]
    with pytest.raises(CheckError):
        check_reset_edges(events)


def phase_events(order, gap=5.0, cycles=3):
    """Phase edges at fixed spacing; order lists the states after each edge."""
    events, time = [(0.0, 1, 0, 1, 0, 0, 0)], 0.0
    for _ in range(cycles):
        for state in order:
            time += gap
            events.append((time, *state, 0, 0))
    return events


def test_phase_check_accepts_cycle():
    assert check_phase_order(phase_events(PHASE_CYCLE[1:] + PHASE_CYCLE[:1])) == 5.0


def test_phase_check_rejects_swapped_edges():
    swapped = [(0, 0, 1, 0), (0, 1, 1, 0), (0, 1, 0, 0), (0, 1, 0, 1),
               (0, 0, 0, 1), (0, 0, 0, 0), (1, 0, 0, 0), (1, 0, 1, 0)]
    with pytest.raises(CheckError):
        check_phase_order(phase_events(swapped))


def test_phase_check_rejects_wrong_order():
    wrong = [(1, 0, 0, 0), (0, 0, 0, 0), (0, 1, 0, 0), (0, 1, 0, 1),
             (0, 0, 0, 1), (0, 0, 0, 0), (1, 0, 0, 0), (1, 0, 1, 0)]
    with pytest.raises(CheckError):
        check_phase_order(phase_events(wrong))


def test_phase_check_rejects_zero_gap():
    with pytest.raises(CheckError):
        check_phase_order(phase_events(PHASE_CYCLE[1:] + PHASE_CYCLE[:1], gap=0.5))


def sequence_events(samples=3, plate_at=10.5, ph1d_lag=3.5, island_lag=7.0):
    """Nominal phase and plate events of a few samples, times in ns from sample start."""
    phases, switches = [(0.0, 0, 0, 0, 0, 0, 0)], [(0.0, 1, 1, 1, 0, 1, 0)]
    state = dict(ph1=0, ph2=0, ph1d=0, ph2d=0, isl=0)
    plate = 1
    for sample in range(samples):
        start = 1000.0 * sample
        for offset, name, value in ((125.0, "ph1", 1), (125.0 + ph1d_lag, "ph1d", 1),
                                    (500.0, "ph1", 0), (500.0 + ph1d_lag, "ph1d", 0),
                                    (500.0 + island_lag, "isl", 1), (625.0, "ph2", 1),
                                    (628.5, "ph2d", 1), (1000.0, "ph2", 0), (1003.5, "ph2d", 0),
                                    (1007.0, "isl", 0)):
            state[name] = value
            phases.append((start + offset, state["ph1"], state["ph2"], state["ph1d"], state["ph2d"],
                           state["isl"], 0))
        if sample:
            plate = 1
            switches.append((start + 125.0 + plate_at, plate, plate, 1, 0, 1, 0))
        plate = 0
        switches.append((start + 500.0 + plate_at, plate, plate, 1, 0, 1, 0))
    return phases, sorted(switches)


def test_gap_sequence_check_accepts_nominal():
    assert check_gap_sequence(*sequence_events()) == pytest.approx(3.5)


@pytest.mark.parametrize("settings", [
    dict(plate_at=5.0),                     # plates move before the island closes
    dict(plate_at=200.0),                   # plates move after ph2 has risen
    dict(island_lag=2.0),                   # island closes before ph1d falls
    dict(ph1d_lag=1.0),                     # ph1d one cell behind ph1
])
def test_gap_sequence_check_rejects(settings):
    with pytest.raises(CheckError):
        check_gap_sequence(*sequence_events(**settings))


def test_overlap_check_rejects_early_phase1():
    events = [(0.0, 0, 1, 0, 1, 0, 0), (10.0, 0, 0, 0, 1, 0, 0), (11.0, 1, 0, 0, 1, 0, 0)]
    with pytest.raises(CheckError):
        check_no_overlap(events)


def test_exchange_phase_check_rejects_exchange_in_phase2():
    phases = [(0.0, 1, 0, 1, 0, 0, 0), (500.0, 0, 0, 0, 0, 0, 0), (625.0, 0, 1, 0, 1, 0, 0)]
    check_exchange_in_phase1([(0.0, 1, 0), (100.0, 0, 0), (105.0, 0, 1)], phases)
    with pytest.raises(CheckError):
        check_exchange_in_phase1([(0.0, 1, 0), (700.0, 0, 0), (705.0, 0, 1)], phases)


def test_exchange_check_rejects_short_gap():
    events = [(0.0, 1, 0), (100.0, 0, 0), (101.0, 0, 1), (300.0, 0, 0), (400.0, 1, 0)]
    with pytest.raises(CheckError):
        check_exchange_gaps(events)


def test_exchange_check_rejects_overlap():
    events = [(0.0, 1, 0), (100.0, 1, 1), (200.0, 0, 1)]
    with pytest.raises(CheckError):
        check_exchange_gaps(events)


# ----------------------------------------------------------------------------
# Tests of the parser
# ----------------------------------------------------------------------------

GOOD_OUTPUT = """U 0
T 1010 0 0 1 10 0011 0 0 1 0 1 0 1 10000 1
R 0 0
P 10.000 1010 0 1
X 20.000 10
L 30.000 11 1001
D
"""


def test_parser_reads_good_output():
    record = parse(GOOD_OUTPUT)
    assert record.ticks[0].rst == 1 and record.ticks[0].trim == 16
    assert record.edges == [(0, 0)] and record.exchange == [(20.0, 1, 0)]


@pytest.mark.parametrize("text", [
    "",
    GOOD_OUTPUT.replace("D\n", ""),                           # cut short
    GOOD_OUTPUT.replace("T 1010 0", "T 10x0 0"),              # unknown phase
    GOOD_OUTPUT.replace("R 0 0", "R 0"),                      # missing field
    GOOD_OUTPUT.replace("U 0\n", ""),                         # no reset test
    GOOD_OUTPUT.replace("X 20.000 10\n", ""),                 # no exchange record
    GOOD_OUTPUT.replace("L 30.000 11 1001\n", ""),            # no switch record
    "R 0 0\n" + GOOD_OUTPUT,                                 # edge before reset test
    GOOD_OUTPUT.replace("P 10.000", "P ten"),                 # garbled time
    GOOD_OUTPUT + "T 1010\n",                                 # output after the end
])
def test_parser_rejects_garbled_output(text):
    with pytest.raises(RecordError):
        parse(text)



# ----------------------------------------------------------------------------
# Tests of the SPICE writer
# ----------------------------------------------------------------------------

KIT_TEXT = """* two cells in the kit's own pin order
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR
+ HI LO
.ends
"""


def gate_netlist(outputs=None, extra=""):
    """A netlist in the form yosys writes, with every output an inverter of clk."""
    ports = spice_netlist.PORTS
    outputs = outputs if outputs is not None else ports[ports.index("ph1"):]
    inputs = ports[:ports.index("ph1")]
    lines = [f"module cdc_logic({', '.join(reversed(ports))});"]
    lines += [f"  input {name};\n  wire {name};" for name in inputs]
    lines += [f"  output {name};\n  wire {name};" for name in ports[ports.index("ph1"):]]
    lines += ["  wire \\delay[0].out ;", "  sky130_fd_sc_hd__inv_1 \\delay[0].stage  (",
              "    .A(clk),", "    .Y(\\delay[0].out )", "  );"]
    for number, name in enumerate(outputs):
        lines += [f"  sky130_fd_sc_hd__inv_1 _{number:03d}_ (", f"    .A(\\delay[0].out ),",
                  f"    .Y({name})", "  );"]
    lines += [extra, "endmodule"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def kit_pins(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT_TEXT)
    return spice_netlist.read_kit_pins(path)


def test_spice_writer_keeps_port_and_pin_order(kit_pins):
    text, counts = spice_netlist.build(gate_netlist(), kit_pins)
    joined = " ".join(line[1:].strip() if line.startswith("+") else line
                      for line in text.splitlines() if line.startswith((".subckt", "+")))
    assert joined.split() == [".subckt", "cdc_logic", "VDD", "VSS"] + spice_netlist.PORTS
    assert "Xdelay_0_stage clk VSS VSS VDD VDD delay_0_out sky130_fd_sc_hd__inv_1" in text
    assert "X_000_ delay_0_out VSS VSS VDD VDD ph1 sky130_fd_sc_hd__inv_1" in text
    assert "[" not in text and counts == {"sky130_fd_sc_hd__inv_1": len(spice_netlist.OUTPUTS) + 1}
    assert text.rstrip().endswith(".ends cdc_logic")


def test_spice_writer_names_open_tie_pins(kit_pins):
    extra = "  wire _900_;\n  sky130_fd_sc_hd__conb_1 _900_ (\n    .HI(_900_)\n  );"
    text, _counts = spice_netlist.build(gate_netlist(extra=extra), kit_pins)
    assert "X_900_ VSS VSS VDD VDD n_900_ open_900_LO sky130_fd_sc_hd__conb_1" in text


@pytest.mark.parametrize("change", [
    lambda text: text.replace("endmodule", "  assign tha = tca;\nendmodule"),
    lambda text: text.replace("module cdc_logic(", "module cdc_logic(spare, "),
    lambda text: text.replace("output ready;", "output [1:0] ready;"),
    lambda text: text.replace("sky130_fd_sc_hd__inv_1 _000_", "sky130_fd_sc_hd__inv_9 _000_"),
    lambda text: text.replace(".A(clk)", ".A(1'h1)"),
    lambda text: text.replace("    .A(clk),\n", ""),
    lambda text: text.replace("    .Y(ready)", "    .Y(_901_)"),
    lambda text: text.replace("module cdc_logic", "module other"),
    lambda text: "",
])
def test_spice_writer_rejects_bad_netlist(kit_pins, change):
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.build(change(gate_netlist()), kit_pins)


def test_spice_writer_rejects_empty_kit(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.read_kit_pins(path)

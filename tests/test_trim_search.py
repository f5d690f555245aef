# ============================================================================
# test_trim_search.py  cdc_logic trim search against a stub decision source
# ============================================================================

import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SOURCES = [
    ROOT / "rtl" / "cell_models.sv",
    ROOT / "rtl" / "cdc_logic.sv",
    ROOT / "tests" / "search_tb.sv",
]

BITS = 5
CODES = 32
SEARCH_SAMPLES = 64
MID_SCALE = 32
SEARCH_LENGTH = BITS * SEARCH_SAMPLES
TRIAL_CHOP = [0] * 16 + [1] * 32 + [0] * 16
STUB_SAMPLES = 63
FIRST_BIT = 0
TRIM_RESET = 16
WARMUP = 16
SAMPLES = 1000
CHOP_BLOCKS = [25] + [50] * 19 + [25]

# READY falls on the third rising edge after CAL rises (two synchroniser
# flops, then the edge detector)
READY_EDGES = 3

# CAL at this edge falls in sample 20 of the first conversion
CAL_EDGE = 4 * (WARMUP + 20) + 1

# ideal converter for the stub: 2 Cfb in units of Cu
FEEDBACK_UNITS = 17.0


class RecordError(Exception):
    """The simulator output is missing, incomplete or unreadable."""


class CheckError(AssertionError):
    """A record breaks a rule of the search."""


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Tick:
    edge: int
    lclk: int
    rst: int
    th: int
    ready: int
    frame: int
    bs: int
    b: int
    chop: int
    cal: int
    trim_ld: int
    trim: int


FIELDS = ["lclk", "rst", "th", "ready", "frame", "bs", "b", "chop", "cal", "trim_ld"]


def parse(text):
    """Tick records of the testbench; anything unexpected raises RecordError."""
    ticks = []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or (finished and "$finish" in line):
            continue
        if finished:
            raise RecordError(f"line {number}: output after the end line")
        if words == ["D"]:
            finished = True
            continue
        if words[0] != "T" or len(words) != len(FIELDS) + 3:
            raise RecordError(f"line {number}: unexpected line '{line}'")
        bits = words[2:-1]
        if any(word not in ("0", "1") for word in bits):
            raise RecordError(f"line {number}: unknown bit in '{line}'")
        if len(words[-1]) != BITS or set(words[-1]) - {"0", "1"}:
            raise RecordError(f"line {number}: trim code '{words[-1]}'")
        try:
            edge = int(words[1])
        except ValueError:
            raise RecordError(f"line {number}: edge count '{words[1]}'") from None
        ticks.append(Tick(edge, *(int(word) for word in bits), int(words[-1], 2)))
    if not finished:
        raise RecordError("the simulation did not reach its end line")
    if not ticks:
        raise RecordError("no tick records")
    return ticks


def split_samples(ticks):
    """Samples of four ticks: the last tick with lclk low and the three after it.

    Ticks held in tick 0 by a reset, and an incomplete last sample, drop out.
    """
    samples = []
    for index in range(len(ticks) - 3):
        window = ticks[index:index + 4]
        if [tick.lclk for tick in window] == [0, 1, 1, 1]:
            samples.append(window)
    return samples


# ----------------------------------------------------------------------------
# Reference search
# ----------------------------------------------------------------------------

def reference_search(table):
    """Trial codes and result of an MSB-first search that keeps a bit above mid-scale."""
    code, trials = 0, []
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        trials.append(trial)
        if table[trial] > MID_SCALE:
            code = trial
    return trials, code


def converter_table(baseline_units):
    """Ones of a trial for an ideal converter with the search cell out.

    baseline_units is Cx' - Ct(0) in units of Cu. With the Cu/2 cell out each
    trial code sits half a unit lower.
    """
    table = []
    for code in range(CODES):
        mean = 0.5 + (baseline_units - code + 0.5) / FEEDBACK_UNITS
        table.append(min(STUB_SAMPLES, max(0, round(SEARCH_SAMPLES * mean))))
    return table


def step_table(last_kept):
    """33 ones up to and including last_kept, 32 above it."""
    return [MID_SCALE + 1 if code <= last_kept else MID_SCALE for code in range(CODES)]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def search_runs(samples):
    """(first sample, length) of each run of samples with the search cell out."""
    runs, start = [], None
    for number, sample in enumerate(samples + [None]):
        out = sample is not None and sample[1].th == 0
        if out and start is None:
            start = number
        elif not out and start is not None:
            runs.append((start, number - start))
            start = None
    return runs


def check_search(samples, start, table, restarted=False):
    """One whole search from samples[start], and the sample 0 that follows it.

    th falls at the end of tick 0 of the first trial sample, unless a
    search was running already. Returns the result read on TRIM in tick 1
    of that sample 0.
    """
    trials, result = reference_search(table)
    block = samples[start:start + SEARCH_LENGTH]
    if len(block) < SEARCH_LENGTH or len(samples) <= start + SEARCH_LENGTH:
        raise CheckError("the record ends inside the search")
    if block[0][0].th != int(not restarted):
        raise CheckError("th fell before tick 1 of the first trial sample")
    for number, sample in enumerate(block):
        trial, index = divmod(number, SEARCH_SAMPLES)
        early, late = sample[1], sample[2]
        expected = dict(th=0, ready=0, trim=trials[trial], rst=int(index == 0),
                        chop=TRIAL_CHOP[index])
        wrong = {name: getattr(early, name) for name, value in expected.items()
                 if getattr(early, name) != value}
        if late.frame or (index == 0 and late.bs != FIRST_BIT):
            wrong.update(frame=late.frame, bs=late.bs)
        if wrong:
            raise CheckError(f"trial {trial} sample {index}: {wrong}")
    for trial, code in enumerate(trials):
        ones = sum(sample[2].bs for sample in block[trial * SEARCH_SAMPLES:(trial + 1) * SEARCH_SAMPLES])
        if ones != table[code]:
            raise CheckError(f"trial {trial} counted {ones} ones, the stub gave {table[code]}")

    first = samples[start + SEARCH_LENGTH]
    if (first[0].th, first[0].ready, first[1].ready) != (0, 0, 0):
        raise CheckError(f"th rose before tick 1 or READY before tick 2 of sample 0: {first[:2]}")
    if (first[1].th, first[1].rst, first[2].ready, first[2].frame) != (1, 1, 1, 1):
        raise CheckError(f"sample 0 after the search: {first[1:3]}")
    if first[1].trim != result:
        raise CheckError(f"TRIM reads {first[1].trim:05b} after the search, expected {result:05b}")
    return first[1].trim


def check_ready_falls(ticks, cal_edge):
    """READY is high before the CAL edge's third clock and low from it to the search."""
    for tick in ticks:
        if tick.edge < cal_edge + READY_EDGES and tick.edge > cal_edge and tick.ready != 1:
            raise CheckError(f"READY fell early, at edge {tick.edge}")
        if tick.edge >= cal_edge + READY_EDGES and tick.th == 1 and tick.ready != 0:
            if any(earlier.th == 0 for earlier in ticks if earlier.edge < tick.edge):
                break
            raise CheckError(f"READY high at edge {tick.edge}, after CAL and before the search")


def check_conversion(samples, start):
    """A whole conversion from samples[start], run with the search cell in."""
    block = samples[start:start + SAMPLES]
    if len(block) < SAMPLES:
        raise CheckError("the record ends inside the conversion")
    states = [sample[1].chop for sample in block]
    lengths, run = [], 1
    for before, after in zip(states, states[1:]):
        if after == before:
            run += 1
        else:
            lengths.append(run)
            run = 1
    lengths.append(run)
    if states[0] != 0 or lengths != CHOP_BLOCKS:
        raise CheckError(f"chopper blocks {lengths[:3]} ... starting from {states[0]}")
    for number, sample in enumerate(block):
        if (sample[1].th, sample[2].ready, sample[1].rst, sample[2].frame) != (1, 1, int(number == 0),
                                                                               int(number == 0)):
            raise CheckError(f"conversion sample {number}: {sample[1]}, frame {sample[2].frame}")


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("search") / "search_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(path)] + [str(source) for source in SOURCES],
                   check=True, capture_output=True, text=True, timeout=120)
    return path


def simulate(binary, folder, table, edges, **settings):
    table_file = folder / "table.mem"
    table_file.write_text("".join(f"{count:x}\n" for count in table))
    arguments = [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(["vvp", "-n", str(binary), f"+table={table_file}", f"+edges={edges}"]
                            + arguments, check=True, capture_output=True, text=True, timeout=300)
    return parse(result.stdout)


def run_search(binary, folder, table, edges=4 * (WARMUP + 20 + SEARCH_LENGTH + 8), **settings):
    settings.setdefault("cal_at", CAL_EDGE)
    return simulate(binary, folder, table, edges, **settings)


# ----------------------------------------------------------------------------
# Tests on the RTL
# ----------------------------------------------------------------------------

# baselines a few tenths of a unit either side of a code's middle
@pytest.mark.parametrize("baseline_units", [0.3, 0.7, 6.3, 13.3, 13.7, 22.7, 30.3, 30.7])
def test_search_finds_nearest_code(binary, tmp_path, baseline_units):
    table = converter_table(baseline_units)
    ticks = run_search(binary, tmp_path, table)
    samples = split_samples(ticks)
    runs = search_runs(samples)
    assert len(runs) == 1 and runs[0][1] == SEARCH_LENGTH
    result = check_search(samples, runs[0][0], table)
    assert result == round(baseline_units)


@pytest.mark.parametrize("last_kept", [-1, 0, 9, 22, 30, 31])
def test_threshold_keeps_33_and_drops_32(binary, tmp_path, last_kept):
    table = step_table(last_kept)
    samples = split_samples(run_search(binary, tmp_path, table))
    runs = search_runs(samples)
    assert len(runs) == 1
    assert check_search(samples, runs[0][0], table) == max(0, last_kept)


def test_bit_order_is_msb_first(binary, tmp_path):
    table = step_table(0b10110)
    samples = split_samples(run_search(binary, tmp_path, table))
    start = search_runs(samples)[0][0]
    trials = [samples[start + trial * SEARCH_SAMPLES][1].trim for trial in range(BITS)]
    assert trials == [0b10000, 0b11000, 0b10100, 0b10110, 0b10111]


def test_ready_falls_after_cal_and_returns_with_sample_0(binary, tmp_path):
    table = converter_table(11.6)
    ticks = run_search(binary, tmp_path, table, edges=4 * (WARMUP + 20 + SEARCH_LENGTH + SAMPLES + 8))
    check_ready_falls(ticks, CAL_EDGE)
    samples = split_samples(ticks)
    start = search_runs(samples)[0][0]
    # 11.6 lies within one count of the code 12 boundary, which the stub rounds down
    assert check_search(samples, start, table) == reference_search(table)[1] == 11
    check_conversion(samples, start + SEARCH_LENGTH)


def test_second_cal_restarts_search(binary, tmp_path):
    table = converter_table(19.3)
    restart = CAL_EDGE + 4 * (WARMUP + 2 * SEARCH_SAMPLES + 10)
    samples = split_samples(run_search(binary, tmp_path, table, second_cal_at=restart,
                                       edges=4 * (WARMUP + 20 + 2 * SEARCH_LENGTH + 8)))
    runs = search_runs(samples)
    assert len(runs) == 1
    start, length = runs[0]
    assert SEARCH_LENGTH < length < 2 * SEARCH_LENGTH
    assert check_search(samples, start + length - SEARCH_LENGTH, table, restarted=True) == 19
    assert all(sample[1].ready == 0 for sample in samples[start:start + length])


def test_trim_load_ignored_during_search(binary, tmp_path):
    table = converter_table(5.3)
    samples = split_samples(run_search(binary, tmp_path, table, load_at=CAL_EDGE + 4 * 150,
                                       load_value="11011"))
    start = search_runs(samples)[0][0]
    assert check_search(samples, start, table) == 5


def test_reset_aborts_search(binary, tmp_path):
    table = converter_table(25.3)
    ticks = run_search(binary, tmp_path, table, reset_at=CAL_EDGE + 4 * 100,
                       edges=CAL_EDGE + 4 * (100 + WARMUP + 10))
    reset = [index for index, tick in enumerate(ticks) if tick.edge > CAL_EDGE + 4 * 100][0]
    after = ticks[reset:]
    assert any(tick.th == 0 for tick in ticks[:reset])
    assert all(tick.th == 1 for tick in after)
    assert after[-1].trim == TRIM_RESET and after[-1].ready == 1
    assert sum(tick.frame for tick in after) > 0


def test_cal_high_through_reset_starts_nothing(binary, tmp_path):
    table = converter_table(3.3)
    ticks = run_search(binary, tmp_path, table, cal_at=-1, cal_high=1)
    assert all(tick.th == 1 and tick.trim == TRIM_RESET for tick in ticks)
    assert ticks[-1].ready == 1


def test_cal_in_warmup_waits_for_its_end(binary, tmp_path):
    table = converter_table(8.7)
    ticks = run_search(binary, tmp_path, table, cal_at=9)
    check_ready_falls(ticks, 9)
    samples = split_samples(ticks)
    runs = search_runs(samples)
    assert runs and runs[0][0] == WARMUP
    assert check_search(samples, WARMUP, table) == 9


# ----------------------------------------------------------------------------
# Tests of the checks
# ----------------------------------------------------------------------------

def test_reference_search_is_msb_first():
    assert reference_search(step_table(0b01001))[0] == [0b10000, 0b01000, 0b01100, 0b01010, 0b01001]


def test_search_check_rejects_other_result(binary, tmp_path):
    table = converter_table(13.3)
    samples = split_samples(run_search(binary, tmp_path, table))
    start = search_runs(samples)[0][0]
    with pytest.raises(CheckError):
        check_search(samples, start, converter_table(13.7))


def test_search_check_rejects_shifted_start(binary, tmp_path):
    table = converter_table(13.3)
    samples = split_samples(run_search(binary, tmp_path, table))
    start = search_runs(samples)[0][0]
    with pytest.raises(CheckError):
        check_search(samples, start + 1, table)


GOOD_OUTPUT = """T 1 0 0 1 1 0 0 0 0 0 0 10000
T 2 1 1 1 1 0 0 0 0 0 0 10000
D
"""


@pytest.mark.parametrize("text", [
    "",
    GOOD_OUTPUT.replace("D\n", ""),
    GOOD_OUTPUT.replace("T 2 1 1", "T 2 1 x"),
    GOOD_OUTPUT.replace("10000\nD", "1000\nD"),
    GOOD_OUTPUT.replace("T 1 0", "T one 0"),
    GOOD_OUTPUT + "T 3 0 0 1 1 0 0 0 0 0 0 10000\n",
])
def test_parser_rejects_garbled_output(text):
    with pytest.raises(RecordError):
        parse(text)


def test_parser_reads_good_output():
    ticks = parse(GOOD_OUTPUT)
    assert ticks[1].rst == 1 and ticks[1].trim == 16 and ticks[1].edge == 2

"""Cases and printouts of the band-search logic bench."""

import math
import re
from dataclasses import dataclass

from elvnr.trim import BANDS, nearest_code

PROCESSES = ("tt", "ss", "ff")
PRESCALER = 256
REFERENCE = 40e6
WINDOW = 1024
COUNT_LIMIT = 4096
TOLERANCE_LIMIT = 256

# every case of the bench prints exactly these checks
CHECKS = ("busy", "done", "band", "fail", "count", "hold", "flags", "held")

# targets beyond the ends, in counts past the end band
BEYOND = 30


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    counts: tuple
    target: int
    tolerance: int
    first_target: int = -1

    @property
    def band(self):
        return nearest_code(self.counts, self.target)

    @property
    def count(self):
        return self.counts[self.band]

    @property
    def fail(self):
        # no divided clock reads zero counts, which fail whatever the tolerance
        return abs(self.count - self.target) > self.tolerance or self.count == 0

    def line(self):
        fields = [self.target, self.tolerance, self.first_target, self.band, int(self.fail), self.count]
        return " ".join(str(value) for value in fields + list(self.counts))


def read_bands(path):
    """Frequency of every band for each process, from lines of `process band frequency_hz`."""
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchError(f"band table {path} cannot be read: {error.strerror}") from None

    table = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            raise BenchError(f"{path}:{number}: expected `process band frequency_hz`, found {raw!r}")
        process, band, frequency = fields
        try:
            band = int(band)
            frequency = float(frequency)
        except ValueError:
            raise BenchError(f"{path}:{number}: band or frequency is not a number in {raw!r}") from None
        if process not in PROCESSES:
            raise BenchError(f"{path}:{number}: unknown process {process!r}")
        if not 0 <= band < BANDS:
            raise BenchError(f"{path}:{number}: band {band} outside 0 to {BANDS - 1}")
        if not (math.isfinite(frequency) and frequency > 0):
            raise BenchError(f"{path}:{number}: frequency {frequency} is not a positive number")
        if band in table.setdefault(process, {}):
            raise BenchError(f"{path}:{number}: band {band} of {process} given twice")
        table[process][band] = frequency

    for process in PROCESSES:
        if len(table.get(process, {})) != BANDS:
            raise BenchError(f"{path}: {process} needs all {BANDS} bands")
    bands = {process: tuple(table[process][band] for band in range(BANDS)) for process in PROCESSES}
    for process, frequencies in bands.items():
        if any(upper <= lower for upper, lower in zip(frequencies, frequencies[1:])):
            raise BenchError(f"{path}: frequencies of {process} must fall as the band code rises")
    return bands


def window_counts(frequencies, window=WINDOW, reference=REFERENCE, prescaler=PRESCALER):
    """Whole counts of one window at each frequency, the divided clock rounded to a whole count.

    The bench runs the divided clock at exactly count / window of the reference, so a window
    holds that count at any phase and the one-count phase uncertainty of the counter is removed.
    """
    counts = []
    for frequency in frequencies:
        count = round(frequency / prescaler * window / reference)
        if not 0 < count < COUNT_LIMIT:
            raise BenchError(f"{frequency:.6g} Hz reads {count} counts, outside the 12-bit count")
        counts.append(count)
    return tuple(counts)


def process_cases(process, counts):
    """Cases of one process: every band, the ties, both ends, a restart and no divided clock."""
    cases = [Case(f"{process} band {band}", counts, count, 0) for band, count in enumerate(counts)]

    # half-way between neighbours, exact where the two counts sum to an even number
    for band in range(BANDS - 1):
        upper, lower = counts[band], counts[band + 1]
        middle, odd = divmod(upper + lower, 2)
        if odd:
            below, above = middle, middle + 1
            cases.append(Case(f"{process} near tie {band}/{band + 1} low", counts, below, below - lower))
            cases.append(Case(f"{process} near tie {band}/{band + 1} high", counts, above, upper - above - 1))
        else:
            cases.append(Case(f"{process} tie {band}/{band + 1}", counts, middle, middle - lower))

    top, bottom = counts[0], counts[-1]
    cases += [
        Case(f"{process} above band 0", counts, top + BEYOND, BEYOND),
        Case(f"{process} above band 0 past tolerance", counts, top + BEYOND + 1, BEYOND),
        Case(f"{process} below band {BANDS - 1}", counts, bottom - BEYOND, BEYOND),
        Case(f"{process} below band {BANDS - 1} past tolerance", counts, bottom - BEYOND - 1, BEYOND),
        Case(f"{process} target at full scale", counts, COUNT_LIMIT - 1, TOLERANCE_LIMIT - 1),
        Case(f"{process} target zero", counts, 0, TOLERANCE_LIMIT - 1),
        Case(f"{process} restart", counts, counts[12], 0, first_target=counts[3]),
        Case(f"{process} no divided clock", (0,) * BANDS, counts[8], TOLERANCE_LIMIT - 1),
    ]
    for case in cases:
        if not (0 <= case.target < COUNT_LIMIT and 0 <= case.tolerance < TOLERANCE_LIMIT):
            raise BenchError(f"{case.name}: target or tolerance outside the ports")
    return cases


def all_cases(bands):
    cases = []
    for process in PROCESSES:
        cases += process_cases(process, window_counts(bands[process]))
    return cases


def case_file(cases):
    return "\n".join([str(len(cases))] + [case.line() for case in cases]) + "\n"


CHECK_LINE = re.compile(r"^check (\d+) (\w+) (ok|FAIL)\b(.*)$")
END_LINE = re.compile(r"^end (\d+) (\d+)$")


def bench_failures(text, cases):
    """Failed checks of a bench printout, which must hold every check of every case and its end line."""
    seen = {}
    failed = []
    end = None
    for line in text.splitlines():
        line = line.strip()
        found = CHECK_LINE.match(line)
        if found:
            index, name, verdict = int(found.group(1)), found.group(2), found.group(3)
            if index >= len(cases) or name not in CHECKS:
                raise BenchError(f"unexpected check line {line!r}")
            if name in seen.setdefault(index, set()):
                raise BenchError(f"check {name} of case {index} printed twice")
            seen[index].add(name)
            if verdict == "FAIL":
                failed.append(f"{cases[index].name}: {name}{found.group(4)}")
            continue
        found = END_LINE.match(line)
        if found:
            end = int(found.group(1)), int(found.group(2))
        elif line.startswith(("check", "end", "error")):
            raise BenchError(f"garbled bench line {line!r}")

    missing = [index for index in range(len(cases)) if seen.get(index) != set(CHECKS)]
    if missing:
        raise BenchError(f"bench ended before the checks of case {missing[0]} ({cases[missing[0]].name})")
    if end is None:
        raise BenchError("bench printed no end line")
    if end != (len(cases) * len(CHECKS), len(failed)):
        raise BenchError(f"bench end line {end} disagrees with the checks printed")
    return failed


SEARCH_LINE = re.compile(r"^search (\d+) (\d+)$")


def search_cycles(text):
    """Reference cycles of every search, from the start edge to the edge that raised done."""
    return [int(found.group(2)) for found in map(SEARCH_LINE.match, text.splitlines()) if found]


UNKNOWN_LINE = re.compile(r"^unknown (\w+) (\w+\[\d+\])$")
RESET_END = re.compile(r"^reset end (\d+) (\d+)$")

# 20 output bits, read once while reset is asserted and once after its release
RESET_BITS = 2 * 20


def reset_unknowns(text):
    """Output bits that were X or Z in the reset test, which must print its end line."""
    unknown = []
    end = None
    for line in text.splitlines():
        line = line.strip()
        found = UNKNOWN_LINE.match(line)
        if found:
            unknown.append(f"{found.group(2)} {found.group(1)}")
            continue
        found = RESET_END.match(line)
        if found:
            end = int(found.group(1)), int(found.group(2))
        elif line.startswith(("unknown", "reset", "error")):
            raise BenchError(f"garbled reset line {line!r}")
    if end is None:
        raise BenchError("reset test printed no end line")
    if end != (RESET_BITS, len(unknown)):
        raise BenchError(f"reset test end line {end} disagrees with {RESET_BITS} bits and the unknowns printed")
    return unknown

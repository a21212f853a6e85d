# ----------------------------------------------------------------------------
# search.py: pass-fail scans for the clock limits
# ----------------------------------------------------------------------------
# A scan runs a coarse list of values, brackets the change from pass to fail
# and runs a finer list inside the bracket. The coarse trials of every scan
# share one ngspice session, and so do the fine ones.

from dataclasses import dataclass, field

from pexdiv.char.batch import CharError

FINE_POINTS = 5


def geometric(low, high, count):
    if not 0 < low < high or count < 2:
        raise CharError(f"no geometric series from {low:.4g} to {high:.4g} in {count} points")
    ratio = (high / low) ** (1 / (count - 1))
    return [low * ratio ** number for number in range(count)]


def largest_passing(values, passes):
    # The largest value at and under which every value passes, and the first
    # that fails (None where none fails)
    checked(values, passes)
    if not passes[0]:
        raise CharError(f"fails already at the smallest value tried, {values[0]:.4g}")
    for number, ok in enumerate(passes):
        if not ok:
            return values[number - 1], values[number]
    return values[-1], None


def smallest_passing(values, passes):
    # The smallest value at and over which every value passes, and the last
    # that fails (None where none fails)
    checked(values, passes)
    if not passes[-1]:
        raise CharError(f"fails even at the largest value tried, {values[-1]:.4g}")
    for number in range(len(values) - 1, -1, -1):
        if not passes[number]:
            return values[number + 1], values[number]
    return values[0], None


def checked(values, passes):
    if not values or len(values) != len(passes):
        raise CharError(f"{len(values)} values and {len(passes)} verdicts")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise CharError("scan values do not rise")


@dataclass
class Scan:
    name:     str
    values:   list          # coarse, rising
    trial:    object        # value -> Trial
    judge:    object        # (waveforms, value) -> (ok, message)
    largest:  bool          # True: largest passing value; False: smallest
    found:    float = None
    failed:   float = None  # the nearest value that fails; None where none did
    notes:    list = field(default_factory=list)

    @property
    def open(self):
        return self.failed is None

    def verdicts(self, values, waves):
        found = [self.judge(wave, value) for wave, value in zip(waves, values)]
        self.notes += [f"{value:.5g}: {message}" for value, (_, message) in zip(values, found)]
        return [ok for ok, _ in found]

    def settle(self, values, passes):
        pick = largest_passing if self.largest else smallest_passing
        self.found, self.failed = pick(values, passes)

    def fine_values(self):
        if self.failed is None:
            return []
        low, high = sorted((self.found, self.failed))
        step = (high - low) / (FINE_POINTS + 1)
        return [low + step * number for number in range(1, FINE_POINTS + 1)]

    def refine(self, values, waves):
        passes = self.verdicts(values, waves)
        known = {self.found: True, self.failed: False} | dict(zip(values, passes))
        merged = sorted(known)
        self.settle(merged, [known[value] for value in merged])


def run_scans(scans, simulate, extra=()):
    # simulate(trials, stage) gives the waveforms of each trial. Extra trials
    # ride with the coarse session and their waveforms are returned.
    coarse = [scan.trial(value) for scan in scans for value in scan.values]
    results = simulate(list(extra) + coarse, "coarse")
    extra_results, results = results[:len(extra)], results[len(extra):]
    at = 0
    for scan in scans:
        waves = results[at:at + len(scan.values)]
        at += len(scan.values)
        scan.settle(scan.values, scan.verdicts(scan.values, waves))
    fine = [(scan, value) for scan in scans for value in scan.fine_values()]
    if fine:
        results = simulate([scan.trial(value) for scan, value in fine], "fine")
        if len(results) != len(fine):
            raise CharError(f"{len(results)} waveforms for {len(fine)} fine trials")
        for scan in scans:
            picked = [(value, wave) for (owner, value), wave in zip(fine, results) if owner is scan]
            if picked:
                scan.refine([value for value, _ in picked], [wave for _, wave in picked])
    return extra_results

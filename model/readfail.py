"""Split, access time and read-fail probability per trim code, from fitted block parameters."""

import math
from dataclasses import dataclass, field

import numpy

SLOWEST = 15
FASTEST = 0
FIXED_UNITS = 7
AMPLIFIERS = 8
SIGMA_FLOOR = 15e-3
FAIL_LIMIT = 1e-6
FLOOR_SPLIT = 0.100
# one read in 1e12 for an amplifier counted as passing
NOISE_TAIL = 7.03
GRID = 4001


class ModelError(ValueError):
    pass


def units(code):
    """Starving units on at a code: 7 at code 15, 22 at code 0."""
    if not FASTEST <= code <= SLOWEST:
        raise ModelError(f"code {code} is outside 0 to 15")
    return FIXED_UNITS + SLOWEST - code


def fit_delay(delays):
    """Fixed part F and starved part S of D = F + S/u, least squares over the measured codes."""
    if len(delays) < 2:
        raise ModelError("the delay fit needs two codes or more")
    x = numpy.array([1 / units(code) for code in delays])
    y = numpy.array([delays[code] for code in delays])
    if not numpy.all(numpy.isfinite(y)) or numpy.any(y <= 0):
        raise ModelError("a delay is not a positive number")
    starved, fixed = numpy.polyfit(x, y, 1)
    if starved <= 0:
        raise ModelError("the delay does not fall as units are added")
    return float(fixed), float(starved)


def fit_sense(points):
    """SAE to Q as a - b ln(s) through two (split, time) points."""
    if len(points) != 2:
        raise ModelError("the sense fit needs exactly two reads")
    (s1, t1), (s2, t2) = points
    if min(s1, s2) <= 0 or s1 == s2:
        raise ModelError(f"splits {s1:.4f} and {s2:.4f} V do not give a sense fit")
    b = (t2 - t1) / (math.log(s1) - math.log(s2))
    return t1 + b * math.log(s1), b


def upper_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def log_upper_tail(x):
    """Natural log of the unit normal's upper tail; the asymptotic series where erfc underflows."""
    if x < 30:
        return math.log(upper_tail(x))
    return -0.5 * x * x - math.log(x * math.sqrt(2 * math.pi)) + math.log1p(-1 / (x * x) + 3 / x ** 4)


@dataclass(frozen=True)
class Condition:
    icell: float
    cbit: float
    lost: float
    fixed: float
    starved: float
    clock: float
    wordline: float
    sense: tuple
    offset: float
    offset_samples: tuple = ()
    noise: float | None = None

    def delay(self, code):
        return self.fixed + self.starved / units(code)

    def split(self, code):
        developing = self.delay(code) - self.wordline - self.lost
        return max(0.0, self.icell / self.cbit * developing)

    def sense_time(self, split):
        a, b = self.sense
        return a - b * math.log(max(split, 1e-4))

    def access(self, code):
        return self.clock + self.delay(code) + self.sense_time(self.split(code))

    def measured_sigma(self):
        if len(self.offset_samples) < 2:
            raise ModelError("the offset sigma needs two samples or more")
        return float(numpy.std(self.offset_samples, ddof=1))

    def sigma(self):
        if self.noise is None:
            raise ModelError("the corner has no noise estimate")
        return math.hypot(max(self.measured_sigma(), SIGMA_FLOOR), self.noise)


def amplifier_fail(split, mean, sigma):
    """A checkerboard reads both values: fail when the offset beats the split either way."""
    return upper_tail((split - mean) / sigma) + upper_tail((split + mean) / sigma)


def word_fail(amplifier):
    return -math.expm1(AMPLIFIERS * math.log1p(-amplifier)) if amplifier < 1 else 1.0


def last_passing(search, offset):
    """Lowest code reached by a part whose amplifiers all have |offset| below the search splits."""
    found = None
    for code in range(SLOWEST, FASTEST - 1, -1):
        if search.split(code) <= abs(offset):
            break
        found = code
    return found


def outside(split, mean, sigma):
    """P(|o| >= split) for o ~ N(mean, sigma), from the tails so that it stays exact near 0."""
    return upper_tail((split - mean) / sigma) + upper_tail((split + mean) / sigma)


def guarded_fail(corner, search, last, guard):
    """Bound on the fail probability at the corner of a part whose search ended at last.

    None when the search can't end at last (its probability is below what a double holds)."""
    sigma = max(corner.measured_sigma(), SIGMA_FLOOR)
    mean = search.offset
    a_tail = outside(search.split(last), mean, sigma)
    b_tail = outside(search.split(last - 1), mean, sigma) if last > FASTEST else 1.0
    # A^8 - B^8 as B^8 (exp(8 ln(A/B)) - 1), with ln(A/B) from the tails
    ratio = math.log1p(-a_tail) - math.log1p(-b_tail) if b_tail < 1 else math.inf
    if ratio == math.inf:
        found = (1 - a_tail) ** AMPLIFIERS
    else:
        found = (1 - b_tail) ** AMPLIFIERS * math.expm1(AMPLIFIERS * ratio)
    if not found > 0:
        return None
    offsets = numpy.linspace(mean - 10 * sigma, mean + 10 * sigma, GRID)
    density = numpy.exp(-0.5 * ((offsets - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
    step = offsets[1] - offsets[0]
    passed = numpy.abs(offsets) < search.split(last)
    shifted = numpy.abs(offsets + corner.offset - search.offset) + NOISE_TAIL * corner.noise
    failing = passed & (shifted > corner.split(last + guard))
    e = float(density[failing].sum() * step)
    a = 1 - a_tail
    return min(1.0, AMPLIFIERS * e * a ** (AMPLIFIERS - 1) / found)


def worst_guarded_fail(corner, search, guard):
    bounds = [guarded_fail(corner, search, last, guard) for last in range(FASTEST, SLOWEST - guard + 1)]
    bounds = [bound for bound in bounds if bound is not None]
    if not bounds:
        raise ModelError(f"no last passing code can lead to a production code with guard {guard}")
    return max(bounds)


def model_guard(corner, search):
    """Smallest guard keeping every part the search can pass under the fail limit at this corner."""
    for guard in range(0, SLOWEST + 1):
        if worst_guarded_fail(corner, search, guard) < FAIL_LIMIT:
            return guard
    raise ModelError("no guard up to 15 keeps every part under the fail limit")


def split_ok(code, corner):
    return corner.split(code) >= FLOOR_SPLIT


def floor_guard(corner):
    """Smallest code that keeps the floor split for a part that never fails."""
    for guard in range(0, SLOWEST + 1):
        if split_ok(guard, corner):
            return guard
    raise ModelError("no code reaches the floor split")


def error_pct(model, transistor):
    if not transistor > 0:
        raise ModelError("the transistor access is not positive")
    return 100 * (model - transistor) / transistor


@dataclass
class Prediction:
    corner: Condition
    search: Condition
    guard: int
    production: int = 0
    access: dict = field(default_factory=dict)
    split: dict = field(default_factory=dict)
    fail: dict = field(default_factory=dict)

    def figures(self):
        c = self.corner
        model, floor = model_guard(c, self.search), floor_guard(c)
        yield "icell_ua", f"{c.icell * 1e6:.3f}"
        yield "cbit_ff", f"{c.cbit * 1e15:.3f}"
        yield "delay_fixed_ps", f"{c.fixed * 1e12:.2f}"
        yield "delay_starved_ps", f"{c.starved * 1e12:.1f}"
        yield "clock_to_wlen_ps", f"{c.clock * 1e12:.1f}"
        yield "wlen_to_wordline_ps", f"{c.wordline * 1e12:.1f}"
        yield "lost_time_ps", f"{c.lost * 1e12:.1f}"
        yield "offset_mean_mv", f"{c.offset * 1e3:.3f}"
        yield "offset_sigma_measured_mv", f"{c.measured_sigma() * 1e3:.3f}"
        yield "noise_estimate_mv", f"{c.noise * 1e3:.3f}"
        for code in range(SLOWEST, FASTEST - 1, -1):
            yield f"split_code{code}_mv", f"{self.split[code] * 1e3:.2f}"
        for code in range(SLOWEST, FASTEST - 1, -1):
            yield f"search_split_code{code}_mv", f"{self.search.split(code) * 1e3:.2f}"
        for code in range(SLOWEST, FASTEST - 1, -1):
            yield f"access_code{code}_ns", f"{self.access[code] * 1e9:.4f}"
        for code in range(SLOWEST, FASTEST - 1, -1):
            yield f"fail_log10_code{code}", f"{self.fail[code]:.2f}"
        yield "production_code", str(self.production)
        yield "access_ns", f"{self.access[self.production] * 1e9:.4f}"
        yield "split_mv", f"{self.split[self.production] * 1e3:.2f}"
        yield "fail_log10", f"{self.fail[self.production]:.2f}"
        guarded = worst_guarded_fail(c, self.search, self.guard)
        yield "guarded_fail_log10", f"{math.log10(guarded):.2f}" if guarded > 0 else "-300"
        yield "guard_model_codes", str(model)
        yield "guard_floor_codes", str(floor)
        yield "guard_margin_codes", str(self.guard - max(model, floor))


def log10_word_fail(split, mean, sigma):
    """log10 of the word's fail probability, kept finite far into the tail."""
    logs = float(numpy.logaddexp(log_upper_tail((split - mean) / sigma), log_upper_tail((split + mean) / sigma)))
    if logs > -1e-3:
        return 0.0
    return float((math.log(AMPLIFIERS) + logs) / math.log(10)) if logs < -20 else \
        math.log10(word_fail(math.exp(logs)))


def predict(corner, search, guard):
    if not 0 <= guard <= SLOWEST:
        raise ModelError(f"guard {guard} leaves no production code")
    prediction = Prediction(corner, search, guard)
    sigma = corner.sigma()
    for code in range(FASTEST, SLOWEST + 1):
        prediction.split[code] = corner.split(code)
        prediction.access[code] = corner.access(code)
        prediction.fail[code] = log10_word_fail(prediction.split[code], corner.offset, sigma)
    last = last_passing(search, search.offset)
    if last is None or last + guard > SLOWEST:
        raise ModelError("the nominal part is rejected by its own search")
    prediction.production = last + guard
    return prediction

import argparse
import math
import shlex
import statistics
import subprocess
import sys
from dataclasses import dataclass, field

from numsense import InputError, MeasureError, parse_bit, parse_number, run_command

# BISECTION


@dataclass
class Bisection:
    point: float                 # midpoint of the final bracket
    low: float                   # bracket end that decides as the interval's low end
    high: float                  # bracket end that decides as the interval's high end
    steps: int                   # decisions taken, the two ends included
    trials: list = field(default_factory=list)   # (value, decision) in order


def bisect(decide, low, high, resolution, max_steps):
    """Switching point of a monotonic decision over [low, high].

    decide(x) returns 0 or 1. The two ends must decide differently. The
    bracket is halved until it is no wider than resolution, and the number
    of halvings that this needs must not pass max_steps.
    """
    low, high = float(low), float(high)
    if not (math.isfinite(low) and math.isfinite(high)) or not high > low:
        raise InputError(f"interval {low} to {high} is empty")
    if not resolution > 0:
        raise InputError(f"resolution must be positive, not {resolution}")
    needed = max(0, math.ceil(math.log2((high - low) / resolution)))
    if needed > max_steps:
        raise InputError(f"{needed} halvings reach {resolution:g}, more than the {max_steps} allowed")

    trials = []

    def ask(value):
        try:
            decision = parse_bit(decide(value))
        except InputError as error:
            raise MeasureError(f"decision at {value:g}: {error}") from None
        trials.append((value, decision))
        return decision

    at_low, at_high = ask(low), ask(high)
    if at_low == at_high:
        raise MeasureError(f"decision is {at_low} at both {low:g} and {high:g}, no switching point")
    for _ in range(needed):
        middle = 0.5 * (low + high)
        if ask(middle) == at_low:
            low = middle
        else:
            high = middle
    return Bisection(0.5 * (low + high), low, high, len(trials), trials)


# SWITCHING POINT FROM DECISIONS AND MARGINS

MAX_JUMP = 32            # steps, longest move from a trial on an estimate


@dataclass(frozen=True)
class Trial:
    current: float               # injected current
    decision: int                # 1 below the switching point, 0 above it
    margins: tuple               # margin on a fixed time grid, falling with the current; nan where not simulated


@dataclass
class Switching:
    point: float                 # midpoint of the final bracket
    low: float                   # highest current that decided 1
    high: float                  # lowest current that decided 0
    runs: int                    # trials taken here, those passed in not counted
    trials: list = field(default_factory=list)


def regula_falsi(low, high, saturation):
    """Zero of the margin between a trial that decided 1 and one that decided 0, from the latest grid time at
    which both margins are below saturation and of the sign of their decisions; None where there is none."""
    for index in range(min(len(low.margins), len(high.margins)) - 1, -1, -1):
        m_low, m_high = low.margins[index], high.margins[index]
        if all(math.isfinite(value) and abs(value) < saturation for value in (m_low, m_high)) and m_low > 0 > m_high:
            return low.current + m_low / (m_low - m_high) * (high.current - low.current)
    return None


def margin_gain(first, second, saturation=0.3):
    """Fall of the margin per unit of current between two trials at each grid time, nan where either margin is
    missing or saturated. The trials may come in either order."""
    if first.current == second.current:
        raise InputError(f"two trials at {first.current:g} give no gain")
    low, high = sorted((first, second), key=lambda trial: trial.current)
    gain = []
    for m_low, m_high in zip(low.margins, high.margins):
        usable = all(math.isfinite(value) and abs(value) < saturation for value in (m_low, m_high))
        gain.append((m_low - m_high) / (high.current - low.current) if usable else math.nan)
    return tuple(gain)


def typical_gain(gains):
    """Median gain at each grid time over earlier switching points, positive values only."""
    gains = [tuple(gain) for gain in gains]
    if not gains:
        return None
    if len({len(gain) for gain in gains}) != 1:
        raise InputError("gains of unequal length")
    result = []
    for values in zip(*gains):
        usable = [value for value in values if math.isfinite(value) and value > 0]
        result.append(statistics.median(usable) if usable else math.nan)
    return tuple(result)


def extrapolate(trial, gain, saturation=0.3):
    """Switching point from one trial's margin and a gain, at the latest grid time where the margin is below
    saturation and has the sign of the decision; None where there is none."""
    if gain is None:
        return None
    sign = 1 if parse_bit(trial.decision) else -1
    for index in range(min(len(trial.margins), len(gain)) - 1, -1, -1):
        margin, slope = trial.margins[index], gain[index]
        if math.isfinite(margin) and 0 < sign * margin < saturation and math.isfinite(slope) and slope > 0:
            return trial.current + margin / slope
    return None


def switching_point(read, guess, resolution, step, trials=(), max_runs=8, saturation=0.3, gain=None):
    """Current at which a decision falls from 1 to 0, bracketed to within resolution.

    read(current) returns a Trial. Until both decisions are seen, the margin of the trial nearest the switch
    and a gain (the one given, else one from two trials of that decision) place the next trial half a
    resolution short of the estimate, or one resolution on where the estimate is closer. Without an
    estimate each trial moves away from the nearest one by step, doubled for every trial of the same
    decision. Inside a bracket the margins give a regula falsi estimate, and the next trial is placed
    beside it so that two decisions a resolution apart can close the bracket. Where the margins give
    nothing, or the bracket fails to halve in two trials, the midpoint is taken. Trials passed in are used
    first, and at most max_runs new ones are taken.
    """
    if not resolution > 0 or not step > 0:
        raise InputError("resolution and step must be positive")
    known = list(trials)
    runs = 0
    widths = []

    while True:
        for trial in known:
            parse_bit(trial.decision)
        ones = [trial for trial in known if trial.decision == 1]
        zeros = [trial for trial in known if trial.decision == 0]
        low = max(ones, key=lambda trial: trial.current, default=None)
        high = min(zeros, key=lambda trial: trial.current, default=None)
        if low and high:
            if low.current >= high.current:
                raise MeasureError(f"decision is not monotonic: 1 at {low.current:g}, 0 at {high.current:g}")
            width = high.current - low.current
            if width <= resolution * (1 + 1e-9):
                return Switching(0.5 * (low.current + high.current), low.current, high.current, runs, known)
            widths.append(width)
        if runs >= max_runs:
            raise MeasureError(f"no bracket of {resolution:g} after {runs} trials")

        if not known:
            current = float(guess)
        elif not (low and high):
            near = low or high
            side = 1 if low else -1
            same = sorted((trial for trial in known if trial.decision == near.decision),
                          key=lambda trial: abs(trial.current - near.current))
            local = margin_gain(same[0], same[1], saturation) if gain is None and len(same) > 1 else None
            estimate = extrapolate(near, gain if gain is not None else local, saturation)
            if estimate is None or side * (estimate - near.current) <= 0:
                current = near.current + side * step * 2 ** (len(same) - 1)
            else:
                # Estimates that keep falling short must not crawl by a resolution a read, so the least move
                # doubles with every further read of the same decision.
                distance = min(abs(estimate - near.current), MAX_JUMP * step)
                least = resolution * 2 ** max(len(same) - 3, 0)
                current = near.current + side * max(least, distance - 0.5 * resolution)
        else:
            middle = 0.5 * (low.current + high.current)
            estimate = regula_falsi(low, high, saturation)
            stalled = len(widths) >= 3 and widths[-1] > 0.5 * widths[-3]
            if estimate is None or stalled:
                current = middle
            elif estimate - low.current <= 0.75 * resolution:
                current = low.current + resolution
            elif high.current - estimate <= 0.75 * resolution:
                current = high.current - resolution
            else:
                current = estimate - 0.5 * resolution
            if not low.current < current < high.current:
                current = middle
        if any(trial.current == current for trial in known):
            raise MeasureError(f"trial at {current:g} repeats")

        trial = read(current)
        if not isinstance(trial, Trial):
            raise MeasureError(f"read at {current:g} gave no trial")
        known.append(trial)
        runs += 1


# TRIM SEARCH

TRIAL_BITS = (4, 2, 1)   # trim2, trim1, trim0 in the order they are tried


def sign_code(first):
    """Code with trim3 set from the decision at code 0 and trim2..trim0 clear.

    dl = 1 at code 0 loads node A (trim3 = 0), dl = 0 loads node B (trim3 = 1).
    """
    return 0 if parse_bit(first) else 8


def _settle(first, decisions):
    first = parse_bit(first)
    decisions = [parse_bit(decision) for decision in decisions]
    if len(decisions) > len(TRIAL_BITS):
        raise InputError(f"{len(decisions)} trial decisions, at most {len(TRIAL_BITS)}")
    code = sign_code(first)
    for bit, decision in zip(TRIAL_BITS, decisions):
        if decision == first:
            code |= bit
    return code, len(decisions)


def next_code(first, decisions):
    """Code for the next trial, from the decision at code 0 and those so far."""
    code, done = _settle(first, decisions)
    if done == len(TRIAL_BITS):
        raise InputError("all three trials are decided, the search is over")
    return code | TRIAL_BITS[done]


def final_code(first, decisions):
    """Code kept after the three trials (0..15, trim3 as bit 3)."""
    code, done = _settle(first, decisions)
    if done != len(TRIAL_BITS):
        raise InputError(f"{done} trial decisions, the search needs {len(TRIAL_BITS)}")
    return code


def trial_codes(first, decisions):
    """Codes tried in turn: code 0, then each trial that the decisions lead to."""
    return [0] + [next_code(first, decisions[:count]) for count in range(len(decisions))]


# OFFSET FIGURES

UNITS = 7                # unit devices switched by trim2..trim0 at full scale


def predicted_point(untrimmed, full_a, full_b, code):
    """Switching point of a code, linear in its unit count between code 0 and the full scale of its side."""
    if not 0 <= code <= 15:
        raise InputError(f"no trim code {code}")
    full = full_b if code & 8 else full_a
    return untrimmed + (code & UNITS) / UNITS * (full - untrimmed)


def best_code(points):
    """Code whose switching point lies nearest zero, the lower code on a tie."""
    if not points:
        raise InputError("no switching points to choose from")
    return min(sorted(points), key=lambda code: abs(points[code]))


def offset_figures(minimum, untrimmed, full_a, full_b, columns, searched):
    """Figures of the offset bench. Currents are in A: the switching points at code 0, at full scale on A
    (code 7) and on B (code 15), of every column at the best code (column 0 first) and of column 0 at the
    code that the search found. The step is signed along the trim code table, so a trim that moves the
    decision the wrong way has a negative step and ranges that do not cover. The residual, the untrimmed
    offset and the offset at the searched code are also counted in steps of the step's size."""
    values = [minimum, untrimmed, full_a, full_b, searched, *columns]
    if not columns or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise InputError("offset figures need finite switching points for every column")
    if not minimum > 0:
        raise InputError(f"minimum cell current must be positive, not {minimum}")
    range_a, range_b = untrimmed - full_a, full_b - untrimmed
    step = (range_a + range_b) / (2 * UNITS)
    if step == 0:
        raise MeasureError("the full scales of A and B switch at the same current, so the trim has no step")
    return {
        "offset_untrimmed_ua": untrimmed * 1e6,
        "offset_untrimmed_ratio": untrimmed / minimum,
        "trim_step_ua": step * 1e6,
        "trim_step_ratio": step / minimum,
        "trim_range_a_ua": range_a * 1e6,
        "trim_range_b_ua": range_b * 1e6,
        "trim_cover_positive_ratio": (range_a - untrimmed) / minimum,
        "trim_cover_negative_ratio": (range_b + untrimmed) / minimum,
        **{f"offset_column{column}_ua": point * 1e6 for column, point in enumerate(columns)},
        "offset_trimmed_ratio": max(abs(point) for point in columns) / minimum,
        "residual_steps": abs(columns[0] / step),
        "offset_search_ua": searched * 1e6,
        "offset_search_ratio": abs(searched) / minimum,
        "untrimmed_steps": untrimmed / abs(step),
        "search_offset_steps": abs(searched / step),
    }


# COMMAND LINE


def decide_by_command(template):
    """A decision function that runs a shell command with {} set to the value.

    The last word the command prints must be 0 or 1, and it must exit 0.
    """
    if "{}" not in template:
        raise InputError("decision command has no {} for the value")

    def decide(value):
        command = template.replace("{}", shlex.quote(f"{value:.9g}"))
        result = subprocess.run(command, shell=True, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"decision command failed at {value:.9g}: "
                               f"{result.stderr.strip() or result.returncode}")
        words = result.stdout.split()
        if not words:
            raise MeasureError(f"decision command printed nothing at {value:.9g}")
        return words[-1]

    return decide


def main(argv):
    parser = argparse.ArgumentParser(prog="numsense.search",
                                     description="Bisection and trim code search.")
    commands = parser.add_subparsers(dest="command", required=True)

    trim = commands.add_parser("trim", help="trim code from dl at code 0 and the trials")
    trim.add_argument("first", help="dl at code 0")
    trim.add_argument("decisions", nargs="*", help="dl at each trial so far (up to 3)")

    halve = commands.add_parser("bisect", help="switching point of a decision command")
    halve.add_argument("--low", required=True)
    halve.add_argument("--high", required=True)
    halve.add_argument("--resolution", required=True)
    halve.add_argument("--max-steps", type=int, default=40)
    halve.add_argument("--name", default="switch_point")
    halve.add_argument("decide", help="shell command, {} is replaced by the value")

    args = parser.parse_args(argv)
    if args.command == "trim":
        if len(args.decisions) == len(TRIAL_BITS):
            print(f"trim_code = {final_code(args.first, args.decisions)}")
        else:
            print(f"next_code = {next_code(args.first, args.decisions)}")
    else:
        result = bisect(decide_by_command(args.decide), parse_number(args.low),
                        parse_number(args.high), parse_number(args.resolution), args.max_steps)
        print(f"{args.name} = {result.point:.9g}")


if __name__ == "__main__":
    sys.exit(run_command("numsense.search", main))

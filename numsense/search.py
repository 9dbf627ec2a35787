import argparse
import math
import shlex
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

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from numsense import InputError, MeasureError
from numsense.edges import first_crossing
from numsense.ngspice import Session, SimulationError
from numsense.search import (UNITS, Trial, best_code, final_code, margin_gain, next_code, switching_point,
                             typical_gain)

import offset

ROOT = Path(__file__).resolve().parent.parent
TITLE = "* access under mismatch"
STEP_GUESS = offset.STEP_GUESS
SHARE = 0.1             # bracket of a switching point, of the trim step
REFINE = 1.5            # brackets set wider than 1.5 tenths of the measured step are narrowed to a tenth
MAX_READS = 16          # new reads for one switching point

# TIMING OF THE ACCESS READS
# Those of readpath_access: cycles of 5 ns, column select from 1.0 ns, sense 0.1 ns later, precharge from
# 3.6 ns. Row 1 (a 0) is read first, so row 0 (a 1) makes a rising dl in the second cycle and row 1 a
# falling one in the third.
CYCLE = 5e-9
TIMED = ((1, 5e-9), (0, 10e-9))  # (value read, start of its cycle)
ACCESS_STOP = "15n"


def pulses(vdd, mode):
    """Pulse vectors (v1 v2 td tr tf pw per) of the control sources for the access reads or the offset reads.
    An offset read selects column 0 and raises sense at once, with the word lines and the precharge off."""
    if mode == "access":
        return {"vcs": (vdd, 0, "1n", "50p", "50p", "2.5n", "5n"),
                "vse": (0, vdd, "1.1n", "50p", "50p", "2.4n", "5n"),
                "vpc": (vdd, 0, "3.6n", "50p", "50p", "1.3n", "5n"),
                "vw0": (0, vdd, "6n", "50p", "50p", "2.5n", "10n"),
                "vw1": (0, vdd, "1n", "50p", "50p", "2.5n", "10n")}
    if mode == "offset":
        select = f"{offset.SELECT * 1e9:g}n"
        return {"vcs": (vdd, 0, select, "50p", "50p", "10n", "20n"),
                "vse": (0, vdd, select, "50p", "50p", f"{offset.SENSE_WIDTH * 1e9:g}n", "20n"),
                "vpc": (vdd, vdd, 0, "50p", "50p", "10n", "20n"),
                "vw0": (0, 0, 0, "50p", "50p", "10n", "20n"),
                "vw1": (0, 0, 0, "50p", "50p", "10n", "20n")}
    raise InputError(f"no read mode {mode!r}")


def deck(vdd):
    """The column and read path of readpath_access, with trim sources and a current source on bl0."""
    lines = [TITLE, f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT}/benches/drivers.spice"', "", f"vsup vdd 0 {vdd}", ""]

    lines += ["* INPUTS"]
    for name, vector in pulses(vdd, "access").items():
        lines.append(f"{name} {name[1:]}_in 0 pulse({' '.join(str(value) for value in vector)})")
    lines += ["vlow low_in 0 0", f"vhigh high_in 0 {vdd}"]
    for net, target in (("cs", "csb0"), ("se", "sense"), ("pc", "pcb"), ("w0", "wl0"), ("w1", "wl1"),
                        ("low", "low"), ("high", "high")):
        lines.append(f"xd{net} {net}_in {target} vdd 0 benchdrive")
    lines += [f"vtrim{bit} trim{bit}_in 0 dc 0\nxdtrim{bit} trim{bit}_in trim{bit} vdd 0 benchdrive" for bit in range(4)]
    lines += [""]

    lines += ["* COLUMN",
              "xcell0 bl0 blb0 wl0 vdd 0 bitcell",
              "xcell1 bl0 blb0 wl1 vdd 0 bitcell",
              f".ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd}",
              "xload bl0 blb0 pcb vdd 0 blload cbl=0.2p",
              "xmux bl0 vdd vdd vdd blb0 vdd vdd vdd csb0 high high high low low low low cbl cblb wbl wblb vdd 0 colmux",
              "xwbl wbl 0 cparasitic c=1f",
              "xwblb wblb 0 cparasitic c=1f",
              "isink bl0 0 dc 0", ""]

    lines += ["* READ PATH",
              "xread cbl cblb sense trim0 trim1 trim2 trim3 dl vdd 0 readpath",
              "xdl dl 0 cparasitic c={1e-12/cap_cpara}", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT
def flip_pair(decide):
    """Two neighbouring codes on the side that code 0 calls for, between which the decision at zero input flips,
    and whether it flips there at all. decide(code) gives the decision at zero input.

    The calibration search ends on the last code that decides as code 0, and the trial that it dropped last
    was that code plus one, so the pair needs no further read. Where nothing on the side flips, the full scale
    and the code below it are taken."""
    first = decide(0)
    decisions = []
    for _ in range(3):
        decisions.append(decide(next_code(first, decisions)))
    kept = final_code(first, decisions)
    if kept & UNITS == UNITS:
        return kept - 1, kept, False
    return kept, kept + 1, True


def access_times(time_axis, sense, target, vdd, name="dl", follows=True):
    """Sense to a target through vdd/2 in each timed read (s), keyed by the value read. A target that follows
    the data (dl) rises on a 1 and falls on a 0, any other (sae) rises in both."""
    time_axis, sense, target = (np.asarray(vector, dtype=float) for vector in (time_axis, sense, target))
    if not vdd > 0:
        raise InputError(f"vdd must be positive, not {vdd}")
    result = {}
    for value, start in TIMED:
        trigger = first_crossing(time_axis, sense, vdd / 2, "rise", start, start + CYCLE, "sense")
        edge = "fall" if follows and not value else "rise"
        crossing = first_crossing(time_axis, target, vdd / 2, edge, trigger, start + CYCLE, f"{name} (reading {value})")
        result[value] = crossing - trigger
    return result


def point_figures(minimum, points, best, flipped):
    """Figures of the two neighbouring codes' switching points (A), keyed by code, the best one among them."""
    if not minimum > 0:
        raise InputError(f"minimum cell current must be positive, not {minimum}")
    if len(points) != 2 or best not in points:
        raise InputError("switching points of two codes are needed, the best one among them")
    (low, s_low), (high, s_high) = sorted(points.items())
    step = abs(s_high - s_low)
    if step == 0:
        raise MeasureError(f"codes {low} and {high} switch at the same current")
    other = high if best == low else low
    return {
        "cell_min_ua": minimum * 1e6,
        "switch_best_ua": points[best] * 1e6,
        "switch_best_ratio": points[best] / minimum,
        "switch_other_ua": points[other] * 1e6,
        "trim_step_local_ua": step * 1e6,
        "residual_steps": abs(points[best]) / step,
        "zero_bracketed": int(flipped),
    }


# BENCH
class Bench(offset.Bench):
    """One mismatch sample: the best code from offset reads of column 0, then the access reads at that code,
    all on one loaded circuit. Currents are signed as in the offset testbench."""

    def __init__(self, folder):
        self.folder = folder
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.session = Session()
        self.read_deck = folder / "access_mismatch.sp"
        self.read_deck.write_text(deck(self.vdd))
        self.reads = {}
        self.points = {}
        self.gains = []
        self.transients = 0
        self.minimum = None
        self.load()

    def load(self):
        self.session.load(self.read_deck)
        self.an, self.bn = offset.inner("an"), offset.inner("bn")
        self.session.command("option noopiter")
        self.set_pulses("offset")
        self.session.command("delete all")
        self.session.command(f"save time v(xread.a) v(xread.b) v(xread.sae) v({self.an}) v({self.bn}) v(bl0)")
        self.session.command(f"stop when v(xread.a) > {offset.STOP_LEVEL}")
        self.session.command(f"stop when v(xread.b) > {offset.STOP_LEVEL}")
        self.session.command(f"stop when v({self.an}) < {self.vdd / 2}")
        self.session.command(f"stop when v({self.bn}) < {self.vdd / 2}")

    def set_pulses(self, mode):
        for name, vector in pulses(self.vdd, mode).items():
            self.session.command(f"alter @{name}[pulse] = [ {' '.join(str(value) for value in vector)} ]")

    def set_code(self, code):
        for bit in range(4):
            self.session.command(f"alter vtrim{bit} dc = {self.vdd if code >> bit & 1 else 0}")

    def read(self, code, column, current):
        """One offset read of column 0, stopped once the latch has decided."""
        if column != 0:
            raise InputError("this testbench reads column 0 only")
        code = 0 if code == 8 else code
        key = (code, column, current)
        if key in self.reads:
            return self.reads[key]
        self.set_code(code)
        self.session.command(f"alter isink dc = {current}")
        self.session.command("destroy all")
        self.session.command(f"tran {offset.TIME_STEP} {offset.STOP:g} 0 {offset.TIME_STEP}")
        self.transients += 1
        what = f"code {code}, {current:.4g} A"
        decision = self.decide(what)

        times = np.array(self.session.vector("time"))
        margin = np.array(self.session.vector("v(xread.a)")) - np.array(self.session.vector("v(xread.b)"))
        sense = first_crossing(times, self.session.vector("v(xread.sae)"), self.vdd / 2, "rise", what=f"{what}: sae")
        if code == 0 and current == 0:
            self.level = float(np.interp(sense, times, self.session.vector("v(bl0)")))
        grid = sense + offset.MARGIN_STEP * np.arange(offset.MARGIN_POINTS)
        margins = tuple(float(value) for value in np.interp(grid, times, margin, right=np.nan))
        trial = Trial(current, decision, margins)
        self.reads[key] = trial
        return trial

    def prepare(self):
        """Minimum read current of the 128 half cells of a group, the unit of every current here."""
        self.read(0, 0, 0.0)
        path = self.folder / "cells.sp"
        path.write_text(offset.cell_deck(self.level))
        self.session.load(path)
        self.session.command("op")
        self.minimum = min(self.session.value(f"i(vside{n})") for n in range(2 * 64))
        if self.minimum <= 0:
            raise SimulationError(f"a half cell sinks no read current ({self.minimum:.3e} A)")
        self.select_circuit(TITLE)

    def point(self, code, resolution):
        """Switching of one code on column 0 to within resolution (A), from the reads so far and new ones."""
        code = 0 if code == 8 else code
        key = (code, resolution)
        if key not in self.points:
            known = [trial for (c, _, _), trial in self.reads.items() if c == code]
            result = switching_point(lambda current: self.read(code, 0, current), 0.0, resolution,
                                     0.5 * STEP_GUESS * self.minimum, known, MAX_READS, offset.SATURATION, self.gain())
            ends = {trial.current: trial for trial in result.trials}
            self.gains.append(margin_gain(ends[result.low], ends[result.high], offset.SATURATION))
            self.points[key] = result
        return self.points[key]

    def gain(self):
        return typical_gain(self.gains)

    def best(self):
        """Best code and the figures of its switching point."""
        self.prepare()
        low, high, flipped = flip_pair(lambda code: self.read(code, 0, 0.0).decision)

        resolution = SHARE * STEP_GUESS * self.minimum
        results = {code: self.point(code, resolution) for code in (low, high)}
        step = abs(results[high].point - results[low].point)
        if step > 0 and resolution > REFINE * SHARE * step:
            resolution = SHARE * step
            results = {code: self.point(code, resolution) for code in (low, high)}

        points = {code: result.point for code, result in results.items()}
        code = best_code(points)
        figures = point_figures(self.minimum, points, code, flipped)
        widest = max(result.high - result.low for result in results.values())
        figures["bracket_steps"] = widest / abs(points[high] - points[low])
        return (0 if code == 8 else code), figures

    def access(self, code):
        """The two timed reads of readpath_access at one code, with no injected current."""
        self.set_code(code)
        self.session.command("alter isink dc = 0")
        self.set_pulses("access")
        self.session.command("delete all")
        self.session.command("save time v(sense) v(dl) v(xread.sae)")
        self.session.command("destroy all")
        self.session.command(f"tran 10p {ACCESS_STOP}")
        self.transients += 1
        time_axis = self.session.vector("time")
        times = access_times(time_axis, self.session.vector("v(sense)"), self.session.vector("v(dl)"), self.vdd)
        sae = access_times(time_axis, self.session.vector("v(sense)"), self.session.vector("v(xread.sae)"), self.vdd,
                           "sae", follows=False)
        return times, sae


def main(argv):
    parser = argparse.ArgumentParser(prog="access_mismatch")
    parser.add_argument("--code", type=int, choices=range(16), help="read the access at this code, without the search")
    args = parser.parse_args(argv)

    bench = Bench(Path(os.environ.get("SIGNOFF_DIR", ".")))
    code, figures = bench.best() if args.code is None else (args.code, {})
    times, sae = bench.access(code)

    print(f"t_access_ns = {max(times.values()) * 1e9:.4f}")
    print(f"t_access_rise_ns = {times[1] * 1e9:.4f}")
    print(f"t_access_fall_ns = {times[0] * 1e9:.4f}")
    print(f"sense_to_sae_ns = {max(sae.values()) * 1e9:.4f}")
    print(f"{'best_code' if args.code is None else 'trim_code'} = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"transients = {bench.transients}")
    print(f"cpu_s = {time.process_time():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, MeasureError, InputError) as error:
        sys.exit(f"access_mismatch: {error}")

import os
import sys
import time
from pathlib import Path

import numpy as np

from numsense import MeasureError
from numsense.edges import first_crossing
from numsense.ngspice import Session, SimulationError
from numsense.search import (UNITS, Trial, best_code, final_code, margin_gain, next_code, offset_figures,
                             predicted_point, switching_point, typical_gain)

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = 4
STEP_GUESS = 0.018      # trim step expected from the design, of the minimum cell current, under the smallest seen
B_TO_A = 1.0            # unit step on B against A expected from the design
RESOLUTION = 0.1        # bracket of a switching point, of the measured trim step
MAX_READS = 24          # new reads for one switching point
SATURATION = 0.3        # V, margins above this are not used for estimates
A_CODES = list(range(8))                      # trim3 = 0, units on A
B_CODES = [8 | units for units in range(1, 8)]  # trim3 = 1, units on B

# TIMING OF ONE READ
SELECT = 0.05e-9
SENSE_WIDTH = 6.0e-9
STOP = 6.0e-9           # a read that has not decided by then fails
TIME_STEP = "10p"
STOP_LEVEL = 0.35       # V on A or B from which a read may stop before the output inverters switch
DECIDED = 0.1           # V of A - B at which the latch counts as decided
MARGIN_STEP = 20e-12    # margin grid after sae
MARGIN_POINTS = 150     # to 3 ns after sae, past the slowest decision seen


def inner(net):
    """Name of a net inside the read path's output buffer, in the flat extracted netlist or in the schematic."""
    flat = f"xout_{net}"
    return f"xread.{flat}" if flat in Path(os.environ["SIGNOFF_NETLIST"]).read_text() else f"xread.xout.{net}"


def deck():
    """The read path with the bitline loads and column mux of one group, and no cells."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    edge = "50p"
    lines = ["* offset read", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT}/benches/drivers.spice"', "",
             f"vdd vdd 0 {vdd}", ""]

    lines += ["* GROUP"]
    lines += [f"xload{k} bl{k} blb{k} pcb vdd 0 blload cbl=0.2p" for k in range(COLUMNS)]
    bls = " ".join(f"bl{k}" for k in range(COLUMNS))
    blbs = " ".join(f"blb{k}" for k in range(COLUMNS))
    csbs = " ".join(f"csb{k}" for k in range(COLUMNS))
    lines += [f"xmux {bls} {blbs} {csbs} 0 0 0 0 cbl cblb wbl wblb vdd 0 colmux",
              "xwrite 0 wbl wblb vdd 0 wdriver",
              "xread cbl cblb sense trim0 trim1 trim2 trim3 dl vdd 0 readpath",
              "xdl dl 0 cparasitic c={1e-12/cap_cpara}", ""]

    lines += ["* CELL CURRENT STAND-INS"]
    lines += [f"isink{k} bl{k} 0 dc 0" for k in range(COLUMNS)]
    lines += [""]

    # Precharge stays off. With no cell and every column deselected the clamps alone hold the bitlines
    # at vdd, so a read can select its column at once.
    lines += ["* CONTROLS"]
    lines += [f"vpcb pcb_in 0 dc {vdd}", "xdpcb pcb_in pcb vdd 0 benchdrive"]
    lines += [f"vcsb{k} csb{k}_in 0 pulse({vdd} {vdd} {SELECT} {edge} {edge} 10n 20n)\nxdcsb{k} csb{k}_in csb{k} vdd 0 benchdrive"
              for k in range(COLUMNS)]
    lines += [f"vsense sense_in 0 pulse(0 {vdd} {SELECT} {edge} {edge} {SENSE_WIDTH} 20n)", "xdsense sense_in sense vdd 0 benchdrive"]
    lines += [f"vtrim{bit} trim{bit}_in 0 dc 0\nxdtrim{bit} trim{bit}_in trim{bit} vdd 0 benchdrive" for bit in range(4)]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def cell_deck(level):
    """Every half cell of a 64-cell group, reading, with its bitline at the conveyor's input level."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    lines = ["* cell currents", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f"vdd vdd 0 {vdd}", f"vbl bl 0 {level}"]
    lines += [f"vside{n} bl side{n} dc 0\nxhalf{n} side{n} vdd vdd out{n} vdd 0 halfcell" for n in range(2 * 64)]
    lines += [".end"]
    return "\n".join(lines) + "\n"


class Bench:
    """Offset of one read path from transient reads. Positive injected currents are sunk from bl (as a stored 0
    does), negative ones are sourced into it. A switching point is the injected current at which the latch
    decision falls from A (dl = 1) to B."""

    def __init__(self, folder):
        self.folder = folder
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.session = Session()
        self.read_deck = folder / "offset_read.sp"
        self.read_deck.write_text(deck())
        self.reads = {}
        self.points = {}
        self.gains = []
        self.transients = 0
        self.minimum = None
        self.load()

    def load(self):
        self.session.load(self.read_deck)
        self.an, self.bn = inner("an"), inner("bn")

        # The direct Newton iteration of the operating point never converges on this circuit and ends in
        # gmin stepping anyway, so it is skipped. The solution is the same, in half the time.
        self.session.command("option noopiter")

        # Once A or B has passed STOP_LEVEL the run stops at every time point, and it is resumed until the
        # latch has split by DECIDED or an output inverter has switched.
        self.session.command("delete all")
        self.session.command(f"save time v(xread.a) v(xread.b) v(xread.sae) v({self.an}) v({self.bn}) v(bl0)")
        self.session.command(f"stop when v(xread.a) > {STOP_LEVEL}")
        self.session.command(f"stop when v(xread.b) > {STOP_LEVEL}")
        self.session.command(f"stop when v({self.an}) < {self.vdd / 2}")
        self.session.command(f"stop when v({self.bn}) < {self.vdd / 2}")

    def select_circuit(self, title):
        for line in self.session.command("setcirc").splitlines():
            words = line.replace("Current", "").split(None, 1)
            if len(words) == 2 and words[0].isdigit() and words[1].strip() == title:
                self.session.command(f"setcirc {words[0]}")
                return
        raise SimulationError(f"no circuit '{title}' is loaded")

    def read(self, code, column, current):
        """One read with the trim code and the current on one column. The run stops once the latch has
        decided (see decide)."""
        # Code 8 sets trim3 with no unit on, which leaves the circuit of code 0.
        code = 0 if code == 8 else code
        key = (code, column, current)
        if key in self.reads:
            return self.reads[key]
        for bit in range(4):
            self.session.command(f"alter vtrim{bit} dc = {self.vdd if code >> bit & 1 else 0}")
        for k in range(COLUMNS):
            low = 0 if k == column else self.vdd
            self.session.command(f"alter @vcsb{k}[pulse] = [ {self.vdd} {low} {SELECT} 50p 50p 10n 20n ]")
            self.session.command(f"alter isink{k} dc = {current if k == column else 0}")
        self.session.command("destroy all")
        self.session.command(f"tran {TIME_STEP} {STOP} 0 {TIME_STEP}")
        self.transients += 1
        what = f"code {code}, column {column}, {current:.4g} A"
        decision = self.decide(what)

        times = np.array(self.session.vector("time"))
        margin = np.array(self.session.vector("v(xread.a)")) - np.array(self.session.vector("v(xread.b)"))
        sense = first_crossing(times, self.session.vector("v(xread.sae)"), self.vdd / 2, "rise", what=f"{what}: sae")
        if column == 0 and current == 0 and code == 0:
            self.level = float(np.interp(sense, times, self.session.vector("v(bl0)")))

        grid = sense + MARGIN_STEP * np.arange(MARGIN_POINTS)
        margins = tuple(float(value) for value in np.interp(grid, times, margin, right=np.nan))
        trial = Trial(current, decision, margins)
        self.reads[key] = trial
        return trial

    def decide(self, what):
        """Decision of the read in progress, 1 where A wins. The run is resumed while the latch is undecided."""
        for _ in range(round(STOP / 10e-12)):
            times = self.session.vector("time")
            if times[-1] >= STOP * (1 - 1e-6):
                raise MeasureError(f"{what}: no decision by {STOP:g} s")
            a, b = self.session.vector("v(xread.a)")[-1], self.session.vector("v(xread.b)")[-1]
            an, bn = self.session.vector(f"v({self.an})")[-1], self.session.vector(f"v({self.bn})")[-1]
            if an < self.vdd / 2 or bn < self.vdd / 2:
                if (an < self.vdd / 2) == (bn < self.vdd / 2):
                    raise MeasureError(f"{what}: both output inverters switched")
                return int(an < self.vdd / 2)
            if abs(a - b) >= DECIDED:
                return int(a > b)
            self.session.command("resume")
        raise MeasureError(f"{what}: undecided after every time point of {STOP:g} s")

    def point(self, code, column, guess, resolution=None):
        """Switching point at one code and column, bracketed to resolution (A; a tenth of the measured step by
        default), from the reads so far and new ones placed by the margins. The margin gain of the brackets
        closed so far turns the margin of a single read into an estimate, so a point near its first read
        closes in two reads."""
        code = 0 if code == 8 else code
        resolution = resolution or RESOLUTION * self.step
        key = (code, column, resolution)
        if key not in self.points:
            known = [trial for (c, k, _), trial in self.reads.items() if (c, k) == (code, column)]
            result = switching_point(lambda current: self.read(code, column, current), guess, resolution,
                                     STEP_GUESS * self.minimum, known, MAX_READS, SATURATION, self.gain())
            ends = {trial.current: trial for trial in result.trials}
            self.gains.append(margin_gain(ends[result.low], ends[result.high], SATURATION))
            self.points[key] = result.point
        return self.points[key]

    def gain(self):
        return typical_gain(self.gains)

    def prepare(self):
        """Conveyor input level from the first read, then the minimum read current of 128 half cells at it."""
        self.read(0, 0, 0.0)
        path = self.folder / "cells.sp"
        path.write_text(cell_deck(self.level))
        self.session.load(path)
        self.session.command("op")
        currents = [self.session.value(f"i(vside{n})") for n in range(2 * 64)]
        self.minimum = min(currents)
        if self.minimum <= 0:
            raise SimulationError(f"a half cell sinks no read current ({self.minimum:.3e} A)")

        # Back to the read circuit, which stayed loaded, so it keeps its mismatch draw.
        self.select_circuit("* offset read")

    def search(self, column, current):
        """The calibration search: trim3 from the decision at code 0, then trim2, trim1 and trim0 in turn."""
        first = self.read(0, column, current).decision
        decisions = []
        for _ in range(3):
            decisions.append(self.read(next_code(first, decisions), column, current).decision)
        return final_code(first, decisions)

    def scale(self):
        """Switching points at code 0 and at full scale on each side, bracketed to a tenth of the expected
        step. A point is closed further only where the step that they give is smaller than expected."""
        first = RESOLUTION * STEP_GUESS * self.minimum
        untrimmed = self.point(0, 0, 0.0, first)
        full_a = self.point(7, 0, untrimmed - 2 * UNITS / (1 + B_TO_A) * STEP_GUESS * self.minimum, first)
        full_b = self.point(15, 0, untrimmed + B_TO_A * (untrimmed - full_a), first)
        self.step = abs(full_b - full_a) / (2 * UNITS)
        return [self.point(code, 0, guess) for code, guess in ((0, untrimmed), (7, full_a), (15, full_b))]

    def offset(self):
        self.prepare()
        untrimmed, full_a, full_b = self.scale()
        found = self.search(0, 0.0)

        # BEST CODE
        # The code that the search found is measured first. Where it lands over half a step from zero, the
        # two codes predicted nearest zero are measured as well.
        step = self.step

        def predicted(code):
            return predicted_point(untrimmed, full_a, full_b, code)

        searched = self.point(found, 0, predicted(found))
        measured = {0: untrimmed, (found if found & 7 else 0): searched}
        for code in sorted(A_CODES + B_CODES, key=lambda code: abs(predicted(code)))[:2]:
            if min(abs(value) for value in measured.values()) <= 0.5 * step:
                break
            measured[code] = self.point(code, 0, predicted(code))
        best = best_code(measured)

        # Columns 1 to 3 tend to share a shift from column 0, so each starts from the mean of those before it.
        columns = [measured[best]]
        for column in range(1, COLUMNS):
            columns.append(self.point(best, column, np.mean(columns[1:] or columns)))

        figures = offset_figures(self.minimum, untrimmed, full_a, full_b, columns, searched)
        print(f"cell_min_ua = {self.minimum * 1e6:.4f}")
        print(f"conveyor_input_v = {self.level:.4f}")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
        print(f"best_code = {best}")
        print(f"search_code = {found}")
        print(f"transients = {self.transients}")
        print(f"cpu_s = {time.process_time():.1f}")

    def search_sign(self):
        """The calibration search with a known offset of each sign injected on column 0. A code that leaves
        the read path further from balance than code 0 counts as a wrong code."""
        self.prepare()
        untrimmed = self.scale()[0]
        wrong = 0
        for sign, name in ((1, "positive"), (-1, "negative")):
            injected = sign * 0.5 * self.minimum
            code = self.search(0, injected)
            before = abs(untrimmed - injected)
            after = abs(self.point(code, 0, injected) - injected)
            wrong += after >= before
            print(f"search_{name}_code = {code}")
            print(f"search_{name}_residual_ratio = {after / self.minimum:.4f}")
        print(f"search_wrong_codes = {wrong}")
        print(f"transients = {self.transients}")
        print(f"cpu_s = {time.process_time():.1f}")


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        bench = Bench(folder)
        bench.search_sign() if sys.argv[1:] == ["search"] else bench.offset()
    except (SimulationError, MeasureError) as error:
        sys.exit(f"offset: {error}")

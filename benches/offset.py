import os
import sys
import time
from pathlib import Path

from numsense.ngspice import Session, SimulationError
from numsense import MeasureError
from numsense.edges import crossings, index_at
from numsense.search import bisect, final_code, next_code

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = 4
RESOLUTION = 0.02  # of the minimum cell current
CODES_A = list(range(8))                   # trim3 = 0, units on A
CODES_B = [8 | units for units in range(1, 8)]  # trim3 = 1, units on B

# TIMING OF ONE DECISION
PRECHARGE_END = 0.4e-9
SELECT = 0.5e-9
SENSE_END = 3.0e-9
SAMPLE = 2.95e-9
BRACKETS = (0.3, 1.0, 3.0)  # half widths tried in turn, in minimum cell currents


def deck(mode):
    """The read path with the bitline loads and column mux of one group, and no cells.

    In mode sense the timing chain's outputs are held by bench sources at sensing
    mode (gating on, equalizers off), which the chain itself only passes through.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    edge = "50p"
    lines = [f"* offset {mode}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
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
              "xdl dl 0 cparasitic c=1p", ""]

    lines += ["* CELL CURRENT STAND-INS"]
    lines += [f"isink{k} bl{k} 0 dc 0" for k in range(COLUMNS)]
    lines += [""]

    lines += ["* CONTROLS"]
    lines += [f"vpcb pcb_in 0 pulse(0 {vdd} {PRECHARGE_END} {edge} {edge} 10n 20n)", "xdpcb pcb_in pcb vdd 0 benchdrive"]
    lines += [f"vcsb{k} csb{k}_in 0 pulse({vdd} {vdd} {SELECT} {edge} {edge} 10n 20n)\nxdcsb{k} csb{k}_in csb{k} vdd 0 benchdrive"
              for k in range(COLUMNS)]
    lines += [f"vsense sense_in 0 pulse(0 {vdd} {SELECT} {edge} {edge} {SENSE_END - SELECT} 20n)", "xdsense sense_in sense vdd 0 benchdrive"]
    lines += [f"vtrim{bit} trim{bit}_in 0 dc 0\nxdtrim{bit} trim{bit}_in trim{bit} vdd 0 benchdrive" for bit in range(4)]
    if mode == "sense":
        lines += ["vhold_sae xread.sae 0 dc 0", "vhold_eq xread.eq 0 dc 0"]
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
    """Offset of one read path. Positive injected currents are sunk from bl (as a stored 0 does), negative
    ones are sourced into it."""

    def __init__(self, folder):
        self.folder = folder
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.session = Session()
        self.decks = {}
        for mode in ("sense", "read"):
            path = folder / f"offset_{mode}.sp"
            path.write_text(deck(mode))
            self.decks[mode] = path
        self.loaded = None
        self.transients = 0

    def use(self, mode):
        # Each load parses the same devices in the same order under the same seed,
        # so both circuits carry one mismatch draw.
        if self.loaded != mode:
            self.session.load(self.decks[mode])
            self.loaded = mode

    def setup(self, code, column, current):
        for bit in range(4):
            self.session.command(f"alter vtrim{bit} dc = {self.vdd if code >> bit & 1 else 0}")
        for k in range(COLUMNS):
            low = 0 if k == column else self.vdd
            self.session.command(f"alter @vcsb{k}[pulse] = [ {self.vdd} {low} {SELECT} 50p 50p 10n 20n ]")
            self.session.command(f"alter isink{k} dc = {current if k == column else 0}")

    def sensing(self, code, column):
        """Sensing mode at DC: precharge off, the column selected, gating on and equalizers off."""
        self.use("sense")
        self.setup(code, column, 0)
        self.session.command(f"alter @vcsb{column}[pulse] = [ 0 0 0 50p 50p 10n 20n ]")
        self.session.command(f"alter @vpcb[pulse] = [ {self.vdd} {self.vdd} 0 50p 50p 10n 20n ]")

    def balance(self, code, column):
        """Injected current at which V(A) = V(B) in sensing mode, from a coarse DC sweep with interpolation."""
        self.sensing(code, column)
        step = 0.1 * self.minimum
        for width in BRACKETS[1:]:
            span = width * self.minimum
            self.session.command(f"dc isink{column} {-span} {span + step / 2} {step}")
            difference = [a - b for a, b in zip(self.session.vector("v(xread.a)"), self.session.vector("v(xread.b)"))]
            found = crossings(self.session.vector("i-sweep"), difference, 0.0, "fall")
            if len(found) == 1:
                return float(found[0])
            if len(found) > 1:
                break
        raise MeasureError(f"code {code}, column {column}: {len(found)} balance points in the sweep")

    def decide(self, code, column, current):
        """The latch decision of one read: 1 where A wins (dl = 1)."""
        self.use("read")
        self.setup(code, column, current)
        self.session.command(f"tran 10p {SENSE_END}")
        self.transients += 1
        index = index_at(self.session.vector("time"), SAMPLE)
        return int(self.session.vector("v(xread.a)")[index] > self.session.vector("v(xread.b)")[index])

    def switching(self, code, column, centre):
        """Injected current at which the decision goes from A to B, by bisection in transients around centre."""
        for width in BRACKETS:
            low, high = centre - width * self.minimum, centre + width * self.minimum
            try:
                return bisect(lambda current: 1 - self.decide(code, column, current), low, high, self.resolution,
                              max_steps=12).point
            except MeasureError:
                continue
        raise MeasureError(f"code {code}: no switching point within {BRACKETS[-1]} cell currents")

    def prepare(self):
        """Conveyor input level, then the minimum read current of 128 half cells at that level."""
        self.sensing(0, 0)
        self.session.command("op")
        self.level = self.session.value("v(bl0)")

        path = self.folder / "cells.sp"
        path.write_text(cell_deck(self.level))
        self.session.load(path)
        self.loaded = None
        self.session.command("op")
        currents = [self.session.value(f"i(vside{n})") for n in range(2 * 64)]
        self.minimum = min(currents)
        if self.minimum <= 0:
            raise SimulationError(f"a half cell sinks no read current ({self.minimum:.3e} A)")
        self.resolution = RESOLUTION * self.minimum

    def offset(self):
        started = time.process_time()
        self.prepare()
        balance = {code: self.balance(code, 0) for code in CODES_A + CODES_B}
        shift = {code: balance[code] - balance[0] for code in balance}

        untrimmed = self.switching(0, 0, balance[0])
        best = min(shift, key=lambda code: abs(untrimmed + shift[code]))
        trimmed = self.switching(best, 0, untrimmed + shift[best])

        # Columns 1 to 3 differ from column 0 by the static currents of their clamps and select devices,
        # so their residual is column 0's plus the shift of their balance point.
        residuals = [trimmed] + [trimmed + self.balance(best, column) - balance[best] for column in range(1, COLUMNS)]

        step = (shift[15] - shift[7]) / 14
        print(f"cell_min_ua = {self.minimum * 1e6:.4f}")
        print(f"conveyor_input_v = {self.level:.4f}")
        print(f"offset_untrimmed_ua = {untrimmed * 1e6:.4f}")
        print(f"offset_untrimmed_ratio = {untrimmed / self.minimum:.4f}")
        print(f"trim_step_ua = {step * 1e6:.4f}")
        print(f"trim_step_ratio = {step / self.minimum:.4f}")
        print(f"trim_range_a_ua = {-shift[7] * 1e6:.4f}")
        print(f"trim_range_b_ua = {shift[15] * 1e6:.4f}")
        print(f"trim_cover_positive_ratio = {(-shift[7] - untrimmed) / self.minimum:.4f}")
        print(f"trim_cover_negative_ratio = {(shift[15] + untrimmed) / self.minimum:.4f}")
        print(f"best_code = {best}")
        for column, residual in enumerate(residuals):
            print(f"offset_column{column}_ua = {residual * 1e6:.4f}")
        print(f"offset_trimmed_ratio = {max(abs(residual) for residual in residuals) / self.minimum:.4f}")
        print(f"transients = {self.transients}")
        print(f"cpu_s = {time.process_time() - started:.1f}")

    def search(self):
        """The calibration search run on the read path with a known offset of each sign injected on column 0.
        A code that leaves the read path further from balance than code 0 counts as a wrong code."""
        started = time.process_time()
        self.prepare()
        wrong = 0
        for sign, name in ((1, "positive"), (-1, "negative")):
            injected = sign * 0.5 * self.minimum
            first = self.decide(0, 0, injected)
            trials = []
            for _ in range(3):
                trials.append(self.decide(next_code(first, trials), 0, injected))
            code = final_code(first, trials)
            before = abs(self.balance(0, 0) - injected)
            after = abs(self.balance(code, 0) - injected)
            wrong += after >= before
            print(f"search_{name}_code = {code}")
            print(f"search_{name}_residual_ratio = {after / self.minimum:.4f}")
        print(f"search_wrong_codes = {wrong}")
        print(f"cpu_s = {time.process_time() - started:.1f}")


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        bench = Bench(folder)
        bench.search() if sys.argv[1:] == ["search"] else bench.offset()
    except (SimulationError, MeasureError) as error:
        sys.exit(f"offset: {error}")

import os
import sys
import time
from pathlib import Path

from numsense.ngspice import Session, SimulationError
from numsense.search import bisect

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = 4
RESOLUTION = 0.02  # of the minimum cell current
CODES_A = list(range(8))                   # trim3 = 0, units on A
CODES_B = [8 | units for units in range(1, 8)]  # trim3 = 1, units on B

# TIMING OF ONE DECISION
PRECHARGE_END = 1.0e-9
SELECT = 1.1e-9
SENSE_END = 3.6e-9
SAMPLE = 5.9e-9
STOP = 6.0e-9


def deck(mode):
    """The read path with the bitline loads and column mux of one group, and no cells.

    In mode sense the timing chain's outputs are held by bench sources at sensing
    mode (gating on, equalizers off), which the chain itself only passes through.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    edge = "50p"
    lines = [f"* offset {mode}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT}/spice/readpath.spice"', f'.include "{ROOT}/benches/drivers.spice"', "",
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
    lines += [f"isink{k} bl{k} 0 dc 0\nisinkb{k} blb{k} 0 dc 0" for k in range(COLUMNS)]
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
            self.session.command(f"alter isink{k} dc = {max(current, 0) if k == column else 0}")
            self.session.command(f"alter isinkb{k} dc = {max(-current, 0) if k == column else 0}")

    def balance(self, code, column, span):
        """Injected current at which V(A) = V(B) in sensing mode, at DC. Positive currents are sunk from bl."""
        self.use("sense")
        self.setup(code, column, 0)
        self.session.command(f"alter @vcsb{column}[pulse] = [ 0 0 0 50p 50p 10n 20n ]")
        self.session.command(f"alter @vpcb[pulse] = [ {self.vdd} {self.vdd} 0 50p 50p 10n 20n ]")

        def decide(current):
            self.session.command(f"alter isink{column} dc = {max(current, 0)}")
            self.session.command(f"alter isinkb{column} dc = {max(-current, 0)}")
            self.session.command("op")
            return int(self.session.value("v(xread.a)") < self.session.value("v(xread.b)"))

        return bisect(decide, -span, span, self.resolution, max_steps=12).point

    def read(self, code, column, current):
        """dl after one read with the given code and injected current: True for dl = 1."""
        self.use("read")
        self.setup(code, column, current)
        self.session.command(f"tran 10p {STOP}")
        self.transients += 1
        times, levels = self.session.vector("time"), self.session.vector("v(dl)")
        sample = next((level for t, level in zip(times, levels) if t >= SAMPLE), None)
        if sample is None:
            raise SimulationError("the read ended before its sample time")
        if 0.3 * self.vdd < sample < 0.7 * self.vdd:
            raise SimulationError(f"dl is undecided at {sample:.3f} V")
        return sample > self.vdd / 2

    def switching(self, code, column, low, high):
        """Injected current at which the decision changes from dl = 1 to dl = 0, by bisection in transients."""
        return bisect(lambda current: int(not self.read(code, column, current)), low, high, self.resolution, max_steps=12).point

    def run(self):
        started = time.process_time()

        self.use("sense")
        self.setup(0, 0, 0)
        self.session.command(f"alter @vcsb0[pulse] = [ 0 0 0 50p 50p 10n 20n ]")
        self.session.command(f"alter @vpcb[pulse] = [ {self.vdd} {self.vdd} 0 50p 50p 10n 20n ]")
        self.session.command("op")
        level = self.session.value("v(bl0)")

        path = self.folder / "cells.sp"
        path.write_text(cell_deck(level))
        self.session.load(path)
        self.loaded = None
        self.session.command("op")
        currents = [self.session.value(f"i(vside{n})") for n in range(2 * 64)]
        minimum = min(currents)
        if minimum <= 0:
            raise SimulationError(f"a half cell sinks no read current ({minimum:.3e} A)")
        self.resolution = RESOLUTION * minimum

        span = 3 * minimum
        balance = {code: self.balance(code, 0, span) for code in CODES_A + CODES_B}
        shift = {code: balance[code] - balance[0] for code in balance}

        untrimmed = self.switching(0, 0, -span, span)
        best = min(shift, key=lambda code: abs(untrimmed + shift[code]))
        window = max(abs(shift[1]), abs(shift[9]), 4 * self.resolution) * 3
        expected = untrimmed + shift[best]
        residuals = [self.switching(best, column, expected - window, expected + window) for column in range(COLUMNS)]

        step = (shift[15] - shift[7]) / 14
        print(f"cell_min_ua = {minimum * 1e6:.4f}")
        print(f"conveyor_input_v = {level:.4f}")
        print(f"offset_untrimmed_ua = {untrimmed * 1e6:.4f}")
        print(f"trim_step_ua = {step * 1e6:.4f}")
        print(f"trim_range_a_ua = {-shift[7] * 1e6:.4f}")
        print(f"trim_range_b_ua = {shift[15] * 1e6:.4f}")
        print(f"trim_cover_positive_ratio = {(-shift[7] - untrimmed) / minimum:.4f}")
        print(f"trim_cover_negative_ratio = {(shift[15] + untrimmed) / minimum:.4f}")
        print(f"best_code = {best}")
        for column, residual in enumerate(residuals):
            print(f"offset_column{column}_ua = {residual * 1e6:.4f}")
        print(f"offset_trimmed_ratio = {max(abs(residual) for residual in residuals) / minimum:.4f}")
        print(f"transients = {self.transients}")
        print(f"cpu_s = {time.process_time() - started:.1f}")


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        Bench(folder).run()
    except SimulationError as error:
        sys.exit(f"offset: {error}")

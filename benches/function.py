import os
import sys
import time
from pathlib import Path

from numsense import MeasureError
from numsense.biterrors import bit_errors, classify
from numsense.edges import Read, access_time, index_at
from numsense.ngspice import Session, SimulationError
from numsense.search import final_code, next_code

ROOT = Path(__file__).resolve().parent.parent
ROWS = (0, 7, 8, 15)
PATHS = 4
READ_NS, WRITE_NS, IDLE_NS = 5.0, 3.0, 5.0
EDGE_NS = 0.05
START_NS = 2.0
INPUTS = ["clk", "re", "we", "wloff", "ovr_en"] + [f"a{bit}" for bit in range(6)] + [f"din{bit}" for bit in range(PATHS)]


class Schedule:
    """Cycles of the bench, each starting on the rising clock edge. Inputs for a cycle change on the falling
    edge before it, as the macro's input timing asks."""

    def __init__(self):
        self.cycles = []

    def add(self, kind, row=0, column=0, value=0, wloff=0, override=0):
        length = {"read": READ_NS, "write": WRITE_NS, "idle": IDLE_NS}[kind]
        start = self.cycles[-1]["end"] if self.cycles else START_NS
        self.cycles.append(dict(kind=kind, row=row, column=column, value=value, wloff=wloff, override=override,
                                start=start, end=start + length))

    def levels(self, cycle):
        address = cycle["column"] | cycle["row"] << 2
        level = {"re": int(cycle["kind"] == "read"), "we": int(cycle["kind"] == "write"),
                 "wloff": cycle["wloff"], "ovr_en": cycle["override"]}
        level |= {f"a{bit}": address >> bit & 1 for bit in range(6)}
        level |= {f"din{bit}": cycle["value"] for bit in range(PATHS)}
        return level

    def waveforms(self, vdd):
        """PWL points (ns, V) of every input."""
        points = {name: [] for name in INPUTS}
        for index, cycle in enumerate(self.cycles):
            fall = cycle["start"] + (cycle["end"] - cycle["start"]) / 2
            points["clk"] += [(cycle["start"], 0), (cycle["start"] + EDGE_NS, vdd), (fall, vdd), (fall + EDGE_NS, 0)]
            previous = self.levels(self.cycles[index - 1]) if index else None
            change = self.cycles[index - 1]["start"] + (self.cycles[index - 1]["end"] - self.cycles[index - 1]["start"]) / 2 if index else 0
            for name, level in self.levels(cycle).items():
                if previous is None:
                    points[name].append((0, level * vdd))
                elif previous[name] != level:
                    points[name] += [(change, previous[name] * vdd), (change + EDGE_NS, level * vdd)]
        points["clk"].insert(0, (0, 0))
        return points


def build_schedule():
    schedule = Schedule()
    for _ in range(4):
        schedule.add("read", wloff=1)
        schedule.add("idle", wloff=1)
    expected = []
    for pattern in (0, 1):
        for column in range(4):
            for row in ROWS:
                schedule.add("write", row, column, (row + column + pattern) % 2, override=1)
            for row in ROWS:
                value = (row + column + pattern) % 2
                schedule.add("read", row, column, value, override=1)
                expected.append(value)
    return schedule, expected


def deck(schedule, vdd):
    lines = ["* array", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{ROOT}/spice/{name}.spice"' for name in ("numsense", "array", "bitcell")]
    lines += [f'.include "{ROOT}/benches/drivers.spice"', "", f"vdd vdd 0 {vdd}", ""]

    lines += ["* INPUTS"]
    for name, points in schedule.waveforms(vdd).items():
        pwl = " ".join(f"{t:.3f}n {v:.4g}" for t, v in points)
        lines += [f"v{name} {name}_in 0 pwl({pwl})", f"xd{name} {name}_in {name} vdd 0 benchdrive"]
    for bus in ("cal_code", "ovr_code"):
        for bit in range(16):
            lines += [f"v{bus}{bit} {bus}{bit}_in 0 dc 0", f"xd{bus}{bit} {bus}{bit}_in {bus}{bit} vdd 0 benchdrive"]
    lines += [""]

    lines += ["* MACRO AND LOADS"]
    ports = ["a0 a1 a2 a3 a4 a5 clk re we", " ".join(f"din{j}" for j in range(PATHS)), " ".join(f"dl{j}" for j in range(PATHS)),
             "wloff ovr_en", " ".join(f"ovr_code{bit}" for bit in range(16)), " ".join(f"cal_code{bit}" for bit in range(16)), "vdd 0 0"]
    lines += [f"xtop {' '.join(ports)} numsense cbl=0.2p"]
    lines += [f"xdl{j} dl{j} 0 cparasitic c=1p" for j in range(PATHS)]
    # Every cell starts holding 0 and the run starts from these values alone (uic), because the operating
    # point of 256 free latches does not converge at ss and takes minutes at ff with the cells held.
    lines += [f".ic v(xtop.xarray.xr{row}c{column}.q)=0 v(xtop.xarray.xr{row}c{column}.qb)={vdd}"
              for row in range(16) for column in range(16)]
    saved = [f"v(dl{j})" for j in range(PATHS)] + [f"v(xtop.csb{k})" for k in range(4)] + ["v(clk)"]
    lines += [f".save {' '.join(saved)}", ".end"]
    return "\n".join(lines) + "\n"


def sample(session, at_ns):
    index = index_at(session.vector("time"), at_ns * 1e-9)
    return [session.vector(f"v(dl{j})")[index] for j in range(PATHS)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()
    schedule, expected = build_schedule()
    path = folder / "array.sp"
    path.write_text(deck(schedule, vdd))

    session = Session()
    session.load(path)

    # The trapezoidal rule, the default reltol and a 200 ps maximum step give the bit errors and search codes
    # of the fine settings at tt in a quarter of the time (the run is named in the README).
    session.command("option method=trap reltol=1e-3")
    stop_ns = schedule.cycles[-1]["end"] + 0.2

    # SEARCH
    # Each read's decision is sampled as the following idle cycle starts, and the next code is applied on that
    # idle cycle's falling edge, so a code never changes while a read uses it.
    decisions = [[] for _ in range(PATHS)]
    codes = [0] * PATHS
    for trial in range(4):
        idle = schedule.cycles[2 * trial + 1]
        change_ns = (idle["start"] + idle["end"]) / 2
        session.command(f"stop when time > {change_ns}n")
        session.command(f"tran 200p {stop_ns}n 0 200p uic" if trial == 0 else "resume")
        session.command("delete all")
        print(f"search trial {trial} done at {change_ns:.1f} ns, {time.process_time() - started:.0f} s", file=sys.stderr)
        levels = sample(session, idle["start"])
        for j, level in enumerate(levels):
            if 0.3 * vdd < level < 0.7 * vdd:
                raise SimulationError(f"read path {j} is undecided in search trial {trial} ({level:.3f} V)")
            decisions[j].append(int(level > vdd / 2))
            at_zero, trials = decisions[j][0], decisions[j][1:]
            codes[j] = next_code(at_zero, trials) if trial < 3 else final_code(at_zero, trials)
        bus = "cal_code" if trial < 3 else "ovr_code"
        for j, code in enumerate(codes):
            for bit in range(4):
                session.command(f"alter v{bus}{4 * j + bit} dc = {vdd if code >> bit & 1 else 0}")
    session.command("resume")

    # READS
    time_axis = session.vector("time")
    waves = {name: session.vector(name) for name in [f"v(dl{j})" for j in range(PATHS)] + [f"v(xtop.csb{k})" for k in range(4)]}
    with open(folder / "function_waves.txt", "w") as file:
        file.write(" ".join(["time", *waves]) + "\n")
        for row in zip(time_axis, *waves.values()):
            file.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    judge(schedule, expected, codes, time_axis, waves, vdd)
    print(f"cpu_s = {time.process_time() - started:.1f}")


def judge(schedule, expected, codes, time_axis, waves, vdd):
    """Bit errors from dl at the end of each read, and the worst access over the reads that make an edge."""
    reads = [cycle for cycle in schedule.cycles if cycle["kind"] == "read" and cycle["override"]]

    def level(name, at_ns):
        return waves[name][index_at(time_axis, at_ns * 1e-9)]

    samples = [[level(f"v(dl{j})", cycle["end"] - 0.02) for j in range(PATHS)] for cycle in reads]
    errors = bit_errors([value for levels in samples for value in levels], [value for value in expected for _ in range(PATHS)], vdd)

    # A read of the value that dl already holds makes no edge, and a wrong read is a bit error, so neither is timed.
    worst, timed = 0.0, 0
    for j in range(PATHS):
        for cycle, value, levels in zip(reads, expected, samples):
            before = classify(level(f"v(dl{j})", cycle["start"]), vdd)
            if classify(levels[j], vdd) != value or before != 1 - value:
                continue
            read = Read(cycle["start"] * 1e-9, cycle["end"] * 1e-9, value)
            worst = max(worst, access_time(time_axis, waves[f"v(xtop.csb{cycle['column']})"], waves[f"v(dl{j})"], vdd, read))
            timed += 1
    if not timed:
        raise MeasureError("no read made an edge on its data line, so no access was timed")

    print(f"bit_errors = {errors}")
    for j, code in enumerate(codes):
        print(f"code{j} = {code}")
    print(f"timed_reads = {timed}")
    print(f"worst_access_ns = {worst * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        sys.exit(f"array: {error}")

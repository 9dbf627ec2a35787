import os
import subprocess
import sys
import time
from pathlib import Path

from numsense import MeasureError
from numsense.biterrors import bit_errors, classify
from numsense.edges import Read, access_time, index_at
from numsense.ngspice import Session, SimulationError
from numsense.search import final_code, trial_codes

ROOT = Path(__file__).resolve().parent.parent
ROWS = (0, 7, 8, 15)
PATHS = 4
READ_NS, WRITE_NS, IDLE_NS = 5.0, 3.0, 5.0
EDGE_NS = 0.05
START_NS = 2.0
RESET_NS = 1.0
BRIDGE_PS = 10
OUTPUT_PS = 100
SEARCH_CYCLES = 8
IMAGE = "cal_cosim.vvp"  # lower case, relative to the run folder
INPUTS = ["clk", "user_re", "we", "ovr_en", "cal_start"] + [f"a{bit}" for bit in range(6)] + [f"din{bit}" for bit in range(PATHS)]
CONTROLLER_IN = ["clk", "rst_n", "cal_start", "user_re"] + [f"dl{j}" for j in reversed(range(PATHS))]
CONTROLLER_OUT = [f"cal_code{bit}" for bit in reversed(range(16))] + ["re", "wloff", "cal_busy", "cal_done"]
DRIVEN = [f"cal_code{bit}" for bit in range(16)] + ["re", "wloff"]


class Schedule:
    """Cycles of the bench, each starting on the rising clock edge. Inputs for a cycle change on the falling
    edge before it, as the macro's input timing asks. In a search cycle the controller drives re and wloff."""

    def __init__(self):
        self.cycles = []

    def add(self, kind, row=0, column=0, value=0, search=0, override=0, start_search=0):
        length = {"read": READ_NS, "write": WRITE_NS, "idle": IDLE_NS}[kind]
        start = self.cycles[-1]["end"] if self.cycles else START_NS
        self.cycles.append(dict(kind=kind, row=row, column=column, value=value, search=search, override=override,
                                start_search=start_search, start=start, end=start + length))

    def levels(self, cycle):
        address = cycle["column"] | cycle["row"] << 2
        level = {"user_re": int(cycle["kind"] == "read" and not cycle["search"]), "we": int(cycle["kind"] == "write"),
                 "ovr_en": cycle["override"], "cal_start": cycle["start_search"]}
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

    # The controller starts on the falling edge of the first cycle, so cal_start is held over the first
    # search read to keep its fall away from that edge.
    schedule.add("idle", start_search=1)
    for trial in range(4):
        schedule.add("read", search=1, start_search=int(trial == 0))
        schedule.add("idle", search=1)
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


def reads_schedule(schedule):
    """The write and read cycles after the search, on their own from START_NS."""
    after = [cycle for cycle in schedule.cycles[1 + SEARCH_CYCLES:]]
    if not after or any(cycle["search"] or cycle["start_search"] for cycle in after):
        raise MeasureError("the schedule has no write and read cycles after its search")
    reads = Schedule()
    for cycle in after:
        reads.add(cycle["kind"], cycle["row"], cycle["column"], cycle["value"], override=cycle["override"])
    return reads


def deck(schedule, vdd, image, codes=None):
    """The whole macro. With image, the controller runs in it through d_cosim and drives re, wloff and
    cal_code. Without, the bench's own re drives the macro, wloff and cal_code stay low and ovr_code holds
    codes."""
    lines = ["* array", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{ROOT}/spice/{name}.spice"' for name in ("numsense", "array")]
    lines += [f'.include "{ROOT}/benches/drivers.spice"', "", f"vdd vdd 0 {vdd}", ""]

    lines += ["* INPUTS"]
    waves = schedule.waveforms(vdd)
    if image:
        waves |= {"rst_n": [(0, 0), (RESET_NS, 0), (RESET_NS + EDGE_NS, vdd)]}
    else:
        del waves["cal_start"]
    for name, points in waves.items():
        pwl = " ".join(f"{t:.3f}n {v:.4g}" for t, v in points)
        net = "re" if name == "user_re" and not image else name
        lines += [f"v{name} {name}_in 0 pwl({pwl})", f"xd{name} {name}_in {net} vdd 0 benchdrive"]
    codes = codes or [0] * PATHS
    for bit in range(16):
        level = vdd if codes[bit // 4] >> bit % 4 & 1 else 0
        lines += [f"vovr_code{bit} ovr_code{bit}_in 0 dc {level:.4g}", f"xdovr_code{bit} ovr_code{bit}_in ovr_code{bit} vdd 0 benchdrive"]
    if not image:
        lines += [f"vidle idle_in 0 dc 0"] + [f"xd{name} idle_in {name} vdd 0 benchdrive" for name in DRIVEN if name != "re"]
    lines += [""]
    if not image:
        return finish(lines, vdd, controller=False)

    # CALIBRATION CONTROLLER
    # numsense_cal runs in Icarus inside this run, and its outputs reach the macro through the bench drivers.
    # The adc bridges get 10 ps in place of XSPICE's 1 ns default. The controller's outputs get 100 ps, so
    # that an output lands within the analog step after its clock edge and ngspice need not back up behind
    # Icarus's time, which it did at ss with 10 ps (the shim printed time reversals).
    lines += ["* CALIBRATION CONTROLLER"]
    lines += [f"aadc [{' '.join(CONTROLLER_IN)}] [{' '.join(f'd_{name}' for name in CONTROLLER_IN)}] tologic",
              f".model tologic adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay={BRIDGE_PS}p fall_delay={BRIDGE_PS}p",
              f"acal [{' '.join(f'd_{name}' for name in CONTROLLER_IN)}] [{' '.join(f'd_{name}' for name in CONTROLLER_OUT)}] controller",
              f'.model controller d_cosim simulation="ivlng" sim_args=["{image}"] delay={OUTPUT_PS}p',
              f"adac [{' '.join(f'd_{name}' for name in CONTROLLER_OUT)}] [{' '.join(f'{name}_in' for name in CONTROLLER_OUT)}] toanalog",
              f".model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} t_rise={EDGE_NS}n t_fall={EDGE_NS}n"]
    lines += [f"xd{name} {name}_in {name} vdd 0 benchdrive" for name in DRIVEN]
    lines += [""]
    return finish(lines, vdd, controller=True)


def finish(lines, vdd, controller):
    lines += ["* MACRO AND LOADS"]
    ports = ["a0 a1 a2 a3 a4 a5 clk re we", " ".join(f"din{j}" for j in range(PATHS)), " ".join(f"dl{j}" for j in range(PATHS)),
             "wloff ovr_en", " ".join(f"ovr_code{bit}" for bit in range(16)), " ".join(f"cal_code{bit}" for bit in range(16)), "vdd vdd 0 0"]
    lines += [f"xtop {' '.join(ports)} numsense cbl=0.2p"]
    lines += [f"xdl{j} dl{j} 0 cparasitic c={{1e-12/cap_cpara}}" for j in range(PATHS)]
    # Every cell starts holding 0 and the run starts from these values alone (uic), because the operating
    # point of 256 free latches does not converge at ss and takes minutes at ff with the cells held.
    lines += [f".ic v(xtop.xarray.xr{row}c{column}.q)=0 v(xtop.xarray.xr{row}c{column}.qb)={vdd}"
              for row in range(16) for column in range(16)]
    saved = [f"v(dl{j})" for j in range(PATHS)] + [f"v(xtop.csb{k})" for k in range(4)] + ["v(clk)"]
    if controller:
        saved += [f"v(cal_code{bit})" for bit in range(16)] + ["v(cal_busy_in)", "v(cal_done_in)"]
    lines += [f".save {' '.join(saved)}", ".end"]
    return "\n".join(lines) + "\n"


def compile_controller(folder):
    image = folder / IMAGE
    command = ["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches/cal_cosim.sv"), str(ROOT / "rtl/numsense_cal.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "cal_cosim_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise SimulationError(f"iverilog exited with {result.returncode}: {result.stderr.strip()[:300]}")
    return image


def level_at(time_axis, wave, at_ns):
    return wave[index_at(time_axis, at_ns * 1e-9)]


def bus_code(levels, vdd):
    """Trim code from the four bit levels of one read path, lowest bit first."""
    if len(levels) != 4:
        raise MeasureError(f"{len(levels)} code bits, expected 4")
    bits = [classify(level, vdd) for level in levels]
    if None in bits:
        raise MeasureError(f"code bit between the logic levels: {', '.join(f'{level:.3f} V' for level in levels)}")
    return sum(bit << index for index, bit in enumerate(bits))


def expected_codes(decisions):
    """Codes of the reference search for one read path, from its four decisions (dl at code 0 first): the code
    of each of the four reads, then the final code."""
    if len(decisions) != 4:
        raise MeasureError(f"{len(decisions)} decisions, the search takes 4")
    first, trials = decisions[0], decisions[1:]
    return trial_codes(first, trials) + [final_code(first, trials)]


def search_mismatches(found, decisions):
    """Read paths whose controller codes (the code of each read, then the final one) differ from the reference
    search on the same decisions."""
    if len(found) != len(decisions) or not found:
        raise MeasureError(f"codes of {len(found)} read paths against decisions of {len(decisions)}")
    return sum(list(codes) != expected_codes(path) for codes, path in zip(found, decisions))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()
    schedule, expected = build_schedule()
    compile_controller(folder)

    # ngspice lowercases the d_cosim card, so an absolute image path with capital letters names a file that
    # does not exist. The session runs in the run folder and names the image relative to it.
    os.chdir(folder)
    path = folder / "array.sp"
    path.write_text(deck(schedule, vdd, IMAGE))

    session = Session()
    session.load(path)

    # The trapezoidal rule, the default reltol and a 200 ps maximum step give the bit errors and search codes
    # of the fine settings at tt in a quarter of the time (the run is named in the README).
    session.command("option method=trap reltol=1e-3")

    # SEARCH
    # An XSPICE instance in a deck about doubles the time points of the whole run, so the controller runs
    # only in a first run that ends 1 ns after the falling edge that should end the search. The writes and
    # reads follow in a second run of the macro, with the controller's codes on ovr_code.
    search = schedule.cycles[1:1 + SEARCH_CYCLES]
    reads, idles = search[0::2], search[1::2]
    end_ns = (idles[-1]["start"] + idles[-1]["end"]) / 2 + 1.0
    session.command(f"tran 200p {end_ns}n 0 200p uic")
    print(f"search done at {end_ns:.1f} ns, {time.process_time() - started:.0f} s", file=sys.stderr)

    time_axis = session.vector("time")
    if time_axis[-1] < end_ns * 1e-9 * (1 - 1e-6):
        raise SimulationError(f"the search run ended at {time_axis[-1] * 1e9:.2f} ns, before {end_ns:.1f} ns")
    busy, done = session.vector("v(cal_busy_in)"), session.vector("v(cal_done_in)")
    if classify(level_at(time_axis, busy, reads[0]["start"]), vdd) != 1:
        raise SimulationError("cal_busy is not high in the first search read, so the controller did not start")
    if classify(done[-1], vdd) != 1 or classify(busy[-1], vdd) != 0:
        raise SimulationError(f"the controller did not raise cal_done within its {SEARCH_CYCLES} cycles "
                              f"(cal_done {done[-1]:.3f} V, cal_busy {busy[-1]:.3f} V at {end_ns:.1f} ns)")

    decisions = [[] for _ in range(PATHS)]
    for trial, idle in enumerate(idles):
        for j in range(PATHS):
            level = level_at(time_axis, session.vector(f"v(dl{j})"), idle["start"])
            if classify(level, vdd) is None:
                raise SimulationError(f"read path {j} is undecided in search trial {trial} ({level:.3f} V)")
            decisions[j].append(classify(level, vdd))
    bits = [session.vector(f"v(cal_code{bit})") for bit in range(16)]
    found = []
    for j in range(PATHS):
        times = [read["start"] for read in reads] + [end_ns]
        found.append([bus_code([level_at(time_axis, bits[4 * j + bit], at) for bit in range(4)], vdd) for at in times])
    codes = [path[-1] for path in found]
    session.command("destroy all")
    session.command("remcirc")

    # WRITES AND READS
    writes = reads_schedule(schedule)
    second = folder / "array_reads.sp"
    second.write_text(deck(writes, vdd, None, codes))
    session.load(second)
    session.command("option method=trap reltol=1e-3")
    stop_ns = writes.cycles[-1]["end"] + 0.2
    session.command(f"tran 200p {stop_ns}n 0 200p uic")

    # READS
    time_axis = session.vector("time")
    waves = {name: session.vector(name) for name in [f"v(dl{j})" for j in range(PATHS)] + [f"v(xtop.csb{k})" for k in range(4)]}
    with open(folder / "function_waves.txt", "w") as file:
        file.write(" ".join(["time", *waves]) + "\n")
        for row in zip(time_axis, *waves.values()):
            file.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    judge(writes, expected, codes, time_axis, waves, vdd)
    print(f"search_mismatches = {search_mismatches(found, decisions)}")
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

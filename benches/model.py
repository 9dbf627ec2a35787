import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from numsense import MeasureError
from numsense.edges import first_crossing
from numsense.ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent

# LOAD POINTS
# Bitline load on each bitline and data-line load, F. The model takes its parameters from the first two and
# predicts the third, which the transistors also run.
FIT_LOW = (0.1e-12, 0.5e-12)
FIT_HIGH = (0.4e-12, 2.0e-12)
COMPARE = (0.2e-12, 1.0e-12)
SWEEP = [(step * 0.05e-12, COMPARE[1]) for step in range(1, 11)]   # bitline loads for the datasheet's curve

# READS
# Cycles of 5 ns from 1 ns. Row 1 (a 0) is read first, so row 0 (a 1) makes a rising edge on dl and the
# third read (row 1 again) a falling one.
CYCLE = 5e-9
FIRST = 1e-9
SENSE_DELAY = 0.1e-9
TIMED = ((1, 1), (2, 0))            # (cycle, value) of the timed reads
STOP = "16n"


def deck(cbl, cdl, vdd):
    """One column of a group (two cells, bitline load, column mux) and the read path, as readpath_access."""
    period = f"{CYCLE * 1e9:g}n"
    lines = ["* model read", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT}/benches/drivers.spice"', "",
             f"vsup vdd 0 {vdd}", ""]

    lines += ["* INPUTS",
              f"vcs cs_in 0 pulse({vdd} 0 {FIRST * 1e9:g}n 50p 50p 2.5n {period})",
              f"vse sense_in 0 pulse(0 {vdd} {(FIRST + SENSE_DELAY) * 1e9:g}n 50p 50p 2.4n {period})",
              f"vpc pcb_in 0 pulse({vdd} 0 {FIRST * 1e9 + 2.6:g}n 50p 50p 1.3n {period})",
              f"vw0 wl0_in 0 pulse(0 {vdd} {(FIRST + CYCLE) * 1e9:g}n 50p 50p 2.5n {2 * CYCLE * 1e9:g}n)",
              f"vw1 wl1_in 0 pulse(0 {vdd} {FIRST * 1e9:g}n 50p 50p 2.5n {2 * CYCLE * 1e9:g}n)",
              "vlow low_in 0 0", f"vhigh high_in 0 {vdd}"]
    for name in ("cs", "sense", "pcb", "wl0", "wl1", "low", "high"):
        source = "cs_in" if name == "cs" else f"{name}_in"
        target = "csb0" if name == "cs" else name
        lines.append(f"xd{name} {source} {target} vdd 0 benchdrive")
    lines += [""]

    lines += ["* COLUMN",
              "xcell0 bl0 blb0 wl0 vdd 0 bitcell",
              "xcell1 bl0 blb0 wl1 vdd 0 bitcell",
              f".ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd}",
              f"xload bl0 blb0 pcb vdd 0 blload cbl={cbl:.4g}",
              "xmux bl0 vdd vdd vdd blb0 vdd vdd vdd csb0 high high high low low low low cbl cblb wbl wblb vdd 0 colmux",
              "xwbl wbl 0 cparasitic c=1f", "xwblb wblb 0 cparasitic c=1f", ""]

    lines += ["* READ PATH",
              "xrp cbl cblb sense low low low low dl vdd 0 readpath",
              f"xdl dl 0 cparasitic c={{{cdl:.4g}/cap_cpara}}", "",
              ".save v(sense) v(dl) v(xrp.a) v(xrp.b) v(xrp.sae) v(xrp.eq) v(bl0) v(blb0)", ".end"]
    return "\n".join(lines) + "\n"


def cell_deck(level, vdd):
    """One reading half cell with its bitline at the conveyor's input level."""
    lines = ["* cell current", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f"vdd vdd 0 {vdd}", f"vbl bl 0 {level:.4f}", "vside bl side dc 0", "xhalf side vdd vdd out vdd 0 halfcell", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT
def measure_read(time_axis, waves, cycle, value, vdd):
    """Sensing and output figures of one timed read (s, V). dv0 is V(A) - V(B) at sae, signed."""
    start = FIRST + cycle * CYCLE
    end = start + CYCLE
    half = vdd / 2
    sense = first_crossing(time_axis, waves["sense"], half, "rise", start, end, "sense")
    eq = first_crossing(time_axis, waves["eq"], half, "fall", sense, end, "eq")
    sae = first_crossing(time_axis, waves["sae"], half, "rise", sense, end, "sae")
    difference = waves["a"] - waves["b"]
    dv0 = float(np.interp(sae, time_axis, difference))
    winner = waves["a"] if value else waves["b"]
    decided = first_crossing(time_axis, winner, half, "rise", sae, end, "the winning node")
    dl = first_crossing(time_axis, waves["dl"], half, "rise" if value else "fall", decided, end, "dl")
    if (dv0 > 0) != bool(value):
        raise MeasureError(f"V(A) - V(B) at sae is {dv0 * 1e3:.1f} mV on a read of {value}")
    return dict(t_sae=sae - sense, t_build=sae - eq, dv0=dv0, t_regen=decided - sae, t_out=dl - decided,
                access=dl - sense, level=float(np.interp(sae, time_axis, waves["bl"])))


def fit(low, high, i_cell, vdd):
    """Model parameters from the reads at the two fit points.

    low and high map each read value to the figures of measure_read. The difference at sae gives R_GATE
    (mean over both points and values), the regeneration time of each point its time constant
    t_regen / ln(SWING / |dv0|) with SWING at vdd/2, which is taken as a straight line in the bitline load, and
    the output delay of each edge a straight line in the data-line load.
    """
    (c_low, d_low), (c_high, d_high) = FIT_LOW, FIT_HIGH
    points = [*low.values(), *high.values()]
    swing = vdd / 2

    t_sae = sum(point["t_sae"] for point in points) / len(points)
    r_gate = sum(abs(point["dv0"]) for point in points) / len(points) / i_cell

    # regeneration
    def tau(reads):
        return sum(read["t_regen"] / math.log(swing / abs(read["dv0"])) for read in reads.values()) / len(reads)
    tau_low, tau_high = tau(low), tau(high)
    tau_bl = (tau_high - tau_low) / (c_high - c_low)
    tau_0 = tau_low - tau_bl * c_low
    if not min(tau_low, tau_high) > 0:
        raise MeasureError(f"regeneration time constants of {tau_low * 1e12:.1f} and {tau_high * 1e12:.1f} ps")

    # output
    parameters = dict(T_SAE=t_sae, R_GATE=r_gate, TAU_0=tau_0, TAU_BL=tau_bl, SWING=swing)
    for value, edge in ((1, "RISE"), (0, "FALL")):
        slope = (high[value]["t_out"] - low[value]["t_out"]) / (d_high - d_low)
        parameters[f"R_{edge}"] = slope
        parameters[f"T_{edge}"] = low[value]["t_out"] - slope * d_low
    return parameters


def access_error_pct(predicted, measured):
    """Largest model error over both edges, in % of the transistors' access. Both map a read value to s."""
    if set(predicted) != {0, 1} or set(measured) != {0, 1}:
        raise MeasureError("the comparison needs a rising and a falling read from both the model and the transistors")
    if not all(value > 0 for value in [*predicted.values(), *measured.values()]):
        raise MeasureError("an access time is not positive")
    return max(abs(predicted[value] - measured[value]) / measured[value] * 100 for value in (0, 1))


# MODEL
def run_model(parameters, i_cell, points, folder):
    """Access of the model (s) for a rising and a falling dl at each (c_bl, c_dl) point, from Icarus."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SimulationError(f"{tool} is not installed")
    overrides = ", ".join(f".{name}({value:.6e})" for name, value in parameters.items())
    reads = []
    for c_bl, c_dl in points:
        for value in (1, 0):
            current = i_cell if value else -i_cell
            reads.append(f"    read({current:.6e}, {c_bl:.6e}, {c_dl:.6e}, 1'b{value});")
    bench = folder / "model_tb.sv"
    bench.write_text("\n".join([
        "`timescale 1ps / 1fs",
        "module model_tb;",
        "  logic sense = 0, dl;",
        "  real i_read = 0.0, c_bl = 0.2e-12, c_dl = 1e-12;",
        f"  numsense_readpath #({overrides}) dut (.sense(sense), .trim(4'd0), .i_read(i_read), .c_bl(c_bl), .c_dl(c_dl), .dl(dl));",
        "  task automatic read(input real current, input real bitline, input real data, input logic value);",
        "    realtime start;",
        "    i_read = current; c_bl = bitline; c_dl = data;",
        "    #1000 sense = 1; start = $realtime;",
        "    fork : wait_dl",
        "      begin wait (dl === value); $display(\"access %e %e %0d %.6e\", bitline, data, value, ($realtime - start) * 1e-12); disable wait_dl; end",
        "      begin #20000; $display(\"undecided %e %e %0d\", bitline, data, value); disable wait_dl; end",
        "    join",
        "    #4000 sense = 0;",
        "  endtask",
        "  initial begin",
        *reads,
        "    $finish;",
        "  end",
        "endmodule", ""]))
    binary = folder / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/numsense_readpath.sv"), str(bench)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return parse_model(result.stdout, points)


def parse_model(text, points):
    """Access (s) keyed by (c_bl, c_dl, value) from the model testbench's lines, one for each point and value."""
    access = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "undecided":
            raise MeasureError(f"the model did not decide: {line}")
        if fields and fields[0] == "access":
            try:
                c_bl, c_dl, value, delay = float(fields[1]), float(fields[2]), int(fields[3]), float(fields[4])
            except (IndexError, ValueError):
                raise MeasureError(f"unparsed line of the model testbench: {line!r}") from None
            if len(fields) != 5 or value not in (0, 1):
                raise MeasureError(f"unparsed line of the model testbench: {line!r}")
            access[(c_bl, c_dl, value)] = delay
    wanted = [(c_bl, c_dl, value) for c_bl, c_dl in points for value in (1, 0)]
    found = {}
    for key in wanted:
        match = [v for k, v in access.items() if math.isclose(k[0], key[0], rel_tol=1e-4) and
                 math.isclose(k[1], key[1], rel_tol=1e-4) and k[2] == key[2]]
        if len(match) != 1:
            raise MeasureError(f"the model printed no access for c_bl {key[0]:g}, c_dl {key[1]:g}, value {key[2]}")
        found[key] = match[0]
    return found


# TRANSISTORS
def transistor_reads(session, folder, cbl, cdl, vdd, tag):
    path = folder / f"model_{tag}.sp"
    path.write_text(deck(cbl, cdl, vdd))
    session.load(path)
    session.command("tran 10p " + STOP)
    names = dict(sense="v(sense)", dl="v(dl)", a="v(xrp.a)", b="v(xrp.b)", sae="v(xrp.sae)", eq="v(xrp.eq)", bl="v(blb0)")
    time_axis = np.array(session.vector("time"))
    waves = {key: np.array(session.vector(name)) for key, name in names.items()}
    session.command("destroy all")
    session.command("remcirc")
    return {value: measure_read(time_axis, waves, cycle, value, vdd) for cycle, value in TIMED}


def cell_current(session, folder, level, vdd):
    path = folder / "model_cell.sp"
    path.write_text(cell_deck(level, vdd))
    session.load(path)
    session.command("op")
    current = abs(session.value("i(vside)"))
    session.command("destroy all")
    session.command("remcirc")
    if not current > 0:
        raise MeasureError("the half cell sinks no current")
    return current


def netlist_kind():
    """Whether signoff gave the read path as its extracted layout or as the schematic."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "extracted" if re.search(r"^\* readpath, extracted", text, re.MULTILINE) else "schematic"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()
    session = Session()

    reads = {}
    for tag, (cbl, cdl) in (("low", FIT_LOW), ("high", FIT_HIGH), ("compare", COMPARE)):
        reads[tag] = transistor_reads(session, folder, cbl, cdl, vdd, tag)
        print(f"{tag}: {reads[tag]}", file=sys.stderr)
    level = sum(read["level"] for read in reads["compare"].values()) / 2
    i_cell = cell_current(session, folder, level, vdd)

    parameters = fit(reads["low"], reads["high"], i_cell, vdd)
    model = run_model(parameters, i_cell, [FIT_LOW, FIT_HIGH, COMPARE, *SWEEP], folder)
    with open(folder / "model_sweep.csv", "w") as file:
        file.write("source,c_bl_pf,c_dl_pf,access_rise_ns,access_fall_ns\n")
        for tag, point in (("transistors", FIT_LOW), ("transistors", FIT_HIGH), ("transistors", COMPARE)):
            name = {FIT_LOW: "low", FIT_HIGH: "high", COMPARE: "compare"}[point]
            file.write(f"{tag},{point[0] * 1e12:g},{point[1] * 1e12:g},{reads[name][1]['access'] * 1e9:.4f},{reads[name][0]['access'] * 1e9:.4f}\n")
        for point in SWEEP:
            file.write(f"model,{point[0] * 1e12:g},{point[1] * 1e12:g},{model[(*point, 1)] * 1e9:.4f},{model[(*point, 0)] * 1e9:.4f}\n")

    # FIGURES
    kind = netlist_kind()
    print(f"# transistor figures: {kind} read path; model figures: Icarus, parameters from the transistors at the two fit loads")
    measured = {value: reads["compare"][value]["access"] for value in (0, 1)}
    predicted = {value: model[(*COMPARE, value)] for value in (0, 1)}
    for value, edge in ((1, "rise"), (0, "fall")):
        print(f"transistor_access_{edge}_ns = {measured[value] * 1e9:.4f}")
        print(f"model_access_{edge}_ns = {predicted[value] * 1e9:.4f}")
    print(f"transistor_access_ns = {max(r['access'] for r in reads['compare'].values()) * 1e9:.4f}")
    print(f"model_access_ns = {max(model[(*COMPARE, v)] for v in (0, 1)) * 1e9:.4f}")
    print(f"access_error_pct = {access_error_pct(predicted, measured):.3f}")
    for value, edge in ((1, "rise"), (0, "fall")):
        for tag, point in (("low", FIT_LOW), ("high", FIT_HIGH)):
            print(f"fit_{tag}_{edge}_error_pct = {abs(model[(*point, value)] - reads[tag][value]['access']) / reads[tag][value]['access'] * 100:.3f}")
    print(f"cell_current_ua = {i_cell * 1e6:.3f}")
    print(f"t_sae_ns = {parameters['T_SAE'] * 1e9:.4f}")
    print(f"r_gate_ohm = {parameters['R_GATE']:.2f}")
    print(f"tau_0_ps = {parameters['TAU_0'] * 1e12:.3f}")
    print(f"tau_bl_ps_per_pf = {parameters['TAU_BL'] * 1e12 * 1e-12:.3f}")
    for edge in ("RISE", "FALL"):
        print(f"t_{edge.lower()}_ns = {parameters[f'T_{edge}'] * 1e9:.4f}")
        print(f"r_{edge.lower()}_ohm = {parameters[f'R_{edge}']:.2f}")
    tools = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + tools.ru_utime + tools.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, subprocess.CalledProcessError) as error:
        sys.exit(f"model: {error}")

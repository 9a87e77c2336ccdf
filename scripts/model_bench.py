#!/usr/bin/env python3
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
SIMULATION_MINUTES = 10
CRITICAL_COLUMN = "xcol"      # the instance of rf_col in every block deck

# Figures of each block run, in ns and pJ, and the model parameter that each gives. A parameter
# named by a tuple takes the worst of those figures.
TIMING = {
    "T_CLK_CAP": "t_clk_cap", "T_CLK_PCH": "t_clk_pch", "T_CLK_WLEN": "t_clk_wlen", "T_CLK_WLEN_OFF": "t_clk_wlen_off",
    "T_CLK_WDEN": "t_clk_wden", "T_WLEN_WL": "t_wlen_wl", "T_WL_SAE_FAST": "t_wl_sae_fast", "T_WL_SAE_SLOW": "t_wl_sae_slow",
    "T_FALL_WLEN": "t_fall_wlen", "T_FALL_WDEN": "t_fall_wden", "T_FALL_SAE": "t_fall_sae", "T_FALL_PCH": "t_fall_pch",
    "T_FALL_CAP": "t_fall_cap",
    "E_CTRL": "e_ctrl", "E_TIMING_FAST": "e_timing_fast", "E_TIMING_SLOW": "e_timing_slow", "E_DEC": "e_dec",
}
COLUMN = {
    "T_WRITE": "t_write",
    "T_SAE_D": ("t_sae_d_1", "t_sae_d_2"),
    "T_SAE_RAIL": ("t_sae_f0", "t_sae_f1"),
    "T_RAIL_Q": ("t_late_q_rise", "t_late_q_fall"),
    "E_COLUMN": "e_column",
    "E_CRITICAL_COLUMN": "e_critical_column",
    "E_FLIP_COLUMN": "e_flip_column",
    "E_OLAT": "e_olat",
}
PATH = ("path_fail_bits", "access_rise", "access_fall")
COMMENTS = {
    "T_CLK_CAP": "clock pin to CAP low, capture latches closed",
    "T_CLK_PCH": "clock to PCH_B high, precharge off",
    "T_CLK_WLEN": "clock to WLEN (rf_timing)",
    "T_CLK_WLEN_OFF": "clock to WLEN low in a read, closed from the early tap",
    "T_CLK_WDEN": "clock to WDEN in a write",
    "T_WLEN_WL": "WLEN to word line (rf_dec)",
    "T_WL_SAE_FAST": "word line to SAE, fast tap (rf_sedly)",
    "T_WL_SAE_SLOW": "word line to SAE, slow tap (rf_sedly)",
    "T_FALL_WLEN": "clock fall to WLEN low",
    "T_FALL_WDEN": "clock fall to WDEN low",
    "T_FALL_SAE": "clock fall to SAE low",
    "T_FALL_PCH": "clock fall to PCH_B low, precharge on",
    "T_FALL_CAP": "clock fall to CAP high, capture latches open",
    "T_WRITE": "word line to the cell flipped with WDEN on (rf_wdrv)",
    "T_SAE_D": "SAE to the critical column's D1 (rf_sa)",
    "T_SAE_RAIL": "SAE to flip rail (rf_sa and rf_flipbuf)",
    "T_RAIL_Q": "later XOR input to Q (rf_xor, rf_olat and the Q load)",
    "E_CTRL": "capture logic, a read",
    "E_TIMING_FAST": "rf_timing and rf_sedly with their lines, a fast read",
    "E_TIMING_SLOW": "rf_timing and rf_sedly with their lines, a slow read",
    "E_DEC": "address latches, decoder and word line, a read",
    "E_COLUMN": "one of the fourteen schematic data columns, a read",
    "E_CRITICAL_COLUMN": "the critical column as the bench simulates it, a read",
    "E_FLIP_COLUMN": "flip column with its rails, a read",
    "E_OLAT": "one output latch and its Q load, a read that toggles Q",
}


class BenchError(Exception):
    pass


# LOG READING
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|failed!|simulation\(s\) aborted|no such vector|"
                     r"unable to open|undefined parameter|could not find")


def figures(text, names):
    """The named figures that a run printed as 'name = number'. A figure that is missing, printed
    twice differently, not a finite number, or any sign of trouble in the log fails."""
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise BenchError(f"the run reported: {trouble[0]}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} is not a number: {match[2]}") from None
            if not math.isfinite(value):
                raise BenchError(f"{match[1]} is {match[2]}")
            if match[1] in found and found[match[1]] != value:
                raise BenchError(f"{match[1]} is printed twice with different values")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return found


def parameters(found, table):
    """Model parameters from a block run's figures. Where a parameter stands for several edges, the
    slowest one sets it. A delay must be positive, and so must an energy."""
    result = {}
    for parameter, source in table.items():
        names = source if isinstance(source, tuple) else (source,)
        value = max(found[name] for name in names)
        if value <= 0:
            raise BenchError(f"{parameter} came out at {value:g}, from {', '.join(names)}")
        result[parameter] = value
    return result


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise BenchError(f"access times must be positive: model {model_ns:g} ns, transistors {transistor_ns:g} ns")
    return 100.0*abs(model_ns - transistor_ns)/transistor_ns


# DECKS
def deck(name, header, netlist, values):
    """The block deck with the corner's header, the bench's cells and the kit's cells after its title,
    each parent cell's file by its whole path, and the values of earlier runs as parameters."""
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    body = [re.sub(r"^\.include\s+\.\./\.\./cells/", f".include {ROOT}/cells/", line) for line in lines[1:]]
    given = [f".param {key.lower()}={value:.6g}n" for key, value in values.items()]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{KIT_CELLS}"',
                      *given, *body, ""])


def extracted(netlist, cell):
    """Whether the bench's netlist holds the cell as extracted, which names its inner nodes flat."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist)
    if not body:
        raise BenchError(f"the netlist holds no {cell}")
    return not re.search(r"(?im)^xcell0\s", body[0])


def flatten(text, instance):
    """xcol.xcell0.q of the schematic is xcol.xcell0_q in the extracted column."""
    return re.sub(rf"(?i)(?<![\w.])({instance}\.)((?:x\w*\.)+)", lambda match: match[1] + match[2].replace(".", "_"), text)


def simulate(name, folder, header, netlist, names, values=None):
    path = folder / f"{name}.sp"
    text = deck(name, header, netlist, values or {})
    if extracted(pathlib.Path(netlist).read_text(), "rf_col"):
        text = flatten(text, CRITICAL_COLUMN)
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=60*SIMULATION_MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {SIMULATION_MINUTES} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise BenchError(f"ngspice stopped on {name} with code {done.returncode}, see {name}.log")
    try:
        return figures(log, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


# MODEL
def write_parameters(path, values, corner, run):
    lines = [f"// Generated by scripts/model_bench.py from the block runs at corner {corner} in {run}; rerun the bench to change it."]
    for section, table in (("TIMING AND DECODER", TIMING), ("COLUMNS AND OUTPUTS", COLUMN)):
        lines.append(f"// {section}")
        lines += [f"localparam real {name} = {values[name]:.4f};  // {COMMENTS[name]}" for name in table]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, tsel):
    sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv")) + [str(ROOT / "rtl" / "rf_ctrl.sv")]
    program = folder / "access_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(program),
                               str(ROOT / "model" / "tb" / "access_tb.sv"), *sources], capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"Icarus could not compile the model: {compiled.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(program), f"+tsel={tsel}"], capture_output=True, text=True, timeout=120)
    (folder / "access_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"the model run stopped with code {done.returncode}")
    if "FAIL" in done.stdout:
        raise BenchError("the model read back a wrong word, see access_tb.log")
    return figures(done.stdout, ("model_access_rise", "model_access_fall", "model_read_pj"))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    tsel = int(float(os.environ.get("SIGNOFF_TSEL", "0")))
    started = time.time()

    # BLOCK RUNS
    timing = parameters(simulate("timing", folder, header, netlist, list(TIMING.values())), TIMING)
    column_names = [name for source in COLUMN.values() for name in (source if isinstance(source, tuple) else (source,))]
    edges = {key: timing[key] for key in ("T_CLK_PCH", "T_CLK_WLEN", "T_CLK_WLEN_OFF", "T_WLEN_WL", "T_FALL_SAE",
                                          "T_FALL_PCH", "T_FALL_WLEN", "T_CLK_WDEN", "T_FALL_WDEN")}
    edges["T_WL_SAE"] = timing["T_WL_SAE_FAST" if tsel else "T_WL_SAE_SLOW"]
    column = parameters(simulate("column", folder, header, netlist, column_names, edges), COLUMN)
    values = timing | column
    run = folder.resolve().relative_to(ROOT) if folder.resolve().is_relative_to(ROOT) else folder
    write_parameters(folder / "rf16x16_params.svh", values, corner, run)

    # MODEL AGAINST THE READ PATH
    model = run_model(folder, tsel)
    path = simulate("path", folder, header, netlist, PATH)
    if path["path_fail_bits"] != 0:
        raise BenchError(f"the read path read {path['path_fail_bits']:g} bits wrong")
    model_ns = max(model["model_access_rise"], model["model_access_fall"])
    transistor_ns = max(path["access_rise"], path["access_fall"])

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"access_err_pct = {access_error_pct(model_ns, transistor_ns):.3f}")
    print(f"model_access_ns = {model_ns:.4f}")
    print(f"transistor_access_ns = {transistor_ns:.4f}")
    print(f"model_read_pj = {model['model_read_pj']:.4f}")
    for name, value in values.items():
        print(f"{name.lower()}_{'pj' if name.startswith('E_') else 'ns'} = {value:.4f}")
    print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

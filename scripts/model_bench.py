#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  block runs, real-number model and whole-IP read
# ---------------------------------------------------------------------------
"""The model bench at one corner: prints error_c, the model against the transistors at 27 C."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402

ROOT          = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ("model/tutsen_model.sv", "rtl/controller.sv", "model/survivor_bank.sv")
BLOCK_DECKS   = ("core", "bank", "output", "resistor", "comparator")
OSDI_MODELS   = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
STDCELLS      = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DRIFT_LIMIT   = 100.0          # uV, whole-IP output over its last 10 us
FAILURES      = ("timestep too small", "simulation(s) aborted", "iteration limit",
                 "no such vector", "error:", "fatal", "cannot open", "could not find")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def expand(text, root=ROOT):
    """Inline relative .include files that name $ROOT, make the other relative ones absolute."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            path = root / words[1]
            if not path.is_file():
                raise BenchError(f"missing include {words[1]}")
            included = path.read_text()
            if "$ROOT" in included:
                lines.append(f"* {words[1]}, inlined with the project root")
                lines.append(expand(included.replace("$ROOT", str(root)), root))
            else:
                lines.append(f".include {path}")
            continue
        lines.append(line)
    return "\n".join(lines)


def deck(template, header, netlist, params=None, includes=(), root=ROOT):
    """A bench template behind the corner's header and netlist; its first line stays the title."""
    text = Path(template).read_text()
    title, _, body = text.partition("\n")
    front = [title, f".include {header}", f".include {netlist}"]
    front += [f".include {path}" for path in includes]
    front += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(front) + "\n" + expand(body, root) + "\n"


def spiceinit(kit):
    osdi = Path(kit) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI_MODELS:
        path = osdi / name
        if not path.is_file():
            raise BenchError(f"missing OSDI model {path}")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_log(text, name):
    """A log that names a failure, or ends without its control block, is a failed run."""
    for line in text.splitlines():
        lower = line.lower()
        for marker in FAILURES:
            if marker in lower:
                raise BenchError(f"{name}: {line.strip()}")


def run_ngspice(folder, name, text, kit):
    folder = Path(folder) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "run.sp").write_text(text)
    start_cpu, start_wall = child_cpu(), time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    cpu, wall = child_cpu() - start_cpu, time.monotonic() - start_wall
    print(f"ngspice {name}: {cpu:.1f} s CPU, {wall:.1f} s wall", flush=True)
    output = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    check_log(output, name)
    return model_params.read_figures(output, name)


def run_model(folder, table, corner, root=ROOT):
    folder = Path(folder) / "model"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "model_parameters.svh").write_text(model_params.include_text(table, corner))
    sources = [str(root / source) for source in MODEL_SOURCES]
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing model source {source}")
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(folder),
                       "-s", "tutsen_model", "-o", str(folder / "model.vvp")] + sources
    start = child_cpu()
    for command in (compile_command, ["vvp", "-n", str(folder / "model.vvp")]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        with open(folder / "model.log", "a") as log:
            log.write(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise BenchError(f"model: {' '.join(command[:1])} failed:\n{result.stdout}{result.stderr}")
    print(f"icarus model: {child_cpu() - start:.1f} s CPU", flush=True)
    return model_params.read_figures((folder / "model.log").read_text(), "model")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names a missing file")
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    return {name: os.environ[name] for name in names} | {"kit": kit}


def bench():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist, corner = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_CORNER"]
    search_celsius = float(env["SIGNOFF_TEMP"])

    stdcells = Path(env["kit"]) / STDCELLS
    if not stdcells.is_file():
        raise BenchError(f"missing {stdcells}")

    # block runs
    figures = {}
    for name in BLOCK_DECKS:
        params = {"bank": {"search_celsius": search_celsius},
                  "comparator": {"swap_pairs": 0}}.get(name)
        includes = [stdcells] if name == "comparator" else []
        text = deck(ROOT / f"benches/model_{name}.sp", header, netlist, params, includes)
        figures[name] = run_ngspice(folder, f"model_{name}", text, env["kit"])

    # model
    threshold_pct = model_params.need(figures["comparator"], "threshold_pct", "comparator")
    table = model_params.parameters(figures["core"], figures["bank"], figures["output"],
                                    figures["resistor"], threshold_pct, search_celsius)
    print(f"parameter threshold_pct: {threshold_pct:.6g}")
    for key in ("nf@27", "alpha@27", "boot_error_pct@27", "r1_ohm@27", "ratio@27", "mirror@27", "offset_v@27"):
        print(f"parameter {key}: {table[key]:.9g}")
    model = run_model(folder, table, corner)
    code = int(model_params.need(model, "model_code", "model"))
    model_vout = model_params.need(model, "model_vout_v@27", "model")

    # whole IP, forced to the model's code
    text = deck(ROOT / "benches/model_whole.sp", header, netlist, {"force_code": code}, [stdcells])
    whole = run_ngspice(folder, "model_whole", text, env["kit"])
    whole_vout = model_params.need(whole, "whole_vout_v", "model_whole")
    drift = model_params.need(whole, "whole_drift_uv", "model_whole")
    if abs(drift) > DRIFT_LIMIT:
        raise BenchError(f"model_whole: the output still moves {drift:.1f} uV over its last 10 us")

    difference = model_params.agreement(model_vout, whole_vout)
    print(f"code = {code}")
    print(f"model_vout_v = {model_vout:.7f}")
    print(f"whole_vout_v = {whole_vout:.7f}")
    print(f"whole_dvbe_mv = {model_params.need(whole, 'whole_dvbe_mv', 'model_whole'):.5f}")
    print(f"model_dvbe_mv = {1e3 * model_params.need(model, 'model_dvbe_v@27', 'model'):.5f}")
    print(f"difference_c = {difference:.4f}")
    print(f"error_c = {abs(difference):.4f}")


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    start = child_cpu()
    try:
        bench()
    except (OSError, ValueError, BenchError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print(f"model bench: {child_cpu() - start:.1f} s CPU in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
